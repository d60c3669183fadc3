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
L 4 0 310 160 310 {}
L 4 0 -10 0 310 {}
L 4 160 -10 160 310 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 320 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=INP dir=inout}
L 7 -20 10 0 10 {}
T {INP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=INN dir=inout}
L 7 -20 30 0 30 {}
T {INN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=OUTP dir=inout}
L 7 -20 50 0 50 {}
T {OUTP} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=OUTN dir=inout}
L 7 -20 70 0 70 {}
T {OUTN} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VCMO dir=inout}
L 7 -20 90 0 90 {}
T {VCMO} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=PHS dir=inout}
L 7 -20 110 0 110 {}
T {PHS} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=PHSB dir=inout}
L 7 -20 130 0 130 {}
T {PHSB} 5 124 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=PHA dir=inout}
L 7 -20 150 0 150 {}
T {PHA} 5 144 0 0 0.15 0.15 {}
B 5 -22.5 167.5 -17.5 172.5 {name=PHAB dir=inout}
L 7 -20 170 0 170 {}
T {PHAB} 5 164 0 0 0.15 0.15 {}
B 5 -22.5 187.5 -17.5 192.5 {name=VBN dir=inout}
L 7 -20 190 0 190 {}
T {VBN} 5 184 0 0 0.15 0.15 {}
B 5 -22.5 207.5 -17.5 212.5 {name=VBP dir=inout}
L 7 -20 210 0 210 {}
T {VBP} 5 204 0 0 0.15 0.15 {}
B 5 -22.5 227.5 -17.5 232.5 {name=VBCN dir=inout}
L 7 -20 230 0 230 {}
T {VBCN} 5 224 0 0 0.15 0.15 {}
B 5 -22.5 247.5 -17.5 252.5 {name=VBCP dir=inout}
L 7 -20 250 0 250 {}
T {VBCP} 5 244 0 0 0.15 0.15 {}
B 5 -22.5 267.5 -17.5 272.5 {name=VDD dir=inout}
L 7 -20 270 0 270 {}
T {VDD} 5 264 0 0 0.15 0.15 {}
B 5 -22.5 287.5 -17.5 292.5 {name=VSS dir=inout}
L 7 -20 290 0 290 {}
T {VSS} 5 284 0 0 0.15 0.15 {}
