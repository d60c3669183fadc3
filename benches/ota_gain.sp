Kremono amplifier DC gain at a full-scale residue and its loaded GBW
.include ../spice/amplifier.spice

* supply, common mode and bias
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VGND vss 0 0
VCMS vcms 0 {vcm}
RCM vcms vcmo 20
IB 0 ibin 20u
RIB ibin ibias 10k
XBIAS ibias vbn vbp vbcn vbcp vcmi vdd vss bias

* phases held by DC levels: the amplifier amplifies
VAH pha 0 {vdd}
VAL phab 0 0
VPS phs 0 0
VPSB phsb 0 {vdd}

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
VGT gt 0 dc 0 ac 0.5
CGZ1 gt gzip 1
CGP1 gt gpip 1
CGM1 gt gmip 1
VGB gb 0 dc 0 ac 0.5 180
CGZ2 gb gzin 1
CGP2 gb gpin 1
CGM2 gb gmin 1

.control
set num_threads=1
op
print v(gzop)-v(gzon) v(gpop)-v(gpon) v(gmop)-v(gmon) v(vbn) v(vcmi) v(vbp) v(vbcn) v(vbcp)

* DC gain at the three output levels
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
.endc
.end
