* ------------------------------------------------------------------------------
* qat_row.sp   one word: 16 cells, matchline, footer, sense amplifier
* ------------------------------------------------------------------------------

* ngspice replaces a node name that equals a .param (vdd, vddpc) when it
* stands beyond the 100th node of an instance line, so the supplies come
* ahead of the 128 column nodes.
.subckt qat_row WL PRE_N EVAL SAE CLR VREFI MATCH VDD VDDSA VSS SL0 SLB0 PCC0 PCCB0 DL0 DLB0 CL0 CLB0 SL1 SLB1
+ PCC1 PCCB1 DL1 DLB1 CL1 CLB1 SL2 SLB2 PCC2 PCCB2 DL2 DLB2 CL2 CLB2 SL3 SLB3 PCC3 PCCB3 DL3 DLB3 CL3
+ CLB3 SL4 SLB4 PCC4 PCCB4 DL4 DLB4 CL4 CLB4 SL5 SLB5 PCC5 PCCB5 DL5 DLB5 CL5 CLB5 SL6 SLB6 PCC6
+ PCCB6 DL6 DLB6 CL6 CLB6 SL7 SLB7 PCC7 PCCB7 DL7 DLB7 CL7 CLB7 SL8 SLB8 PCC8 PCCB8 DL8 DLB8 CL8 CLB8
+ SL9 SLB9 PCC9 PCCB9 DL9 DLB9 CL9 CLB9 SL10 SLB10 PCC10 PCCB10 DL10 DLB10 CL10 CLB10 SL11 SLB11
+ PCC11 PCCB11 DL11 DLB11 CL11 CLB11 SL12 SLB12 PCC12 PCCB12 DL12 DLB12 CL12 CLB12 SL13 SLB13 PCC13
+ PCCB13 DL13 DLB13 CL13 CLB13 SL14 SLB14 PCC14 PCCB14 DL14 DLB14 CL14 CLB14 SL15 SLB15 PCC15 PCCB15
+ DL15 DLB15 CL15 CLB15

* cells
XCELL0 WL DL0 DLB0 CL0 CLB0 SL0 SLB0 PCC0 PCCB0 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL1 WL DL1 DLB1 CL1 CLB1 SL1 SLB1 PCC1 PCCB1 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL2 WL DL2 DLB2 CL2 CLB2 SL2 SLB2 PCC2 PCCB2 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL3 WL DL3 DLB3 CL3 CLB3 SL3 SLB3 PCC3 PCCB3 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL4 WL DL4 DLB4 CL4 CLB4 SL4 SLB4 PCC4 PCCB4 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL5 WL DL5 DLB5 CL5 CLB5 SL5 SLB5 PCC5 PCCB5 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL6 WL DL6 DLB6 CL6 CLB6 SL6 SLB6 PCC6 PCCB6 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL7 WL DL7 DLB7 CL7 CLB7 SL7 SLB7 PCC7 PCCB7 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL8 WL DL8 DLB8 CL8 CLB8 SL8 SLB8 PCC8 PCCB8 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL9 WL DL9 DLB9 CL9 CLB9 SL9 SLB9 PCC9 PCCB9 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL10 WL DL10 DLB10 CL10 CLB10 SL10 SLB10 PCC10 PCCB10 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL11 WL DL11 DLB11 CL11 CLB11 SL11 SLB11 PCC11 PCCB11 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL12 WL DL12 DLB12 CL12 CLB12 SL12 SLB12 PCC12 PCCB12 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL13 WL DL13 DLB13 CL13 CLB13 SL13 SLB13 PCC13 PCCB13 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL14 WL DL14 DLB14 CL14 CLB14 SL14 SLB14 PCC14 PCCB14 ML VGW PRE_N CLR VDD VSS qat_cell
XCELL15 WL DL15 DLB15 CL15 CLB15 SL15 SLB15 PCC15 PCCB15 ML VGW PRE_N CLR VDD VSS qat_cell

* footer, bucket and sense
* In low-energy mode EVAL is high only in the reset window just before PCC
* leaves VSS, and VGW floats while the matchline evaluates, so a mismatching
* matchline falls only until it has shared its charge with VGW and the
* bucket. N7 and N8 stop filling VGW near VDD less a threshold (about 0.48 V
* at slow_cold), so the bucket is about 0.9 times the matchline. In fast mode
* EVAL holds VGW at VSS through the evaluation.
XMFOOT   VGW EVAL VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ clears VGW and the bucket within the reset cycle at slow_cold
XMBUCKET VGW VDD  VGW VSS sg13_lv_nmos w=4u   l=0.13u  $ VGW wire and N7 already hold about the matchline, this tops it up

* The amplifier has a supply of its own, so that its energy is measured apart.
XSENSE ML VREFI SAE MATCH matchb VDDSA VSS sense_amp

.ends qat_row
