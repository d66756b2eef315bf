* ------------------------------------------------------------------------------
* pc_driver.sp   stepwise-charging power clock with three tanks
* ------------------------------------------------------------------------------

.subckt pc_driver PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VSS

* tanks
* Each tank is about 10 times the lightest PCS and PCC search load (0.35 pF
* with an all-X key), with two 40 um x 40 um cap_cmim units of 2.4 pF.
XCT1A T1 VSS cap_cmim w=40u l=40u
XCT1B T1 VSS cap_cmim w=40u l=40u
XCT2A T2 VSS cap_cmim w=40u l=40u
XCT2B T2 VSS cap_cmim w=40u l=40u
XCT3A T3 VSS cap_cmim w=40u l=40u
XCT3B T3 VSS cap_cmim w=40u l=40u

* set enables
XMFP  slow  FAST  VDDPC VDDPC sg13_lv_pmos w=1u   l=0.13u
XMFN  slow  FAST  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMWP  hold  WR_EN VDDPC VDDPC sg13_lv_pmos w=1u   l=0.13u
XMWN  hold  WR_EN VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* PCS low-energy switch set
XPCSSMALL0 PCS_S0 slow PCS VSS VDDPC VSS step_switch wn=4u wp=8u
XPCSSMALL1 PCS_S1 slow PCS T1 VDDPC VSS step_switch wn=4u wp=8u
XPCSSMALL2 PCS_S2 slow PCS T2 VDDPC VSS step_switch wn=4u wp=8u
XPCSSMALL3 PCS_S3 slow PCS T3 VDDPC VSS step_switch wn=4u wp=8u
XPCSSMALL4 PCS_S4 slow PCS VDDPC VDDPC VSS step_switch wn=4u wp=8u

* PCS fast switch set
XPCSFAST0 PCS_S0 FAST PCS VSS VDDPC VSS step_switch wn=12u wp=24u
XPCSFAST2 PCS_S2 FAST PCS T2 VDDPC VSS step_switch wn=12u wp=24u
XPCSFAST4 PCS_S4 FAST PCS VDDPC VDDPC VSS step_switch wn=12u wp=24u

* PCC low-energy switch set
XPCCSMALL0 PCC_S0 slow PCC VSS VDDPC VSS step_switch wn=4u wp=8u
XPCCSMALL1 PCC_S1 slow PCC T1 VDDPC VSS step_switch wn=4u wp=8u
XPCCSMALL2 PCC_S2 slow PCC T2 VDDPC VSS step_switch wn=4u wp=8u
XPCCSMALL3 PCC_S3 slow PCC T3 VDDPC VSS step_switch wn=4u wp=8u
XPCCSMALL4 PCC_S4 slow PCC VDDPC VDDPC VSS step_switch wn=4u wp=8u

* PCC fast switch set
XPCCFAST0 PCC_S0 FAST PCC VSS VDDPC VSS step_switch wn=12u wp=24u
XPCCFAST2 PCC_S2 FAST PCC T2 VDDPC VSS step_switch wn=12u wp=24u
XPCCFAST4 PCC_S4 FAST PCC VDDPC VDDPC VSS step_switch wn=12u wp=24u

* write header
XHEADER WR_EN VDDPC PCW PCS VDDPC VSS step_switch wn=4u wp=8u
XMCLAMP PCW hold VSS VSS sg13_lv_nmos w=2u l=0.13u  $ holds PCW and the data-line buffers at VSS outside writes

.ends pc_driver

* ------------------------------------------------------------------------------
* Step switch with break-before-make gate drive
* ------------------------------------------------------------------------------

* The gate inverters are skewed so that a switch turns off about 100 ps
* faster than the next one turns on, since the one-hot selects change at
* the same clock edge.
.subckt step_switch SELECT ENABLE OUT RAIL VDDPC VSS wn=4u wp=8u
XMAP  on_n  SELECT VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMAQ  on_n  ENABLE VDDPC VDDPC sg13_lv_pmos w=0.6u  l=0.13u
XMAN  on_n  SELECT mid   VSS   sg13_lv_nmos w=0.6u  l=0.13u
XMAM  mid   ENABLE VSS   VSS   sg13_lv_nmos w=0.6u  l=0.13u
XMGP  gate_n on_n  VDDPC VDDPC sg13_lv_pmos w=0.5u  l=0.26u  $ slow rise, late turn-on
XMGN  gate_n on_n  VSS   VSS   sg13_lv_nmos w=2u    l=0.13u  $ fast fall, early turn-off
XMHP  gate_p gate_n VDDPC VDDPC sg13_lv_pmos w=4u   l=0.13u  $ fast rise, early turn-off
XMHN  gate_p gate_n VSS   VSS   sg13_lv_nmos w=0.3u  l=0.26u  $ slow fall, late turn-on
XMSN  OUT   gate_n RAIL  VSS   sg13_lv_nmos w={wn} l=0.13u
XMSP  OUT   gate_p RAIL  VDDPC sg13_lv_pmos w={wp} l=0.13u
.ends step_switch
