* comparator: StrongARM latch with reference pair
.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
XM1 TAILS CLK VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 m=1 $ long for low threshold, early turn-on
XM2 TAILR CLK VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 m=1 $ own tail, low common-mode sensitivity
XM3 DA INP TAILS VSS sg13_lv_nmos w=12u l=0.4u ng=4 m=1 $ area for offset, kickback limits it
XM4 DB INN TAILS VSS sg13_lv_nmos w=12u l=0.4u ng=4 m=1 $ area for offset, kickback limits it
XM5 DA REFN TAILR VSS sg13_lv_nmos w=12u l=0.4u ng=4 m=1 $ equal to signal pair gm
XM6 DB REFP TAILR VSS sg13_lv_nmos w=12u l=0.4u ng=4 m=1 $ equal to signal pair gm
XM7 XA XB DA VSS sg13_lv_nmos w=6u l=0.25u ng=2 m=1 $ longer than minimum for matching
XM8 XB XA DB VSS sg13_lv_nmos w=6u l=0.25u ng=2 m=1 $ longer than minimum for matching
XM9 XA XB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ pull-up holds the decision
XM10 XB XA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ pull-up holds the decision
XM11 XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ latch reset within 1 ns
XM12 XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ latch reset within 1 ns
XM13 DA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ clears memory of last decision
XM14 DB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ clears memory of last decision
XM15 OUTP XA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ drives DAC logic and wire
XM16 OUTP XA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ low trip point, no loser glitch
XM17 OUTN XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ drives DAC logic and wire
XM18 OUTN XB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ low trip point, no loser glitch
XCW1 INP VSS cparasitic C=5f $ route from MDAC output
XCW2 INN VSS cparasitic C=5f $ route from MDAC output
XCW3 REFP VSS cparasitic C=10f $ reference line along the stage
XCW4 REFN VSS cparasitic C=10f $ reference line along the stage
XCW5 OUTP VSS cparasitic C=5f $ route to DAC logic
XCW6 OUTN VSS cparasitic C=5f $ route to DAC logic
XCW7 CLK VSS cparasitic C=5f $ latch clock branch
.ends comparator
