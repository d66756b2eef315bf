islqcam power-clock step switches, on-resistance, dead time and step settling
* ------------------------------------------------------------------------------
* switches.sp   step switch resistance, break-before-make and settling
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells/step_switch.sp
.include cells/pc_driver.sp
.include cells/ecrl_buf.sp
.include cells/pcc_gate.sp

* Tap voltages are the tanks' own step voltages from the tanks bench at typ,
* as fractions of VDDPC.
.param tap1 = {0.440*vddpc}
.param tap2 = {0.624*vddpc}
.param tap3 = {0.820*vddpc}
.param probe = 10m

* supplies
VDDPC vddpc 0 {vddpc}
VDD   vdd   0 {vdd}

* ------------------------------------------------------------------------------
* On-resistance at each tap
* ------------------------------------------------------------------------------

* The switches close at 1 ns. Each is read at the end of its own step, three
* cycles for the small set and one for the fast set, so that the bootstrap
* has built up and drooped as it does in use.
VON on_src 0 pwl(0 0 1.00n 0 1.05n {vdd})
RON on_src on 500
VEN en_src 0 {vdd}
REN en_src en 500
VTAP1 tap1 0 {tap1}
VTAP2 tap2 0 {tap2}
VTAP3 tap3 0 {tap3}

XRSMALL0 on en rs0 0     vddpc 0 step_switch wn=4u  wp=8u  fingers=2
XRSMALL1 on en rs1 tap1  vddpc 0 step_switch wn=4u  wp=8u  fingers=2
XRSMALL2 on en rs2 tap2  vddpc 0 step_switch wn=4u  wp=8u  fingers=2
XRSMALL3 on en rs3 tap3  vddpc 0 step_switch wn=4u  wp=8u  fingers=2
XRSMALL4 on en rs4 vddpc vddpc 0 step_switch wn=4u  wp=8u  fingers=2 boost=1.6u
XRFAST0  on en rf0 0     vddpc 0 step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u
XRFAST2  on en rf2 tap2  vddpc 0 step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u
XRFAST4  on en rf4 vddpc vddpc 0 step_switch wn=12u wp=24u fingers=4 boost=1.6u kick_p=0.6u kick_n=2u

* Each probe source sits across one switch, below VDDPC and above VSS.
VPS0 rs0 0     {probe}
VPS1 rs1 tap1  {probe}
VPS2 rs2 tap2  {probe}
VPS3 rs3 tap3  {probe}
VPS4 rs4 vddpc {-probe}
VPF0 rf0 0     {probe}
VPF2 rf2 tap2  {probe}
VPF4 rf4 vddpc {-probe}

* ------------------------------------------------------------------------------
* Driver with its load, one low-energy frame and one fast frame
* ------------------------------------------------------------------------------

* mode and write enable, fast set enabled while both clocks rest at VSS
VFAST fast_src 0 pwl(0 0 38.85n 0 38.90n {vdd})
RFAST fast_src fast 500
VWREN wr_en_src 0 0
RWREN wr_en_src wr_en 500

