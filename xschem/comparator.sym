v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} 10 115 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=INP dir=in}
L 7 -100 -70 -80 -70 {}
T {INP} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
L 7 -100 -40 -80 -40 {}
T {INN} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=REFP dir=in}
L 7 -100 -10 -80 -10 {}
T {REFP} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=REFN dir=in}
L 7 -100 20 -80 20 {}
T {REFN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=CLK dir=in}
L 7 -100 70 -80 70 {}
T {CLK} -75 64 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
L 7 80 -40 100 -40 {}
T {OUTP} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTN dir=out}
L 7 80 -10 100 -10 {}
T {OUTN} 75 -16 0 1 0.15 0.15 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 7 0 -130 0 -110 {}
T {VDD} 5 -106 0 0 0.15 0.15 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 7 0 110 0 130 {}
T {VSS} 5 96 0 0 0.15 0.15 {}
