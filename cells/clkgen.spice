* clkgen: two-phase non-overlapping clock with early phases and latch clocks
.subckt clkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT1 LAT2 VDD VSS
* input buffer
XINB CKB CLK VDD VSS sg13g2_inv_2 $ sharpens the 0.5 ns input edge
XINP CK CKB VDD VSS sg13g2_inv_2 $ true clock for phase 2 gate

* non-overlap core
X1EN X1 CKB FB2 VDD VSS sg13g2_nor2_2 $ drives six delay and gate inputs
X2EN X2 CK FB1 VDD VSS sg13g2_nor2_2 $ drives six delay and gate inputs
X1FB FB1 PH1 VDD VSS sg13g2_dlygate4sd3_1 $ sets the PH1 to PH2 gap
X2FB FB2 PH2 VDD VSS sg13g2_dlygate4sd3_1 $ sets the PH2 to PH1 gap

* The lead and latch delays are differences between a long-channel delay
* (dlygate4sd3, slow to move with process and supply but slower when hot)
* and a short-channel one (fast to move with process and supply, flat in
* temperature), so each window holds from ff_cold to ss_hot. The margins
* are only about 15 ps, so retune them whenever a cell or a load changes.
* phase 1 fall delays
X1DA A1M X1 VDD VSS sg13g2_dlygate4sd1_1 $ short channel early phase delay
X1DB A1N A1M VDD VSS sg13g2_buf_1 $ short channel early phase delay
X1DC A1P A1N VDD VSS sg13g2_buf_1 $ short channel early phase delay
X1DD A1 A1P VDD VSS sg13g2_buf_1 $ short channel early phase delay
X1DE B1 X1 VDD VSS sg13g2_dlygate4sd3_1 $ long channel, shared by latch and phase
X1DF S1 B1 VDD VSS sg13g2_dlygate4sd3_1 $ long channel phase fall delay
X1DG B1M B1 VDD VSS sg13g2_dlygate4sd1_1 $ short channel latch clock trim
X1DH B1D B1M VDD VSS sg13g2_buf_1 $ short channel latch clock trim
X1DI B1N B1D VDD VSS sg13g2_inv_1 $ latch gate polarity
XCT1A A1 VSS cparasitic C=3f $ centres the lead window
XCT1B B1D VSS cparasitic C=8f $ centres the latch delay window

* phase 2 fall delays
X2DA A2M X2 VDD VSS sg13g2_dlygate4sd1_1 $ short channel early phase delay
X2DB A2N A2M VDD VSS sg13g2_buf_1 $ short channel early phase delay
X2DC A2P A2N VDD VSS sg13g2_buf_1 $ short channel early phase delay
X2DD A2 A2P VDD VSS sg13g2_buf_1 $ short channel early phase delay
X2DE B2 X2 VDD VSS sg13g2_dlygate4sd3_1 $ long channel, shared by latch and phase
X2DF S2 B2 VDD VSS sg13g2_dlygate4sd3_1 $ long channel phase fall delay
X2DG B2M B2 VDD VSS sg13g2_dlygate4sd1_1 $ short channel latch clock trim
X2DH B2D B2M VDD VSS sg13g2_buf_1 $ short channel latch clock trim
X2DI B2N B2D VDD VSS sg13g2_inv_1 $ latch gate polarity
XCT2A A2 VSS cparasitic C=3f $ centres the lead window
XCT2B B2D VSS cparasitic C=8f $ centres the latch delay window

* PH1 and PH1B
X1P0 L1B X1 S1 VDD VSS sg13g2_nor2_2 $ rises with X1, falls after S1
X1P1 L1 L1B VDD VSS sg13g2_inv_2 $ taper stage, four-stage path
X1P2 L1D L1 VDD VSS sg13g2_inv_8 $ predriver for 1.5 pF stage
X1P3 PH1 L1D VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X1P4 PH1 L1D VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X1B1 L1C L1B VDD VSS sg13g2_inv_4 $ predriver, three-stage path
X1B2 PH1B L1C VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X1B3 PH1B L1C VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge

