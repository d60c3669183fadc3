Kremono loop gain of every feedback loop of the stage 1 and stage 7 MDACs, and the amplifier's DC gain
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
* Each MDAC is built here from its leaves, as spice/mdac1.spice and spice/mdac.spice build it, with the
* sources of Middlebrook's double injection between two leaves: the differential loop between the
* network's summing nodes and the amplifier inputs, the common-mode loop between the CMFB network and the
* CMFB gates, and each gain booster's loop between the booster output and its cascode gate. Source vz_LOOP
* runs from the network side x_LOOP to the amplifier side y_LOOP, and iz_LOOP injects into y_LOOP.
* scripts/loop_margin.py finds each loop's crossover and phase margin from the loop gains written here.

* supplies and references
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VGND vss 0 0
VRPS vrps 0 {vcm+vr/2}
RRP vrps vrp 20
VRNS vrns 0 {vcm-vr/2}
RRN vrns vrn 20
VCMS vcms 0 {vcm}
RCM vcms vcmo 20
IB 0 ibin 20u
RIB ibin ibias 10k
XBIAS ibias vbn vbp vbcn vbcp vcmi vdd vss bias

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
X1SC s1p s1n f1p f1n o1p o1n x_s1dp x_s1dn vrp vrn vcmi selp selpb seln selnb selz selzb phse phseb pha phab vdd vss mdac1_sc
X1OTA y_s1dn y_s1dp o1p o1n y_s1c r1fn r1fp r1sn r1sp y_s1bnn y_s1bnp y_s1bpn y_s1bpp pha phab vbn vbp vdd vss ota
X1CM o1p o1n x_s1c vcmo vbn phs phsb pha phab vdd vss cmfb
X1BNN r1fn vbcn x_s1bnn vbp vdd vss booster_n
X1BNP r1fp vbcn x_s1bnp vbp vdd vss booster_n
X1BPN r1sn vbcp x_s1bpn vbn vdd vss booster_p
X1BPP r1sp vbcp x_s1bpp vbn vdd vss booster_p
X1W1 x_s1c vss cparasitic C=2f
X2 o1p o1n l2p l2n vrp vrn vcmi vcmo lsel lselb lsel lselb lsel lselb lphs lphsb lphse lphseb lpha lphab vbn vbp vbcn vbcp vdd vss mdac
X2K1 o1p o1n vcmo vcmo ampb k1p k1n vdd vss comparator
X2K2 o1p o1n vcmo vcmo ampb k2p k2n vdd vss comparator
X2W1 o1p vss cparasitic C=10f
X2W2 o1n vss cparasitic C=10f

* stage 7, loaded by the dummy stage input and two comparators
X7SC vcmo vcmo o7p o7n x_s7dp x_s7dn vrp vrn vcmi selp selpb seln selnb selz selzb phs phsb phse phseb pha phab vdd vss mdac_sc
X7OTA y_s7dn y_s7dp o7p o7n y_s7c r7fn r7fp r7sn r7sp y_s7bnn y_s7bnp y_s7bpn y_s7bpp pha phab vbn vbp vdd vss ota
X7CM o7p o7n x_s7c vcmo vbn phs phsb pha phab vdd vss cmfb
X7BNN r7fn vbcn x_s7bnn vbp vdd vss booster_n
X7BNP r7fp vbcn x_s7bnp vbp vdd vss booster_n
X7BPN r7sn vbcp x_s7bpn vbn vdd vss booster_p
X7BPP r7sp vbcp x_s7bpp vbn vdd vss booster_p
X7W1 x_s7c vss cparasitic C=2f
X7W2 x_s7dp vss cparasitic C=3f
X7W3 x_s7dn vss cparasitic C=3f
X7W4 o7p vss cparasitic C=18f
X7W5 o7n vss cparasitic C=18f
X8SC o7p o7n vcmo vcmo d8p d8n vrp vrn vcmi ampb ampa ampb ampa ampb ampa lphs lphsb lphse lphseb lpha lphab vdd vss mdac_sc
X8K1 o7p o7n vcmo vcmo ampb k3p k3n vdd vss comparator
X8K2 o7p o7n vcmo vcmo ampb k4p k4n vdd vss comparator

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
BSM1P ss1p 0 V=v(vcmi)+(v(o1p)-v(o1n))/2
BSM1N ss1n 0 V=v(vcmi)-(v(o1p)-v(o1n))/2
BSM7P ss7p 0 V=v(vcmi)+(v(o7p)-v(o7n))/2
BSM7N ss7n 0 V=v(vcmi)-(v(o7p)-v(o7n))/2
LS1P ss1p x_s1dp 1e12
LS1N ss1n x_s1dn 1e12
LS7P ss7p x_s7dp 1e12
LS7N ss7n x_s7dn 1e12
BCM1 sv1 0 V=v(vbn)+((v(o1p)+v(o1n))/2-v(vcmo))
BCM2 sv2 0 V=v(vbn)+((v(l2p)+v(l2n))/2-v(vcmo))
BCM7 sv7 0 V=v(vbn)+((v(o7p)+v(o7n))/2-v(vcmo))
LC1 sv1 x_s1c 1e12
LC2 sv2 x2.xamp.cmc 1e12
LC7 sv7 x_s7c 1e12

