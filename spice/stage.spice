* stage: one 1.5-bit pipeline stage (stages 2 to 7)
.subckt stage INP INN OUTP OUTN BH BL VRP VRN VCMI VCMO VTP VTN PHS PHSB PHSE PHSEB PHA PHAB LAT VBN VBP VBCN VBCP VDD VSS
xmdac INP INN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS mdac

* decisions at +Vr/4 and -Vr/4
xcomph INP INN VTP VTN LAT BH HN VDD VSS comparator
xcompl INP INN VTN VTP LAT BL LN VDD VSS comparator

xlogic BH HN BL LN PHA SELP SELPB SELN SELNB SELZ SELZB VDD VSS dac_logic

* wiring to the comparators: input taps, reference lines, latch clock and outputs
xcw1 INP VSS cparasitic C=10f
xcw2 INN VSS cparasitic C=10f
xcw3 VTP VSS cparasitic C=20f
xcw4 VTN VSS cparasitic C=20f
xcw5 LAT VSS cparasitic C=10f
xcw6 BH VSS cparasitic C=5f
xcw7 HN VSS cparasitic C=5f
xcw8 BL VSS cparasitic C=5f
xcw9 LN VSS cparasitic C=5f
.ends stage
