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
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -40 80 -40 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=REF dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=VBP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
T {IN} -55 -57 0 0 0.2 0.2 {}
T {REF} -55 -37 0 0 0.2 0.2 {}
T {OUT} 55 -47 0 1 0.2 0.2 {}
T {VBP} -55 3 0 0 0.2 0.2 {}
T {VDD} -55 23 0 0 0.2 0.2 {}
T {VSS} -55 43 0 0 0.2 0.2 {}
