* ------------------------------------------------------------------------------
* step_switch.sp   power-clock step switch with bootstrapped NMOS gate
* ------------------------------------------------------------------------------

* The low-energy T1 and T2 switches use this cell. Near T1 neither a plain
* NMOS nor a PMOS conducts at slow_cold, and near T2 a PMOS conducts only
* weakly. The gate drivers are skewed so that the switch turns on late and
* off early, because the one-hot selects change at the same clock edge.
.subckt step_switch SELECT ENABLE OUT RAIL VDDG VSS wn=1u boost=1.6u

* select and enable NAND
XMAP  on_n     SELECT   VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMAQ  on_n     ENABLE   VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMAN  on_n     SELECT   mid   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XMAM  mid      ENABLE   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u

* precharge window
XMBP  on       on_n     VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMBN  on       on_n     VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XMCP  delay1   on       VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMCN  delay1   on       VSS   VSS   sg13_lv_nmos w=0.15u l=0.8u  $ slow fall sets the precharge window
XMDP  delay2   delay1   VDDG  VDDG  sg13_lv_pmos w=0.15u l=0.8u  $ slow rise sets the precharge window
XMDN  delay2   delay1   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XMEP  late_n   delay2   VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMEN  late_n   delay2   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XMFP  charge_n on       VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMFQ  charge_n late_n   VDDG  VDDG  sg13_lv_pmos w=0.3u  l=0.13u
XMFN  charge_n on       stack VSS   sg13_lv_nmos w=0.3u  l=0.13u
XMFM  stack    late_n   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u

* kick
XMKP  kick     late_n   VDDG  VDDG  sg13_lv_pmos w=0.15u l=0.4u  $ slow rise lets the clamp follow, with the drive of 0.3 um by 0.8 um on a quarter of the gate
XMKN  kick     late_n   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u $ holds kick low while gate_n precharges

* boosted NMOS gate
* XMGP precharges gate_n to VDDG and then, with its gate at VDDG, clamps the
* boost near VDDG plus a PMOS threshold, below 1.65 V at fast_hot.
XMGP  gate_n   charge_n VDDG  VDDG  sg13_lv_pmos w=2u    l=0.13u  $ precharges gate_n and Cb inside the window
XMGN  gate_n   on_n     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u  $ fast fall, early turn-off
XCB   gate_n   kick     cap_cmim w={boost} l={boost}  $ sized against the gate_n load of each switch

* switch
XMSN  OUT      gate_n   RAIL  VSS   sg13_lv_nmos w={wn} l=0.13u
.ends step_switch
