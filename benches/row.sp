islqcam one word in fast-mode timing, real column drivers and power clock
* ------------------------------------------------------------------------------
* row.sp   one qat_row searched through the core's drivers
* ------------------------------------------------------------------------------
* Written by scripts/make_row_bench.py; regenerate with 'make row-bench', do not edit.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include cells/qat_cell.sp
.include cells/sense_amp.sp
.include cells/qat_row.sp
.include cells/ecrl_buf.sp
.include cells/pcc_gate.sp
.include cells/vref_filter.sp
.include cells/step_switch.sp
.include cells/pc_driver.sp
.include cells/col_in.sp
.include cells/wl_driver.sp
.include cells/column_wires.sp
.include cells/seq_io.sp

* The power clock and column inputs double the devices of the first bench, which
* then took more than 20 minutes at slow_cold. These are the solver settings of
* the whole-macro benches.
.options klu reltol=1e-3 method=trap rshunt=1e12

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
VDDG  vddg 0 {vddpc}
VREF  vref_src 0 {vdd-vref_offset}
RREF  vref_src vref 1000
XREF  vref vrefi supply 0 vref_filter

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------

* Each register output changes 248 ps after its clock edge, as the
* sequencer does in the whole-macro benches, and enters the core through the
* same buffers.
VPCS_S0 pcs_s0_q 0 pwl(0.000n {vdd} 4.498n {vdd} 4.548n 0 11.998n 0 12.048n {vdd} 14.498n {vdd}
+ 14.548n 0 21.998n 0 22.048n {vdd} 24.498n {vdd} 24.548n 0 31.998n 0 32.048n {vdd}
+ 34.498n {vdd} 34.548n 0 41.998n 0 42.048n {vdd} 44.498n {vdd} 44.548n 0 51.998n 0
+ 52.048n {vdd} 54.498n {vdd} 54.548n 0 61.998n 0 62.048n {vdd} 64.498n {vdd}
+ 64.548n 0 71.998n 0 72.048n {vdd} 74.498n {vdd} 74.548n 0 81.998n 0 82.048n {vdd}
+ 85.748n {vdd} 85.798n 0 93.248n 0 93.298n {vdd} 95.748n {vdd} 95.798n 0 103.248n 0
+ 103.298n {vdd} 105.748n {vdd} 105.798n 0 113.248n 0 113.298n {vdd} 116.998n {vdd}
+ 117.048n 0 124.498n 0 124.548n {vdd} 126.998n {vdd} 127.048n 0 134.498n 0
+ 134.548n {vdd} 136.998n {vdd} 137.048n 0 144.498n 0 144.548n {vdd} 146.998n {vdd}
+ 147.048n 0 154.498n 0 154.548n {vdd})
VPCS_S1 pcs_s1_q 0 pwl(0.000n 0)
VPCS_S2 pcs_s2_q 0 pwl(0.000n 0 4.498n 0 4.548n {vdd} 5.748n {vdd} 5.798n 0 10.748n 0 10.798n {vdd}
+ 11.998n {vdd} 12.048n 0 14.498n 0 14.548n {vdd} 15.748n {vdd} 15.798n 0 20.748n 0
+ 20.798n {vdd} 21.998n {vdd} 22.048n 0 24.498n 0 24.548n {vdd} 25.748n {vdd}
+ 25.798n 0 30.748n 0 30.798n {vdd} 31.998n {vdd} 32.048n 0 34.498n 0 34.548n {vdd}
+ 35.748n {vdd} 35.798n 0 40.748n 0 40.798n {vdd} 41.998n {vdd} 42.048n 0 44.498n 0
+ 44.548n {vdd} 45.748n {vdd} 45.798n 0 50.748n 0 50.798n {vdd} 51.998n {vdd}
+ 52.048n 0 54.498n 0 54.548n {vdd} 55.748n {vdd} 55.798n 0 60.748n 0 60.798n {vdd}
+ 61.998n {vdd} 62.048n 0 64.498n 0 64.548n {vdd} 65.748n {vdd} 65.798n 0 70.748n 0
+ 70.798n {vdd} 71.998n {vdd} 72.048n 0 74.498n 0 74.548n {vdd} 75.748n {vdd}
+ 75.798n 0 80.748n 0 80.798n {vdd} 81.998n {vdd} 82.048n 0 85.748n 0 85.798n {vdd}
+ 86.998n {vdd} 87.048n 0 91.998n 0 92.048n {vdd} 93.248n {vdd} 93.298n 0 95.748n 0
+ 95.798n {vdd} 96.998n {vdd} 97.048n 0 101.998n 0 102.048n {vdd} 103.248n {vdd}
+ 103.298n 0 105.748n 0 105.798n {vdd} 106.998n {vdd} 107.048n 0 111.998n 0
+ 112.048n {vdd} 113.248n {vdd} 113.298n 0 116.998n 0 117.048n {vdd} 118.248n {vdd}
+ 118.298n 0 123.248n 0 123.298n {vdd} 124.498n {vdd} 124.548n 0 126.998n 0
+ 127.048n {vdd} 128.248n {vdd} 128.298n 0 133.248n 0 133.298n {vdd} 134.498n {vdd}
+ 134.548n 0 136.998n 0 137.048n {vdd} 138.248n {vdd} 138.298n 0 143.248n 0
+ 143.298n {vdd} 144.498n {vdd} 144.548n 0 146.998n 0 147.048n {vdd} 148.248n {vdd}
+ 148.298n 0 153.248n 0 153.298n {vdd} 154.498n {vdd} 154.548n 0)
VPCS_S3 pcs_s3_q 0 pwl(0.000n 0)
VPCS_S4 pcs_s4_q 0 pwl(0.000n 0 5.748n 0 5.798n {vdd} 10.748n {vdd} 10.798n 0 15.748n 0 15.798n {vdd}
+ 20.748n {vdd} 20.798n 0 25.748n 0 25.798n {vdd} 30.748n {vdd} 30.798n 0 35.748n 0
+ 35.798n {vdd} 40.748n {vdd} 40.798n 0 45.748n 0 45.798n {vdd} 50.748n {vdd}
+ 50.798n 0 55.748n 0 55.798n {vdd} 60.748n {vdd} 60.798n 0 65.748n 0 65.798n {vdd}
+ 70.748n {vdd} 70.798n 0 75.748n 0 75.798n {vdd} 80.748n {vdd} 80.798n 0 86.998n 0
+ 87.048n {vdd} 91.998n {vdd} 92.048n 0 96.998n 0 97.048n {vdd} 101.998n {vdd}
+ 102.048n 0 106.998n 0 107.048n {vdd} 111.998n {vdd} 112.048n 0 118.248n 0
+ 118.298n {vdd} 123.248n {vdd} 123.298n 0 128.248n 0 128.298n {vdd} 133.248n {vdd}
+ 133.298n 0 138.248n 0 138.298n {vdd} 143.248n {vdd} 143.298n 0 148.248n 0
+ 148.298n {vdd} 153.248n {vdd} 153.298n 0)
VPCC_S0 pcc_s0_q 0 pwl(0.000n {vdd} 15.748n {vdd} 15.798n 0 20.748n 0 20.798n {vdd} 25.748n {vdd}
+ 25.798n 0 30.748n 0 30.798n {vdd} 35.748n {vdd} 35.798n 0 40.748n 0 40.798n {vdd}
+ 45.748n {vdd} 45.798n 0 50.748n 0 50.798n {vdd} 55.748n {vdd} 55.798n 0 60.748n 0
+ 60.798n {vdd} 65.748n {vdd} 65.798n 0 70.748n 0 70.798n {vdd} 75.748n {vdd}
+ 75.798n 0 80.748n 0 80.798n {vdd} 96.998n {vdd} 97.048n 0 101.998n 0
+ 102.048n {vdd} 106.998n {vdd} 107.048n 0 111.998n 0 112.048n {vdd} 128.248n {vdd}
+ 128.298n 0 133.248n 0 133.298n {vdd} 138.248n {vdd} 138.298n 0 143.248n 0
+ 143.298n {vdd} 148.248n {vdd} 148.298n 0 153.248n 0 153.298n {vdd})
VPCC_S1 pcc_s1_q 0 pwl(0.000n 0)
VPCC_S2 pcc_s2_q 0 pwl(0.000n 0 15.748n 0 15.798n {vdd} 16.998n {vdd} 17.048n 0 19.498n 0 19.548n {vdd}
+ 20.748n {vdd} 20.798n 0 25.748n 0 25.798n {vdd} 26.998n {vdd} 27.048n 0 29.498n 0
+ 29.548n {vdd} 30.748n {vdd} 30.798n 0 35.748n 0 35.798n {vdd} 36.998n {vdd}
+ 37.048n 0 39.498n 0 39.548n {vdd} 40.748n {vdd} 40.798n 0 45.748n 0 45.798n {vdd}
+ 46.998n {vdd} 47.048n 0 49.498n 0 49.548n {vdd} 50.748n {vdd} 50.798n 0 55.748n 0
+ 55.798n {vdd} 56.998n {vdd} 57.048n 0 59.498n 0 59.548n {vdd} 60.748n {vdd}
+ 60.798n 0 65.748n 0 65.798n {vdd} 66.998n {vdd} 67.048n 0 69.498n 0 69.548n {vdd}
+ 70.748n {vdd} 70.798n 0 75.748n 0 75.798n {vdd} 76.998n {vdd} 77.048n 0 79.498n 0
+ 79.548n {vdd} 80.748n {vdd} 80.798n 0 96.998n 0 97.048n {vdd} 98.248n {vdd}
+ 98.298n 0 100.748n 0 100.798n {vdd} 101.998n {vdd} 102.048n 0 106.998n 0
+ 107.048n {vdd} 108.248n {vdd} 108.298n 0 110.748n 0 110.798n {vdd} 111.998n {vdd}
+ 112.048n 0 128.248n 0 128.298n {vdd} 129.498n {vdd} 129.548n 0 131.998n 0
+ 132.048n {vdd} 133.248n {vdd} 133.298n 0 138.248n 0 138.298n {vdd} 139.498n {vdd}
+ 139.548n 0 141.998n 0 142.048n {vdd} 143.248n {vdd} 143.298n 0 148.248n 0
+ 148.298n {vdd} 149.498n {vdd} 149.548n 0 151.998n 0 152.048n {vdd} 153.248n {vdd}
+ 153.298n 0)
VPCC_S3 pcc_s3_q 0 pwl(0.000n 0)
VPCC_S4 pcc_s4_q 0 pwl(0.000n 0 16.998n 0 17.048n {vdd} 19.498n {vdd} 19.548n 0 26.998n 0 27.048n {vdd}
+ 29.498n {vdd} 29.548n 0 36.998n 0 37.048n {vdd} 39.498n {vdd} 39.548n 0 46.998n 0
+ 47.048n {vdd} 49.498n {vdd} 49.548n 0 56.998n 0 57.048n {vdd} 59.498n {vdd}
+ 59.548n 0 66.998n 0 67.048n {vdd} 69.498n {vdd} 69.548n 0 76.998n 0 77.048n {vdd}
+ 79.498n {vdd} 79.548n 0 98.248n 0 98.298n {vdd} 100.748n {vdd} 100.798n 0
+ 108.248n 0 108.298n {vdd} 110.748n {vdd} 110.798n 0 129.498n 0 129.548n {vdd}
+ 131.998n {vdd} 132.048n 0 139.498n 0 139.548n {vdd} 141.998n {vdd} 142.048n 0
+ 149.498n 0 149.548n {vdd} 151.998n {vdd} 152.048n 0)
VFAST fast_q 0 pwl(0.000n {vdd})
VWR_EN wr_en_q 0 pwl(0.000n 0 3.248n 0 3.298n {vdd} 13.248n {vdd} 13.298n 0 84.498n 0 84.548n {vdd}
+ 94.498n {vdd} 94.548n 0 115.748n 0 115.798n {vdd} 125.748n {vdd} 125.798n 0)
VWL_EN wl_en_q 0 pwl(0.000n 0 6.998n 0 7.048n {vdd} 9.498n {vdd} 9.548n 0 88.248n 0 88.298n {vdd}
+ 90.748n {vdd} 90.798n 0 119.498n 0 119.548n {vdd} 121.998n {vdd} 122.048n 0)
VPRE_N pre_n_q 0 pwl(0.000n 0 15.748n 0 15.798n {vdd} 21.998n {vdd} 22.048n 0 25.748n 0 25.798n {vdd}
+ 31.998n {vdd} 32.048n 0 35.748n 0 35.798n {vdd} 41.998n {vdd} 42.048n 0 45.748n 0
+ 45.798n {vdd} 51.998n {vdd} 52.048n 0 55.748n 0 55.798n {vdd} 61.998n {vdd}
+ 62.048n 0 65.748n 0 65.798n {vdd} 71.998n {vdd} 72.048n 0 75.748n 0 75.798n {vdd}
+ 81.998n {vdd} 82.048n 0 96.998n 0 97.048n {vdd} 103.248n {vdd} 103.298n 0
+ 106.998n 0 107.048n {vdd} 113.248n {vdd} 113.298n 0 128.248n 0 128.298n {vdd}
+ 134.498n {vdd} 134.548n 0 138.248n 0 138.298n {vdd} 144.498n {vdd} 144.548n 0
+ 148.248n 0 148.298n {vdd} 154.498n {vdd} 154.548n 0)
VEVAL eval_q 0 pwl(0.000n 0 16.998n 0 17.048n {vdd} 19.498n {vdd} 19.548n 0 26.998n 0 27.048n {vdd}
+ 29.498n {vdd} 29.548n 0 36.998n 0 37.048n {vdd} 39.498n {vdd} 39.548n 0 46.998n 0
+ 47.048n {vdd} 49.498n {vdd} 49.548n 0 56.998n 0 57.048n {vdd} 59.498n {vdd}
+ 59.548n 0 66.998n 0 67.048n {vdd} 69.498n {vdd} 69.548n 0 76.998n 0 77.048n {vdd}
+ 79.498n {vdd} 79.548n 0 98.248n 0 98.298n {vdd} 100.748n {vdd} 100.798n 0
+ 108.248n 0 108.298n {vdd} 110.748n {vdd} 110.798n 0 129.498n 0 129.548n {vdd}
+ 131.998n {vdd} 132.048n 0 139.498n 0 139.548n {vdd} 141.998n {vdd} 142.048n 0
+ 149.498n 0 149.548n {vdd} 151.998n {vdd} 152.048n 0)
VSAE sae_q 0 pwl(0.000n 0 18.248n 0 18.298n {vdd} 20.748n {vdd} 20.798n 0 28.248n 0 28.298n {vdd}
+ 30.748n {vdd} 30.798n 0 38.248n 0 38.298n {vdd} 40.748n {vdd} 40.798n 0 48.248n 0
+ 48.298n {vdd} 50.748n {vdd} 50.798n 0 58.248n 0 58.298n {vdd} 60.748n {vdd}
+ 60.798n 0 68.248n 0 68.298n {vdd} 70.748n {vdd} 70.798n 0 78.248n 0 78.298n {vdd}
+ 80.748n {vdd} 80.798n 0 99.498n 0 99.548n {vdd} 101.998n {vdd} 102.048n 0
+ 109.498n 0 109.548n {vdd} 111.998n {vdd} 112.048n 0 130.748n 0 130.798n {vdd}
+ 133.248n {vdd} 133.298n 0 140.748n 0 140.798n {vdd} 143.248n {vdd} 143.298n 0
+ 150.748n 0 150.798n {vdd} 153.248n {vdd} 153.298n 0)
VCLR clr_q 0 pwl(0.000n {vdd} 15.748n {vdd} 15.798n 0 21.998n 0 22.048n {vdd} 25.748n {vdd}
+ 25.798n 0 31.998n 0 32.048n {vdd} 35.748n {vdd} 35.798n 0 41.998n 0 42.048n {vdd}
+ 45.748n {vdd} 45.798n 0 51.998n 0 52.048n {vdd} 55.748n {vdd} 55.798n 0 61.998n 0
+ 62.048n {vdd} 65.748n {vdd} 65.798n 0 71.998n 0 72.048n {vdd} 75.748n {vdd}
+ 75.798n 0 81.998n 0 82.048n {vdd} 96.998n {vdd} 97.048n 0 103.248n 0
+ 103.298n {vdd} 106.998n {vdd} 107.048n 0 113.248n 0 113.298n {vdd} 128.248n {vdd}
+ 128.298n 0 134.498n 0 134.548n {vdd} 138.248n {vdd} 138.298n 0 144.498n 0
+ 144.548n {vdd} 148.248n {vdd} 148.298n 0 154.498n 0 154.548n {vdd})
VSL_EN sl_en_q 0 pwl(0.000n 0 3.248n 0 3.298n {vdd} 13.248n {vdd} 13.298n 0 14.498n 0 14.548n {vdd}
+ 23.248n {vdd} 23.298n 0 24.498n 0 24.548n {vdd} 33.248n {vdd} 33.298n 0 34.498n 0
+ 34.548n {vdd} 43.248n {vdd} 43.298n 0 44.498n 0 44.548n {vdd} 53.248n {vdd}
+ 53.298n 0 54.498n 0 54.548n {vdd} 63.248n {vdd} 63.298n 0 64.498n 0 64.548n {vdd}
+ 73.248n {vdd} 73.298n 0 74.498n 0 74.548n {vdd} 83.248n {vdd} 83.298n 0 84.498n 0
+ 84.548n {vdd} 94.498n {vdd} 94.548n 0 95.748n 0 95.798n {vdd} 104.498n {vdd}
+ 104.548n 0 105.748n 0 105.798n {vdd} 114.498n {vdd} 114.548n 0 115.748n 0
+ 115.798n {vdd} 125.748n {vdd} 125.798n 0 126.998n 0 127.048n {vdd} 135.748n {vdd}
+ 135.798n 0 136.998n 0 137.048n {vdd} 145.748n {vdd} 145.798n 0 146.998n 0
+ 147.048n {vdd} 155.748n {vdd} 155.798n 0)
VVALID valid_q 0 pwl(0.000n 0 19.498n 0 19.548n {vdd} 20.748n {vdd} 20.798n 0 29.498n 0 29.548n {vdd}
+ 30.748n {vdd} 30.798n 0 39.498n 0 39.548n {vdd} 40.748n {vdd} 40.798n 0 49.498n 0
+ 49.548n {vdd} 50.748n {vdd} 50.798n 0 59.498n 0 59.548n {vdd} 60.748n {vdd}
+ 60.798n 0 69.498n 0 69.548n {vdd} 70.748n {vdd} 70.798n 0 79.498n 0 79.548n {vdd}
+ 80.748n {vdd} 80.798n 0 100.748n 0 100.798n {vdd} 101.998n {vdd} 102.048n 0
+ 110.748n 0 110.798n {vdd} 111.998n {vdd} 112.048n 0 131.998n 0 132.048n {vdd}
+ 133.248n {vdd} 133.298n 0 141.998n 0 142.048n {vdd} 143.248n {vdd} 143.298n 0
+ 151.998n 0 152.048n {vdd} 153.248n {vdd} 153.298n 0)
XIO pcs_s0_q pcs_s1_q pcs_s2_q pcs_s3_q pcs_s4_q pcc_s0_q pcc_s1_q pcc_s2_q pcc_s3_q pcc_s4_q fast_q wr_en_q wl_en_q pre_n_q eval_q sae_q clr_q sl_en_q valid_q
+ pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4 fast wr_en wl_en pre_n eval sae clr sl_en valid supply 0 seq_io

