v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 -70 140 70 140 {}
L 4 -70 -120 -70 140 {}
L 4 70 -120 70 140 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 70 -90 90 -90 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 -90 100 -70 100 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=OUTP dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=OUTN dir=in}
B 5 87.5 -92.5 92.5 -87.5 {name=CMC dir=out}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VCMO dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VBN dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=PHS dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=PHSB dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=PHA dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=PHAB dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=VDD dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=VSS dir=inout}
T {@symname} -70 -140 0 0 0.3 0.3 {}
T {@name} -70 145 0 0 0.2 0.2 {}
T {OUTP} -65 -107 0 0 0.2 0.2 {}
T {OUTN} -65 -87 0 0 0.2 0.2 {}
T {CMC} 65 -97 0 1 0.2 0.2 {}
T {VCMO} -65 -47 0 0 0.2 0.2 {}
T {VBN} -65 -27 0 0 0.2 0.2 {}
T {PHS} -65 13 0 0 0.2 0.2 {}
T {PHSB} -65 33 0 0 0.2 0.2 {}
T {PHA} -65 53 0 0 0.2 0.2 {}
T {PHAB} -65 73 0 0 0.2 0.2 {}
T {VDD} -65 93 0 0 0.2 0.2 {}
T {VSS} -65 113 0 0 0.2 0.2 {}
