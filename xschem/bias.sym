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
L 4 0 170 160 170 {}
L 4 0 -10 0 170 {}
L 4 160 -10 160 170 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 180 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=IBIAS dir=inout}
L 7 -20 10 0 10 {}
T {IBIAS} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=VBN dir=inout}
L 7 -20 30 0 30 {}
T {VBN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=VBP dir=inout}
L 7 -20 50 0 50 {}
T {VBP} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=VBCN dir=inout}
L 7 -20 70 0 70 {}
T {VBCN} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VBCP dir=inout}
L 7 -20 90 0 90 {}
T {VBCP} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=VCMI dir=inout}
L 7 -20 110 0 110 {}
T {VCMI} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VDD dir=inout}
L 7 -20 130 0 130 {}
T {VDD} 5 124 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=VSS dir=inout}
L 7 -20 150 0 150 {}
T {VSS} 5 144 0 0 0.15 0.15 {}
