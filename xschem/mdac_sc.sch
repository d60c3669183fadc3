v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -550 0 0 {name=M1 w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -550 2 1 {name=M2 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -250 0 0 {name=M3 w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -250 2 1 {name=M4 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 -490 2 1 {name=C1A w=10e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 -490 2 1 {name=C1B w=10e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 -350 0 0 {name=C2A w=10e-6 l=4.975e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 -350 0 0 {name=C2B w=10e-6 l=4.975e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -390 0 0 {name=M9 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=M11 w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -550 2 1 {name=M12 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -190 2 1 {name=M15 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -190 0 0 {name=M16 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 -580 -360 -580 {}
N -700 -520 -620 -520 {}
N -620 -520 -360 -520 {}
N -360 -520 -320 -520 {}
N -360 -550 -320 -550 {}
N -320 -550 -320 -520 {}
N -620 -550 -560 -550 {}
N -620 -280 -360 -280 {}
N -780 -220 -700 -220 {}
N -700 -220 -620 -220 {}
N -620 -220 -360 -220 {}
N -360 -220 -320 -220 {}
N -360 -250 -320 -250 {}
N -320 -250 -320 -220 {}
N -620 -250 -560 -250 {}
N -700 -520 -700 -220 {}
N -360 -580 -160 -580 {}
N -160 -580 40 -580 {}
N 40 -580 420 -580 {}
N 420 -580 680 -580 {}
N -160 -580 -160 -520 {}
N 40 -580 40 -520 {}
N 420 -520 680 -520 {}
N 680 -520 720 -520 {}
N 720 -520 800 -520 {}
N 680 -550 720 -550 {}
N 720 -550 720 -520 {}
N 420 -550 480 -550 {}
N -160 -460 -160 -420 {}
N 40 -460 40 -420 {}
N -160 -420 -160 -380 {}
N 40 -420 40 -380 {}
N -160 -420 40 -420 {}
N 40 -420 580 -420 {}
N 580 -420 800 -420 {}
N 580 -360 580 -340 {}
N 580 -390 640 -390 {}
N -160 -320 -160 -280 {}
N 40 -320 40 -280 {}
N -360 -280 -160 -280 {}
N -160 -280 40 -280 {}
N 40 -280 80 -280 {}
N 80 -280 200 -280 {}
N -160 -280 -160 -220 {}
N 80 -280 80 -220 {}
N -160 -160 -160 -140 {}
N 80 -160 80 -140 {}
N -160 -190 -100 -190 {}
N 80 -190 140 -190 {}
N 200 -280 200 -60 {}
N 200 -60 200 -30 {}
N 200 -60 480 -60 {}
N 480 -60 480 -30 {}
C {devices/lab_pin.sym} -660 -550 0 0 {name=l0_0 lab=PHS}
C {devices/lab_pin.sym} -400 -550 0 0 {name=l0_1 lab=PHSB}
C {devices/lab_pin.sym} -560 -550 0 1 {name=l0_2 lab=VSS}
C {devices/lab_pin.sym} -660 -250 0 0 {name=l0_3 lab=PHS}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l0_4 lab=PHSB}
C {devices/lab_pin.sym} -560 -250 0 1 {name=l0_5 lab=VSS}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l0_6 lab=PHA}
C {devices/lab_pin.sym} 640 -550 0 0 {name=l0_7 lab=PHAB}
C {devices/lab_pin.sym} 480 -550 0 1 {name=l0_8 lab=VSS}
C {devices/lab_pin.sym} 540 -390 0 0 {name=l0_9 lab=PHSE}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l0_10 lab=VCMI}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l0_11 lab=VSS}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l0_12 lab=SELPB}
C {devices/lab_pin.sym} -160 -140 0 0 {name=l0_13 lab=VRP}
C {devices/lab_pin.sym} -100 -190 0 1 {name=l0_14 lab=VDD}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l0_15 lab=SELN}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l0_16 lab=VRN}
C {devices/lab_pin.sym} 140 -190 0 1 {name=l0_17 lab=VSS}
C {devices/iopin.sym} -780 -220 0 1 {name=p0_0 lab=INP}
C {devices/iopin.sym} 800 -520 0 0 {name=p0_1 lab=OUTP}
C {devices/iopin.sym} 800 -420 0 0 {name=p0_2 lab=SUMP}
C {devices/lab_wire.sym} -240 -580 0 0 {name=w0_0 lab=BFP}
C {devices/lab_wire.sym} -240 -280 0 0 {name=w0_1 lab=BSP}
T {long channel,
1 kohm at ss_cold} -680 -500 0 0 0.2 0.2 {}
T {well on input
lowers its threshold} -420 -500 0 0 0.2 0.2 {}
T {long channel,
1 kohm at ss_cold} -680 -200 0 0 0.2 0.2 {}
T {well on input
lowers its threshold} -420 -200 0 0 0.2 0.2 {}
T {Cf 150 fF in two units
of the common-centroid array} 160 -520 0 0 0.2 0.2 {}
T {Cs 0.5 % below Cf,
drawn as a shorter unit} 160 -370 0 0 0.2 0.2 {}
T {feedback pole
above 1 GHz} 360 -500 0 0 0.2 0.2 {}
T {well on output
lowers its threshold} 620 -500 0 0 0.2 0.2 {}
T {VCMI low,
NMOS alone suffices} 620 -350 0 0 0.2 0.2 {}
T {0.8 V passes through PMOS} -300 -130 0 0 0.2 0.2 {}
T {0.4 V passes through NMOS} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 550 2 1 {name=M5 w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 550 0 0 {name=M6 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 250 2 1 {name=M7 w=12u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 250 0 0 {name=M8 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 490 0 0 {name=C3A w=10e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 490 0 0 {name=C3B w=10e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 350 2 1 {name=C4A w=10e-6 l=4.975e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 350 2 1 {name=C4B w=10e-6 l=4.975e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 390 2 1 {name=M10 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 2 1 {name=M13 w=6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 550 0 0 {name=M14 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 190 0 0 {name=M17 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 190 2 1 {name=M18 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 580 -360 580 {}
N -700 520 -620 520 {}
N -620 520 -360 520 {}
N -360 520 -320 520 {}
N -360 550 -320 550 {}
N -320 550 -320 520 {}
N -620 550 -560 550 {}
N -620 280 -360 280 {}
N -780 220 -700 220 {}
N -700 220 -620 220 {}
N -620 220 -360 220 {}
N -360 220 -320 220 {}
N -360 250 -320 250 {}
N -320 250 -320 220 {}
N -620 250 -560 250 {}
N -700 520 -700 220 {}
N -360 580 -160 580 {}
N -160 580 40 580 {}
N 40 580 420 580 {}
N 420 580 680 580 {}
N -160 580 -160 520 {}
N 40 580 40 520 {}
N 420 520 680 520 {}
N 680 520 720 520 {}
N 720 520 800 520 {}
N 680 550 720 550 {}
N 720 550 720 520 {}
N 420 550 480 550 {}
N -160 460 -160 420 {}
N 40 460 40 420 {}
N -160 420 -160 380 {}
N 40 420 40 380 {}
N -160 420 40 420 {}
N 40 420 580 420 {}
N 580 420 800 420 {}
N 580 360 580 340 {}
N 580 390 640 390 {}
N -160 320 -160 280 {}
N 40 320 40 280 {}
N -360 280 -160 280 {}
N -160 280 40 280 {}
N 40 280 80 280 {}
N 80 280 200 280 {}
N -160 280 -160 220 {}
N 80 280 80 220 {}
N -160 160 -160 140 {}
N 80 160 80 140 {}
N -160 190 -100 190 {}
N 80 190 140 190 {}
N 200 280 200 60 {}
N 200 60 200 30 {}
N 200 60 480 60 {}
N 480 60 480 30 {}
C {devices/lab_pin.sym} -660 550 0 0 {name=l1_0 lab=PHS}
C {devices/lab_pin.sym} -400 550 0 0 {name=l1_1 lab=PHSB}
C {devices/lab_pin.sym} -560 550 0 1 {name=l1_2 lab=VSS}
C {devices/lab_pin.sym} -660 250 0 0 {name=l1_3 lab=PHS}
C {devices/lab_pin.sym} -400 250 0 0 {name=l1_4 lab=PHSB}
C {devices/lab_pin.sym} -560 250 0 1 {name=l1_5 lab=VSS}
C {devices/lab_pin.sym} 380 550 0 0 {name=l1_6 lab=PHA}
C {devices/lab_pin.sym} 640 550 0 0 {name=l1_7 lab=PHAB}
C {devices/lab_pin.sym} 480 550 0 1 {name=l1_8 lab=VSS}
C {devices/lab_pin.sym} 540 390 0 0 {name=l1_9 lab=PHSE}
C {devices/lab_pin.sym} 580 340 0 0 {name=l1_10 lab=VCMI}
C {devices/lab_pin.sym} 640 390 0 1 {name=l1_11 lab=VSS}
C {devices/lab_pin.sym} -200 190 0 0 {name=l1_12 lab=SELNB}
C {devices/lab_pin.sym} -160 140 0 0 {name=l1_13 lab=VRP}
C {devices/lab_pin.sym} -100 190 0 1 {name=l1_14 lab=VDD}
C {devices/lab_pin.sym} 40 190 0 0 {name=l1_15 lab=SELP}
C {devices/lab_pin.sym} 80 140 0 0 {name=l1_16 lab=VRN}
C {devices/lab_pin.sym} 140 190 0 1 {name=l1_17 lab=VSS}
C {devices/iopin.sym} -780 220 0 1 {name=p1_0 lab=INN}
C {devices/iopin.sym} 800 520 0 0 {name=p1_1 lab=OUTN}
C {devices/iopin.sym} 800 420 0 0 {name=p1_2 lab=SUMN}
C {devices/lab_wire.sym} -240 580 0 0 {name=w1_0 lab=BFN}
C {devices/lab_wire.sym} -240 280 0 0 {name=w1_1 lab=BSN}
T {long channel,
1 kohm at ss_cold} -680 480 0 0 0.2 0.2 {}
T {well on input
lowers its threshold} -420 480 0 0 0.2 0.2 {}
T {long channel,
1 kohm at ss_cold} -680 180 0 0 0.2 0.2 {}
T {well on input
lowers its threshold} -420 180 0 0 0.2 0.2 {}
T {Cf 150 fF in two units
of the common-centroid array} 160 500 0 0 0.2 0.2 {}
T {Cs 0.5 % below Cf,
drawn as a shorter unit} 160 350 0 0 0.2 0.2 {}
T {feedback pole
above 1 GHz} 360 480 0 0 0.2 0.2 {}
T {well on output
lowers its threshold} 620 480 0 0 0.2 0.2 {}
T {VCMI low,
NMOS alone suffices} 620 330 0 0 0.2 0.2 {}
T {0.8 V passes through PMOS} -300 120 0 0 0.2 0.2 {}
T {0.4 V passes through NMOS} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M19 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 1 {name=M20 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 0 260 0 {}
N 480 0 540 0 {}
C {devices/lab_pin.sym} 160 0 0 0 {name=lz1 lab=SELZ}
C {devices/lab_pin.sym} 440 0 0 0 {name=lz2 lab=SELZB}
C {devices/lab_pin.sym} 260 0 0 1 {name=lz3 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=lz4 lab=VDD}
T {long channel
at mid-rail} 0 -20 0 0 0.2 0.2 {}
T {mid-rail
transmission gate} 600 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -760 -840 0 0 {name=pg0_0 lab=VRP}
C {devices/iopin.sym} -760 -810 0 0 {name=pg0_1 lab=VRN}
C {devices/iopin.sym} -760 -780 0 0 {name=pg0_2 lab=VCMI}
C {devices/iopin.sym} -760 -750 0 0 {name=pg0_3 lab=VDD}
C {devices/iopin.sym} -760 -720 0 0 {name=pg0_4 lab=VSS}
C {devices/iopin.sym} -600 -840 0 0 {name=pg1_0 lab=SELP}
C {devices/iopin.sym} -600 -810 0 0 {name=pg1_1 lab=SELPB}
C {devices/iopin.sym} -600 -780 0 0 {name=pg1_2 lab=SELN}
C {devices/iopin.sym} -600 -750 0 0 {name=pg1_3 lab=SELNB}
C {devices/iopin.sym} -600 -720 0 0 {name=pg1_4 lab=SELZ}
C {devices/iopin.sym} -600 -690 0 0 {name=pg1_5 lab=SELZB}
C {devices/iopin.sym} -440 -840 0 0 {name=pg2_0 lab=PHS}
C {devices/iopin.sym} -440 -810 0 0 {name=pg2_1 lab=PHSB}
C {devices/iopin.sym} -440 -780 0 0 {name=pg2_2 lab=PHSE}
C {devices/iopin.sym} -440 -750 0 0 {name=pg2_3 lab=PHSEB}
C {devices/iopin.sym} -440 -720 0 0 {name=pg2_4 lab=PHA}
C {devices/iopin.sym} -440 -690 0 0 {name=pg2_5 lab=PHAB}
