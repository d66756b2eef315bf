islqcam power-clock tanks from discharged, 150 low-energy frames, 8 fast frames and 6 one-step frames
* ------------------------------------------------------------------------------
* tanks.sp   tank settling and power-clock energy
* ------------------------------------------------------------------------------

* Written by scripts/make_tanks_bench.py from islqcam/frames.py. Edit those,
* not this file.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells/step_switch.sp
.include cells/pc_driver.sp
.include cells/ecrl_buf.sp
.include cells/pcc_gate.sp

* supplies
VDDPC vddpc 0 {vddpc}
VDDG  vddg  0 {vddpc}
VDD   vdd   0 {vdd}

* mode and write enable
VFAST fast_src 0 pwl(0.00n 0 6000.10n 0 6000.15n {vdd})
RFAST fast_src fast 500
VWREN wr_en_src 0 0
RWREN wr_en_src wr_en 500

* one-hot step selects
* The low-energy frame repeats from the first ramp. A series source adds the
* turn, fast and one-step frames less the repeated frame from the end of the
* last low-energy frame. Every select starts low, so that no boosted gate
* floats in the operating point. The one-step frames take each output from
* VSS straight to VDDPC and back, as a CMOS driver would, to measure the
* ladder's saving on the same loads.
VPCS_S0 pcs_s0_frame 0 pwl(0.00n 0 0.05n {vdd} 1.35n {vdd} 1.40n 0 26.35n 0 26.40n {vdd} 40.05n {vdd}) r=0.05n
VFASTPCS_S0 pcs_s0_src pcs_s0_frame pwl(0.00n 0 6008.85n 0 6008.90n {vdd} 6011.35n {vdd} 6011.40n 0 6018.85n 0 6018.90n {vdd} 6021.35n {vdd} 6021.40n 0 6026.35n 0 6026.40n {-vdd} 6028.85n {-vdd} 6028.90n 0 6031.35n 0 6031.40n {-vdd} 6038.85n {-vdd} 6038.90n 0 6048.85n 0 6048.90n {vdd} 6051.35n {vdd} 6051.40n 0 6058.85n 0 6058.90n {vdd} 6061.35n {vdd} 6061.40n 0 6066.35n 0 6066.40n {-vdd} 6068.85n {-vdd} 6068.90n 0 6071.35n 0 6071.40n {-vdd} 6078.85n {-vdd} 6078.90n 0 6081.35n 0 6081.40n {vdd} 6082.60n {vdd} 6082.65n 0 6087.60n 0 6087.65n {vdd} 6092.60n {vdd} 6092.65n 0 6097.60n 0 6097.65n {vdd} 6102.60n {vdd} 6102.65n 0 6106.35n 0 6106.40n {-vdd} 6107.60n {-vdd} 6107.65n 0 6112.60n 0 6112.65n {-vdd} 6117.60n {-vdd} 6117.65n 0 6121.35n 0 6121.40n {vdd} 6122.60n {vdd} 6122.65n 0 6127.60n 0 6127.65n {vdd} 6132.60n {vdd} 6132.65n 0 6137.60n 0 6137.65n {vdd})
RPCS_S0 pcs_s0_src pcs_s0 500
VPCS_S1 pcs_s1_frame 0 pwl(0.00n 0 0.05n 0 1.35n 0 1.40n {vdd} 3.85n {vdd} 3.90n 0 23.85n 0 23.90n {vdd} 26.35n {vdd} 26.40n 0 40.05n 0) r=0.05n
VFASTPCS_S1 pcs_s1_src pcs_s1_frame pwl(0.00n 0 6001.35n 0 6001.40n {-vdd} 6003.85n {-vdd} 6003.90n 0 6023.85n 0 6023.90n {-vdd} 6026.35n {-vdd} 6026.40n 0 6041.35n 0 6041.40n {-vdd} 6043.85n {-vdd} 6043.90n 0 6063.85n 0 6063.90n {-vdd} 6066.35n {-vdd} 6066.40n 0 6081.35n 0 6081.40n {-vdd} 6083.85n {-vdd} 6083.90n 0 6103.85n 0 6103.90n {-vdd} 6106.35n {-vdd} 6106.40n 0 6121.35n 0 6121.40n {-vdd} 6123.85n {-vdd} 6123.90n 0)
RPCS_S1 pcs_s1_src pcs_s1 500
VPCS_S2 pcs_s2_frame 0 pwl(0.00n 0 0.05n 0 3.85n 0 3.90n {vdd} 6.35n {vdd} 6.40n 0 21.35n 0 21.40n {vdd} 23.85n {vdd} 23.90n 0 40.05n 0) r=0.05n
VFASTPCS_S2 pcs_s2_src pcs_s2_frame pwl(0.00n 0 6001.35n 0 6001.40n {vdd} 6002.60n {vdd} 6002.65n 0 6003.85n 0 6003.90n {-vdd} 6006.35n {-vdd} 6006.40n 0 6007.60n 0 6007.65n {vdd} 6008.85n {vdd} 6008.90n 0 6011.35n 0 6011.40n {vdd} 6012.60n {vdd} 6012.65n 0 6017.60n 0 6017.65n {vdd} 6018.85n {vdd} 6018.90n 0 6022.60n 0 6022.65n {-vdd} 6023.85n {-vdd} 6023.90n 0 6027.60n 0 6027.65n {vdd} 6028.85n {vdd} 6028.90n 0 6031.35n 0 6031.40n {vdd} 6032.60n {vdd} 6032.65n 0 6037.60n 0 6037.65n {vdd} 6038.85n {vdd} 6038.90n 0 6041.35n 0 6041.40n {vdd} 6042.60n {vdd} 6042.65n 0 6043.85n 0 6043.90n {-vdd} 6046.35n {-vdd} 6046.40n 0 6047.60n 0 6047.65n {vdd} 6048.85n {vdd} 6048.90n 0 6051.35n 0 6051.40n {vdd} 6052.60n {vdd} 6052.65n 0 6057.60n 0 6057.65n {vdd} 6058.85n {vdd} 6058.90n 0 6062.60n 0 6062.65n {-vdd} 6063.85n {-vdd} 6063.90n 0 6067.60n 0 6067.65n {vdd} 6068.85n {vdd} 6068.90n 0 6071.35n 0 6071.40n {vdd} 6072.60n {vdd} 6072.65n 0 6077.60n 0 6077.65n {vdd} 6078.85n {vdd} 6078.90n 0 6083.85n 0 6083.90n {-vdd} 6086.35n {-vdd} 6086.40n 0 6101.35n 0 6101.40n {-vdd} 6103.85n {-vdd} 6103.90n 0 6123.85n 0 6123.90n {-vdd} 6126.35n {-vdd} 6126.40n 0)
RPCS_S2 pcs_s2_src pcs_s2 500
VPCS_S3 pcs_s3_frame 0 pwl(0.00n 0 0.05n 0 6.35n 0 6.40n {vdd} 8.85n {vdd} 8.90n 0 18.85n 0 18.90n {vdd} 21.35n {vdd} 21.40n 0 40.05n 0) r=0.05n
VFASTPCS_S3 pcs_s3_src pcs_s3_frame pwl(0.00n 0 6006.35n 0 6006.40n {-vdd} 6008.85n {-vdd} 6008.90n 0 6018.85n 0 6018.90n {-vdd} 6021.35n {-vdd} 6021.40n 0 6046.35n 0 6046.40n {-vdd} 6048.85n {-vdd} 6048.90n 0 6058.85n 0 6058.90n {-vdd} 6061.35n {-vdd} 6061.40n 0 6086.35n 0 6086.40n {-vdd} 6088.85n {-vdd} 6088.90n 0 6098.85n 0 6098.90n {-vdd} 6101.35n {-vdd} 6101.40n 0 6126.35n 0 6126.40n {-vdd} 6128.85n {-vdd} 6128.90n 0 6138.85n 0 6138.90n {-vdd})
RPCS_S3 pcs_s3_src pcs_s3 500
VPCS_S4 pcs_s4_frame 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 18.85n {vdd} 18.90n 0 40.05n 0) r=0.05n
VFASTPCS_S4 pcs_s4_src pcs_s4_frame pwl(0.00n 0 6002.60n 0 6002.65n {vdd} 6007.60n {vdd} 6007.65n 0 6008.85n 0 6008.90n {-vdd} 6012.60n {-vdd} 6012.65n 0 6017.60n 0 6017.65n {-vdd} 6018.85n {-vdd} 6018.90n 0 6022.60n 0 6022.65n {vdd} 6027.60n {vdd} 6027.65n 0 6032.60n 0 6032.65n {vdd} 6037.60n {vdd} 6037.65n 0 6042.60n 0 6042.65n {vdd} 6047.60n {vdd} 6047.65n 0 6048.85n 0 6048.90n {-vdd} 6052.60n {-vdd} 6052.65n 0 6057.60n 0 6057.65n {-vdd} 6058.85n {-vdd} 6058.90n 0 6062.60n 0 6062.65n {vdd} 6067.60n {vdd} 6067.65n 0 6072.60n 0 6072.65n {vdd} 6077.60n {vdd} 6077.65n 0 6082.60n 0 6082.65n {vdd} 6087.60n {vdd} 6087.65n 0 6088.85n 0 6088.90n {-vdd} 6092.60n {-vdd} 6092.65n 0 6097.60n 0 6097.65n {-vdd} 6098.85n {-vdd} 6098.90n 0 6102.60n 0 6102.65n {vdd} 6107.60n {vdd} 6107.65n 0 6112.60n 0 6112.65n {vdd} 6117.60n {vdd} 6117.65n 0 6122.60n 0 6122.65n {vdd} 6127.60n {vdd} 6127.65n 0 6128.85n 0 6128.90n {-vdd} 6132.60n {-vdd} 6132.65n 0 6137.60n 0 6137.65n {-vdd} 6138.85n {-vdd} 6138.90n 0)
RPCS_S4 pcs_s4_src pcs_s4 500
VPCC_S0 pcc_s0_frame 0 pwl(0.00n 0 0.05n {vdd} 6.35n {vdd} 6.40n 0 23.85n 0 23.90n {vdd} 40.05n {vdd}) r=0.05n
VFASTPCC_S0 pcc_s0_src pcc_s0_frame pwl(0.00n 0 6002.60n 0 6002.65n {-vdd} 6006.35n {-vdd} 6006.40n 0 6007.60n 0 6007.65n {vdd} 6012.60n {vdd} 6012.65n 0 6017.60n 0 6017.65n {vdd} 6022.60n {vdd} 6022.65n 0 6023.85n 0 6023.90n {-vdd} 6027.60n {-vdd} 6027.65n 0 6032.60n 0 6032.65n {-vdd} 6037.60n {-vdd} 6037.65n 0 6042.60n 0 6042.65n {-vdd} 6046.35n {-vdd} 6046.40n 0 6047.60n 0 6047.65n {vdd} 6052.60n {vdd} 6052.65n 0 6057.60n 0 6057.65n {vdd} 6062.60n {vdd} 6062.65n 0 6063.85n 0 6063.90n {-vdd} 6067.60n {-vdd} 6067.65n 0 6072.60n 0 6072.65n {-vdd} 6077.60n {-vdd} 6077.65n 0 6083.85n 0 6083.90n {-vdd} 6086.35n {-vdd} 6086.40n {vdd} 6093.85n {vdd} 6093.90n 0 6096.35n 0 6096.40n {vdd} 6103.85n {vdd} 6103.90n {-vdd} 6106.35n {-vdd} 6106.40n 0 6113.85n 0 6113.90n {-vdd} 6116.35n {-vdd} 6116.40n 0 6123.85n 0 6123.90n {-vdd} 6126.35n {-vdd} 6126.40n {vdd} 6133.85n {vdd} 6133.90n 0 6136.35n 0 6136.40n {vdd})
RPCC_S0 pcc_s0_src pcc_s0 500
VPCC_S1 pcc_s1_frame 0 pwl(0.00n 0 0.05n 0 6.35n 0 6.40n {vdd} 8.85n {vdd} 8.90n 0 21.35n 0 21.40n {vdd} 23.85n {vdd} 23.90n 0 40.05n 0) r=0.05n
VFASTPCC_S1 pcc_s1_src pcc_s1_frame pwl(0.00n 0 6006.35n 0 6006.40n {-vdd} 6008.85n {-vdd} 6008.90n 0 6021.35n 0 6021.40n {-vdd} 6023.85n {-vdd} 6023.90n 0 6046.35n 0 6046.40n {-vdd} 6048.85n {-vdd} 6048.90n 0 6061.35n 0 6061.40n {-vdd} 6063.85n {-vdd} 6063.90n 0 6086.35n 0 6086.40n {-vdd} 6088.85n {-vdd} 6088.90n 0 6101.35n 0 6101.40n {-vdd} 6103.85n {-vdd} 6103.90n 0 6126.35n 0 6126.40n {-vdd} 6128.85n {-vdd} 6128.90n 0)
RPCC_S1 pcc_s1_src pcc_s1 500
VPCC_S2 pcc_s2_frame 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 11.35n {vdd} 11.40n 0 18.85n 0 18.90n {vdd} 21.35n {vdd} 21.40n 0 40.05n 0) r=0.05n
VFASTPCC_S2 pcc_s2_src pcc_s2_frame pwl(0.00n 0 6002.60n 0 6002.65n {vdd} 6003.85n {vdd} 6003.90n 0 6006.35n 0 6006.40n {vdd} 6007.60n {vdd} 6007.65n 0 6008.85n 0 6008.90n {-vdd} 6011.35n {-vdd} 6011.40n 0 6012.60n 0 6012.65n {vdd} 6013.85n {vdd} 6013.90n 0 6016.35n 0 6016.40n {vdd} 6017.60n {vdd} 6017.65n 0 6018.85n 0 6018.90n {-vdd} 6021.35n {-vdd} 6021.40n 0 6022.60n 0 6022.65n {vdd} 6023.85n {vdd} 6023.90n 0 6026.35n 0 6026.40n {vdd} 6027.60n {vdd} 6027.65n 0 6032.60n 0 6032.65n {vdd} 6033.85n {vdd} 6033.90n 0 6036.35n 0 6036.40n {vdd} 6037.60n {vdd} 6037.65n 0 6042.60n 0 6042.65n {vdd} 6043.85n {vdd} 6043.90n 0 6046.35n 0 6046.40n {vdd} 6047.60n {vdd} 6047.65n 0 6048.85n 0 6048.90n {-vdd} 6051.35n {-vdd} 6051.40n 0 6052.60n 0 6052.65n {vdd} 6053.85n {vdd} 6053.90n 0 6056.35n 0 6056.40n {vdd} 6057.60n {vdd} 6057.65n 0 6058.85n 0 6058.90n {-vdd} 6061.35n {-vdd} 6061.40n 0 6062.60n 0 6062.65n {vdd} 6063.85n {vdd} 6063.90n 0 6066.35n 0 6066.40n {vdd} 6067.60n {vdd} 6067.65n 0 6072.60n 0 6072.65n {vdd} 6073.85n {vdd} 6073.90n 0 6076.35n 0 6076.40n {vdd} 6077.60n {vdd} 6077.65n 0 6088.85n 0 6088.90n {-vdd} 6091.35n {-vdd} 6091.40n 0 6098.85n 0 6098.90n {-vdd} 6101.35n {-vdd} 6101.40n 0 6128.85n 0 6128.90n {-vdd} 6131.35n {-vdd} 6131.40n 0 6138.85n 0 6138.90n {-vdd})
RPCC_S2 pcc_s2_src pcc_s2 500
VPCC_S3 pcc_s3_frame 0 pwl(0.00n 0 0.05n 0 11.35n 0 11.40n {vdd} 13.85n {vdd} 13.90n 0 16.35n 0 16.40n {vdd} 18.85n {vdd} 18.90n 0 40.05n 0) r=0.05n
VFASTPCC_S3 pcc_s3_src pcc_s3_frame pwl(0.00n 0 6011.35n 0 6011.40n {-vdd} 6013.85n {-vdd} 6013.90n 0 6016.35n 0 6016.40n {-vdd} 6018.85n {-vdd} 6018.90n 0 6051.35n 0 6051.40n {-vdd} 6053.85n {-vdd} 6053.90n 0 6056.35n 0 6056.40n {-vdd} 6058.85n {-vdd} 6058.90n 0 6091.35n 0 6091.40n {-vdd} 6093.85n {-vdd} 6093.90n 0 6096.35n 0 6096.40n {-vdd} 6098.85n {-vdd} 6098.90n 0 6131.35n 0 6131.40n {-vdd} 6133.85n {-vdd} 6133.90n 0 6136.35n 0 6136.40n {-vdd} 6138.85n {-vdd} 6138.90n 0)
RPCC_S3 pcc_s3_src pcc_s3 500
VPCC_S4 pcc_s4_frame 0 pwl(0.00n 0 0.05n 0 13.85n 0 13.90n {vdd} 16.35n {vdd} 16.40n 0 40.05n 0) r=0.05n
VFASTPCC_S4 pcc_s4_src pcc_s4_frame pwl(0.00n 0 6003.85n 0 6003.90n {vdd} 6006.35n {vdd} 6006.40n 0 6023.85n 0 6023.90n {vdd} 6026.35n {vdd} 6026.40n 0 6033.85n 0 6033.90n {vdd} 6036.35n {vdd} 6036.40n 0 6043.85n 0 6043.90n {vdd} 6046.35n {vdd} 6046.40n 0 6063.85n 0 6063.90n {vdd} 6066.35n {vdd} 6066.40n 0 6073.85n 0 6073.90n {vdd} 6076.35n {vdd} 6076.40n 0 6083.85n 0 6083.90n {vdd} 6086.35n {vdd} 6086.40n 0 6103.85n 0 6103.90n {vdd} 6106.35n {vdd} 6106.40n 0 6113.85n 0 6113.90n {vdd} 6116.35n {vdd} 6116.40n 0 6123.85n 0 6123.90n {vdd} 6126.35n {vdd} 6126.40n 0)
RPCC_S4 pcc_s4_src pcc_s4 500