* PH2 and PH2B
X2P0 L2B X2 S2 VDD VSS sg13g2_nor2_2 $ rises with X2, falls after S2
X2P1 L2 L2B VDD VSS sg13g2_inv_2 $ taper stage, four-stage path
X2P2 L2D L2 VDD VSS sg13g2_inv_8 $ predriver for 1.5 pF stage
X2P3 PH2 L2D VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X2P4 PH2 L2D VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X2B1 L2C L2B VDD VSS sg13g2_inv_4 $ predriver, three-stage path
X2B2 PH2B L2C VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge
X2B3 PH2B L2C VDD VSS sg13g2_inv_16 $ 1.5 pF load, 0.3 ns edge

* PH1E and PH1EB
X1E0 E1B X1 A1 VDD VSS sg13g2_nor2_1 $ rises with X1, falls after A1
X1E1 E1 E1B VDD VSS sg13g2_inv_1 $ taper stage, four-stage path
X1E2 E1D E1 VDD VSS sg13g2_inv_4 $ predriver for 0.5 pF stage
X1E3 PH1E E1D VDD VSS sg13g2_inv_8 $ 0.5 pF load, 0.3 ns edge
X1E4 PH1E E1D VDD VSS sg13g2_inv_4 $ 0.5 pF load, 0.3 ns edge
X1F1 E1C E1B VDD VSS sg13g2_inv_4 $ predriver, three-stage path
X1F2 PH1EB E1C VDD VSS sg13g2_inv_8 $ 0.5 pF load, 0.3 ns edge
X1F3 PH1EB E1C VDD VSS sg13g2_inv_4 $ 0.5 pF load, 0.3 ns edge

* PH2E and PH2EB
X2E0 E2B X2 A2 VDD VSS sg13g2_nor2_1 $ rises with X2, falls after A2
X2E1 E2 E2B VDD VSS sg13g2_inv_1 $ taper stage, four-stage path
X2E2 E2D E2 VDD VSS sg13g2_inv_4 $ predriver for 0.5 pF stage
X2E3 PH2E E2D VDD VSS sg13g2_inv_8 $ 0.5 pF load, 0.3 ns edge
X2E4 PH2E E2D VDD VSS sg13g2_inv_4 $ 0.5 pF load, 0.3 ns edge
X2F1 E2C E2B VDD VSS sg13g2_inv_4 $ predriver, three-stage path
X2F2 PH2EB E2C VDD VSS sg13g2_inv_8 $ 0.5 pF load, 0.3 ns edge
X2F3 PH2EB E2C VDD VSS sg13g2_inv_4 $ 0.5 pF load, 0.3 ns edge

* LAT1 set by B1, cleared when phase 2 ends
X1L0 Z1 CK L2B VDD VSS sg13g2_nand2_1 $ low from PH2 end to CLK fall
X1L1 LAT1B B1N Z1 VDD VSS sg13g2_nand2_2 $ drives the latch clock driver
X1L2 LAT1 LAT1B VDD VSS sg13g2_inv_8 $ 0.3 pF load, 0.3 ns edge

* LAT2 set by B2, cleared when phase 1 ends
X2L0 Z2 CKB L1B VDD VSS sg13g2_nand2_1 $ low from PH1 end to CLK rise
X2L1 LAT2B B2N Z2 VDD VSS sg13g2_nand2_2 $ drives the latch clock driver
X2L2 LAT2 LAT2B VDD VSS sg13g2_inv_8 $ 0.3 pF load, 0.3 ns edge

* output routing inside the generator
XCW1 PH1 VSS cparasitic C=20f $ driver to macro edge
XCW2 PH1B VSS cparasitic C=20f $ driver to macro edge
XCW3 PH2 VSS cparasitic C=20f $ driver to macro edge
XCW4 PH2B VSS cparasitic C=20f $ driver to macro edge
XCW5 PH1E VSS cparasitic C=10f $ driver to macro edge
XCW6 PH1EB VSS cparasitic C=10f $ driver to macro edge
XCW7 PH2E VSS cparasitic C=10f $ driver to macro edge
XCW8 PH2EB VSS cparasitic C=10f $ driver to macro edge
XCW9 LAT1 VSS cparasitic C=10f $ driver to macro edge
XCW10 LAT2 VSS cparasitic C=10f $ driver to macro edge
.ends clkgen
