* ------------------------------------------------------------------------------
* pc_driver.sp   stepwise-charging power clock with three tanks
* ------------------------------------------------------------------------------

.subckt pc_driver PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VSS

* tanks
* Each tank is two 36 um x 36 um cap_cmim units of 1.95 pF, 3.9 pF in all, about
* 11 times the lightest PCS and PCC search load (0.35 pF with an all-X key).
XCT1A T1 VSS cap_cmim w=36u l=36u
XCT1B T1 VSS cap_cmim w=36u l=36u
XCT2A T2 VSS cap_cmim w=36u l=36u
XCT2B T2 VSS cap_cmim w=36u l=36u
XCT3A T3 VSS cap_cmim w=36u l=36u
XCT3B T3 VSS cap_cmim w=36u l=36u

* set enables
XMFP  slow  FAST  VDDPC VDDPC sg13_lv_pmos w=1u   l=0.13u
XMFN  slow  FAST  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMWP  hold  WR_EN VDDPC VDDPC sg13_lv_pmos w=1u   l=0.13u
XMWN  hold  WR_EN VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* Every NMOS gate is boosted, which the mid-tap switches need at slow_cold.
* Each boost cap is sized against its gate_n load so that the clamp in
* step_switch holds the peak below 1.65 V at fast_hot. The VDDPC switches get
* smaller caps because their NMOS, with both ends at VDDPC, loads gate_n least.

* PCS low-energy switch set
XPCSSMALL0 PCS_S0 slow PCS VSS   VDDPC VSS step_switch wn=4u  wp=8u  fingers=2  $ three-cycle steps, small gate load
XPCSSMALL1 PCS_S1 slow PCS T1    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCSSMALL2 PCS_S2 slow PCS T2    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCSSMALL3 PCS_S3 slow PCS T3    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCSSMALL4 PCS_S4 slow PCS VDDPC VDDPC VSS step_switch wn=4u  wp=8u  fingers=2 boost=1.6u

* PCS fast switch set
XPCSFAST0  PCS_S0 FAST PCS VSS   VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u  $ one-cycle steps
XPCSFAST2  PCS_S2 FAST PCS T2    VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u
XPCSFAST4  PCS_S4 FAST PCS VDDPC VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=1.6u kick_p=0.6u kick_n=2u

* PCC low-energy switch set
XPCCSMALL0 PCC_S0 slow PCC VSS   VDDPC VSS step_switch wn=4u  wp=8u  fingers=2  $ three-cycle steps, small gate load
XPCCSMALL1 PCC_S1 slow PCC T1    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCCSMALL2 PCC_S2 slow PCC T2    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCCSMALL3 PCC_S3 slow PCC T3    VDDPC VSS step_switch wn=4u  wp=8u  fingers=2
XPCCSMALL4 PCC_S4 slow PCC VDDPC VDDPC VSS step_switch wn=4u  wp=8u  fingers=2 boost=1.6u

* PCC fast switch set
XPCCFAST0  PCC_S0 FAST PCC VSS   VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u  $ one-cycle steps
XPCCFAST2  PCC_S2 FAST PCC T2    VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=2.8u kick_p=0.6u kick_n=2u
XPCCFAST4  PCC_S4 FAST PCC VDDPC VDDPC VSS step_switch wn=12u wp=24u fingers=4 boost=1.6u kick_p=0.6u kick_n=2u

* write header
XHEADER    WR_EN VDDPC PCW PCS   VDDPC VSS step_switch wn=4u  wp=8u  fingers=2  $ only the data-line buffers, in writes
XMCLAMP    PCW   hold  VSS VSS   sg13_lv_nmos w=2u l=0.13u  $ holds PCW and the data-line buffers at VSS outside writes

.ends pc_driver
