* ------------------------------------------------------------------------------
* step_switch.sp   power-clock step switch with bootstrapped NMOS gate
* ------------------------------------------------------------------------------

* The gate drivers are skewed so that a switch turns off faster than the next
* one turns on, because the one-hot selects change at the same clock edge.
.subckt step_switch SELECT ENABLE OUT RAIL VDDPC VSS wn=4u wp=8u fingers=2
+ boost=2.2u kick_p=0.3u kick_n=1u

* select and enable NAND
XMAP  on_n     SELECT   VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMAQ  on_n     ENABLE   VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMAN  on_n     SELECT   mid   VSS   sg13_lv_nmos w=0.6u  l=0.13u
XMAM  mid      ENABLE   VSS   VSS   sg13_lv_nmos w=0.6u  l=0.13u

* precharge window
XMBP  on       on_n     VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMBN  on       on_n     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XMCP  delay1   on       VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMCN  delay1   on       VSS   VSS   sg13_lv_nmos w=0.15u l=0.3u  $ slow fall sets the precharge window
XMDP  delay2   delay1   VDDPC VDDPC sg13_lv_pmos w=0.15u l=0.3u  $ slow rise sets the precharge window
XMDN  delay2   delay1   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XMEP  late_n   delay2   VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMEN  late_n   delay2   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XMFP  charge_n on       VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMFQ  charge_n late_n   VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMFN  charge_n on       stack VSS   sg13_lv_nmos w=0.6u  l=0.13u
XMFM  stack    late_n   VSS   VSS   sg13_lv_nmos w=0.6u  l=0.13u

* kick
XMKP  kick     late_n   VDDPC VDDPC sg13_lv_pmos w={kick_p} l=0.4u  $ slow rise lets the clamp follow
XMKN  kick     late_n   VSS   VSS   sg13_lv_nmos w={kick_n} l=0.13u $ holds kick low while gate_n precharges

* boosted NMOS gate
* XMGP precharges gate_n to VDDPC and then, with its gate at VDDPC, clamps the
* boost near VDDPC plus a PMOS threshold. The clamp keeps gate_n below 1.65 V
* at fast_hot and lets it reach about 1.5 V at slow_cold.
XMGP  gate_n   charge_n VDDPC VDDPC sg13_lv_pmos w=6u    l=0.13u  $ wide enough to clamp a fast kick
XMGN  gate_n   on_n     VSS   VSS   sg13_lv_nmos w=2u    l=0.13u  $ fast fall, early turn-off
XCB   gate_n   kick     cap_cmim w={boost} l={boost}  $ sized per switch against its gate_n load

* PMOS gate
XMHP  gate_p   gate_n   VDDPC VDDPC sg13_lv_pmos w=4u    l=0.13u  $ fast rise, early turn-off
XMHN  gate_p   gate_n   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.26u  $ slow fall, late turn-on

* transmission gate
* Fingers stay at 6 um or less, because the PSP model of the kit loses most
* of the PMOS current above about 12 um a finger.
XMSN  OUT      gate_n   RAIL  VSS   sg13_lv_nmos w={wn} l=0.13u ng={fingers}
XMSP  OUT      gate_p   RAIL  VDDPC sg13_lv_pmos w={wp} l=0.13u ng={fingers}
.ends step_switch
