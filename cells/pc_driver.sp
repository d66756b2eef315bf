* ------------------------------------------------------------------------------
* pc_driver.sp   stepwise-charging power clock with three tanks
* ------------------------------------------------------------------------------

* VDDG feeds every gate driver, boost and enable, and VDDPC only the switches
* to the top rail, so that a bench can tell gate drive from ladder energy.
.subckt pc_driver PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VDDG VSS

* tanks
* Each tank is five 36 um x 36 um cap_cmim units of 1.95 pF, 9.7 pF in all, about
* 11 times the lightest search load (PCS with the extracted search lines and an
* all-X key, 0.9 pF).
XCT1A T1 VSS cap_cmim w=36u l=36u
XCT1B T1 VSS cap_cmim w=36u l=36u
XCT1C T1 VSS cap_cmim w=36u l=36u
XCT1D T1 VSS cap_cmim w=36u l=36u
XCT1E T1 VSS cap_cmim w=36u l=36u
XCT2A T2 VSS cap_cmim w=36u l=36u
XCT2B T2 VSS cap_cmim w=36u l=36u
XCT2C T2 VSS cap_cmim w=36u l=36u
XCT2D T2 VSS cap_cmim w=36u l=36u
XCT2E T2 VSS cap_cmim w=36u l=36u
XCT3A T3 VSS cap_cmim w=36u l=36u
XCT3B T3 VSS cap_cmim w=36u l=36u
XCT3C T3 VSS cap_cmim w=36u l=36u
XCT3D T3 VSS cap_cmim w=36u l=36u
XCT3E T3 VSS cap_cmim w=36u l=36u

* set enables
XMFP  slow  FAST  VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMFN  slow  FAST  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMWP  hold  WR_EN VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMWN  hold  WR_EN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMXP  write hold  VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMXN  write hold  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* Each switch is sized for its step at slow_cold, two cycles in the
* low-energy set and one in the fast set, from its resistance at the tap
* (ohm um at slow_cold: NMOS 860 at VSS, bootstrapped NMOS 1,710 at T1, PMOS
* 12,400 at T2, 3,850 at T3 and 2,430 at VDDPC). With the drawn row PCC
* carries about 2 pF with an all-care key and PCS about 0.9 pF. The bootstrap
* of step_switch is used at T1 and T2, where no plain device settles a step
* at slow_cold. VSS switches are plain NMOS, T3 and VDDPC switches plain
* PMOS.
*
* A PMOS switch takes its gate straight from a NAND with a long pull-down
* stack, and an NMOS switch from an inverter with a weak PMOS, so that every
* switch turns off before its neighbour turns on.

* ------------------------------------------------------------------------------
* PCS low-energy set
* ------------------------------------------------------------------------------

* VSS
XMPCSL0A pcs_small0_a PCS_S0 VDDG VDDG sg13_lv_pmos w=0.3u l=0.13u
XMPCSL0B pcs_small0_a slow   VDDG VDDG sg13_lv_pmos w=0.3u l=0.13u
XMPCSL0C pcs_small0_a PCS_S0 pcs_small0_x VSS sg13_lv_nmos w=0.3u l=0.13u
XMPCSL0D pcs_small0_x slow   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPCSL0E pcs_small0_n pcs_small0_a VDDG VDDG sg13_lv_pmos w=0.3u l=0.5u  $ slow rise, late turn-on
XMPCSL0F pcs_small0_n pcs_small0_a VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPCSL0S PCS pcs_small0_n VSS VSS sg13_lv_nmos w=1.6u l=0.13u  $ 550 ohm

* T1
XPCSSMALL1 PCS_S1 slow PCS T1 VDDG VSS step_switch wn=2.4u boost=1.7u  $ 850 ohm

* T2
* A PMOS at T2 barely conducts at slow_cold, where T2 settles near 0.65 V in
* the whole macro, so PCS carried its T1 level through the T2 step.
XPCSSMALL2 PCS_S2 slow PCS T2 VDDG VSS step_switch wn=5u boost=2u  $ 700 ohm, for the two-cycle step

