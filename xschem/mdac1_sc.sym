v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 220 80 220 {}
L 4 -80 -160 -80 220 {}
L 4 80 -160 80 220 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
B 5 97.5 -142.5 102.5 -137.5 {name=SCSP dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=SCSN dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=SCFP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=SCFN dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=OUTP dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=OUTN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=SUMP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=SUMN dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VRP dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VRN dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCMI dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SELP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SELPB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SELN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SELNB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SELZ dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SELZB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=PHSE dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=PHSEB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=PHA dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=PHAB dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=VDD dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=VSS dir=inout}
T {@symname} -80 -180 0 0 0.3 0.3 {}
T {@name} -80 225 0 0 0.2 0.2 {}
T {SCSP} 75 -147 0 1 0.2 0.2 {}
T {SCSN} 75 -127 0 1 0.2 0.2 {}
T {SCFP} 75 -87 0 1 0.2 0.2 {}
T {SCFN} 75 -67 0 1 0.2 0.2 {}
T {SUMP} 75 -27 0 1 0.2 0.2 {}
T {SUMN} 75 -7 0 1 0.2 0.2 {}
T {OUTP} 75 33 0 1 0.2 0.2 {}
T {OUTN} 75 53 0 1 0.2 0.2 {}
T {VRP} -75 -147 0 0 0.2 0.2 {}
T {VRN} -75 -127 0 0 0.2 0.2 {}
T {VCMI} -75 -107 0 0 0.2 0.2 {}
T {SELP} -75 -67 0 0 0.2 0.2 {}
T {SELPB} -75 -47 0 0 0.2 0.2 {}
T {SELN} -75 -27 0 0 0.2 0.2 {}
T {SELNB} -75 -7 0 0 0.2 0.2 {}
T {SELZ} -75 13 0 0 0.2 0.2 {}
T {SELZB} -75 33 0 0 0.2 0.2 {}
T {PHSE} -75 73 0 0 0.2 0.2 {}
T {PHSEB} -75 93 0 0 0.2 0.2 {}
T {PHA} -75 113 0 0 0.2 0.2 {}
T {PHAB} -75 133 0 0 0.2 0.2 {}
T {VDD} -75 173 0 0 0.2 0.2 {}
T {VSS} -75 193 0 0 0.2 0.2 {}
