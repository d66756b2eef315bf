islqcam one word in fast-mode timing, real column drivers
* ------------------------------------------------------------------------------
* row.sp   one qat_row searched through its column drivers
* ------------------------------------------------------------------------------
* Written by scripts/make_row_bench.py; regenerate with 'make row-bench', do not edit.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include cells/qat_cell.sp
.include cells/qat_row_wires.sp
.include cells/sense_amp.sp
.include cells/qat_row.sp
.include cells/ecrl_buf.sp
.include cells/pcc_gate.sp
.include cells/vref_filter.sp

.param vt2 = {0.58*vddpc}
.param vref_offset = 0.25

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Writes take nine cycles and fast searches eight, from the cycle-0 edges below.
* Stored word 0xC3A5 is searched first. A second write stores its complement
* with bits 2, 9 and 13 as X, and a third stores 0x0000.
*
*   start (ns)  operation      data or key  care or mask  match
*         3.00  write          0xC3A5       0xFFFF
*        14.25  match          0xC3A5       0x0000        1
*        24.25  miss0          0xC3A4       0x0000        0
*        34.25  miss15         0x43A5       0x0000        0
*        44.25  miss7          0xC325       0x0000        0
*        54.25  miss_all       0x3C5A       0x0000        0
*        64.25  all_x          0x3C5A       0xFFFF        1
*        74.25  key_x          0xC1B5       0x0210        1
*        84.25  write          0x3C5A       0xDDFB
*        95.50  stored_x       0x1E5E       0x0000        1
*       105.50  stored_x_miss  0x1E1E       0x0000        0
*       115.50  write          0x0000       0xFFFF
*       126.75  zero_miss      0xFFFF       0x0000        0
*       136.75  zero_masked    0xFFFF       0xFFFF        1
*       146.75  zero_match     0x0000       0x0000        1

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* The supply node is not called vdd, because ngspice replaces a node name that
* equals a parameter when it stands beyond the 100th node of an instance line.
VDD   supply 0 {vdd}
VDDPC vddpc 0 {vddpc}
VREF  vref_src 0 {vdd-vref_offset}
RREF  vref_src vref 500
XREF  vref vrefi supply 0 vref_filter

* ------------------------------------------------------------------------------
* Power clocks
* ------------------------------------------------------------------------------

* Each source stands in for the tank and supply it is switched to, and the
* series resistor for the on-resistance of the fast switch set.
VPCS pcs_src 0 pwl(0.00n 0 4.25n 0 4.30n {vt2} 5.50n {vt2} 5.55n {vddpc} 10.50n {vddpc}
+ 10.55n {vt2} 11.75n {vt2} 11.80n 0 14.25n 0 14.30n {vt2} 15.50n {vt2}
+ 15.55n {vddpc} 20.50n {vddpc} 20.55n {vt2} 21.75n {vt2} 21.80n 0 24.25n 0
+ 24.30n {vt2} 25.50n {vt2} 25.55n {vddpc} 30.50n {vddpc} 30.55n {vt2} 31.75n {vt2}
+ 31.80n 0 34.25n 0 34.30n {vt2} 35.50n {vt2} 35.55n {vddpc} 40.50n {vddpc}
+ 40.55n {vt2} 41.75n {vt2} 41.80n 0 44.25n 0 44.30n {vt2} 45.50n {vt2}
+ 45.55n {vddpc} 50.50n {vddpc} 50.55n {vt2} 51.75n {vt2} 51.80n 0 54.25n 0
+ 54.30n {vt2} 55.50n {vt2} 55.55n {vddpc} 60.50n {vddpc} 60.55n {vt2} 61.75n {vt2}
+ 61.80n 0 64.25n 0 64.30n {vt2} 65.50n {vt2} 65.55n {vddpc} 70.50n {vddpc}
+ 70.55n {vt2} 71.75n {vt2} 71.80n 0 74.25n 0 74.30n {vt2} 75.50n {vt2}
+ 75.55n {vddpc} 80.50n {vddpc} 80.55n {vt2} 81.75n {vt2} 81.80n 0 85.50n 0
+ 85.55n {vt2} 86.75n {vt2} 86.80n {vddpc} 91.75n {vddpc} 91.80n {vt2} 93.00n {vt2}
+ 93.05n 0 95.50n 0 95.55n {vt2} 96.75n {vt2} 96.80n {vddpc} 101.75n {vddpc}
+ 101.80n {vt2} 103.00n {vt2} 103.05n 0 105.50n 0 105.55n {vt2} 106.75n {vt2}
+ 106.80n {vddpc} 111.75n {vddpc} 111.80n {vt2} 113.00n {vt2} 113.05n 0 116.75n 0
+ 116.80n {vt2} 118.00n {vt2} 118.05n {vddpc} 123.00n {vddpc} 123.05n {vt2}
+ 124.25n {vt2} 124.30n 0 126.75n 0 126.80n {vt2} 128.00n {vt2} 128.05n {vddpc}
+ 133.00n {vddpc} 133.05n {vt2} 134.25n {vt2} 134.30n 0 136.75n 0 136.80n {vt2}
+ 138.00n {vt2} 138.05n {vddpc} 143.00n {vddpc} 143.05n {vt2} 144.25n {vt2}
+ 144.30n 0 146.75n 0 146.80n {vt2} 148.00n {vt2} 148.05n {vddpc} 153.00n {vddpc}
+ 153.05n {vt2} 154.25n {vt2} 154.30n 0)
RPCS pcs_src pcs 150
VPCC pcc_src 0 pwl(0.00n 0 15.50n 0 15.55n {vt2} 16.75n {vt2} 16.80n {vddpc} 19.25n {vddpc}
+ 19.30n {vt2} 20.50n {vt2} 20.55n 0 25.50n 0 25.55n {vt2} 26.75n {vt2}
+ 26.80n {vddpc} 29.25n {vddpc} 29.30n {vt2} 30.50n {vt2} 30.55n 0 35.50n 0
+ 35.55n {vt2} 36.75n {vt2} 36.80n {vddpc} 39.25n {vddpc} 39.30n {vt2} 40.50n {vt2}
+ 40.55n 0 45.50n 0 45.55n {vt2} 46.75n {vt2} 46.80n {vddpc} 49.25n {vddpc}
+ 49.30n {vt2} 50.50n {vt2} 50.55n 0 55.50n 0 55.55n {vt2} 56.75n {vt2}
+ 56.80n {vddpc} 59.25n {vddpc} 59.30n {vt2} 60.50n {vt2} 60.55n 0 65.50n 0
+ 65.55n {vt2} 66.75n {vt2} 66.80n {vddpc} 69.25n {vddpc} 69.30n {vt2} 70.50n {vt2}
+ 70.55n 0 75.50n 0 75.55n {vt2} 76.75n {vt2} 76.80n {vddpc} 79.25n {vddpc}
+ 79.30n {vt2} 80.50n {vt2} 80.55n 0 96.75n 0 96.80n {vt2} 98.00n {vt2}
+ 98.05n {vddpc} 100.50n {vddpc} 100.55n {vt2} 101.75n {vt2} 101.80n 0 106.75n 0
+ 106.80n {vt2} 108.00n {vt2} 108.05n {vddpc} 110.50n {vddpc} 110.55n {vt2}
+ 111.75n {vt2} 111.80n 0 128.00n 0 128.05n {vt2} 129.25n {vt2} 129.30n {vddpc}
+ 131.75n {vddpc} 131.80n {vt2} 133.00n {vt2} 133.05n 0 138.00n 0 138.05n {vt2}
+ 139.25n {vt2} 139.30n {vddpc} 141.75n {vddpc} 141.80n {vt2} 143.00n {vt2}
+ 143.05n 0 148.00n 0 148.05n {vt2} 149.25n {vt2} 149.30n {vddpc} 151.75n {vddpc}
+ 151.80n {vt2} 153.00n {vt2} 153.05n 0)
RPCC pcc_src pcc 150
VPCW pcw_src 0 pwl(0.00n 0 4.25n 0 4.30n {vt2} 5.50n {vt2} 5.55n {vddpc} 10.50n {vddpc}
+ 10.55n {vt2} 11.75n {vt2} 11.80n 0 85.50n 0 85.55n {vt2} 86.75n {vt2}
+ 86.80n {vddpc} 91.75n {vddpc} 91.80n {vt2} 93.00n {vt2} 93.05n 0 116.75n 0
+ 116.80n {vt2} 118.00n {vt2} 118.05n {vddpc} 123.00n {vddpc} 123.05n {vt2}
+ 124.25n {vt2} 124.30n 0)
RPCW pcw_src pcw 150

