* ------------------------------------------------------------------------------
* qat_cell.sp   ternary CAM cell with ECRL compare gate
* ------------------------------------------------------------------------------

.subckt qat_cell WL DL DLB CL CLB SL SLB PCC PCCB ML VGW PRE_N VDD VSS

* data latch
XMDP1 q    qb  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u  $ weak against the access device for writes
XMDP2 qb   q   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XMDN1 q    qb  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMDN2 qb   q   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMDA1 q    WL  DL  VSS sg13_lv_nmos w=0.6u  l=0.13u  $ overpowers the PMOS while DL is at VSS
XMDA2 qb   WL  DLB VSS sg13_lv_nmos w=0.6u  l=0.13u

* care latch
XMCP1 c    cb  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XMCP2 cb   c   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XMCN1 c    cb  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMCN2 cb   c   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMCA1 c    WL  CL  VSS sg13_lv_nmos w=0.6u  l=0.13u
XMCA2 cb   WL  CLB VSS sg13_lv_nmos w=0.6u  l=0.13u

* ECRL compare gate on PCC
XMP1  mis  mat PCC PCC sg13_lv_pmos w=0.3u  l=0.13u  $ small, since PCCj carries 16 cells
XMP2  mat  mis PCC PCC sg13_lv_pmos w=0.3u  l=0.13u
XMN1  na   SL  VSS VSS sg13_lv_nmos w=0.4u  l=0.13u
XMN2  nb   SLB VSS VSS sg13_lv_nmos w=0.4u  l=0.13u
XMN3  mis  q   na  VSS sg13_lv_nmos w=0.4u  l=0.13u  $ MIS low when SL and Q agree
XMN4  mis  qb  nb  VSS sg13_lv_nmos w=0.4u  l=0.13u
XMN5  mat  qb  na  VSS sg13_lv_nmos w=0.4u  l=0.13u  $ MAT low when SL and Q differ
XMN6  mat  q   nb  VSS sg13_lv_nmos w=0.4u  l=0.13u

* masked-column clamp
* A masked key column leaves PCC at VSS while PCCB rises, and this device then
* clears the residue that an earlier mismatch left on MIS, which would
* otherwise bias N8 near threshold and leak the matchline.
XMN9  mis  PCCB VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* matchline pull-down and mask
XMN8  ML   mis nm  VSS sg13_lv_nmos w=0.6u  l=0.13u  $ one mismatch pulls ML 350 mV in the window
XMN7  nm   c   VGW VSS sg13_lv_nmos w=0.6u  l=0.13u  $ C = 0 stores X

* precharge
XMP3  ML   PRE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ 16 in parallel restore 55 fF in one cycle

.ends qat_cell
