* ------------------------------------------------------------------------------
* column_wires.sp   estimated wire loads of one column
* ------------------------------------------------------------------------------

* A column crosses 16 rows of about 4 um and the periphery, so about 80 um of
* Metal2 at 0.2 fF/um a line. The cells' own gate and junction loads are in
* the rows. A drawn row carries its segments, and this subcircuit is then dropped.
.subckt column_wires SL SLB PCCJ PCCJB DL DLB CL CLB VSS
CSL    SL    VSS 16f
CSLB   SLB   VSS 16f
CPCC   PCCJ  VSS 16f
CPCCB  PCCJB VSS 16f
CDL    DL    VSS 16f
CDLB   DLB   VSS 16f
CCL    CL    VSS 16f
CCLB   CLB   VSS 16f
.ends column_wires