* ------------------------------------------------------------------------------
* Row control through standard-cell buffers
* ------------------------------------------------------------------------------

* The capacitors stand for the other 15 words and the trunk wire.
VPRE_N pre_n_src 0 pwl(0.00n 0 15.50n 0 15.55n {vdd} 21.75n {vdd} 21.80n 0 25.50n 0 25.55n {vdd}
+ 31.75n {vdd} 31.80n 0 35.50n 0 35.55n {vdd} 41.75n {vdd} 41.80n 0 45.50n 0
+ 45.55n {vdd} 51.75n {vdd} 51.80n 0 55.50n 0 55.55n {vdd} 61.75n {vdd} 61.80n 0
+ 65.50n 0 65.55n {vdd} 71.75n {vdd} 71.80n 0 75.50n 0 75.55n {vdd} 81.75n {vdd}
+ 81.80n 0 96.75n 0 96.80n {vdd} 103.00n {vdd} 103.05n 0 106.75n 0 106.80n {vdd}
+ 113.00n {vdd} 113.05n 0 128.00n 0 128.05n {vdd} 134.25n {vdd} 134.30n 0 138.00n 0
+ 138.05n {vdd} 144.25n {vdd} 144.30n 0 148.00n 0 148.05n {vdd} 154.25n {vdd}
+ 154.30n 0)
RPRE_N pre_n_src pre_n_in 500
XPRE_N pre_n pre_n_in supply 0 sg13g2_buf_8
CPRE_N pre_n 0 150f
VEVAL eval_src 0 pwl(0.00n 0 16.75n 0 16.80n {vdd} 19.25n {vdd} 19.30n 0 26.75n 0 26.80n {vdd}
+ 29.25n {vdd} 29.30n 0 36.75n 0 36.80n {vdd} 39.25n {vdd} 39.30n 0 46.75n 0
+ 46.80n {vdd} 49.25n {vdd} 49.30n 0 56.75n 0 56.80n {vdd} 59.25n {vdd} 59.30n 0
+ 66.75n 0 66.80n {vdd} 69.25n {vdd} 69.30n 0 76.75n 0 76.80n {vdd} 79.25n {vdd}
+ 79.30n 0 98.00n 0 98.05n {vdd} 100.50n {vdd} 100.55n 0 108.00n 0 108.05n {vdd}
+ 110.50n {vdd} 110.55n 0 129.25n 0 129.30n {vdd} 131.75n {vdd} 131.80n 0 139.25n 0
+ 139.30n {vdd} 141.75n {vdd} 141.80n 0 149.25n 0 149.30n {vdd} 151.75n {vdd}
+ 151.80n 0)
REVAL eval_src eval_in 500
XEVAL eval eval_in supply 0 sg13g2_buf_8
CEVAL eval 0 100f
VSAE sae_src 0 pwl(0.00n 0 18.00n 0 18.05n {vdd} 20.50n {vdd} 20.55n 0 28.00n 0 28.05n {vdd}
+ 30.50n {vdd} 30.55n 0 38.00n 0 38.05n {vdd} 40.50n {vdd} 40.55n 0 48.00n 0
+ 48.05n {vdd} 50.50n {vdd} 50.55n 0 58.00n 0 58.05n {vdd} 60.50n {vdd} 60.55n 0
+ 68.00n 0 68.05n {vdd} 70.50n {vdd} 70.55n 0 78.00n 0 78.05n {vdd} 80.50n {vdd}
+ 80.55n 0 99.25n 0 99.30n {vdd} 101.75n {vdd} 101.80n 0 109.25n 0 109.30n {vdd}
+ 111.75n {vdd} 111.80n 0 130.50n 0 130.55n {vdd} 133.00n {vdd} 133.05n 0 140.50n 0
+ 140.55n {vdd} 143.00n {vdd} 143.05n 0 150.50n 0 150.55n {vdd} 153.00n {vdd}
+ 153.05n 0)
RSAE sae_src sae_in 500
XSAE sae sae_in supply 0 sg13g2_buf_8
CSAE sae 0 200f
VWL wl_src 0 pwl(0.00n 0 6.75n 0 6.80n {vdd} 9.25n {vdd} 9.30n 0 88.00n 0 88.05n {vdd}
+ 90.50n {vdd} 90.55n 0 119.25n 0 119.30n {vdd} 121.75n {vdd} 121.80n 0)
RWL wl_src wl_in 500
XWL wl wl_in supply 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column drivers and lines
* ------------------------------------------------------------------------------

