v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 uA output branch} 95 -415 0 0 0.2 0.2 {}
T {wide for swing
at 1.08 V} 95 -300 0 0 0.2 0.2 {}
T {wide for low Vgs,
booster headroom} 95 -160 0 0 0.2 0.2 {}
T {long sink for
output resistance} 95 -20 0 0 0.2 0.2 {}
T {CMFB share
of the sink} 355 -20 0 1 0.2 0.2 {}
T {160 uA tail
at low headroom} 745 -420 0 0 0.2 0.2 {}
T {wide for gm, stage 1
settles within 20 ns} 405 -305 0 0 0.2 0.2 {}
T {wide for gm, stage 1
settles within 20 ns} 895 -305 0 1 0.2 0.2 {}
T {CMFB share
of the sink} 945 -20 0 0 0.2 0.2 {}
T {50 uA output branch} 1205 -415 0 1 0.2 0.2 {}
T {wide for swing
at 1.08 V} 1205 -300 0 1 0.2 0.2 {}
T {wide for low Vgs,
booster headroom} 1205 -160 0 1 0.2 0.2 {}
T {long sink for
output resistance} 1205 -20 0 1 0.2 0.2 {}
T {long channel
at mid-rail} 405 225 0 1 0.2 0.2 {}
T {clears residue
within 5 ns} 895 225 0 0 0.2 0.2 {}
N -160 -480 0 -480 {lab=VDD}
N 0 -480 1300 -480 {lab=VDD}
N -160 80 0 80 {lab=VSS}
N 0 80 1300 80 {lab=VSS}
N 0 -480 0 -430 {lab=VDD}
N 0 -400 10 -400 {lab=VDD}
N 0 -280 10 -280 {lab=VDD}
N 10 -480 10 -280 {lab=VDD}
N -160 -400 -40 -400 {lab=VBP}
N 0 -370 0 -310 {lab=SRCN}
N -160 -340 0 -340 {lab=SRCN}
N -160 -280 -40 -280 {lab=BPN}
N 0 -250 0 -170 {lab=OUTN}
N -160 -210 0 -210 {lab=OUTN}
N -160 -140 -40 -140 {lab=BGN}
N 0 -140 10 -140 {lab=VSS}
N 10 -140 10 -190 {lab=VSS}
N 0 -110 0 -30 {lab=FOLDN}
N -160 -70 0 -70 {lab=FOLDN}
N 0 -70 450 -70 {lab=FOLDN}
N 450 -70 550 -70 {lab=FOLDN}
N 450 -70 450 -30 {lab=FOLDN}
N -160 0 -40 0 {lab=VBN}
N 0 0 10 0 {lab=VSS}
N 10 0 10 80 {lab=VSS}
N 0 30 0 80 {lab=VSS}
N 450 0 440 0 {lab=VSS}
N 440 0 440 80 {lab=VSS}
N 450 30 450 80 {lab=VSS}
N 490 0 650 0 {lab=CMG}
N 650 0 810 0 {lab=CMG}
N 650 0 650 40 {lab=CMG}
N 610 40 650 40 {lab=CMG}
N 650 -480 650 -430 {lab=VDD}
N 650 -400 660 -400 {lab=VDD}
N 660 -400 660 -480 {lab=VDD}
N 610 -400 570 -400 {lab=VBP}
N 650 -370 650 -320 {lab=TAIL}
N 550 -320 650 -320 {lab=TAIL}
N 650 -320 750 -320 {lab=TAIL}
N 550 -320 550 -280 {lab=TAIL}
N 750 -320 750 -280 {lab=TAIL}
N 550 -250 560 -250 {lab=TAIL}
N 560 -250 560 -280 {lab=TAIL}
N 560 -280 550 -280 {lab=TAIL}
N 750 -250 740 -250 {lab=TAIL}
N 740 -250 740 -280 {lab=TAIL}
N 740 -280 750 -280 {lab=TAIL}
N 400 -250 510 -250 {lab=INP}
N 790 -250 900 -250 {lab=INN}
N 550 -220 550 -70 {lab=FOLDN}
N 750 -220 750 -70 {lab=FOLDP}
N 750 -70 850 -70 {lab=FOLDP}
N 850 -70 1300 -70 {lab=FOLDP}
N 850 -70 850 -30 {lab=FOLDP}
N 850 0 860 0 {lab=VSS}
N 860 0 860 80 {lab=VSS}
N 850 30 850 80 {lab=VSS}
N 1300 -480 1300 -430 {lab=VDD}
N 1300 -400 1290 -400 {lab=VDD}
N 1300 -280 1290 -280 {lab=VDD}
N 1290 -480 1290 -280 {lab=VDD}
N 1340 -400 1380 -400 {lab=VBP}
N 1300 -370 1300 -310 {lab=SRCP}
N 1300 -340 1460 -340 {lab=SRCP}
N 1340 -280 1460 -280 {lab=BPP}
N 1300 -250 1300 -170 {lab=OUTP}
N 1300 -210 1460 -210 {lab=OUTP}
N 1340 -140 1460 -140 {lab=BGP}
N 1300 -140 1290 -140 {lab=VSS}
N 1290 -140 1290 -190 {lab=VSS}
N 1300 -110 1300 -30 {lab=FOLDP}
N 1300 -70 1460 -70 {lab=FOLDP}
N 1340 0 1380 0 {lab=VBN}
N 1300 0 1290 0 {lab=VSS}
N 1290 0 1290 80 {lab=VSS}
N 1300 30 1300 80 {lab=VSS}
N 500 210 500 180 {lab=OUTP}
N 500 180 800 180 {lab=OUTP}
N 800 180 800 210 {lab=OUTP}
N 500 270 500 300 {lab=OUTN}
N 500 300 800 300 {lab=OUTN}
N 800 300 800 270 {lab=OUTN}
N 540 240 580 240 {lab=PHAB}
N 760 240 720 240 {lab=PHA}
N 500 240 490 240 {lab=VSS}
N 490 240 490 330 {lab=VSS}
N 800 240 810 240 {lab=VDD}
N 810 240 810 150 {lab=VDD}
C {devices/iopin.sym} -160 -480 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -160 -340 0 1 {name=p3 lab=SRCN}
C {devices/ipin.sym} -160 -280 0 0 {name=p4 lab=BPN}
C {devices/opin.sym} -160 -210 0 1 {name=p5 lab=OUTN}
C {devices/ipin.sym} -160 -140 0 0 {name=p6 lab=BGN}
C {devices/opin.sym} -160 -70 0 1 {name=p7 lab=FOLDN}
C {devices/ipin.sym} -160 0 0 0 {name=p8 lab=VBN}
C {devices/iopin.sym} -160 80 0 1 {name=p9 lab=VSS}
C {devices/ipin.sym} 400 -250 0 0 {name=p10 lab=INP}
C {devices/ipin.sym} 900 -250 0 1 {name=p11 lab=INN}
C {devices/ipin.sym} 610 40 0 0 {name=p12 lab=CMG}
C {devices/opin.sym} 1460 -340 0 0 {name=p13 lab=SRCP}
C {devices/ipin.sym} 1460 -280 0 1 {name=p14 lab=BPP}
C {devices/opin.sym} 1460 -210 0 0 {name=p15 lab=OUTP}
C {devices/ipin.sym} 1460 -140 0 1 {name=p16 lab=BGP}
C {devices/opin.sym} 1460 -70 0 0 {name=p17 lab=FOLDP}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -400 0 0 {name=M12 w=76u l=0.8u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -280 0 0 {name=M10 w=80u l=0.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=M8 w=100u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M4 w=96u l=2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 0 0 1 {name=M5 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 10 -190 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -400 0 0 {name=M1 w=216u l=0.8u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -400 0 0 {name=l2 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -250 0 0 {name=M2 w=64u l=0.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 -250 0 1 {name=M3 w=64u l=0.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 0 0 0 {name=M7 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 0 1 {name=M13 w=76u l=0.8u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 1 {name=l3 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -280 0 1 {name=M11 w=80u l=0.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -140 0 1 {name=M9 w=100u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1290 -190 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 1 {name=M6 w=96u l=2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l5 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 1 {name=M14 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 2 1 {name=M15 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/ipin.sym} 580 240 0 1 {name=p18 lab=PHAB}
C {devices/ipin.sym} 720 240 0 0 {name=p19 lab=PHA}
C {devices/lab_pin.sym} 490 330 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 810 150 0 1 {name=l9 lab=VDD}
C {devices/lab_wire.sym} 680 180 0 0 {name=l10 lab=OUTP}
C {devices/lab_wire.sym} 680 300 0 0 {name=l11 lab=OUTN}
C {devices/lab_wire.sym} 620 -320 0 0 {name=l12 lab=TAIL}
