v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -200 70 -200 {}
L 4 -70 200 70 200 {}
L 4 -70 -200 -70 200 {}
L 4 70 -200 70 200 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -180 90 -180 {}
L 4 70 -140 90 -140 {}
L 4 70 -100 90 -100 {}
L 4 70 -60 90 -60 {}
L 4 70 20 90 20 {}
L 4 70 60 90 60 {}
L 4 70 100 90 100 {}
L 4 70 140 90 140 {}
L 4 70 -20 90 -20 {}
L 4 70 180 90 180 {}
L 4 -90 140 -70 140 {}
L 4 -90 180 -70 180 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=in}
B 5 87.5 -182.5 92.5 -177.5 {name=PH1 dir=out}
B 5 87.5 -142.5 92.5 -137.5 {name=PH1B dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=PH1E dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=PH1EB dir=out}
B 5 87.5 17.5 92.5 22.5 {name=PH2 dir=out}
B 5 87.5 57.5 92.5 62.5 {name=PH2B dir=out}
B 5 87.5 97.5 92.5 102.5 {name=PH2E dir=out}
B 5 87.5 137.5 92.5 142.5 {name=PH2EB dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=LAT1 dir=out}
B 5 87.5 177.5 92.5 182.5 {name=LAT2 dir=out}
B 5 -92.5 137.5 -87.5 142.5 {name=VDD dir=inout}
B 5 -92.5 177.5 -87.5 182.5 {name=VSS dir=inout}
T {@symname} -70 -220 0 0 0.3 0.3 {}
T {@name} -70 205 0 0 0.2 0.2 {}
T {CLK} -65 -27 0 0 0.2 0.2 {}
T {PH1} 65 -187 0 1 0.2 0.2 {}
T {PH1B} 65 -147 0 1 0.2 0.2 {}
T {PH1E} 65 -107 0 1 0.2 0.2 {}
T {PH1EB} 65 -67 0 1 0.2 0.2 {}
T {LAT1} 65 -27 0 1 0.2 0.2 {}
T {PH2} 65 13 0 1 0.2 0.2 {}
T {PH2B} 65 53 0 1 0.2 0.2 {}
T {PH2E} 65 93 0 1 0.2 0.2 {}
T {PH2EB} 65 133 0 1 0.2 0.2 {}
T {LAT2} 65 173 0 1 0.2 0.2 {}
T {VDD} -65 133 0 0 0.2 0.2 {}
T {VSS} -65 173 0 0 0.2 0.2 {}
