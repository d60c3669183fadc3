v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM latch with reference pair} -850 -920 0 0 0.45 0.45 {}
T {OUTP goes high when INP - INN exceeds REFP - REFN. CLK high evaluates, CLK low resets.} -850 -870 0 0 0.28 0.28 {}

N -800 -800 -760 -800 {lab=VDD}
N -760 -800 -580 -800 {lab=VDD}
N -580 -800 -200 -800 {lab=VDD}
N -200 -800 200 -800 {lab=VDD}
N 200 -800 580 -800 {lab=VDD}
N 580 -800 760 -800 {lab=VDD}
N -800 -40 -760 -40 {lab=VSS}
N -760 -40 0 -40 {lab=VSS}
N 0 -40 760 -40 {lab=VSS}
C {devices/iopin.sym} -800 -800 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -800 -40 0 1 {name=p9 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -250 0 0 {name=M1 hide_texts=true w=12u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} -40 -250 0 0 {name=p5 lab=CLK}
N 0 -250 0 -220 {lab=VSS}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l1 lab=VSS}
T {M1 w=12u l=0.5u ng=4
long for low threshold,
early turn-on} 40 -272 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=M2 hide_texts=true w=12u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l2 lab=CLK}
N 0 -120 0 -90 {lab=VSS}
N 0 -90 0 -40 {lab=VSS}
T {M2 w=12u l=0.5u ng=4
own tail, low
common-mode sensitivity} 40 -142 0 0 0.22 0.22 {}

N -200 -350 -200 -300 {lab=TAILS}
N -200 -300 0 -300 {lab=TAILS}
N 0 -300 200 -300 {lab=TAILS}
N 200 -350 200 -300 {lab=TAILS}
N 0 -300 0 -280 {lab=TAILS}

N -580 -350 -580 -180 {lab=TAILR}
N -580 -180 0 -180 {lab=TAILR}
N 0 -180 580 -180 {lab=TAILR}
N 580 -350 580 -180 {lab=TAILR}
N 0 -180 0 -150 {lab=TAILR}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 -380 0 0 {name=M3 hide_texts=true w=12u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} -240 -380 0 0 {name=p1 lab=INP}
C {devices/lab_pin.sym} -200 -380 0 1 {name=l3 lab=VSS}
T {M3 w=12u l=0.4u ng=4
area for offset,
kickback limits it} -190 -364 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 -380 0 1 {name=M4 hide_texts=true w=12u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} 240 -380 0 1 {name=p2 lab=INN}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l4 lab=VSS}
T {M4 w=12u l=0.4u ng=4
area for offset,
kickback limits it} 190 -364 0 1 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -600 -380 0 0 {name=M5 hide_texts=true w=12u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} -620 -380 0 0 {name=p4 lab=REFN}
C {devices/lab_pin.sym} -580 -380 0 1 {name=l5 lab=VSS}
T {M5 w=12u l=0.4u ng=4
equal to signal
pair gm} -570 -364 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 1 {name=M6 hide_texts=true w=12u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} 620 -380 0 1 {name=p3 lab=REFP}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l6 lab=VSS}
T {M6 w=12u l=0.4u ng=4
equal to signal
pair gm} 570 -364 0 1 0.22 0.22 {}

N -580 -510 -580 -460 {lab=DA}
N -580 -460 -580 -410 {lab=DA}
N -580 -460 -200 -460 {lab=DA}
N -200 -510 -200 -460 {lab=DA}
N -200 -460 -200 -410 {lab=DA}
N 580 -510 580 -460 {lab=DB}
N 580 -460 580 -410 {lab=DB}
N 200 -460 580 -460 {lab=DB}
N 200 -510 200 -460 {lab=DB}
N 200 -460 200 -410 {lab=DB}

