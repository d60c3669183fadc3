* refgen: resistor ladder for VCM and comparator thresholds
.subckt refgen VRP VRN VCM VTP VTN VSS
XR1 VRP N1 VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR2 N1 N2 VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR3 N2 VTP VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR4 VTP VCM VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR5 VCM VTN VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR6 VTN N3 VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR7 N3 N4 VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XR8 N4 VRN VSS rppd w=1u l=10u m=1 b=0 $ unit of 2.6k, 50 mV per unit
XC1 VTP VSS cap_cmim w=36u l=36u m=1 $ holds tap against comparator kickback
XC2 VTN VSS cap_cmim w=36u l=36u m=1 $ holds tap against comparator kickback
XC3 VCM VSS cap_cmim w=36u l=36u m=1 $ holds VCM against CMFB charge
XCW1 VTP VSS cparasitic C=50f $ tap line to fourteen comparators
XCW2 VTN VSS cparasitic C=50f $ tap line to fourteen comparators
XCW3 VCM VSS cparasitic C=50f $ line to seven OTAs
.ends refgen
