* decap_vdd: supply decoupling
.subckt decap_vdd VDD VSS
XM1 VSS VDD VSS VSS sg13_lv_nmos w=10u l=4u ng=1 m=420 $ 205 pF at ss, 8x MIM density
.ends decap_vdd
