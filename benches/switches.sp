islqcam power-clock step switches, on-resistance, dead time and step settling
* ------------------------------------------------------------------------------
* switches.sp   step switch resistance, dead time and settling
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

* Tap voltages are the tanks' own step voltages from the tanks bench at
* slow_cold, as fractions of VDDPC.
.param tap1 = {0.548*vddpc}
.param tap2 = {0.642*vddpc}
.param tap3 = {0.814*vddpc}
.param probe = 10m

* ------------------------------------------------------------------------------
* On-resistance at each tap
* ------------------------------------------------------------------------------

* Each set closes its switches one at a time from 1 ns, as in a rising
* ladder, with each output held 10 mV from the tap by a probe source. Each
* switch is read at the end of its own step, 2 cycles for the low-energy
* set and one for the fast set, so that the bootstrap has built up and
* drooped as it does in use.
VEN en_src 0 {vdd}
REN en_src en 500
VTAP1 tap1 0 {tap1}
VTAP2 tap2 0 {tap2}
VTAP3 tap3 0 {tap3}
VRS_SMALL_S0 rs_small_s0_src 0 pwl(0.00n 0 1.00n 0 1.05n {vdd} 3.50n {vdd} 3.55n 0)
RRS_SMALL_S0 rs_small_s0_src rs_small_s0 500
VRS_SMALL_S1 rs_small_s1_src 0 pwl(0.00n 0 3.50n 0 3.55n {vdd} 6.00n {vdd} 6.05n 0)
RRS_SMALL_S1 rs_small_s1_src rs_small_s1 500
VRS_SMALL_S2 rs_small_s2_src 0 pwl(0.00n 0 6.00n 0 6.05n {vdd} 8.50n {vdd} 8.55n 0)
RRS_SMALL_S2 rs_small_s2_src rs_small_s2 500
VRS_SMALL_S3 rs_small_s3_src 0 pwl(0.00n 0 8.50n 0 8.55n {vdd} 11.00n {vdd} 11.05n 0)
RRS_SMALL_S3 rs_small_s3_src rs_small_s3 500
VRS_SMALL_S4 rs_small_s4_src 0 pwl(0.00n 0 11.00n 0 11.05n {vdd} 13.50n {vdd} 13.55n 0)
RRS_SMALL_S4 rs_small_s4_src rs_small_s4 500
XR_SMALL rs_small_s0 rs_small_s1 rs_small_s2 rs_small_s3 rs_small_s4 rs_small_s0 rs_small_s1 rs_small_s2 rs_small_s3 rs_small_s4
+ 0 0 r_small_pcs r_small_pcc 0 tap1 tap2 tap3 vddpc vddg 0 pc_driver
VP_SMALL_PCS r_small_pcs 0 pwl(0 {probe} 1.00n {probe} 1.05n {probe} 3.50n {probe} 3.55n {tap1+probe} 6.00n {tap1+probe} 6.05n {tap2+probe} 8.50n {tap2+probe} 8.55n {tap3+probe} 11.00n {tap3+probe} 11.05n {vddpc-probe})
VP_SMALL_PCC r_small_pcc 0 pwl(0 {probe} 1.00n {probe} 1.05n {probe} 3.50n {probe} 3.55n {tap1+probe} 6.00n {tap1+probe} 6.05n {tap2+probe} 8.50n {tap2+probe} 8.55n {tap3+probe} 11.00n {tap3+probe} 11.05n {vddpc-probe})
VRS_FAST_S0 rs_fast_s0_src 0 pwl(0.00n 0 1.00n 0 1.05n {vdd} 2.25n {vdd} 2.30n 0)
RRS_FAST_S0 rs_fast_s0_src rs_fast_s0 500
VRS_FAST_S2 rs_fast_s2_src 0 pwl(0.00n 0 2.25n 0 2.30n {vdd} 3.50n {vdd} 3.55n 0)
RRS_FAST_S2 rs_fast_s2_src rs_fast_s2 500
VRS_FAST_S4 rs_fast_s4_src 0 pwl(0.00n 0 3.50n 0 3.55n {vdd} 4.75n {vdd} 4.80n 0)
RRS_FAST_S4 rs_fast_s4_src rs_fast_s4 500
XR_FAST rs_fast_s0 0 rs_fast_s2 0 rs_fast_s4 rs_fast_s0 0 rs_fast_s2 0 rs_fast_s4
+ en 0 r_fast_pcs r_fast_pcc 0 tap1 tap2 tap3 vddpc vddg 0 pc_driver
VP_FAST_PCS r_fast_pcs 0 pwl(0 {probe} 1.00n {probe} 1.05n {probe} 2.25n {probe} 2.30n {tap2+probe} 3.50n {tap2+probe} 3.55n {vddpc-probe})
VP_FAST_PCC r_fast_pcc 0 pwl(0 {probe} 1.00n {probe} 1.05n {probe} 2.25n {probe} 2.30n {tap2+probe} 3.50n {tap2+probe} 3.55n {vddpc-probe})

* ------------------------------------------------------------------------------
* Driver with its load, one low-energy frame and one fast frame
* ------------------------------------------------------------------------------

* mode and write enable
VFAST fast_src 0 pwl(0.00n 0 40.10n 0 40.15n {vdd})
RFAST fast_src fast 500
VWREN wr_en_src 0 0
RWREN wr_en_src wr_en 500