* power-clock driver
XPC pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver
CPCW pcw 0 1664f  $ 32 data and care lines, one rail each

* Tanks start discharged. The operating point holds them at VSS.
.ic v(t1)=0 v(t2)=0 v(t3)=0

* column load, 16 search-line pairs and 16 care columns
VKEY  key_src  0 {vdd}
RKEY  key_src  key  500
VKEYB keyb_src 0 0
RKEYB keyb_src keyb 500
XSL0  pcs key  keyb sl0 slb0 0 ecrl_buf
XSL1  pcs key  keyb sl1 slb1 0 ecrl_buf
XSL2  pcs key  keyb sl2 slb2 0 ecrl_buf
XSL3  pcs key  keyb sl3 slb3 0 ecrl_buf
XSL4  pcs key  keyb sl4 slb4 0 ecrl_buf
XSL5  pcs key  keyb sl5 slb5 0 ecrl_buf
XSL6  pcs key  keyb sl6 slb6 0 ecrl_buf
XSL7  pcs key  keyb sl7 slb7 0 ecrl_buf
XSL8  pcs keyb key  sl8 slb8 0 ecrl_buf
XSL9  pcs keyb key  sl9 slb9 0 ecrl_buf
XSL10 pcs keyb key  sl10 slb10 0 ecrl_buf
XSL11 pcs keyb key  sl11 slb11 0 ecrl_buf
XSL12 pcs keyb key  sl12 slb12 0 ecrl_buf
XSL13 pcs keyb key  sl13 slb13 0 ecrl_buf
XSL14 pcs keyb key  sl14 slb14 0 ecrl_buf
XSL15 pcs keyb key  sl15 slb15 0 ecrl_buf
CSL0 sl0 0 66f
CSLB0 slb0 0 66f
CSL1 sl1 0 66f
CSLB1 slb1 0 66f
CSL2 sl2 0 66f
CSLB2 slb2 0 66f
CSL3 sl3 0 66f
CSLB3 slb3 0 66f
CSL4 sl4 0 66f
CSLB4 slb4 0 66f
CSL5 sl5 0 66f
CSLB5 slb5 0 66f
CSL6 sl6 0 66f
CSLB6 slb6 0 66f
CSL7 sl7 0 66f
CSLB7 slb7 0 66f
CSL8 sl8 0 66f
CSLB8 slb8 0 66f
CSL9 sl9 0 66f
CSLB9 slb9 0 66f
CSL10 sl10 0 66f
CSLB10 slb10 0 66f
CSL11 sl11 0 66f
CSLB11 slb11 0 66f
CSL12 sl12 0 66f
CSLB12 slb12 0 66f
CSL13 sl13 0 66f
CSLB13 slb13 0 66f
CSL14 sl14 0 66f
CSLB14 slb14 0 66f
CSL15 sl15 0 66f
CSLB15 slb15 0 66f
XPCC0 pcc key keyb pccj0 pccjb0 0 pcc_gate
CPCC0 pccj0 0 137f
CPCCB0 pccjb0 0 52f
XPCC1 pcc key keyb pccj1 pccjb1 0 pcc_gate
CPCC1 pccj1 0 137f
CPCCB1 pccjb1 0 52f
XPCC2 pcc key keyb pccj2 pccjb2 0 pcc_gate
CPCC2 pccj2 0 137f
CPCCB2 pccjb2 0 52f
XPCC3 pcc key keyb pccj3 pccjb3 0 pcc_gate
CPCC3 pccj3 0 137f
CPCCB3 pccjb3 0 52f
XPCC4 pcc key keyb pccj4 pccjb4 0 pcc_gate
CPCC4 pccj4 0 137f
CPCCB4 pccjb4 0 52f
XPCC5 pcc key keyb pccj5 pccjb5 0 pcc_gate
CPCC5 pccj5 0 137f
CPCCB5 pccjb5 0 52f
XPCC6 pcc key keyb pccj6 pccjb6 0 pcc_gate
CPCC6 pccj6 0 137f
CPCCB6 pccjb6 0 52f
XPCC7 pcc key keyb pccj7 pccjb7 0 pcc_gate
CPCC7 pccj7 0 137f
CPCCB7 pccjb7 0 52f
XPCC8 pcc key keyb pccj8 pccjb8 0 pcc_gate
CPCC8 pccj8 0 137f
CPCCB8 pccjb8 0 52f
XPCC9 pcc key keyb pccj9 pccjb9 0 pcc_gate
CPCC9 pccj9 0 137f
CPCCB9 pccjb9 0 52f
XPCC10 pcc key keyb pccj10 pccjb10 0 pcc_gate
CPCC10 pccj10 0 137f
CPCCB10 pccjb10 0 52f
XPCC11 pcc key keyb pccj11 pccjb11 0 pcc_gate
CPCC11 pccj11 0 137f
CPCCB11 pccjb11 0 52f
XPCC12 pcc key keyb pccj12 pccjb12 0 pcc_gate
CPCC12 pccj12 0 137f
CPCCB12 pccjb12 0 52f
XPCC13 pcc key keyb pccj13 pccjb13 0 pcc_gate
CPCC13 pccj13 0 137f
CPCCB13 pccjb13 0 52f
XPCC14 pcc key keyb pccj14 pccjb14 0 pcc_gate
CPCC14 pccj14 0 137f
CPCCB14 pccjb14 0 52f
XPCC15 pcc key keyb pccj15 pccjb15 0 pcc_gate
CPCC15 pccj15 0 137f
CPCCB15 pccjb15 0 52f

