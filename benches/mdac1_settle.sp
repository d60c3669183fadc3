Kremono stage 1 settling on a full-scale residue step
.include ../spice/amplifier.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
* Stage 1 samples +Vr differential through its bootstrapped switches in PH1 and amplifies with SELP in a long PH2,
* so the residue steps from the reset level to +Vr.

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

* full-scale input
VINP vinps 0 {vcm+vr/2}
RINP vinps inp 100
VINN vinns 0 {vcm-vr/2}
RINN vinns inn 100

* phases: sampling up to 24 ns, amplification from 25.5 ns
VP1 p1s 0 PULSE({vdd} 0 23.5n 0.5n 0.5n 1u 2u)
VP1B p1bs 0 PULSE(0 {vdd} 23.5n 0.5n 0.5n 1u 2u)
VP1E p1es 0 PULSE({vdd} 0 23n 0.5n 0.5n 1u 2u)
VP1EB p1ebs 0 PULSE(0 {vdd} 23n 0.5n 0.5n 1u 2u)
VP2 p2s 0 PULSE(0 {vdd} 25.5n 0.5n 0.5n 400n 1u)
VP2B p2bs 0 PULSE({vdd} 0 25.5n 0.5n 0.5n 400n 1u)
VSP selps 0 PULSE(0 {vdd} 25.7n 0.5n 0.5n 400n 1u)
VSPB selpbs 0 PULSE({vdd} 0 25.7n 0.5n 0.5n 400n 1u)
VLO los 0 0
VHI his 0 {vdd}
R1 p1s ph1 50
R2 p1bs ph1b 50
R3 p1es ph1e 50
R4 p1ebs ph1eb 50
R5 p2s ph2 50
R6 p2bs ph2b 50
R7 selps selp 50
R8 selpbs selpb 50
R9 los lo 50
R10 his hi 50

* Stage 2 tracks the reset output during the first sampling phase, so it starts from a mid-scale sample.
* Its top plates stay on VCMI and its CMFB servo stays on, because only its input matters.
VDS dphss 0 PWL(0 {vdd} 20n {vdd} 20.5n 0 25.5n 0 26n {vdd})
VDSB dphsbs 0 PWL(0 0 20n 0 20.5n {vdd} 25.5n {vdd} 26n 0)
R11 dphss dphs 50
R12 dphsbs dphsb 50

XBP inp scsp scfp ph1 ph1b vdd vss bootstrap
XBN inn scsn scfn ph1 ph1b vdd vss bootstrap
X1 scsp scsn scfp scfn o1p o1n vrp vrn vcmi vcmo selp selpb lo hi lo hi ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbp vbcn vbcp vdd vss mdac1
X2 o1p o1n o2p o2n vrp vrn vcmi vcmo lo hi lo hi lo hi dphs dphsb hi lo lo hi vbn vbp vbcn vbcp vdd vss mdac
XK1 o1p o1n vcmo vcmo lo k1p k1n vdd vss comparator
XK2 o1p o1n vcmo vcmo lo k2p k2n vdd vss comparator
XW1 o1p vss cparasitic C=10f
XW2 o1n vss cparasitic C=10f
BCM2 0 x2.xamp.cmc I=1m*(v(vbn)+(v(o2p)+v(o2n))/2-v(vcmo)-v(x2.xamp.cmc))

* CMFB starts settled: a 1 mS servo holds the CMFB gate at its settled level (VBN plus the output common-mode error)
* and lets go 5 ns before amplification.
BCM1 0 x1.xamp.cmc I=(time<20n ? 1m : 0)*(v(vbn)+(v(o1p)+v(o1n))/2-v(vcmo)-v(x1.xamp.cmc))

.option method=gear reltol=1e-4
.control
set num_threads=1
save o1p o1n
tran 0.25n 230n
let vd = v(o1p)-v(o1n)
meas tran v20 find vd at=45.75n
meas tran vfinal find vd at=225n
let err = 100*abs(v20-vfinal)/abs(vfinal)
echo "err_pct = $&err"
echo "residue_final_v = $&vfinal"
.endc
.end