* one-hot step selects
* Every select starts low, so that no boosted gate floats in the operating point.
VPCS0 pcs_s0_src 0 pwl(0.00n 0 0.05n {vdd} 1.35n {vdd} 1.40n 0 33.85n 0 33.90n {vdd} 40.10n {vdd} 40.15n 0 47.60n 0 47.65n {vdd})
RPCS0 pcs_s0_src pcs_s0 500
VPCS1 pcs_s1_src 0 pwl(0.00n 0 0.05n 0 1.35n 0 1.40n {vdd} 5.10n {vdd} 5.15n 0 30.10n 0 30.15n {vdd} 33.85n {vdd} 33.90n 0)
RPCS1 pcs_s1_src pcs_s1 500
VPCS2 pcs_s2_src 0 pwl(0.00n 0 0.05n 0 5.10n 0 5.15n {vdd} 8.85n {vdd} 8.90n 0 26.35n 0 26.40n {vdd} 30.10n {vdd} 30.15n 0 40.10n 0 40.15n {vdd} 41.35n {vdd} 41.40n 0 46.35n 0 46.40n {vdd} 47.60n {vdd} 47.65n 0)
RPCS2 pcs_s2_src pcs_s2 500
VPCS3 pcs_s3_src 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 12.60n {vdd} 12.65n 0 22.60n 0 22.65n {vdd} 26.35n {vdd} 26.40n 0)
RPCS3 pcs_s3_src pcs_s3 500
VPCS4 pcs_s4_src 0 pwl(0.00n 0 0.05n 0 12.60n 0 12.65n {vdd} 22.60n {vdd} 22.65n 0 41.35n 0 41.40n {vdd} 46.35n {vdd} 46.40n 0)
RPCS4 pcs_s4_src pcs_s4 500
VPCC0 pcc_s0_src 0 pwl(0.00n 0 0.05n {vdd} 5.10n {vdd} 5.15n 0 30.10n 0 30.15n {vdd} 41.35n {vdd} 41.40n 0 46.35n 0 46.40n {vdd})
RPCC0 pcc_s0_src pcc_s0 500
VPCC1 pcc_s1_src 0 pwl(0.00n 0 0.05n 0 5.10n 0 5.15n {vdd} 8.85n {vdd} 8.90n 0 26.35n 0 26.40n {vdd} 30.10n {vdd} 30.15n 0)
RPCC1 pcc_s1_src pcc_s1 500
VPCC2 pcc_s2_src 0 pwl(0.00n 0 0.05n 0 8.85n 0 8.90n {vdd} 12.60n {vdd} 12.65n 0 22.60n 0 22.65n {vdd} 26.35n {vdd} 26.40n 0 41.35n 0 41.40n {vdd} 42.60n {vdd} 42.65n 0 45.10n 0 45.15n {vdd} 46.35n {vdd} 46.40n 0)
RPCC2 pcc_s2_src pcc_s2 500
VPCC3 pcc_s3_src 0 pwl(0.00n 0 0.05n 0 12.60n 0 12.65n {vdd} 16.35n {vdd} 16.40n 0 18.85n 0 18.90n {vdd} 22.60n {vdd} 22.65n 0)
RPCC3 pcc_s3_src pcc_s3 500
VPCC4 pcc_s4_src 0 pwl(0.00n 0 0.05n 0 16.35n 0 16.40n {vdd} 18.85n {vdd} 18.90n 0 42.60n 0 42.65n {vdd} 45.10n {vdd} 45.15n 0)
RPCC4 pcc_s4_src pcc_s4 500

* power-clock driver, tanks preset at the tap voltages
XPC pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc 0 pc_driver
.ic v(t1)={tap1} v(t2)={tap2} v(t3)={tap3}
CPCW pcw 0 0.2p  $ estimated data-line buffer load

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

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* frames
save v(vddpc) v(pcs) v(pcc) v(t1) v(t2) v(t3)
+ i(vps0) i(vps1) i(vps2) i(vps3) i(vps4) i(vpf0) i(vpf2) i(vpf4)
+ v(xpc.xpcssmall0.gate_n) v(xpc.xpcssmall0.gate_p) v(xpc.xpcssmall1.gate_n) v(xpc.xpcssmall1.gate_p)
+ v(xpc.xpcssmall2.gate_n) v(xpc.xpcssmall2.gate_p) v(xpc.xpcssmall3.gate_n) v(xpc.xpcssmall3.gate_p)
+ v(xpc.xpcssmall4.gate_n) v(xpc.xpcssmall4.gate_p)
+ v(xpc.xpccsmall0.gate_n) v(xpc.xpccsmall0.gate_p) v(xpc.xpccsmall1.gate_n) v(xpc.xpccsmall1.gate_p)
+ v(xpc.xpccsmall2.gate_n) v(xpc.xpccsmall2.gate_p) v(xpc.xpccsmall3.gate_n) v(xpc.xpccsmall3.gate_p)
+ v(xpc.xpccsmall4.gate_n) v(xpc.xpccsmall4.gate_p)
+ v(xpc.xpcsfast0.gate_n) v(xpc.xpcsfast0.gate_p) v(xpc.xpcsfast2.gate_n) v(xpc.xpcsfast2.gate_p)
+ v(xpc.xpcsfast4.gate_n) v(xpc.xpcsfast4.gate_p)
+ v(xpc.xpccfast0.gate_n) v(xpc.xpccfast0.gate_p) v(xpc.xpccfast2.gate_n) v(xpc.xpccfast2.gate_p)
+ v(xpc.xpccfast4.gate_n) v(xpc.xpccfast4.gate_p)
tran 5p 49n