* ------------------------------------------------------------------------------
* Power clock
* ------------------------------------------------------------------------------

Xpower pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4
+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver
.ic v(t1)={0.44*vddpc} v(t2)={0.68*vddpc} v(t3)={0.82*vddpc}

* ------------------------------------------------------------------------------
* Row controls
* ------------------------------------------------------------------------------

* The other 15 words load PRE_N with their precharge gates and wire, CLR with
* their clear gates, EVAL with their footers and SAE with their amplifiers
* (below).
CPRE_N pre_n 0 129f
CCLR   clr 0 183f
CSAE   sae 0 75f
XFOOT1 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT2 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT3 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT4 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT5 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT6 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT7 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT8 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT9 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT10 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT11 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT12 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT13 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT14 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
XFOOT15 vgw_other eval 0 0 sg13_lv_nmos w=1.5u l=0.13u
CVGW   vgw_other 0 300f
XWORD  supply supply supply supply wl_en wl supply 0 wl_driver

* ------------------------------------------------------------------------------
* Column inputs, drivers and lines
* ------------------------------------------------------------------------------

* Pins change half a cycle before the edge that samples them. The capacitors
* stand for the cells of the other 15 rows.
* column 0
VKEY0 key0_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 23.625n {vdd} 23.675n 0 33.625n 0 33.675n {vdd}
+ 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd} 94.875n {vdd} 94.925n 0 126.125n 0
+ 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY0 key0_src key0 500
VKMASK0 kmask0_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK0 kmask0_src kmask0 500
VWDATA0 wdata0_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA0 wdata0_src wdata0 500
VWCARE0 wcare0_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE0 wcare0_src wcare0 500
XCOL0 key0 kmask0 wdata0 wcare0 sl_en wr_en sla0 slab0 pca0 pcab0 dla0 dlab0 cla0 clab0 supply 0 col_in
XSL0 pcs sla0 slab0 sl0 slb0 0 ecrl_buf
XPCC0 pcc pca0 pcab0 pcc0 pccb0 0 pcc_gate
XDL0 pcw dla0 dlab0 dl0 dlb0 0 ecrl_buf
XCL0 pcw cla0 clab0 cl0 clb0 0 ecrl_buf
XWIRE0 sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 0 column_wires
CSL0 sl0 0 58f
CSLB0 slb0 0 58f
CPCC0 pcc0 0 124f
CPCCB0 pccb0 0 45f
CDL0 dl0 0 45f
CDLB0 dlb0 0 45f
CCL0 cl0 0 66f
CCLB0 clb0 0 66f

