v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 -70 140 70 140 {}
L 4 -70 -140 -70 140 {}
L 4 70 -140 70 140 {}
L 4 -90 -120 -70 -120 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 -90 80 -70 80 {}
L 4 -90 120 -70 120 {}
L 4 70 -100 90 -100 {}
L 4 70 -60 90 -60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 60 90 60 {}
L 4 70 100 90 100 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=HP dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=HN dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=LP dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=LN dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=PHA dir=in}
B 5 87.5 -102.5 92.5 -97.5 {name=SELP dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=SELPB dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=SELN dir=out}
B 5 87.5 17.5 92.5 22.5 {name=SELNB dir=out}
B 5 87.5 57.5 92.5 62.5 {name=SELZ dir=out}
B 5 87.5 97.5 92.5 102.5 {name=SELZB dir=out}
B 5 -92.5 77.5 -87.5 82.5 {name=VDD dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=VSS dir=inout}
T {@symname} -70 -160 0 0 0.3 0.3 {}
T {@name} -70 145 0 0 0.2 0.2 {}
T {HP} -65 -127 0 0 0.2 0.2 {}
T {HN} -65 -87 0 0 0.2 0.2 {}
T {LP} -65 -47 0 0 0.2 0.2 {}
T {LN} -65 -7 0 0 0.2 0.2 {}
T {PHA} -65 33 0 0 0.2 0.2 {}
T {SELP} 65 -107 0 1 0.2 0.2 {}
T {SELPB} 65 -67 0 1 0.2 0.2 {}
T {SELN} 65 -27 0 1 0.2 0.2 {}
T {SELNB} 65 13 0 1 0.2 0.2 {}
T {SELZ} 65 53 0 1 0.2 0.2 {}
T {SELZB} 65 93 0 1 0.2 0.2 {}
T {VDD} -65 73 0 0 0.2 0.2 {}
T {VSS} -65 113 0 0 0.2 0.2 {}