* one-hot step selects
* Every select starts low, so that no boosted gate floats in the operating point.
VPCS_S0 pcs_s0_src 0 pwl(0.00n 0 0.05n {vdd} 1.35n {vdd} 1.40n 0 26.35n 0 26.40n {vdd} 41.35n {vdd} 41.40n 0 48.85n 0 48.90n {vdd})
RPCS_S0 pcs_s0_src pcs_s0 500
VPCS_S1 pcs_s1_src 0 pwl(0.00n 0 0.05n 0 1.35n 0 1.40n {vdd} 3.85n {vdd} 3.90n 0 23.85n 0 23.90n {vdd} 26.35n {vdd} 26.40n 0)
RPCS_S1 pcs_s1_src pcs_s1 500
VPCS_S2 pcs_s2_src 0 pwl(0.00n 0 0.05n 0 3.85n 0 3.90n {vdd} 6.35n {vdd} 6.40n 0 21.35n 0 21.40n {vdd} 23.85n {vdd} 23.90n 0 41.35n 0 41.40n {vdd} 42.60n {vdd} 42.65n 0 47.60n 0 47.65n {vdd} 48.85n {vdd} 48.90n 0)
RPCS_S2 pcs_s2_src pcs_s2 500
VPCS_S3 pcs_s3_src 0 pwl(0.00n 0 0.05n 0 6.35n 0 6.40n {vdd} 8.85n {vdd} 8.90n 0 18.85n 0 18.90n {vdd} 21.35n {vdd} 21.40n 0)
RPCS_S3 pcs_s3_src pcs_s3 500
VPCS_S4 pcs_s4_src 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 18.85n {vdd} 18.90n 0 42.60n 0 42.65n {vdd} 47.60n {vdd} 47.65n 0)
RPCS_S4 pcs_s4_src pcs_s4 500
VPCC_S0 pcc_s0_src 0 pwl(0.00n 0 0.05n {vdd} 6.35n {vdd} 6.40n 0 23.85n 0 23.90n {vdd} 42.60n {vdd} 42.65n 0 47.60n 0 47.65n {vdd})
RPCC_S0 pcc_s0_src pcc_s0 500
VPCC_S1 pcc_s1_src 0 pwl(0.00n 0 0.05n 0 6.35n 0 6.40n {vdd} 8.85n {vdd} 8.90n 0 21.35n 0 21.40n {vdd} 23.85n {vdd} 23.90n 0)
RPCC_S1 pcc_s1_src pcc_s1 500
VPCC_S2 pcc_s2_src 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 11.35n {vdd} 11.40n 0 18.85n 0 18.90n {vdd} 21.35n {vdd} 21.40n 0 42.60n 0 42.65n {vdd} 43.85n {vdd} 43.90n 0 46.35n 0 46.40n {vdd} 47.60n {vdd} 47.65n 0)
RPCC_S2 pcc_s2_src pcc_s2 500
VPCC_S3 pcc_s3_src 0 pwl(0.00n 0 0.05n 0 11.35n 0 11.40n {vdd} 13.85n {vdd} 13.90n 0 16.35n 0 16.40n {vdd} 18.85n {vdd} 18.90n 0)
RPCC_S3 pcc_s3_src pcc_s3 500
VPCC_S4 pcc_s4_src 0 pwl(0.00n 0 0.05n 0 13.85n 0 13.90n {vdd} 16.35n {vdd} 16.40n 0 43.85n 0 43.90n {vdd} 46.35n {vdd} 46.40n 0)
RPCC_S4 pcc_s4_src pcc_s4 500

* power-clock driver, tanks preset at the tap voltages
XPC pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver
CPCW pcw 0 1664f  $ 32 data and care lines, one rail each
.ic v(t1)={tap1} v(t2)={tap2} v(t3)={tap3}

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

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

save v(vddpc) v(pcs) v(pcc) v(t1) v(t2) v(t3) i(vp_fast_pcc) i(vp_fast_pcs) i(vp_small_pcc) i(vp_small_pcs)
+ v(xpc.pcc_fast0_n) v(xpc.pcc_fast2_n) v(xpc.pcc_fast2_p) v(xpc.pcc_fast4_p)
+ v(xpc.pcc_small0_n) v(xpc.pcc_small3_p) v(xpc.pcc_small4_p) v(xpc.pcs_fast0_n)
+ v(xpc.pcs_fast2_n) v(xpc.pcs_fast2_p) v(xpc.pcs_fast4_p) v(xpc.pcs_small0_n)
+ v(xpc.pcs_small3_p) v(xpc.pcs_small4_p) v(xpc.xpccsmall1.gate_n) v(xpc.xpccsmall2.gate_n)
+ v(xpc.xpcssmall1.gate_n) v(xpc.xpcssmall2.gate_n)
tran 10p 52.35n

* on-resistance at the end of each step
let probe = 10m
meas tran i_pcs_small0 find i(vp_small_pcs) at=3.48n > /dev/null
let r_pcs_small0 = probe / abs(i_pcs_small0)
echo "r_pcs_small0 = $&r_pcs_small0"
meas tran i_pcc_small0 find i(vp_small_pcc) at=3.48n > /dev/null
let r_pcc_small0 = probe / abs(i_pcc_small0)
echo "r_pcc_small0 = $&r_pcc_small0"
meas tran i_pcs_small1 find i(vp_small_pcs) at=5.98n > /dev/null
let r_pcs_small1 = probe / abs(i_pcs_small1)
echo "r_pcs_small1 = $&r_pcs_small1"
meas tran i_pcc_small1 find i(vp_small_pcc) at=5.98n > /dev/null
let r_pcc_small1 = probe / abs(i_pcc_small1)
echo "r_pcc_small1 = $&r_pcc_small1"
meas tran i_pcs_small2 find i(vp_small_pcs) at=8.48n > /dev/null
let r_pcs_small2 = probe / abs(i_pcs_small2)
echo "r_pcs_small2 = $&r_pcs_small2"
meas tran i_pcc_small2 find i(vp_small_pcc) at=8.48n > /dev/null
let r_pcc_small2 = probe / abs(i_pcc_small2)
echo "r_pcc_small2 = $&r_pcc_small2"
meas tran i_pcs_small3 find i(vp_small_pcs) at=10.98n > /dev/null
let r_pcs_small3 = probe / abs(i_pcs_small3)
echo "r_pcs_small3 = $&r_pcs_small3"
meas tran i_pcc_small3 find i(vp_small_pcc) at=10.98n > /dev/null
let r_pcc_small3 = probe / abs(i_pcc_small3)
echo "r_pcc_small3 = $&r_pcc_small3"
meas tran i_pcs_small4 find i(vp_small_pcs) at=13.48n > /dev/null
let r_pcs_small4 = probe / abs(i_pcs_small4)
echo "r_pcs_small4 = $&r_pcs_small4"
meas tran i_pcc_small4 find i(vp_small_pcc) at=13.48n > /dev/null
let r_pcc_small4 = probe / abs(i_pcc_small4)
echo "r_pcc_small4 = $&r_pcc_small4"
meas tran i_pcs_fast0 find i(vp_fast_pcs) at=2.23n > /dev/null
let r_pcs_fast0 = probe / abs(i_pcs_fast0)
echo "r_pcs_fast0 = $&r_pcs_fast0"
meas tran i_pcc_fast0 find i(vp_fast_pcc) at=2.23n > /dev/null
let r_pcc_fast0 = probe / abs(i_pcc_fast0)
echo "r_pcc_fast0 = $&r_pcc_fast0"
meas tran i_pcs_fast2 find i(vp_fast_pcs) at=3.48n > /dev/null
let r_pcs_fast2 = probe / abs(i_pcs_fast2)
echo "r_pcs_fast2 = $&r_pcs_fast2"
meas tran i_pcc_fast2 find i(vp_fast_pcc) at=3.48n > /dev/null
let r_pcc_fast2 = probe / abs(i_pcc_fast2)
echo "r_pcc_fast2 = $&r_pcc_fast2"
meas tran i_pcs_fast4 find i(vp_fast_pcs) at=4.73n > /dev/null
let r_pcs_fast4 = probe / abs(i_pcs_fast4)
echo "r_pcs_fast4 = $&r_pcs_fast4"
meas tran i_pcc_fast4 find i(vp_fast_pcc) at=4.73n > /dev/null
let r_pcc_fast4 = probe / abs(i_pcc_fast4)
echo "r_pcc_fast4 = $&r_pcc_fast4"

