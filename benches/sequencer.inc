* ------------------------------------------------------------------------------
* sequencer.inc   sequencer in d_cosim with transistor pins and buffers
* ------------------------------------------------------------------------------

.include cells/seq_io.sp

.subckt sequencer CLK RSTN MODE SRCH WE
+ PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN WL_EN PRE_N EVAL SAE CLR SL_EN VALID VDD VSS

* pin loads
XCLK   clk_pin  CLK  VDD VSS sg13g2_buf_1
XRSTN  rstn_pin RSTN VDD VSS sg13g2_buf_1
XMODE  mode_pin MODE VDD VSS sg13g2_buf_1
XSRCH  srch_pin SRCH VDD VSS sg13g2_buf_1
XWE    we_pin   WE   VDD VSS sg13g2_buf_1

* registers
* The bridges and the d_cosim instance stand for the sequencer's registers,
* which are RTL here. Their supply energy is not in this model and must be
* added from the synthesised netlist. The model delay is the slow_cold
* clock-to-output of sg13g2_dfrbpq_1 (248 ps) less half the bridge edge, so
* the search time is not flattered at the worst corner and is about 95 ps
* pessimistic at typ.
ASAMPLE [clk_pin rstn_pin mode_pin srch_pin we_pin]
+ [clk_d rstn_d mode_d srch_d we_d] seq_input
ALOGIC  [clk_d rstn_d mode_d srch_d we_d]
+ [pcs0_d pcs1_d pcs2_d pcs3_d pcs4_d pcc0_d pcc1_d pcc2_d pcc3_d pcc4_d
+  fast_d wr_en_d wl_en_d pre_n_d eval_d sae_d clr_d sl_en_d valid_d] seq_logic
ADRIVE  [pcs0_d pcs1_d pcs2_d pcs3_d pcs4_d pcc0_d pcc1_d pcc2_d pcc3_d pcc4_d
+  fast_d wr_en_d wl_en_d pre_n_d eval_d sae_d clr_d sl_en_d valid_d]
+ [pcs0_q pcs1_q pcs2_q pcs3_q pcs4_q pcc0_q pcc1_q pcc2_q pcc3_q pcc4_q
+  fast_q wr_en_q wl_en_q pre_n_q eval_q sae_q clr_q sl_en_q valid_q] seq_output

* An output is undefined until reset reaches it, and an undefined output is
* driven low so that no step switch is selected in the operating point. A select
* at half VDD left boosted gates floating and failed the operating point at
* slow_cold.
.model seq_input  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_logic  d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"] delay=223p
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

* output buffers
XIO pcs0_q pcs1_q pcs2_q pcs3_q pcs4_q pcc0_q pcc1_q pcc2_q pcc3_q pcc4_q
+ fast_q wr_en_q wl_en_q pre_n_q eval_q sae_q clr_q sl_en_q valid_q
+ PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN WL_EN PRE_N EVAL SAE CLR SL_EN VALID VDD VSS seq_io

.ends sequencer
