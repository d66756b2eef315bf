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

8. Metastable latches at the start of a whole-core run
------------------------------------------------------

The first 16-word fast bench stopped 0.86 ns into the transient with a time
step too small. The operating point had put all 512 cell latches and the
sense-amplifier output latches at their metastable points, and they resolved
together in the first nanosecond. A bench that writes its words now starts
its cells from a fixed pseudo-random content (seed 1), a bench with preloaded
words from the stored pattern, and the output latches at 0, all as nodesets.

9. Clock breakpoints
--------------------

A pulse clock puts four breakpoints in every 1.25 ns cycle, and after each
one ngspice restarts the time step of the whole core at a tenth of the gap.
With a tanh-squared sine of the same period and 73 ps edges, 15 ns of the
16-word fast bench took 49 s of transient time instead of 86 s, at 11 time
points a nanosecond instead of 23.

10. Wide PMOS fingers
---------------------

The kit's PSP model loses most of the PMOS current above about 12 um a
finger, so a 24 um single-finger device gave 4% of the expected current a
micrometre and the fast switch set showed 629 ohm at T2 instead of 287 ohm
(``switches`` bench, typical). The switches now use ``ng`` fingers of 6 um
or less.

11. Mid-tap switches at slow_cold
---------------------------------

With plain transmission gates both thresholds sit near the tap, and the
``switches`` bench gave 5.6 kohm at T1 and 3.2 kohm at T2 at slow_cold. A
low-energy step then ended 152 mV short of its tap and a fast step 325 mV
short. Each switch now has a bootstrapped NMOS gate, precharged to VDDPC and
lifted by a cap_cmim through a delayed kick. The precharge PMOS clamps the
boost near VDDPC plus a PMOS threshold, so the largest voltage across any
pc_driver device is 1.604 V at fast_hot against the 1.65 V that the SG13G2
process specification allows for VGS of the LV MOS at 125 C. A first version
lost its boost because the precharge window was too short, and an unclamped
one reached 1.77 V at fast_hot. Every switch is boosted, because a per-switch
choice would need ``.if`` in the subcircuit, which signoff moves to its top.

The fast-mode T2 step still ends 77 mV short at slow_cold, because the
select, precharge and kick take 0.6 to 0.8 ns of the 1.25 ns cycle. The
bootstrap also raised the power-clock energy of a low-energy frame at
typical from 1.33 pJ to 2.43 pJ (``tanks`` bench). Both are open.

12. Operating point of a boosted switch
---------------------------------------

A switch selected at time zero has a floating boosted gate at DC, and the
operating point failed at slow_cold. The block benches start every select low
for 50 ps. In the whole-macro benches the sequencer is in reset at time zero.

13. Tank size
-------------

The first tanks were 4.8 pF, 13.7 times the lightest PCS and PCC load of
0.35 pF. They are now two 36 um by 36 um cap_cmim units (3.9 pF, about 11
times), inside the 10 to 12 times of the architecture plan.

14. Sense-amplifier kickback on VREFI
-------------------------------------

When SAE rises the tail node falls about 1.15 V and pulls each input down
through the 8 um by 0.5 um pair. With 16 amplifiers VREFI drops 356 mV at
typical (``row`` bench), against a budget of 10 mV, and the matchline of a
full match drops about 0.55 V. Decisions stay correct, because both inputs
are kicked alike, but the 0.6 pF of ``vref_filter`` cannot hold 16 kickbacks.
This is open.

15. Operating point of the whole core at slow_cold
--------------------------------------------------

The fast and lowe benches failed at slow_cold in the first CI run, because
the operating point of the whole core failed in gmin and source stepping and
then in ngspice's transient fallback. Two changes were made. The sequencer's
output bridges now drive an undefined output low, so that no step switch is
selected before reset reaches it, where a select at half VDD had left boosted
gates floating. That alone did not converge. ``rshunt=1e12`` in the
whole-core benches, 1 Tohm from every node to ground, made the operating point
converge in dynamic gmin stepping, because at -40 C many nodes are held only by
off devices. The shunts raised the standby current at fast_hot from 7.1231 uA
to 7.1286 uA (``leakage`` bench).
