* ------------------------------------------------------------------------------
* col_in.sp   column input logic for the ECRL column buffers
* ------------------------------------------------------------------------------

.subckt col_in KEY KMASK WDATA WCARE SL_EN WR_EN SLA SLAB PCA PCAB DLA DLAB CLA CLAB VDD VSS

* key latch, closed while SL_EN is high
XKEYLATCH  SLA  KEY   SL_EN VDD  VDD VSS sg13g2_dllrq_1
XMASKLATCH PCAB KMASK SL_EN VDD  VDD VSS sg13g2_dllrq_1
XSLB       SLAB SLA   VDD   VSS          sg13g2_inv_1
XPCA       PCA  PCAB  VDD   VSS          sg13g2_inv_1

* write pairs, (1, 1) outside writes while PCW is clamped to VSS
XDATAB     wdatab WDATA VDD VSS          sg13g2_inv_1
XCAREB     wcareb WCARE VDD VSS          sg13g2_inv_1
XDLA       DLA  WR_EN wdatab VDD VSS     sg13g2_nand2_1
XDLAB      DLAB WR_EN WDATA  VDD VSS     sg13g2_nand2_1
XCLA       CLA  WR_EN wcareb VDD VSS     sg13g2_nand2_1
XCLAB      CLAB WR_EN WCARE  VDD VSS     sg13g2_nand2_1

.ends col_in