* T3
XMPCSL3A pcs_small3_p PCS_S3 VDDG VDDG sg13_lv_pmos w=0.9u l=0.13u
XMPCSL3B pcs_small3_p slow   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSL3C pcs_small3_p PCS_S3 pcs_small3_x VSS sg13_lv_nmos w=0.35u l=0.5u  $ slow pull-down, late turn-on, after the T2 switch is off
XMPCSL3D pcs_small3_x slow   VSS  VSS  sg13_lv_nmos w=0.35u l=0.5u
XMPCSL3S PCS pcs_small3_p T3 VDDPC sg13_lv_pmos w=9u l=0.13u ng=2  $ 420 ohm

* VDDPC
XMPCSL4A pcs_small4_p PCS_S4 VDDG VDDG sg13_lv_pmos w=1.2u l=0.13u
XMPCSL4B pcs_small4_p slow   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSL4C pcs_small4_p PCS_S4 pcs_small4_x VSS sg13_lv_nmos w=0.3u l=0.5u  $ slow pull-down, late turn-on
XMPCSL4D pcs_small4_x slow   VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u
XMPCSL4S PCS pcs_small4_p VDDPC VDDPC sg13_lv_pmos w=4u l=0.13u  $ 600 ohm

* ------------------------------------------------------------------------------
* PCC low-energy set
* ------------------------------------------------------------------------------

* VSS
XMPCCL0A pcc_small0_a PCC_S0 VDDG VDDG sg13_lv_pmos w=0.3u l=0.13u
XMPCCL0B pcc_small0_a slow   VDDG VDDG sg13_lv_pmos w=0.3u l=0.13u
XMPCCL0C pcc_small0_a PCC_S0 pcc_small0_x VSS sg13_lv_nmos w=0.3u l=0.13u
XMPCCL0D pcc_small0_x slow   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPCCL0E pcc_small0_n pcc_small0_a VDDG VDDG sg13_lv_pmos w=0.3u l=0.5u  $ slow rise, late turn-on
XMPCCL0F pcc_small0_n pcc_small0_a VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPCCL0S PCC pcc_small0_n VSS VSS sg13_lv_nmos w=2.4u l=0.13u  $ 360 ohm

* T1
XPCCSMALL1 PCC_S1 slow PCC T1 VDDG VSS step_switch wn=4.8u boost=2u  $ 360 ohm

* T2
XPCCSMALL2 PCC_S2 slow PCC T2 VDDG VSS step_switch wn=9u boost=2.65u  $ 290 ohm, for the two-cycle step

* T3
XMPCCL3A pcc_small3_p PCC_S3 VDDG VDDG sg13_lv_pmos w=3u   l=0.13u  $ early turn-off, ahead of the VDDPC switch
XMPCCL3B pcc_small3_p slow   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCCL3C pcc_small3_p PCC_S3 pcc_small3_x VSS sg13_lv_nmos w=0.9u l=0.5u  $ late turn-on, after the T2 switch is off
XMPCCL3D pcc_small3_x slow   VSS  VSS  sg13_lv_nmos w=0.9u l=0.5u
XMPCCL3S PCC pcc_small3_p T3 VDDPC sg13_lv_pmos w=24u l=0.13u ng=4  $ 160 ohm, T3 step within two cycles at slow_cold on 2 pF

* VDDPC
XMPCCL4A pcc_small4_p PCC_S4 VDDG VDDG sg13_lv_pmos w=8u   l=0.13u  $ early turn-off, ahead of the T3 switch on the way down
XMPCCL4B pcc_small4_p slow   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCCL4C pcc_small4_p PCC_S4 pcc_small4_x VSS sg13_lv_nmos w=2u   l=0.5u  $ late turn-on, on within a cycle at slow_cold
XMPCCL4D pcc_small4_x slow   VSS  VSS  sg13_lv_nmos w=2u   l=0.5u
XMPCCL4S PCC pcc_small4_p VDDPC VDDPC sg13_lv_pmos w=36u l=0.13u ng=6  $ 65 ohm, PCC at VDDPC one cycle after its step starts, at slow_cold

