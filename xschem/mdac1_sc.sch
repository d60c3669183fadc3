v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.8 V passes
through PMOS} -605 -275 0 0 0.2 0.2 {}
T {0.4 V passes
through NMOS} -605 -155 0 0 0.2 0.2 {}
T {Cs 0.25 %
below Cf} -215 -385 0 0 0.2 0.2 {}
T {Cf 600 fF} 115 -390 0 0 0.2 0.2 {}
T {summing node route} 515 -305 0 0 0.2 0.2 {}
T {VCMI low, NMOS
alone suffices} 845 -355 0 0 0.2 0.2 {}
T {feedback pole
above 1 GHz} -95 -175 0 1 0.2 0.2 {}
T {well on output lowers
its threshold} 335 -175 0 0 0.2 0.2 {}
T {output route
to next stage} 580 -85 0 0 0.2 0.2 {}
T {long channel
at mid-rail} -535 -15 0 1 0.2 0.2 {}
T {mid-rail
transmission gate} -65 -15 0 0 0.2 0.2 {}
T {0.8 V passes
through PMOS} -605 251 0 0 0.2 0.2 {}
T {0.4 V passes
through NMOS} -605 131 0 0 0.2 0.2 {}
T {Cs 0.25 %
below Cf} -215 361 0 0 0.2 0.2 {}
T {Cf 600 fF} 115 378 0 0 0.2 0.2 {}
T {summing node route} 515 293 0 0 0.2 0.2 {}
T {VCMI low, NMOS
alone suffices} 845 331 0 0 0.2 0.2 {}
T {feedback pole
above 1 GHz} -95 151 0 1 0.2 0.2 {}
T {well on output lowers
its threshold} 335 151 0 0 0.2 0.2 {}
T {output route
to next stage} 580 61 0 0 0.2 0.2 {}
N -900 -200 -700 -200 {lab=SCSP}
N -700 -200 -300 -200 {lab=SCSP}
N -700 -230 -700 -170 {lab=SCSP}
N -700 -290 -700 -330 {lab=VRP}
N -740 -260 -780 -260 {lab=SELPB}
N -700 -260 -690 -260 {lab=VDD}
N -690 -260 -690 -320 {lab=VDD}
N -700 -110 -700 -80 {lab=VRN}
N -740 -140 -780 -140 {lab=SELN}
N -700 -140 -690 -140 {lab=VSS}
N -690 -140 -690 -80 {lab=VSS}
N -300 -420 900 -420 {lab=SUMP}
N -300 -420 -300 -390 {lab=SUMP}
N -300 -330 -300 -60 {lab=SCSP}
N -440 -60 -300 -60 {lab=SCSP}
N -300 -60 -160 -60 {lab=SCSP}
N -440 -60 -440 -30 {lab=SCSP}
N -160 -60 -160 -30 {lab=SCSP}
N -400 0 -380 0 {lab=SELZ}
N -200 0 -220 0 {lab=SELZB}
N -440 0 -450 0 {lab=VSS}
N -450 0 -450 90 {lab=VSS}
N -160 0 -150 0 {lab=VDD}
N -150 0 -150 -90 {lab=VDD}
N -440 30 -440 60 {lab=SCSN}
N -160 30 -160 60 {lab=SCSN}
N -440 60 -300 60 {lab=SCSN}
N -300 60 -160 60 {lab=SCSN}
N 100 -420 100 -390 {lab=SUMP}
N 100 -330 100 -220 {lab=SCFP}
N 100 -260 900 -260 {lab=SCFP}
N 0 -220 100 -220 {lab=SCFP}
N 100 -220 240 -220 {lab=SCFP}
N 0 -220 0 -190 {lab=SCFP}
N 240 -220 240 -190 {lab=SCFP}
N 40 -160 60 -160 {lab=PHA}
N 200 -160 180 -160 {lab=PHAB}
N 0 -160 -10 -160 {lab=VSS}
N -10 -160 -10 -80 {lab=VSS}
N 240 -160 250 -160 {lab=OUTP}
N 250 -160 250 -130 {lab=OUTP}
N 250 -130 240 -130 {lab=OUTP}
N 0 -130 0 -100 {lab=OUTP}
N 240 -130 240 -100 {lab=OUTP}
N 0 -100 900 -100 {lab=OUTP}
N 500 -40 500 -20 {lab=VSS}
N 500 -420 500 -370 {lab=SUMP}
N 500 -310 500 -290 {lab=VSS}
N 750 -420 750 -370 {lab=SUMP}
N 750 -310 750 -290 {lab=VCMI}
N 710 -340 670 -340 {lab=PHSE}
N 750 -340 760 -340 {lab=VSS}
N 760 -340 760 -290 {lab=VSS}
N -900 200 -700 200 {lab=SCSN}
N -700 200 -300 200 {lab=SCSN}
N -700 230 -700 170 {lab=SCSN}
N -700 290 -700 330 {lab=VRP}
N -740 260 -780 260 {lab=SELNB}
N -700 260 -690 260 {lab=VDD}
N -690 260 -690 320 {lab=VDD}
N -700 110 -700 80 {lab=VRN}
N -740 140 -780 140 {lab=SELP}
N -700 140 -690 140 {lab=VSS}
N -690 140 -690 80 {lab=VSS}
N -300 420 900 420 {lab=SUMN}
N -300 420 -300 390 {lab=SUMN}
N -300 330 -300 60 {lab=SCSN}
N 100 420 100 390 {lab=SUMN}
N 100 330 100 220 {lab=SCFN}
N 100 260 900 260 {lab=SCFN}
N 0 220 100 220 {lab=SCFN}
N 100 220 240 220 {lab=SCFN}
N 0 220 0 190 {lab=SCFN}
N 240 220 240 190 {lab=SCFN}
N 40 160 60 160 {lab=PHA}
N 200 160 180 160 {lab=PHAB}
N 0 160 -10 160 {lab=VSS}
N -10 160 -10 80 {lab=VSS}
N 240 160 250 160 {lab=OUTN}
N 250 160 250 130 {lab=OUTN}
N 250 130 240 130 {lab=OUTN}
N 0 130 0 100 {lab=OUTN}
N 240 130 240 100 {lab=OUTN}
N 0 100 900 100 {lab=OUTN}
N 500 40 500 20 {lab=VSS}
N 500 420 500 370 {lab=SUMN}
N 500 310 500 290 {lab=VSS}
N 750 420 750 370 {lab=SUMN}
N 750 310 750 290 {lab=VCMI}
N 710 340 670 340 {lab=PHSE}
N 750 340 760 340 {lab=VSS}
N 760 340 760 290 {lab=VSS}
C {devices/iopin.sym} -900 -200 0 1 {name=p1 lab=SCSP}
C {devices/iopin.sym} -900 200 0 1 {name=p2 lab=SCSN}
C {devices/iopin.sym} 900 -260 0 0 {name=p3 lab=SCFP}
C {devices/iopin.sym} 900 260 0 0 {name=p4 lab=SCFN}
C {devices/iopin.sym} 900 -100 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 900 100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 900 -420 0 0 {name=p7 lab=SUMP}
C {devices/iopin.sym} 900 420 0 0 {name=p8 lab=SUMN}
C {devices/ipin.sym} -1100 -280 0 0 {name=p9 lab=VRP}
C {devices/ipin.sym} -1100 -240 0 0 {name=p10 lab=VRN}
C {devices/ipin.sym} -1100 -200 0 0 {name=p11 lab=VCMI}
C {devices/ipin.sym} -1100 -160 0 0 {name=p12 lab=SELP}
C {devices/ipin.sym} -1100 -120 0 0 {name=p13 lab=SELPB}
C {devices/ipin.sym} -1100 -80 0 0 {name=p14 lab=SELN}
C {devices/ipin.sym} -1100 -40 0 0 {name=p15 lab=SELNB}
C {devices/ipin.sym} -1100 0 0 0 {name=p16 lab=SELZ}
C {devices/ipin.sym} -1100 40 0 0 {name=p17 lab=SELZB}
C {devices/ipin.sym} -1100 80 0 0 {name=p18 lab=PHSE}
C {devices/ipin.sym} -1100 120 0 0 {name=p19 lab=PHSEB}
C {devices/ipin.sym} -1100 160 0 0 {name=p20 lab=PHA}
C {devices/ipin.sym} -1100 200 0 0 {name=p21 lab=PHAB}
C {devices/iopin.sym} -1100 240 0 1 {name=p22 lab=VDD}
C {devices/iopin.sym} -1100 280 0 1 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -260 0 0 {name=M7 w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -700 -330 0 0 {name=l1 lab=VRP}
C {devices/lab_pin.sym} -780 -260 0 0 {name=l2 lab=SELPB}
C {devices/lab_pin.sym} -690 -320 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -140 0 0 {name=M8 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -700 -80 0 0 {name=l4 lab=VRN}
C {devices/lab_pin.sym} -780 -140 0 0 {name=l5 lab=SELN}
C {devices/lab_pin.sym} -690 -80 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 -360 0 0 {name=C2 w=20u l=19.95u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -360 0 1 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 1 {name=M11 w=32u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 0 2 1 {name=M12 w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 0 0 1 {name=l7 lab=SELZ}
C {devices/lab_pin.sym} -220 0 0 0 {name=l8 lab=SELZB}
C {devices/lab_pin.sym} -450 90 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -150 -90 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -160 0 1 {name=M3 w=24u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -160 2 1 {name=M4 w=24u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -160 0 1 {name=l11 lab=PHA}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l12 lab=PHAB}
C {devices/lab_pin.sym} -10 -80 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -70 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -340 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -340 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 750 -290 0 0 {name=l16 lab=VCMI}
C {devices/lab_pin.sym} 670 -340 0 0 {name=l17 lab=PHSE}
C {devices/lab_pin.sym} 760 -290 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 260 2 1 {name=M9 w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -700 330 0 0 {name=l18 lab=VRP}
C {devices/lab_pin.sym} -780 260 0 0 {name=l19 lab=SELNB}
C {devices/lab_pin.sym} -690 320 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 140 2 1 {name=M10 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -700 80 0 0 {name=l21 lab=VRN}
C {devices/lab_pin.sym} -780 140 0 0 {name=l22 lab=SELP}
C {devices/lab_pin.sym} -690 80 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 360 2 1 {name=C4 w=20u l=19.95u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 360 2 0 {name=C3 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 160 2 0 {name=M5 w=24u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=M6 w=24u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 160 0 1 {name=l24 lab=PHA}
C {devices/lab_pin.sym} 180 160 0 0 {name=l25 lab=PHAB}
C {devices/lab_pin.sym} -10 80 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 70 2 1 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 500 20 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 340 2 1 {name=CW2 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 500 290 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 340 2 1 {name=M2 w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 750 290 0 0 {name=l29 lab=VCMI}
C {devices/lab_pin.sym} 670 340 0 0 {name=l30 lab=PHSE}
C {devices/lab_pin.sym} 760 290 0 1 {name=l32 lab=VSS}
