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
L 4 0 70 160 70 {}
L 4 0 -10 0 70 {}
L 4 160 -10 160 70 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 80 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=VRP dir=inout}
L 7 -20 10 0 10 {}
T {VRP} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=VRN dir=inout}
L 7 -20 30 0 30 {}
T {VRN} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=VSS dir=inout}
L 7 -20 50 0 50 {}
T {VSS} 5 44 0 0 0.15 0.15 {}
