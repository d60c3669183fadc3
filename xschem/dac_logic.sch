v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upper code, Cs to VRP on the P side} -200 -120 0 0 0.3 0.3 {}
T {lower code, Cs to VRN on the P side} -200 330 0 0 0.3 0.3 {}
T {mid code, Cs sides shorted} -200 780 0 0 0.3 0.3 {}
T {comparator on the top device} -30 40 0 0 0.2 0.2 {}
T {20 fF switch load under 0.3 ns} 230 40 0 0 0.2 0.2 {}
T {short run to switch row} 770 50 0 0 0.2 0.2 {}
T {short run to switch row} 770 200 0 0 0.2 0.2 {}
T {comparator on the top device} -30 490 0 0 0.2 0.2 {}
T {20 fF switch load under 0.3 ns} 230 490 0 0 0.2 0.2 {}
T {short run to switch row} 770 500 0 0 0.2 0.2 {}
T {short run to switch row} 770 650 0 0 0.2 0.2 {}
T {comparators on the top devices} -30 960 0 0 0.2 0.2 {}
T {20 fF switch load under 0.3 ns} 230 940 0 0 0.2 0.2 {}
T {unloads the weak three-input stack} 430 1090 0 0 0.2 0.2 {}
T {short run to switch row} 770 950 0 0 0.2 0.2 {}
T {short run to switch row} 770 1100 0 0 0.2 0.2 {}
N -200 -20 -60 -20 {lab=HP}
N -80 20 -60 20 {lab=PHA}
N 60 0 260 0 {lab=SELPB}
N 340 0 960 0 {lab=SELP}
N 180 0 180 150 {lab=SELPB}
N 180 150 960 150 {lab=SELPB}
N 680 0 680 30 {lab=SELP}
N 680 90 680 110 {lab=VSS}
N 680 150 680 180 {lab=SELPB}
N 680 240 680 260 {lab=VSS}
N -200 430 -60 430 {lab=LN}
N -80 470 -60 470 {lab=PHA}
N 60 450 260 450 {lab=SELNB}
N 340 450 960 450 {lab=SELN}
N 180 450 180 600 {lab=SELNB}
N 180 600 960 600 {lab=SELNB}
N 680 450 680 480 {lab=SELN}
N 680 540 680 560 {lab=VSS}
N 680 600 680 630 {lab=SELNB}
N 680 690 680 710 {lab=VSS}
N -200 860 -60 860 {lab=HN}
N -200 900 -60 900 {lab=LP}
N -80 940 -60 940 {lab=PHA}
N 60 900 260 900 {lab=ZB}
N 340 900 960 900 {lab=SELZ}
N 400 900 400 1050 {lab=SELZ}
N 400 1050 460 1050 {lab=SELZ}
N 540 1050 960 1050 {lab=SELZB}
N 680 900 680 930 {lab=SELZ}
N 680 990 680 1010 {lab=VSS}
N 680 1050 680 1080 {lab=SELZB}
N 680 1140 680 1160 {lab=VSS}
C {devices/ipin.sym} -200 -20 0 0 {name=p1 lab=HP}
C {devices/ipin.sym} -200 860 0 0 {name=p2 lab=HN}
C {devices/ipin.sym} -200 900 0 0 {name=p3 lab=LP}
C {devices/ipin.sym} -200 430 0 0 {name=p4 lab=LN}
C {devices/ipin.sym} -200 1200 0 0 {name=p5 lab=PHA}
C {devices/opin.sym} 960 0 0 0 {name=p6 lab=SELP}
C {devices/opin.sym} 960 150 0 0 {name=p7 lab=SELPB}
C {devices/opin.sym} 960 450 0 0 {name=p8 lab=SELN}
C {devices/opin.sym} 960 600 0 0 {name=p9 lab=SELNB}
C {devices/opin.sym} 960 900 0 0 {name=p10 lab=SELZ}
C {devices/opin.sym} 960 1050 0 0 {name=p11 lab=SELZB}
C {devices/iopin.sym} -200 1240 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -200 1280 0 1 {name=p13 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 0 0 0 {name=XPN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -80 20 0 0 {name=l1 lab=PHA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 0 0 0 {name=XPI VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 60 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 110 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 210 0 0 {name=CW2 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 260 0 0 {name=l3 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 450 0 0 {name=XNN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -80 470 0 0 {name=l4 lab=PHA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 450 0 0 {name=XNI VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 510 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 560 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 660 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 710 0 0 {name=l6 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 900 0 0 {name=XZN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -80 940 0 0 {name=l7 lab=PHA}
C {devices/lab_wire.sym} 120 900 0 0 {name=l8 lab=ZB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 900 0 0 {name=XZI VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 1050 0 0 {name=XZB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 960 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1110 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l10 lab=VSS}
