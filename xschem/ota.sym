v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 140 80 140 {}
L 4 -80 -120 -80 140 {}
L 4 80 -120 80 140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTN dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CMG dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=FOLDN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=FOLDP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=SRCN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=SRCP dir=out}
B 5 97.5 57.5 102.5 62.5 {name=BGN dir=in}
B 5 97.5 77.5 102.5 82.5 {name=BGP dir=in}
B 5 97.5 97.5 102.5 102.5 {name=BPN dir=in}
B 5 97.5 117.5 102.5 122.5 {name=BPP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHA dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PHAB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBP dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VDD dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {@symname} -80 -140 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.2 0.2 {}
T {INP} -75 -107 0 0 0.2 0.2 {}
T {INN} -75 -87 0 0 0.2 0.2 {}
T {CMG} -75 -47 0 0 0.2 0.2 {}
T {PHA} -75 -7 0 0 0.2 0.2 {}
T {PHAB} -75 13 0 0 0.2 0.2 {}
T {VBN} -75 53 0 0 0.2 0.2 {}
T {VBP} -75 73 0 0 0.2 0.2 {}
T {VDD} -75 93 0 0 0.2 0.2 {}
T {VSS} -75 113 0 0 0.2 0.2 {}
T {OUTP} 75 -107 0 1 0.2 0.2 {}
T {OUTN} 75 -87 0 1 0.2 0.2 {}
T {FOLDN} 75 -47 0 1 0.2 0.2 {}
T {FOLDP} 75 -27 0 1 0.2 0.2 {}
T {SRCN} 75 -7 0 1 0.2 0.2 {}
T {SRCP} 75 13 0 1 0.2 0.2 {}
T {BGN} 75 53 0 1 0.2 0.2 {}
T {BGP} 75 73 0 1 0.2 0.2 {}
T {BPN} 75 93 0 1 0.2 0.2 {}
T {BPP} 75 113 0 1 0.2 0.2 {}
