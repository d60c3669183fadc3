v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 40 60 40 {}
L 4 -60 -60 -60 40 {}
L 4 60 -60 60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VRP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VRN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
T {VRP} -55 -47 0 0 0.2 0.2 {}
T {VRN} -55 -27 0 0 0.2 0.2 {}
T {VSS} -55 13 0 0 0.2 0.2 {}