* column 1
VKEY1 key1_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY1 key1_src key1 500
VKMASK1 kmask1_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK1 kmask1_src kmask1 500
VWDATA1 wdata1_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA1 wdata1_src wdata1 500
VWCARE1 wcare1_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE1 wcare1_src wcare1 500
XCOL1 key1 kmask1 wdata1 wcare1 sl_en wr_en sla1 slab1 pca1 pcab1 dla1 dlab1 cla1 clab1 supply 0 col_in
XSL1 pcs sla1 slab1 sl1 slb1 0 ecrl_buf
XPCC1 pcc pca1 pcab1 pcc1 pccb1 0 pcc_gate
XDL1 pcw dla1 dlab1 dl1 dlb1 0 ecrl_buf
XCL1 pcw cla1 clab1 cl1 clb1 0 ecrl_buf
XWIRE1 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 0 column_wires
CSL1 sl1 0 58f
CSLB1 slb1 0 58f
CPCC1 pcc1 0 124f
CPCCB1 pccb1 0 45f
CDL1 dl1 0 45f
CDLB1 dlb1 0 45f
CCL1 cl1 0 66f
CCLB1 clb1 0 66f

* column 2
VKEY2 key2_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY2 key2_src key2 500
VKMASK2 kmask2_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK2 kmask2_src kmask2 500
VWDATA2 wdata2_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA2 wdata2_src wdata2 500
VWCARE2 wcare2_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0 114.875n 0 114.925n {vdd})
RWCARE2 wcare2_src wcare2 500
XCOL2 key2 kmask2 wdata2 wcare2 sl_en wr_en sla2 slab2 pca2 pcab2 dla2 dlab2 cla2 clab2 supply 0 col_in
XSL2 pcs sla2 slab2 sl2 slb2 0 ecrl_buf
XPCC2 pcc pca2 pcab2 pcc2 pccb2 0 pcc_gate
XDL2 pcw dla2 dlab2 dl2 dlb2 0 ecrl_buf
XCL2 pcw cla2 clab2 cl2 clb2 0 ecrl_buf
XWIRE2 sl2 slb2 pcc2 pccb2 dl2 dlb2 cl2 clb2 0 column_wires
CSL2 sl2 0 58f
CSLB2 slb2 0 58f
CPCC2 pcc2 0 124f
CPCCB2 pccb2 0 45f
CDL2 dl2 0 45f
CDLB2 dlb2 0 45f
CCL2 cl2 0 66f
CCLB2 clb2 0 66f

