* ------------------------------------------------------------------------------
* pcc_gate.sp   ECRL column driver for compare-gate supply
* ------------------------------------------------------------------------------

.subckt pcc_gate PC A AB PCCJ PCCJB VSS

* ------------------------------------------------------------------------------
* Pull-ups
* ------------------------------------------------------------------------------
* 6 um feeds 45 fF of compare gates and column wire within one 2.5 ns step
XMPT  PCCJ   PCCJB  PC   PC   sg13_lv_pmos  w=6u    l=0.13u  ng=4
* 1 um is enough for 16 clamp gates (about 8 fF with wire)
XMPB  PCCJB  PCCJ   PC   PC   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Input pull-downs
* ------------------------------------------------------------------------------
* 1 um only has to win against the 1 um PMOS of PCCJB
XMNT  PCCJB  A      VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
* 3 um holds the heavy PCCJ line at VSS against its 6 um PMOS
XMNB  PCCJ   AB     VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u  ng=2

.ends pcc_gate
