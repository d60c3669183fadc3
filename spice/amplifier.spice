* amplifier: the MDAC's folded-cascode core with its CMFB and four gain boosters
.subckt amplifier INP INN OUTP OUTN VCMO PHS PHSB PHA PHAB VBN VBP VBCN VBCP VDD VSS
xota INP INN OUTP OUTN CMC FOLDN FOLDP SRCN SRCP BGN BGP BPN BPP PHA PHAB VBN VBP VDD VSS ota
xcmfb OUTP OUTN CMC VCMO VBN PHS PHSB PHA PHAB VDD VSS cmfb
xbnn FOLDN VBCN BGN VBP VDD VSS booster_n
xbnp FOLDP VBCN BGP VBP VDD VSS booster_n
xbpn SRCN VBCP BPN VBN VDD VSS booster_p
xbpp SRCP VBCP BPP VBN VDD VSS booster_p
xcw1 CMC VSS cparasitic C=2f
.ends amplifier