* column 3
VKEY3 key3_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY3 key3_src key3 500
VKMASK3 kmask3_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK3 kmask3_src kmask3 500
VWDATA3 wdata3_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA3 wdata3_src wdata3 500
VWCARE3 wcare3_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE3 wcare3_src wcare3 500
XCOL3 key3 kmask3 wdata3 wcare3 sl_en wr_en sla3 slab3 pca3 pcab3 dla3 dlab3 cla3 clab3 supply 0 col_in
XSL3 pcs sla3 slab3 sl3 slb3 0 ecrl_buf
XPCC3 pcc pca3 pcab3 pcc3 pccb3 0 pcc_gate
XDL3 pcw dla3 dlab3 dl3 dlb3 0 ecrl_buf
XCL3 pcw cla3 clab3 cl3 clb3 0 ecrl_buf
XWIRE3 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 0 column_wires
CSL3 sl3 0 58f
CSLB3 slb3 0 58f
CPCC3 pcc3 0 124f
CPCCB3 pccb3 0 45f
CDL3 dl3 0 45f
CDLB3 dlb3 0 45f
CCL3 cl3 0 66f
CCLB3 clb3 0 66f

* column 4
VKEY4 key4_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 146.125n {vdd} 146.175n 0)
RKEY4 key4_src key4 500
VKMASK4 kmask4_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 94.875n {vdd} 94.925n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK4 kmask4_src kmask4 500
VWDATA4 wdata4_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA4 wdata4_src wdata4 500
VWCARE4 wcare4_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE4 wcare4_src wcare4 500
XCOL4 key4 kmask4 wdata4 wcare4 sl_en wr_en sla4 slab4 pca4 pcab4 dla4 dlab4 cla4 clab4 supply 0 col_in
XSL4 pcs sla4 slab4 sl4 slb4 0 ecrl_buf
XPCC4 pcc pca4 pcab4 pcc4 pccb4 0 pcc_gate
XDL4 pcw dla4 dlab4 dl4 dlb4 0 ecrl_buf
XCL4 pcw cla4 clab4 cl4 clb4 0 ecrl_buf
XWIRE4 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 0 column_wires
CSL4 sl4 0 58f
CSLB4 slb4 0 58f
CPCC4 pcc4 0 124f
CPCCB4 pccb4 0 45f
CDL4 dl4 0 45f
CDLB4 dlb4 0 45f
CCL4 cl4 0 66f
CCLB4 clb4 0 66f

* column 5
VKEY5 key5_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd}
+ 94.875n {vdd} 94.925n 0 126.125n 0 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY5 key5_src key5 500
VKMASK5 kmask5_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK5 kmask5_src kmask5 500
VWDATA5 wdata5_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA5 wdata5_src wdata5 500
VWCARE5 wcare5_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE5 wcare5_src wcare5 500
XCOL5 key5 kmask5 wdata5 wcare5 sl_en wr_en sla5 slab5 pca5 pcab5 dla5 dlab5 cla5 clab5 supply 0 col_in
XSL5 pcs sla5 slab5 sl5 slb5 0 ecrl_buf
XPCC5 pcc pca5 pcab5 pcc5 pccb5 0 pcc_gate
XDL5 pcw dla5 dlab5 dl5 dlb5 0 ecrl_buf
XCL5 pcw cla5 clab5 cl5 clb5 0 ecrl_buf
XWIRE5 sl5 slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 0 column_wires
CSL5 sl5 0 58f
CSLB5 slb5 0 58f
CPCC5 pcc5 0 124f
CPCCB5 pccb5 0 45f
CDL5 dl5 0 45f
CDLB5 dlb5 0 45f
CCL5 cl5 0 66f
CCLB5 clb5 0 66f