* on-resistance
meas tran small0 find i(vps0) at=4.75n > /dev/null
meas tran small1 find i(vps1) at=4.75n > /dev/null
meas tran small2 find i(vps2) at=4.75n > /dev/null
meas tran small3 find i(vps3) at=4.75n > /dev/null
meas tran small4 find i(vps4) at=4.75n > /dev/null
meas tran fast0  find i(vpf0) at=2.25n > /dev/null
meas tran fast2  find i(vpf2) at=2.25n > /dev/null
meas tran fast4  find i(vpf4) at=2.25n > /dev/null
let ron_small_vss_ohm   = abs(0.01 / small0)
let ron_small_t1_ohm    = abs(0.01 / small1)
let ron_small_t2_ohm    = abs(0.01 / small2)
let ron_small_t3_ohm    = abs(0.01 / small3)
let ron_small_vddpc_ohm = abs(0.01 / small4)
let ron_fast_vss_ohm    = abs(0.01 / fast0)
let ron_fast_t2_ohm     = abs(0.01 / fast2)
let ron_fast_vddpc_ohm  = abs(0.01 / fast4)
echo "ron_small_vss_ohm = $&ron_small_vss_ohm"
echo "ron_small_t1_ohm = $&ron_small_t1_ohm"
echo "ron_small_t2_ohm = $&ron_small_t2_ohm"
echo "ron_small_t3_ohm = $&ron_small_t3_ohm"
echo "ron_small_vddpc_ohm = $&ron_small_vddpc_ohm"
echo "ron_fast_vss_ohm = $&ron_fast_vss_ohm"
echo "ron_fast_t2_ohm = $&ron_fast_t2_ohm"
echo "ron_fast_vddpc_ohm = $&ron_fast_vddpc_ohm"

* break-before-make
* A switch counts as off once both of its gates have crossed half VDDPC and
* as on once either has. Measures go to /dev/null to keep them out of the
* printed figures.
let half = v(vddpc)[0] / 2
let dead_small = vector(16)
let dead_fast = vector(8)

* PCS small 0 to 1, cycle 1
meas tran pcs_small_01_offn when v(xpc.xpcssmall0.gate_n)=$&half fall=1 from=1.35n to=2.55n > /dev/null
meas tran pcs_small_01_offp when v(xpc.xpcssmall0.gate_p)=$&half rise=1 from=1.35n to=2.55n > /dev/null
meas tran pcs_small_01_onn  when v(xpc.xpcssmall1.gate_n)=$&half rise=1 from=1.35n to=2.55n > /dev/null
meas tran pcs_small_01_onp  when v(xpc.xpcssmall1.gate_p)=$&half fall=1 from=1.35n to=2.55n > /dev/null
let dead_small[0] = ((pcs_small_01_onn + pcs_small_01_onp - abs(pcs_small_01_onn - pcs_small_01_onp)) - (pcs_small_01_offn + pcs_small_01_offp + abs(pcs_small_01_offn - pcs_small_01_offp))) / 2

* PCS small 1 to 2, cycle 4
meas tran pcs_small_12_offn when v(xpc.xpcssmall1.gate_n)=$&half fall=1 from=5.10n to=6.30n > /dev/null
meas tran pcs_small_12_offp when v(xpc.xpcssmall1.gate_p)=$&half rise=1 from=5.10n to=6.30n > /dev/null
meas tran pcs_small_12_onn  when v(xpc.xpcssmall2.gate_n)=$&half rise=1 from=5.10n to=6.30n > /dev/null
meas tran pcs_small_12_onp  when v(xpc.xpcssmall2.gate_p)=$&half fall=1 from=5.10n to=6.30n > /dev/null
let dead_small[1] = ((pcs_small_12_onn + pcs_small_12_onp - abs(pcs_small_12_onn - pcs_small_12_onp)) - (pcs_small_12_offn + pcs_small_12_offp + abs(pcs_small_12_offn - pcs_small_12_offp))) / 2

* PCS small 2 to 3, cycle 7
meas tran pcs_small_23_offn when v(xpc.xpcssmall2.gate_n)=$&half fall=1 from=8.85n to=10.05n > /dev/null
meas tran pcs_small_23_offp when v(xpc.xpcssmall2.gate_p)=$&half rise=1 from=8.85n to=10.05n > /dev/null
meas tran pcs_small_23_onn  when v(xpc.xpcssmall3.gate_n)=$&half rise=1 from=8.85n to=10.05n > /dev/null
meas tran pcs_small_23_onp  when v(xpc.xpcssmall3.gate_p)=$&half fall=1 from=8.85n to=10.05n > /dev/null
let dead_small[2] = ((pcs_small_23_onn + pcs_small_23_onp - abs(pcs_small_23_onn - pcs_small_23_onp)) - (pcs_small_23_offn + pcs_small_23_offp + abs(pcs_small_23_offn - pcs_small_23_offp))) / 2

