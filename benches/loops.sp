Kremono loop gain of every feedback loop of the stage 1 and stage 7 MDACs
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
* Each MDAC is built here from its leaves, as spice/mdac1.spice and spice/mdac.spice build it, with the
* sources of Middlebrook's double injection between two leaves: the differential loop between the
* network's summing nodes and the amplifier inputs, the common-mode loop between the CMFB network and the
* CMFB gates, and each gain booster's loop between the booster output and its cascode gate. Source vz_LOOP
* runs from the network side x_LOOP to the amplifier side y_LOOP, and iz_LOOP injects into y_LOOP.
* The two stages have a supply, references and bias each, so they share no node and a loop of each is
* measured in the same sweep. scripts/loop_margin.py finds each loop's crossover and phase margin from the
* loop gains written here.

* supplies, references and bias of stage 1 and of stage 7
VGND vss 0 0
VSUP1 vsup1 0 {vdd}
RSUP1 vsup1 vdd1 1
VRPS1 vrps1 0 {vcm+vr/2}
RRP1 vrps1 vrp1 20
VRNS1 vrns1 0 {vcm-vr/2}
RRN1 vrns1 vrn1 20
VCMS1 vcms1 0 {vcm}
RCM1 vcms1 vcmo1 20
IB1 0 ibin1 20u
RIB1 ibin1 ibias1 10k
XBIAS1 ibias1 vbn1 vbp1 vbcn1 vbcp1 vcmi1 vdd1 vss bias
VSUP7 vsup7 0 {vdd}
RSUP7 vsup7 vdd7 1
VRPS7 vrps7 0 {vcm+vr/2}
RRP7 vrps7 vrp7 20
VRNS7 vrns7 0 {vcm-vr/2}
RRN7 vrns7 vrn7 20
VCMS7 vcms7 0 {vcm}
RCM7 vcms7 vcmo7 20
IB7 0 ibin7 20u
RIB7 ibin7 ibias7 10k
XBIAS7 ibias7 vbn7 vbp7 vbcn7 vbcp7 vcmi7 vdd7 vss bias

* phases held by DC levels: amp = amplifying stage, smp = its sampling load
VAH ampa 0 {vdd}
VAL ampb 0 0
RA1 ampa pha 50
RA2 ampb phab 50
RA3 ampb phs 50
RA4 ampa phsb 50
RA5 ampb phse 50
RA6 ampa phseb 50
RS1 ampb lpha 50
RS2 ampa lphab 50
RS3 ampa lphs 50
RS4 ampb lphsb 50
RS5 ampa lphse 50
RS6 ampb lphseb 50
RS7 ampa selp 50
RS8 ampb selpb 50
RS9 ampb seln 50
RS10 ampa selnb 50
RS11 ampb selz 50
RS12 ampa selzb 50
RS13 ampb lsel 50
RS14 ampa lselb 50

* stage 1, loaded by a stage 2 and its two comparators
X1SC s1p s1n f1p f1n o1p o1n x_s1dp x_s1dn vrp1 vrn1 vcmi1 selp selpb seln selnb selz selzb phse phseb pha phab vdd1 vss mdac1_sc
X1OTA y_s1dn y_s1dp o1p o1n y_s1c r1fn r1fp r1sn r1sp y_s1bnn y_s1bnp y_s1bpn y_s1bpp pha phab vbn1 vbp1 vdd1 vss ota
X1CM o1p o1n x_s1c vcmo1 vbn1 phs phsb pha phab vdd1 vss cmfb
X1BNN r1fn vbcn1 x_s1bnn vbp1 vdd1 vss booster_n
X1BNP r1fp vbcn1 x_s1bnp vbp1 vdd1 vss booster_n
X1BPN r1sn vbcp1 x_s1bpn vbn1 vdd1 vss booster_p
X1BPP r1sp vbcp1 x_s1bpp vbn1 vdd1 vss booster_p
X1W1 x_s1c vss cparasitic C=2f
X2 o1p o1n l2p l2n vrp1 vrn1 vcmi1 vcmo1 lsel lselb lsel lselb lsel lselb lphs lphsb lphse lphseb lpha lphab vbn1 vbp1 vbcn1 vbcp1 vdd1 vss mdac
X2K1 o1p o1n vcmo1 vcmo1 ampb k1p k1n vdd1 vss comparator
X2K2 o1p o1n vcmo1 vcmo1 ampb k2p k2n vdd1 vss comparator
X2W1 o1p vss cparasitic C=10f
X2W2 o1n vss cparasitic C=10f

