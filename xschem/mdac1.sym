v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -10 160 -10 {}
L 4 0 570 160 570 {}
L 4 0 -10 0 570 {}
L 4 160 -10 160 570 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 580 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=SCSP dir=inout}
L 7 -20 10 0 10 {}
T {SCSP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=SCSN dir=inout}
L 7 -20 30 0 30 {}
T {SCSN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=SCFP dir=inout}
L 7 -20 50 0 50 {}
T {SCFP} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=SCFN dir=inout}
L 7 -20 70 0 70 {}
T {SCFN} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=OUTP dir=inout}
L 7 -20 90 0 90 {}
T {OUTP} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=OUTN dir=inout}
L 7 -20 110 0 110 {}
T {OUTN} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VRP dir=inout}
L 7 -20 130 0 130 {}
T {VRP} 5 124 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=VRN dir=inout}
L 7 -20 150 0 150 {}
T {VRN} 5 144 0 0 0.15 0.15 {}
B 5 -22.5 167.5 -17.5 172.5 {name=VCMI dir=inout}
L 7 -20 170 0 170 {}
T {VCMI} 5 164 0 0 0.15 0.15 {}
B 5 -22.5 187.5 -17.5 192.5 {name=VCMO dir=inout}
L 7 -20 190 0 190 {}
T {VCMO} 5 184 0 0 0.15 0.15 {}
B 5 -22.5 207.5 -17.5 212.5 {name=SELP dir=inout}
L 7 -20 210 0 210 {}
T {SELP} 5 204 0 0 0.15 0.15 {}
B 5 -22.5 227.5 -17.5 232.5 {name=SELPB dir=inout}
L 7 -20 230 0 230 {}
T {SELPB} 5 224 0 0 0.15 0.15 {}
B 5 -22.5 247.5 -17.5 252.5 {name=SELN dir=inout}
L 7 -20 250 0 250 {}
T {SELN} 5 244 0 0 0.15 0.15 {}
B 5 -22.5 267.5 -17.5 272.5 {name=SELNB dir=inout}
L 7 -20 270 0 270 {}
T {SELNB} 5 264 0 0 0.15 0.15 {}
B 5 -22.5 287.5 -17.5 292.5 {name=SELZ dir=inout}
L 7 -20 290 0 290 {}
T {SELZ} 5 284 0 0 0.15 0.15 {}
B 5 -22.5 307.5 -17.5 312.5 {name=SELZB dir=inout}
L 7 -20 310 0 310 {}
T {SELZB} 5 304 0 0 0.15 0.15 {}
B 5 -22.5 327.5 -17.5 332.5 {name=PHS dir=inout}
L 7 -20 330 0 330 {}
T {PHS} 5 324 0 0 0.15 0.15 {}
B 5 -22.5 347.5 -17.5 352.5 {name=PHSB dir=inout}
L 7 -20 350 0 350 {}
T {PHSB} 5 344 0 0 0.15 0.15 {}
B 5 -22.5 367.5 -17.5 372.5 {name=PHSE dir=inout}
L 7 -20 370 0 370 {}
T {PHSE} 5 364 0 0 0.15 0.15 {}
B 5 -22.5 387.5 -17.5 392.5 {name=PHSEB dir=inout}
L 7 -20 390 0 390 {}
T {PHSEB} 5 384 0 0 0.15 0.15 {}
B 5 -22.5 407.5 -17.5 412.5 {name=PHA dir=inout}
L 7 -20 410 0 410 {}
T {PHA} 5 404 0 0 0.15 0.15 {}
B 5 -22.5 427.5 -17.5 432.5 {name=PHAB dir=inout}
L 7 -20 430 0 430 {}
T {PHAB} 5 424 0 0 0.15 0.15 {}
B 5 -22.5 447.5 -17.5 452.5 {name=VBN dir=inout}
L 7 -20 450 0 450 {}
T {VBN} 5 444 0 0 0.15 0.15 {}
B 5 -22.5 467.5 -17.5 472.5 {name=VBP dir=inout}
L 7 -20 470 0 470 {}
T {VBP} 5 464 0 0 0.15 0.15 {}
B 5 -22.5 487.5 -17.5 492.5 {name=VBCN dir=inout}
L 7 -20 490 0 490 {}
T {VBCN} 5 484 0 0 0.15 0.15 {}
B 5 -22.5 507.5 -17.5 512.5 {name=VBCP dir=inout}
L 7 -20 510 0 510 {}
T {VBCP} 5 504 0 0 0.15 0.15 {}
B 5 -22.5 527.5 -17.5 532.5 {name=VDD dir=inout}
L 7 -20 530 0 530 {}
T {VDD} 5 524 0 0 0.15 0.15 {}
B 5 -22.5 547.5 -17.5 552.5 {name=VSS dir=inout}
L 7 -20 550 0 550 {}
T {VSS} 5 544 0 0 0.15 0.15 {}
