Kremono stage gain and DAC step of stage 1 and of a stage 2 to 7 MDAC
.include ../spice/amplifier.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
* Stage 1 drives stage 2, which drives a third MDAC as its load. Stage 1 gets -0.1, +0.1 and +0.15 V differential
* (mid code, mid code, high code), so stage 2 sees -0.2, +0.2 and -0.1 V (mid, mid, low code). For each stage the two
* mid-code cycles give the gain (1 + c) f and the offset, and the third cycle gives the DAC step c f.

* supplies and references
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VGND vss 0 0
VRPS vrps 0 {vcm+vr/2}
RRP vrps vrp 20
VRNS vrns 0 {vcm-vr/2}
RRN vrns vrn 20
XCRP vrp vss cap_cmim w=73u l=73u m=7
XCRN vrn vss cap_cmim w=73u l=73u m=7
VCMS vcms 0 {vcm}
RCM vcms vcmo 20
IB 0 ibin 20u
RIB ibin ibias 10k
XBIAS ibias vbn vbp vbcn vbcp vcmi vdd vss bias

* input steps while stage 1 amplifies
VINP vinps 0 PWL(0 {vcm-0.05} 30n {vcm-0.05} 31n {vcm+0.05} 80n {vcm+0.05} 81n {vcm+0.075})
RINP vinps vin1p 100
VINN vinns 0 PWL(0 {vcm+0.05} 30n {vcm+0.05} 31n {vcm-0.05} 80n {vcm-0.05} 81n {vcm-0.075})
RINN vinns vin1n 100

* clock phases, 50 ns period, PH1 high first
VP1 p1s 0 PWL(0 {vdd} 23.5n {vdd} 24n 0 50n 0 50.5n {vdd} 73.5n {vdd} 74n 0 100n 0 100.5n {vdd} 123.5n {vdd} 124n 0 150n 0 150.5n {vdd} 173.5n {vdd} 174n 0)
VP1B p1bs 0 PWL(0 0 23.5n 0 24n {vdd} 50n {vdd} 50.5n 0 73.5n 0 74n {vdd} 100n {vdd} 100.5n 0 123.5n 0 124n {vdd} 150n {vdd} 150.5n 0 173.5n 0 174n {vdd})
VP1E p1es 0 PWL(0 {vdd} 23n {vdd} 23.5n 0 50n 0 50.5n {vdd} 73n {vdd} 73.5n 0 100n 0 100.5n {vdd} 123n {vdd} 123.5n 0 150n 0 150.5n {vdd} 173n {vdd} 173.5n 0)
VP1EB p1ebs 0 PWL(0 0 23n 0 23.5n {vdd} 50n {vdd} 50.5n 0 73n 0 73.5n {vdd} 100n {vdd} 100.5n 0 123n 0 123.5n {vdd} 150n {vdd} 150.5n 0 173n 0 173.5n {vdd})
VP2 p2s 0 PWL(0 0 25n 0 25.5n {vdd} 48.5n {vdd} 49n 0 75n 0 75.5n {vdd} 98.5n {vdd} 99n 0 125n 0 125.5n {vdd} 148.5n {vdd} 149n 0 175n 0 175.5n {vdd} 198.5n {vdd} 199n 0)
VP2B p2bs 0 PWL(0 {vdd} 25n {vdd} 25.5n 0 48.5n 0 49n {vdd} 75n {vdd} 75.5n 0 98.5n 0 99n {vdd} 125n {vdd} 125.5n 0 148.5n 0 149n {vdd} 175n {vdd} 175.5n 0 198.5n 0 199n {vdd})
VP2E p2es 0 PWL(0 0 25n 0 25.5n {vdd} 48n {vdd} 48.5n 0 75n 0 75.5n {vdd} 98n {vdd} 98.5n 0 125n 0 125.5n {vdd} 148n {vdd} 148.5n 0 175n 0 175.5n {vdd} 198n {vdd} 198.5n 0)
VP2EB p2ebs 0 PWL(0 {vdd} 25n {vdd} 25.5n 0 48n 0 48.5n {vdd} 75n {vdd} 75.5n 0 98n 0 98.5n {vdd} 125n {vdd} 125.5n 0 148n 0 148.5n {vdd} 175n {vdd} 175.5n 0 198n 0 198.5n {vdd})
* stage 1 decisions (in its PH2): mid, mid, high
VZ1 z1s 0 PWL(0 0 25.2n 0 25.7n {vdd} 48.7n {vdd} 49.2n 0 75.2n 0 75.7n {vdd} 98.7n {vdd} 99.2n 0)
VZ1B z1bs 0 PWL(0 {vdd} 25.2n {vdd} 25.7n 0 48.7n 0 49.2n {vdd} 75.2n {vdd} 75.7n 0 98.7n 0 99.2n {vdd})
VH1 h1s 0 PWL(0 0 125.2n 0 125.7n {vdd} 148.7n {vdd} 149.2n 0)
VH1B h1bs 0 PWL(0 {vdd} 125.2n {vdd} 125.7n 0 148.7n 0 149.2n {vdd})
* stage 2 decisions (in its PH1): mid, mid, low
VZ2 z2s 0 PWL(0 0 50.2n 0 50.7n {vdd} 73.7n {vdd} 74.2n 0 100.2n 0 100.7n {vdd} 123.7n {vdd} 124.2n 0)
VZ2B z2bs 0 PWL(0 {vdd} 50.2n {vdd} 50.7n 0 73.7n 0 74.2n {vdd} 100.2n {vdd} 100.7n 0 123.7n 0 124.2n {vdd})
VL2 l2s 0 PWL(0 0 150.2n 0 150.7n {vdd} 173.7n {vdd} 174.2n 0)
VL2B l2bs 0 PWL(0 {vdd} 150.2n {vdd} 150.7n 0 173.7n 0 174.2n {vdd})
VLO los 0 0
VHI his 0 {vdd}
R1 p1s ph1 50
R2 p1bs ph1b 50
R3 p1es ph1e 50
R4 p1ebs ph1eb 50
R5 p2s ph2 50
R6 p2bs ph2b 50
R7 p2es ph2e 50
R8 p2ebs ph2eb 50
R10 z1s selz1 50
R11 z1bs selz1b 50
R12 h1s selp1 50
R13 h1bs selp1b 50
R14 z2s selz2 50
R15 z2bs selz2b 50
R16 l2s seln2 50
R17 l2bs seln2b 50
R18 los lo 50
R19 his hi 50