* DC gain of the amplifier, with the outputs held at 0 and at +-Vr differential (a full-scale residue) by a
* DC servo, and a test signal through 1 F; each output carries stage 7's load (Cf in series, the next stage
* sampling, two comparators and wiring, 440 fF)
XGZ gzip gzin gzop gzon vcmo phs phsb pha phab vbn vbp vbcn vbcp vdd vss amplifier
XGP gpip gpin gpop gpon vcmo phs phsb pha phab vbn vbp vbcn vbcp vdd vss amplifier
XGM gmip gmin gmop gmon vcmo phs phsb pha phab vbn vbp vbcn vbcp vdd vss amplifier
CGZP gzop vss 440f
CGZN gzon vss 440f
CGPP gpop vss 440f
CGPN gpon vss 440f
CGMP gmop vss 440f
CGMN gmon vss 440f
BGZP hzp 0 V=v(vcmi)-0.05*(v(gzop)-v(gzon))
BGZN hzn 0 V=v(vcmi)+0.05*(v(gzop)-v(gzon))
BGPP hpp 0 V=v(vcmi)-0.05*(v(gpop)-v(gpon)-{vr})
BGPN hpn 0 V=v(vcmi)+0.05*(v(gpop)-v(gpon)-{vr})
BGMP hmp 0 V=v(vcmi)-0.05*(v(gmop)-v(gmon)+{vr})
BGMN hmn 0 V=v(vcmi)+0.05*(v(gmop)-v(gmon)+{vr})
LGZP hzp gzip 1e12
LGZN hzn gzin 1e12
LGPP hpp gpip 1e12
LGPN hpn gpin 1e12
LGMP hmp gmip 1e12
LGMN hmn gmin 1e12
BGZC gzc 0 V=v(vbn)+((v(gzop)+v(gzon))/2-v(vcmo))
BGPC gpc 0 V=v(vbn)+((v(gpop)+v(gpon))/2-v(vcmo))
BGMC gmc 0 V=v(vbn)+((v(gmop)+v(gmon))/2-v(vcmo))
LGZC gzc xgz.cmc 1e12
LGPC gpc xgp.cmc 1e12
LGMC gmc xgm.cmc 1e12
VGT gt 0 dc 0 ac 0
CGZ1 gt gzip 1
CGP1 gt gpip 1
CGM1 gt gmip 1
VGB gb 0 dc 0 ac 0 180
CGZ2 gb gzin 1
CGP2 gb gpin 1
CGM2 gb gmin 1

.control
set num_threads=1
op
print v(o1p) v(o1n) v(o7p) v(o7n) v(gpop)-v(gpon) v(gmop)-v(gmon) v(vbn) v(vcmi) v(vbp) v(vbcn) v(vbcp)

* DC gain at the three output levels
alter @vgt[acmag]=0.5
alter @vgb[acmag]=0.5
ac dec 1 1k 10meg
let gain_zero = db(v(gzop)-v(gzon))
let gain_pos = db(v(gpop)-v(gpon))
let gain_neg = db(v(gmop)-v(gmon))
let dc_gain_db = gain_zero[0]
let dc_gain_fs_db = min(gain_pos[0], gain_neg[0])
* past the dominant pole the gain falls 20 dB a decade, so 10 MHz times the gain there is the loaded GBW
let gbw_mhz = 10*10^(gain_zero[4]/20)
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_fs_db = $&dc_gain_fs_db"
echo "gbw_mhz = $&gbw_mhz"
alter @vgt[acmag]=0
alter @vgb[acmag]=0

* single-ended loops: common mode and the boosters
foreach loop s1c s1bnn s1bnp s1bpn s1bpp s7c s7bnn s7bnp s7bpn s7bpp
  alter @vz_{$loop}[acmag]=1
  ac dec 20 1k 10g
  let tv = -v(x_{$loop})/v(y_{$loop})
  set voltage_run = $curplot
  alter @vz_{$loop}[acmag]=0
  alter @iz_{$loop}[acmag]=1
  ac dec 20 1k 10g
  let ix = i(vz_{$loop})
  let ti = ix/(1 - ix)
  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  alter @iz_{$loop}[acmag]=0
  wrdata loop_{$loop}.txt t
  destroy all
end

* differential loops, injected in antiphase on both halves
foreach loop s1d s7d
  alter @vz_{$loop}p[acmag]=0.5
  alter @vz_{$loop}n[acmag]=0.5
  ac dec 20 1k 10g
  let tv = -(v(x_{$loop}p)-v(x_{$loop}n))/(v(y_{$loop}p)-v(y_{$loop}n))
  set voltage_run = $curplot
  alter @vz_{$loop}p[acmag]=0
  alter @vz_{$loop}n[acmag]=0
  alter @iz_{$loop}p[acmag]=0.5
  alter @iz_{$loop}n[acmag]=0.5
  ac dec 20 1k 10g
  let ix = i(vz_{$loop}p) - i(vz_{$loop}n)
  let ti = ix/(1 - ix)
  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  alter @iz_{$loop}p[acmag]=0
  alter @iz_{$loop}n[acmag]=0
  wrdata loop_{$loop}.txt t
  destroy all
end
.endc
.end