* Line capacitors carry the column wire and the other 15 rows (about 20 fF a
* rail, 45 fF a PCCj line), less the one cell of the row under test.
* column 0
VKEY0 key0_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 23.00n {vdd} 23.05n 0 33.00n 0 33.05n {vdd}
+ 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0 125.50n 0
+ 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY0 key0_src key0 500
VKEYB0 keyb0_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 23.00n 0 23.05n {vdd} 33.00n {vdd} 33.05n 0
+ 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd} 125.50n {vdd}
+ 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB0 keyb0_src keyb0 500
VCARE0 care0_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE0 care0_src care0 500
VCAREB0 careb0_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB0 careb0_src careb0 500
VDATA0 data0_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA0 data0_src data0 500
VDATAB0 datab0_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB0 datab0_src datab0 500
VKEEP0 keep0_src 0 pwl(0.00n {vdd})
RKEEP0 keep0_src keep0 500
VKEEPB0 keepb0_src 0 pwl(0.00n 0)
RKEEPB0 keepb0_src keepb0 500
XSL0 pcs key0 keyb0 sl0 slb0 0 ecrl_buf
XPCC0 pcc care0 careb0 pcc0 pccb0 0 pcc_gate
XDL0 pcw data0 datab0 dl0 dlb0 0 ecrl_buf
XCL0 pcw keep0 keepb0 cl0 clb0 0 ecrl_buf
CSL0 sl0 0 19f
CSLB0 slb0 0 19f
CPCC0 pcc0 0 42f
CPCCB0 pccb0 0 7.5f
CDL0 dl0 0 19f
CDLB0 dlb0 0 19f
CCL0 cl0 0 19f
CCLB0 clb0 0 19f

* column 1
VKEY1 key1_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY1 key1_src key1 500
VKEYB1 keyb1_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB1 keyb1_src keyb1 500
VCARE1 care1_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE1 care1_src care1 500
VCAREB1 careb1_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB1 careb1_src careb1 500
VDATA1 data1_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA1 data1_src data1 500
VDATAB1 datab1_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB1 datab1_src datab1 500
VKEEP1 keep1_src 0 pwl(0.00n {vdd})
RKEEP1 keep1_src keep1 500
VKEEPB1 keepb1_src 0 pwl(0.00n 0)
RKEEPB1 keepb1_src keepb1 500
XSL1 pcs key1 keyb1 sl1 slb1 0 ecrl_buf
XPCC1 pcc care1 careb1 pcc1 pccb1 0 pcc_gate
XDL1 pcw data1 datab1 dl1 dlb1 0 ecrl_buf
XCL1 pcw keep1 keepb1 cl1 clb1 0 ecrl_buf
CSL1 sl1 0 19f
CSLB1 slb1 0 19f
CPCC1 pcc1 0 42f
CPCCB1 pccb1 0 7.5f
CDL1 dl1 0 19f
CDLB1 dlb1 0 19f
CCL1 cl1 0 19f
CCLB1 clb1 0 19f

* column 2
VKEY2 key2_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY2 key2_src key2 500
VKEYB2 keyb2_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0
+ 145.50n 0 145.55n {vdd})
RKEYB2 keyb2_src keyb2 500
VCARE2 care2_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE2 care2_src care2 500
VCAREB2 careb2_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB2 careb2_src careb2 500
VDATA2 data2_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA2 data2_src data2 500
VDATAB2 datab2_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB2 datab2_src datab2 500
VKEEP2 keep2_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RKEEP2 keep2_src keep2 500
VKEEPB2 keepb2_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RKEEPB2 keepb2_src keepb2 500
XSL2 pcs key2 keyb2 sl2 slb2 0 ecrl_buf
XPCC2 pcc care2 careb2 pcc2 pccb2 0 pcc_gate
XDL2 pcw data2 datab2 dl2 dlb2 0 ecrl_buf
XCL2 pcw keep2 keepb2 cl2 clb2 0 ecrl_buf
CSL2 sl2 0 19f
CSLB2 slb2 0 19f
CPCC2 pcc2 0 42f
CPCCB2 pccb2 0 7.5f
CDL2 dl2 0 19f
CDLB2 dlb2 0 19f
CCL2 cl2 0 19f
CCLB2 clb2 0 19f

* column 3
VKEY3 key3_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY3 key3_src key3 500
VKEYB3 keyb3_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB3 keyb3_src keyb3 500
VCARE3 care3_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE3 care3_src care3 500
VCAREB3 careb3_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB3 careb3_src careb3 500
VDATA3 data3_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA3 data3_src data3 500
VDATAB3 datab3_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB3 datab3_src datab3 500
VKEEP3 keep3_src 0 pwl(0.00n {vdd})
RKEEP3 keep3_src keep3 500
VKEEPB3 keepb3_src 0 pwl(0.00n 0)
RKEEPB3 keepb3_src keepb3 500
XSL3 pcs key3 keyb3 sl3 slb3 0 ecrl_buf
XPCC3 pcc care3 careb3 pcc3 pccb3 0 pcc_gate
XDL3 pcw data3 datab3 dl3 dlb3 0 ecrl_buf
XCL3 pcw keep3 keepb3 cl3 clb3 0 ecrl_buf
CSL3 sl3 0 19f
CSLB3 slb3 0 19f
CPCC3 pcc3 0 42f
CPCCB3 pccb3 0 7.5f
CDL3 dl3 0 19f
CDLB3 dlb3 0 19f
CCL3 cl3 0 19f
CCLB3 clb3 0 19f

* column 4
VKEY4 key4_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 145.50n {vdd} 145.55n 0)
RKEY4 key4_src key4 500
VKEYB4 keyb4_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 145.50n 0 145.55n {vdd})
RKEYB4 keyb4_src keyb4 500
VCARE4 care4_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 94.25n 0 94.30n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE4 care4_src care4 500
VCAREB4 careb4_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 94.25n {vdd} 94.30n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB4 careb4_src careb4 500
VDATA4 data4_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA4 data4_src data4 500
VDATAB4 datab4_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB4 datab4_src datab4 500
VKEEP4 keep4_src 0 pwl(0.00n {vdd})
RKEEP4 keep4_src keep4 500
VKEEPB4 keepb4_src 0 pwl(0.00n 0)
RKEEPB4 keepb4_src keepb4 500
XSL4 pcs key4 keyb4 sl4 slb4 0 ecrl_buf
XPCC4 pcc care4 careb4 pcc4 pccb4 0 pcc_gate
XDL4 pcw data4 datab4 dl4 dlb4 0 ecrl_buf
XCL4 pcw keep4 keepb4 cl4 clb4 0 ecrl_buf
CSL4 sl4 0 19f
CSLB4 slb4 0 19f
CPCC4 pcc4 0 42f
CPCCB4 pccb4 0 7.5f
CDL4 dl4 0 19f
CDLB4 dlb4 0 19f
CCL4 cl4 0 19f
CCLB4 clb4 0 19f

