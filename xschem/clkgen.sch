v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each latch clock follows its early phase through a poly resistor into the
gates of its drivers. The RC part of the delay tracks the passives rather
than the gates, which keeps the latch clock 0.1 to 0.2 ns behind the early
phase at every corner with eight comparators on the line.} 440 -980 0 0 0.25 0.25 {}
T {The lead is a difference between a long-channel delay (dlygate4sd3,
slow to move with process and supply but slower when hot) and a
short-channel one (fast to move with process and supply, flat in
temperature), so it holds from ff_cold to ss_hot.} -160 -720 0 0 0.25 0.25 {}
T {phase 1} -880 -360 0 0 0.4 0.4 {}
T {phase 2} -880 320 0 0 0.4 0.4 {}
T {sharpens the 0.5 ns
input edge} -800 40 0 0 0.2 0.2 {}
T {true clock for
phase 2 gate} -640 40 0 0 0.2 0.2 {}
T {drives the delay
chains and gates} -330 -60 0 0 0.2 0.2 {}
T {sets the PH1
to PH2 gap} -740 -200 0 0 0.2 0.2 {}
T {keeps the gap above
0.5 ns at ff_cold} -480 -200 0 0 0.2 0.2 {}
T {long channel
phase fall delay} -40 -65 0 0 0.2 0.2 {}
T {short channel
early phase delay} -40 -405 0 0 0.2 0.2 {}
T {rises with X1,
falls after S1} 280 -120 0 0 0.2 0.2 {}
T {rises with X1,
falls after A1} 280 -480 0 0 0.2 0.2 {}
T {predriver,
three-stage path} 670 -125 0 0 0.2 0.2 {}
T {1.5 pF load,
0.3 ns edge} 960 -93 0 0 0.2 0.2 {}
T {taper stage,
four-stage path} 490 -245 0 0 0.2 0.2 {}
T {predriver for
1.5 pF stage} 670 -245 0 0 0.2 0.2 {}
T {1.5 pF load,
0.3 ns edge} 960 -373 0 0 0.2 0.2 {}
T {predriver,
three-stage path} 670 -485 0 0 0.2 0.2 {}
T {0.5 pF load,
0.3 ns edge} 960 -453 0 0 0.2 0.2 {}
T {taper stage,
four-stage path} 490 -605 0 0 0.2 0.2 {}
T {predriver for
0.5 pF stage} 670 -605 0 0 0.2 0.2 {}
T {0.5 pF load,
0.3 ns edge} 960 -733 0 0 0.2 0.2 {}
T {with the driver gates
sets the latch delay} 1130 -835 0 0 0.2 0.2 {}
T {a quarter of the
eight-comparator load} 1375 -1000 0 0 0.2 0.2 {}
T {drives the delay
chains and gates} -330 34 0 0 0.2 0.2 {}
T {sets the PH2
to PH1 gap} -740 174 0 0 0.2 0.2 {}
T {keeps the gap above
0.5 ns at ff_cold} -480 174 0 0 0.2 0.2 {}
T {long channel
phase fall delay} -40 39 0 0 0.2 0.2 {}
T {short channel
early phase delay} -40 379 0 0 0.2 0.2 {}
T {rises with X2,
falls after S2} 280 94 0 0 0.2 0.2 {}
T {rises with X2,
falls after A2} 280 454 0 0 0.2 0.2 {}
T {predriver,
three-stage path} 670 99 0 0 0.2 0.2 {}
T {1.5 pF load,
0.3 ns edge} 960 67 0 0 0.2 0.2 {}
T {taper stage,
four-stage path} 490 219 0 0 0.2 0.2 {}
T {predriver for
1.5 pF stage} 670 219 0 0 0.2 0.2 {}
T {1.5 pF load,
0.3 ns edge} 960 347 0 0 0.2 0.2 {}
T {predriver,
three-stage path} 670 459 0 0 0.2 0.2 {}
T {0.5 pF load,
0.3 ns edge} 960 427 0 0 0.2 0.2 {}
T {taper stage,
four-stage path} 490 579 0 0 0.2 0.2 {}
T {predriver for
0.5 pF stage} 670 579 0 0 0.2 0.2 {}
T {0.5 pF load,
0.3 ns edge} 960 707 0 0 0.2 0.2 {}
T {with the driver gates
sets the latch delay} 1130 809 0 0 0.2 0.2 {}
T {a quarter of the
eight-comparator load} 1375 974 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 -224 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 -104 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 -584 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 -464 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 -724 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 336 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 216 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 696 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 576 0 0 0.2 0.2 {}
T {driver to macro edge} 1475 836 0 0 0.2 0.2 {}
N -880 0 -800 0 {lab=CLK}
N -720 0 -640 0 {lab=CKB}
N -680 0 -680 -120 {lab=CKB}
N -680 -120 -360 -120 {lab=CKB}
N -560 0 -520 0 {lab=CK}
N -520 0 -520 120 {lab=CK}
N -520 120 -360 120 {lab=CK}
N -400 -80 -360 -80 {lab=FB2}
N -780 -240 -740 -240 {lab=PH1}
N -660 -240 -540 -240 {lab=FB1D}
N -460 -240 -380 -240 {lab=FB1E}
N -300 -240 -260 -240 {lab=FB1}
N -240 -100 -140 -100 {lab=X1}
N -180 -100 -180 -540 {lab=X1}
N -180 -180 260 -180 {lab=X1}
N -180 -440 -140 -440 {lab=X1}
N -180 -540 260 -540 {lab=X1}
N -60 -100 60 -100 {lab=B1}
N 140 -100 200 -100 {lab=S1}
N 200 -100 200 -140 {lab=S1}
N 200 -140 260 -140 {lab=S1}
N -60 -440 60 -440 {lab=A1M}
N 140 -440 160 -440 {lab=A1N}
N 240 -440 240 -500 {lab=A1}
N 240 -500 260 -500 {lab=A1}
N 380 -160 660 -160 {lab=L1B}
N 440 -160 440 -280 {lab=L1B}
N 440 -280 480 -280 {lab=L1B}
N 560 -280 660 -280 {lab=L1}
N 740 -280 840 -280 {lab=L1D}
N 840 -280 840 -360 {lab=L1D}
N 920 -280 920 -360 {lab=PH1}
N 920 -280 1560 -280 {lab=PH1}
N 740 -160 840 -160 {lab=L1C}
N 840 -160 840 -80 {lab=L1C}
N 920 -160 920 -80 {lab=PH1B}
N 920 -160 1560 -160 {lab=PH1B}
N 380 -520 660 -520 {lab=E1B}
N 440 -520 440 -640 {lab=E1B}
N 440 -640 480 -640 {lab=E1B}
N 560 -640 660 -640 {lab=E1}
N 740 -640 840 -640 {lab=E1D}
N 840 -640 840 -720 {lab=E1D}
N 920 -640 920 -720 {lab=PH1E}
N 920 -640 1560 -640 {lab=PH1E}
N 740 -520 840 -520 {lab=E1C}
N 840 -520 840 -440 {lab=E1C}
N 920 -520 920 -440 {lab=PH1EB}
N 920 -520 1560 -520 {lab=PH1EB}
N 1120 -640 1120 -680 {lab=PH1E}
N 1120 -740 1120 -780 {lab=L1R}
N 1120 -780 1280 -780 {lab=L1R}
N 1280 -780 1280 -1020 {lab=L1R}
N 1360 -780 1360 -1020 {lab=LAT1}
N 1360 -780 1560 -780 {lab=LAT1}
N -400 80 -360 80 {lab=FB1}
N -780 240 -740 240 {lab=PH2}
N -660 240 -540 240 {lab=FB2D}
N -460 240 -380 240 {lab=FB2E}
N -300 240 -260 240 {lab=FB2}
N -240 100 -140 100 {lab=X2}
N -180 100 -180 540 {lab=X2}
N -180 180 260 180 {lab=X2}
N -180 440 -140 440 {lab=X2}
N -180 540 260 540 {lab=X2}
N -60 100 60 100 {lab=B2}
N 140 100 200 100 {lab=S2}
N 200 100 200 140 {lab=S2}
N 200 140 260 140 {lab=S2}
N -60 440 60 440 {lab=A2M}
N 140 440 160 440 {lab=A2N}
N 240 440 240 500 {lab=A2}
N 240 500 260 500 {lab=A2}
N 380 160 660 160 {lab=L2B}
N 440 160 440 280 {lab=L2B}
N 440 280 480 280 {lab=L2B}
N 560 280 660 280 {lab=L2}
N 740 280 840 280 {lab=L2D}
N 840 280 840 360 {lab=L2D}
N 920 280 920 360 {lab=PH2}
N 920 280 1560 280 {lab=PH2}
N 740 160 840 160 {lab=L2C}
N 840 160 840 80 {lab=L2C}
N 920 160 920 80 {lab=PH2B}
N 920 160 1560 160 {lab=PH2B}
N 380 520 660 520 {lab=E2B}
N 440 520 440 640 {lab=E2B}
N 440 640 480 640 {lab=E2B}
N 560 640 660 640 {lab=E2}
N 740 640 840 640 {lab=E2D}
N 840 640 840 720 {lab=E2D}
N 920 640 920 720 {lab=PH2E}
N 920 640 1560 640 {lab=PH2E}
N 740 520 840 520 {lab=E2C}
N 840 520 840 440 {lab=E2C}
N 920 520 920 440 {lab=PH2EB}
N 920 520 1560 520 {lab=PH2EB}
N 1120 640 1120 680 {lab=PH2E}
N 1120 740 1120 780 {lab=L2R}
N 1120 780 1280 780 {lab=L2R}
N 1280 780 1280 1020 {lab=L2R}
N 1360 780 1360 1020 {lab=LAT2}
N 1360 780 1560 780 {lab=LAT2}
C {devices/ipin.sym} -880 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 1560 -280 0 0 {name=p2 lab=PH1}
C {devices/opin.sym} 1560 -160 0 0 {name=p3 lab=PH1B}
C {devices/opin.sym} 1560 -640 0 0 {name=p4 lab=PH1E}
C {devices/opin.sym} 1560 -520 0 0 {name=p5 lab=PH1EB}
C {devices/opin.sym} 1560 280 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} 1560 160 0 0 {name=p7 lab=PH2B}
C {devices/opin.sym} 1560 640 0 0 {name=p8 lab=PH2E}
C {devices/opin.sym} 1560 520 0 0 {name=p9 lab=PH2EB}
C {devices/opin.sym} 1560 -780 0 0 {name=p10 lab=LAT1}
C {devices/opin.sym} 1560 780 0 0 {name=p11 lab=LAT2}
C {devices/iopin.sym} -880 560 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -880 600 0 1 {name=p13 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -760 0 0 0 {name=XINB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -600 0 0 0 {name=XINP VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} -600 -120 0 0 {name=l1 lab=CKB}
C {devices/lab_wire.sym} -440 120 0 0 {name=l2 lab=CK}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -300 -100 0 0 {name=X1EN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l101 lab=FB2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -700 -240 0 0 {name=X1FB VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -780 -240 0 0 {name=l102 lab=PH1}
C {devices/lab_wire.sym} -550 -240 0 0 {name=l103 lab=FB1D}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 -240 0 0 {name=X1FC VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} -390 -240 0 0 {name=l104 lab=FB1E}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -340 -240 0 0 {name=X1FD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -260 -240 0 1 {name=l105 lab=FB1}
C {devices/lab_wire.sym} -210 -100 0 0 {name=l106 lab=X1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -100 -100 0 0 {name=X1DE VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 50 -100 0 0 {name=l107 lab=B1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 -100 0 0 {name=X1DF VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 250 -140 0 0 {name=l108 lab=S1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -100 -440 0 0 {name=X1DA VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 50 -440 0 0 {name=l109 lab=A1M}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 -440 0 0 {name=X1DB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 -440 0 0 {name=X1DD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 150 -440 0 0 {name=l1dd lab=A1N}
C {devices/lab_wire.sym} 250 -500 0 0 {name=l110 lab=A1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 -160 0 0 {name=X1P0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 410 -160 0 0 {name=l111 lab=L1B}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 520 -280 0 0 {name=X1P1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 610 -280 0 0 {name=l112 lab=L1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 700 -280 0 0 {name=X1P2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 -280 0 0 {name=l113 lab=L1D}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -280 0 0 {name=X1P3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -360 0 0 {name=X1P4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -160 0 0 {name=X1B1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 -160 0 0 {name=l114 lab=L1C}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -160 0 0 {name=X1B2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -80 0 0 {name=X1B3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 -520 0 0 {name=X1E0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 410 -520 0 0 {name=l115 lab=E1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -640 0 0 {name=X1E1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 610 -640 0 0 {name=l116 lab=E1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -640 0 0 {name=X1E2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 -640 0 0 {name=l117 lab=E1D}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 -640 0 0 {name=X1E3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 -720 0 0 {name=X1E4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -520 0 0 {name=X1F1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 -520 0 0 {name=l118 lab=E1C}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 -520 0 0 {name=X1F2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 -440 0 0 {name=X1F3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 1120 -710 2 1 {name=R1L w=1u l=1u m=1 b=0 model=rppd spiceprefix=X body=VSS value=328}
C {devices/lab_wire.sym} 1200 -780 0 0 {name=l119 lab=L1R}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 -780 0 0 {name=X1LA VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 -860 0 0 {name=X1LB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 -940 0 0 {name=X1LC VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 -1020 0 0 {name=X1LD VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -300 100 2 1 {name=X2EN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -400 80 0 0 {name=l201 lab=FB1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -700 240 2 1 {name=X2FB VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -780 240 0 0 {name=l202 lab=PH2}
C {devices/lab_wire.sym} -550 240 0 0 {name=l203 lab=FB2D}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 240 2 1 {name=X2FC VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} -390 240 0 0 {name=l204 lab=FB2E}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -340 240 2 1 {name=X2FD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -260 240 0 1 {name=l205 lab=FB2}
C {devices/lab_wire.sym} -210 100 0 0 {name=l206 lab=X2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -100 100 2 1 {name=X2DE VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 50 100 0 0 {name=l207 lab=B2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 100 2 1 {name=X2DF VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 250 140 0 0 {name=l208 lab=S2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -100 440 2 1 {name=X2DA VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 50 440 0 0 {name=l209 lab=A2M}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 440 2 1 {name=X2DB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 440 2 1 {name=X2DD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 150 440 0 0 {name=l2dd lab=A2N}
C {devices/lab_wire.sym} 250 500 0 0 {name=l210 lab=A2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 320 160 2 1 {name=X2P0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 410 160 0 0 {name=l211 lab=L2B}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 520 280 2 1 {name=X2P1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 610 280 0 0 {name=l212 lab=L2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 700 280 2 1 {name=X2P2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 280 0 0 {name=l213 lab=L2D}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 280 2 1 {name=X2P3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 360 2 1 {name=X2P4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 160 2 1 {name=X2B1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 160 0 0 {name=l214 lab=L2C}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 160 2 1 {name=X2B2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 80 2 1 {name=X2B3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 520 2 1 {name=X2E0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 410 520 0 0 {name=l215 lab=E2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 640 2 1 {name=X2E1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 610 640 0 0 {name=l216 lab=E2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 640 2 1 {name=X2E2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 640 0 0 {name=l217 lab=E2D}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 640 2 1 {name=X2E3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 720 2 1 {name=X2E4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 520 2 1 {name=X2F1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 790 520 0 0 {name=l218 lab=E2C}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 880 520 2 1 {name=X2F2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 440 2 1 {name=X2F3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 1120 710 0 0 {name=R2L w=1u l=1u m=1 b=0 model=rppd spiceprefix=X body=VSS value=328}
C {devices/lab_wire.sym} 1200 780 0 0 {name=l219 lab=L2R}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 780 2 1 {name=X2LA VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 860 2 1 {name=X2LB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 940 2 1 {name=X2LC VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1320 1020 2 1 {name=X2LD VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1460 -250 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l301 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 -130 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 -610 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 -580 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 -490 0 0 {name=CW6 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 -460 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 -750 0 0 {name=CW9 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 -720 0 0 {name=l305 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 310 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 340 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 190 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 670 0 0 {name=CW7 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 550 0 0 {name=CW8 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l309 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 810 0 0 {name=CW10 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l310 lab=VSS}