* column 6
VKEY6 key6_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 104.875n {vdd} 104.925n 0 126.125n 0 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY6 key6_src key6 500
VKMASK6 kmask6_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK6 kmask6_src kmask6 500
VWDATA6 wdata6_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA6 wdata6_src wdata6 500
VWCARE6 wcare6_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE6 wcare6_src wcare6 500
XCOL6 key6 kmask6 wdata6 wcare6 sl_en wr_en sla6 slab6 pca6 pcab6 dla6 dlab6 cla6 clab6 supply 0 col_in
XSL6 pcs sla6 slab6 sl6 slb6 0 ecrl_buf
XPCC6 pcc pca6 pcab6 pcc6 pccb6 0 pcc_gate
XDL6 pcw dla6 dlab6 dl6 dlb6 0 ecrl_buf
XCL6 pcw cla6 clab6 cl6 clb6 0 ecrl_buf
XWIRE6 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 0 column_wires
CSL6 sl6 0 58f
CSLB6 slb6 0 58f
CPCC6 pcc6 0 124f
CPCCB6 pccb6 0 45f
CDL6 dl6 0 45f
CDLB6 dlb6 0 45f
CCL6 cl6 0 66f
CCLB6 clb6 0 66f

* column 7
VKEY7 key7_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 43.625n {vdd} 43.675n 0 73.625n 0 73.675n {vdd}
+ 94.875n {vdd} 94.925n 0 126.125n 0 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY7 key7_src key7 500
VKMASK7 kmask7_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK7 kmask7_src kmask7 500
VWDATA7 wdata7_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA7 wdata7_src wdata7 500
VWCARE7 wcare7_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE7 wcare7_src wcare7 500
XCOL7 key7 kmask7 wdata7 wcare7 sl_en wr_en sla7 slab7 pca7 pcab7 dla7 dlab7 cla7 clab7 supply 0 col_in
XSL7 pcs sla7 slab7 sl7 slb7 0 ecrl_buf
XPCC7 pcc pca7 pcab7 pcc7 pccb7 0 pcc_gate
XDL7 pcw dla7 dlab7 dl7 dlb7 0 ecrl_buf
XCL7 pcw cla7 clab7 cl7 clb7 0 ecrl_buf
XWIRE7 sl7 slb7 pcc7 pccb7 dl7 dlb7 cl7 clb7 0 column_wires
CSL7 sl7 0 58f
CSLB7 slb7 0 58f
CPCC7 pcc7 0 124f
CPCCB7 pccb7 0 45f
CDL7 dl7 0 45f
CDLB7 dlb7 0 45f
CCL7 cl7 0 66f
CCLB7 clb7 0 66f

* column 8
VKEY8 key8_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd}
+ 94.875n {vdd} 94.925n 0 126.125n 0 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY8 key8_src key8 500
VKMASK8 kmask8_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK8 kmask8_src kmask8 500
VWDATA8 wdata8_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA8 wdata8_src wdata8 500
VWCARE8 wcare8_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE8 wcare8_src wcare8 500
XCOL8 key8 kmask8 wdata8 wcare8 sl_en wr_en sla8 slab8 pca8 pcab8 dla8 dlab8 cla8 clab8 supply 0 col_in
XSL8 pcs sla8 slab8 sl8 slb8 0 ecrl_buf
XPCC8 pcc pca8 pcab8 pcc8 pccb8 0 pcc_gate
XDL8 pcw dla8 dlab8 dl8 dlb8 0 ecrl_buf
XCL8 pcw cla8 clab8 cl8 clb8 0 ecrl_buf
XWIRE8 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 0 column_wires
CSL8 sl8 0 58f
CSLB8 slb8 0 58f
CPCC8 pcc8 0 124f
CPCCB8 pccb8 0 45f
CDL8 dl8 0 45f
CDLB8 dlb8 0 45f
CCL8 cl8 0 66f
CCLB8 clb8 0 66f

* column 9
VKEY9 key9_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 53.625n {vdd} 53.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY9 key9_src key9 500
VKMASK9 kmask9_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 94.875n {vdd} 94.925n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK9 kmask9_src kmask9 500
VWDATA9 wdata9_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA9 wdata9_src wdata9 500
VWCARE9 wcare9_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0 114.875n 0 114.925n {vdd})
RWCARE9 wcare9_src wcare9 500
XCOL9 key9 kmask9 wdata9 wcare9 sl_en wr_en sla9 slab9 pca9 pcab9 dla9 dlab9 cla9 clab9 supply 0 col_in
XSL9 pcs sla9 slab9 sl9 slb9 0 ecrl_buf
XPCC9 pcc pca9 pcab9 pcc9 pccb9 0 pcc_gate
XDL9 pcw dla9 dlab9 dl9 dlb9 0 ecrl_buf
XCL9 pcw cla9 clab9 cl9 clb9 0 ecrl_buf
XWIRE9 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 0 column_wires
CSL9 sl9 0 58f
CSLB9 slb9 0 58f
CPCC9 pcc9 0 124f
CPCCB9 pccb9 0 45f
CDL9 dl9 0 45f
CDLB9 dlb9 0 45f
CCL9 cl9 0 66f
CCLB9 clb9 0 66f

* column 10
VKEY10 key10_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY10 key10_src key10 500
VKMASK10 kmask10_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK10 kmask10_src kmask10 500
VWDATA10 wdata10_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA10 wdata10_src wdata10 500
VWCARE10 wcare10_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE10 wcare10_src wcare10 500
XCOL10 key10 kmask10 wdata10 wcare10 sl_en wr_en sla10 slab10 pca10 pcab10 dla10 dlab10 cla10 clab10 supply 0 col_in
XSL10 pcs sla10 slab10 sl10 slb10 0 ecrl_buf
XPCC10 pcc pca10 pcab10 pcc10 pccb10 0 pcc_gate
XDL10 pcw dla10 dlab10 dl10 dlb10 0 ecrl_buf
XCL10 pcw cla10 clab10 cl10 clb10 0 ecrl_buf
XWIRE10 sl10 slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 0 column_wires
CSL10 sl10 0 58f
CSLB10 slb10 0 58f
CPCC10 pcc10 0 124f
CPCCB10 pccb10 0 45f
CDL10 dl10 0 45f
CDLB10 dlb10 0 45f
CCL10 cl10 0 66f
CCLB10 clb10 0 66f