* column 5
VKEY5 key5_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd}
+ 94.25n {vdd} 94.30n 0 125.50n 0 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY5 key5_src key5 500
VKEYB5 keyb5_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0
+ 94.25n 0 94.30n {vdd} 125.50n {vdd} 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB5 keyb5_src keyb5 500
VCARE5 care5_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE5 care5_src care5 500
VCAREB5 careb5_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB5 careb5_src careb5 500
VDATA5 data5_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA5 data5_src data5 500
VDATAB5 datab5_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB5 datab5_src datab5 500
VKEEP5 keep5_src 0 pwl(0.00n {vdd})
RKEEP5 keep5_src keep5 500
VKEEPB5 keepb5_src 0 pwl(0.00n 0)
RKEEPB5 keepb5_src keepb5 500
XSL5 pcs key5 keyb5 sl5 slb5 0 ecrl_buf
XPCC5 pcc care5 careb5 pcc5 pccb5 0 pcc_gate
XDL5 pcw data5 datab5 dl5 dlb5 0 ecrl_buf
XCL5 pcw keep5 keepb5 cl5 clb5 0 ecrl_buf
CSL5 sl5 0 19f
CSLB5 slb5 0 19f
CPCC5 pcc5 0 42f
CPCCB5 pccb5 0 7.5f
CDL5 dl5 0 19f
CDLB5 dlb5 0 19f
CCL5 cl5 0 19f
CCLB5 clb5 0 19f

* column 6
VKEY6 key6_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 104.25n {vdd} 104.30n 0 125.50n 0 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY6 key6_src key6 500
VKEYB6 keyb6_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 104.25n 0 104.30n {vdd} 125.50n {vdd} 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB6 keyb6_src keyb6 500
VCARE6 care6_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE6 care6_src care6 500
VCAREB6 careb6_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB6 careb6_src careb6 500
VDATA6 data6_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA6 data6_src data6 500
VDATAB6 datab6_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB6 datab6_src datab6 500
VKEEP6 keep6_src 0 pwl(0.00n {vdd})
RKEEP6 keep6_src keep6 500
VKEEPB6 keepb6_src 0 pwl(0.00n 0)
RKEEPB6 keepb6_src keepb6 500
XSL6 pcs key6 keyb6 sl6 slb6 0 ecrl_buf
XPCC6 pcc care6 careb6 pcc6 pccb6 0 pcc_gate
XDL6 pcw data6 datab6 dl6 dlb6 0 ecrl_buf
XCL6 pcw keep6 keepb6 cl6 clb6 0 ecrl_buf
CSL6 sl6 0 19f
CSLB6 slb6 0 19f
CPCC6 pcc6 0 42f
CPCCB6 pccb6 0 7.5f
CDL6 dl6 0 19f
CDLB6 dlb6 0 19f
CCL6 cl6 0 19f
CCLB6 clb6 0 19f

* column 7
VKEY7 key7_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 43.00n {vdd} 43.05n 0 73.00n 0 73.05n {vdd}
+ 94.25n {vdd} 94.30n 0 125.50n 0 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY7 key7_src key7 500
VKEYB7 keyb7_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 43.00n 0 43.05n {vdd} 73.00n {vdd} 73.05n 0
+ 94.25n 0 94.30n {vdd} 125.50n {vdd} 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB7 keyb7_src keyb7 500
VCARE7 care7_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE7 care7_src care7 500
VCAREB7 careb7_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB7 careb7_src careb7 500
VDATA7 data7_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA7 data7_src data7 500
VDATAB7 datab7_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB7 datab7_src datab7 500
VKEEP7 keep7_src 0 pwl(0.00n {vdd})
RKEEP7 keep7_src keep7 500
VKEEPB7 keepb7_src 0 pwl(0.00n 0)
RKEEPB7 keepb7_src keepb7 500
XSL7 pcs key7 keyb7 sl7 slb7 0 ecrl_buf
XPCC7 pcc care7 careb7 pcc7 pccb7 0 pcc_gate
XDL7 pcw data7 datab7 dl7 dlb7 0 ecrl_buf
XCL7 pcw keep7 keepb7 cl7 clb7 0 ecrl_buf
CSL7 sl7 0 19f
CSLB7 slb7 0 19f
CPCC7 pcc7 0 42f
CPCCB7 pccb7 0 7.5f
CDL7 dl7 0 19f
CDLB7 dlb7 0 19f
CCL7 cl7 0 19f
CCLB7 clb7 0 19f

* column 8
VKEY8 key8_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd}
+ 94.25n {vdd} 94.30n 0 125.50n 0 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY8 key8_src key8 500
VKEYB8 keyb8_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0
+ 94.25n 0 94.30n {vdd} 125.50n {vdd} 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB8 keyb8_src keyb8 500
VCARE8 care8_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE8 care8_src care8 500
VCAREB8 careb8_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB8 careb8_src careb8 500
VDATA8 data8_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA8 data8_src data8 500
VDATAB8 datab8_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB8 datab8_src datab8 500
VKEEP8 keep8_src 0 pwl(0.00n {vdd})
RKEEP8 keep8_src keep8 500
VKEEPB8 keepb8_src 0 pwl(0.00n 0)
RKEEPB8 keepb8_src keepb8 500
XSL8 pcs key8 keyb8 sl8 slb8 0 ecrl_buf
XPCC8 pcc care8 careb8 pcc8 pccb8 0 pcc_gate
XDL8 pcw data8 datab8 dl8 dlb8 0 ecrl_buf
XCL8 pcw keep8 keepb8 cl8 clb8 0 ecrl_buf
CSL8 sl8 0 19f
CSLB8 slb8 0 19f
CPCC8 pcc8 0 42f
CPCCB8 pccb8 0 7.5f
CDL8 dl8 0 19f
CDLB8 dlb8 0 19f
CCL8 cl8 0 19f
CCLB8 clb8 0 19f

