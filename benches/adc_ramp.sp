* adc_ramp: whole converter, 64-sample ramp at code centres, corrected codes and power
.include ../spice/kremono.spice
.include ramp64.inc
.param vdd=1.2 vr=0.4 vcm=0.6

* Supplies and references through their source impedances. Every source rises from 0 V in the first 10 ns,
* so the operating point is all zeros and needs no solving.
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vrefp refp 0 pwl(0 0 10n {vcm+vr/2})
rrefp refp vrp 20
vrefn refn 0 pwl(0 0 10n {vcm-vr/2})
rrefn refn vrn 20
ibias 0 ibsrc pwl(0 0 10n 20u)
rbias ibsrc ibias 10k

* input and clock
rsrcp srcp vinp 100
rsrcn srcn vinn 100
vclock clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clksrc clk 50

xadc vinp vinn vrp vrn ibias clk vdd 0 b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l b7h b7l b8 kremono

* The bias lines start settled. Each carries the gates of seven amplifiers (40 to 55 pF), which the bias generator
* charges from its 20 uA input in about 0.75 us at ss_cold. For the first 150 ns each line is servoed to a replica
* of the generator with no load, which settles within tens of ns; then the servo carries no current. The replica
* runs from a copy of VDD, so that its current stays out of the power.
esupr supr 0 vdd 0 1
ibiasr 0 ibsrcr pwl(0 0 10n 20u)
rbiasr ibsrcr ibiasr 10k
xbiasr ibiasr rvbn rvbp rvbcn rvbcp rvcmi supr 0 bias
bvbn 0 xadc.vbn I=(time<150n ? 10m : 0)*(v(rvbn)-v(xadc.vbn))
bvbp 0 xadc.vbp I=(time<150n ? 10m : 0)*(v(rvbp)-v(xadc.vbp))
bvbcn 0 xadc.vbcn I=(time<150n ? 10m : 0)*(v(rvbcn)-v(xadc.vbcn))
bvbcp 0 xadc.vbcp I=(time<150n ? 10m : 0)*(v(rvbcp)-v(xadc.vbcp))
bvcmi 0 xadc.vcmi I=(time<150n ? 10m : 0)*(v(rvcmi)-v(xadc.vcmi))

* The common-mode loops start settled too: each CMFB gate is servoed to its settled level for the first 150 ns.
bcmfb1 0 xadc.xs1.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o1p)+v(xadc.o1n))/2-v(xadc.vcm)-v(xadc.xs1.xmdac.xamp.cmc))
bcmfb2 0 xadc.xs2.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o2p)+v(xadc.o2n))/2-v(xadc.vcm)-v(xadc.xs2.xmdac.xamp.cmc))
bcmfb3 0 xadc.xs3.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o3p)+v(xadc.o3n))/2-v(xadc.vcm)-v(xadc.xs3.xmdac.xamp.cmc))
bcmfb4 0 xadc.xs4.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o4p)+v(xadc.o4n))/2-v(xadc.vcm)-v(xadc.xs4.xmdac.xamp.cmc))
bcmfb5 0 xadc.xs5.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o5p)+v(xadc.o5n))/2-v(xadc.vcm)-v(xadc.xs5.xmdac.xamp.cmc))
bcmfb6 0 xadc.xs6.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o6p)+v(xadc.o6n))/2-v(xadc.vcm)-v(xadc.xs6.xmdac.xamp.cmc))
bcmfb7 0 xadc.xs7.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o7p)+v(xadc.o7n))/2-v(xadc.vcm)-v(xadc.xs7.xmdac.xamp.cmc))

* correction logic in Icarus, reset for the first four periods
vreset rstsrc 0 pwl(0 0 190n 0 191n {vdd})
abits [clk rstsrc b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l b7h b7l b8] [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [c7 c6 c5 c4 c3 c2 c1 c0 cvalid] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kremono_correct.vvp"]
acode [c7 c6 c5 c4 c3 c2 c1 c0 cvalid] [a7 a6 a5 a4 a3 a2 a1 a0 avalid] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* Looser tolerances and trapezoidal integration than the block benches: together they cut the run time by a
* third, and the converter needs a small fraction of an LSB of accuracy from them. The current tolerance stays at
* its default, because at 1e-10 A the start-up at ss_cold stopped on a collapsed time step.
* The step is capped at 0.5 ns: at 1 ns the run at ff_cold stops on a collapsed time step 3.0 us in, as the
* clock crosses the bridge's 0.6 V threshold.
.option reltol=2e-3 method=trap itl4=30 vntol=1e-5

* The include holds `warmup` samples at mid-scale, while the switched-capacitor loops and VCMI settle, then
* `samples` steps.
.csparam warmup=8 samples=64

.control
set num_threads=1
save vinp vinn a7 a6 a5 a4 a3 a2 a1 a0 avalid sup refp refn vsup#branch vrefp#branch vrefn#branch
let tstop = (warmup + samples + 4) * 50n + 30n
tran 0.1n $&tstop 0 0.5n

* sample n is taken as PH1 ends in period n; its code leaves the logic after rising edge n+5
let code = a7*128 + a6*64 + a5*32 + a4*16 + a3*8 + a2*4 + a1*2 + a0
let vin = vinp - vinn
let vsampled = vector(samples)
let codes = vector(samples)
let k = 0
while k < samples
  let tsample = (k + warmup) * 50n + 24n
  let tcode = (k + warmup + 5) * 50n + 25n
  meas tran vs find vin at=$&tsample
  meas tran cs find code at=$&tcode
  let vsampled[k] = vs
  let codes[k] = cs
  let k = k + 1
end

* the samples get a plot of their own, so that wrdata writes one row per sample
set ramp = $curplot
setplot new
let index = vector(samples)
let vsampled = {$ramp}.vsampled
let codes = {$ramp}.codes
settype notype vsampled codes
setscale index
wrdata ramp_samples.txt vsampled codes
setplot $ramp

* power from the supply and both references over the ramp
let psup = -v(sup) * vsup#branch - v(refp) * vrefp#branch - v(refn) * vrefn#branch
let tfrom = warmup * 50n
let tto = (warmup + samples) * 50n
meas tran p_avg avg psup from=$&tfrom to=$&tto
let p_mw = p_avg * 1000
print p_mw
.endc
.end
