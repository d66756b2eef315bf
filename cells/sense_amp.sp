* ------------------------------------------------------------------------------
* sense_amp.sp   StrongARM matchline comparator with SR latch
* ------------------------------------------------------------------------------

.subckt sense_amp INP INN CLK OUT OUTB VDD VSS

* tail and input pair
XMTAIL tail   CLK VSS   VSS sg13_lv_nmos w=1u   l=0.26u  $ weak, keeps the pair gaining at 1.32 V, 0.67 ns for 100 mV at slow_cold
XMINP  dinp   INP tail  VSS sg13_lv_nmos w=4u   l=0.5u   $ 2 um2, pair mismatch about 4 mV of the 7 to 8 mV sigma
XMINN  dinn   INN tail  VSS sg13_lv_nmos w=4u   l=0.5u   $ half the former gate, for matchline load and kickback

* regenerative latch
* The input pair drains its nodes before the latch resolves, so a latch NMOS
* threshold step reaches the input at half to four fifths. The latch NMOS is
* the largest term of the offset at typ and fast_hot, hence its area.
XMLN1  outn   outp dinp VSS sg13_lv_nmos w=3u   l=0.5u
XMLN2  outp   outn dinn VSS sg13_lv_nmos w=3u   l=0.5u
XMLP1  outn   outp VDD  VDD sg13_lv_pmos w=1.5u l=0.26u  $ reaches the input at a half at fs_hot
XMLP2  outp   outn VDD  VDD sg13_lv_pmos w=1.5u l=0.26u

* reset
* SAE stays low for six cycles of a search, so small devices reset every node.
XMRP1  outn   CLK  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XMRP2  outp   CLK  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XMRP3  dinp   CLK  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XMRP4  dinn   CLK  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u

* latch buffers
* Each latch node drives exactly one inverter, so that its load does not
* depend on the state held in the SR latch, which would add hysteresis. Only
* the rising edges of SET and RESET are timed, so the PMOS carries the width.
XMSP   set    outn VDD  VDD sg13_lv_pmos w=1.2u l=0.13u  $ wider adds latch-node load and offset at fast_hot
XMSN   set    outn VSS  VSS sg13_lv_nmos w=0.5u l=0.13u  $ falls in reset, untimed
XMRP   reset  outp VDD  VDD sg13_lv_pmos w=1.2u l=0.13u
XMRN   reset  outp VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* SR output latch, holds MATCH until the next SAE
* MATCH falls through XMA3 alone and rises through XMB3 and the XMA1-XMA2
* stack, so those devices are wide. The holding devices and the MATCHB pull-up
* stay small, to keep the load on MATCH and the fight at each edge low.
XMA1   OUT    reset pa  VDD sg13_lv_pmos w=2.4u l=0.13u  $ rising MATCH, inverter and 10 fF of wire
XMA2   pa     OUTB VDD  VDD sg13_lv_pmos w=2.4u l=0.13u
XMA3   OUT    reset VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ falling MATCH
XMA4   OUT    OUTB VSS  VSS sg13_lv_nmos w=0.3u l=0.13u  $ holds only
XMB1   OUTB   set  pb   VDD sg13_lv_pmos w=0.6u l=0.13u  $ MATCHB rise is untimed
XMB2   pb     OUT  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XMB3   OUTB   set  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u  $ first stage of rising MATCH
XMB4   OUTB   OUT  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u  $ holds only

.ends sense_amp
