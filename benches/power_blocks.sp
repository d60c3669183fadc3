* power_blocks: the supply power of each block of the whole converter, on a full-scale 9 MHz input
.include ../spice/amplifier.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
.include ../spice/stage1.spice
.include ../spice/stage.spice
.param vdd=1.2 vr=0.4 vcm=0.6

* The blocks of kremono, each on a supply node of its own that a zero-volt source ties to VDD. The instance lines
* are spice/kremono.spice's, and a test holds them equal.
xclk CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT1 LAT2 VDD_CLK 0 clkgen
xbias IBIAS VBN VBP VBCN VBCP VCMI VDD_BIAS 0 bias
xref VRP VRN VCM VTP VTN 0 refgen
xdecap VDD_DECAP 0 decap_vdd
xdecapr VRP VRN 0 decap_vr
xs1 VINP VINN O1P O1N B1H B1L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD_S1 0 stage1
xs2 O1P O1N O2P O2N B2H B2L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD_S2 0 stage
xs3 O2P O2N O3P O3N B3H B3L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD_S3 0 stage
xs4 O3P O3N O4P O4N B4H B4L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD_S4 0 stage
xs5 O4P O4N O5P O5N B5H B5L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD_S5 0 stage
xs6 O5P O5N O6P O6N B6H B6L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD_S6 0 stage
xs7 O6P O6N O7P O7N B7H B7L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD_S7 0 stage
xcomp8 O7P O7N VCM VCM LAT2 B8 B8N VDD_EXTRA 0 comparator
xdummy O7P O7N VCM VCM DSP DSN VRP VRN VCMI 0 VDD_DUMMY 0 VDD_DUMMY PH1 PH1B PH2 PH2B PH2E PH2EB PH1 PH1B VDD_DUMMY 0 mdac_sc
xdummyc O7P O7N VTP VTN LAT2 DCP DCN VDD_DUMMY 0 comparator
xcw1 O7P 0 cparasitic C=10f
xcw2 O7N 0 cparasitic C=10f
xcw3 B8 0 cparasitic C=5f
xcw4 B8N 0 cparasitic C=5f

vi_clk vdd VDD_CLK 0
vi_bias vdd VDD_BIAS 0
vi_decap vdd VDD_DECAP 0
vi_s1 vdd VDD_S1 0
vi_s2 vdd VDD_S2 0
vi_s3 vdd VDD_S3 0
vi_s4 vdd VDD_S4 0
vi_s5 vdd VDD_S5 0
vi_s6 vdd VDD_S6 0
vi_s7 vdd VDD_S7 0
vi_extra vdd VDD_EXTRA 0
vi_dummy vdd VDD_DUMMY 0

* supplies, references and bias through their source impedances, rising from 0 V in the first 10 ns
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vrefp refp 0 pwl(0 0 10n {vcm+vr/2})
rrefp refp VRP 20
vrefn refn 0 pwl(0 0 10n {vcm-vr/2})
rrefn refn VRN 20
ibias 0 ibsrc pwl(0 0 10n 20u)
rbias ibsrc IBIAS 10k

* full-scale differential sine at 29/64 of the sample rate (9.0625 MHz), through 100 ohm, and the clock
vinp srcp 0 sin({vcm} {vr/2} 9.0625meg)
vinn srcn 0 sin({vcm} {-vr/2} 9.0625meg)
rsrcp srcp VINP 100
rsrcn srcn VINN 100
vclock clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clksrc CLK 50

* the common-mode loops start settled, as in adc_ramp
bcmfb1 0 xs1.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o1p)+v(o1n))/2-v(vcm)-v(xs1.xmdac.xamp.cmc))
bcmfb2 0 xs2.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o2p)+v(o2n))/2-v(vcm)-v(xs2.xmdac.xamp.cmc))
bcmfb3 0 xs3.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o3p)+v(o3n))/2-v(vcm)-v(xs3.xmdac.xamp.cmc))
bcmfb4 0 xs4.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o4p)+v(o4n))/2-v(vcm)-v(xs4.xmdac.xamp.cmc))
bcmfb5 0 xs5.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o5p)+v(o5n))/2-v(vcm)-v(xs5.xmdac.xamp.cmc))
bcmfb6 0 xs6.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o6p)+v(o6n))/2-v(vcm)-v(xs6.xmdac.xamp.cmc))
bcmfb7 0 xs7.xmdac.xamp.cmc I=(time<150n ? 1m : 0)*(v(vbn)+(v(o7p)+v(o7n))/2-v(vcm)-v(xs7.xmdac.xamp.cmc))

* Gear integration, as in clk_timing: with the trapezoidal rule of adc_ramp this deck stopped at 0.68 us at tt on a
* collapsed time step in the clock generator.
.option reltol=1e-3 method=gear

.control
set num_threads=1
save vdd refp refn vrefp#branch vrefn#branch vi_clk#branch vi_bias#branch vi_decap#branch vi_s1#branch vi_s2#branch vi_s3#branch vi_s4#branch vi_s5#branch vi_s6#branch vi_s7#branch vi_extra#branch vi_dummy#branch
tran 0.1n 1200n 0 1n

* eight periods once the bias lines have settled
meas tran i_clk avg i(vi_clk) from=800n to=1200n
let p_clk_uw = i_clk*v(vdd)[length(v(vdd))-1]*1e6
echo "p_clk_uw = $&p_clk_uw"
meas tran i_bias avg i(vi_bias) from=800n to=1200n
let p_bias_uw = i_bias*v(vdd)[length(v(vdd))-1]*1e6
echo "p_bias_uw = $&p_bias_uw"
meas tran i_decap avg i(vi_decap) from=800n to=1200n
let p_decap_uw = i_decap*v(vdd)[length(v(vdd))-1]*1e6
echo "p_decap_uw = $&p_decap_uw"
meas tran i_s1 avg i(vi_s1) from=800n to=1200n
let p_s1_uw = i_s1*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s1_uw = $&p_s1_uw"
meas tran i_s2 avg i(vi_s2) from=800n to=1200n
let p_s2_uw = i_s2*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s2_uw = $&p_s2_uw"
meas tran i_s3 avg i(vi_s3) from=800n to=1200n
let p_s3_uw = i_s3*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s3_uw = $&p_s3_uw"
meas tran i_s4 avg i(vi_s4) from=800n to=1200n
let p_s4_uw = i_s4*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s4_uw = $&p_s4_uw"
meas tran i_s5 avg i(vi_s5) from=800n to=1200n
let p_s5_uw = i_s5*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s5_uw = $&p_s5_uw"
meas tran i_s6 avg i(vi_s6) from=800n to=1200n
let p_s6_uw = i_s6*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s6_uw = $&p_s6_uw"
meas tran i_s7 avg i(vi_s7) from=800n to=1200n
let p_s7_uw = i_s7*v(vdd)[length(v(vdd))-1]*1e6
echo "p_s7_uw = $&p_s7_uw"
meas tran i_extra avg i(vi_extra) from=800n to=1200n
let p_extra_uw = i_extra*v(vdd)[length(v(vdd))-1]*1e6
echo "p_extra_uw = $&p_extra_uw"
meas tran i_dummy avg i(vi_dummy) from=800n to=1200n
let p_dummy_uw = i_dummy*v(vdd)[length(v(vdd))-1]*1e6
echo "p_dummy_uw = $&p_dummy_uw"
let pref = -v(refp)*vrefp#branch - v(refn)*vrefn#branch
meas tran p_ref avg pref from=800n to=1200n
let p_ref_uw = p_ref*1e6
echo "p_ref_uw = $&p_ref_uw"
.endc
.end