* column 11
VKEY11 key11_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY11 key11_src key11 500
VKMASK11 kmask11_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK11 kmask11_src kmask11 500
VWDATA11 wdata11_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA11 wdata11_src wdata11 500
VWCARE11 wcare11_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE11 wcare11_src wcare11 500
XCOL11 key11 kmask11 wdata11 wcare11 sl_en wr_en sla11 slab11 pca11 pcab11 dla11 dlab11 cla11 clab11 supply 0 col_in
XSL11 pcs sla11 slab11 sl11 slb11 0 ecrl_buf
XPCC11 pcc pca11 pcab11 pcc11 pccb11 0 pcc_gate
XDL11 pcw dla11 dlab11 dl11 dlb11 0 ecrl_buf
XCL11 pcw cla11 clab11 cl11 clb11 0 ecrl_buf
XWIRE11 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 0 column_wires
CSL11 sl11 0 58f
CSLB11 slb11 0 58f
CPCC11 pcc11 0 124f
CPCCB11 pccb11 0 45f
CDL11 dl11 0 45f
CDLB11 dlb11 0 45f
CCL11 cl11 0 66f
CCLB11 clb11 0 66f

* column 12
VKEY12 key12_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 94.875n 0 94.925n {vdd}
+ 146.125n {vdd} 146.175n 0)
RKEY12 key12_src key12 500
VKMASK12 kmask12_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK12 kmask12_src kmask12 500
VWDATA12 wdata12_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA12 wdata12_src wdata12 500
VWCARE12 wcare12_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE12 wcare12_src wcare12 500
XCOL12 key12 kmask12 wdata12 wcare12 sl_en wr_en sla12 slab12 pca12 pcab12 dla12 dlab12 cla12 clab12 supply 0 col_in
XSL12 pcs sla12 slab12 sl12 slb12 0 ecrl_buf
XPCC12 pcc pca12 pcab12 pcc12 pccb12 0 pcc_gate
XDL12 pcw dla12 dlab12 dl12 dlb12 0 ecrl_buf
XCL12 pcw cla12 clab12 cl12 clb12 0 ecrl_buf
XWIRE12 sl12 slb12 pcc12 pccb12 dl12 dlb12 cl12 clb12 0 column_wires
CSL12 sl12 0 58f
CSLB12 slb12 0 58f
CPCC12 pcc12 0 124f
CPCCB12 pccb12 0 45f
CDL12 dl12 0 45f
CDLB12 dlb12 0 45f
CCL12 cl12 0 66f
CCLB12 clb12 0 66f

* column 13
VKEY13 key13_src 0 pwl(0.000n 0 53.625n 0 53.675n {vdd} 73.625n {vdd} 73.675n 0 126.125n 0
+ 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY13 key13_src key13 500
VKMASK13 kmask13_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK13 kmask13_src kmask13 500
VWDATA13 wdata13_src 0 pwl(0.000n 0 83.625n 0 83.675n {vdd} 114.875n {vdd} 114.925n 0)
RWDATA13 wdata13_src wdata13 500
VWCARE13 wcare13_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0 114.875n 0 114.925n {vdd})
RWCARE13 wcare13_src wcare13 500
XCOL13 key13 kmask13 wdata13 wcare13 sl_en wr_en sla13 slab13 pca13 pcab13 dla13 dlab13 cla13 clab13 supply 0 col_in
XSL13 pcs sla13 slab13 sl13 slb13 0 ecrl_buf
XPCC13 pcc pca13 pcab13 pcc13 pccb13 0 pcc_gate
XDL13 pcw dla13 dlab13 dl13 dlb13 0 ecrl_buf
XCL13 pcw cla13 clab13 cl13 clb13 0 ecrl_buf
XWIRE13 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 0 column_wires
CSL13 sl13 0 58f
CSLB13 slb13 0 58f
CPCC13 pcc13 0 124f
CPCCB13 pccb13 0 45f
CDL13 dl13 0 45f
CDLB13 dlb13 0 45f
CCL13 cl13 0 66f
CCLB13 clb13 0 66f

* column 14
VKEY14 key14_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd}
+ 94.875n {vdd} 94.925n 0 126.125n 0 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY14 key14_src key14 500
VKMASK14 kmask14_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK14 kmask14_src kmask14 500
VWDATA14 wdata14_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA14 wdata14_src wdata14 500
VWCARE14 wcare14_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE14 wcare14_src wcare14 500
XCOL14 key14 kmask14 wdata14 wcare14 sl_en wr_en sla14 slab14 pca14 pcab14 dla14 dlab14 cla14 clab14 supply 0 col_in
XSL14 pcs sla14 slab14 sl14 slb14 0 ecrl_buf
XPCC14 pcc pca14 pcab14 pcc14 pccb14 0 pcc_gate
XDL14 pcw dla14 dlab14 dl14 dlb14 0 ecrl_buf
XCL14 pcw cla14 clab14 cl14 clb14 0 ecrl_buf
XWIRE14 sl14 slb14 pcc14 pccb14 dl14 dlb14 cl14 clb14 0 column_wires
CSL14 sl14 0 58f
CSLB14 slb14 0 58f
CPCC14 pcc14 0 124f
CPCCB14 pccb14 0 45f
CDL14 dl14 0 45f
CDLB14 dlb14 0 45f
CCL14 cl14 0 66f
CCLB14 clb14 0 66f

* column 15
VKEY15 key15_src 0 pwl(0.000n 0 13.625n 0 13.675n {vdd} 33.625n {vdd} 33.675n 0 43.625n 0 43.675n {vdd}
+ 53.625n {vdd} 53.675n 0 73.625n 0 73.675n {vdd} 94.875n {vdd} 94.925n 0 126.125n 0
+ 126.175n {vdd} 146.125n {vdd} 146.175n 0)
RKEY15 key15_src key15 500
VKMASK15 kmask15_src 0 pwl(0.000n 0 63.625n 0 63.675n {vdd} 73.625n {vdd} 73.675n 0 136.125n 0
+ 136.175n {vdd} 146.125n {vdd} 146.175n 0)
RKMASK15 kmask15_src kmask15 500
VWDATA15 wdata15_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd} 83.625n {vdd} 83.675n 0)
RWDATA15 wdata15_src wdata15 500
VWCARE15 wcare15_src 0 pwl(0.000n 0 2.375n 0 2.425n {vdd})
RWCARE15 wcare15_src wcare15 500
XCOL15 key15 kmask15 wdata15 wcare15 sl_en wr_en sla15 slab15 pca15 pcab15 dla15 dlab15 cla15 clab15 supply 0 col_in
XSL15 pcs sla15 slab15 sl15 slb15 0 ecrl_buf
XPCC15 pcc pca15 pcab15 pcc15 pccb15 0 pcc_gate
XDL15 pcw dla15 dlab15 dl15 dlb15 0 ecrl_buf
XCL15 pcw cla15 clab15 cl15 clb15 0 ecrl_buf
XWIRE15 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 0 column_wires
CSL15 sl15 0 58f
CSLB15 slb15 0 58f
CPCC15 pcc15 0 124f
CPCCB15 pccb15 0 45f
CDL15 dl15 0 45f
CDLB15 dlb15 0 45f
CCL15 cl15 0 66f
CCLB15 clb15 0 66f

* ------------------------------------------------------------------------------
* Word under test
* ------------------------------------------------------------------------------

