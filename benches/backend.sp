* backend: stage 7, its extra comparator and the correction logic over a 64-step ramp
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include ../spice/stage.spice
.include backend64.inc
.param vdd=1.2 vr=0.4 vcm=0.6

* Supplies and references through their source impedances. Every source rises from 0 V in the first 10 ns,
* so the operating point is all zeros and needs no solving; ten periods at mid-scale then let the bias settle.
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vrefp refp 0 pwl(0 0 10n {vcm+vr/2})
rrefp refp vrp 20
vrefn refn 0 pwl(0 0 10n {vcm-vr/2})
rrefn refn vrn 20
ibias 0 ibsrc pwl(0 0 10n 20u)
rbias ibsrc ibias 10k

* Phases from the bench, timed as clkgen makes them: 1 ns of non-overlap, early phases 0.45 ns ahead,
* comparator clocks 0.15 ns after the early phase falls and 0.15 ns after it rises again. The whole converter
* runs with clkgen itself.
vph1 ph1s 0 pulse(0 {vdd} 1.8n 0.3n 0.3n 23.5n 50n)
vph1b ph1bs 0 pulse({vdd} 0 1.8n 0.3n 0.3n 23.5n 50n)
vph1e ph1es 0 pulse(0 {vdd} 1.8n 0.3n 0.3n 23.05n 50n)
vph1eb ph1ebs 0 pulse({vdd} 0 1.8n 0.3n 0.3n 23.05n 50n)
vph2 ph2s 0 pulse(0 {vdd} 26.6n 0.3n 0.3n 23.7n 50n)
vph2b ph2bs 0 pulse({vdd} 0 26.6n 0.3n 0.3n 23.7n 50n)
vph2e ph2es 0 pulse(0 {vdd} 26.6n 0.3n 0.3n 23.25n 50n)
vph2eb ph2ebs 0 pulse({vdd} 0 26.6n 0.3n 0.3n 23.25n 50n)
vlat1 lat1s 0 pulse(0 {vdd} 25.3n 0.3n 0.3n 26.35n 50n)
vlat2 lat2s 0 pulse(0 {vdd} 0.3n 0.3n 0.3n 26.15n 50n)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph1e ph1es ph1e 50
rph1eb ph1ebs ph1eb 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50
rph2e ph2es ph2e 50
rph2eb ph2ebs ph2eb 50
rlat1 lat1s lat1 50
rlat2 lat2s lat2 50

xbias ibias vbn vbp vbcn vbcp vcmi vdd 0 bias
xref vrp vrn vcm vtp vtn 0 refgen
xdecap vdd 0 decap_vdd
xdecapr vrp vrn 0 decap_vr

* the ramp stands in for stage 6's residue
rsrcp srcp inp 100
rsrcn srcn inn 100
xs7 inp inn o7p o7n b7h b7l vrp vrn vcmi vcm vtp vtn ph1 ph1b ph1e ph1eb ph2 ph2b lat1 vbn vbp vbcn vbcp vdd 0 stage
xcomp8 o7p o7n vcm vcm lat2 b8 b8n vdd 0 comparator

* next-stage load, as in the converter
xdummy o7p o7n vcm vcm dsp dsn vrp vrn vcmi 0 vdd 0 vdd ph1 ph1b ph2 ph2b ph2e ph2eb ph1 ph1b vdd 0 mdac_sc
xdummyc o7p o7n vtp vtn lat2 dcp dcn vdd 0 comparator
xcw1 o7p 0 cparasitic C=10f
xcw2 o7n 0 cparasitic C=10f
xcw3 b8 0 cparasitic C=5f
xcw4 b8n 0 cparasitic C=5f

* The common-mode loop starts settled, as in adc_ramp: a servo on the CMFB gate for the first 150 ns only.
bcmfb7 0 xs7.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o7p)+v(o7n))/2-v(vcm)-v(xs7.xmdac.xamp.cmc))

* correction logic, clocked by the bench clock; the bits of stages 1 to 6 are held at 0
vclock clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 490n 0 491n {vdd})
vzero zero 0 0
abits [clk rstsrc zero zero zero zero zero zero zero zero zero zero zero zero b7h b7l b8] [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [dclk drst d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [c7 c6 c5 c4 c3 c2 c1 c0 cvalid] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kremono_correct.vvp"]
acode [c1 c0] [a1 a0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* Looser tolerances and trapezoidal integration than the block benches: together they cut the run time by a
* third, and the converter needs a small fraction of an LSB of accuracy from them.
.option reltol=2e-3 method=trap itl4=30 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
save inp inn a1 a0
tran 0.1n 3780n 0 1n

* ramp sample n is taken as PH1 ends in period n; its code leaves the logic after rising edge n+2
let code = a1*2 + a0
let vin = inp - inn
let vsampled = vector(64)
let codes = vector(64)
let k = 0
while k < 64
  let tsample = (k + 10) * 50n + 24n
  let tcode = (k + 12) * 50n + 25n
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
wrdata backend_samples.txt vsampled codes
setplot $ramp
.endc
.end
