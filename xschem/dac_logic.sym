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
L 4 0 270 160 270 {}
L 4 0 -10 0 270 {}
L 4 160 -10 160 270 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 280 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=HP dir=inout}
L 7 -20 10 0 10 {}
T {HP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=HN dir=inout}
L 7 -20 30 0 30 {}
T {HN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=LP dir=inout}
L 7 -20 50 0 50 {}
T {LP} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=LN dir=inout}
L 7 -20 70 0 70 {}
T {LN} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=PHA dir=inout}
L 7 -20 90 0 90 {}
T {PHA} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=SELP dir=inout}
L 7 -20 110 0 110 {}
T {SELP} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=SELPB dir=inout}
L 7 -20 130 0 130 {}
T {SELPB} 5 124 0 0 0.15 0.15 {}
B 5 -22.5 147.5 -17.5 152.5 {name=SELN dir=inout}
L 7 -20 150 0 150 {}
T {SELN} 5 144 0 0 0.15 0.15 {}
B 5 -22.5 167.5 -17.5 172.5 {name=SELNB dir=inout}
L 7 -20 170 0 170 {}
T {SELNB} 5 164 0 0 0.15 0.15 {}
B 5 -22.5 187.5 -17.5 192.5 {name=SELZ dir=inout}
L 7 -20 190 0 190 {}
T {SELZ} 5 184 0 0 0.15 0.15 {}
B 5 -22.5 207.5 -17.5 212.5 {name=SELZB dir=inout}
L 7 -20 210 0 210 {}
T {SELZB} 5 204 0 0 0.15 0.15 {}
B 5 -22.5 227.5 -17.5 232.5 {name=VDD dir=inout}
L 7 -20 230 0 230 {}
T {VDD} 5 224 0 0 0.15 0.15 {}
B 5 -22.5 247.5 -17.5 252.5 {name=VSS dir=inout}
L 7 -20 250 0 250 {}
T {VSS} 5 244 0 0 0.15 0.15 {}
