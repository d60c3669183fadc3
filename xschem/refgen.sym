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
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VRP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VRN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VCM dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=VTP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VTN dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
T {VRP} -55 -47 0 0 0.2 0.2 {}
T {VRN} -55 -7 0 0 0.2 0.2 {}
T {VCM} 55 -7 0 1 0.2 0.2 {}
T {VTP} 55 -47 0 1 0.2 0.2 {}
T {VTN} 55 33 0 1 0.2 0.2 {}
T {VSS} -55 33 0 0 0.2 0.2 {}
