* mdac: flip-around 1.5-bit stage, Cf 150 fF
.subckt mdac INP INN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS
* Cf keeps PLUS on the summing node, where the loops bench breaks the loop.
XC1 SUMP BFP cap_cmim w=10u l=10u m=1 $ Cf 150 fF
XC2 SUMP BSP cap_cmim w=10u l=9.955u m=1 $ Cs 0.45 % below Cf
XC3 SUMN BFN cap_cmim w=10u l=10u m=1 $ Cf 150 fF
XC4 SUMN BSN cap_cmim w=10u l=9.955u m=1 $ Cs 0.45 % below Cf

* input sampling
XM1 BFP PHS INP VSS sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ long channel, 1 kohm at ss_cold
XM2 BFP PHSB INP INP sg13_lv_pmos w=12u l=0.13u ng=4 m=1 $ well on input lowers its threshold
XM3 BSP PHS INP VSS sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ long channel, 1 kohm at ss_cold
XM4 BSP PHSB INP INP sg13_lv_pmos w=12u l=0.13u ng=4 m=1 $ well on input lowers its threshold
XM5 BFN PHS INN VSS sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ long channel, 1 kohm at ss_cold
XM6 BFN PHSB INN INN sg13_lv_pmos w=12u l=0.13u ng=4 m=1 $ well on input lowers its threshold
XM7 BSN PHS INN VSS sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ long channel, 1 kohm at ss_cold
XM8 BSN PHSB INN INN sg13_lv_pmos w=12u l=0.13u ng=4 m=1 $ well on input lowers its threshold

* top plates to VCMI, opened first
XM9 SUMP PHSE VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ VCMI low, NMOS alone suffices
XM10 SUMN PHSE VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ VCMI low, NMOS alone suffices

* Cf to the output
XM11 BFP PHA OUTP VSS sg13_lv_nmos w=6u l=0.5u ng=1 m=1 $ feedback pole above 1 GHz
XM12 BFP PHAB OUTP OUTP sg13_lv_pmos w=6u l=0.13u ng=2 m=1 $ well on output lowers its threshold
XM13 BFN PHA OUTN VSS sg13_lv_nmos w=6u l=0.5u ng=1 m=1 $ feedback pole above 1 GHz
XM14 BFN PHAB OUTN OUTN sg13_lv_pmos w=6u l=0.13u ng=2 m=1 $ well on output lowers its threshold

* reference switches
XM15 BSP SELPB VRP VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 $ 0.8 V passes through PMOS
XM16 BSP SELN VRN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ 0.4 V passes through NMOS
XM17 BSN SELNB VRP VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 $ 0.8 V passes through PMOS
XM18 BSN SELP VRN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ 0.4 V passes through NMOS
XM19 BSP SELZ BSN VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 $ long channel at mid-rail
XM20 BSP SELZB BSN VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 $ mid-rail transmission gate

XOTA SUMN SUMP OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS ota $ same OTA in every stage

* wire load
XCW1 SUMP VSS cparasitic C=3f $ summing node route
XCW2 SUMN VSS cparasitic C=3f $ summing node route
XCW3 OUTP VSS cparasitic C=5f $ output route to next stage
XCW4 OUTN VSS cparasitic C=5f $ output route to next stage
.ends mdac
