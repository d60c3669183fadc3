* model_stages: the seven stages held in their amplification phase, for the model's AC and noise runs
* Included after the corner's header and the cells. Every network holds PHA with SELP high, so its Cs bottom plates
* sit on VRP and VRN, and an AC source on the references gives stage 1's DAC step c*f at its output.

* supplies, references and bias
vsup sup 0 {vdd}
rsup sup vdd 1
vrefp refp 0 dc {vcm+vr/2} ac 0.5
rrefp refp vrp 20
vrefn refn 0 dc {vcm-vr/2} ac 0.5 180
rrefn refn vrn 20
ibias 0 ibsrc 20u
rbias ibsrc ibias 10k
xbias ibias vbn vbp vbcn vbcp vcmi vdd 0 bias
xref vrp vrn vcm vtp vtn 0 refgen

* phases held in amplification
vlo lo 0 0
vhi hi 0 {vdd}

* The summing nodes float in this phase, so each output reaches its summing node through a 1e12 H inductor and
* a level shift of VCM - VCMI. That closes the loop at DC, where the capacitors are open, and is an open circuit at
* the 1 kHz of the AC run. A 1 mS servo holds each CMFB gate so that the output common mode sits at VCM.
.subckt dcloop outp outn sump sumn cmc vcm vcmi vbn
lp outp xp 1e12
ep xp sump vcm vcmi 1
ln outn xn 1e12
en xn sumn vcm vcmi 1
bcm 0 cmc i=1m*(v(vbn)+(v(outp)+v(outn))/2-v(vcm)-v(cmc))
.ends dcloop

* Stage 1 in closed loop, for the amplifier's gain (output over summing node) and, with its outputs shorted for
* AC by cshort in a second run, the summing nodes' whole capacitance with the amplifier's inputs on them. One
* amplifier design serves every stage.
xsp vcm s1sp s1fp lo hi vdd 0 bootstrap
xsn vcm s1sn s1fn lo hi vdd 0 bootstrap
x1 s1sp s1sn s1fp s1fn o1p o1n vrp vrn vcmi vcm hi lo lo hi lo hi lo hi lo hi hi lo vbn vbp vbcn vbcp vdd 0 mdac1
xl1 o1p o1n x1.sump x1.sumn x1.xamp.cmc vcm vcmi vbn dcloop
cshort o1p o1n 1e-18

* The seven switched-capacitor networks alone, summing nodes held on VCMI and outputs on VCM by sources whose
* currents are read. The summing-node current with the references driven, against the one with the outputs driven,
* is the charge ratio c = Cs/Cf with every parasitic of the drawn network; with the summing nodes driven it is
* their whole capacitance, and the Cf current alone gives Cf. The outputs and the summing nodes are driven through
* the gains of eodp to esdn, which an AC run can change between its points (an AC magnitude cannot).
vdrive drive 0 dc 0 ac 0.5
eodp odp vcm drive 0 0
eodn odn vcm drive 0 0
esdp sdp vcmi drive 0 0
esdn sdn vcmi drive 0 0
xfsp vcm n1sp n1fp lo hi vdd 0 bootstrap
xfsn vcm n1sn n1fn lo hi vdd 0 bootstrap
xsc1 n1sp n1sn n1fp n1fn o1fp o1fn s1p s1n vrp vrn vcmi hi lo lo hi lo hi lo hi hi lo vdd 0 mdac1_sc
vs1p s1p sdp dc 0
vs1n s1n sdn dc 0
vo1p o1fp odp dc 0
vo1n o1fn odn dc 0
xsc2 vcm vcm o2p o2n s2p s2n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs2p s2p sdp dc 0
vs2n s2n sdn dc 0
vo2p o2p odp dc 0
vo2n o2n odn dc 0
xsc3 vcm vcm o3p o3n s3p s3n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs3p s3p sdp dc 0
vs3n s3n sdn dc 0
vo3p o3p odp dc 0
vo3n o3n odn dc 0
xsc4 vcm vcm o4p o4n s4p s4n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs4p s4p sdp dc 0
vs4n s4n sdn dc 0
vo4p o4p odp dc 0
vo4n o4n odn dc 0
xsc5 vcm vcm o5p o5n s5p s5n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs5p s5p sdp dc 0
vs5n s5n sdn dc 0
vo5p o5p odp dc 0
vo5n o5n odn dc 0
xsc6 vcm vcm o6p o6n s6p s6n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs6p s6p sdp dc 0
vs6n s6n sdn dc 0
vo6p o6p odp dc 0
vo6n o6n odn dc 0
xsc7 vcm vcm o7p o7n s7p s7n vrp vrn vcmi hi lo lo hi lo hi lo hi lo hi hi lo vdd 0 mdac_sc
vs7p s7p sdp dc 0
vs7n s7n sdn dc 0
vo7p o7p odp dc 0
vo7n o7n odn dc 0
