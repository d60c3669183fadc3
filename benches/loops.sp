Kremono loop gain of the stage 1 and stage 2 to 7 MDACs
* Middlebrook double injection across the 55 mohm series resistor inside each cap_cmim: a current I across it is a series source I*R, so the breaks sit in Cf (differential) and in the CMFB sense caps (common mode).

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

* stage 1 with a stage 2 and two comparator inputs as load (gate of a comparator input device)
X1 s1p s1n f1p f1n o1p o1n vrp vrn vcmi vcmo selp selpb seln selnb selz selzb phs phsb phse phseb pha phab vbn vbp vbcn vbcp vdd vss mdac1
X2 o1p o1n l2p l2n vrp vrn vcmi vcmo lsel lselb lsel lselb lsel lselb lphs lphsb lphse lphseb lpha lphab vbn vbp vbcn vbcp vdd vss mdac
XG1 vss o1p vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG2 vss o1p vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG3 vss o1n vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG4 vss o1n vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1

* stage 7 with its dummy stage input and two comparator inputs as load (gate of a comparator input device)
X3 vcmo vcmo o3p o3n vrp vrn vcmi vcmo selp selpb seln selnb selz selzb phs phsb phse phseb pha phab vbn vbp vbcn vbcp vdd vss mdac
X4 o3p o3n l4p l4n vrp vrn vcmi vcmo lsel lselb lsel lselb lsel lselb lphs lphsb lphse lphseb lpha lphab vbn vbp vbcn vbcp vdd vss mdac
XG5 vss o3p vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG6 vss o3p vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG7 vss o3n vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1
XG8 vss o3n vss vss sg13_lv_nmos w=12u l=0.4u ng=4 m=1

* DC only, through 1 TH: summing nodes at VCMI with the differential output fed back, and each CMFB gate where the settled switched-capacitor CMFB holds it (VBN plus the output common-mode error)
BSM1P ss1p 0 V=v(vcmi)+(v(o1p)-v(o1n))/2
BSM1N ss1n 0 V=v(vcmi)-(v(o1p)-v(o1n))/2
BSM3P ss3p 0 V=v(vcmi)+(v(o3p)-v(o3n))/2
BSM3N ss3n 0 V=v(vcmi)-(v(o3p)-v(o3n))/2
LS1P ss1p x1.sump 1e12
LS1N ss1n x1.sumn 1e12
LS3P ss3p x3.sump 1e12
LS3N ss3n x3.sumn 1e12
BCM1 sv1 0 V=v(vbn)+((v(o1p)+v(o1n))/2-v(vcmo))
BCM2 sv2 0 V=v(vbn)+((v(l2p)+v(l2n))/2-v(vcmo))
BCM3 sv3 0 V=v(vbn)+((v(o3p)+v(o3n))/2-v(vcmo))
BCM4 sv4 0 V=v(vbn)+((v(l4p)+v(l4n))/2-v(vcmo))
LC1 sv1 x1.xota.cmc 1e12
LC2 sv2 x2.xota.cmc 1e12
LC3 sv3 x3.xota.cmc 1e12
LC4 sv4 x4.xota.cmc 1e12

* injections, 18.18 A across 55 mohm is a 1 V series source
IV1P x1.xc1.1 x1.sump dc 0 ac 18.1818
IV1N x1.xc3.1 x1.sumn dc 0 ac 18.1818 180
II1P 0 x1.sump dc 0 ac 0
II1N 0 x1.sumn dc 0 ac 0
IV3P x3.xc1.1 x3.sump dc 0 ac 18.1818
IV3N x3.xc3.1 x3.sumn dc 0 ac 18.1818 180
II3P 0 x3.sump dc 0 ac 0
II3N 0 x3.sumn dc 0 ac 0
IVC1P x1.xota.xc1.1 x1.xota.cmc dc 0 ac 18.1818
IVC1N x1.xota.xc2.1 x1.xota.cmc dc 0 ac 18.1818
IIC1 0 x1.xota.cmc dc 0 ac 0
IVC3P x3.xota.xc1.1 x3.xota.cmc dc 0 ac 18.1818
IVC3N x3.xota.xc2.1 x3.xota.cmc dc 0 ac 18.1818
IIC3 0 x3.xota.cmc dc 0 ac 0

.control
set num_threads=1
save vbn vcmi vbp vbcn vbcp o1p o1n o3p o3n x1.sump x1.sumn x1.xc1.1 x1.xc3.1 x3.sump x3.sumn x3.xc1.1 x3.xc3.1 x1.xota.cmc x1.xota.xc1.1 x1.xota.xc2.1 x3.xota.cmc x3.xota.xc1.1 x3.xota.xc2.1
op
print v(o1p) v(o1n) v(o3p) v(o3n) v(x1.xota.cmc) v(x3.xota.cmc) v(vbn) v(vcmi) v(vbp) v(vbcn) v(vbcp)
ac dec 20 1k 10g