XROW wl pre_n eval sae clr vrefi match supply supply 0 sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0
+ clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2 dl2 dlb2 cl2 clb2 sl3 slb3
+ pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5 slb5 pcc5 pccb5
+ dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7 dlb7 cl7
+ clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11
+ sl12 slb12 pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13
+ clb13 sl14 slb14 pcc14 pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15
+ cl15 clb15 qat_row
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
save v(xrow.ml) v(xrow.vgw) v(match) v(sae) v(pre_n) v(eval) v(vrefi) v(supply) v(pcc)
+ v(pcs) v(pcc0) v(sl0) v(xrow.xcell0.mis) v(t2)
tran 10p 158.00n 0 250p

* per search
let vhalf = v(supply)[0] / 2
let vtop = v(supply)[0]
let errors = 0
let lost = 0
let search_time_ns = 0
let vref_kick_mv = 0

* match
let ml_match = -99
let pre_match = -99
let end_match = -99
let match_match = -99
let vref_match = -99
let kick_match = -99
meas tran ml_match find v(xrow.ml) when v(sae)=$&vhalf rise=1
meas tran pre_match find v(xrow.ml) at=15.500n
meas tran end_match find v(xrow.ml) when v(eval)=$&vhalf fall=1
meas tran match_match find v(match) at=23.000n
meas tran vref_match find v(vrefi) at=18.000n
meas tran kick_match min v(vrefi) from=18.000n to=20.500n
if (ml_match < -9) | (pre_match < -9) | (end_match < -9) | (match_match < -9)
  let lost = lost + 1
end
if match_match < vhalf
  let errors = errors + 1
end
if (vref_match - kick_match) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_match - kick_match) * 1000
end

* miss0
let ml_miss0 = -99
let pre_miss0 = -99
let end_miss0 = -99
let match_miss0 = -99
let vref_miss0 = -99
let kick_miss0 = -99
meas tran ml_miss0 find v(xrow.ml) when v(sae)=$&vhalf rise=2
meas tran pre_miss0 find v(xrow.ml) at=25.500n
meas tran end_miss0 find v(xrow.ml) when v(eval)=$&vhalf fall=2
meas tran match_miss0 find v(match) at=33.000n
meas tran vref_miss0 find v(vrefi) at=28.000n
meas tran kick_miss0 min v(vrefi) from=28.000n to=30.500n
let settle_miss0 = -1
meas tran settle_miss0 when v(match)=$&vhalf cross=1 from=24.250n to=34.250n
if (ml_miss0 < -9) | (pre_miss0 < -9) | (end_miss0 < -9) | (match_miss0 < -9)
  let lost = lost + 1
end
if match_miss0 > vhalf
  let errors = errors + 1
end
if settle_miss0 > 0
  let delay = (settle_miss0 - 24.250e-9) * 1e9
  if delay > search_time_ns
    let search_time_ns = delay
  end
else
  let lost = lost + 1
end
if (vref_miss0 - kick_miss0) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_miss0 - kick_miss0) * 1000
end

* miss15
let ml_miss15 = -99
let pre_miss15 = -99
let end_miss15 = -99
let match_miss15 = -99
let vref_miss15 = -99
let kick_miss15 = -99
meas tran ml_miss15 find v(xrow.ml) when v(sae)=$&vhalf rise=3
meas tran pre_miss15 find v(xrow.ml) at=35.500n
meas tran end_miss15 find v(xrow.ml) when v(eval)=$&vhalf fall=3
meas tran match_miss15 find v(match) at=43.000n
meas tran vref_miss15 find v(vrefi) at=38.000n
meas tran kick_miss15 min v(vrefi) from=38.000n to=40.500n
if (ml_miss15 < -9) | (pre_miss15 < -9) | (end_miss15 < -9) | (match_miss15 < -9)
  let lost = lost + 1
end
if match_miss15 > vhalf
  let errors = errors + 1
end
if (vref_miss15 - kick_miss15) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_miss15 - kick_miss15) * 1000
end

* miss7
let ml_miss7 = -99
let pre_miss7 = -99
let end_miss7 = -99
let match_miss7 = -99
let vref_miss7 = -99
let kick_miss7 = -99
meas tran ml_miss7 find v(xrow.ml) when v(sae)=$&vhalf rise=4
meas tran pre_miss7 find v(xrow.ml) at=45.500n
meas tran end_miss7 find v(xrow.ml) when v(eval)=$&vhalf fall=4
meas tran match_miss7 find v(match) at=53.000n
meas tran vref_miss7 find v(vrefi) at=48.000n
meas tran kick_miss7 min v(vrefi) from=48.000n to=50.500n
if (ml_miss7 < -9) | (pre_miss7 < -9) | (end_miss7 < -9) | (match_miss7 < -9)
  let lost = lost + 1
end
if match_miss7 > vhalf
  let errors = errors + 1
end
if (vref_miss7 - kick_miss7) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_miss7 - kick_miss7) * 1000
end

* miss_all
let ml_miss_all = -99
let pre_miss_all = -99
let end_miss_all = -99
let match_miss_all = -99
let vref_miss_all = -99
let kick_miss_all = -99
meas tran ml_miss_all find v(xrow.ml) when v(sae)=$&vhalf rise=5
meas tran pre_miss_all find v(xrow.ml) at=55.500n
meas tran end_miss_all find v(xrow.ml) when v(eval)=$&vhalf fall=5
meas tran match_miss_all find v(match) at=63.000n
meas tran vref_miss_all find v(vrefi) at=58.000n
meas tran kick_miss_all min v(vrefi) from=58.000n to=60.500n
if (ml_miss_all < -9) | (pre_miss_all < -9) | (end_miss_all < -9) | (match_miss_all < -9)
  let lost = lost + 1
end
if match_miss_all > vhalf
  let errors = errors + 1
end
if (vref_miss_all - kick_miss_all) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_miss_all - kick_miss_all) * 1000
end

* all_x
let ml_all_x = -99
let pre_all_x = -99
let end_all_x = -99
let match_all_x = -99
let vref_all_x = -99
let kick_all_x = -99
meas tran ml_all_x find v(xrow.ml) when v(sae)=$&vhalf rise=6
meas tran pre_all_x find v(xrow.ml) at=65.500n
meas tran end_all_x find v(xrow.ml) when v(eval)=$&vhalf fall=6
meas tran match_all_x find v(match) at=73.000n
meas tran vref_all_x find v(vrefi) at=68.000n
meas tran kick_all_x min v(vrefi) from=68.000n to=70.500n
let settle_all_x = -1
meas tran settle_all_x when v(match)=$&vhalf cross=1 from=64.250n to=74.250n
if (ml_all_x < -9) | (pre_all_x < -9) | (end_all_x < -9) | (match_all_x < -9)
  let lost = lost + 1
end
if match_all_x < vhalf
  let errors = errors + 1
end
if settle_all_x > 0
  let delay = (settle_all_x - 64.250e-9) * 1e9
  if delay > search_time_ns
    let search_time_ns = delay
  end
else
  let lost = lost + 1
end
if (vref_all_x - kick_all_x) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_all_x - kick_all_x) * 1000
end