* PCS small 3 to 4, cycle 10
meas tran pcs_small_34_offn when v(xpc.xpcssmall3.gate_n)=$&half fall=1 from=12.60n to=13.80n > /dev/null
meas tran pcs_small_34_offp when v(xpc.xpcssmall3.gate_p)=$&half rise=1 from=12.60n to=13.80n > /dev/null
meas tran pcs_small_34_onn  when v(xpc.xpcssmall4.gate_n)=$&half rise=1 from=12.60n to=13.80n > /dev/null
meas tran pcs_small_34_onp  when v(xpc.xpcssmall4.gate_p)=$&half fall=1 from=12.60n to=13.80n > /dev/null
let dead_small[3] = ((pcs_small_34_onn + pcs_small_34_onp - abs(pcs_small_34_onn - pcs_small_34_onp)) - (pcs_small_34_offn + pcs_small_34_offp + abs(pcs_small_34_offn - pcs_small_34_offp))) / 2

* PCS small 4 to 3, cycle 18
meas tran pcs_small_43_offn when v(xpc.xpcssmall4.gate_n)=$&half fall=1 from=22.60n to=23.80n > /dev/null
meas tran pcs_small_43_offp when v(xpc.xpcssmall4.gate_p)=$&half rise=1 from=22.60n to=23.80n > /dev/null
meas tran pcs_small_43_onn  when v(xpc.xpcssmall3.gate_n)=$&half rise=1 from=22.60n to=23.80n > /dev/null
meas tran pcs_small_43_onp  when v(xpc.xpcssmall3.gate_p)=$&half fall=1 from=22.60n to=23.80n > /dev/null
let dead_small[4] = ((pcs_small_43_onn + pcs_small_43_onp - abs(pcs_small_43_onn - pcs_small_43_onp)) - (pcs_small_43_offn + pcs_small_43_offp + abs(pcs_small_43_offn - pcs_small_43_offp))) / 2

* PCS small 3 to 2, cycle 21
meas tran pcs_small_32_offn when v(xpc.xpcssmall3.gate_n)=$&half fall=1 from=26.35n to=27.55n > /dev/null
meas tran pcs_small_32_offp when v(xpc.xpcssmall3.gate_p)=$&half rise=1 from=26.35n to=27.55n > /dev/null
meas tran pcs_small_32_onn  when v(xpc.xpcssmall2.gate_n)=$&half rise=1 from=26.35n to=27.55n > /dev/null
meas tran pcs_small_32_onp  when v(xpc.xpcssmall2.gate_p)=$&half fall=1 from=26.35n to=27.55n > /dev/null
let dead_small[5] = ((pcs_small_32_onn + pcs_small_32_onp - abs(pcs_small_32_onn - pcs_small_32_onp)) - (pcs_small_32_offn + pcs_small_32_offp + abs(pcs_small_32_offn - pcs_small_32_offp))) / 2

* PCS small 2 to 1, cycle 24
meas tran pcs_small_21_offn when v(xpc.xpcssmall2.gate_n)=$&half fall=1 from=30.10n to=31.30n > /dev/null
meas tran pcs_small_21_offp when v(xpc.xpcssmall2.gate_p)=$&half rise=1 from=30.10n to=31.30n > /dev/null
meas tran pcs_small_21_onn  when v(xpc.xpcssmall1.gate_n)=$&half rise=1 from=30.10n to=31.30n > /dev/null
meas tran pcs_small_21_onp  when v(xpc.xpcssmall1.gate_p)=$&half fall=1 from=30.10n to=31.30n > /dev/null
let dead_small[6] = ((pcs_small_21_onn + pcs_small_21_onp - abs(pcs_small_21_onn - pcs_small_21_onp)) - (pcs_small_21_offn + pcs_small_21_offp + abs(pcs_small_21_offn - pcs_small_21_offp))) / 2

* PCS small 1 to 0, cycle 27
meas tran pcs_small_10_offn when v(xpc.xpcssmall1.gate_n)=$&half fall=1 from=33.85n to=35.05n > /dev/null
meas tran pcs_small_10_offp when v(xpc.xpcssmall1.gate_p)=$&half rise=1 from=33.85n to=35.05n > /dev/null
meas tran pcs_small_10_onn  when v(xpc.xpcssmall0.gate_n)=$&half rise=1 from=33.85n to=35.05n > /dev/null
meas tran pcs_small_10_onp  when v(xpc.xpcssmall0.gate_p)=$&half fall=1 from=33.85n to=35.05n > /dev/null
let dead_small[7] = ((pcs_small_10_onn + pcs_small_10_onp - abs(pcs_small_10_onn - pcs_small_10_onp)) - (pcs_small_10_offn + pcs_small_10_offp + abs(pcs_small_10_offn - pcs_small_10_offp))) / 2

