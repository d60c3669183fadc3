* bootstrap: single-capacitor bootstrapped sampling switch pair for stage 1
.subckt bootstrap VIN VCS VCF PH PHB VDD VSS
* boost capacitor, top plate BT and bottom plate BB
XC1 BT BB cap_cmim w=18u l=18u m=1 $ 490 fF keeps gate boost above 0.8 VDD
XCW1 BB VSS cparasitic C=25f $ bottom plate and routing to substrate
XCW2 G VSS cparasitic C=10f $ gate line to both switches

* sampling switches, gate boosted to VIN + VDD while PH is high
XM1 VCS G VIN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ under 150 ohm at ss_cold
XM2 VCF G VIN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ under 150 ohm at ss_cold

* recharge during hold
XM3 VDD G BT BT sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ full VDD, well rides on top plate
XM4 BB PHB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ grounds bottom plate in hold

* boost during tracking
XM5 G GP BT BT sg13_lv_pmos w=8u l=0.13u ng=4 m=1 $ top plate onto switch gates
XM6 BB G VIN VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1 $ lifts bottom plate before it undershoots
XM7 GP PH BB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ starts the boost from BB
XM8 GP G BB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ holds XM5 gate at VIN
XM9 GP PH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ turns XM5 off in hold

* gate discharge, cascoded against the boosted gate
XM10 G VDD GD VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ keeps VDS under 1.5 V when boosted
XM11 GD PHB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ pulls gates low at hold start
.ends bootstrap
