v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VIN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VCS dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VCF dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PH dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PHB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
T {VIN} -55 -67 0 0 0.2 0.2 {}
T {VCS} 55 -27 0 1 0.2 0.2 {}
T {VCF} 55 13 0 1 0.2 0.2 {}
T {PH} -55 -27 0 0 0.2 0.2 {}
T {PHB} -55 -7 0 0 0.2 0.2 {}
T {VDD} -55 33 0 0 0.2 0.2 {}
T {VSS} -55 53 0 0 0.2 0.2 {}
