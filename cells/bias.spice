* bias: cascode bias generator for the OTAs
.subckt bias IBIAS VBN VBP VBCN VBCP VCMI VDD VSS
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=4 m=1 $ 20 uA input diode
XM2 VBP IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=4 m=1 $ 20 uA into the PMOS reference
XM3 VBCP IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=2 m=1 $ 10 uA into the VBCP diode

* Every branch is mirrored from IBIAS, so there is no zero-current state to start from.

* PMOS reference
XM4 PREF VBP VDD VDD sg13_lv_pmos w=32u l=0.8u ng=8 m=1 $ matches an output source
XM5 VBP VBCP PREF VDD sg13_lv_pmos w=19.2u l=0.3u ng=4 m=1 $ replica of output cascode
XM6 VBCP VBCP VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1 $ sets cascode Vsd margin

* NMOS reference
XM7 PN1 VBP VDD VDD sg13_lv_pmos w=24u l=0.8u ng=6 m=1 $ 18 uA mirror
XM8 VBN VBCP PN1 VDD sg13_lv_pmos w=16u l=0.3u ng=4 m=1 $ cascode for mirror accuracy
XM9 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 $ one sink finger

* input common mode
XM10 PN2 VBP VDD VDD sg13_lv_pmos w=32u l=0.8u ng=8 m=1 $ 22 uA mirror, stiff VCMI
XM11 VCMI VBCP PN2 VDD sg13_lv_pmos w=19.2u l=0.3u ng=4 m=1 $ cascode for mirror accuracy
XR1 VCMI VSS VSS rppd w=0.5u l=28u m=1 b=0 $ 15 kohm gives 0.33 V

* fold node target for the gain boosters
XM12 PN3 VBP VDD VDD sg13_lv_pmos w=16u l=0.8u ng=4 m=1 $ 11 uA mirror
XM13 VBCN VBCP PN3 VDD sg13_lv_pmos w=9.6u l=0.3u ng=2 m=1 $ cascode for mirror accuracy
XR2 VBCN VSS VSS rppd w=0.5u l=38u m=1 b=0 $ 20 kohm gives 0.23 V

* decoupling
XC1 VBN VSS cap_cmim w=26u l=26u m=1 $ holds VBN against CMFB refresh
XC2 VCMI VSS cap_cmim w=40u l=40u m=1 $ 2.4 pF holds VCMI against top-plate kicks
XC3 VDD VBP cap_cmim w=26u l=26u m=1 $ VBP follows supply
XC4 VDD VBCP cap_cmim w=18u l=18u m=1 $ VBCP follows supply
XC5 VBCN VSS cap_cmim w=18u l=18u m=1 $ quiet booster reference
.ends bias
