v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -10 200 -10 {}
L 4 0 410 200 410 {}
L 4 0 -10 0 410 {}
L 4 200 -10 200 410 {}
T {@symname} 60 160 0 0 0.3 0.3 {}
T {@name} 60 200 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=INP dir=inout}
L 7 -20 10 0 10 {}
T {INP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=INN dir=inout}
L 7 -20 30 0 30 {}
T {INN} 5 24 0 0 0.15 0.15 {}
B 5 217.5 7.5 222.5 12.5 {name=OUTP dir=inout}
L 7 200 10 220 10 {}
T {OUTP} 195 4 0 1 0.15 0.15 {}
B 5 217.5 27.5 222.5 32.5 {name=OUTN dir=inout}
L 7 200 30 220 30 {}
T {OUTN} 195 24 0 1 0.15 0.15 {}
B 5 217.5 67.5 222.5 72.5 {name=SUMP dir=inout}
L 7 200 70 220 70 {}
T {SUMP} 195 64 0 1 0.15 0.15 {}
B 5 217.5 87.5 222.5 92.5 {name=SUMN dir=inout}
L 7 200 90 220 90 {}
T {SUMN} 195 84 0 1 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=VRP dir=inout}
L 7 -20 70 0 70 {}
T {VRP} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VRN dir=inout}
L 7 -20 90 0 90 {}
T {VRN} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=VCMI dir=inout}
L 7 -20 110 0 110 {}
T {VCMI} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=SELP dir=inout}
L 7 -20 150 0 150 {}
T {SELP} 5 144 0 0 0.15 0.15 {}
B 5 -22.5 167.5 -17.5 172.5 {name=SELPB dir=inout}
L 7 -20 170 0 170 {}
T {SELPB} 5 164 0 0 0.15 0.15 {}
B 5 -22.5 187.5 -17.5 192.5 {name=SELN dir=inout}
L 7 -20 190 0 190 {}
T {SELN} 5 184 0 0 0.15 0.15 {}
B 5 -22.5 207.5 -17.5 212.5 {name=SELNB dir=inout}
L 7 -20 210 0 210 {}
T {SELNB} 5 204 0 0 0.15 0.15 {}
B 5 -22.5 227.5 -17.5 232.5 {name=SELZ dir=inout}
L 7 -20 230 0 230 {}
T {SELZ} 5 224 0 0 0.15 0.15 {}
B 5 -22.5 247.5 -17.5 252.5 {name=SELZB dir=inout}
L 7 -20 250 0 250 {}
T {SELZB} 5 244 0 0 0.15 0.15 {}
B 5 -22.5 287.5 -17.5 292.5 {name=PHS dir=inout}
L 7 -20 290 0 290 {}
T {PHS} 5 284 0 0 0.15 0.15 {}
B 5 -22.5 307.5 -17.5 312.5 {name=PHSB dir=inout}
L 7 -20 310 0 310 {}
T {PHSB} 5 304 0 0 0.15 0.15 {}
B 5 -22.5 327.5 -17.5 332.5 {name=PHSE dir=inout}
L 7 -20 330 0 330 {}
T {PHSE} 5 324 0 0 0.15 0.15 {}
B 5 -22.5 347.5 -17.5 352.5 {name=PHSEB dir=inout}
L 7 -20 350 0 350 {}
T {PHSEB} 5 344 0 0 0.15 0.15 {}
B 5 -22.5 367.5 -17.5 372.5 {name=PHA dir=inout}
L 7 -20 370 0 370 {}
T {PHA} 5 364 0 0 0.15 0.15 {}
B 5 -22.5 387.5 -17.5 392.5 {name=PHAB dir=inout}
L 7 -20 390 0 390 {}
T {PHAB} 5 384 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
L 7 100 -30 100 -10 {}
T {VDD} 88 -6 0 0 0.15 0.15 {}
B 5 97.5 427.5 102.5 432.5 {name=VSS dir=inout}
L 7 100 410 100 430 {}
T {VSS} 88 392 0 0 0.15 0.15 {}
