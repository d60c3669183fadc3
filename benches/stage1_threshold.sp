* stage1_threshold: what each stage-1 comparator sees when it latches, against what the MDAC sampled, full-scale 9 MHz sine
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

* full-scale differential sine at 29/64 of the sample rate (9.0625 MHz), through 100 ohm
vinp srcp 0 sin({vcm} {vr/2} 9.0625meg)
vinn srcn 0 sin({vcm} {-vr/2} 9.0625meg)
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
save vinp vinn xadc.xs1.scsp xadc.xs1.scsn xadc.ph1e xadc.lat1 sup
tran 10p 2410n 0 50p

* Sample k is held on Cs from the fall of PH1E (the top plates open) and the comparators decide from the
* rise of LAT1. The error is the comparator input at that rise less the sampled input. The 32 samples start in
* period 16, once the bias lines have settled.
let half = v(sup)[length(v(sup)) - 1]/2
let vin = v(vinp) - v(vinn)
let vheld = v(xadc.xs1.scsp) - v(xadc.xs1.scsn)
let err_max = 0
let worst_sample = 0
let err_sum = 0
let k = 0
while k < 32
  let tstart = (k + 16) * 50n
  meas tran tsample when v(xadc.ph1e)=$&half fall=1 td=$&tstart
  meas tran tlatch when v(xadc.lat1)=$&half rise=1 td=$&tstart
  meas tran vs find vheld at=$&tsample
  meas tran vc find vin at=$&tlatch
  let err = vc - vs
  let err_sum = err_sum + err*err
  if abs(err) > err_max
    let err_max = abs(err)
    let worst_sample = k
  end
  let k = k + 1
end
let err_max_mv = 1000*err_max
let err_rms_mv = 1000*sqrt(err_sum/32)
echo "threshold_err_max_mv = $&err_max_mv"
echo "threshold_err_rms_mv = $&err_rms_mv"
echo "threshold_err_worst_sample = $&worst_sample"
.endc
.end
