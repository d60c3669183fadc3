* stage1: first 1.5-bit stage, sampling the input through two bootstrapped switches
.subckt stage1 VINP VINN OUTP OUTN BH BL VRP VRN VCMI VCMO VTP VTN PHS PHSB PHSE PHSEB PHA PHAB LAT VBN VBP VBCN VBCP VDD VSS
xswitchp VINP SCSP SCFP PHS PHSB VDD VSS bootstrap
xswitchn VINN SCSN SCFN PHS PHSB VDD VSS bootstrap
xmdac SCSP SCSN SCFP SCFN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS mdac1

* decisions at +Vr/4 and -Vr/4, straight from the input
xcomph VINP VINN VTP VTN LAT BH HN VDD VSS comparator
xcompl VINP VINN VTN VTP LAT BL LN VDD VSS comparator

xlogic BH HN BL LN PHA SELP SELPB SELN SELNB SELZ SELZB VDD VSS dac_logic
.ends stage1
