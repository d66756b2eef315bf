* ------------------------------------------------------------------------------
* qat_cell.sp   ternary CAM cell with ECRL compare gate
* ------------------------------------------------------------------------------

.subckt qat_cell WL DL DLB CL CLB SL SLB PCC PCCB ML VGW PRE_N CLR VDD VSS

* ------------------------------------------------------------------------------
* Data latch
* ------------------------------------------------------------------------------

XMD1 Q   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ pull-down, twice the pull-up for a clean 0
XMD2 QB  Q   VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ pull-down, twice the pull-up for a clean 0
XMD3 Q   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up, loses to the access device
XMD4 QB  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up, loses to the access device
XMD5 Q   WL  DL  VSS sg13_lv_nmos w=0.30u l=0.13u  $ access, wins over the pull-up with DLB at VSS
XMD6 QB  WL  DLB VSS sg13_lv_nmos w=0.30u l=0.13u  $ access, wins over the pull-up with DL at VSS

* ------------------------------------------------------------------------------
* Care latch
* ------------------------------------------------------------------------------

XMC1 C   CB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ pull-down, twice the pull-up for a clean 0
XMC2 CB  C   VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ pull-down, twice the pull-up for a clean 0
XMC3 C   CB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up, loses to the access device
XMC4 CB  C   VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up, loses to the access device
XMC5 C   WL  CL  VSS sg13_lv_nmos w=0.30u l=0.13u  $ access, wins over the pull-up with CLB at VSS
XMC6 CB  WL  CLB VSS sg13_lv_nmos w=0.30u l=0.13u  $ access, wins over the pull-up with CL at VSS

* ------------------------------------------------------------------------------
* Compare gate
* ------------------------------------------------------------------------------

* cross-coupled pair
XP1  MIS MAT PCC PCC sg13_lv_pmos w=0.3u  l=0.13u  $ lifts 9 fF of MIS within 0.3 ns of PCCj at fs_hot
XP2  MAT MIS PCC PCC sg13_lv_pmos w=0.3u  l=0.13u  $ as P1

* key and data stacks
XN1  KT  SL  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ twice P1 so the low rail wins the ramp
XN2  KC  SLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ twice P1 so the low rail wins the ramp
XN3  MIS Q   KT  VSS sg13_lv_nmos w=0.30u l=0.13u  $ matches N1
XN4  MAT QB  KT  VSS sg13_lv_nmos w=0.30u l=0.13u  $ matches N1
XN5  MIS QB  KC  VSS sg13_lv_nmos w=0.30u l=0.13u  $ matches N2
XN6  MAT Q   KC  VSS sg13_lv_nmos w=0.30u l=0.13u  $ matches N2

* Keep N9 minimum. It only has to bleed the residue left on MIS near the PMOS
* threshold while PCCB of a masked column is high.
XN9  MIS PCCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, clears MIS residue

* compare-node clear
* The falling ramp leaves MIS or MAT near the PMOS threshold. A cell whose
* result flips to a mismatch then regenerates the old result unless both nodes
* start at VSS, so CLR clears them before every fast evaluation while PCCj is
* at VSS. CLR stays low in low-energy mode, where the two-step lag of PCC lets
* the compare stacks clear the residue.
XN10 MIS CLR  VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ 5 fF from 0.5 V in 0.2 ns at slow_cold
XN11 MAT CLR  VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as N10

* ------------------------------------------------------------------------------
* Matchline
* ------------------------------------------------------------------------------

XN8  ML  MIS MD  VSS sg13_lv_nmos w=0.60u l=0.13u  $ one cell moves ML 350 mV in the last 0.3 ns before SAE at slow_cold
XN7  MD  C   VGW VSS sg13_lv_nmos w=1u    l=0.13u  $ gate C is static, so width here costs no PCCj load
XP3  ML  PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ restores under 50 fF within one cycle

.ends qat_cell
