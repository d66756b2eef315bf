Design notes
============

1. Sense amplifier hysteresis
-----------------------------

The first sense amplifier showed 17 mV of offset with no mismatch at all
(``sa_offset`` at typical, nominal models). The StrongARM latch nodes drove
the SR latch directly, so their load depended on the state held in the SR
latch, and a rising ramp saw a different trip point from a falling one. Each
latch node now drives exactly one inverter, and a NOR latch follows. The
nominal offset fell to 2 mV, which is the step of the ramp.

2. Sense amplifier offset with mismatch
---------------------------------------

With a 4 um by 0.26 um input pair the offset was 69 mV at three sigma
(``sa_offset``, typical, 30 seeds). The input pair grew to 8 um by 0.5 um and
the latch devices to 2 um by 0.26 um, which gave 25.3 mV after the fix above.
This is met at typical only, and the corners have not been run by hand.

3. Node names replaced beyond the 100th node
--------------------------------------------

The first one-word bench showed the matchline at 0.1 V with the word idle.
ngspice replaces a node name that equals a ``.param`` (here ``vdd`` and
``vddpc``, which every corner defines) when the name stands beyond the 100th
node of an instance line, and the row instance carried its supply at node
135. A four-line deck with a 136-node subcircuit shows the same loss. The
supplies of ``qat_row`` and ``islqcam_core`` now come ahead of the column
nodes, and the one-word bench names its supply node ``supply``.

4. Footer that did not limit the swing
--------------------------------------

With a 2 um footer a single mismatching cell pulled the matchline to about
0 V by SAE (``row`` bench, typical), so the matchline energy did not depend
on the footer at all. The footer is now 0.3 um by 1 um and sets the
pull-down current, so one or sixteen mismatches give about 0.75 V of swing at
SAE. N8 and N7 were cut from 0.5 um to 0.3 um at the same time to lighten
PCCj, which cost about 12% of the margin.

5. Write pair at (0, 0)
-----------------------

The first ``col_in`` made the DL and CL buffer pairs from NAND2 gates, and a
change of WCARE inside a write frame gave CLA and CLAB both low for 11 ps
(``periphery`` bench, typical), because the complement passes one more
inverter. A pair at (0, 0) leaves an ECRL buffer's outputs floating on a live
PCW. Each gate is now a NAND3 that also takes its partner's output, so an
output falls only after its partner is high.

6. Sequencer output buffers too slow
------------------------------------

The first ``seq_io`` sizing gave rise times of 235 ps on EVAL and 159 ps on
SAE at typical (``seq_cosim`` bench), which ate into the 5 ns search time.
Each buffer moved up one or two sizes. The worst edge is now 141 ps at
typical and about 200 ps at the 1.08 V corners, and the SAE delay from the
CLK pin fell from 423 ps to 387 ps.

7. Whole-core run time
----------------------

With XSPICE devices in a deck ngspice cuts trtol from 7 to 1 for the whole
circuit. On the tank pre-run this tripled the time points (143 a
nanosecond, median step 3.5 ps) and the first 28 ns of the whole core took
4.9 minutes. The whole-core benches now run trap integration at reltol 1e-3
with ``set xtrtol=15`` and a 250 ps maximum step, which gave 24 points a
nanosecond and about 5 s a simulated nanosecond on the whole core at
typical. The same change moved T2 by 1.9 mV after 40 fast frames of the
pre-run against gear at reltol 1e-4, which is 0.1% of the charge that T2
moves in those frames.
