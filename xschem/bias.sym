v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 50 80 50 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IBIAS dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=VBN dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=VBP dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBCN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBCP dir=out}
B 5 77.5 47.5 82.5 52.5 {name=VCMI dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
T {IBIAS} -55 -47 0 0 0.2 0.2 {}
T {VBN} 55 -57 0 1 0.2 0.2 {}
T {VBP} 55 -37 0 1 0.2 0.2 {}
T {VBCN} 55 -7 0 1 0.2 0.2 {}
T {VBCP} 55 13 0 1 0.2 0.2 {}
T {VCMI} 55 43 0 1 0.2 0.2 {}
T {VDD} -55 23 0 0 0.2 0.2 {}
T {VSS} -55 43 0 0 0.2 0.2 {}
