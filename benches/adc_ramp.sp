* adc_ramp: whole converter, 64-sample ramp at code centres, corrected codes and power
.include ../spice/kremono.spice
.include ramp64.inc
.param vdd=1.2 vr=0.4 vcm=0.6

* Supplies and references through their source impedances. Every source rises from 0 V in the first 10 ns,
* so the operating point is all zeros and needs no solving; sixteen periods at mid-scale then let the bias settle.
* At ss_cold its lines, loaded by the gates of seven amplifiers, take about 0.75 us.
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

* The common-mode loops start settled: each CMFB gate is servoed to its settled level for the first 150 ns,
* after which the servo carries no current and the switched-capacitor loops hold on their own.
bcmfb1 0 xadc.xs1.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o1p)+v(xadc.o1n))/2-v(xadc.vcm)-v(xadc.xs1.xmdac.xamp.cmc))
bcmfb2 0 xadc.xs2.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o2p)+v(xadc.o2n))/2-v(xadc.vcm)-v(xadc.xs2.xmdac.xamp.cmc))
bcmfb3 0 xadc.xs3.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o3p)+v(xadc.o3n))/2-v(xadc.vcm)-v(xadc.xs3.xmdac.xamp.cmc))
bcmfb4 0 xadc.xs4.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o4p)+v(xadc.o4n))/2-v(xadc.vcm)-v(xadc.xs4.xmdac.xamp.cmc))
bcmfb5 0 xadc.xs5.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o5p)+v(xadc.o5n))/2-v(xadc.vcm)-v(xadc.xs5.xmdac.xamp.cmc))
bcmfb6 0 xadc.xs6.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o6p)+v(xadc.o6n))/2-v(xadc.vcm)-v(xadc.xs6.xmdac.xamp.cmc))
bcmfb7 0 xadc.xs7.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o7p)+v(xadc.o7n))/2-v(xadc.vcm)-v(xadc.xs7.xmdac.xamp.cmc))

* correction logic in Icarus, reset for the first ten periods
vreset rstsrc 0 pwl(0 0 490n 0 491n {vdd})
abits [clk rstsrc b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l b7h b7l b8] [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [c7 c6 c5 c4 c3 c2 c1 c0 cvalid] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kremono_correct.vvp"]
acode [c7 c6 c5 c4 c3 c2 c1 c0 cvalid] [a7 a6 a5 a4 a3 a2 a1 a0 avalid] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* Looser tolerances and trapezoidal integration than the block benches: together they cut the run time by a
* third, and the converter needs a small fraction of an LSB of accuracy from them. The current tolerance stays at
* its default, because at 1e-10 A the start-up at ss_cold stopped on a collapsed time step.
.option reltol=2e-3 method=trap itl4=30 vntol=1e-5

.control
set num_threads=1
save vinp vinn a7 a6 a5 a4 a3 a2 a1 a0 avalid sup refp refn vsup#branch vrefp#branch vrefn#branch
tran 0.1n 4230n 0 1n

* sample n is taken as PH1 ends in period n; its code leaves the logic after rising edge n+5
let code = a7*128 + a6*64 + a5*32 + a4*16 + a3*8 + a2*4 + a1*2 + a0
let vin = vinp - vinn
let vsampled = vector(64)
let codes = vector(64)
let k = 0
while k < 64
  let tsample = (k + 16) * 50n + 24n
  let tcode = (k + 21) * 50n + 25n
  meas tran vs find vin at=$&tsample
  meas tran cs find code at=$&tcode
  let vsampled[k] = vs
  let codes[k] = cs
  let k = k + 1
end

* the samples get a plot of their own, indexed 0 to 63, so that wrdata writes 64 rows
set ramp = $curplot
setplot new
let index = vector(64)
let vsampled = {$ramp}.vsampled
let codes = {$ramp}.codes
settype notype vsampled codes
setscale index
wrdata ramp_samples.txt vsampled codes
setplot $ramp

* power from the supply and both references over the ramp
let psup = -v(sup) * vsup#branch - v(refp) * vrefp#branch - v(refn) * vrefn#branch
meas tran p_avg avg psup from=800n to=4000n
let p_mw = p_avg * 1000
print p_mw
.endc
.end