* column 9
VKEY9 key9_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 53.00n {vdd} 53.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY9 key9_src key9 500
VKEYB9 keyb9_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 53.00n 0 53.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB9 keyb9_src keyb9 500
VCARE9 care9_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 94.25n 0 94.30n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE9 care9_src care9 500
VCAREB9 careb9_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 94.25n {vdd} 94.30n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB9 careb9_src careb9 500
VDATA9 data9_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA9 data9_src data9 500
VDATAB9 datab9_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB9 datab9_src datab9 500
VKEEP9 keep9_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RKEEP9 keep9_src keep9 500
VKEEPB9 keepb9_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RKEEPB9 keepb9_src keepb9 500
XSL9 pcs key9 keyb9 sl9 slb9 0 ecrl_buf
XPCC9 pcc care9 careb9 pcc9 pccb9 0 pcc_gate
XDL9 pcw data9 datab9 dl9 dlb9 0 ecrl_buf
XCL9 pcw keep9 keepb9 cl9 clb9 0 ecrl_buf
CSL9 sl9 0 19f
CSLB9 slb9 0 19f
CPCC9 pcc9 0 42f
CPCCB9 pccb9 0 7.5f
CDL9 dl9 0 19f
CDLB9 dlb9 0 19f
CCL9 cl9 0 19f
CCLB9 clb9 0 19f

* column 10
VKEY10 key10_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY10 key10_src key10 500
VKEYB10 keyb10_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB10 keyb10_src keyb10 500
VCARE10 care10_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE10 care10_src care10 500
VCAREB10 careb10_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB10 careb10_src careb10 500
VDATA10 data10_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA10 data10_src data10 500
VDATAB10 datab10_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB10 datab10_src datab10 500
VKEEP10 keep10_src 0 pwl(0.00n {vdd})
RKEEP10 keep10_src keep10 500
VKEEPB10 keepb10_src 0 pwl(0.00n 0)
RKEEPB10 keepb10_src keepb10 500
XSL10 pcs key10 keyb10 sl10 slb10 0 ecrl_buf
XPCC10 pcc care10 careb10 pcc10 pccb10 0 pcc_gate
XDL10 pcw data10 datab10 dl10 dlb10 0 ecrl_buf
XCL10 pcw keep10 keepb10 cl10 clb10 0 ecrl_buf
CSL10 sl10 0 19f
CSLB10 slb10 0 19f
CPCC10 pcc10 0 42f
CPCCB10 pccb10 0 7.5f
CDL10 dl10 0 19f
CDLB10 dlb10 0 19f
CCL10 cl10 0 19f
CCLB10 clb10 0 19f

* column 11
VKEY11 key11_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY11 key11_src key11 500
VKEYB11 keyb11_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB11 keyb11_src keyb11 500
VCARE11 care11_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE11 care11_src care11 500
VCAREB11 careb11_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB11 careb11_src careb11 500
VDATA11 data11_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA11 data11_src data11 500
VDATAB11 datab11_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB11 datab11_src datab11 500
VKEEP11 keep11_src 0 pwl(0.00n {vdd})
RKEEP11 keep11_src keep11 500
VKEEPB11 keepb11_src 0 pwl(0.00n 0)
RKEEPB11 keepb11_src keepb11 500
XSL11 pcs key11 keyb11 sl11 slb11 0 ecrl_buf
XPCC11 pcc care11 careb11 pcc11 pccb11 0 pcc_gate
XDL11 pcw data11 datab11 dl11 dlb11 0 ecrl_buf
XCL11 pcw keep11 keepb11 cl11 clb11 0 ecrl_buf
CSL11 sl11 0 19f
CSLB11 slb11 0 19f
CPCC11 pcc11 0 42f
CPCCB11 pccb11 0 7.5f
CDL11 dl11 0 19f
CDLB11 dlb11 0 19f
CCL11 cl11 0 19f
CCLB11 clb11 0 19f

* column 12
VKEY12 key12_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY12 key12_src key12 500
VKEYB12 keyb12_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0
+ 145.50n 0 145.55n {vdd})
RKEYB12 keyb12_src keyb12 500
VCARE12 care12_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE12 care12_src care12 500
VCAREB12 careb12_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB12 careb12_src careb12 500
VDATA12 data12_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA12 data12_src data12 500
VDATAB12 datab12_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB12 datab12_src datab12 500
VKEEP12 keep12_src 0 pwl(0.00n {vdd})
RKEEP12 keep12_src keep12 500
VKEEPB12 keepb12_src 0 pwl(0.00n 0)
RKEEPB12 keepb12_src keepb12 500
XSL12 pcs key12 keyb12 sl12 slb12 0 ecrl_buf
XPCC12 pcc care12 careb12 pcc12 pccb12 0 pcc_gate
XDL12 pcw data12 datab12 dl12 dlb12 0 ecrl_buf
XCL12 pcw keep12 keepb12 cl12 clb12 0 ecrl_buf
CSL12 sl12 0 19f
CSLB12 slb12 0 19f
CPCC12 pcc12 0 42f
CPCCB12 pccb12 0 7.5f
CDL12 dl12 0 19f
CDLB12 dlb12 0 19f
CCL12 cl12 0 19f
CCLB12 clb12 0 19f

* column 13
VKEY13 key13_src 0 pwl(0.00n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 125.50n 0 125.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RKEY13 key13_src key13 500
VKEYB13 keyb13_src 0 pwl(0.00n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 125.50n {vdd} 125.55n 0
+ 145.50n 0 145.55n {vdd})
RKEYB13 keyb13_src keyb13 500
VCARE13 care13_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE13 care13_src care13 500
VCAREB13 careb13_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB13 careb13_src careb13 500
VDATA13 data13_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RDATA13 data13_src data13 500
VDATAB13 datab13_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RDATAB13 datab13_src datab13 500
VKEEP13 keep13_src 0 pwl(0.00n {vdd} 83.00n {vdd} 83.05n 0 114.25n 0 114.30n {vdd})
RKEEP13 keep13_src keep13 500
VKEEPB13 keepb13_src 0 pwl(0.00n 0 83.00n 0 83.05n {vdd} 114.25n {vdd} 114.30n 0)
RKEEPB13 keepb13_src keepb13 500
XSL13 pcs key13 keyb13 sl13 slb13 0 ecrl_buf
XPCC13 pcc care13 careb13 pcc13 pccb13 0 pcc_gate
XDL13 pcw data13 datab13 dl13 dlb13 0 ecrl_buf
XCL13 pcw keep13 keepb13 cl13 clb13 0 ecrl_buf
CSL13 sl13 0 19f
CSLB13 slb13 0 19f
CPCC13 pcc13 0 42f
CPCCB13 pccb13 0 7.5f
CDL13 dl13 0 19f
CDLB13 dlb13 0 19f
CCL13 cl13 0 19f
CCLB13 clb13 0 19f

* column 14
VKEY14 key14_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd}
+ 94.25n {vdd} 94.30n 0 125.50n 0 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY14 key14_src key14 500
VKEYB14 keyb14_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0
+ 94.25n 0 94.30n {vdd} 125.50n {vdd} 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB14 keyb14_src keyb14 500
VCARE14 care14_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE14 care14_src care14 500
VCAREB14 careb14_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB14 careb14_src careb14 500
VDATA14 data14_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA14 data14_src data14 500
VDATAB14 datab14_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB14 datab14_src datab14 500
VKEEP14 keep14_src 0 pwl(0.00n {vdd})
RKEEP14 keep14_src keep14 500
VKEEPB14 keepb14_src 0 pwl(0.00n 0)
RKEEPB14 keepb14_src keepb14 500
XSL14 pcs key14 keyb14 sl14 slb14 0 ecrl_buf
XPCC14 pcc care14 careb14 pcc14 pccb14 0 pcc_gate
XDL14 pcw data14 datab14 dl14 dlb14 0 ecrl_buf
XCL14 pcw keep14 keepb14 cl14 clb14 0 ecrl_buf
CSL14 sl14 0 19f
CSLB14 slb14 0 19f
CPCC14 pcc14 0 42f
CPCCB14 pccb14 0 7.5f
CDL14 dl14 0 19f
CDLB14 dlb14 0 19f
CCL14 cl14 0 19f
CCLB14 clb14 0 19f

