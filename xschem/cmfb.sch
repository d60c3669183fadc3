v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {equal to
sense cap} -1515 -215 0 0 0.2 0.2 {}
T {tiny cap,
low injection} -1245 -255 0 0 0.2 0.2 {}
T {tiny cap,
low injection} -705 -255 0 0 0.2 0.2 {}
T {60 fF sense cap
for a fast CM loop} -115 -115 0 0 0.2 0.2 {}
T {long channel
at mid-rail} -1555 -15 0 1 0.2 0.2 {}
T {mid-rail
transmission gate} -1125 -15 0 0 0.2 0.2 {}
T {long channel
at mid-rail} -895 -15 0 1 0.2 0.2 {}
T {mid-rail
transmission gate} -465 -15 0 0 0.2 0.2 {}
T {equal to
sense cap} 1515 -215 0 1 0.2 0.2 {}
T {tiny cap,
low injection} 1245 -255 0 1 0.2 0.2 {}
T {tiny cap,
low injection} 705 -255 0 1 0.2 0.2 {}
T {60 fF sense cap
for a fast CM loop} 115 -115 0 1 0.2 0.2 {}
T {long channel
at mid-rail} 1555 -15 0 0 0.2 0.2 {}
T {mid-rail
transmission gate} 1125 -15 0 1 0.2 0.2 {}
T {long channel
at mid-rail} 895 -15 0 0 0.2 0.2 {}
T {mid-rail
transmission gate} 465 -15 0 1 0.2 0.2 {}
N -1600 -300 -800 -300 {lab=CMTP}
N -1600 -300 -1600 -230 {lab=CMTP}
N -1340 -300 -1340 -270 {lab=CMTP}
N -800 -300 -800 -270 {lab=CMTP}
N -1380 -240 -1420 -240 {lab=PHA}
N -1340 -210 -1340 -180 {lab=VBN}
N -1340 -240 -1330 -240 {lab=VSS}
N -1330 -240 -1330 -180 {lab=VSS}
N -840 -240 -880 -240 {lab=PHS}
N -800 -240 -790 -240 {lab=VSS}
N -790 -240 -790 -190 {lab=VSS}
N -800 -210 -800 -160 {lab=CMC}
N -800 -160 0 -160 {lab=CMC}
N 0 -160 800 -160 {lab=CMC}
N 0 -160 0 -360 {lab=CMC}
N 0 -360 30 -360 {lab=CMC}
N -1600 -170 -1600 -100 {lab=CMBP}
N -1600 -100 -560 -100 {lab=CMBP}
N -1460 -100 -1460 -30 {lab=CMBP}
N -1220 -100 -1220 -30 {lab=CMBP}
N -800 -100 -800 -30 {lab=CMBP}
N -560 -100 -560 -30 {lab=CMBP}
N -1420 0 -1400 0 {lab=PHA}
N -1260 0 -1280 0 {lab=PHAB}
N -1460 0 -1470 0 {lab=VSS}
N -1470 0 -1470 110 {lab=VSS}
N -1220 0 -1210 0 {lab=VDD}
N -1210 0 -1210 -50 {lab=VDD}
N -1460 30 -1460 80 {lab=VCMO}
N -1220 30 -1220 80 {lab=VCMO}
N -1460 80 -1220 80 {lab=VCMO}
N -760 0 -740 0 {lab=PHS}
N -600 0 -620 0 {lab=PHSB}
N -800 0 -810 0 {lab=VSS}
N -810 0 -810 110 {lab=VSS}
N -560 0 -550 0 {lab=VDD}
N -550 0 -550 -50 {lab=VDD}
N -800 30 -800 80 {lab=OUTP}
N -560 30 -560 80 {lab=OUTP}
N -800 80 -560 80 {lab=OUTP}
N -680 80 -680 160 {lab=OUTP}
N -1700 160 -200 160 {lab=OUTP}
N -200 -160 -200 -130 {lab=CMC}
N -200 -70 -200 160 {lab=OUTP}
N 1600 -300 800 -300 {lab=CMTN}
N 1600 -300 1600 -230 {lab=CMTN}
N 1340 -300 1340 -270 {lab=CMTN}
N 800 -300 800 -270 {lab=CMTN}
N 1380 -240 1420 -240 {lab=PHA}
N 1340 -210 1340 -180 {lab=VBN}
N 1340 -240 1330 -240 {lab=VSS}
N 1330 -240 1330 -180 {lab=VSS}
N 840 -240 880 -240 {lab=PHS}
N 800 -240 790 -240 {lab=VSS}
N 790 -240 790 -190 {lab=VSS}
N 800 -210 800 -160 {lab=CMC}
N 1600 -170 1600 -100 {lab=CMBN}
N 1600 -100 560 -100 {lab=CMBN}
N 1460 -100 1460 -30 {lab=CMBN}
N 1220 -100 1220 -30 {lab=CMBN}
N 800 -100 800 -30 {lab=CMBN}
N 560 -100 560 -30 {lab=CMBN}
N 1420 0 1400 0 {lab=PHA}
N 1260 0 1280 0 {lab=PHAB}
N 1460 0 1470 0 {lab=VSS}
N 1470 0 1470 110 {lab=VSS}
N 1220 0 1210 0 {lab=VDD}
N 1210 0 1210 -50 {lab=VDD}
N 1460 30 1460 80 {lab=VCMO}
N 1220 30 1220 80 {lab=VCMO}
N 1460 80 1220 80 {lab=VCMO}
N 760 0 740 0 {lab=PHS}
N 600 0 620 0 {lab=PHSB}
N 800 0 810 0 {lab=VSS}
N 810 0 810 110 {lab=VSS}
N 560 0 550 0 {lab=VDD}
N 550 0 550 -50 {lab=VDD}
N 800 30 800 80 {lab=OUTN}
N 560 30 560 80 {lab=OUTN}
N 800 80 560 80 {lab=OUTN}
N 680 80 680 160 {lab=OUTN}
N 1700 160 200 160 {lab=OUTN}
N 200 -160 200 -130 {lab=CMC}
N 200 -70 200 160 {lab=OUTN}
C {devices/iopin.sym} -1900 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1900 -520 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1900 -480 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -1900 -440 0 0 {name=p4 lab=VCMO}
C {devices/ipin.sym} -1900 -400 0 0 {name=p5 lab=PHA}
C {devices/ipin.sym} -1900 -360 0 0 {name=p6 lab=PHAB}
C {devices/ipin.sym} -1900 -320 0 0 {name=p7 lab=PHS}
C {devices/ipin.sym} -1900 -280 0 0 {name=p8 lab=PHSB}
C {devices/ipin.sym} -1700 160 0 0 {name=p9 lab=OUTP}
C {devices/ipin.sym} 1700 160 0 1 {name=p10 lab=OUTN}
C {devices/opin.sym} 30 -360 0 0 {name=p11 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} -1600 -200 0 0 {name=C3 w=6.3u l=6.3u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 -240 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1420 -240 0 0 {name=l1 lab=PHA}
C {devices/lab_pin.sym} -1340 -180 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} -1330 -180 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -240 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -240 0 0 {name=l4 lab=PHS}
C {devices/lab_pin.sym} -790 -190 0 1 {name=l5 lab=VSS}
C {devices/lab_wire.sym} -1060 -300 0 0 {name=l6 lab=CMTP}
C {devices/lab_wire.sym} -1060 -100 0 0 {name=l7 lab=CMBP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 0 0 1 {name=M3 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 0 2 1 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1400 0 0 1 {name=l8 lab=PHA}
C {devices/lab_pin.sym} -1280 0 0 0 {name=l9 lab=PHAB}
C {devices/lab_pin.sym} -1470 110 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -1210 -50 0 1 {name=l11 lab=VDD}
C {devices/lab_wire.sym} -1320 80 0 0 {name=l12 lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 0 0 1 {name=M9 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 0 2 1 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -740 0 0 1 {name=l13 lab=PHS}
C {devices/lab_pin.sym} -620 0 0 0 {name=l14 lab=PHSB}
C {devices/lab_pin.sym} -810 110 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -550 -50 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C1 w=6.3u l=6.3u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 1 {name=C4 w=6.3u l=6.3u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -240 0 1 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l17 lab=PHA}
C {devices/lab_pin.sym} 1340 -180 0 1 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1330 -180 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -240 0 1 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l20 lab=PHS}
C {devices/lab_pin.sym} 790 -190 0 0 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 1140 -300 0 0 {name=l22 lab=CMTN}
C {devices/lab_wire.sym} 1140 -100 0 0 {name=l23 lab=CMBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M5 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 2 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l24 lab=PHA}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l25 lab=PHAB}
C {devices/lab_pin.sym} 1470 110 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1210 -50 0 0 {name=l27 lab=VDD}
C {devices/lab_wire.sym} 1380 80 0 0 {name=l28 lab=VCMO}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M11 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 2 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l29 lab=PHS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=PHSB}
C {devices/lab_pin.sym} 810 110 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 550 -50 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 1 {name=C2 w=6.3u l=6.3u m=1 model=cap_cmim spiceprefix=X}
