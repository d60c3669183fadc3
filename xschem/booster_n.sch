v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {33 uA tail, crossover
near 100 MHz} 95 -315 0 0 0.2 0.2 {}
T {weak inversion
for gm} -105 -175 0 0 0.2 0.2 {}
T {weak inversion
for gm} 105 -175 0 1 0.2 0.2 {}
T {short mirror keeps
its pole high} -295 -15 0 1 0.2 0.2 {}
T {short mirror keeps
its pole high} 295 -15 0 0 0.2 0.2 {}
T {sets crossover for
60 deg margin} 535 -40 0 0 0.2 0.2 {}
N -360 -380 0 -380 {lab=VDD}
N 0 -380 0 -330 {lab=VDD}
N 0 -300 10 -300 {lab=VDD}
N 10 -300 10 -330 {lab=VDD}
N 10 -330 0 -330 {lab=VDD}
N -160 -300 -40 -300 {lab=VBP}
N 0 -270 0 -240 {lab=TAIL}
N -200 -240 0 -240 {lab=TAIL}
N 0 -240 200 -240 {lab=TAIL}
N -200 -240 -200 -190 {lab=TAIL}
N 200 -240 200 -190 {lab=TAIL}
N -360 -160 -240 -160 {lab=REF}
N 240 -160 360 -160 {lab=IN}
N -200 -160 -190 -160 {lab=VDD}
N -190 -160 -190 -215 {lab=VDD}
N 200 -160 190 -160 {lab=VDD}
N 190 -160 190 -215 {lab=VDD}
N -200 -130 -200 -30 {lab=DIODE}
N -200 -60 -140 -60 {lab=DIODE}
N -140 -60 -140 0 {lab=DIODE}
N -160 0 -140 0 {lab=DIODE}
N -140 0 160 0 {lab=DIODE}
N 200 -130 200 -30 {lab=OUT}
N 200 -80 520 -80 {lab=OUT}
N 520 -80 640 -80 {lab=OUT}
N 520 -80 520 -30 {lab=OUT}
N -360 80 520 80 {lab=VSS}
N -200 30 -200 80 {lab=VSS}
N -200 0 -210 0 {lab=VSS}
N -210 0 -210 80 {lab=VSS}
N 200 30 200 80 {lab=VSS}
N 200 0 210 0 {lab=VSS}
N 210 0 210 80 {lab=VSS}
N 520 30 520 80 {lab=VSS}
C {devices/iopin.sym} -360 -380 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -160 -300 0 0 {name=p2 lab=VBP}
C {devices/ipin.sym} -360 -160 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 360 -160 0 1 {name=p4 lab=IN}
C {devices/opin.sym} 640 -80 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -360 80 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=M1 w=48u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -60 -240 0 0 {name=l1 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -160 0 0 {name=M2 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -160 0 1 {name=M3 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -190 -215 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 190 -215 0 0 {name=l3 lab=VDD}
C {devices/lab_wire.sym} -40 0 0 0 {name=l4 lab=DIODE}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=M4 w=4u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M5 w=4u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 1 {name=C1 w=9u l=9u m=1 model=cap_cmim spiceprefix=X}
