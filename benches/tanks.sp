islqcam power-clock tanks from discharged, 300 low-energy cycles
* ------------------------------------------------------------------------------
* tanks.sp   tank settling under the real column load
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells/pc_driver.sp
.include cells/ecrl_buf.sp
.include cells/pcc_gate.sp

* supplies
VDDPC vddpc 0 {vddpc}
VDD   vdd   0 {vdd}

* mode and write enable
VFAST fast_src 0 0
RFAST fast_src fast 500
VWREN wr_en_src 0 0
RWREN wr_en_src wr_en 500

* one-hot step selects, one 32-cycle low-energy frame repeated
VPCS0 pcs_s0_src 0 pwl(0.00n {vdd} 0.10n {vdd} 0.15n 0 30.10n 0 30.15n {vdd} 40.00n {vdd}) r=0
RPCS0 pcs_s0_src pcs_s0 500
VPCS1 pcs_s1_src 0 pwl(0.00n 0 0.10n 0 0.15n {vdd} 2.60n {vdd} 2.65n 0 27.60n 0 27.65n {vdd} 30.10n {vdd} 30.15n 0 40.00n 0) r=0
RPCS1 pcs_s1_src pcs_s1 500
VPCS2 pcs_s2_src 0 pwl(0.00n 0 2.60n 0 2.65n {vdd} 5.10n {vdd} 5.15n 0 25.10n 0 25.15n {vdd} 27.60n {vdd} 27.65n 0 40.00n 0) r=0
RPCS2 pcs_s2_src pcs_s2 500
VPCS3 pcs_s3_src 0 pwl(0.00n 0 5.10n 0 5.15n {vdd} 7.60n {vdd} 7.65n 0 22.60n 0 22.65n {vdd} 25.10n {vdd} 25.15n 0 40.00n 0) r=0
RPCS3 pcs_s3_src pcs_s3 500
VPCS4 pcs_s4_src 0 pwl(0.00n 0 7.60n 0 7.65n {vdd} 22.60n {vdd} 22.65n 0 40.00n 0) r=0
RPCS4 pcs_s4_src pcs_s4 500
VPCC0 pcc_s0_src 0 pwl(0.00n {vdd} 2.60n {vdd} 2.65n 0 27.60n 0 27.65n {vdd} 40.00n {vdd}) r=0
RPCC0 pcc_s0_src pcc_s0 500
VPCC1 pcc_s1_src 0 pwl(0.00n 0 2.60n 0 2.65n {vdd} 5.10n {vdd} 5.15n 0 25.10n 0 25.15n {vdd} 27.60n {vdd} 27.65n 0 40.00n 0) r=0
RPCC1 pcc_s1_src pcc_s1 500
VPCC2 pcc_s2_src 0 pwl(0.00n 0 5.10n 0 5.15n {vdd} 7.60n {vdd} 7.65n 0 22.60n 0 22.65n {vdd} 25.10n {vdd} 25.15n 0 40.00n 0) r=0
RPCC2 pcc_s2_src pcc_s2 500
VPCC3 pcc_s3_src 0 pwl(0.00n 0 7.60n 0 7.65n {vdd} 10.10n {vdd} 10.15n 0 20.10n 0 20.15n {vdd} 22.60n {vdd} 22.65n 0 40.00n 0) r=0
RPCC3 pcc_s3_src pcc_s3 500
VPCC4 pcc_s4_src 0 pwl(0.00n 0 10.10n 0 10.15n {vdd} 20.10n {vdd} 20.15n 0 40.00n 0) r=0
RPCC4 pcc_s4_src pcc_s4 500

* power-clock driver
XPC pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc 0 pc_driver

