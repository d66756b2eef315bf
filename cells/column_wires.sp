* ------------------------------------------------------------------------------
* column_wires.sp   estimated wire loads of one column
* ------------------------------------------------------------------------------

* The drawn rows carry the column segments across the array. What is left is
* the run from the column periphery to the first row, about 20 um of Metal2
* at 0.2 fF/um a line.
.subckt column_wires SL SLB PCCJ PCCJB DL DLB CL CLB VSS
CSL    SL    VSS 4f
CSLB   SLB   VSS 4f
CPCC   PCCJ  VSS 4f
CPCCB  PCCJB VSS 4f
CDL    DL    VSS 4f
CDLB   DLB   VSS 4f
CCL    CL    VSS 4f
CCLB   CLB   VSS 4f
.ends column_wires
