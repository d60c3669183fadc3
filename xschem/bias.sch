v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 uA
input diode} -95 25 0 1 0.2 0.2 {}
T {sets cascode
Vsd margin} 395 -355 0 0 0.2 0.2 {}
T {10 uA into the
cascode diode} 395 25 0 0 0.2 0.2 {}
T {matches an
output source} 845 -355 0 0 0.2 0.2 {}
T {cascode for
mirror accuracy} 845 -235 0 0 0.2 0.2 {}
T {20 uA into the
PMOS reference} 845 25 0 0 0.2 0.2 {}
T {18 uA mirror} 1295 -350 0 0 0.2 0.2 {}
T {cascode for
mirror accuracy} 1295 -235 0 0 0.2 0.2 {}
T {same length as
the OTA sinks} 1295 25 0 0 0.2 0.2 {}
T {22 uA mirror,
stiff VCMI} 1745 -355 0 0 0.2 0.2 {}
T {cascode for
mirror accuracy} 1745 -235 0 0 0.2 0.2 {}
T {15 kohm
gives 0.33 V} 1770 25 0 0 0.2 0.2 {}
T {11 uA mirror} 2545 -350 0 0 0.2 0.2 {}
T {cascode for
mirror accuracy} 2545 -235 0 0 0.2 0.2 {}
T {20 kohm
gives 0.23 V} 2570 25 0 0 0.2 0.2 {}
T {20 kohm puts VBCP
0.1 V below VDD} 3370 -355 0 0 0.2 0.2 {}
T {5 uA sink} 3345 30 0 0 0.2 0.2 {}
T {CASP follows supply} 480 280 0 0 0.2 0.2 {}
T {VBP follows supply} 930 280 0 0 0.2 0.2 {}
T {holds VBN against
CMFB refresh} 1380 270 0 0 0.2 0.2 {}
T {2.4 pF holds VCMI
against top-plate kicks} 1830 270 0 0 0.2 0.2 {}
T {quiet booster reference} 2630 280 0 0 0.2 0.2 {}
T {VBCP follows supply} 3430 280 0 0 0.2 0.2 {}
N -160 -440 3250 -440 {lab=VDD}
N -160 140 3260 140 {lab=VSS}
N -160 -120 0 -120 {lab=IBIAS}
N 0 -120 0 10 {lab=IBIAS}
N 0 -20 60 -20 {lab=IBIAS}
N 60 -20 60 40 {lab=IBIAS}
N 40 40 60 40 {lab=IBIAS}
N 60 40 260 40 {lab=IBIAS}
N 0 70 0 140 {lab=VSS}
N 0 40 -10 40 {lab=VSS}
N -10 40 -10 140 {lab=VSS}
N 300 -440 300 -370 {lab=VDD}
N 300 -340 310 -340 {lab=VDD}
N 310 -340 310 -440 {lab=VDD}
N 260 -340 240 -340 {lab=CASP}
N 240 -340 240 -280 {lab=CASP}
N 240 -280 300 -280 {lab=CASP}
N 300 -310 300 10 {lab=CASP}
N 300 -220 710 -220 {lab=CASP}
N 300 70 300 140 {lab=VSS}
N 300 40 310 40 {lab=VSS}
N 310 40 310 140 {lab=VSS}
N 750 -440 750 -370 {lab=VDD}
N 710 -340 670 -340 {lab=VBP}
N 750 -340 760 -340 {lab=VDD}
N 750 -220 760 -220 {lab=VDD}
N 760 -440 760 -220 {lab=VDD}
N 750 -310 750 -250 {lab=PREF}
N 750 -190 750 10 {lab=VBP}
N 750 -120 840 -120 {lab=VBP}
N 710 40 670 40 {lab=IBIAS}
N 750 70 750 140 {lab=VSS}
N 750 40 760 40 {lab=VSS}
N 760 40 760 140 {lab=VSS}
N 1200 -440 1200 -370 {lab=VDD}
N 1160 -340 1120 -340 {lab=VBP}
N 1200 -340 1210 -340 {lab=VDD}
N 1200 -220 1210 -220 {lab=VDD}
N 1210 -440 1210 -220 {lab=VDD}
N 1200 -310 1200 -250 {lab=PN1}
N 1160 -220 1120 -220 {lab=CASP}
N 1200 -190 1200 10 {lab=VBN}
N 1200 -120 1290 -120 {lab=VBN}
N 1160 40 1140 40 {lab=VBN}
N 1140 40 1140 -20 {lab=VBN}
N 1140 -20 1200 -20 {lab=VBN}
N 1200 70 1200 140 {lab=VSS}
N 1200 40 1210 40 {lab=VSS}
N 1210 40 1210 140 {lab=VSS}
N 1650 -440 1650 -370 {lab=VDD}
N 1610 -340 1570 -340 {lab=VBP}
N 1650 -340 1660 -340 {lab=VDD}
N 1650 -220 1660 -220 {lab=VDD}
N 1660 -440 1660 -220 {lab=VDD}
N 1650 -310 1650 -250 {lab=PN2}
N 1610 -220 1570 -220 {lab=CASP}
N 1650 -190 1650 10 {lab=VCMI}
N 1650 -120 1740 -120 {lab=VCMI}
N 1650 70 1650 140 {lab=VSS}
N 2450 -440 2450 -370 {lab=VDD}
N 2410 -340 2370 -340 {lab=VBP}
N 2450 -340 2460 -340 {lab=VDD}
N 2450 -220 2460 -220 {lab=VDD}
N 2460 -440 2460 -220 {lab=VDD}
N 2450 -310 2450 -250 {lab=PN3}
N 2410 -220 2370 -220 {lab=CASP}
N 2450 -190 2450 10 {lab=VBCN}
N 2450 -120 2540 -120 {lab=VBCN}
N 2450 70 2450 140 {lab=VSS}
N 3250 -440 3250 -370 {lab=VDD}
N 3250 -310 3250 10 {lab=VBCP}
N 3250 -120 3340 -120 {lab=VBCP}
N 3210 40 3170 40 {lab=IBIAS}
N 3250 70 3250 140 {lab=VSS}
N 3250 40 3260 40 {lab=VSS}
N 3260 40 3260 140 {lab=VSS}
N 400 270 400 250 {lab=VDD}
N 400 330 400 350 {lab=CASP}
N 850 270 850 250 {lab=VDD}
N 850 330 850 350 {lab=VBP}
N 1300 270 1300 250 {lab=VBN}
N 1300 330 1300 350 {lab=VSS}
N 1750 270 1750 250 {lab=VCMI}
N 1750 330 1750 350 {lab=VSS}
N 2550 270 2550 250 {lab=VBCN}
N 2550 330 2550 350 {lab=VSS}
N 3350 270 3350 250 {lab=VDD}
N 3350 330 3350 350 {lab=VBCP}
C {devices/iopin.sym} -160 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -120 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 840 -120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 1290 -120 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 1740 -120 0 0 {name=p6 lab=VCMI}
C {devices/opin.sym} 2540 -120 0 0 {name=p7 lab=VBCN}
C {devices/opin.sym} 3340 -120 0 0 {name=p8 lab=VBCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 40 0 1 {name=M1 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -340 0 0 {name=M6 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 40 0 0 {name=M3 w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 300 -120 0 0 {name=l1 lab=CASP}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -340 0 0 {name=M4 w=32u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -220 0 0 {name=M5 w=19.2u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 40 0 0 {name=M2 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -340 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 670 40 0 0 {name=l3 lab=IBIAS}
C {devices/lab_wire.sym} 750 -280 0 0 {name=l4 lab=PREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -340 0 0 {name=M7 w=24u l=0.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -220 0 0 {name=M8 w=16u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 40 0 0 {name=M9 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l6 lab=CASP}
C {devices/lab_wire.sym} 1200 -280 0 0 {name=l7 lab=PN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -340 0 0 {name=M10 w=32u l=0.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -220 0 0 {name=M11 w=19.2u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1650 40 0 0 {name=R1 w=0.5u l=28u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1570 -340 0 0 {name=l8 lab=VBP}
C {devices/lab_pin.sym} 1570 -220 0 0 {name=l9 lab=CASP}
C {devices/lab_wire.sym} 1650 -280 0 0 {name=l10 lab=PN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -340 0 0 {name=M12 w=16u l=0.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -220 0 0 {name=M13 w=9.6u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2450 40 0 0 {name=R2 w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 2370 -340 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 2370 -220 0 0 {name=l12 lab=CASP}
C {devices/lab_wire.sym} 2450 -280 0 0 {name=l13 lab=PN3}
C {sg13g2_pr/rppd.sym} 3250 -340 0 0 {name=R3 w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 40 0 0 {name=M14 w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 40 0 0 {name=l14 lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C4 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 250 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 400 350 0 0 {name=l16 lab=CASP}
C {sg13g2_pr/cap_cmim.sym} 850 300 0 0 {name=C3 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 850 250 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 850 350 0 0 {name=l18 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=C1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1750 300 0 0 {name=C2 w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1750 250 0 0 {name=l21 lab=VCMI}
C {devices/lab_pin.sym} 1750 350 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2550 300 0 0 {name=C5 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2550 250 0 0 {name=l23 lab=VBCN}
C {devices/lab_pin.sym} 2550 350 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3350 300 0 0 {name=C6 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3350 250 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 3350 350 0 0 {name=l26 lab=VBCP}
