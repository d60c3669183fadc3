v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak inversion,
low Vsg} -295 -235 0 1 0.2 0.2 {}
T {weak inversion,
low Vsg} 295 -235 0 0 0.2 0.2 {}
T {strong inversion keeps
XM4 side saturated} -350 -125 0 0 0.2 0.2 {}
T {strong inversion keeps
XM4 side saturated} 350 -125 0 1 0.2 0.2 {}
T {13 uA tail} 95 50 0 0 0.2 0.2 {}
T {dominant pole
for 60 deg margin} 645 -55 0 0 0.2 0.2 {}
T {shifts the output down
to the cascode gate} 895 -165 0 0 0.2 0.2 {}
T {18 uA drives
the cascode gate} 895 45 0 0 0.2 0.2 {}
N -360 -300 800 -300 {lab=VDD}
N -200 -300 -200 -250 {lab=VDD}
N -200 -220 -210 -220 {lab=VDD}
N -210 -220 -210 -300 {lab=VDD}
N 200 -300 200 -250 {lab=VDD}
N 200 -220 210 -220 {lab=VDD}
N 210 -220 210 -300 {lab=VDD}
N -160 -220 -140 -220 {lab=DIODE}
N -140 -220 160 -220 {lab=DIODE}
N -200 -190 -200 -110 {lab=DIODE}
N -200 -160 -140 -160 {lab=DIODE}
N -140 -160 -140 -220 {lab=DIODE}
N 200 -190 200 -110 {lab=AMP}
N 200 -150 560 -150 {lab=AMP}
N 560 -150 760 -150 {lab=AMP}
N 560 -150 560 -60 {lab=AMP}
N -360 -80 -240 -80 {lab=REF}
N 240 -80 360 -80 {lab=IN}
N -200 -80 -190 -80 {lab=VSS}
N -190 -80 -190 -25 {lab=VSS}
N 200 -80 190 -80 {lab=VSS}
N 190 -80 190 -25 {lab=VSS}
N -200 -50 -200 0 {lab=TAIL}
N 200 -50 200 0 {lab=TAIL}
N -200 0 0 0 {lab=TAIL}
N 0 0 200 0 {lab=TAIL}
N 0 0 0 30 {lab=TAIL}
N -160 60 -40 60 {lab=VBN}
N 0 60 10 60 {lab=VSS}
N 10 60 10 140 {lab=VSS}
N 0 90 0 140 {lab=VSS}
N -360 140 800 140 {lab=VSS}
N 560 0 560 140 {lab=VSS}
N 800 -300 800 -180 {lab=VDD}
N 800 -150 810 -150 {lab=VSS}
N 810 -150 810 -95 {lab=VSS}
N 800 -120 800 30 {lab=OUT}
N 800 -40 960 -40 {lab=OUT}
N 760 60 720 60 {lab=VBN}
N 800 60 810 60 {lab=VSS}
N 810 60 810 90 {lab=VSS}
N 810 90 800 90 {lab=VSS}
N 800 90 800 140 {lab=VSS}
C {devices/iopin.sym} -360 -300 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -360 -80 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} 360 -80 0 1 {name=p3 lab=IN}
C {devices/ipin.sym} -160 60 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -360 140 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 960 -40 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -220 0 1 {name=M4 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -220 0 0 {name=M5 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -40 -220 0 0 {name=l1 lab=DIODE}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -80 0 0 {name=M2 w=4u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -80 0 1 {name=M3 w=4u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -190 -25 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 190 -25 0 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 320 -150 0 0 {name=l4 lab=AMP}
C {devices/lab_wire.sym} -60 0 0 0 {name=l5 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M1 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -30 0 0 {name=C1 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -150 0 0 {name=M6 w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 810 -95 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M7 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 60 0 0 {name=l7 lab=VBN}
