* mdac: one flip-around 1.5-bit MDAC of stages 2 to 7
.subckt mdac INP INN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS
xsc INP INN OUTP OUTN SUMP SUMN VRP VRN VCMI SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VDD VSS mdac_sc
xamp SUMN SUMP OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS amplifier

* wiring between the network and the amplifier
xcw1 SUMP VSS cparasitic C=3f
xcw2 SUMN VSS cparasitic C=3f
xcw3 OUTP VSS cparasitic C=8f
xcw4 OUTN VSS cparasitic C=8f
.ends mdac