* stage 1 with its bootstrapped switches, stage 2 and the stage 2 load
XBP vin1p s1p f1p ph1 ph1b vdd vss bootstrap
XBN vin1n s1n f1n ph1 ph1b vdd vss bootstrap
X1 s1p s1n f1p f1n o1p o1n vrp vrn vcmi vcmo selp1 selp1b lo hi selz1 selz1b ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbp vbcn vbcp vdd vss mdac1
X2 o1p o1n o2p o2n vrp vrn vcmi vcmo lo hi seln2 seln2b selz2 selz2b ph2 ph2b ph2e ph2eb ph1 ph1b vbn vbp vbcn vbcp vdd vss mdac
X3 o2p o2n o3p o3n vrp vrn vcmi vcmo lo hi lo hi lo hi ph1 ph1b hi lo lo hi vbn vbp vbcn vbcp vdd vss mdac

* two comparators, held in reset, on each of the outputs of stages 1 and 2
XK1 o1p o1n vcmo vcmo lo k1p k1n vdd vss comparator
XK2 o1p o1n vcmo vcmo lo k2p k2n vdd vss comparator
XK3 o2p o2n vcmo vcmo lo k3p k3n vdd vss comparator
XK4 o2p o2n vcmo vcmo lo k4p k4n vdd vss comparator

* CMFB starts settled: a 1 mS servo holds each CMFB gate at its settled level (VBN plus the output common-mode error)
* and lets go 5 ns before that stage first amplifies. The load keeps its top plates on VCMI, because only its input
* matters, and its servo also lets go early.
BCM1 0 x1.xamp.cmc I=(time<20n ? 1m : 0)*(v(vbn)+(v(o1p)+v(o1n))/2-v(vcmo)-v(x1.xamp.cmc))
BCM2 0 x2.xamp.cmc I=(time<45n ? 1m : 0)*(v(vbn)+(v(o2p)+v(o2n))/2-v(vcmo)-v(x2.xamp.cmc))
BCM3 0 x3.xamp.cmc I=(time<20n ? 1m : 0)*(v(vbn)+(v(o3p)+v(o3n))/2-v(vcmo)-v(x3.xamp.cmc))

* Stage 2 starts in its amplification phase, so its floating summing nodes are put near VCMI in the operating point.
.ic v(x2.sump)=0.35 v(x2.sumn)=0.35

.option method=gear reltol=1e-4
.control
set num_threads=1
save f1p f1n o1p o1n o2p o2n x2.xsc.bfp x2.xsc.bfn vrp vrn
tran 0.25n 175n
let vi1 = v(f1p)-v(f1n)
let vo1 = v(o1p)-v(o1n)
let vi2 = v(x2.xsc.bfp)-v(x2.xsc.bfn)
let vo2 = v(o2p)-v(o2n)
let vref = v(vrp)-v(vrn)
meas tran a0 find vi1 at=22.5n
meas tran b0 find vo1 at=48n
meas tran c0 find vi2 at=47.6n
meas tran d0 find vo2 at=72.9n
meas tran a1 find vi1 at=72.5n
meas tran b1 find vo1 at=98n
meas tran c1 find vi2 at=97.6n
meas tran d1 find vo2 at=122.9n
meas tran a2 find vi1 at=122.5n
meas tran b2 find vo1 at=148n
meas tran c2 find vi2 at=147.6n
meas tran d2 find vo2 at=172.9n
meas tran r1 find vref at=148n
meas tran r2 find vref at=172.9n
let g1 = (b1-b0)/(a1-a0)
let off1 = b0-g1*a0
let s1 = (g1*a2+off1-b2)/r1
let g2 = (d1-d0)/(c1-c0)
let off2 = d0-g2*c0
let s2 = (d2-g2*c2-off2)/r2
let gmax = max(g1, g2)
let smax = max(s1, s2)
echo "gain_max = $&gmax"
echo "dac_step_max = $&smax"
echo "gain_s1 = $&g1"
echo "gain_s2 = $&g2"
echo "dac_step_s1 = $&s1"
echo "dac_step_s2 = $&s2"
.endc
.end
