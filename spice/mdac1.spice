* mdac1: the first flip-around 1.5-bit MDAC, Cf 600 fF
.subckt mdac1 SCSP SCSN SCFP SCFN OUTP OUTN VRP VRN VCMI VCMO SELP SELPB SELN SELNB SELZ SELZB PHS PHSB PHSE PHSEB PHA PHAB VBN VBP VBCN VBCP VDD VSS
xsc SCSP SCSN SCFP SCFN OUTP OUTN SUMP SUMN VRP VRN VCMI SELP SELPB SELN SELNB SELZ SELZB PHSE PHSEB PHA PHAB VDD VSS mdac1_sc
xamp SUMN SUMP OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS amplifier
.ends mdac1