* column 15
VKEY15 key15_src 0 pwl(0.00n 0 13.00n 0 13.05n {vdd} 33.00n {vdd} 33.05n 0 43.00n 0 43.05n {vdd}
+ 53.00n {vdd} 53.05n 0 73.00n 0 73.05n {vdd} 94.25n {vdd} 94.30n 0 125.50n 0
+ 125.55n {vdd} 145.50n {vdd} 145.55n 0)
RKEY15 key15_src key15 500
VKEYB15 keyb15_src 0 pwl(0.00n {vdd} 13.00n {vdd} 13.05n 0 33.00n 0 33.05n {vdd} 43.00n {vdd} 43.05n 0
+ 53.00n 0 53.05n {vdd} 73.00n {vdd} 73.05n 0 94.25n 0 94.30n {vdd} 125.50n {vdd}
+ 125.55n 0 145.50n 0 145.55n {vdd})
RKEYB15 keyb15_src keyb15 500
VCARE15 care15_src 0 pwl(0.00n {vdd} 63.00n {vdd} 63.05n 0 73.00n 0 73.05n {vdd} 135.50n {vdd} 135.55n 0
+ 145.50n 0 145.55n {vdd})
RCARE15 care15_src care15 500
VCAREB15 careb15_src 0 pwl(0.00n 0 63.00n 0 63.05n {vdd} 73.00n {vdd} 73.05n 0 135.50n 0 135.55n {vdd}
+ 145.50n {vdd} 145.55n 0)
RCAREB15 careb15_src careb15 500
VDATA15 data15_src 0 pwl(0.00n 0 1.75n 0 1.80n {vdd} 83.00n {vdd} 83.05n 0)
RDATA15 data15_src data15 500
VDATAB15 datab15_src 0 pwl(0.00n {vdd} 1.75n {vdd} 1.80n 0 83.00n 0 83.05n {vdd})
RDATAB15 datab15_src datab15 500
VKEEP15 keep15_src 0 pwl(0.00n {vdd})
RKEEP15 keep15_src keep15 500
VKEEPB15 keepb15_src 0 pwl(0.00n 0)
RKEEPB15 keepb15_src keepb15 500
XSL15 pcs key15 keyb15 sl15 slb15 0 ecrl_buf
XPCC15 pcc care15 careb15 pcc15 pccb15 0 pcc_gate
XDL15 pcw data15 datab15 dl15 dlb15 0 ecrl_buf
XCL15 pcw keep15 keepb15 cl15 clb15 0 ecrl_buf
CSL15 sl15 0 19f
CSLB15 slb15 0 19f
CPCC15 pcc15 0 42f
CPCCB15 pccb15 0 7.5f
CDL15 dl15 0 19f
CDLB15 dlb15 0 19f
CCL15 cl15 0 19f
CCLB15 clb15 0 19f

* ------------------------------------------------------------------------------
* Word under test
* ------------------------------------------------------------------------------

XROW wl pre_n eval sae vrefi match supply 0 sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1
+ pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2 dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3
+ dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5 slb5 pcc5 pccb5 dl5 dlb5 cl5
+ clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7 dlb7 cl7 clb7 sl8 slb8
+ pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10 slb10 pcc10
+ pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14
+ slb14 pcc14 pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
XLOAD match_load match supply 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Sense amplifiers of the other 15 words
* ------------------------------------------------------------------------------

* They load VREFI with their own kickback. Their matchlines are lumped into one
* precharged node.
RMLX  supply ml_other 1k
CMLX  ml_other 0 675f
XSA1 ml_other vrefi sae match1 matchb1 supply 0 sense_amp
XSA2 ml_other vrefi sae match2 matchb2 supply 0 sense_amp
XSA3 ml_other vrefi sae match3 matchb3 supply 0 sense_amp
XSA4 ml_other vrefi sae match4 matchb4 supply 0 sense_amp
XSA5 ml_other vrefi sae match5 matchb5 supply 0 sense_amp
XSA6 ml_other vrefi sae match6 matchb6 supply 0 sense_amp
XSA7 ml_other vrefi sae match7 matchb7 supply 0 sense_amp
XSA8 ml_other vrefi sae match8 matchb8 supply 0 sense_amp
XSA9 ml_other vrefi sae match9 matchb9 supply 0 sense_amp
XSA10 ml_other vrefi sae match10 matchb10 supply 0 sense_amp
XSA11 ml_other vrefi sae match11 matchb11 supply 0 sense_amp
XSA12 ml_other vrefi sae match12 matchb12 supply 0 sense_amp
XSA13 ml_other vrefi sae match13 matchb13 supply 0 sense_amp
XSA14 ml_other vrefi sae match14 matchb14 supply 0 sense_amp
XSA15 ml_other vrefi sae match15 matchb15 supply 0 sense_amp

.control
set num_threads=1
save v(xrow.ml) v(xrow.vgw) v(match) v(sae) v(pre_n) v(eval) v(vrefi) v(supply)
tran 10p 158.00n

* per search
let vhalf = v(supply)[0] / 2
let vtop = v(supply)[0]
let errors = 0
let lost = 0