* PCS fast 0 to 2, cycle 32
meas tran pcs_fast_02_offn when v(xpc.xpcsfast0.gate_n)=$&half fall=1 from=40.10n to=41.30n > /dev/null
meas tran pcs_fast_02_offp when v(xpc.xpcsfast0.gate_p)=$&half rise=1 from=40.10n to=41.30n > /dev/null
meas tran pcs_fast_02_onn  when v(xpc.xpcsfast2.gate_n)=$&half rise=1 from=40.10n to=41.30n > /dev/null
meas tran pcs_fast_02_onp  when v(xpc.xpcsfast2.gate_p)=$&half fall=1 from=40.10n to=41.30n > /dev/null
let dead_fast[0] = ((pcs_fast_02_onn + pcs_fast_02_onp - abs(pcs_fast_02_onn - pcs_fast_02_onp)) - (pcs_fast_02_offn + pcs_fast_02_offp + abs(pcs_fast_02_offn - pcs_fast_02_offp))) / 2

* PCS fast 2 to 4, cycle 33
meas tran pcs_fast_24_offn when v(xpc.xpcsfast2.gate_n)=$&half fall=1 from=41.35n to=42.55n > /dev/null
meas tran pcs_fast_24_offp when v(xpc.xpcsfast2.gate_p)=$&half rise=1 from=41.35n to=42.55n > /dev/null
meas tran pcs_fast_24_onn  when v(xpc.xpcsfast4.gate_n)=$&half rise=1 from=41.35n to=42.55n > /dev/null
meas tran pcs_fast_24_onp  when v(xpc.xpcsfast4.gate_p)=$&half fall=1 from=41.35n to=42.55n > /dev/null
let dead_fast[1] = ((pcs_fast_24_onn + pcs_fast_24_onp - abs(pcs_fast_24_onn - pcs_fast_24_onp)) - (pcs_fast_24_offn + pcs_fast_24_offp + abs(pcs_fast_24_offn - pcs_fast_24_offp))) / 2

* PCS fast 4 to 2, cycle 37
meas tran pcs_fast_42_offn when v(xpc.xpcsfast4.gate_n)=$&half fall=1 from=46.35n to=47.55n > /dev/null
meas tran pcs_fast_42_offp when v(xpc.xpcsfast4.gate_p)=$&half rise=1 from=46.35n to=47.55n > /dev/null
meas tran pcs_fast_42_onn  when v(xpc.xpcsfast2.gate_n)=$&half rise=1 from=46.35n to=47.55n > /dev/null
meas tran pcs_fast_42_onp  when v(xpc.xpcsfast2.gate_p)=$&half fall=1 from=46.35n to=47.55n > /dev/null
let dead_fast[2] = ((pcs_fast_42_onn + pcs_fast_42_onp - abs(pcs_fast_42_onn - pcs_fast_42_onp)) - (pcs_fast_42_offn + pcs_fast_42_offp + abs(pcs_fast_42_offn - pcs_fast_42_offp))) / 2

* PCS fast 2 to 0, cycle 38
meas tran pcs_fast_20_offn when v(xpc.xpcsfast2.gate_n)=$&half fall=1 from=47.60n to=48.80n > /dev/null
meas tran pcs_fast_20_offp when v(xpc.xpcsfast2.gate_p)=$&half rise=1 from=47.60n to=48.80n > /dev/null
meas tran pcs_fast_20_onn  when v(xpc.xpcsfast0.gate_n)=$&half rise=1 from=47.60n to=48.80n > /dev/null
meas tran pcs_fast_20_onp  when v(xpc.xpcsfast0.gate_p)=$&half fall=1 from=47.60n to=48.80n > /dev/null
let dead_fast[3] = ((pcs_fast_20_onn + pcs_fast_20_onp - abs(pcs_fast_20_onn - pcs_fast_20_onp)) - (pcs_fast_20_offn + pcs_fast_20_offp + abs(pcs_fast_20_offn - pcs_fast_20_offp))) / 2

* PCC small 0 to 1, cycle 4
meas tran pcc_small_01_offn when v(xpc.xpccsmall0.gate_n)=$&half fall=1 from=5.10n to=6.30n > /dev/null
meas tran pcc_small_01_offp when v(xpc.xpccsmall0.gate_p)=$&half rise=1 from=5.10n to=6.30n > /dev/null
meas tran pcc_small_01_onn  when v(xpc.xpccsmall1.gate_n)=$&half rise=1 from=5.10n to=6.30n > /dev/null
meas tran pcc_small_01_onp  when v(xpc.xpccsmall1.gate_p)=$&half fall=1 from=5.10n to=6.30n > /dev/null
let dead_small[8] = ((pcc_small_01_onn + pcc_small_01_onp - abs(pcc_small_01_onn - pcc_small_01_onp)) - (pcc_small_01_offn + pcc_small_01_offp + abs(pcc_small_01_offn - pcc_small_01_offp))) / 2