let tv1 = -(v(x1.sump)-v(x1.sumn)-2)/(v(x1.sump)-v(x1.sumn))
let tv3 = -(v(x3.sump)-v(x3.sumn)-2)/(v(x3.sump)-v(x3.sumn))
let tvc1 = -(v(x1.xota.cmc)-1)/v(x1.xota.cmc)
let tvc3 = -(v(x3.xota.cmc)-1)/v(x3.xota.cmc)
let a1 = (v(o1p)-v(o1n))/(v(x1.sumn)-v(x1.sump))
let a3 = (v(o3p)-v(o3n))/(v(x3.sumn)-v(x3.sump))
alter @iv1p[acmag]=0
alter @iv1n[acmag]=0
alter @iv3p[acmag]=0
alter @iv3n[acmag]=0
alter @ivc1p[acmag]=0
alter @ivc1n[acmag]=0
alter @ivc3p[acmag]=0
alter @ivc3n[acmag]=0
alter @ii1p[acmag]=1
alter @ii1n[acmag]=1
alter @ii1n[acphase]=180
alter @ii3p[acmag]=1
alter @ii3n[acmag]=1
alter @ii3n[acphase]=180
alter @iic1[acmag]=1
alter @iic3[acmag]=1
ac dec 20 1k 10g
let ia1 = (v(x1.xc1.1)-v(x1.sump)-v(x1.xc3.1)+v(x1.sumn))/0.055
let ia3 = (v(x3.xc1.1)-v(x3.sump)-v(x3.xc3.1)+v(x3.sumn))/0.055
let iac1 = (v(x1.xota.xc1.1)+v(x1.xota.xc2.1)-2*v(x1.xota.cmc))/0.055
let iac3 = (v(x3.xota.xc1.1)+v(x3.xota.xc2.1)-2*v(x3.xota.cmc))/0.055
let ti1 = -ia1/(ia1+2)
let ti3 = -ia3/(ia3+2)
let tic1 = -iac1/(iac1+1)
let tic3 = -iac3/(iac3+1)
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
let tc1 = (ac1.tvc1*tic1-1)/(ac1.tvc1+tic1+2)
let tc3 = (ac1.tvc3*tic3-1)/(ac1.tvc3+tic3+2)
let g1 = db(t1)
let g3 = db(t3)
let gc1 = db(tc1)
let gc3 = db(tc3)
let p1 = 180+180/pi*cph(t1)
let p3 = 180+180/pi*cph(t3)
let pc1 = 180+180/pi*cph(tc1)
let pc3 = 180+180/pi*cph(tc3)
let ga1 = db(ac1.a1)
let ga3 = db(ac1.a3)
meas ac loop_s1_db find g1 at=1k
meas ac loop_s7_db find g3 at=1k
meas ac ota_s1_db find ga1 at=1k
meas ac ota_s7_db find ga3 at=1k
meas ac ugf_s1 when g1=0
meas ac ugf_s7 when g3=0
meas ac ugf_cm1 when gc1=0
meas ac ugf_cm7 when gc3=0
meas ac a10m find ga3 at=10meg
meas ac pm_s1 find p1 when g1=0
meas ac pm_s7 find p3 when g3=0
meas ac pm_cm1 find pc1 when gc1=0
meas ac pm_cm7 find pc3 when gc3=0
let pm_min = min(min(pm_s1, pm_s7), min(pm_cm1, pm_cm7))
echo "pm_s7_deg = $&pm_s7"
echo "pm_s1_deg = $&pm_s1"
echo "pm_cm1_deg = $&pm_cm1"
echo "pm_cm7_deg = $&pm_cm7"
echo "pm_min_deg = $&pm_min"
echo "dc_gain_db = $&ota_s7_db"
echo "dc_gain_s1_db = $&ota_s1_db"
echo "loop_gain_s1_db = $&loop_s1_db"
echo "loop_gain_s7_db = $&loop_s7_db"
let u1 = ugf_s1/1e6
let u7 = ugf_s7/1e6
let uc1 = ugf_cm1/1e6
let uc7 = ugf_cm7/1e6
let gb7 = 10*10^(a10m/20)
echo "ugf_s1_mhz = $&u1"
echo "ugf_mhz = $&u7"
echo "ugf_cm1_mhz = $&uc1"
echo "ugf_cm7_mhz = $&uc7"
echo "gbw_mhz = $&gb7"
.endc
.end