* match
let ml_match = -99
let pre_match = -99
let end_match = -99
let match_match = -99
meas tran ml_match find v(xrow.ml) when v(sae)=$&vhalf rise=1
meas tran pre_match find v(xrow.ml) at=15.50n
meas tran end_match find v(xrow.ml) when v(eval)=$&vhalf fall=1
meas tran match_match find v(match) at=23.00n
if (ml_match < -9) | (pre_match < -9) | (end_match < -9) | (match_match < -9)
  let lost = lost + 1
end
if match_match < vhalf
  let errors = errors + 1
end

* miss0
let ml_miss0 = -99
let pre_miss0 = -99
let end_miss0 = -99
let match_miss0 = -99
meas tran ml_miss0 find v(xrow.ml) when v(sae)=$&vhalf rise=2
meas tran pre_miss0 find v(xrow.ml) at=25.50n
meas tran end_miss0 find v(xrow.ml) when v(eval)=$&vhalf fall=2
meas tran match_miss0 find v(match) at=33.00n
if (ml_miss0 < -9) | (pre_miss0 < -9) | (end_miss0 < -9) | (match_miss0 < -9)
  let lost = lost + 1
end
if match_miss0 > vhalf
  let errors = errors + 1
end

* miss15
let ml_miss15 = -99
let pre_miss15 = -99
let end_miss15 = -99
let match_miss15 = -99
meas tran ml_miss15 find v(xrow.ml) when v(sae)=$&vhalf rise=3
meas tran pre_miss15 find v(xrow.ml) at=35.50n
meas tran end_miss15 find v(xrow.ml) when v(eval)=$&vhalf fall=3
meas tran match_miss15 find v(match) at=43.00n
if (ml_miss15 < -9) | (pre_miss15 < -9) | (end_miss15 < -9) | (match_miss15 < -9)
  let lost = lost + 1
end
if match_miss15 > vhalf
  let errors = errors + 1
end

* miss7
let ml_miss7 = -99
let pre_miss7 = -99
let end_miss7 = -99
let match_miss7 = -99
meas tran ml_miss7 find v(xrow.ml) when v(sae)=$&vhalf rise=4
meas tran pre_miss7 find v(xrow.ml) at=45.50n
meas tran end_miss7 find v(xrow.ml) when v(eval)=$&vhalf fall=4
meas tran match_miss7 find v(match) at=53.00n
if (ml_miss7 < -9) | (pre_miss7 < -9) | (end_miss7 < -9) | (match_miss7 < -9)
  let lost = lost + 1
end
if match_miss7 > vhalf
  let errors = errors + 1
end

* miss_all
let ml_miss_all = -99
let pre_miss_all = -99
let end_miss_all = -99
let match_miss_all = -99
meas tran ml_miss_all find v(xrow.ml) when v(sae)=$&vhalf rise=5
meas tran pre_miss_all find v(xrow.ml) at=55.50n
meas tran end_miss_all find v(xrow.ml) when v(eval)=$&vhalf fall=5
meas tran match_miss_all find v(match) at=63.00n
if (ml_miss_all < -9) | (pre_miss_all < -9) | (end_miss_all < -9) | (match_miss_all < -9)
  let lost = lost + 1
end
if match_miss_all > vhalf
  let errors = errors + 1
end

* all_x
let ml_all_x = -99
let pre_all_x = -99
let end_all_x = -99
let match_all_x = -99
meas tran ml_all_x find v(xrow.ml) when v(sae)=$&vhalf rise=6
meas tran pre_all_x find v(xrow.ml) at=65.50n
meas tran end_all_x find v(xrow.ml) when v(eval)=$&vhalf fall=6
meas tran match_all_x find v(match) at=73.00n
if (ml_all_x < -9) | (pre_all_x < -9) | (end_all_x < -9) | (match_all_x < -9)
  let lost = lost + 1
end
if match_all_x < vhalf
  let errors = errors + 1
end

* key_x
let ml_key_x = -99
let pre_key_x = -99
let end_key_x = -99
let match_key_x = -99
meas tran ml_key_x find v(xrow.ml) when v(sae)=$&vhalf rise=7
meas tran pre_key_x find v(xrow.ml) at=75.50n
meas tran end_key_x find v(xrow.ml) when v(eval)=$&vhalf fall=7
meas tran match_key_x find v(match) at=83.00n
if (ml_key_x < -9) | (pre_key_x < -9) | (end_key_x < -9) | (match_key_x < -9)
  let lost = lost + 1
end
if match_key_x < vhalf
  let errors = errors + 1
end

* stored_x
let ml_stored_x = -99
let pre_stored_x = -99
let end_stored_x = -99
let match_stored_x = -99
meas tran ml_stored_x find v(xrow.ml) when v(sae)=$&vhalf rise=8
meas tran pre_stored_x find v(xrow.ml) at=96.75n
meas tran end_stored_x find v(xrow.ml) when v(eval)=$&vhalf fall=8
meas tran match_stored_x find v(match) at=104.25n
if (ml_stored_x < -9) | (pre_stored_x < -9) | (end_stored_x < -9) | (match_stored_x < -9)
  let lost = lost + 1
end
if match_stored_x < vhalf
  let errors = errors + 1
end

* stored_x_miss
let ml_stored_x_miss = -99
let pre_stored_x_miss = -99
let end_stored_x_miss = -99
let match_stored_x_miss = -99
meas tran ml_stored_x_miss find v(xrow.ml) when v(sae)=$&vhalf rise=9
meas tran pre_stored_x_miss find v(xrow.ml) at=106.75n
meas tran end_stored_x_miss find v(xrow.ml) when v(eval)=$&vhalf fall=9
meas tran match_stored_x_miss find v(match) at=114.25n
if (ml_stored_x_miss < -9) | (pre_stored_x_miss < -9) | (end_stored_x_miss < -9) | (match_stored_x_miss < -9)
  let lost = lost + 1
end
if match_stored_x_miss > vhalf
  let errors = errors + 1
end

* zero_miss
let ml_zero_miss = -99
let pre_zero_miss = -99
let end_zero_miss = -99
let match_zero_miss = -99
meas tran ml_zero_miss find v(xrow.ml) when v(sae)=$&vhalf rise=10
meas tran pre_zero_miss find v(xrow.ml) at=128.00n
meas tran end_zero_miss find v(xrow.ml) when v(eval)=$&vhalf fall=10
meas tran match_zero_miss find v(match) at=135.50n
if (ml_zero_miss < -9) | (pre_zero_miss < -9) | (end_zero_miss < -9) | (match_zero_miss < -9)
  let lost = lost + 1
end
if match_zero_miss > vhalf
  let errors = errors + 1
end

