* ------------------------------------------------------------------------------
* wl_driver.sp   word-line decode gate and driver
* ------------------------------------------------------------------------------

.subckt wl_driver A0 A1 A2 A3 WL_EN WL VDD VSS
XDECODE  decoded A0 A1 A2 A3  VDD VSS sg13g2_nand4_1
XENABLE  wl_n    decoded_b WL_EN VDD VSS sg13g2_nand2_1
XDECODEB decoded_b decoded VDD VSS    sg13g2_inv_1
XMDP     WL wl_n VDD VDD sg13_lv_pmos w=4u l=0.13u  $ 64 access gates and 100 um of wire in 150 ps
XMDN     WL wl_n VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends wl_driver