* PCC small 1 to 2, cycle 7
meas tran pcc_small_12_offn when v(xpc.xpccsmall1.gate_n)=$&half fall=1 from=8.85n to=10.05n > /dev/null
meas tran pcc_small_12_offp when v(xpc.xpccsmall1.gate_p)=$&half rise=1 from=8.85n to=10.05n > /dev/null
meas tran pcc_small_12_onn  when v(xpc.xpccsmall2.gate_n)=$&half rise=1 from=8.85n to=10.05n > /dev/null
meas tran pcc_small_12_onp  when v(xpc.xpccsmall2.gate_p)=$&half fall=1 from=8.85n to=10.05n > /dev/null
let dead_small[9] = ((pcc_small_12_onn + pcc_small_12_onp - abs(pcc_small_12_onn - pcc_small_12_onp)) - (pcc_small_12_offn + pcc_small_12_offp + abs(pcc_small_12_offn - pcc_small_12_offp))) / 2

* PCC small 2 to 3, cycle 10
meas tran pcc_small_23_offn when v(xpc.xpccsmall2.gate_n)=$&half fall=1 from=12.60n to=13.80n > /dev/null
meas tran pcc_small_23_offp when v(xpc.xpccsmall2.gate_p)=$&half rise=1 from=12.60n to=13.80n > /dev/null
meas tran pcc_small_23_onn  when v(xpc.xpccsmall3.gate_n)=$&half rise=1 from=12.60n to=13.80n > /dev/null
meas tran pcc_small_23_onp  when v(xpc.xpccsmall3.gate_p)=$&half fall=1 from=12.60n to=13.80n > /dev/null
let dead_small[10] = ((pcc_small_23_onn + pcc_small_23_onp - abs(pcc_small_23_onn - pcc_small_23_onp)) - (pcc_small_23_offn + pcc_small_23_offp + abs(pcc_small_23_offn - pcc_small_23_offp))) / 2

* PCC small 3 to 4, cycle 13
meas tran pcc_small_34_offn when v(xpc.xpccsmall3.gate_n)=$&half fall=1 from=16.35n to=17.55n > /dev/null
meas tran pcc_small_34_offp when v(xpc.xpccsmall3.gate_p)=$&half rise=1 from=16.35n to=17.55n > /dev/null
meas tran pcc_small_34_onn  when v(xpc.xpccsmall4.gate_n)=$&half rise=1 from=16.35n to=17.55n > /dev/null
meas tran pcc_small_34_onp  when v(xpc.xpccsmall4.gate_p)=$&half fall=1 from=16.35n to=17.55n > /dev/null
let dead_small[11] = ((pcc_small_34_onn + pcc_small_34_onp - abs(pcc_small_34_onn - pcc_small_34_onp)) - (pcc_small_34_offn + pcc_small_34_offp + abs(pcc_small_34_offn - pcc_small_34_offp))) / 2

* PCC small 4 to 3, cycle 15
meas tran pcc_small_43_offn when v(xpc.xpccsmall4.gate_n)=$&half fall=1 from=18.85n to=20.05n > /dev/null
meas tran pcc_small_43_offp when v(xpc.xpccsmall4.gate_p)=$&half rise=1 from=18.85n to=20.05n > /dev/null
meas tran pcc_small_43_onn  when v(xpc.xpccsmall3.gate_n)=$&half rise=1 from=18.85n to=20.05n > /dev/null
meas tran pcc_small_43_onp  when v(xpc.xpccsmall3.gate_p)=$&half fall=1 from=18.85n to=20.05n > /dev/null
let dead_small[12] = ((pcc_small_43_onn + pcc_small_43_onp - abs(pcc_small_43_onn - pcc_small_43_onp)) - (pcc_small_43_offn + pcc_small_43_offp + abs(pcc_small_43_offn - pcc_small_43_offp))) / 2

* PCC small 3 to 2, cycle 18
meas tran pcc_small_32_offn when v(xpc.xpccsmall3.gate_n)=$&half fall=1 from=22.60n to=23.80n > /dev/null
meas tran pcc_small_32_offp when v(xpc.xpccsmall3.gate_p)=$&half rise=1 from=22.60n to=23.80n > /dev/null
meas tran pcc_small_32_onn  when v(xpc.xpccsmall2.gate_n)=$&half rise=1 from=22.60n to=23.80n > /dev/null
meas tran pcc_small_32_onp  when v(xpc.xpccsmall2.gate_p)=$&half fall=1 from=22.60n to=23.80n > /dev/null
let dead_small[13] = ((pcc_small_32_onn + pcc_small_32_onp - abs(pcc_small_32_onn - pcc_small_32_onp)) - (pcc_small_32_offn + pcc_small_32_offp + abs(pcc_small_32_offn - pcc_small_32_offp))) / 2

