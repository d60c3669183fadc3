v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {205 pF at ss,
8x MIM density} 160 -10 0 0 0.2 0.2 {}
N -100 0 -20 0 {lab=VDD}
N 20 -30 20 -60 {lab=VSS}
N 20 -60 140 -60 {lab=VSS}
N 140 -60 140 80 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N 20 0 30 0 {lab=VSS}
N 30 0 30 40 {lab=VSS}
N 30 40 20 40 {lab=VSS}
N -100 80 140 80 {lab=VSS}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 80 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=4u ng=1 m=420 model=sg13_lv_nmos spiceprefix=X}
