v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {full VDD, well rides on top plate} -330 -310 0 0 0.2 0.2 {}
T {490 fF keeps gate boost
above 0.8 VDD} 100 -20 0 0 0.2 0.2 {}
T {drops G with the bottom
plate before GD falls} 100 140 0 0 0.2 0.2 {}
T {bottom plate and routing
to substrate} 640 140 0 0 0.2 0.2 {}
T {turns XM5 off in hold} 540 -160 0 0 0.2 0.2 {}
T {starts the boost from BB} 470 10 0 0 0.2 0.2 {}
T {holds XM5 gate at VIN} 640 -30 0 0 0.2 0.2 {}
T {top plate onto
switch gates} 1300 -110 0 0 0.2 0.2 {}
T {lifts bottom plate
before it undershoots} 900 130 0 0 0.2 0.2 {}
T {keeps VDS under 1.5 V
when boosted} 1720 90 0 0 0.2 0.2 {}
T {slower than XM4, so G
falls to VDD first} 1720 210 0 0 0.2 0.2 {}
T {holds GD at VDD
while boosted} 1300 200 0 0 0.2 0.2 {}
T {gate line to
both switches} 1915 115 0 0 0.2 0.2 {}
T {under 150 ohm
at ss_cold} 2200 140 0 0 0.2 0.2 {}
T {under 150 ohm
at ss_cold} 2600 140 0 0 0.2 0.2 {}
N 0 -330 0 -350 {lab=VDD}
N 0 -300 -10 -300 {lab=BT}
N -10 -300 -10 -260 {lab=BT}
N -10 -260 0 -260 {lab=BT}
N 0 -270 0 -230 {lab=BT}
N 0 -230 0 -30 {lab=BT}
N 0 -230 1200 -230 {lab=BT}
N 1200 -130 1200 -230 {lab=BT}
N 1200 -100 1210 -100 {lab=BT}
N 1210 -100 1210 -140 {lab=BT}
N 1210 -140 1200 -140 {lab=BT}
N 40 -300 1500 -300 {lab=G}
N 1500 -300 1500 30 {lab=G}
N 1200 -70 1200 140 {lab=G}
N 1200 -20 940 -20 {lab=G}
N 1200 30 2460 30 {lab=G}
N 2060 30 2060 150 {lab=G}
N 2460 30 2460 150 {lab=G}
N 1900 30 1900 60 {lab=G}
N 1620 30 1620 70 {lab=G}
N 440 -180 440 -200 {lab=VDD}
N 440 -150 450 -150 {lab=VDD}
N 450 -150 450 -190 {lab=VDD}
N 450 -190 440 -190 {lab=VDD}
N 400 -150 380 -150 {lab=PH}
N 440 -120 440 -50 {lab=GP}
N 440 -100 1160 -100 {lab=GP}
N 900 -50 900 -100 {lab=GP}
N 480 -20 500 -20 {lab=PH}
N 440 -20 430 -20 {lab=VSS}
N 430 -20 430 50 {lab=VSS}
N 900 -20 890 -20 {lab=VSS}
N 890 -20 890 50 {lab=VSS}
N 0 30 0 80 {lab=BB}
N 0 80 1160 80 {lab=BB}
N 440 10 440 80 {lab=BB}
N 900 10 900 80 {lab=BB}
N 560 80 560 100 {lab=BB}
N 1160 80 1160 110 {lab=BB}
N 0 80 0 120 {lab=BB}
N -40 150 -60 150 {lab=PHB}
N 0 150 10 150 {lab=VSS}
N 10 150 10 190 {lab=VSS}
N 10 190 0 190 {lab=VSS}
N 0 180 0 210 {lab=VSS}
N 560 160 560 180 {lab=VSS}
N 1160 140 1150 140 {lab=VSS}
N 1150 140 1150 200 {lab=VSS}
N -560 320 2500 320 {lab=VIN}
N 1160 170 1160 320 {lab=VIN}
N 2100 180 2100 320 {lab=VIN}
N 2500 180 2500 320 {lab=VIN}
N 1580 100 1560 100 {lab=VDD}
N 1620 130 1620 190 {lab=GD}
N 1620 180 1400 180 {lab=GD}
N 1400 160 1400 180 {lab=GD}
N 1620 100 1630 100 {lab=VSS}
N 1630 100 1630 270 {lab=VSS}
N 1620 220 1630 220 {lab=VSS}
N 1630 270 1620 270 {lab=VSS}
N 1620 250 1620 280 {lab=VSS}
N 1580 220 1560 220 {lab=PHB}
N 1400 100 1400 80 {lab=VDD}
N 1400 130 1410 130 {lab=VDD}
N 1410 130 1410 90 {lab=VDD}
N 1410 90 1400 90 {lab=VDD}
N 1380 130 1360 130 {lab=PHB}
N 1900 120 1900 140 {lab=VSS}
N 2100 120 2100 80 {lab=VCS}
N 2100 80 2220 80 {lab=VCS}
N 2100 150 2110 150 {lab=VSS}
N 2110 150 2110 230 {lab=VSS}
N 2500 120 2500 80 {lab=VCF}
N 2500 80 2620 80 {lab=VCF}
N 2500 150 2510 150 {lab=VSS}
N 2510 150 2510 230 {lab=VSS}
C {devices/iopin.sym} -520 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -200 0 0 {name=p3 lab=PH}
C {devices/ipin.sym} -520 -160 0 0 {name=p4 lab=PHB}
C {devices/ipin.sym} -560 320 0 0 {name=p5 lab=VIN}
C {devices/opin.sym} 2220 80 0 0 {name=p6 lab=VCS}
C {devices/opin.sym} 2620 80 0 0 {name=p7 lab=VCF}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -300 2 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=M4 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 150 0 0 {name=l2 lab=PHB}
C {devices/lab_pin.sym} 0 210 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 130 0 0 {name=CW1 C=25f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 560 180 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l6 lab=PH}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -20 0 1 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l7 lab=PH}
C {devices/lab_pin.sym} 430 50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -20 0 1 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 890 50 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -100 0 0 {name=M5 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 140 0 1 {name=M6 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1150 200 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M11 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l12 lab=PHB}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 130 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l15 lab=PHB}
C {sg13g2_pr/cap_cpara.sym} 1900 90 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 150 0 0 {name=M1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2110 230 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 150 0 0 {name=M2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2510 230 0 1 {name=l18 lab=VSS}
C {devices/lab_wire.sym} 700 -230 0 0 {name=l19 lab=BT}
C {devices/lab_wire.sym} 300 80 0 0 {name=l20 lab=BB}
C {devices/lab_wire.sym} 1060 -100 0 0 {name=l21 lab=GP}
C {devices/lab_wire.sym} 1800 30 0 0 {name=l22 lab=G}
C {devices/lab_wire.sym} 1540 180 0 0 {name=l23 lab=GD}
