* ------------------------------------------------------------------------------
* ecrl_buf.sp   dual-rail ECRL search-line buffer
* ------------------------------------------------------------------------------

.subckt ecrl_buf PC A AB OUT OUTB VSS

* ------------------------------------------------------------------------------
* Cross-coupled pull-ups
* ------------------------------------------------------------------------------
* 2 um keeps OUT within 30 mV of PC on a 2.5 ns step into 20 fF at slow_cold
XMPT  OUT   OUTB  PC   PC   sg13_lv_pmos  w=2u    l=0.13u  ng=2
XMPB  OUTB  OUT   PC   PC   sg13_lv_pmos  w=2u    l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Input pull-downs
* ------------------------------------------------------------------------------
* 1.5 um clears the low rail below the PMOS threshold before PC leaves VSS
XMNT  OUTB  A     VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XMNB  OUT   AB    VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

.ends ecrl_buf
