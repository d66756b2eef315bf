* ------------------------------------------------------------------------------
* pcc_gate.sp   ECRL column driver of the compare-gate clock
* ------------------------------------------------------------------------------

.subckt pcc_gate PC A AB PCCJ PCCJB VSS
XMP1 PCCJ  PCCJB PC  PC  sg13_lv_pmos w=6u   l=0.13u  $ 85 fF per column, follows the VDDPC step of PC
XMP2 PCCJB PCCJ  PC  PC  sg13_lv_pmos w=0.5u l=0.13u  $ PCCJB drives only 16 small clamp gates
XMN1 PCCJB A     VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMN2 PCCJ  AB    VSS VSS sg13_lv_nmos w=1.2u l=0.13u  $ keeps a masked column at VSS against compare-gate coupling
.ends pcc_gate