* key_x
let ml_key_x = -99
let pre_key_x = -99
let end_key_x = -99
let match_key_x = -99
let vref_key_x = -99
let kick_key_x = -99
meas tran ml_key_x find v(xrow.ml) when v(sae)=$&vhalf rise=7
meas tran pre_key_x find v(xrow.ml) at=75.500n
meas tran end_key_x find v(xrow.ml) when v(eval)=$&vhalf fall=7
meas tran match_key_x find v(match) at=83.000n
meas tran vref_key_x find v(vrefi) at=78.000n
meas tran kick_key_x min v(vrefi) from=78.000n to=80.500n
if (ml_key_x < -9) | (pre_key_x < -9) | (end_key_x < -9) | (match_key_x < -9)
  let lost = lost + 1
end
if match_key_x < vhalf
  let errors = errors + 1
end
if (vref_key_x - kick_key_x) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_key_x - kick_key_x) * 1000
end

* stored_x
let ml_stored_x = -99
let pre_stored_x = -99
let end_stored_x = -99
let match_stored_x = -99
let vref_stored_x = -99
let kick_stored_x = -99
meas tran ml_stored_x find v(xrow.ml) when v(sae)=$&vhalf rise=8
meas tran pre_stored_x find v(xrow.ml) at=96.750n
meas tran end_stored_x find v(xrow.ml) when v(eval)=$&vhalf fall=8
meas tran match_stored_x find v(match) at=104.250n
meas tran vref_stored_x find v(vrefi) at=99.250n
meas tran kick_stored_x min v(vrefi) from=99.250n to=101.750n
if (ml_stored_x < -9) | (pre_stored_x < -9) | (end_stored_x < -9) | (match_stored_x < -9)
  let lost = lost + 1
end
if match_stored_x < vhalf
  let errors = errors + 1
end
if (vref_stored_x - kick_stored_x) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_stored_x - kick_stored_x) * 1000
end

* stored_x_miss
let ml_stored_x_miss = -99
let pre_stored_x_miss = -99
let end_stored_x_miss = -99
let match_stored_x_miss = -99
let vref_stored_x_miss = -99
let kick_stored_x_miss = -99
meas tran ml_stored_x_miss find v(xrow.ml) when v(sae)=$&vhalf rise=9
meas tran pre_stored_x_miss find v(xrow.ml) at=106.750n
meas tran end_stored_x_miss find v(xrow.ml) when v(eval)=$&vhalf fall=9
meas tran match_stored_x_miss find v(match) at=114.250n
meas tran vref_stored_x_miss find v(vrefi) at=109.250n
meas tran kick_stored_x_miss min v(vrefi) from=109.250n to=111.750n
let settle_stored_x_miss = -1
meas tran settle_stored_x_miss when v(match)=$&vhalf cross=1 from=105.500n to=115.500n
if (ml_stored_x_miss < -9) | (pre_stored_x_miss < -9) | (end_stored_x_miss < -9) | (match_stored_x_miss < -9)
  let lost = lost + 1
end
if match_stored_x_miss > vhalf
  let errors = errors + 1
end
if settle_stored_x_miss > 0
  let delay = (settle_stored_x_miss - 105.500e-9) * 1e9
  if delay > search_time_ns
    let search_time_ns = delay
  end
else
  let lost = lost + 1
end
if (vref_stored_x_miss - kick_stored_x_miss) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_stored_x_miss - kick_stored_x_miss) * 1000
end

* zero_miss
let ml_zero_miss = -99
let pre_zero_miss = -99
let end_zero_miss = -99
let match_zero_miss = -99
let vref_zero_miss = -99
let kick_zero_miss = -99
meas tran ml_zero_miss find v(xrow.ml) when v(sae)=$&vhalf rise=10
meas tran pre_zero_miss find v(xrow.ml) at=128.000n
meas tran end_zero_miss find v(xrow.ml) when v(eval)=$&vhalf fall=10
meas tran match_zero_miss find v(match) at=135.500n
meas tran vref_zero_miss find v(vrefi) at=130.500n
meas tran kick_zero_miss min v(vrefi) from=130.500n to=133.000n
if (ml_zero_miss < -9) | (pre_zero_miss < -9) | (end_zero_miss < -9) | (match_zero_miss < -9)
  let lost = lost + 1
end
if match_zero_miss > vhalf
  let errors = errors + 1
end
if (vref_zero_miss - kick_zero_miss) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_zero_miss - kick_zero_miss) * 1000
end

* zero_masked
let ml_zero_masked = -99
let pre_zero_masked = -99
let end_zero_masked = -99
let match_zero_masked = -99
let vref_zero_masked = -99
let kick_zero_masked = -99
meas tran ml_zero_masked find v(xrow.ml) when v(sae)=$&vhalf rise=11
meas tran pre_zero_masked find v(xrow.ml) at=138.000n
meas tran end_zero_masked find v(xrow.ml) when v(eval)=$&vhalf fall=11
meas tran match_zero_masked find v(match) at=145.500n
meas tran vref_zero_masked find v(vrefi) at=140.500n
meas tran kick_zero_masked min v(vrefi) from=140.500n to=143.000n
let settle_zero_masked = -1
meas tran settle_zero_masked when v(match)=$&vhalf cross=1 from=136.750n to=146.750n
if (ml_zero_masked < -9) | (pre_zero_masked < -9) | (end_zero_masked < -9) | (match_zero_masked < -9)
  let lost = lost + 1
end
if match_zero_masked < vhalf
  let errors = errors + 1
end
if settle_zero_masked > 0
  let delay = (settle_zero_masked - 136.750e-9) * 1e9
  if delay > search_time_ns
    let search_time_ns = delay
  end
else
  let lost = lost + 1
end
if (vref_zero_masked - kick_zero_masked) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_zero_masked - kick_zero_masked) * 1000
end

* zero_match
let ml_zero_match = -99
let pre_zero_match = -99
let end_zero_match = -99
let match_zero_match = -99
let vref_zero_match = -99
let kick_zero_match = -99
meas tran ml_zero_match find v(xrow.ml) when v(sae)=$&vhalf rise=12
meas tran pre_zero_match find v(xrow.ml) at=148.000n
meas tran end_zero_match find v(xrow.ml) when v(eval)=$&vhalf fall=12
meas tran match_zero_match find v(match) at=155.500n
meas tran vref_zero_match find v(vrefi) at=150.500n
meas tran kick_zero_match min v(vrefi) from=150.500n to=153.000n
if (ml_zero_match < -9) | (pre_zero_match < -9) | (end_zero_match < -9) | (match_zero_match < -9)
  let lost = lost + 1
end
if match_zero_match < vhalf
  let errors = errors + 1
end
if (vref_zero_match - kick_zero_match) * 1000 > vref_kick_mv
  let vref_kick_mv = (vref_zero_match - kick_zero_match) * 1000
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
let errors = errors + lost
let sense_margin_mv = (full_low - single_high) * 1000
echo "errors = $&errors"
echo "sense_margin_mv = $&sense_margin_mv"
echo "search_time_ns = $&search_time_ns"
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
