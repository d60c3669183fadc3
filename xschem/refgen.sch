v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit of 2.6k, 50 mV per unit} -330 -5 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 95 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 195 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 385 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 645 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 905 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 1005 0 0 0.2 0.2 {}
T {unit of 2.6k, 50 mV per unit} -330 1105 0 0 0.2 0.2 {}
T {holds tap against
comparator kickback} 415 360 0 0 0.2 0.2 {}
T {tap line to
fourteen comparators} 615 360 0 0 0.2 0.2 {}
T {holds VCM against
CMFB charge} 415 620 0 0 0.2 0.2 {}
T {line to seven OTAs} 615 620 0 0 0.2 0.2 {}
T {holds tap against
comparator kickback} 415 880 0 0 0.2 0.2 {}
T {tap line to
fourteen comparators} 615 880 0 0 0.2 0.2 {}
N 0 -30 0 -80 {lab=VRP}
N 0 -80 -120 -80 {lab=VRP}
N 0 30 0 70 {lab=N1}
N 0 130 0 170 {lab=N2}
N 0 230 0 360 {lab=VTP}
N 0 420 0 620 {lab=VCM}
N 0 680 0 880 {lab=VTN}
N 0 940 0 980 {lab=N3}
N 0 1040 0 1080 {lab=N4}
N 0 1140 0 1190 {lab=VRN}
N 0 1190 -120 1190 {lab=VRN}
N 0 260 800 260 {lab=VTP}
N 400 260 400 290 {lab=VTP}
N 600 260 600 290 {lab=VTP}
N 400 350 400 370 {lab=VSS}
N 600 350 600 370 {lab=VSS}
N 0 520 800 520 {lab=VCM}
N 400 520 400 550 {lab=VCM}
N 600 520 600 550 {lab=VCM}
N 400 610 400 630 {lab=VSS}
N 600 610 600 630 {lab=VSS}
N 0 780 800 780 {lab=VTN}
N 400 780 400 810 {lab=VTN}
N 600 780 600 810 {lab=VTN}
N 400 870 400 890 {lab=VSS}
N 600 870 600 890 {lab=VSS}
C {devices/iopin.sym} -120 -140 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -120 -80 0 0 {name=p2 lab=VRP}
C {devices/ipin.sym} -120 1190 0 0 {name=p3 lab=VRN}
C {devices/opin.sym} 800 260 0 0 {name=p4 lab=VTP}
C {devices/opin.sym} 800 520 0 0 {name=p5 lab=VCM}
C {devices/opin.sym} 800 780 0 0 {name=p6 lab=VTN}
C {sg13g2_pr/rppd.sym} 0 0 0 1 {name=R1 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 100 0 1 {name=R2 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 1 {name=R3 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 390 0 1 {name=R4 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 650 0 1 {name=R5 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 910 0 1 {name=R6 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 1010 0 1 {name=R7 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {sg13g2_pr/rppd.sym} 0 1110 0 1 {name=R8 w=1u l=10u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 0 50 0 1 {name=l1 lab=N1}
C {devices/lab_wire.sym} 0 150 0 1 {name=l2 lab=N2}
C {devices/lab_wire.sym} 0 960 0 1 {name=l3 lab=N3}
C {devices/lab_wire.sym} 0 1060 0 1 {name=l4 lab=N4}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=C1 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 580 0 0 {name=C3 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 630 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 580 0 0 {name=CW3 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 840 0 0 {name=C2 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 890 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 840 0 0 {name=CW2 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 600 890 0 0 {name=l10 lab=VSS}
