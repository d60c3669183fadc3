* clk_timing: clkgen phase timing, edges and power under the converter's clock load
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 1
VCK CKS 0 pulse(0 {vdd} 1n 0.5n 0.5n 24.5n 50n)
RCK CKS CLK 50

XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT1 LAT2 VDD 0 clkgen

* phase loads: switch gates of seven MDACs and their wiring
XN1 0 PH1 0 0 sg13_lv_nmos w=400u l=0.13u ng=80 m=1
XP1 VDD PH1 VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XW1 PH1 0 cparasitic C=400f
XN2 0 PH1B 0 0 sg13_lv_nmos w=400u l=0.13u ng=80 m=1
XP2 VDD PH1B VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XW2 PH1B 0 cparasitic C=400f
XN3 0 PH2 0 0 sg13_lv_nmos w=400u l=0.13u ng=80 m=1
XP3 VDD PH2 VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XW3 PH2 0 cparasitic C=400f
XN4 0 PH2B 0 0 sg13_lv_nmos w=400u l=0.13u ng=80 m=1
XP4 VDD PH2B VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XW4 PH2B 0 cparasitic C=400f

* early phase loads: bottom-plate switches
XN5 0 PH1E 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP5 VDD PH1E VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XW5 PH1E 0 cparasitic C=150f
XN6 0 PH1EB 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP6 VDD PH1EB VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XW6 PH1EB 0 cparasitic C=150f
XN7 0 PH2E 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP7 VDD PH2E VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XW7 PH2E 0 cparasitic C=150f
XN8 0 PH2EB 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP8 VDD PH2EB VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XW8 PH2EB 0 cparasitic C=150f

* latch clock loads: comparator clock inputs
XN9 0 LAT1 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP9 VDD LAT1 VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XW9 LAT1 0 cparasitic C=50f
XN10 0 LAT2 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XP10 VDD LAT2 VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XW10 LAT2 0 cparasitic C=50f

.option method=gear reltol=1e-4
.save v(VDDS) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PH2) v(PH2B) v(PH2E) v(PH2EB) v(LAT1) v(LAT2) i(VSUP)

.control
set num_threads=1
tran 5p 104n 0 20p
let vsup = mean(v(VDDS))
let vh = 0.5*vsup
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* second clock period, after the loop has settled
meas tran gap21 trig v(PH2) val=$&vh td=50n fall=1 targ v(PH1) val=$&vh td=50n rise=1
meas tran gap12 trig v(PH1) val=$&vh td=50n fall=1 targ v(PH2) val=$&vh td=50n rise=1
meas tran lead1 trig v(PH1E) val=$&vh td=50n fall=1 targ v(PH1) val=$&vh td=50n fall=1
meas tran lead2 trig v(PH2E) val=$&vh td=50n fall=1 targ v(PH2) val=$&vh td=50n fall=1
meas tran dlat1 trig v(PH1E) val=$&vh td=50n fall=1 targ v(LAT1) val=$&vh td=50n rise=1
meas tran dlat2 trig v(PH2E) val=$&vh td=50n fall=1 targ v(LAT2) val=$&vh td=50n rise=1
meas tran latoff1 trig v(PH2) val=$&vh td=50n fall=1 targ v(LAT1) val=$&vh td=50n fall=1
meas tran latoff2 trig v(PH1) val=$&vh td=50n fall=1 targ v(LAT2) val=$&vh td=50n fall=1
meas tran erise1 trig v(PH1) val=$&vh td=50n rise=1 targ v(PH1E) val=$&vh td=50n rise=1
meas tran erise2 trig v(PH2) val=$&vh td=50n rise=1 targ v(PH2E) val=$&vh td=50n rise=1
meas tran skew1 trig v(PH1) val=$&vh td=50n rise=1 targ v(PH1B) val=$&vh td=50n fall=1
meas tran skew2 trig v(PH2) val=$&vh td=50n rise=1 targ v(PH2B) val=$&vh td=50n fall=1
meas tran skew3 trig v(PH1E) val=$&vh td=50n fall=1 targ v(PH1EB) val=$&vh td=50n rise=1
meas tran skew4 trig v(PH2E) val=$&vh td=50n fall=1 targ v(PH2EB) val=$&vh td=50n rise=1

* 10 to 90 % edges of every output
let edge_max = 0
let edge_min = 1
foreach node PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB LAT1 LAT2
  meas tran trise trig v($node) val=$&vlo td=50n rise=1 targ v($node) val=$&vhi td=50n rise=1
  meas tran tfall trig v($node) val=$&vhi td=50n fall=1 targ v($node) val=$&vlo td=50n fall=1
  let edge_max = (edge_max + trise + abs(edge_max - trise))/2
  let edge_max = (edge_max + tfall + abs(edge_max - tfall))/2
  let edge_min = (edge_min + trise - abs(edge_min - trise))/2
  let edge_min = (edge_min + tfall - abs(edge_min - tfall))/2
end

* supply power over one full period
meas tran isup avg i(VSUP) from=51n to=101n

let nonoverlap_min_ns = 1e9*(gap12 + gap21 - abs(gap12 - gap21))/2
let nonoverlap_max_ns = 1e9*(gap12 + gap21 + abs(gap12 - gap21))/2
let lead_min_ns = 1e9*(lead1 + lead2 - abs(lead1 - lead2))/2
let lead_max_ns = 1e9*(lead1 + lead2 + abs(lead1 - lead2))/2
let latdelay_min_ns = 1e9*(dlat1 + dlat2 - abs(dlat1 - dlat2))/2
let latdelay_max_ns = 1e9*(dlat1 + dlat2 + abs(dlat1 - dlat2))/2
let latoff_max_ns = 1e9*(abs(latoff1) + abs(latoff2) + abs(abs(latoff1) - abs(latoff2)))/2
let early_rise_skew_max_ns = 1e9*(abs(erise1) + abs(erise2) + abs(abs(erise1) - abs(erise2)))/2
let skew12 = (abs(skew1) + abs(skew2) + abs(abs(skew1) - abs(skew2)))/2
let skew34 = (abs(skew3) + abs(skew4) + abs(abs(skew3) - abs(skew4)))/2
let complement_skew_max_ns = 1e9*(skew12 + skew34 + abs(skew12 - skew34))/2
let edge_min_ns = 1e9*edge_min
let edge_max_ns = 1e9*edge_max
let p_clk_uw = -1e6*isup*vsup
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "latdelay_min_ns = $&latdelay_min_ns"
echo "latdelay_max_ns = $&latdelay_max_ns"
echo "latoff_max_ns = $&latoff_max_ns"
echo "early_rise_skew_max_ns = $&early_rise_skew_max_ns"
echo "complement_skew_max_ns = $&complement_skew_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "p_clk_uw = $&p_clk_uw"
.endc
.end
