* dac_logic: DAC selection from the two stage comparators during amplification
.subckt dac_logic HP HN LP LN PHA SELP SELPB SELN SELNB SELZ SELZB VDD VSS
* upper code, Cs to VRP on the P side
XPN SELPB HP PHA VDD VSS sg13g2_nand2_2 $ comparator on the top device
XPI SELP SELPB VDD VSS sg13g2_inv_2 $ 20 fF switch load under 0.3 ns

* lower code, Cs to VRN on the P side
XNN SELNB LN PHA VDD VSS sg13g2_nand2_2 $ comparator on the top device
XNI SELN SELNB VDD VSS sg13g2_inv_2 $ 20 fF switch load under 0.3 ns

* mid code, Cs sides shorted
XZN ZB HN LP PHA VDD VSS sg13g2_nand3_1 $ comparators on the top devices
XZI SELZ ZB VDD VSS sg13g2_inv_2 $ 20 fF switch load under 0.3 ns
XZB SELZB SELZ VDD VSS sg13g2_inv_2 $ unloads the weak three-input stack

* local routing to the switches
XCW1 SELP VSS cparasitic C=5f $ short run to switch row
XCW2 SELPB VSS cparasitic C=5f $ short run to switch row
XCW3 SELN VSS cparasitic C=5f $ short run to switch row
XCW4 SELNB VSS cparasitic C=5f $ short run to switch row
XCW5 SELZ VSS cparasitic C=5f $ short run to switch row
XCW6 SELZB VSS cparasitic C=5f $ short run to switch row
.ends dac_logic
