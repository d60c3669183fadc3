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
L 4 0 190 160 190 {}
L 4 0 -10 0 190 {}
L 4 160 -10 160 190 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 200 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=INP dir=inout}
L 7 -20 10 0 10 {}
T {INP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=INN dir=inout}
L 7 -20 30 0 30 {}
T {INN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=REFP dir=inout}
L 7 -20 50 0 50 {}
T {REFP} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=REFN dir=inout}
L 7 -20 70 0 70 {}
T {REFN} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=CLK dir=inout}
L 7 -20 90 0 90 {}
T {CLK} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=OUTP dir=inout}
L 7 -20 110 0 110 {}
T {OUTP} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=OUTN dir=inout}
L 7 -20 130 0 130 {}
T {OUTN} 5 124 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=VDD dir=inout}
L 7 -20 150 0 150 {}
T {VDD} 5 144 0 0 0.15 0.15 {}
B 5 -22.5 167.5 -17.5 172.5 {name=VSS dir=inout}
L 7 -20 170 0 170 {}
T {VSS} 5 164 0 0 0.15 0.15 {}