* PCC small 2 to 1, cycle 21
meas tran pcc_small_21_offn when v(xpc.xpccsmall2.gate_n)=$&half fall=1 from=26.35n to=27.55n > /dev/null
meas tran pcc_small_21_offp when v(xpc.xpccsmall2.gate_p)=$&half rise=1 from=26.35n to=27.55n > /dev/null
meas tran pcc_small_21_onn  when v(xpc.xpccsmall1.gate_n)=$&half rise=1 from=26.35n to=27.55n > /dev/null
meas tran pcc_small_21_onp  when v(xpc.xpccsmall1.gate_p)=$&half fall=1 from=26.35n to=27.55n > /dev/null
let dead_small[14] = ((pcc_small_21_onn + pcc_small_21_onp - abs(pcc_small_21_onn - pcc_small_21_onp)) - (pcc_small_21_offn + pcc_small_21_offp + abs(pcc_small_21_offn - pcc_small_21_offp))) / 2

* PCC small 1 to 0, cycle 24
meas tran pcc_small_10_offn when v(xpc.xpccsmall1.gate_n)=$&half fall=1 from=30.10n to=31.30n > /dev/null
meas tran pcc_small_10_offp when v(xpc.xpccsmall1.gate_p)=$&half rise=1 from=30.10n to=31.30n > /dev/null
meas tran pcc_small_10_onn  when v(xpc.xpccsmall0.gate_n)=$&half rise=1 from=30.10n to=31.30n > /dev/null
meas tran pcc_small_10_onp  when v(xpc.xpccsmall0.gate_p)=$&half fall=1 from=30.10n to=31.30n > /dev/null
let dead_small[15] = ((pcc_small_10_onn + pcc_small_10_onp - abs(pcc_small_10_onn - pcc_small_10_onp)) - (pcc_small_10_offn + pcc_small_10_offp + abs(pcc_small_10_offn - pcc_small_10_offp))) / 2

* PCC fast 0 to 2, cycle 33
meas tran pcc_fast_02_offn when v(xpc.xpccfast0.gate_n)=$&half fall=1 from=41.35n to=42.55n > /dev/null
meas tran pcc_fast_02_offp when v(xpc.xpccfast0.gate_p)=$&half rise=1 from=41.35n to=42.55n > /dev/null
meas tran pcc_fast_02_onn  when v(xpc.xpccfast2.gate_n)=$&half rise=1 from=41.35n to=42.55n > /dev/null
meas tran pcc_fast_02_onp  when v(xpc.xpccfast2.gate_p)=$&half fall=1 from=41.35n to=42.55n > /dev/null
let dead_fast[4] = ((pcc_fast_02_onn + pcc_fast_02_onp - abs(pcc_fast_02_onn - pcc_fast_02_onp)) - (pcc_fast_02_offn + pcc_fast_02_offp + abs(pcc_fast_02_offn - pcc_fast_02_offp))) / 2

* PCC fast 2 to 4, cycle 34
meas tran pcc_fast_24_offn when v(xpc.xpccfast2.gate_n)=$&half fall=1 from=42.60n to=43.80n > /dev/null
meas tran pcc_fast_24_offp when v(xpc.xpccfast2.gate_p)=$&half rise=1 from=42.60n to=43.80n > /dev/null
meas tran pcc_fast_24_onn  when v(xpc.xpccfast4.gate_n)=$&half rise=1 from=42.60n to=43.80n > /dev/null
meas tran pcc_fast_24_onp  when v(xpc.xpccfast4.gate_p)=$&half fall=1 from=42.60n to=43.80n > /dev/null
let dead_fast[5] = ((pcc_fast_24_onn + pcc_fast_24_onp - abs(pcc_fast_24_onn - pcc_fast_24_onp)) - (pcc_fast_24_offn + pcc_fast_24_offp + abs(pcc_fast_24_offn - pcc_fast_24_offp))) / 2

* PCC fast 4 to 2, cycle 36
meas tran pcc_fast_42_offn when v(xpc.xpccfast4.gate_n)=$&half fall=1 from=45.10n to=46.30n > /dev/null
meas tran pcc_fast_42_offp when v(xpc.xpccfast4.gate_p)=$&half rise=1 from=45.10n to=46.30n > /dev/null
meas tran pcc_fast_42_onn  when v(xpc.xpccfast2.gate_n)=$&half rise=1 from=45.10n to=46.30n > /dev/null
meas tran pcc_fast_42_onp  when v(xpc.xpccfast2.gate_p)=$&half fall=1 from=45.10n to=46.30n > /dev/null
let dead_fast[6] = ((pcc_fast_42_onn + pcc_fast_42_onp - abs(pcc_fast_42_onn - pcc_fast_42_onp)) - (pcc_fast_42_offn + pcc_fast_42_offp + abs(pcc_fast_42_offn - pcc_fast_42_offp))) / 2

