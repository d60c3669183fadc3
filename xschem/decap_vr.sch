v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {53 pF at cap_bcs,
bias independent} 110 -20 0 0 0.2 0.2 {}
T {MIM, gate cap
collapses at 0.4 V} 610 -20 0 0 0.2 0.2 {}
N -400 -60 0 -60 {lab=VRP}
N 0 -60 0 -30 {lab=VRP}
N -400 -100 500 -100 {lab=VRN}
N 500 -100 500 -30 {lab=VRN}
N 0 30 0 60 {lab=VSS}
N 500 30 500 60 {lab=VSS}
N -400 60 500 60 {lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=VRN}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=VRP}
C {devices/iopin.sym} -400 60 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=70u l=70u m=8 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 w=70u l=70u m=8 model=cap_cmim spiceprefix=X}