* ------------------------------------------------------------------------------
* PCS fast set
* ------------------------------------------------------------------------------

* VSS
XMPCSF0A pcs_fast0_a PCS_S0 VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSF0B pcs_fast0_a FAST   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSF0C pcs_fast0_a PCS_S0 pcs_fast0_x VSS sg13_lv_nmos w=0.6u l=0.13u
XMPCSF0D pcs_fast0_x FAST   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XMPCSF0E pcs_fast0_n pcs_fast0_a VDDG VDDG sg13_lv_pmos w=0.3u l=0.4u  $ slow rise, late turn-on
XMPCSF0F pcs_fast0_n pcs_fast0_a VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u  $ fast fall, early turn-off
XMPCSF0S PCS pcs_fast0_n VSS VSS sg13_lv_nmos w=2u l=0.13u  $ 430 ohm

* T2, plain transmission gate
* Each half has its own NAND. The PMOS turns on late, after the VDDPC switch
* is off, and the NMOS early, as it carries the step up from VSS.
XMPCSF2A pcs_fast2_p PCS_S2 VDDG VDDG sg13_lv_pmos w=8u l=0.13u  $ early turn-off
XMPCSF2B pcs_fast2_p FAST   VDDG VDDG sg13_lv_pmos w=3u l=0.13u
XMPCSF2C pcs_fast2_p PCS_S2 pcs_fast2_x VSS sg13_lv_nmos w=2u l=0.35u  $ slow pull-down, late turn-on
XMPCSF2D pcs_fast2_x FAST   VSS  VSS  sg13_lv_nmos w=2u l=0.35u
XMPCSF2G pcs_fast2_a PCS_S2 VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSF2H pcs_fast2_a FAST   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCSF2I pcs_fast2_a PCS_S2 pcs_fast2_y VSS sg13_lv_nmos w=0.6u l=0.13u
XMPCSF2J pcs_fast2_y FAST   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XMPCSF2E pcs_fast2_n pcs_fast2_a VDDG VDDG sg13_lv_pmos w=1u l=0.2u
XMPCSF2F pcs_fast2_n pcs_fast2_a VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XMPCSF2P PCS pcs_fast2_p T2 VDDPC sg13_lv_pmos w=40u l=0.13u ng=8  $ final approach to the tap
XMPCSF2N PCS pcs_fast2_n T2 VSS   sg13_lv_nmos w=6u l=0.13u  $ carries the first half of the step up from VSS

* VDDPC
XMPCSF4A pcs_fast4_p PCS_S4 VDDG VDDG sg13_lv_pmos w=6u   l=0.13u  $ early turn-off, ahead of the T2 PMOS
XMPCSF4B pcs_fast4_p FAST   VDDG VDDG sg13_lv_pmos w=2u   l=0.13u
XMPCSF4C pcs_fast4_p PCS_S4 pcs_fast4_x VSS sg13_lv_nmos w=1.5u l=0.7u  $ after the T2 PMOS is off, whose source follows PCS up
XMPCSF4D pcs_fast4_x FAST   VSS  VSS  sg13_lv_nmos w=1.5u l=0.7u
XMPCSF4S PCS pcs_fast4_p VDDPC VDDPC sg13_lv_pmos w=24u l=0.13u ng=4  $ 100 ohm

* ------------------------------------------------------------------------------
* PCC fast set
* ------------------------------------------------------------------------------