* Break-before-make, from the last device to stop conducting to the first to
* start. A device conducts while its gate is more than 0.3 V beyond its
* source, the lower of its two ends for an NMOS and the higher for a PMOS.
let dead_small = vector(16)
* pcs_small_1
let drive_pcs_small_1_off0 = v(xpc.pcs_small0_n) - (v(pcs) + 0 - abs(v(pcs) - 0)) / 2
meas tran pcs_small_1_off0 when drive_pcs_small_1_off0=0.3 fall=1 from=1.35n to=2.30n > /dev/null
let drive_pcs_small_1_on0 = v(xpc.xpcssmall1.gate_n) - (v(pcs) + v(t1) - abs(v(pcs) - v(t1))) / 2
meas tran pcs_small_1_on0 when drive_pcs_small_1_on0=0.3 rise=1 from=1.35n to=2.30n > /dev/null
let dead_small[0] = pcs_small_1_on0 - pcs_small_1_off0
* pcs_small_3
let drive_pcs_small_3_off0 = v(xpc.xpcssmall1.gate_n) - (v(pcs) + v(t1) - abs(v(pcs) - v(t1))) / 2
meas tran pcs_small_3_off0 when drive_pcs_small_3_off0=0.3 fall=1 from=3.85n to=4.80n > /dev/null
let drive_pcs_small_3_on0 = v(xpc.xpcssmall2.gate_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_small_3_on0 when drive_pcs_small_3_on0=0.3 rise=1 from=3.85n to=4.80n > /dev/null
let dead_small[1] = pcs_small_3_on0 - pcs_small_3_off0
* pcs_small_5
let drive_pcs_small_5_off0 = v(xpc.xpcssmall2.gate_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_small_5_off0 when drive_pcs_small_5_off0=0.3 fall=1 from=6.35n to=7.30n > /dev/null
let drive_pcs_small_5_on0 = (v(pcs) + v(t3) + abs(v(pcs) - v(t3))) / 2 - v(xpc.pcs_small3_p)
meas tran pcs_small_5_on0 when drive_pcs_small_5_on0=0.3 rise=1 from=6.35n to=7.30n > /dev/null
let dead_small[2] = pcs_small_5_on0 - pcs_small_5_off0
* pcs_small_7
let drive_pcs_small_7_off0 = (v(pcs) + v(t3) + abs(v(pcs) - v(t3))) / 2 - v(xpc.pcs_small3_p)
meas tran pcs_small_7_off0 when drive_pcs_small_7_off0=0.3 fall=1 from=8.85n to=9.80n > /dev/null
let drive_pcs_small_7_on0 = (v(pcs) + v(vddpc) + abs(v(pcs) - v(vddpc))) / 2 - v(xpc.pcs_small4_p)
meas tran pcs_small_7_on0 when drive_pcs_small_7_on0=0.3 rise=1 from=8.85n to=9.80n > /dev/null
let dead_small[3] = pcs_small_7_on0 - pcs_small_7_off0
* pcs_small_15
let drive_pcs_small_15_off0 = (v(pcs) + v(vddpc) + abs(v(pcs) - v(vddpc))) / 2 - v(xpc.pcs_small4_p)
meas tran pcs_small_15_off0 when drive_pcs_small_15_off0=0.3 fall=1 from=18.85n to=19.80n > /dev/null
let drive_pcs_small_15_on0 = (v(pcs) + v(t3) + abs(v(pcs) - v(t3))) / 2 - v(xpc.pcs_small3_p)
meas tran pcs_small_15_on0 when drive_pcs_small_15_on0=0.3 rise=1 from=18.85n to=19.80n > /dev/null
let dead_small[4] = pcs_small_15_on0 - pcs_small_15_off0
* pcs_small_17
let drive_pcs_small_17_off0 = (v(pcs) + v(t3) + abs(v(pcs) - v(t3))) / 2 - v(xpc.pcs_small3_p)
meas tran pcs_small_17_off0 when drive_pcs_small_17_off0=0.3 fall=1 from=21.35n to=22.30n > /dev/null
let drive_pcs_small_17_on0 = v(xpc.xpcssmall2.gate_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_small_17_on0 when drive_pcs_small_17_on0=0.3 rise=1 from=21.35n to=22.30n > /dev/null
let dead_small[5] = pcs_small_17_on0 - pcs_small_17_off0
* pcs_small_19
let drive_pcs_small_19_off0 = v(xpc.xpcssmall2.gate_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_small_19_off0 when drive_pcs_small_19_off0=0.3 fall=1 from=23.85n to=24.80n > /dev/null
let drive_pcs_small_19_on0 = v(xpc.xpcssmall1.gate_n) - (v(pcs) + v(t1) - abs(v(pcs) - v(t1))) / 2
meas tran pcs_small_19_on0 when drive_pcs_small_19_on0=0.3 rise=1 from=23.85n to=24.80n > /dev/null
let dead_small[6] = pcs_small_19_on0 - pcs_small_19_off0
* pcs_small_21
let drive_pcs_small_21_off0 = v(xpc.xpcssmall1.gate_n) - (v(pcs) + v(t1) - abs(v(pcs) - v(t1))) / 2
meas tran pcs_small_21_off0 when drive_pcs_small_21_off0=0.3 fall=1 from=26.35n to=27.30n > /dev/null
let drive_pcs_small_21_on0 = v(xpc.pcs_small0_n) - (v(pcs) + 0 - abs(v(pcs) - 0)) / 2
meas tran pcs_small_21_on0 when drive_pcs_small_21_on0=0.3 rise=1 from=26.35n to=27.30n > /dev/null
let dead_small[7] = pcs_small_21_on0 - pcs_small_21_off0
* pcc_small_5
let drive_pcc_small_5_off0 = v(xpc.pcc_small0_n) - (v(pcc) + 0 - abs(v(pcc) - 0)) / 2
meas tran pcc_small_5_off0 when drive_pcc_small_5_off0=0.3 fall=1 from=6.35n to=7.30n > /dev/null
let drive_pcc_small_5_on0 = v(xpc.xpccsmall1.gate_n) - (v(pcc) + v(t1) - abs(v(pcc) - v(t1))) / 2
meas tran pcc_small_5_on0 when drive_pcc_small_5_on0=0.3 rise=1 from=6.35n to=7.30n > /dev/null
let dead_small[8] = pcc_small_5_on0 - pcc_small_5_off0
* pcc_small_7
let drive_pcc_small_7_off0 = v(xpc.xpccsmall1.gate_n) - (v(pcc) + v(t1) - abs(v(pcc) - v(t1))) / 2
meas tran pcc_small_7_off0 when drive_pcc_small_7_off0=0.3 fall=1 from=8.85n to=9.80n > /dev/null
let drive_pcc_small_7_on0 = v(xpc.xpccsmall2.gate_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_small_7_on0 when drive_pcc_small_7_on0=0.3 rise=1 from=8.85n to=9.80n > /dev/null
let dead_small[9] = pcc_small_7_on0 - pcc_small_7_off0
* pcc_small_9
let drive_pcc_small_9_off0 = v(xpc.xpccsmall2.gate_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_small_9_off0 when drive_pcc_small_9_off0=0.3 fall=1 from=11.35n to=12.30n > /dev/null
let drive_pcc_small_9_on0 = (v(pcc) + v(t3) + abs(v(pcc) - v(t3))) / 2 - v(xpc.pcc_small3_p)
meas tran pcc_small_9_on0 when drive_pcc_small_9_on0=0.3 rise=1 from=11.35n to=12.30n > /dev/null
let dead_small[10] = pcc_small_9_on0 - pcc_small_9_off0
* pcc_small_11
let drive_pcc_small_11_off0 = (v(pcc) + v(t3) + abs(v(pcc) - v(t3))) / 2 - v(xpc.pcc_small3_p)
meas tran pcc_small_11_off0 when drive_pcc_small_11_off0=0.3 fall=1 from=13.85n to=14.80n > /dev/null
let drive_pcc_small_11_on0 = (v(pcc) + v(vddpc) + abs(v(pcc) - v(vddpc))) / 2 - v(xpc.pcc_small4_p)
meas tran pcc_small_11_on0 when drive_pcc_small_11_on0=0.3 rise=1 from=13.85n to=14.80n > /dev/null
let dead_small[11] = pcc_small_11_on0 - pcc_small_11_off0
* pcc_small_13
let drive_pcc_small_13_off0 = (v(pcc) + v(vddpc) + abs(v(pcc) - v(vddpc))) / 2 - v(xpc.pcc_small4_p)
meas tran pcc_small_13_off0 when drive_pcc_small_13_off0=0.3 fall=1 from=16.35n to=17.30n > /dev/null
let drive_pcc_small_13_on0 = (v(pcc) + v(t3) + abs(v(pcc) - v(t3))) / 2 - v(xpc.pcc_small3_p)
meas tran pcc_small_13_on0 when drive_pcc_small_13_on0=0.3 rise=1 from=16.35n to=17.30n > /dev/null
let dead_small[12] = pcc_small_13_on0 - pcc_small_13_off0
* pcc_small_15
let drive_pcc_small_15_off0 = (v(pcc) + v(t3) + abs(v(pcc) - v(t3))) / 2 - v(xpc.pcc_small3_p)
meas tran pcc_small_15_off0 when drive_pcc_small_15_off0=0.3 fall=1 from=18.85n to=19.80n > /dev/null
let drive_pcc_small_15_on0 = v(xpc.xpccsmall2.gate_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_small_15_on0 when drive_pcc_small_15_on0=0.3 rise=1 from=18.85n to=19.80n > /dev/null
let dead_small[13] = pcc_small_15_on0 - pcc_small_15_off0
* pcc_small_17
let drive_pcc_small_17_off0 = v(xpc.xpccsmall2.gate_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_small_17_off0 when drive_pcc_small_17_off0=0.3 fall=1 from=21.35n to=22.30n > /dev/null
let drive_pcc_small_17_on0 = v(xpc.xpccsmall1.gate_n) - (v(pcc) + v(t1) - abs(v(pcc) - v(t1))) / 2
meas tran pcc_small_17_on0 when drive_pcc_small_17_on0=0.3 rise=1 from=21.35n to=22.30n > /dev/null
let dead_small[14] = pcc_small_17_on0 - pcc_small_17_off0
* pcc_small_19
let drive_pcc_small_19_off0 = v(xpc.xpccsmall1.gate_n) - (v(pcc) + v(t1) - abs(v(pcc) - v(t1))) / 2
meas tran pcc_small_19_off0 when drive_pcc_small_19_off0=0.3 fall=1 from=23.85n to=24.80n > /dev/null
let drive_pcc_small_19_on0 = v(xpc.pcc_small0_n) - (v(pcc) + 0 - abs(v(pcc) - 0)) / 2
meas tran pcc_small_19_on0 when drive_pcc_small_19_on0=0.3 rise=1 from=23.85n to=24.80n > /dev/null
let dead_small[15] = pcc_small_19_on0 - pcc_small_19_off0
let dead_fast = vector(8)
* pcs_fast_33
let drive_pcs_fast_33_off0 = v(xpc.pcs_fast0_n) - (v(pcs) + 0 - abs(v(pcs) - 0)) / 2
meas tran pcs_fast_33_off0 when drive_pcs_fast_33_off0=0.3 fall=1 from=41.35n to=42.30n > /dev/null
let drive_pcs_fast_33_on0 = v(xpc.pcs_fast2_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_fast_33_on0 when drive_pcs_fast_33_on0=0.3 rise=1 from=41.35n to=42.30n > /dev/null
let dead_fast[0] = pcs_fast_33_on0 - pcs_fast_33_off0
* pcs_fast_34
let drive_pcs_fast_34_off0 = (v(pcs) + v(t2) + abs(v(pcs) - v(t2))) / 2 - v(xpc.pcs_fast2_p)
meas tran pcs_fast_34_off0 when drive_pcs_fast_34_off0=0.3 fall=1 from=42.60n to=43.55n > /dev/null
let drive_pcs_fast_34_off1 = v(xpc.pcs_fast2_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_fast_34_off1 when drive_pcs_fast_34_off1=0.3 fall=1 from=42.60n to=43.55n > /dev/null
let drive_pcs_fast_34_on0 = (v(pcs) + v(vddpc) + abs(v(pcs) - v(vddpc))) / 2 - v(xpc.pcs_fast4_p)
meas tran pcs_fast_34_on0 when drive_pcs_fast_34_on0=0.3 rise=1 from=42.60n to=43.55n > /dev/null
let pcs_fast_34_late = (pcs_fast_34_off0 + pcs_fast_34_off1 + abs(pcs_fast_34_off0 - pcs_fast_34_off1)) / 2
let dead_fast[1] = pcs_fast_34_on0 - pcs_fast_34_late
* pcs_fast_38
let drive_pcs_fast_38_off0 = (v(pcs) + v(vddpc) + abs(v(pcs) - v(vddpc))) / 2 - v(xpc.pcs_fast4_p)
meas tran pcs_fast_38_off0 when drive_pcs_fast_38_off0=0.3 fall=1 from=47.60n to=48.55n > /dev/null
let drive_pcs_fast_38_on0 = (v(pcs) + v(t2) + abs(v(pcs) - v(t2))) / 2 - v(xpc.pcs_fast2_p)
meas tran pcs_fast_38_on0 when drive_pcs_fast_38_on0=0.3 rise=1 from=47.60n to=48.55n > /dev/null
let dead_fast[2] = pcs_fast_38_on0 - pcs_fast_38_off0
* pcs_fast_39
let drive_pcs_fast_39_off0 = (v(pcs) + v(t2) + abs(v(pcs) - v(t2))) / 2 - v(xpc.pcs_fast2_p)
meas tran pcs_fast_39_off0 when drive_pcs_fast_39_off0=0.3 fall=1 from=48.85n to=49.80n > /dev/null
let drive_pcs_fast_39_off1 = v(xpc.pcs_fast2_n) - (v(pcs) + v(t2) - abs(v(pcs) - v(t2))) / 2
meas tran pcs_fast_39_off1 when drive_pcs_fast_39_off1=0.3 fall=1 from=48.85n to=49.80n > /dev/null
let drive_pcs_fast_39_on0 = v(xpc.pcs_fast0_n) - (v(pcs) + 0 - abs(v(pcs) - 0)) / 2
meas tran pcs_fast_39_on0 when drive_pcs_fast_39_on0=0.3 rise=1 from=48.85n to=49.80n > /dev/null
let pcs_fast_39_late = (pcs_fast_39_off0 + pcs_fast_39_off1 + abs(pcs_fast_39_off0 - pcs_fast_39_off1)) / 2
let dead_fast[3] = pcs_fast_39_on0 - pcs_fast_39_late
* pcc_fast_34
let drive_pcc_fast_34_off0 = v(xpc.pcc_fast0_n) - (v(pcc) + 0 - abs(v(pcc) - 0)) / 2
meas tran pcc_fast_34_off0 when drive_pcc_fast_34_off0=0.3 fall=1 from=42.60n to=43.55n > /dev/null
let drive_pcc_fast_34_on0 = v(xpc.pcc_fast2_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_fast_34_on0 when drive_pcc_fast_34_on0=0.3 rise=1 from=42.60n to=43.55n > /dev/null
let dead_fast[4] = pcc_fast_34_on0 - pcc_fast_34_off0
* pcc_fast_35
let drive_pcc_fast_35_off0 = (v(pcc) + v(t2) + abs(v(pcc) - v(t2))) / 2 - v(xpc.pcc_fast2_p)
meas tran pcc_fast_35_off0 when drive_pcc_fast_35_off0=0.3 fall=1 from=43.85n to=44.80n > /dev/null
let drive_pcc_fast_35_off1 = v(xpc.pcc_fast2_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_fast_35_off1 when drive_pcc_fast_35_off1=0.3 fall=1 from=43.85n to=44.80n > /dev/null
let drive_pcc_fast_35_on0 = (v(pcc) + v(vddpc) + abs(v(pcc) - v(vddpc))) / 2 - v(xpc.pcc_fast4_p)
meas tran pcc_fast_35_on0 when drive_pcc_fast_35_on0=0.3 rise=1 from=43.85n to=44.80n > /dev/null
let pcc_fast_35_late = (pcc_fast_35_off0 + pcc_fast_35_off1 + abs(pcc_fast_35_off0 - pcc_fast_35_off1)) / 2
let dead_fast[5] = pcc_fast_35_on0 - pcc_fast_35_late
* pcc_fast_37
let drive_pcc_fast_37_off0 = (v(pcc) + v(vddpc) + abs(v(pcc) - v(vddpc))) / 2 - v(xpc.pcc_fast4_p)
meas tran pcc_fast_37_off0 when drive_pcc_fast_37_off0=0.3 fall=1 from=46.35n to=47.30n > /dev/null
let drive_pcc_fast_37_on0 = (v(pcc) + v(t2) + abs(v(pcc) - v(t2))) / 2 - v(xpc.pcc_fast2_p)
meas tran pcc_fast_37_on0 when drive_pcc_fast_37_on0=0.3 rise=1 from=46.35n to=47.30n > /dev/null
let dead_fast[6] = pcc_fast_37_on0 - pcc_fast_37_off0
* pcc_fast_38
let drive_pcc_fast_38_off0 = (v(pcc) + v(t2) + abs(v(pcc) - v(t2))) / 2 - v(xpc.pcc_fast2_p)
meas tran pcc_fast_38_off0 when drive_pcc_fast_38_off0=0.3 fall=1 from=47.60n to=48.55n > /dev/null
let drive_pcc_fast_38_off1 = v(xpc.pcc_fast2_n) - (v(pcc) + v(t2) - abs(v(pcc) - v(t2))) / 2
meas tran pcc_fast_38_off1 when drive_pcc_fast_38_off1=0.3 fall=1 from=47.60n to=48.55n > /dev/null
let drive_pcc_fast_38_on0 = v(xpc.pcc_fast0_n) - (v(pcc) + 0 - abs(v(pcc) - 0)) / 2
meas tran pcc_fast_38_on0 when drive_pcc_fast_38_on0=0.3 rise=1 from=47.60n to=48.55n > /dev/null
let pcc_fast_38_late = (pcc_fast_38_off0 + pcc_fast_38_off1 + abs(pcc_fast_38_off0 - pcc_fast_38_off1)) / 2
let dead_fast[7] = pcc_fast_38_on0 - pcc_fast_38_late

* step settling, distance from the target at the end of each step
let error_small = vector(12)
meas tran error_pcs_small_1 find v(pcs) at=3.83n > /dev/null
meas tran error_pcs_small_1_target find v(t1) at=3.83n > /dev/null
let error_small[0] = abs(error_pcs_small_1 - error_pcs_small_1_target)
let error_pcs_small_1_mv = error_small[0] * 1e3
meas tran error_pcs_small_3 find v(pcs) at=6.33n > /dev/null
meas tran error_pcs_small_3_target find v(t2) at=6.33n > /dev/null
let error_small[1] = abs(error_pcs_small_3 - error_pcs_small_3_target)
let error_pcs_small_3_mv = error_small[1] * 1e3
meas tran error_pcs_small_5 find v(pcs) at=8.83n > /dev/null
meas tran error_pcs_small_5_target find v(t3) at=8.83n > /dev/null
let error_small[2] = abs(error_pcs_small_5 - error_pcs_small_5_target)
let error_pcs_small_5_mv = error_small[2] * 1e3
meas tran error_pcs_small_15 find v(pcs) at=21.33n > /dev/null
meas tran error_pcs_small_15_target find v(t3) at=21.33n > /dev/null
let error_small[3] = abs(error_pcs_small_15 - error_pcs_small_15_target)
let error_pcs_small_15_mv = error_small[3] * 1e3
meas tran error_pcs_small_17 find v(pcs) at=23.83n > /dev/null
meas tran error_pcs_small_17_target find v(t2) at=23.83n > /dev/null
let error_small[4] = abs(error_pcs_small_17 - error_pcs_small_17_target)
let error_pcs_small_17_mv = error_small[4] * 1e3
meas tran error_pcs_small_19 find v(pcs) at=26.33n > /dev/null
meas tran error_pcs_small_19_target find v(t1) at=26.33n > /dev/null
let error_small[5] = abs(error_pcs_small_19 - error_pcs_small_19_target)
let error_pcs_small_19_mv = error_small[5] * 1e3
meas tran error_pcc_small_5 find v(pcc) at=8.83n > /dev/null
meas tran error_pcc_small_5_target find v(t1) at=8.83n > /dev/null
let error_small[6] = abs(error_pcc_small_5 - error_pcc_small_5_target)
let error_pcc_small_5_mv = error_small[6] * 1e3
meas tran error_pcc_small_7 find v(pcc) at=11.33n > /dev/null
meas tran error_pcc_small_7_target find v(t2) at=11.33n > /dev/null
let error_small[7] = abs(error_pcc_small_7 - error_pcc_small_7_target)
let error_pcc_small_7_mv = error_small[7] * 1e3
meas tran error_pcc_small_9 find v(pcc) at=13.83n > /dev/null
meas tran error_pcc_small_9_target find v(t3) at=13.83n > /dev/null
let error_small[8] = abs(error_pcc_small_9 - error_pcc_small_9_target)
let error_pcc_small_9_mv = error_small[8] * 1e3
meas tran error_pcc_small_13 find v(pcc) at=18.83n > /dev/null
meas tran error_pcc_small_13_target find v(t3) at=18.83n > /dev/null
let error_small[9] = abs(error_pcc_small_13 - error_pcc_small_13_target)
let error_pcc_small_13_mv = error_small[9] * 1e3
meas tran error_pcc_small_15 find v(pcc) at=21.33n > /dev/null
meas tran error_pcc_small_15_target find v(t2) at=21.33n > /dev/null
let error_small[10] = abs(error_pcc_small_15 - error_pcc_small_15_target)
let error_pcc_small_15_mv = error_small[10] * 1e3
meas tran error_pcc_small_17 find v(pcc) at=23.83n > /dev/null
meas tran error_pcc_small_17_target find v(t1) at=23.83n > /dev/null
let error_small[11] = abs(error_pcc_small_17 - error_pcc_small_17_target)
let error_pcc_small_17_mv = error_small[11] * 1e3
let error_fast = vector(4)
meas tran error_pcs_fast_33 find v(pcs) at=42.58n > /dev/null
meas tran error_pcs_fast_33_target find v(t2) at=42.58n > /dev/null
let error_fast[0] = abs(error_pcs_fast_33 - error_pcs_fast_33_target)
let error_pcs_fast_33_mv = error_fast[0] * 1e3
meas tran error_pcs_fast_38 find v(pcs) at=48.83n > /dev/null
meas tran error_pcs_fast_38_target find v(t2) at=48.83n > /dev/null
let error_fast[1] = abs(error_pcs_fast_38 - error_pcs_fast_38_target)
let error_pcs_fast_38_mv = error_fast[1] * 1e3
meas tran error_pcc_fast_34 find v(pcc) at=43.83n > /dev/null
meas tran error_pcc_fast_34_target find v(t2) at=43.83n > /dev/null
let error_fast[2] = abs(error_pcc_fast_34 - error_pcc_fast_34_target)
let error_pcc_fast_34_mv = error_fast[2] * 1e3
meas tran error_pcc_fast_37 find v(pcc) at=47.58n > /dev/null
meas tran error_pcc_fast_37_target find v(t2) at=47.58n > /dev/null
let error_fast[3] = abs(error_pcc_fast_37 - error_pcc_fast_37_target)
let error_pcc_fast_37_mv = error_fast[3] * 1e3
let rail_error_small = vector(4)
meas tran rail_error_pcs_small_7 find v(pcs) at=18.83n > /dev/null
meas tran rail_error_pcs_small_7_target find v(vddpc) at=18.83n > /dev/null
let rail_error_small[0] = abs(rail_error_pcs_small_7 - rail_error_pcs_small_7_target)
let rail_error_pcs_small_7_mv = rail_error_small[0] * 1e3
meas tran rail_error_pcs_small_21 find v(pcs) at=41.33n > /dev/null
let rail_error_pcs_small_21_target = 0
let rail_error_small[1] = abs(rail_error_pcs_small_21 - rail_error_pcs_small_21_target)
let rail_error_pcs_small_21_mv = rail_error_small[1] * 1e3
meas tran rail_error_pcc_small_11 find v(pcc) at=16.33n > /dev/null
meas tran rail_error_pcc_small_11_target find v(vddpc) at=16.33n > /dev/null
let rail_error_small[2] = abs(rail_error_pcc_small_11 - rail_error_pcc_small_11_target)
let rail_error_pcc_small_11_mv = rail_error_small[2] * 1e3
meas tran rail_error_pcc_small_19 find v(pcc) at=42.58n > /dev/null
let rail_error_pcc_small_19_target = 0
let rail_error_small[3] = abs(rail_error_pcc_small_19 - rail_error_pcc_small_19_target)
let rail_error_pcc_small_19_mv = rail_error_small[3] * 1e3
let rail_error_fast = vector(4)
meas tran rail_error_pcs_fast_34 find v(pcs) at=47.58n > /dev/null
meas tran rail_error_pcs_fast_34_target find v(vddpc) at=47.58n > /dev/null
let rail_error_fast[0] = abs(rail_error_pcs_fast_34 - rail_error_pcs_fast_34_target)
let rail_error_pcs_fast_34_mv = rail_error_fast[0] * 1e3
meas tran rail_error_pcs_fast_39 find v(pcs) at=52.33n > /dev/null
let rail_error_pcs_fast_39_target = 0
let rail_error_fast[1] = abs(rail_error_pcs_fast_39 - rail_error_pcs_fast_39_target)
let rail_error_pcs_fast_39_mv = rail_error_fast[1] * 1e3
meas tran rail_error_pcc_fast_35 find v(pcc) at=46.33n > /dev/null
meas tran rail_error_pcc_fast_35_target find v(vddpc) at=46.33n > /dev/null
let rail_error_fast[2] = abs(rail_error_pcc_fast_35 - rail_error_pcc_fast_35_target)
let rail_error_pcc_fast_35_mv = rail_error_fast[2] * 1e3
meas tran rail_error_pcc_fast_38 find v(pcc) at=52.33n > /dev/null
let rail_error_pcc_fast_38_target = 0
let rail_error_fast[3] = abs(rail_error_pcc_fast_38 - rail_error_pcc_fast_38_target)
let rail_error_pcc_fast_38_mv = rail_error_fast[3] * 1e3

* boosted gate peaks
meas tran gate_high_xpcssmall1 max v(xpc.xpcssmall1.gate_n) > /dev/null
echo "gate_high_xpcssmall1 = $&gate_high_xpcssmall1"
meas tran gate_high_xpcssmall2 max v(xpc.xpcssmall2.gate_n) > /dev/null
echo "gate_high_xpcssmall2 = $&gate_high_xpcssmall2"
meas tran gate_high_xpccsmall1 max v(xpc.xpccsmall1.gate_n) > /dev/null
echo "gate_high_xpccsmall1 = $&gate_high_xpccsmall1"
meas tran gate_high_xpccsmall2 max v(xpc.xpccsmall2.gate_n) > /dev/null
echo "gate_high_xpccsmall2 = $&gate_high_xpccsmall2"

* figures
let bbm_small_ps = vecmin(dead_small) * 1e12
let bbm_fast_ps = vecmin(dead_fast) * 1e12
let bbm_min_ps = (bbm_small_ps + bbm_fast_ps - abs(bbm_small_ps - bbm_fast_ps)) / 2
let step_error_le_mv = vecmax(error_small) * 1e3
let step_error_fast_mv = vecmax(error_fast) * 1e3
let rail_error_le_mv = vecmax(rail_error_small) * 1e3
let rail_error_fast_mv = vecmax(rail_error_fast) * 1e3
echo "bbm_small_ps = $&bbm_small_ps"
echo "bbm_fast_ps = $&bbm_fast_ps"
echo "bbm_min_ps = $&bbm_min_ps"
echo "step_error_le_mv = $&step_error_le_mv"
echo "step_error_fast_mv = $&step_error_fast_mv"
echo "rail_error_le_mv = $&rail_error_le_mv"
echo "rail_error_fast_mv = $&rail_error_fast_mv"
echo "error_pcs_small_1_mv = $&error_pcs_small_1_mv"
echo "error_pcs_small_3_mv = $&error_pcs_small_3_mv"
echo "error_pcs_small_5_mv = $&error_pcs_small_5_mv"
echo "error_pcs_small_15_mv = $&error_pcs_small_15_mv"
echo "error_pcs_small_17_mv = $&error_pcs_small_17_mv"
echo "error_pcs_small_19_mv = $&error_pcs_small_19_mv"
echo "error_pcc_small_5_mv = $&error_pcc_small_5_mv"
echo "error_pcc_small_7_mv = $&error_pcc_small_7_mv"
echo "error_pcc_small_9_mv = $&error_pcc_small_9_mv"
echo "error_pcc_small_13_mv = $&error_pcc_small_13_mv"
echo "error_pcc_small_15_mv = $&error_pcc_small_15_mv"
echo "error_pcc_small_17_mv = $&error_pcc_small_17_mv"
echo "rail_error_pcs_small_7_mv = $&rail_error_pcs_small_7_mv"
echo "rail_error_pcs_small_21_mv = $&rail_error_pcs_small_21_mv"
echo "rail_error_pcc_small_11_mv = $&rail_error_pcc_small_11_mv"
echo "rail_error_pcc_small_19_mv = $&rail_error_pcc_small_19_mv"
let dead_pcs_small_1_ps = dead_small[0] * 1e12
echo "dead_pcs_small_1_ps = $&dead_pcs_small_1_ps"
let dead_pcs_small_3_ps = dead_small[1] * 1e12
echo "dead_pcs_small_3_ps = $&dead_pcs_small_3_ps"
let dead_pcs_small_5_ps = dead_small[2] * 1e12
echo "dead_pcs_small_5_ps = $&dead_pcs_small_5_ps"
let dead_pcs_small_7_ps = dead_small[3] * 1e12
echo "dead_pcs_small_7_ps = $&dead_pcs_small_7_ps"
let dead_pcs_small_15_ps = dead_small[4] * 1e12
echo "dead_pcs_small_15_ps = $&dead_pcs_small_15_ps"
let dead_pcs_small_17_ps = dead_small[5] * 1e12
echo "dead_pcs_small_17_ps = $&dead_pcs_small_17_ps"
let dead_pcs_small_19_ps = dead_small[6] * 1e12
echo "dead_pcs_small_19_ps = $&dead_pcs_small_19_ps"
let dead_pcs_small_21_ps = dead_small[7] * 1e12
echo "dead_pcs_small_21_ps = $&dead_pcs_small_21_ps"
let dead_pcc_small_5_ps = dead_small[8] * 1e12
echo "dead_pcc_small_5_ps = $&dead_pcc_small_5_ps"
let dead_pcc_small_7_ps = dead_small[9] * 1e12
echo "dead_pcc_small_7_ps = $&dead_pcc_small_7_ps"
let dead_pcc_small_9_ps = dead_small[10] * 1e12
echo "dead_pcc_small_9_ps = $&dead_pcc_small_9_ps"
let dead_pcc_small_11_ps = dead_small[11] * 1e12
echo "dead_pcc_small_11_ps = $&dead_pcc_small_11_ps"
let dead_pcc_small_13_ps = dead_small[12] * 1e12
echo "dead_pcc_small_13_ps = $&dead_pcc_small_13_ps"
let dead_pcc_small_15_ps = dead_small[13] * 1e12
echo "dead_pcc_small_15_ps = $&dead_pcc_small_15_ps"
let dead_pcc_small_17_ps = dead_small[14] * 1e12
echo "dead_pcc_small_17_ps = $&dead_pcc_small_17_ps"
let dead_pcc_small_19_ps = dead_small[15] * 1e12
echo "dead_pcc_small_19_ps = $&dead_pcc_small_19_ps"
echo "error_pcs_fast_33_mv = $&error_pcs_fast_33_mv"
echo "error_pcs_fast_38_mv = $&error_pcs_fast_38_mv"
echo "error_pcc_fast_34_mv = $&error_pcc_fast_34_mv"
echo "error_pcc_fast_37_mv = $&error_pcc_fast_37_mv"
echo "rail_error_pcs_fast_34_mv = $&rail_error_pcs_fast_34_mv"
echo "rail_error_pcs_fast_39_mv = $&rail_error_pcs_fast_39_mv"
echo "rail_error_pcc_fast_35_mv = $&rail_error_pcc_fast_35_mv"
echo "rail_error_pcc_fast_38_mv = $&rail_error_pcc_fast_38_mv"
let dead_pcs_fast_33_ps = dead_fast[0] * 1e12
echo "dead_pcs_fast_33_ps = $&dead_pcs_fast_33_ps"
let dead_pcs_fast_34_ps = dead_fast[1] * 1e12
echo "dead_pcs_fast_34_ps = $&dead_pcs_fast_34_ps"
let dead_pcs_fast_38_ps = dead_fast[2] * 1e12
echo "dead_pcs_fast_38_ps = $&dead_pcs_fast_38_ps"
let dead_pcs_fast_39_ps = dead_fast[3] * 1e12
echo "dead_pcs_fast_39_ps = $&dead_pcs_fast_39_ps"
let dead_pcc_fast_34_ps = dead_fast[4] * 1e12
echo "dead_pcc_fast_34_ps = $&dead_pcc_fast_34_ps"
let dead_pcc_fast_35_ps = dead_fast[5] * 1e12
echo "dead_pcc_fast_35_ps = $&dead_pcc_fast_35_ps"
let dead_pcc_fast_37_ps = dead_fast[6] * 1e12
echo "dead_pcc_fast_37_ps = $&dead_pcc_fast_37_ps"
let dead_pcc_fast_38_ps = dead_fast[7] * 1e12
echo "dead_pcc_fast_38_ps = $&dead_pcc_fast_38_ps"
.endc
.end