.control
set num_threads=1

* The tank figures need millivolt accuracy only, so this bench runs at a
* relative tolerance of 1e-3, which halves its time.
option reltol=1e-3

save v(t1) v(t2) v(t3) v(pcs) v(pcc) v(vddpc) i(vddpc) i(vddg) v(xpc.xpcssmall1.gate_n) v(xpc.xpcssmall2.gate_n) v(xpc.xpccsmall1.gate_n) v(xpc.xpccsmall2.gate_n)
tran 250p 6141.35n
wrdata tanks.txt v(t1) v(t2) v(t3) i(vddpc) i(vddg)

* Largest voltage across any pair of terminals of a pc_driver device. Every
* node other than a boosted gate_n stays between VSS and VDDPC, so a pair
* exceeds VDDPC only through gate_n: against VSS (the NMOS bulks) when high,
* against VDDG when it dips below VSS at turn-off.
* The one-step frames are not a mode of the product, so max_device_v leaves
* them out and they get a figure of their own.
let rail = vecmax(v(vddpc))
let max_device_v_le = rail
let max_device_v_fast = rail
let max_device_v_one_step = rail
foreach switch xpcssmall1 xpcssmall2 xpccsmall1 xpccsmall2
  meas tran le_high_$switch max v(xpc.{$switch}.gate_n) from=0 to=6000.00n > /dev/null
  meas tran le_low_$switch min v(xpc.{$switch}.gate_n) from=0 to=6000.00n > /dev/null
  meas tran fast_high_$switch max v(xpc.{$switch}.gate_n) from=6000.00n to=6081.25n > /dev/null
  meas tran fast_low_$switch min v(xpc.{$switch}.gate_n) from=6000.00n to=6081.25n > /dev/null
  meas tran one_step_high_$switch max v(xpc.{$switch}.gate_n) from=6081.25n to=6141.35n > /dev/null
  meas tran one_step_low_$switch min v(xpc.{$switch}.gate_n) from=6081.25n to=6141.35n > /dev/null
  let pair = (le_high_$switch + rail - le_low_$switch + abs(le_high_$switch - rail + le_low_$switch)) / 2
  let max_device_v_le = (max_device_v_le + pair + abs(max_device_v_le - pair)) / 2
  let pair = (fast_high_$switch + rail - fast_low_$switch + abs(fast_high_$switch - rail + fast_low_$switch)) / 2
  let max_device_v_fast = (max_device_v_fast + pair + abs(max_device_v_fast - pair)) / 2
  let pair = (one_step_high_$switch + rail - one_step_low_$switch + abs(one_step_high_$switch - rail + one_step_low_$switch)) / 2
  let max_device_v_one_step = (max_device_v_one_step + pair + abs(max_device_v_one_step - pair)) / 2
end
let max_device_v = (max_device_v_le + max_device_v_fast + abs(max_device_v_le - max_device_v_fast)) / 2
echo "max_device_v_le = $&max_device_v_le"
echo "max_device_v_fast = $&max_device_v_fast"
echo "max_device_v_one_step = $&max_device_v_one_step"
echo "max_device_v = $&max_device_v"
.endc
.end