* stage 7, loaded by the dummy stage input and two comparators
X7SC vcmo7 vcmo7 o7p o7n x_s7dp x_s7dn vrp7 vrn7 vcmi7 selp selpb seln selnb selz selzb phs phsb phse phseb pha phab vdd7 vss mdac_sc
X7OTA y_s7dn y_s7dp o7p o7n y_s7c r7fn r7fp r7sn r7sp y_s7bnn y_s7bnp y_s7bpn y_s7bpp pha phab vbn7 vbp7 vdd7 vss ota
X7CM o7p o7n x_s7c vcmo7 vbn7 phs phsb pha phab vdd7 vss cmfb
X7BNN r7fn vbcn7 x_s7bnn vbp7 vdd7 vss booster_n
X7BNP r7fp vbcn7 x_s7bnp vbp7 vdd7 vss booster_n
X7BPN r7sn vbcp7 x_s7bpn vbn7 vdd7 vss booster_p
X7BPP r7sp vbcp7 x_s7bpp vbn7 vdd7 vss booster_p
X7W1 x_s7c vss cparasitic C=2f
X7W2 x_s7dp vss cparasitic C=3f
X7W3 x_s7dn vss cparasitic C=3f
X7W4 o7p vss cparasitic C=18f
X7W5 o7n vss cparasitic C=18f
X8SC o7p o7n vcmo7 vcmo7 d8p d8n vrp7 vrn7 vcmi7 ampb ampa ampb ampa ampb ampa lphs lphsb lphse lphseb lpha lphab vdd7 vss mdac_sc
X8K1 o7p o7n vcmo7 vcmo7 ampb k3p k3n vdd7 vss comparator
X8K2 o7p o7n vcmo7 vcmo7 ampb k4p k4n vdd7 vss comparator

* injection sources, all zero until a run sets one
VZ_S1DP y_s1dp x_s1dp dc 0 ac 0
VZ_S1DN y_s1dn x_s1dn dc 0 ac 0 180
IZ_S1DP 0 y_s1dp dc 0 ac 0
IZ_S1DN 0 y_s1dn dc 0 ac 0 180
VZ_S1C y_s1c x_s1c dc 0 ac 0
IZ_S1C 0 y_s1c dc 0 ac 0
VZ_S1BNN y_s1bnn x_s1bnn dc 0 ac 0
IZ_S1BNN 0 y_s1bnn dc 0 ac 0
VZ_S1BNP y_s1bnp x_s1bnp dc 0 ac 0
IZ_S1BNP 0 y_s1bnp dc 0 ac 0
VZ_S1BPN y_s1bpn x_s1bpn dc 0 ac 0
IZ_S1BPN 0 y_s1bpn dc 0 ac 0
VZ_S1BPP y_s1bpp x_s1bpp dc 0 ac 0
IZ_S1BPP 0 y_s1bpp dc 0 ac 0
VZ_S7DP y_s7dp x_s7dp dc 0 ac 0
VZ_S7DN y_s7dn x_s7dn dc 0 ac 0 180
IZ_S7DP 0 y_s7dp dc 0 ac 0
IZ_S7DN 0 y_s7dn dc 0 ac 0 180
VZ_S7C y_s7c x_s7c dc 0 ac 0
IZ_S7C 0 y_s7c dc 0 ac 0
VZ_S7BNN y_s7bnn x_s7bnn dc 0 ac 0
IZ_S7BNN 0 y_s7bnn dc 0 ac 0
VZ_S7BNP y_s7bnp x_s7bnp dc 0 ac 0
IZ_S7BNP 0 y_s7bnp dc 0 ac 0
VZ_S7BPN y_s7bpn x_s7bpn dc 0 ac 0
IZ_S7BPN 0 y_s7bpn dc 0 ac 0
VZ_S7BPP y_s7bpp x_s7bpp dc 0 ac 0
IZ_S7BPP 0 y_s7bpp dc 0 ac 0

