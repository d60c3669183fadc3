* kremono: the analog macro, seven stages and the extra comparator
.include amplifier.spice
.include mdac1.spice
.include mdac.spice
.include stage1.spice
.include stage.spice

.subckt kremono VINP VINN VRP VRN IBIAS CLK VDD VSS B1H B1L B2H B2L B3H B3L B4H B4L B5H B5L B6H B6L B7H B7L B8
xclk CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT1 LAT2 VDD VSS clkgen
xbias IBIAS VBN VBP VBCN VBCP VCMI VDD VSS bias
xref VRP VRN VCM VTP VTN VSS refgen
xdecap VDD VSS decap_vdd
xdecapr VRP VRN VSS decap_vr

* odd stages sample in PH1, even stages in PH2
xs1 VINP VINN O1P O1N B1H B1L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD VSS stage1
xs2 O1P O1N O2P O2N B2H B2L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD VSS stage
xs3 O2P O2N O3P O3N B3H B3L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD VSS stage
xs4 O3P O3N O4P O4N B4H B4L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD VSS stage
xs5 O4P O4N O5P O5N B5H B5L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD VSS stage
xs6 O5P O5N O6P O6N B6H B6L VRP VRN VCMI VCM VTP VTN PH2 PH2B PH2E PH2EB PH1 PH1B LAT2 VBN VBP VBCN VBCP VDD VSS stage
xs7 O6P O6N O7P O7N B7H B7L VRP VRN VCMI VCM VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B LAT1 VBN VBP VBCN VBCP VDD VSS stage

* extra comparator on the residue of stage 7, at the end of its amplification
xcomp8 O7P O7N VCM VCM LAT2 B8 B8N VDD VSS comparator

* Stage 7 drives the sampling network of a stage that has no amplifier (its Cf to VCM and its Cs
* bottom plates shorted while it would amplify), so its loop sees the load of the others.
xdummy O7P O7N VCM VCM DSP DSN VRP VRN VCMI VSS VDD VSS VDD PH1 PH1B PH2 PH2B PH2E PH2EB PH1 PH1B VDD VSS mdac_sc
xdummyc O7P O7N VTP VTN LAT2 DCP DCN VDD VSS comparator

* wiring of the extra and dummy comparators
xcw1 O7P VSS cparasitic C=10f
xcw2 O7N VSS cparasitic C=10f
xcw3 B8 VSS cparasitic C=5f
xcw4 B8N VSS cparasitic C=5f
.ends kremono