* VSS
XMPCCF0A pcc_fast0_a PCC_S0 VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCCF0B pcc_fast0_a FAST   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCCF0C pcc_fast0_a PCC_S0 pcc_fast0_x VSS sg13_lv_nmos w=0.6u l=0.13u
XMPCCF0D pcc_fast0_x FAST   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XMPCCF0E pcc_fast0_n pcc_fast0_a VDDG VDDG sg13_lv_pmos w=0.3u l=0.4u  $ slow rise, late turn-on
XMPCCF0F pcc_fast0_n pcc_fast0_a VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u  $ fast fall, early turn-off
XMPCCF0S PCC pcc_fast0_n VSS VSS sg13_lv_nmos w=4u l=0.13u  $ 220 ohm

* T2, plain transmission gate
* Each half has its own NAND. The PMOS turns on late, after the VDDPC switch
* is off, and the NMOS early, as it carries the step up from VSS.
XMPCCF2A pcc_fast2_p PCC_S2 VDDG VDDG sg13_lv_pmos w=16u l=0.13u  $ early turn-off
XMPCCF2B pcc_fast2_p FAST   VDDG VDDG sg13_lv_pmos w=8u l=0.13u
XMPCCF2C pcc_fast2_p PCC_S2 pcc_fast2_x VSS sg13_lv_nmos w=2u l=0.35u  $ slow pull-down, late turn-on
XMPCCF2D pcc_fast2_x FAST   VSS  VSS  sg13_lv_nmos w=2u l=0.35u
XMPCCF2G pcc_fast2_a PCC_S2 VDDG VDDG sg13_lv_pmos w=5u l=0.13u  $ early NMOS turn-off, ahead of the VDDPC switch
XMPCCF2H pcc_fast2_a FAST   VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u
XMPCCF2I pcc_fast2_a PCC_S2 pcc_fast2_y VSS sg13_lv_nmos w=1u l=0.13u
XMPCCF2J pcc_fast2_y FAST   VSS  VSS  sg13_lv_nmos w=1u l=0.13u
XMPCCF2E pcc_fast2_n pcc_fast2_a VDDG VDDG sg13_lv_pmos w=2u l=0.2u
XMPCCF2F pcc_fast2_n pcc_fast2_a VSS  VSS  sg13_lv_nmos w=5u l=0.13u  $ early NMOS turn-off, ahead of the VDDPC switch
XMPCCF2P PCC pcc_fast2_p T2 VDDPC sg13_lv_pmos w=60u l=0.13u ng=10  $ final approach to the tap
XMPCCF2N PCC pcc_fast2_n T2 VSS   sg13_lv_nmos w=8u l=0.13u  $ carries the first half of the step up from VSS

* VDDPC
* The VDDPC switch must reach the columns early in the EVAL cycle, because a
* single-bit mismatch only discharges its matchline once PCCj passes T2. Its
* turn-on is held back by 0.35 um pull-downs, just enough to follow the T2
* NMOS turn-off at slow_cold.
XMPCCF4A pcc_fast4_p PCC_S4 VDDG VDDG sg13_lv_pmos w=8u   l=0.13u
XMPCCF4B pcc_fast4_p FAST   VDDG VDDG sg13_lv_pmos w=4u   l=0.13u
XMPCCF4C pcc_fast4_p PCC_S4 pcc_fast4_x VSS sg13_lv_nmos w=3u l=0.35u  $ just after the T2 switch is off
XMPCCF4D pcc_fast4_x FAST   VSS  VSS  sg13_lv_nmos w=3u l=0.35u
XMPCCF4S PCC pcc_fast4_p VDDPC VDDPC sg13_lv_pmos w=48u l=0.13u ng=8  $ 50 ohm, for the search time

* ------------------------------------------------------------------------------
* Write header
* ------------------------------------------------------------------------------

* PCW follows PCS only in writes, on the fast set, so a plain transmission
* gate does. XMCLAMP holds PCW and the data-line buffers at VSS otherwise.
XMHDN   PCW write PCS VSS   sg13_lv_nmos w=4u l=0.13u
XMHDP   PCW hold  PCS VDDPC sg13_lv_pmos w=8u l=0.13u ng=2
XMCLAMP PCW hold  VSS VSS   sg13_lv_nmos w=2u l=0.13u
.ends pc_driver
