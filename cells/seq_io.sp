* ------------------------------------------------------------------------------
* seq_io.sp   sequencer output buffers into the core
* ------------------------------------------------------------------------------

.subckt seq_io
+ PCS_S0_IN PCS_S1_IN PCS_S2_IN PCS_S3_IN PCS_S4_IN PCC_S0_IN PCC_S1_IN PCC_S2_IN PCC_S3_IN PCC_S4_IN
+ FAST_IN WR_EN_IN WL_EN_IN PRE_N_IN EVAL_IN SAE_IN CLR_IN SL_EN_IN VALID_IN
+ PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN WL_EN PRE_N EVAL SAE CLR SL_EN VALID VDD VSS

* step selects
XPCS0  PCS_S0 PCS_S0_IN VDD VSS sg13g2_buf_1   $ two step-switch selects and 50 um of wire, 15 fF
XPCS1  PCS_S1 PCS_S1_IN VDD VSS sg13g2_buf_1   $ one step-switch select and wire, 12 fF
XPCS2  PCS_S2 PCS_S2_IN VDD VSS sg13g2_buf_1   $ as PCS_S0
XPCS3  PCS_S3 PCS_S3_IN VDD VSS sg13g2_buf_1   $ as PCS_S1
XPCS4  PCS_S4 PCS_S4_IN VDD VSS sg13g2_buf_1   $ as PCS_S0
XPCC0  PCC_S0 PCC_S0_IN VDD VSS sg13g2_buf_1   $ as PCS_S0
XPCC1  PCC_S1 PCC_S1_IN VDD VSS sg13g2_buf_1   $ as PCS_S1
XPCC2  PCC_S2 PCC_S2_IN VDD VSS sg13g2_buf_1   $ as PCS_S0
XPCC3  PCC_S3 PCC_S3_IN VDD VSS sg13g2_buf_2   $ drivers of the 24 um T3 switch, about 16 fF
XPCC4  PCC_S4 PCC_S4_IN VDD VSS sg13g2_buf_2   $ drivers of both VDDPC switches, about 25 fF; with buf_1 the fast PCC step came late at slow_cold

* mode and write controls
XFAST  FAST   FAST_IN   VDD VSS sg13g2_buf_2   $ set-enable inverter and six fast-switch enables, 25 fF
XWREN  WR_EN  WR_EN_IN  VDD VSS sg13g2_buf_16  $ 64 write NAND inputs, header and clamp, 0.25 pF
XWLEN  WL_EN  WL_EN_IN  VDD VSS sg13g2_buf_4   $ 16 word-line NAND inputs and wire, 60 fF

* array controls
XPREN  PRE_N  PRE_N_IN  VDD VSS sg13g2_buf_8   $ 256 precharge gates and 1.2 mm of wire, 0.35 pF by mid-cycle
XEVAL  EVAL   EVAL_IN   VDD VSS sg13g2_buf_8   $ 16 footers of 2 um and wire, 0.15 pF
XSAE   SAE    SAE_IN    VDD VSS sg13g2_buf_16  $ 16 sense-amplifier clocks, 0.2 pF, sets the search time
XCLR   CLR    CLR_IN    VDD VSS sg13g2_buf_16  $ 512 clear gates and 16 row lines, 0.5 pF; buf_8 took 420 ps to fall at slow_cold, past mid-cycle
XSLEN  SL_EN  SL_EN_IN  VDD VSS sg13g2_buf_4   $ 32 column latch gates and wire, 0.11 pF by mid-cycle
XVALID VALID  VALID_IN  VDD VSS sg13g2_buf_1   $ macro output pin, 20 fF

.ends seq_io