C {sg13g2_pr/sg13_lv_nmos.sym} -180 -540 0 1 {name=M7 hide_texts=true w=6u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -200 -540 0 0 {name=l7 lab=VSS}
T {M7 w=6u l=0.25u ng=2
longer than minimum
for matching} -210 -524 0 1 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 -540 0 0 {name=M8 hide_texts=true w=6u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -540 0 1 {name=l8 lab=VSS}
T {M8 w=6u l=0.25u ng=2
longer than minimum
for matching} 210 -524 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 -700 0 1 {name=M9 hide_texts=true w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -700 -200 -730 {lab=VDD}
N -200 -730 -200 -800 {lab=VDD}
T {M9 w=2u l=0.13u
pull-up holds
the decision} -210 -726 0 1 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -700 0 0 {name=M10 hide_texts=true w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -700 200 -730 {lab=VDD}
N 200 -730 200 -800 {lab=VDD}
T {M10 w=2u l=0.13u
pull-up holds
the decision} 210 -726 0 0 0.22 0.22 {}

N -200 -670 -200 -610 {lab=XA}
N -200 -610 -200 -570 {lab=XA}
N 200 -670 200 -640 {lab=XB}
N 200 -640 200 -570 {lab=XB}
N -160 -700 -160 -640 {lab=XB}
N -160 -640 -160 -540 {lab=XB}
N 160 -700 160 -610 {lab=XA}
N 160 -610 160 -540 {lab=XA}
N -160 -640 200 -640 {lab=XB}
N 160 -610 -200 -610 {lab=XA}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -700 0 0 {name=M11 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -700 0 0 {name=l11 lab=CLK}
N -580 -700 -580 -730 {lab=VDD}
N -580 -730 -580 -800 {lab=VDD}
T {M11 w=1u l=0.13u
latch reset
within 1 ns} -570 -726 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 1 {name=M12 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l12 lab=CLK}
N 580 -700 580 -730 {lab=VDD}
N 580 -730 580 -800 {lab=VDD}
T {M12 w=1u l=0.13u
latch reset
within 1 ns} 570 -726 0 1 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -540 0 0 {name=M13 hide_texts=true w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -540 0 0 {name=l13 lab=CLK}
N -580 -540 -580 -570 {lab=VDD}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l13v lab=VDD}
T {M13 w=0.5u l=0.13u
clears memory of
last decision} -570 -554 0 0 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -540 0 1 {name=M14 hide_texts=true w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -540 0 1 {name=l14 lab=CLK}
N 580 -540 580 -570 {lab=VDD}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l14v lab=VDD}
T {M14 w=0.5u l=0.13u
clears memory of
last decision} 570 -554 0 1 0.22 0.22 {}

N -580 -670 -200 -670 {lab=XA}
N -720 -670 -580 -670 {lab=XA}
N 200 -670 580 -670 {lab=XB}
N 580 -670 720 -670 {lab=XB}

C {sg13g2_pr/sg13_lv_pmos.sym} -740 -700 0 1 {name=M16 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -540 0 1 {name=M15 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -760 -700 -760 -730 {lab=VDD}
N -760 -730 -760 -800 {lab=VDD}
N -760 -540 -760 -510 {lab=VSS}
N -760 -510 -760 -40 {lab=VSS}
N -720 -700 -720 -670 {lab=XA}
N -720 -670 -720 -540 {lab=XA}
N -760 -670 -760 -620 {lab=OUTP}
N -760 -620 -760 -570 {lab=OUTP}
N -800 -620 -760 -620 {lab=OUTP}
C {devices/opin.sym} -800 -620 0 1 {name=p6 lab=OUTP}
T {M16 w=1u l=0.13u
low trip point,
no loser glitch} -770 -726 0 1 0.22 0.22 {}
T {M15 w=1u l=0.13u
drives DAC logic
and wire} -770 -564 0 1 0.22 0.22 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -700 0 0 {name=M18 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -540 0 0 {name=M17 hide_texts=true w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -700 760 -730 {lab=VDD}
N 760 -730 760 -800 {lab=VDD}
N 760 -540 760 -510 {lab=VSS}
N 760 -510 760 -40 {lab=VSS}
N 720 -700 720 -670 {lab=XB}
N 720 -670 720 -540 {lab=XB}
N 760 -670 760 -620 {lab=OUTN}
N 760 -620 760 -570 {lab=OUTN}
N 760 -620 800 -620 {lab=OUTN}
C {devices/opin.sym} 800 -620 0 0 {name=p7 lab=OUTN}
T {M18 w=1u l=0.13u
low trip point,
no loser glitch} 770 -726 0 0 0.22 0.22 {}
T {M17 w=1u l=0.13u
drives DAC logic
and wire} 770 -564 0 0 0.22 0.22 {}
