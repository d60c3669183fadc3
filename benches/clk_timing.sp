* clk_timing: clock phases, early phases and latch clocks inside the whole converter, with every real load
.include ../spice/kremono.spice
.param vdd=1.2 vr=0.4 vcm=0.6

* supplies, references and bias through their source impedances, rising from 0 V in the first 10 ns
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vrefp refp 0 pwl(0 0 10n {vcm+vr/2})
rrefp refp vrp 20
vrefn refn 0 pwl(0 0 10n {vcm-vr/2})
rrefn refn vrn 20
ibias 0 ibsrc pwl(0 0 10n 20u)
rbias ibsrc ibias 10k

* input at mid-scale, clock
vinp srcp 0 pwl(0 0 10n {vcm})
vinn srcn 0 pwl(0 0 10n {vcm})
rsrcp srcp vinp 100
rsrcn srcn vinn 100
vclock clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clksrc clk 50

xadc vinp vinn vrp vrn ibias clk vdd 0 b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l b7h b7l b8 kremono

* the common-mode loops start settled, as in adc_ramp
bcmfb1 0 xadc.xs1.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o1p)+v(xadc.o1n))/2-v(xadc.vcm)-v(xadc.xs1.xmdac.xamp.cmc))
bcmfb2 0 xadc.xs2.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o2p)+v(xadc.o2n))/2-v(xadc.vcm)-v(xadc.xs2.xmdac.xamp.cmc))
bcmfb3 0 xadc.xs3.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o3p)+v(xadc.o3n))/2-v(xadc.vcm)-v(xadc.xs3.xmdac.xamp.cmc))
bcmfb4 0 xadc.xs4.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o4p)+v(xadc.o4n))/2-v(xadc.vcm)-v(xadc.xs4.xmdac.xamp.cmc))
bcmfb5 0 xadc.xs5.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o5p)+v(xadc.o5n))/2-v(xadc.vcm)-v(xadc.xs5.xmdac.xamp.cmc))
bcmfb6 0 xadc.xs6.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o6p)+v(xadc.o6n))/2-v(xadc.vcm)-v(xadc.xs6.xmdac.xamp.cmc))
bcmfb7 0 xadc.xs7.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(xadc.vbn)+(v(xadc.o7p)+v(xadc.o7n))/2-v(xadc.vcm)-v(xadc.xs7.xmdac.xamp.cmc))

.option reltol=1e-3 method=gear

.control
set num_threads=1
save xadc.ph1 xadc.ph2 xadc.ph1e xadc.ph2e xadc.lat1 xadc.lat2 xadc.ph1b xadc.ph2b vsup#branch sup
* A step cap of 50 ps instead of 20 ps halves the run and moved the windows by at most 22 ps (the non-overlap
* at ss_hot, 1.442 against 1.420 ns in CI).
tran 5p 152n 0 50p

* the third period; the servo on the common-mode loops does not touch the clocks
let half = v(sup)[length(v(sup)) - 1]/2
meas tran gap21 trig v(xadc.ph2) val=$&half td=100n fall=1 targ v(xadc.ph1) val=$&half td=100n rise=1
meas tran gap12 trig v(xadc.ph1) val=$&half td=100n fall=1 targ v(xadc.ph2) val=$&half td=100n rise=1
meas tran lead1 trig v(xadc.ph1e) val=$&half td=100n fall=1 targ v(xadc.ph1) val=$&half td=100n fall=1
meas tran lead2 trig v(xadc.ph2e) val=$&half td=100n fall=1 targ v(xadc.ph2) val=$&half td=100n fall=1
meas tran dlat1 trig v(xadc.ph1e) val=$&half td=100n fall=1 targ v(xadc.lat1) val=$&half td=100n rise=1
meas tran dlat2 trig v(xadc.ph2e) val=$&half td=100n fall=1 targ v(xadc.lat2) val=$&half td=100n rise=1
meas tran ahead1 trig v(xadc.lat1) val=$&half td=100n rise=1 targ v(xadc.ph1) val=$&half td=100n fall=1
meas tran ahead2 trig v(xadc.lat2) val=$&half td=100n rise=1 targ v(xadc.ph2) val=$&half td=100n fall=1

let nonoverlap_min_ns = 1e9*min(gap12, gap21)
let nonoverlap_max_ns = 1e9*max(gap12, gap21)
let lead_min_ns = 1e9*min(lead1, lead2)
let lead_max_ns = 1e9*max(lead1, lead2)
let latdelay_min_ns = 1e9*min(dlat1, dlat2)
let latdelay_max_ns = 1e9*max(dlat1, dlat2)
let latahead_min_ns = 1e9*min(ahead1, ahead2)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "latdelay_min_ns = $&latdelay_min_ns"
echo "latdelay_max_ns = $&latdelay_max_ns"
echo "latahead_min_ns = $&latahead_min_ns"
.endc
.end
