* ota: folded cascode with switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS
XM1 TAIL VBP VDD VDD sg13_lv_pmos w=216u l=0.8u ng=54 m=1 $ 160 uA tail at low headroom
XM2 FOLDN INP TAIL TAIL sg13_lv_pmos w=40u l=0.2u ng=10 m=1 $ gm for GBW, small input capacitance
XM3 FOLDP INN TAIL TAIL sg13_lv_pmos w=40u l=0.2u ng=10 m=1 $ gm for GBW, small input capacitance
XM4 FOLDN VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=6 m=1 $ fixed three quarters of the sink
XM5 FOLDN CMC VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1 $ CMFB quarter, small gate load
XM6 FOLDP VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=6 m=1 $ fixed three quarters of the sink
XM7 FOLDP CMC VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1 $ CMFB quarter, small gate load
XM8 OUTN BGN FOLDN VSS sg13_lv_nmos w=32u l=0.3u ng=8 m=1 $ low Vgs leaves booster headroom
XM9 OUTP BGP FOLDP VSS sg13_lv_nmos w=32u l=0.3u ng=8 m=1 $ low Vgs leaves booster headroom
XM10 OUTN VBCP SRCN VDD sg13_lv_pmos w=48u l=0.3u ng=8 m=1 $ small Vdsat for upper swing
XM11 OUTP VBCP SRCP VDD sg13_lv_pmos w=48u l=0.3u ng=8 m=1 $ small Vdsat for upper swing
XM12 SRCN VBP VDD VDD sg13_lv_pmos w=76u l=0.8u ng=19 m=1 $ 55 uA at low Vdsat, high ro
XM13 SRCP VBP VDD VDD sg13_lv_pmos w=76u l=0.8u ng=19 m=1 $ 55 uA at low Vdsat, high ro

* gain boosters hold the fold nodes at VBCN
XM14 BTN VBP VDD VDD sg13_lv_pmos w=24u l=0.8u ng=6 m=1 $ 18 uA, booster above loop crossover
XM15 BDN VBCN BTN VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 $ long pair for booster gain
XM16 BGN FOLDN BTN VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 $ long pair for booster gain
XM17 BDN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 $ booster mirror, long for gain
XM18 BGN BDN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 $ booster mirror, long for gain
XM19 BTP VBP VDD VDD sg13_lv_pmos w=24u l=0.8u ng=6 m=1 $ 18 uA, booster above loop crossover
XM20 BDP VBCN BTP VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 $ long pair for booster gain
XM21 BGP FOLDP BTP VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 $ long pair for booster gain
XM22 BDP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 $ booster mirror, long for gain
XM23 BGP BDP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 $ booster mirror, long for gain

* common-mode sense
* The sense caps keep PLUS on CMC, where the loops bench breaks the common-mode loop at the
* series resistor of the kit capacitor. The refresh level is VBN, so the CMFB quarter of each sink
* matches the fixed part when the output common mode equals VCMO.
XC1 CMC OUTP cap_cmim w=6.3u l=6.3u m=1 $ 60 fF sense cap for a fast CM loop
XC2 CMC OUTN cap_cmim w=6.3u l=6.3u m=1 $ 60 fF sense cap for a fast CM loop
XC3 CMTP CMBP cap_cmim w=6.3u l=6.3u m=1 $ equal to sense cap
XC4 CMTN CMBN cap_cmim w=6.3u l=6.3u m=1 $ equal to sense cap

* refresh during amplification
XM24 CMTP PHA VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ tiny cap, low injection
XM25 CMTN PHA VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ tiny cap, low injection
XM26 CMBP PHA VCMO VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 $ long channel at mid-rail
XM27 CMBP PHAB VCMO VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ mid-rail transmission gate
XM28 CMBN PHA VCMO VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 $ long channel at mid-rail
XM29 CMBN PHAB VCMO VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ mid-rail transmission gate

* share with the sense caps during sampling
XM30 CMTP PHS CMC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ tiny cap, low injection
XM31 CMTN PHS CMC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ tiny cap, low injection
XM32 CMBP PHS OUTP VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 $ long channel at mid-rail
XM33 CMBP PHSB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ mid-rail transmission gate
XM34 CMBN PHS OUTN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 $ long channel at mid-rail
XM35 CMBN PHSB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ mid-rail transmission gate

* output held at zero whenever not amplifying
XM36 OUTP PHAB OUTN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ long channel at mid-rail
XM37 OUTP PHA OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 $ clears residue within 5 ns

* wire load
XCW1 OUTP VSS cparasitic C=5f $ output route to next stage
XCW2 OUTN VSS cparasitic C=5f $ output route to next stage
XCW3 CMC VSS cparasitic C=2f $ short local CMFB node
.ends ota
