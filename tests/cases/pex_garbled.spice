* three fingers of one device, the middle one drawn mirrored, an edge finger with a larger source
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1x l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=1x l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=3u as=5p ps=10u w=1x l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=1x l=0.13u pre_layout=0
X4 A VSS B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1x l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.2u pre_layout=0
X6 A B cap_cmim w=5u l=5u m=1
Cw0 A B 1.5e-15
.ends pair
