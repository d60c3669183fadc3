Kremono on-resistance of the MDAC input and Cf feedback switches
* A 10 uA test current is drawn from each switch's capacitor side while a source holds the other side across the signal range.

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

* phases: XS samples, XA amplifies
VHI hi 0 {vdd}
VLO lo 0 0
VIN vin 0 0.6
XS vin vin vcmo vcmo sps sns vrp vrn vcmi lo hi lo hi lo hi hi lo hi lo lo hi vdd vss mdac_sc
XA vcmo vcmo vin vin spa sna vrp vrn vcmi lo hi lo hi lo hi lo hi lo hi hi lo vdd vss mdac_sc

* DC paths for the summing nodes that the amplifying network leaves floating
RSA spa vcmi 1e9
RNA sna vcmi 1e9

* test currents
ITS xs.bfp 0 10u
ITA xa.bfp 0 10u

.control
set num_threads=1
save vin xs.bfp xa.bfp
dc vin 0.35 0.85 0.01
let ron_in = (v(vin)-v(xs.bfp))/10u
let ron_fb = (v(vin)-v(xa.bfp))/10u
let rin_max = vecmax(ron_in)
let rfb_max = vecmax(ron_fb)
echo "ron_in_max_ohm = $&rin_max"
echo "ron_fb_max_ohm = $&rfb_max"
.endc
.end
