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
L 4 0 50 160 50 {}
L 4 0 -10 0 50 {}
L 4 160 -10 160 50 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 60 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=VDD dir=inout}
L 7 -20 10 0 10 {}
T {VDD} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=VSS dir=inout}
L 7 -20 30 0 30 {}
T {VSS} 5 24 0 0 0.15 0.15 {}