* DC only, through 1 TH: summing nodes at VCMI with the differential output fed back, and each CMFB gate
* where the settled switched-capacitor CMFB holds it (VBN plus the output common-mode error)
BSM1P ss1p 0 V=v(vcmi1)+(v(o1p)-v(o1n))/2
BSM1N ss1n 0 V=v(vcmi1)-(v(o1p)-v(o1n))/2
BSM7P ss7p 0 V=v(vcmi7)+(v(o7p)-v(o7n))/2
BSM7N ss7n 0 V=v(vcmi7)-(v(o7p)-v(o7n))/2
LS1P ss1p x_s1dp 1e12
LS1N ss1n x_s1dn 1e12
LS7P ss7p x_s7dp 1e12
LS7N ss7n x_s7dn 1e12
BCM1 sv1 0 V=v(vbn1)+((v(o1p)+v(o1n))/2-v(vcmo1))
BCM2 sv2 0 V=v(vbn1)+((v(l2p)+v(l2n))/2-v(vcmo1))
BCM7 sv7 0 V=v(vbn7)+((v(o7p)+v(o7n))/2-v(vcmo7))
LC1 sv1 x_s1c 1e12
LC2 sv2 x2.xamp.cmc 1e12
LC7 sv7 x_s7c 1e12

.control
set num_threads=1
op
print v(o1p) v(o1n) v(o7p) v(o7n) v(vbn1) v(vcmi1) v(vbp1) v(vbcn1) v(vbcp1)

* single-ended loops, common mode and the boosters, a stage-1 loop and its stage-7 twin in each sweep
foreach loop c bnn bnp bpn bpp
  alter @vz_s1{$loop}[acmag]=1
  alter @vz_s7{$loop}[acmag]=1
  ac dec 10 1k 10g
  let tv1 = -v(x_s1{$loop})/v(y_s1{$loop})
  let tv7 = -v(x_s7{$loop})/v(y_s7{$loop})
  set voltage_run = $curplot
  alter @vz_s1{$loop}[acmag]=0
  alter @vz_s7{$loop}[acmag]=0
  alter @iz_s1{$loop}[acmag]=1
  alter @iz_s7{$loop}[acmag]=1
  ac dec 10 1k 10g
  let ix1 = i(vz_s1{$loop})
  let ix7 = i(vz_s7{$loop})
  let ti1 = ix1/(1 - ix1)
  let ti7 = ix7/(1 - ix7)
  let t1 = ({$voltage_run}.tv1*ti1 - 1)/({$voltage_run}.tv1 + ti1 + 2)
  let t7 = ({$voltage_run}.tv7*ti7 - 1)/({$voltage_run}.tv7 + ti7 + 2)
  alter @iz_s1{$loop}[acmag]=0
  alter @iz_s7{$loop}[acmag]=0
  wrdata loop_s1{$loop}.txt t1
  wrdata loop_s7{$loop}.txt t7
  destroy all
end

* differential loops, injected in antiphase on both halves of each stage
foreach stage s1 s7
  alter @vz_{$stage}dp[acmag]=0.5
  alter @vz_{$stage}dn[acmag]=0.5
end
ac dec 10 1k 10g
let tv1 = -(v(x_s1dp)-v(x_s1dn))/(v(y_s1dp)-v(y_s1dn))
let tv7 = -(v(x_s7dp)-v(x_s7dn))/(v(y_s7dp)-v(y_s7dn))
set voltage_run = $curplot
foreach stage s1 s7
  alter @vz_{$stage}dp[acmag]=0
  alter @vz_{$stage}dn[acmag]=0
  alter @iz_{$stage}dp[acmag]=0.5
  alter @iz_{$stage}dn[acmag]=0.5
end
ac dec 10 1k 10g
let ix1 = i(vz_s1dp) - i(vz_s1dn)
let ix7 = i(vz_s7dp) - i(vz_s7dn)
let ti1 = ix1/(1 - ix1)
let ti7 = ix7/(1 - ix7)
let t1 = ({$voltage_run}.tv1*ti1 - 1)/({$voltage_run}.tv1 + ti1 + 2)
let t7 = ({$voltage_run}.tv7*ti7 - 1)/({$voltage_run}.tv7 + ti7 + 2)
wrdata loop_s1d.txt t1
wrdata loop_s7d.txt t7
.endc
.end