* PCC fast 2 to 0, cycle 37
meas tran pcc_fast_20_offn when v(xpc.xpccfast2.gate_n)=$&half fall=1 from=46.35n to=47.55n > /dev/null
meas tran pcc_fast_20_offp when v(xpc.xpccfast2.gate_p)=$&half rise=1 from=46.35n to=47.55n > /dev/null
meas tran pcc_fast_20_onn  when v(xpc.xpccfast0.gate_n)=$&half rise=1 from=46.35n to=47.55n > /dev/null
meas tran pcc_fast_20_onp  when v(xpc.xpccfast0.gate_p)=$&half fall=1 from=46.35n to=47.55n > /dev/null
let dead_fast[7] = ((pcc_fast_20_onn + pcc_fast_20_onp - abs(pcc_fast_20_onn - pcc_fast_20_onp)) - (pcc_fast_20_offn + pcc_fast_20_offp + abs(pcc_fast_20_offn - pcc_fast_20_offp))) / 2

* step settling, distance from the tap at the end of each mid-tap step
let pcs_error1 = abs(v(pcs) - v(t1))
let pcs_error2 = abs(v(pcs) - v(t2))
let pcs_error3 = abs(v(pcs) - v(t3))
let pcc_error1 = abs(v(pcc) - v(t1))
let pcc_error2 = abs(v(pcc) - v(t2))
let pcc_error3 = abs(v(pcc) - v(t3))
let error_le = vector(12)
let error_fast = vector(4)
meas tran pcs_le_1 find pcs_error1 at=5.08n > /dev/null
let error_le[0] = pcs_le_1
meas tran pcs_le_4 find pcs_error2 at=8.83n > /dev/null
let error_le[1] = pcs_le_4
meas tran pcs_le_7 find pcs_error3 at=12.58n > /dev/null
let error_le[2] = pcs_le_7
meas tran pcs_le_18 find pcs_error3 at=26.33n > /dev/null
let error_le[3] = pcs_le_18
meas tran pcs_le_21 find pcs_error2 at=30.08n > /dev/null
let error_le[4] = pcs_le_21
meas tran pcs_le_24 find pcs_error1 at=33.83n > /dev/null
let error_le[5] = pcs_le_24
meas tran pcs_fast_32 find pcs_error2 at=41.33n > /dev/null
let error_fast[0] = pcs_fast_32
meas tran pcs_fast_37 find pcs_error2 at=47.58n > /dev/null
let error_fast[1] = pcs_fast_37
meas tran pcc_le_4 find pcc_error1 at=8.83n > /dev/null
let error_le[6] = pcc_le_4
meas tran pcc_le_7 find pcc_error2 at=12.58n > /dev/null
let error_le[7] = pcc_le_7
meas tran pcc_le_10 find pcc_error3 at=16.33n > /dev/null
let error_le[8] = pcc_le_10
meas tran pcc_le_15 find pcc_error3 at=22.58n > /dev/null
let error_le[9] = pcc_le_15
meas tran pcc_le_18 find pcc_error2 at=26.33n > /dev/null
let error_le[10] = pcc_le_18
meas tran pcc_le_21 find pcc_error1 at=30.08n > /dev/null
let error_le[11] = pcc_le_21
meas tran pcc_fast_33 find pcc_error2 at=42.58n > /dev/null
let error_fast[2] = pcc_fast_33
meas tran pcc_fast_36 find pcc_error2 at=46.33n > /dev/null
let error_fast[3] = pcc_fast_36

* figures
let bbm_small_ps = vecmin(dead_small) * 1e12
let bbm_fast_ps = vecmin(dead_fast) * 1e12
let bbm_min_ps = (bbm_small_ps + bbm_fast_ps - abs(bbm_small_ps - bbm_fast_ps)) / 2
let step_error_le_mv = vecmax(error_le) * 1e3
let step_error_fast_mv = vecmax(error_fast) * 1e3
echo "bbm_small_ps = $&bbm_small_ps"
echo "bbm_fast_ps = $&bbm_fast_ps"
echo "bbm_min_ps = $&bbm_min_ps"
echo "step_error_le_mv = $&step_error_le_mv"
echo "step_error_fast_mv = $&step_error_fast_mv"
.endc
.end
