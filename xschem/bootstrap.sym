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
L 4 0 150 160 150 {}
L 4 0 -10 0 150 {}
L 4 160 -10 160 150 {}
T {@symname} 40 -30 0 0 0.3 0.3 {}
T {@name} 40 160 0 0 0.2 0.2 {}
B 5 -22.5 7.5 -17.5 12.5 {name=VIN dir=inout}
L 7 -20 10 0 10 {}
T {VIN} 5 4 0 0 0.15 0.15 {}
B 5 -22.5 27.5 -17.5 32.5 {name=VCS dir=inout}
L 7 -20 30 0 30 {}
T {VCS} 5 24 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=VCF dir=inout}
L 7 -20 50 0 50 {}
T {VCF} 5 44 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=PH dir=inout}
L 7 -20 70 0 70 {}
T {PH} 5 64 0 0 0.15 0.15 {}
B 5 -22.5 87.5 -17.5 92.5 {name=PHB dir=inout}
L 7 -20 90 0 90 {}
T {PHB} 5 84 0 0 0.15 0.15 {}
B 5 -22.5 107.5 -17.5 112.5 {name=VDD dir=inout}
L 7 -20 110 0 110 {}
T {VDD} 5 104 0 0 0.15 0.15 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VSS dir=inout}
L 7 -20 130 0 130 {}
T {VSS} 5 124 0 0 0.15 0.15 {}
