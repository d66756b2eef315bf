* ------------------------------------------------------------------------------
* col_in.sp   column input logic for the ECRL column buffers
* ------------------------------------------------------------------------------

.subckt col_in KEY KMASK WDATA WCARE SL_EN WR_EN SLA SLAB PCA PCAB DLA DLAB CLA CLAB VDD VSS

* key and mask latches, closed while SL_EN is high
XKEYLATCH  SLA    KEY    SL_EN  VDD   VDD VSS sg13g2_dllrq_1
XMASKLATCH PCAB   KMASK  SL_EN  VDD   VDD VSS sg13g2_dllrq_1
XSLB       SLAB   SLA    VDD    VSS           sg13g2_inv_1    $ one ECRL input gate of 0.6 um
XPCA       PCA    PCAB   VDD    VSS           sg13g2_inv_1    $ one pcc_gate input gate of 0.6 um

* write pairs
* Each NAND also takes the other output of its pair, so an output falls only
* once its partner is high. A data change inside a write frame then cannot
* give (0, 0) to a buffer on a live PCW. Outside writes both are 1.
XDATAB     wdatab WDATA  VDD    VSS           sg13g2_inv_1
XCAREB     wcareb WCARE  VDD    VSS           sg13g2_inv_1
XDLA       DLA    DLAB   wdatab WR_EN VDD VSS sg13g2_nand3_1
XDLAB      DLAB   DLA    WDATA  WR_EN VDD VSS sg13g2_nand3_1
XCLA       CLA    CLAB   wcareb WR_EN VDD VSS sg13g2_nand3_1
XCLAB      CLAB   CLA    WCARE  WR_EN VDD VSS sg13g2_nand3_1

.ends col_in