* column load, 16 search-line pairs and 16 care columns
VKEY  key_src  0 {vdd}
RKEY  key_src  key  500
VKEYB keyb_src 0 0
RKEYB keyb_src keyb 500
XSL0  pcs key keyb sl0  slb0  0 ecrl_buf
XSL1  pcs key keyb sl1  slb1  0 ecrl_buf
XSL2  pcs key keyb sl2  slb2  0 ecrl_buf
XSL3  pcs key keyb sl3  slb3  0 ecrl_buf
XSL4  pcs key keyb sl4  slb4  0 ecrl_buf
XSL5  pcs key keyb sl5  slb5  0 ecrl_buf
XSL6  pcs key keyb sl6  slb6  0 ecrl_buf
XSL7  pcs key keyb sl7  slb7  0 ecrl_buf
XSL8  pcs keyb key sl8  slb8  0 ecrl_buf
XSL9  pcs keyb key sl9  slb9  0 ecrl_buf
XSL10 pcs keyb key sl10 slb10 0 ecrl_buf
XSL11 pcs keyb key sl11 slb11 0 ecrl_buf
XSL12 pcs keyb key sl12 slb12 0 ecrl_buf
XSL13 pcs keyb key sl13 slb13 0 ecrl_buf
XSL14 pcs keyb key sl14 slb14 0 ecrl_buf
XSL15 pcs keyb key sl15 slb15 0 ecrl_buf
CSL0 sl0 0 20f
CSLB0 slb0 0 20f
CSL1 sl1 0 20f
CSLB1 slb1 0 20f
CSL2 sl2 0 20f
CSLB2 slb2 0 20f
CSL3 sl3 0 20f
CSLB3 slb3 0 20f
CSL4 sl4 0 20f
CSLB4 slb4 0 20f
CSL5 sl5 0 20f
CSLB5 slb5 0 20f
CSL6 sl6 0 20f
CSLB6 slb6 0 20f
CSL7 sl7 0 20f
CSLB7 slb7 0 20f
CSL8 sl8 0 20f
CSLB8 slb8 0 20f
CSL9 sl9 0 20f
CSLB9 slb9 0 20f
CSL10 sl10 0 20f
CSLB10 slb10 0 20f
CSL11 sl11 0 20f
CSLB11 slb11 0 20f
CSL12 sl12 0 20f
CSLB12 slb12 0 20f
CSL13 sl13 0 20f
CSLB13 slb13 0 20f
CSL14 sl14 0 20f
CSLB14 slb14 0 20f
CSL15 sl15 0 20f
CSLB15 slb15 0 20f
XPCC0 pcc key keyb pccj0 pccjb0 0 pcc_gate
CPCC0 pccj0 0 45f
CPCCB0 pccjb0 0 8f
XPCC1 pcc key keyb pccj1 pccjb1 0 pcc_gate
CPCC1 pccj1 0 45f
CPCCB1 pccjb1 0 8f
XPCC2 pcc key keyb pccj2 pccjb2 0 pcc_gate
CPCC2 pccj2 0 45f
CPCCB2 pccjb2 0 8f
XPCC3 pcc key keyb pccj3 pccjb3 0 pcc_gate
CPCC3 pccj3 0 45f
CPCCB3 pccjb3 0 8f
XPCC4 pcc key keyb pccj4 pccjb4 0 pcc_gate
CPCC4 pccj4 0 45f
CPCCB4 pccjb4 0 8f
XPCC5 pcc key keyb pccj5 pccjb5 0 pcc_gate
CPCC5 pccj5 0 45f
CPCCB5 pccjb5 0 8f
XPCC6 pcc key keyb pccj6 pccjb6 0 pcc_gate
CPCC6 pccj6 0 45f
CPCCB6 pccjb6 0 8f
XPCC7 pcc key keyb pccj7 pccjb7 0 pcc_gate
CPCC7 pccj7 0 45f
CPCCB7 pccjb7 0 8f
XPCC8 pcc key keyb pccj8 pccjb8 0 pcc_gate
CPCC8 pccj8 0 45f
CPCCB8 pccjb8 0 8f
XPCC9 pcc key keyb pccj9 pccjb9 0 pcc_gate
CPCC9 pccj9 0 45f
CPCCB9 pccjb9 0 8f
XPCC10 pcc key keyb pccj10 pccjb10 0 pcc_gate
CPCC10 pccj10 0 45f
CPCCB10 pccjb10 0 8f
XPCC11 pcc key keyb pccj11 pccjb11 0 pcc_gate
CPCC11 pccj11 0 45f
CPCCB11 pccjb11 0 8f
XPCC12 pcc key keyb pccj12 pccjb12 0 pcc_gate
CPCC12 pccj12 0 45f
CPCCB12 pccjb12 0 8f
XPCC13 pcc key keyb pccj13 pccjb13 0 pcc_gate
CPCC13 pccj13 0 45f
CPCCB13 pccjb13 0 8f
XPCC14 pcc key keyb pccj14 pccjb14 0 pcc_gate
CPCC14 pccj14 0 45f
CPCCB14 pccjb14 0 8f
XPCC15 pcc key keyb pccj15 pccjb15 0 pcc_gate
CPCC15 pccj15 0 45f
CPCCB15 pccjb15 0 8f

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(pcs) v(pcc) i(vddpc)
tran 250p 12000n
wrdata tanks.txt v(t1) v(t2) v(t3) i(vddpc)
echo "tanks_stop_ns = 12000"
.endc
.end