* zero_masked
let ml_zero_masked = -99
let pre_zero_masked = -99
let end_zero_masked = -99
let match_zero_masked = -99
meas tran ml_zero_masked find v(xrow.ml) when v(sae)=$&vhalf rise=11
meas tran pre_zero_masked find v(xrow.ml) at=138.00n
meas tran end_zero_masked find v(xrow.ml) when v(eval)=$&vhalf fall=11
meas tran match_zero_masked find v(match) at=145.50n
if (ml_zero_masked < -9) | (pre_zero_masked < -9) | (end_zero_masked < -9) | (match_zero_masked < -9)
  let lost = lost + 1
end
if match_zero_masked < vhalf
  let errors = errors + 1
end

* zero_match
let ml_zero_match = -99
let pre_zero_match = -99
let end_zero_match = -99
let match_zero_match = -99
meas tran ml_zero_match find v(xrow.ml) when v(sae)=$&vhalf rise=12
meas tran pre_zero_match find v(xrow.ml) at=148.00n
meas tran end_zero_match find v(xrow.ml) when v(eval)=$&vhalf fall=12
meas tran match_zero_match find v(match) at=155.50n
if (ml_zero_match < -9) | (pre_zero_match < -9) | (end_zero_match < -9) | (match_zero_match < -9)
  let lost = lost + 1
end
if match_zero_match < vhalf
  let errors = errors + 1
end

* summary
let full_low = ml_match
if ml_all_x < full_low
  let full_low = ml_all_x
end
if ml_key_x < full_low
  let full_low = ml_key_x
end
if ml_stored_x < full_low
  let full_low = ml_stored_x
end
if ml_zero_masked < full_low
  let full_low = ml_zero_masked
end
if ml_zero_match < full_low
  let full_low = ml_zero_match
end
let single_high = ml_miss0
if ml_miss15 > single_high
  let single_high = ml_miss15
end
if ml_miss7 > single_high
  let single_high = ml_miss7
end
if ml_stored_x_miss > single_high
  let single_high = ml_stored_x_miss
end
let restore_mv = 0
if abs(vtop - pre_match) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_match) * 1000
end
if abs(vtop - pre_miss0) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_miss0) * 1000
end
if abs(vtop - pre_miss15) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_miss15) * 1000
end
if abs(vtop - pre_miss7) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_miss7) * 1000
end
if abs(vtop - pre_miss_all) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_miss_all) * 1000
end
if abs(vtop - pre_all_x) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_all_x) * 1000
end
if abs(vtop - pre_key_x) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_key_x) * 1000
end
if abs(vtop - pre_stored_x) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_stored_x) * 1000
end
if abs(vtop - pre_stored_x_miss) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_stored_x_miss) * 1000
end
if abs(vtop - pre_zero_miss) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_zero_miss) * 1000
end
if abs(vtop - pre_zero_masked) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_zero_masked) * 1000
end
if abs(vtop - pre_zero_match) * 1000 > restore_mv
  let restore_mv = abs(vtop - pre_zero_match) * 1000
end
meas tran vref_before find v(vrefi) at=18.00n
meas tran vref_low min v(vrefi) from=18.00n to=19.25n
let vref_kick_mv = (vref_before - vref_low) * 1000
let errors = errors + lost
let sense_margin_mv = (full_low - single_high) * 1000
echo "errors = $&errors"
echo "sense_margin_mv = $&sense_margin_mv"
echo "restore_mv = $&restore_mv"
echo "vref_kick_mv = $&vref_kick_mv"
let ml_match_mv = ml_match * 1000
echo "ml_match_mv = $&ml_match_mv"
let ml_miss0_mv = ml_miss0 * 1000
echo "ml_miss0_mv = $&ml_miss0_mv"
let ml_miss15_mv = ml_miss15 * 1000
echo "ml_miss15_mv = $&ml_miss15_mv"
let ml_miss7_mv = ml_miss7 * 1000
echo "ml_miss7_mv = $&ml_miss7_mv"
let ml_miss_all_mv = ml_miss_all * 1000
echo "ml_miss_all_mv = $&ml_miss_all_mv"
let ml_all_x_mv = ml_all_x * 1000
echo "ml_all_x_mv = $&ml_all_x_mv"
let ml_key_x_mv = ml_key_x * 1000
echo "ml_key_x_mv = $&ml_key_x_mv"
let ml_stored_x_mv = ml_stored_x * 1000
echo "ml_stored_x_mv = $&ml_stored_x_mv"
let ml_stored_x_miss_mv = ml_stored_x_miss * 1000
echo "ml_stored_x_miss_mv = $&ml_stored_x_miss_mv"
let ml_zero_miss_mv = ml_zero_miss * 1000
echo "ml_zero_miss_mv = $&ml_zero_miss_mv"
let ml_zero_masked_mv = ml_zero_masked * 1000
echo "ml_zero_masked_mv = $&ml_zero_masked_mv"
let ml_zero_match_mv = ml_zero_match * 1000
echo "ml_zero_match_mv = $&ml_zero_match_mv"
let swing_match_mv = (vtop - end_match) * 1000
echo "swing_match_mv = $&swing_match_mv"
let swing_miss0_mv = (vtop - end_miss0) * 1000
echo "swing_miss0_mv = $&swing_miss0_mv"
let swing_miss15_mv = (vtop - end_miss15) * 1000
echo "swing_miss15_mv = $&swing_miss15_mv"
let swing_miss7_mv = (vtop - end_miss7) * 1000
echo "swing_miss7_mv = $&swing_miss7_mv"
let swing_miss_all_mv = (vtop - end_miss_all) * 1000
echo "swing_miss_all_mv = $&swing_miss_all_mv"
let swing_all_x_mv = (vtop - end_all_x) * 1000
echo "swing_all_x_mv = $&swing_all_x_mv"
let swing_key_x_mv = (vtop - end_key_x) * 1000
echo "swing_key_x_mv = $&swing_key_x_mv"
let swing_stored_x_mv = (vtop - end_stored_x) * 1000
echo "swing_stored_x_mv = $&swing_stored_x_mv"
let swing_stored_x_miss_mv = (vtop - end_stored_x_miss) * 1000
echo "swing_stored_x_miss_mv = $&swing_stored_x_miss_mv"
let swing_zero_miss_mv = (vtop - end_zero_miss) * 1000
echo "swing_zero_miss_mv = $&swing_zero_miss_mv"
let swing_zero_masked_mv = (vtop - end_zero_masked) * 1000
echo "swing_zero_masked_mv = $&swing_zero_masked_mv"
let swing_zero_match_mv = (vtop - end_zero_match) * 1000
echo "swing_zero_match_mv = $&swing_zero_match_mv"
.endc
.end
