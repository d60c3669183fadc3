* mdac1: first flip-around 1.5-bit stage, Cf 600 fF
.subckt mdac1 SCSP SCSN SCFP SCFN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS
* Cf keeps PLUS on the summing node, where the loops bench breaks the loop.
XC1 SUMP SCFP cap_cmim w=20u l=20u m=1 $ Cf 600 fF
XC2 SUMP SCSP cap_cmim w=20u l=19.95u m=1 $ Cs 0.25 % below Cf
XC3 SUMN SCFN cap_cmim w=20u l=20u m=1 $ Cf 600 fF
XC4 SUMN SCSN cap_cmim w=20u l=19.95u m=1 $ Cs 0.25 % below Cf

* top plates to VCMI, opened first
XM1 SUMP PHSE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 $ VCMI low, NMOS alone suffices
XM2 SUMN PHSE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 $ VCMI low, NMOS alone suffices

* Cf to the output
XM3 SCFP PHA OUTP VSS sg13_lv_nmos w=24u l=0.5u ng=4 m=1 $ feedback pole above 1 GHz
XM4 SCFP PHAB OUTP OUTP sg13_lv_pmos w=24u l=0.13u ng=8 m=1 $ well on output lowers its threshold
XM5 SCFN PHA OUTN VSS sg13_lv_nmos w=24u l=0.5u ng=4 m=1 $ feedback pole above 1 GHz
XM6 SCFN PHAB OUTN OUTN sg13_lv_pmos w=24u l=0.13u ng=8 m=1 $ well on output lowers its threshold

* reference switches
XM7 SCSP SELPB VRP VDD sg13_lv_pmos w=32u l=0.13u ng=16 m=1 $ 0.8 V passes through PMOS
XM8 SCSP SELN VRN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ 0.4 V passes through NMOS
XM9 SCSN SELNB VRP VDD sg13_lv_pmos w=32u l=0.13u ng=16 m=1 $ 0.8 V passes through PMOS
XM10 SCSN SELP VRN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 $ 0.4 V passes through NMOS
XM11 SCSP SELZ SCSN VSS sg13_lv_nmos w=32u l=0.5u ng=8 m=1 $ long channel at mid-rail
XM12 SCSP SELZB SCSN VDD sg13_lv_pmos w=32u l=0.13u ng=16 m=1 $ mid-rail transmission gate

XOTA SUMN SUMP OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS ota $ same OTA in every stage

* wire load
XCW1 SUMP VSS cparasitic C=5f $ summing node route
XCW2 SUMN VSS cparasitic C=5f $ summing node route
XCW3 OUTP VSS cparasitic C=5f $ output route to next stage
XCW4 OUTN VSS cparasitic C=5f $ output route to next stage
.ends mdac1
