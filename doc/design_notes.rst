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

16. Offset bench clocked faster than the macro
----------------------------------------------

The ``sa_offset`` bench clocked the amplifier continuously at 800 MHz, so
the reset PMOS had 0.575 ns to restore the inner nodes of the 8 um input
pair. At fs_hot with no mismatch the nodes were still 0.1 to 0.2 V short of
VDD at the next edge, and the bench read +48.8 mV of offset from a circuit
with none (nominal run, fs_hot). The first decision after start-up was also
counted as the trip. The bench now clocks SAE as a fast search does (high
from cycle 3 to cycle 5 of every eight, 10 ns period), starts the output
latch low, ignores the start-up decision and ramps 0.5 mV a decision over
+-80 mV around VREF = VDD - 0.25 V. The same circuit then gave -0.45 mV at
fs_hot with no mismatch.

17. Latch NMOS as the largest offset term
-----------------------------------------

At the macro's clock rate the 8 um by 0.5 um StrongARM gave 25.1 mV at three
sigma (slow_cold, 12 seeds). Halving the input pair changed little, because
the input pair empties its drain nodes about 0.1 ns after SAE and the latch
then resolves slowly around 0.5 V, where neither device of the cross-coupled
pair is far above threshold at 1.08 V and -40 C. A 10 mV gate step on one
latch NMOS moved the trip point by 5 to 9 mV (nominal runs, all corners), and
mismatch on the latch NMOS alone gave 8.6 mV of sigma at fast_hot (10 seeds).
The tail was weakened to 1 um by 0.26 um, which keeps the pair in saturation
longer at 1.32 V, and the latch NMOS grew to 3 um by 0.5 um. The pair is
4 um by 0.5 um. Results, 30 seeds, ``sa_offset``:

.. table:: offset at three sigma, before and after

   ========= ======================== ==========================
   corner    first sizes, 800 MHz     final sizes, search rate
   ========= ======================== ==========================
   typ       about 25 mV              22.0 mV
   fast_hot  about 25 mV              28.1 mV
   fs_hot    about 90 mV              22.8 mV
   sf_cold   about 90 mV              19.5 mV
   slow_cold about 90 mV              19.7 mV
   ========= ======================== ==========================

Three recorded attempts at 20 mV at every corner:

1. Pair 4 um by 0.5 um, tail 2 um by 0.13 um, latch NMOS 2 um by 0.5 um:
   23.6 mV slow_cold, 23.5 mV sf_cold, 30.3 mV fs_hot, 40.1 mV fast_hot,
   about 31 mV typ.
2. A double-tail comparator (pair 1 um by 1 um): the latch PMOS reached the
   input at 1.8 times its own step (slow_cold), 34 mV at three sigma
   (slow_cold, 7 seeds), dropped.
3. Tail 1 um by 0.26 um, latch NMOS 3 um by 0.5 um, latch PMOS 1.5 um by
   0.26 um (final): 22.0 mV typ, 28.1 mV fast_hot, 22.8 mV fs_hot, 19.5 mV
   sf_cold, 19.7 mV slow_cold (30 seeds). The limit of 30 mV is met at every
   corner, and the 20 mV budget is missed at typ, fast_hot and fs_hot.

The decision energy fell from 147 fJ to 107 fJ at typ (same output, 10 ns
period, output latch included, clock gates excluded) and from 102 fJ to
73 fJ at slow_cold, still about four times the 25 fJ share of the budget.
The delay from SAE to the output for 100 mV of input is 673 ps at
slow_cold (517 ps before) and 479 ps at typ.

18. Matchline discharge left 0.3 ns at slow_cold
------------------------------------------------

The whole-core fast bench missed at slow_cold (35 wrong words, -23 mV margin)
while the one-word bench passed with 411 mV. In the whole core (fast bench,
slow_cold, nodes saved by hand) PCC reaches its T2 step 0.75 ns after its
edge and its VDDPC step about 1.1 ns after its edge, and through the PMOS
thresholds of pcc_gate and P1 the T2 step alone leaves MIS near 0 V. MIS
passes the N8 threshold only about 4.05 ns after the cycle-0 edge, while SAE
reaches the amplifiers at 4.35 ns. The one-word bench drove PCC and SAE from
ideal sources at the clock edges and so gave the matchline 1.4 ns.

Two further losses were found in a replay of that search (the core's PCCj,
SL, PRE_N, EVAL and SAE waveforms on two rows). ECRL returns PCCj only to the
PMOS threshold, so MIS keeps a 0.45 to 0.5 V residue between searches and
VGW floats up to about 0.5 V while EVAL is low. The 0.3 um by 1 um footer
then needed until about 4.0 ns to pull VGW down, so the mismatching cell
could not start discharging ML before MIS rose. The footer is now 1.5 um by
0.13 um, N8 0.6 um and N7 1 um (N7's gate is static, so its width costs no
PCCj load). Replay margins at slow_cold (full match minus single mismatch at
SAE):

.. table:: replay of key 3 at slow_cold

   ============================================ =========
   footer, N8, N7                               margin
   ============================================ =========
   0.3 um by 1 um, 0.3 um, 0.3 um               95 mV
   1 um by 0.13 um, 0.3 um, 0.3 um              186 mV
   1 um by 0.13 um, 0.6 um, 0.6 um              283 mV
   2 um by 0.13 um, 1 um, 1 um                  382 mV
   1.5 um by 0.13 um, 0.6 um, 1 um (final)      343 mV
   ============================================ =========

The one-word bench now drives its row through the sequencer's output buffers
(seq_io), with the sequencer's 248 ps clock-to-output, and its PCS, PCC and
PCW come from a real pc_driver with its tanks, so it sees the same late PCC
step as the whole core.

19. Kickback into VREFI
-----------------------

With SAE rising, VREFI drops about 155 mV (replay, slow_cold, 16 amplifiers
with 4 um input pairs) against 10 mV of budget, and a matched matchline
drops about 300 mV at the same moment, because the matchline is smaller than
VREFI's share of the 0.6 pF filter. Both ends fall together, so the decision
still goes the right way, but the output is delayed (match decision at
4.92 ns after the cycle-0 edge, slow_cold replay). This stays open.

20. Searches with no MIS residue at slow_cold
---------------------------------------------

The replay of note 18 used a search that followed a mismatching one, so the
mismatching cell's MIS started from its 0.5 V residue and N8 conducted from
the T2 step on. After an all-X search N9 clears every MIS, and at slow_cold
the T2 step then leaves MIS below the N8 threshold, because PCCj follows PCC
through a PMOS whose gate drive is only the 0.65 V of the sagging step. The
whole-core fast bench with the new footer, stack and amplifier (slow_cold,
``signoff sim signoff/islqcam.toml fast --corner slow_cold``, before the power clock of note 21) shows both cases. In the search after the all-X key
no matchline had moved at SAE (1.12 to 1.16 V), and in the search after it
the mismatching words were at 0.02 to 0.08 V. The figures were 22 wrong
words (35 before), -45.5 mV of margin (-23 mV before) and 4.96 ns of search
time (5.21 ns before, now met). In the cells of the row alone no sizing can
give margin to a cell whose MIS rises only with the VDDPC step, which reaches
PCCj about 1.1 to 1.4 ns after its edge while SAE reaches the amplifiers
0.6 ns after the next one.

Attempts at the slow_cold fast-mode margin (limit 200 mV):

1. First cut (footer 0.3 um by 1 um, N8 and N7 0.3 um, 8 um StrongARM):
   -23 mV, 35 wrong words (CI run on a3519e1).
2. Footer 1.5 um by 0.13 um, N8 0.6 um, N7 1 um, 4 um StrongARM: 343 mV in
   the replay of a search with residue, -45.5 mV and 22 wrong words in the
   whole core.
3. The same cells at fs_hot (``fast`` bench, before the power clock of note 21): 0 wrong words (5
   before), 4.93 ns of search time, but -3.8 mV of margin (74 mV before). The
   lowest full match is word 0 under the all-X key right after its full
   mismatch (1.013 V against about 1.06 V for the other words): until N9 has
   cleared the sixteen MIS residues, the wider N8 leaks the matchline into
   VGW. The highest single mismatch is word 15 under key 5 (1.012 V), the
   search with the earliest SAE (4.14 ns after the cycle-0 edge).
4. The same cells in the low-energy bench at slow_cold
   (``lowe`` bench, before the power clock of note 21): 2 wrong words (20 before), -64 mV of margin
   (-30 mV before), with a single mismatch still at 1.125 V at SAE. There
   too EVAL rises with PCC's last step and SAE one cycle later.

21. Gate drive of the step switches
-----------------------------------

With every switch bootstrapped, a low-energy frame drew 2.43 pJ from VDDPC
at typical (``tanks`` bench), and the power-clock ratio in ``macro`` was
1.02. The bootstrap, its precharge window and the 6 um clamp were paid at
all 16 switch changes of a frame, and in fast mode as well. A DC run of one
device per micrometre at each tap gave the resistances below (slow_cold,
ohm um, taps from the ``tanks`` bench).

.. list-table::
   :header-rows: 1

   * - device
     - VSS
     - T1 (0.56 V)
     - T2 (0.71 V)
     - T3 (0.90 V)
     - VDDPC
   * - plain NMOS
     - 863
     - 654,000
     - 3.2e8
     - open
     - open
   * - NMOS, gate at 1.5 V
     - 479
     - 1,710
     - 4,150
     - 113,000
     - open
   * - plain PMOS
     - open
     - 220,000
     - 12,400
     - 3,850
     - 2,430

The bootstrap is therefore kept only at T1, and on PCC at T2, where a
24 um PMOS still ended the step up from T1 29 mV short at slow_cold. The VSS
switches are plain NMOS, the T3 and VDDPC switches plain PMOS, the PCS T2
switch a plain PMOS and the fast T2 switches plain transmission gates. Each
switch is sized to settle its step at slow_cold, and the PCC VDDPC switch
to settle within the EVAL cycle. The bootstrap cell has a 2 um precharge
PMOS, a 0.8 um delay chain and a slow kick. Its clamp holds the boosted gate
at 1.635 V at fast_hot, so the boost capacitors are sized per switch (1.2 to
1.8 um) against that limit. All gate drivers, boosts and enables moved to a
new VDDG pin. At typical a low-energy frame now takes 0.430 pJ of ladder
energy and 0.428 pJ of gate drive, a fast frame 0.783 pJ and 0.584 pJ
(``tanks`` bench, ratio 0.63).

The gate drive is still almost three times the 0.15 pJ budget. Each
bootstrapped change costs about 50 fJ, most of it in the precharge window
and the kick, and six of the 16 changes of a frame are bootstrapped.

22. Break-before-make of mid-tap PMOS switches
----------------------------------------------

The ``switches`` bench took each gate at half of VDDPC, which says little
for a device whose source sits at a tap. It now takes a device as
conducting while its gate is 0.3 V beyond its source (the lower end for an
NMOS, the higher for a PMOS). With plain NAND drivers the PMOS switch at
VDDPC turned on 50 ps before the T3 switch turned off, because a PMOS with
its source at VDDPC needs only a 0.3 V fall. The NAND pull-downs of the PMOS
switches are now 0.5 um long, and the low-energy set keeps at least 30 ps
at typical and slow_cold.

In fast mode the T2 PMOS keeps conducting on the step to VDDPC, because its
source follows PCS or PCC up. On PCC the overlap is 50 ps at slow_cold and
21 ps at typical, and the PCC step from VSS to T2 overlaps by 6 ps. Delaying
the VDDPC switch further would delay PCC at EVAL, so both are open.

23. Frame tables typed twice
----------------------------

The sequencer testbench and the ``tanks`` bench each carried their own copy
of the frame tables, and the ``tanks`` bench started its fast frames without
the turn cycle that the sequencer inserts after a low-energy frame. Both
tables now live in ``islqcam/frames.py``. ``scripts/make_tanks_bench.py``
writes ``rtl/frame_tables.svh`` (included by ``rtl/seq_tb.sv``), and the
select waveforms, dead-time windows and step-end times of the ``tanks`` and
``switches`` benches. A one-cycle shift of the T3 step in the low-energy
table gave 92 failures in ``seq_reset``.

24. Fast-mode T2 step at slow_cold
----------------------------------

The fast T2 step from VSS ended 77 mV short at slow_cold with a bootstrapped
switch, because the precharge and kick took most of the cycle. A plain
transmission gate (PCC: 60 um PMOS, 8 um NMOS) with its NMOS on its own
fast NAND ends it 47 mV short (41 mV on PCS). Near T2 the PMOS carries the
last part of the step at a fixed source-gate voltage of 0.71 V and the
ECRL loads still draw current at the end of the cycle. This is open.

The whole macro at typical, with VDDG tied to VDDPC in the core (``macro``
bench, schematic), gives 0 wrong words, a power-clock ratio of 0.615 against
1.02 before, 1.01 pJ from VDDPC in a low-energy search against 2.61 pJ, and
5.83 pJ in all against 7.50 pJ.

25. Vias missing from the GDS
-----------------------------

The first GDS of qat_row had no Via1 to Via4 at all, and LVS found 1185
nets against 292. The vias were painted as 0.19 um squares, but the kit's
Magic CIF output draws each cut 5 nm inside the contact area, so a 0.19 um
area holds no cut. Each via is now painted as a 0.20 um area, in which
Magic centres the 0.19 um cut.

26. Minimum areas
-----------------

The kit's deck refused 0.30 um taps (Act.d, 0.122 um2), the pSD of a
0.30 um substrate tie (pSD.k, 0.25 um2), bare contact Metal1 where a net
had a single contact (M1.d) and Metal3 tracks between two close contacts
(M3.d). Taps are 0.50 um square, every contact gets its Metal1 pad, and a
track is at least 0.75 um long.

27. Footer far from a substrate tie
-----------------------------------

With the footer moved to the far end of the amplifier, its diffusion was
more than 20 um from the last substrate tie (LU.b). A tie was added beside
it.

28. Matchline on a shared Metal3 track
--------------------------------------

On a Metal3 track between VGW and a local track the extracted matchline
carried 171 fF, 78 fF of it to VGW. It now runs alone on Metal5 over the
device row, reached from each P3 and N8 drain by a via stack, and carries
47 fF.

29. Unbalanced compare nodes
----------------------------

With N8 placed beside P3, away from the compare strip, MIS carried 7.3 fF
of wire against 1.9 fF on MAT, and together with the matchline and rail
loads above a single-bit mismatch left ML at 1.06 V at the sampling edge
(row bench, typ, margin -57 mV). N8 and N9 now sit between the compare
strip and P1, P2, so MIS and MAT carry 4.0 fF each. With this and the
matchline and rail changes the margin at typ is 324 mV with no errors.

30. Coupled row rails
---------------------

Rails at the 0.45 um track pitch coupled WL to PRE_N by 70 fF and VGW to
VSS by 83 fF. The rails now sit 0.90 um apart, as do the Metal4 column
lines, which brings WL to 87 fF, PRE_N to 51 fF and VGW to 59 fF.

31. Schematic of the drawn row in the macro configuration
---------------------------------------------------------

signoff refused the macro configuration once qat_cell and sense_amp left
its cell lists, because the qat_row schematic uses both. The qat_row entry
there gives its schematic as the three files.

32. Row margin judged on the schematic
--------------------------------------

The first full run of qat_row.toml listed qat_cell and sense_amp as cells
without layout, so signoff held row_margin to the schematic and ran only
the typical samples. The configuration now lists qat_row alone and gives
its schematic as three files.

33. Junction areas of the schematic devices
-------------------------------------------

The cells give no ``as``, ``ad``, ``ps`` or ``pd``, so the schematic relies
on the kit's ``sg13_lv`` subcircuits to compute them from ``w``, ``l`` and
``ng``. The ``junction`` deck shows it on one drain node at typical: a 0.3 um
device left at zero loads its drain with 0.283 fF, the same as one given the
kit's areas by hand, against 0.179 fF with next to no junction (``signoff sim
signoff/islqcam.toml junction --corner typ``).

34. Supply meters that doubled the run time
-------------------------------------------

The first energy split by block put ngspice's ``.probe`` meters on the core's
supply pins and on the sequencer's line outputs. The ``lowe`` bench at typical
then ran past 51 min of CPU without finishing, against 21.7 min for the same
circuit without the meters on the same loaded machine. The core now has
separate supply ports for its column and word-line drivers and for the power
clock's gate drive, the sequencer's buffers run from their own pin, and the
bench gives each its own source at the pin voltage, which costs nothing
measurable.

35. Loads of the drawn row
--------------------------

With the extracted row in every word, together with the power clock of note 21
and the sense path of notes 17 and 18, ``macro`` at typical gave 45 wrong
words and 1.05 mW in fast mode. The same power clock on the schematic row
had given 0 wrong words and 0.63 mW. The drawn cell
is 24.1 um wide and its row 10.3 um high, so the row lines are about 434 um
long against the 100 um estimate, and MIS and MAT carry 4 fF of wire each,
which the rising PCCj must charge in every cell. The PCC load about doubled,
and the row bench had carried only a tenth of the other rows' column load, so
it had passed at slow_cold with 411 mV. Its columns now carry the other 15
rows as extracted (45 fF on SL, 110 fF on PCC). The PCC fast VDDPC switch grew
to 48 um with a faster NAND, pcc_gate's PMOS to 6 um and the PCC low-energy
VDDPC switch to 18 um, which brought the one-word margin at slow_cold from
-66 mV to 113 mV and the low-energy bench from 58 to 26 wrong words at
slow_cold. In the clean-clone CI run with these changes ``macro`` at typical
gave 4 wrong words, all in low-energy searches, and 1.09 mW in fast mode, and
the fast bench gave 0 wrong words at typ, fast_hot and sf_cold. A compact cell
is the fix at the cause and is open.

36. Sense amplifier noise
-------------------------

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the amplifier's noise is an estimate from ``.noise`` about a
frozen operating point (``sa_noise`` bench, schematic, nominal models). CLK
is held high and both inputs sit at VDD - 0.25 V behind noiseless 1 kohm and
45 fF. The balanced DC point of the latch converges, but in a first run
without held latch nodes (typ) the drains sat at 63 mV with the input pair
in triode, and the gain to the latch nodes was 0.015, which gave 53 mV rms
for a state in which the amplifier never decides. The bench therefore holds
both latch nodes at VDD, which breaks the positive feedback and leaves the
pair in saturation with the latch NMOS just conducting, as at the end of the
integration phase. The noise across the input-pair drains from 1 Hz to 100
GHz is referred to INP by the gain at 1 Hz. The drain nodes pass noise up to
several GHz, beyond the inverse of the integration time, so the figure is
more likely high than low. The noise of the regeneration phase is not in it.

The table below gives the estimate from ``signoff sim signoff/islqcam.toml
sa_noise --corner typ,slow_cold,fs_hot``, set against the 30 mV offset limit
and the 200 mV sense-margin limit, and added in quadrature to the three-sigma
offsets of the clean-clone CI run (30 seeds, schematic).

.. table:: input-referred noise, estimate from .noise

      corner    gain   noise     three sigma  of 30 mV  of 200 mV  with CI offset
   ========= ====== ========= ============ ========= ========== ===============
   typ       0.654  1309 uV   3.93 mV      13%       2.0%       22.8 mV
   slow_cold 0.871  961 uV    2.88 mV      9.6%      1.4%       19.9 mV
   fs_hot    0.627  1582 uV   4.75 mV      16%       2.4%       23.7 mV
   ========= ====== ========= ============ ========= ========== ===============

The same deck checks once that the kit's ``rppd`` makes noise in ``.noise``.
The reference filter, fed from an ideal source, gives 4.251 nV per root
hertz at VREFI at 1 MHz at typ, equal to 4kTR of its 1097 ohm resistor, and
83.0 uV rms over the band, the kT/C of its capacitor. This reference noise
is common to all rows and is not in the figures above.

37. Power clock against the drawn row's loads
---------------------------------------------

The low-energy errors at typical (note 35) were traced in a copy of the
``lowe`` deck of the clean-clone CI run with the compare nodes of four words
saved. In the search with key ``X010101010101010`` the T3 tank fell from
0.95 V to 0.74 V while it fed PCC, and PCC stood at 0.50 V through its T3
step. In every column that changed from a match to a mismatch, MAT still
held its residue of about 0.35 V from the search before, and SL rose only
during PCS's T3 step, because the ECRL search-line buffer passes little of
PCS's T1 and T2 steps when these land low. The cell therefore first
resolved to the old state, SL then pulled MAT down against a fully
conducting P2, and MAT's fall coupled MIS to -0.15 V through 1.7 fF of wire
between the two nodes. P2 stayed on, every such cell drew current from
PCCj, PCCj sat at 0.37 V below the threshold of P1, and MIS rose only when
PCC stepped to VDDPC with EVAL, too late for SAE. The same fight, with PCS
too slow on its fast VDDPC step, gave the fast-mode misses at slow_cold
(``fast`` deck copy, first search after the writes: PCS reached 0.6 V of a
0.86 V T2 tank and then rose to VDDPC over 2.5 ns).

The switch sets, tanks and the ``tanks`` and ``switches`` benches had been
sized for PCS at 0.4 pF and PCC at 0.8 pF with estimated wires. The drawn
row puts 52 fF on each SL rail and 121 fF on each PCCj line (with MIS or
MAT of every cell), so PCS carries about 0.9 pF and PCC about 2 pF. The
changes are:

- tanks of five 1.95 pF units (9.7 pF), about 11 times the lightest load,
  which is PCS with an all-X key;
- every low-energy switch twice as wide, with the boost capacitors scaled
  to the gate load (largest device voltage 1.644 V at fast_hot against
  1.65 V, ``tanks`` bench);
- the PCS fast set with a 24 um VDDPC switch on a faster NAND and a 40 um
  T2 PMOS turned on earlier;
- 2 um cross-coupled PMOS in ``ecrl_buf`` for the 52 fF lines;
- column loads of the ``tanks`` and ``switches`` benches taken from the
  extracted row.

The low-energy step error at slow_cold fell from 85 mV to 14 mV
(``switches``), and the tanks settle in 20 cycles at slow_cold. The whole
macro, extracted row, gave the figures below (``signoff sim
signoff/islqcam.toml lowe --corner typ,slow_cold`` and ``fast --corner
slow_cold,fs_hot``, against the clean-clone CI run).

.. table:: whole macro before and after, extracted row

   ===================== ========= ================ ================
   bench                 corner    CI run           power clock
   ===================== ========= ================ ================
   lowe, wrong words     typ       4                0
   lowe, margin          typ       -25 mV           631 mV
   lowe, energy          typ       9.57 pJ          9.23 pJ
   lowe, wrong words     slow_cold 23               8
   lowe, margin          slow_cold -173 mV          -61 mV
   fast, wrong words     slow_cold 26               9
   fast, margin          slow_cold -85 mV           -72 mV
   fast, search time     slow_cold 5.77 ns          5.32 ns
   fast, wrong words     fs_hot    2                2
   fast, margin          fs_hot    -47 mV           -122 mV
   ===================== ========= ================ ================

In the low-energy search at typical the power-clock ladder fell from 2.61 pJ
to 1.94 pJ and its gate drive rose from 0.47 pJ to 0.66 pJ.

38. Precharge line on Metal5
----------------------------

PRE_N ran on Metal3 at the top of the upper channel, 0.90 um from WL, and
half of its wire capacitance was to WL. It keeps that place in the row but
now runs on Metal5, reached from each P3 gate by a stack of Via2 to Via4,
and it is labelled on Metal5 at the row's end. The matchline keeps its
Metal5 track over the device row, 4.4 um away, and WL keeps its Metal3
track. The figures below are sums of all capacitors on each net in the
extracted layout that ``signoff run signoff/qat_row.toml --only drc,lvs``
writes for LVS (Magic, flat, capacitance only, no resistance), before and
after the change. VSS includes the substrate.

.. table:: row line capacitance, extracted layout

   ====== ======== ========
   net    Metal3   Metal5
   ====== ======== ========
   PRE_N  49.6 fF  35.9 fF
   ML     48.1 fF  45.8 fF
   WL     94.4 fF  84.8 fF
   VGW    66.9 fF  66.9 fF
   ====== ======== ========

.. table:: PRE_N by neighbour, extracted layout

   ============== ======== ========
   neighbour      Metal3   Metal5
   ============== ======== ========
   WL             24.6 fF  4.2 fF
   VSS            17.6 fF  17.8 fF
   VDD            1.7 fF   1.8 fF
   ML             0.3 fF   4.8 fF
   column lines   3.0 fF   3.7 fF
   cell nodes     2.4 fF   3.5 fF
   ============== ======== ========

The coupling from PRE_N to ML rose from 0.3 fF to 4.8 fF. Almost all of it
is the extractor's sidewall term across the 4.4 um between the two Metal5
lines, and the same term moved part of the matchline's fringe from the
substrate to PRE_N, so its total fell. PRE_N now rises at the end of the
precharge against these 4.8 fF on the floating matchline. The row bench was
not rerun on the new extraction. In the whole macro (``fast`` at slow_cold,
extracted row) a matchline that matches now stands at 1.18 V at SAE with
VDD at 1.08 V, so the coupling lifts the full match away from VREF.

A TopMetal1 line of the minimum 1.64 um width, fed through TopVia1 from a
Metal5 pad at each P3, was also drawn. It gave 54.0 fF on PRE_N and 49.0 fF
on ML in the same extraction and was not kept. Both layouts were DRC clean
and LVS matched.

39. Compare pair and stack widths
---------------------------------

In the fast searches at fs_hot a single-bit mismatch left its matchline at
1.06 V at SAE, because MIS followed PCCj only about 1 ns after PCC reached
VDDPC. MIS carries about 9 fF (4.4 fF of wire, the N8 gate and the compare
node KT or KC behind N3 or N5), and at fs_hot a 0.15 um P1 lifts it at
about 15 uA. P1 and P2 went to 0.3 um. A second variant also took N1 to N6
from 0.3 um to 0.6 um, so that the stacks still overpower the wider PMOS.
Both were run with PRE_N on Metal5 (note 38), each DRC clean and LVS
matched (``signoff run signoff/qat_row.toml --only drc,lvs``), whole macro
with the extracted row (``signoff sim signoff/islqcam.toml fast --corner
slow_cold,fs_hot`` and ``lowe --corner typ,slow_cold``).

.. table:: compare gate widths, whole macro, extracted row

   ===================== ========= ============ ============ ==============
   figure                corner    note 37      P1, P2 0.3   and N1 to N6
                                                             0.6
   ===================== ========= ============ ============ ==============
   fast, wrong words     slow_cold 9            12           13
   fast, margin          slow_cold -72 mV       -48 mV       -26 mV
   fast, search time     slow_cold 5.32 ns      5.24 ns      6.02 ns
   fast, wrong words     fs_hot    2            2            3
   fast, margin          fs_hot    -122 mV      -8 mV        -63 mV
   lowe, wrong words     typ       0            0            0
   lowe, margin          typ       631 mV       611 mV       571 mV
   lowe, energy          typ       9.23 pJ      8.98 pJ      9.18 pJ
   lowe, wrong words     slow_cold 8            8            11
   lowe, margin          slow_cold -61 mV       -50 mV       -98 mV
   ===================== ========= ============ ============ ==============

The wider stacks load SL and MIS and were dropped. P1 and P2 stay at 0.3 um.
The energy in the third column of the second row includes PRE_N on Metal5,
which took the sequencer's buffers from 2.69 pJ to 2.44 pJ.

40. Clock edges seen late by the sequencer
------------------------------------------

SAE reached the core between 4.16 ns and 4.40 ns after the cycle-0 edge in
different searches of one ``fast`` run at slow_cold. The bench clock is a
smooth source without breakpoints (so that the solver is not restarted
four times a cycle), and the sequencer's input bridge samples CLK only at
the solver's time points, which lie up to 0.25 ns apart between edges. Every
operation therefore started up to 0.25 ns late. The whole-macro benches now
place one breakpoint at every rising CLK edge on a separate source. In the
same ``fast`` run at slow_cold SAE then arrived between 4.21 ns and 4.28 ns,
and the CPU time rose by 2.5% (1,349 s against 1,316 s). The amplifier
itself takes 0.86 ns to 0.9 ns from SAE to MATCH there, so the search time
at slow_cold stays above 5 ns even in searches without errors (5.08 ns to
5.18 ns).

41. Mid-tap switches at slow_cold
---------------------------------

A copy of the ``lowe`` deck at slow_cold with the changes of notes 37 to 39,
with the compare nodes of word 15 saved, showed PCS holding its T1 level
(0.47 V) through the whole T2 step and reaching only 0.61 V of a 0.85 V T3
tank. In the whole macro T2 settles near 0.65 V at slow_cold, where the
plain 24 um PMOS of the PCS T2 switch has about 0.05 V of overdrive. The
``switches`` bench had not shown it, because it starts its tanks from the
``tanks`` bench's levels (0.71 V for T2), which carry capacitors in place
of the cells. SL therefore rose only in the T3 step, together with PCCj,
and the cells that changed from a match to a mismatch fought their MAT
residue as in note 37.

The PCS T2 switch is now a bootstrapped NMOS (``step_switch``, 4 um, as the
PCC T2 switch was before note 37), the T3 PMOS switches grew to 12 um on PCS
and 24 um on PCC with faster NAND pull-downs, and the ``switches`` and
``tanks`` benches follow the boosted gate of the new switch. The largest
device voltage stays at 1.644 V at fast_hot, the tanks settle in 16 cycles
at fast_hot and 23 at slow_cold, and the low-energy step error at slow_cold
is 14 mV (``tanks`` and ``switches`` at both corners).

.. table:: low-energy bench with the bootstrapped PCS T2 switch, extracted row

   ===================== ========= ============ ============
   figure                corner    before       this change
   ===================== ========= ============ ============
   wrong words           typ       0            0
   margin                typ       611 mV       1114 mV
   energy                typ       8.98 pJ      9.07 pJ
   wrong words           slow_cold 8            12
   margin                slow_cold -50 mV       -20 mV
   wrong words           fs_hot    11           0
   margin                fs_hot    -44 mV       457 mV
   ===================== ========= ============ ============

The first column is from note 39 at typ and slow_cold, and from the
clean-clone CI run before note 37 at fs_hot, where note 39 was not run.

The energy split at typical moved from the ladder (1.93 pJ to 1.76 pJ) to
the gate drive (0.66 pJ to 0.76 pJ). The figures come from ``signoff sim
signoff/islqcam.toml lowe --corner typ,slow_cold,fs_hot``.

At slow_cold the misses are still the words in which cells change from a
match to a mismatch (or back) between two searches, in both modes. MAT or
MIS keeps a residue near the PMOS threshold, about 0.5 V at slow_cold, and
the new key reaches the compare stacks only as PCCj rises, so P2 first
charges the old node and then fights the stack, and MIS rises too late for
SAE. A late turn-on of the PCC fast T2 switch (0.8 um by 0.35 um pull-up on
its NMOS gate), to give SL time to clear the residue first, made the fast
bench worse (slow_cold 12 wrong words, -59 mV, 5.57 ns; fs_hot 3 wrong
words, -45 mV) and was dropped. Clearing both compare nodes before each
evaluation, or shielding MIS from MAT, which now couple by 1.7 fF, is the
next step.

42. Rows still missed and their attempts
----------------------------------------

The table below gives the best figure of each row still missed, from the
clean-clone CI run on commit 894600c (extracted row), and the attempts that
moved it. search_typ is met in that run (0 wrong words in ``macro``).

.. list-table::
   :header-rows: 1

   * - row
     - CI figure, worst corner
     - attempts (design note, figure)
   * - search_fast, sense_margin_fast, search_time_fast
     - 12 wrong words, -61 mV, 5.18 ns at slow_cold; 2 words, -66 mV, 5.97 ns at fs_hot; 1 word, 92 mV at sf_cold
     - 35: 26 words, -85 mV, 5.77 ns at slow_cold (CI run on db82b45). 37: 9 words, -72 mV, 5.32 ns. 39: 12 words, -48 mV, 5.24 ns, and -8 mV at fs_hot. 41: late PCC T2 switch, 12 words, -59 mV, 5.57 ns, dropped.
   * - search_le, sense_margin_le
     - 12 wrong words, -20 mV at slow_cold; 199 mV at sf_cold
     - 35: 23 words, -173 mV at slow_cold, 4 words at typ (CI run on db82b45). 37: 8 words, -61 mV, typ met. 39: 8 words, -50 mV. 41: 12 words, -20 mV, fs_hot met.
   * - energy_le (array part against 1.8 pJ)
     - 9.06 pJ at typ
     - 21 and 24: 9.58 pJ (CI run on db82b45). 37: 9.23 pJ. 38 and 39: 8.98 pJ. 41: 9.07 pJ.
   * - power_fast
     - 1.06 mW at typ
     - 35: 1.09 mW (CI run on db82b45). 37 to 41 together: 1.06 mW.

The fast-mode figure at sf_cold was met before note 39 (0 words, 208 mV)
and misses in this run, which points at the wider P1 and P2 against the
slow compare stacks at that corner. The rows stay in the pending list with
these figures.

43. Compare-node clear and matchline bucket
-------------------------------------------

The misses of note 41 are cells that flip from a match to a mismatch with the
falling ramp's residue on the wrong compare node. Each cell now has two
minimum NMOS (N10, N11) from MIS and MAT to VSS on a row line CLR. The
sequencer holds CLR high while PCC is at VSS in fast mode and between
operations after a fast search or a write, and drops it at the edge at which
PCC leaves VSS, so every fast evaluation starts from two cleared nodes. CLR
stays low through low-energy frames, where PCC now lags PCS by two steps and
the compare stacks clear the residue before PCCj rises. The clear line is
buffered by a sg13g2_buf_8, because it carries 53 fF of wire a row in the
two-tier row.

In low-energy mode EVAL is high only in cycle 21, after PCC is back at VSS
and while PRE_N is high, and VGW floats through the evaluation. The drawn
VGW already carries 54 fF of wire and the N7 sources, about the matchline's
own capacitance, so the bucket device (an NMOS with its gate on VDD) was cut
from 4 um by 1 um to 4 um by 0.13 um. The sequencer does not yet run a reset
window after RSTN before its first low-energy search (rule 5). The benches
start with VGW at VSS from the operating point and run two warm-up searches.

44. Low-energy frame with two cycles a step
-------------------------------------------

The low-energy table of the frame module, ``rtl/seq.sv`` and every deck
written from the module (``tanks``, ``switches``, ``seq_cosim``, ``row``
and ``rtl/frame_tables.svh``) now has two cycles a step with each step on
an odd cycle, PCC two steps behind PCS on the way up and one step ahead on
the way down, SAE at cycle 12 and the bucket reset at cycle 21. ``seq_reset``
checks both tables and the rules at every edge, including the two-step lag,
the one-cycle SAE delay after PCC reaches VDDPC, the bucket window and the
clear (0 failures over 324 frames). ``seq_cosim`` gave 0 mismatches at
typical through the output buffers. The frame figures that several files
need (frame lengths, the SAE cycle, the phases of the energy split, the
tanks bench's frame and sample phase) are computed from the module, and the
core's port order, the sequencer's output order and the column loads each
come from one module (``islqcam/ports.py``, ``islqcam/loads.py``).

45. Two-tier cell
-----------------

The cell is now drawn in two tiers, the compare devices below and the two
latches above and mirrored, so that the two gate channels meet in the
middle. It is 16.40 um by 14.54 um against 25.15 um by 11.22 um for the
one-line cell with the clear devices, and the row lines are about 35%
shorter. The compact cell of about 8 um by 6 um was not reached, because the
strip-and-channel placement of ``layout/qat_row.tcl`` keeps the row lines in
channels beside the devices. It needs latches with shared vertical poly and
the row lines over the devices. The table below gives the wire capacitance
of the extraction (sum of the extracted capacitors on each net,
``signoff extract signoff/qat_row.toml qat_row``) against section 5 of the
plan.

.. table:: extracted wire, one row or one column segment

   ============== ============= ============= ==========
   net            one-line (fF) two-tier (fF) budget
   ============== ============= ============= ==========
   ML             46.6          39.7
   PRE_N          38.1          31.4
   WL             94.3          72.2
   VGW            67.5          54.1
   CLR            67.0          53.2
   SL0            2.61          3.54
   PCC0           2.86          3.49
   PCCB0          1.49          2.18
   DL0            1.71          1.90
   CL0            2.50          4.07
   MIS            4.37          5.39          1.5
   MAT            3.87          4.20          1.5
   MIS to MAT     1.25          1.24          0.3
   ============== ============= ============= ==========

The column segments grew with the taller cell, and MIS and MAT stay about
three times their budget. A swap of the compare tier's rails that put CLR
beside WL across the tier boundary gave 21.6 fF between them and was
undone. Both layouts were DRC clean and LVS matched (``signoff run
signoff/qat_row.toml --only drc,lvs``), and the layout fault still fails
LVS with DRC clean.

46. Amplifier output stage
--------------------------

A bench of its own (``sa_delay``) clocks one amplifier as a fast search does,
with the wire of the extracted row on its internal nodes, and alternates a
full match with a 0.45 V mismatch against VREFI fed through ``vref_filter``
and shared with 15 more amplifiers. At slow_cold the StrongARM reached half
swing 0.48 ns to 0.64 ns after SAE, and the output stage added 0.4 ns. The
set and reset inverters now carry their width in the PMOS, whose rising edge
alone is timed, and in the NOR latch only the devices on the timed path are
wide. The StrongARM is unchanged. The table below gives the schematic before
and after (``signoff sim signoff/islqcam.toml sa_delay --corner CORNER`` and
``sa_offset --samples 30``).

.. table:: amplifier, schematic

   ========= ============ ============ ============ ============
   corner    delay before delay after  offset       offset
                                       before       after
   ========= ============ ============ ============ ============
   typ       0.732 ns     0.628 ns     22.5 mV      24.0 mV
   slow_cold 1.046 ns     0.885 ns     19.7 mV      20.4 mV
   fast_hot  0.645 ns     0.560 ns     29.9 mV      29.6 mV
   sf_cold   0.872 ns     0.746 ns     19.5 mV      20.9 mV
   fs_hot    1.003 ns     0.862 ns     23.2 mV      24.5 mV
   ========= ============ ============ ============ ============

The 0.5 ns budget is still missed by 0.25 ns to 0.39 ns at the slow corners.
A stronger tail is the largest lever and cannot be taken at fast_hot: 2 um by
0.13 um gave 0.67 ns at slow_cold and 33.0 mV at fast_hot, 4 um by 0.13 um
0.60 ns and 37.7 mV (15 seeds each). Larger set and reset inverters gave
0.84 ns and 30.0 mV at fast_hot and were backed off one step.

The kickback on VREFI is the channel charge that the 16 input devices draw
when the tail falls: 142 mV at slow_cold and 265 mV at fast_hot in
``sa_delay``, against 10 mV of budget. It narrows a mismatch decision. With
100 pF on VREFI it fell to 2 mV, which only bounds the effect. A dummy NMOS
on each input with source and drain on SAE halved it (71 mV) and doubled the
SAE energy, so it was not taken. The kickback stays open.

47. Power clock on the two-cycle frame
--------------------------------------

With two cycles a step the bootstrapped T2 switches ended their steps 31 mV
(up) and 47 mV (down) short at slow_cold, and break-before-make was negative
on the PCC T3 switch at every corner (-57 ps at slow_cold) and on two fast
changes of PCS and one of PCC. The T2 switches are wider (PCS 5 um, PCC
9 um), the PCC T3 and VDDPC switches and the PCS T3 switch are smaller, with
their NAND drivers skewed again, the kick PMOS of ``step_switch`` is 0.15 um
by 0.4 um, and the fast VDDPC switches turn on later. The switches bench
takes its taps from the tanks bench at slow_cold on the new frame. The table
below gives the figures after the change.

.. table:: power clock on the two-cycle frame, schematic

   ========= ====== ========= ======= ======= ========== ==========
   corner    settle max       gate,   ratio   step error bbm small
             cycles device V  LE (pJ)         LE (mV)    / fast (ps)
   ========= ====== ========= ======= ======= ========== ==========
   typ       17     1.613     0.642   0.641   28.2       24.6 / 8.2
   slow_cold 21     1.567     0.520   0.681   45.2       32.7 / 4.4
   fast_hot  15     1.648     0.809   0.641   15.9       32.8 / 19.0
   sf_cold   17     1.501     0.520   0.656
   fs_hot    16     1.441     0.527   0.651
   ========= ====== ========= ======= ======= ========== ==========

The tanks runs at typ, slow_cold and fast_hot exceeded the bench's 15
minutes on the shared machine, so those figures come from the same decks
run with ngspice and the bench's own post-processing (``python3 -m
islqcam.tanks``). The low-energy step error at slow_cold stays near 45 mV
against about 15 mV. Each bootstrap costs about 60 fJ a frame before it
drives anything, so a wider switch or a faster kick trades against the gate
drive and the 1.65 V limit (a faster kick lifted the boosted gates to
1.669 V at fast_hot). The fast-mode T2 step still ends 91 mV short at
slow_cold. These resized switches were run in the tanks and switches
benches only before the whole-macro runs of note 48.

48. Whole macro on the two-cycle frame and the two-tier row
-----------------------------------------------------------

The ``fast`` and ``lowe`` benches ran at the five corners on the two-tier row
with the clear, the bucket, the new amplifier output stage and the resized
power clock (``signoff sim`` on the working tree of this landing with the
bench time-outs tripled, extracted row). The table below gives the figures
against those of the CI run on 894600c (one-line row, no clear, no bucket).

.. table:: whole macro, extracted row

   ===================== ========= ============ ============
   figure                corner    894600c      this run
   ===================== ========= ============ ============
   fast, wrong words     typ       0            0
   fast, wrong words     fast_hot  0            0
   fast, wrong words     sf_cold   1            13
   fast, wrong words     fs_hot    2            1
   fast, wrong words     slow_cold 12           26
   fast, margin          sf_cold   92 mV        220 mV
   fast, margin          fs_hot    -66 mV       77 mV
   fast, margin          slow_cold -61 mV       -31 mV
   fast, search time     slow_cold 5.18 ns      6.47 ns
   fast, search time     fs_hot    5.97 ns      5.11 ns
   lowe, wrong words     typ       0            3
   lowe, wrong words     sf_cold   0            37
   lowe, wrong words     fs_hot    0            57
   lowe, wrong words     slow_cold 12           82
   lowe, margin          slow_cold -20 mV       -46 mV
   ===================== ========= ============ ============

The clear raised the fast-mode margin at sf_cold and fs_hot, but the
1.08 V corners still miss, and the slow_cold search time grew. The
low-energy searches fail at every 1.08 V corner. In the ``lowe`` run at
slow_cold almost every mismatching matchline still stands at 1.17 V to
1.23 V at SAE. A copy of that deck run over the first four frames with VGW,
ML, PCC and one MIS saved shows why. VGW is back at VSS before every
evaluation (at most 0.08 V), so the bucket is not the cause. PCC lags its
steps: it stands at 0.60 V at cycle 10, where T3 is about 0.85 V, and at
0.64 V to 0.73 V at cycle 11.5, and it passes 0.85 V only after the SAE
edge of cycle 12. MIS of a mismatching cell therefore rises only after SAE
(0.49 V at cycle 12.5, 0.98 V at cycle 14), and the matchline falls after
the decision. The PCC T3 and VDDPC switches of the low-energy set were cut
from 24 um and 36 um to 16 um and 15 um to save gate drive (design note 47)
and were run against capacitor loads only, and SAE follows PCC's last step
by one cycle. Wider PCC switches at T3 and VDDPC are the next step.

The run also measured the simulation cost on this machine. ``fast`` took 55
to 60 minutes of CPU a corner and ``lowe`` more than 60, against 23 to 27 in
the CI run on 894600c, and the ``row`` bench 8.6 minutes against about 5. A
chain of 500 inverters (1,000 PSP devices, 4,231 accepted points, KLU, one
thread) took 177 s, where the facts give 62 s for 1,000 devices and 4,100
points. The clear and the bucket do not account for it: the ``row`` deck
with CLR held low, or without the bucket, took the same time (516 s, 523 s
and 525 s). At this speed the whole CI run, with 15 runs of the drawn row,
the macro bench and the five corners of every whole-macro bench, needs
about 1,100 CPU-minutes, more than 120 minutes on 8 cores.

49. Low-energy PCC switches for the whole macro
-----------------------------------------------

A copy of the ``tanks`` deck at slow_cold, started from tanks near their
step voltages (T1 0.59 V, T2 0.69 V, T3 0.88 V) and run over five
low-energy frames with PCC saved, reproduces the lag of note 48 on the
bench's own column loads: in the fourth frame PCC stands at 0.76 V at cycle
10.9 (T3 0.81 V), 0.81 V at cycle 11.5 and 0.99 V at the SAE edge of cycle
12, against VDDPC at 1.08 V. The T3 and VDDPC switches of the PCC
low-energy set turn on late through NAND drivers whose pull-down stacks had
been cut with the switches (0.45 um and 0.5 um by 0.5 um), and the 15 um
VDDPC switch leaves a time constant near 0.3 ns on about 2 pF.

The switches are back at 24 um (T3) and 36 um (VDDPC), with driver
pull-downs of 0.9 um and 2 um by 0.5 um for a late turn-on, and pull-ups of
3 um and 8 um for an early turn-off. In the same deck PCC then stands at
0.78 V at cycle 10.9, 0.96 V at 11.5 and 1.073 V at the SAE edge.
Driver pull-downs of 1.2 um on the T3 switch and a 4 um pull-up on the
VDDPC switch had made break-before-make negative (down to -52 ps at
slow_cold, T2 off against T3 on, and -47 ps VDDPC off against T3 on);
with the sizes above the ``switches`` bench gives 11.8, 3.9, 17.3, 25.4 and
19.0 ps (typ, slow_cold, sf_cold, fs_hot, fast_hot; schematic, ``signoff
sim`` of this change). The ``tanks`` bench gives a low-energy gate drive of
0.730 pJ at typ (0.642 before, budget 0.65), a power-clock ratio of 0.648,
largest device voltage 1.612 V (typ) and 1.568 V (slow_cold), and tanks
settled in 15 and 18 cycles (schematic, ``signoff sim`` at typ and
slow_cold). The gate drive is over its budget by 0.08 pJ; this is the price
of PCC at VDDPC before SAE at 1.08 V.

The first clean-clone CI run with these switches failed the drawn row at
slow_cold: margins of 114, 100 and 97 mV on the three mismatch samples, with
3 and 2 wrong searches on samples 2 and 3, against 154 to 171 mV and none
before. The larger drivers load the PCC_S3 and PCC_S4 selects, which the
fast set shares, and the ``sg13g2_buf_1`` of ``seq_io`` then brought the
fast PCC steps late. On sample 2 at slow_cold (``row`` deck run by hand):
the former power clock 159 mV, 0 wrong, 5.048 ns; the new one 100 mV, 3
wrong, 5.380 ns; the new one with ``sg13g2_buf_2`` on PCC_S3 and PCC_S4
207 mV, 0 wrong, 5.028 ns. ``sg13g2_buf_2`` on PCS_S2, PCS_S4 and PCC_S2 as
well gave 206 mV and 5.029 ns, so those stay ``sg13g2_buf_1``.

50. Simulation cost of the whole-macro benches
----------------------------------------------

The CI run of the previous landing stopped at its 120 minutes, so the cost
of each run was measured before any change. The figures below are ngspice's
own accounting (``rusage all``) on copies of the bench decks, one thread,
on this machine.

- The first 30 ns of the ``fast`` deck at typ on the 16-word core took
  880 s, of which 485 s went to the operating point (gmin stepping), 26 s to
  subcircuit expansion and 15 s to parsing. The transient needed 5.5 Newton
  iterations an accepted point at 0.077 s an iteration (31,892 equations),
  83% of it device evaluation. On the two-word core the operating point took
  314 s of 405 s for 40 ns.
- Skipping the first direct Newton attempt (``noopiter``) cut the operating
  point to 215 s. Holding both nodes of every cell latch and amplifier latch
  by .ic, instead of one node by .ic and the other by a nodeset, removes the
  gmin stepping; the benches now also start from these values (uic). On the
  two-word core the macro bench gave the same figures with and without the
  operating point (table below) in 1,286 s and 1,345 s of CPU.
- The kit's cap_cmim has 55 mohm in series with its capacitor. Under uic its
  inner plate started at 0 V and emptied the tank in the first step (T1 and
  T3 at 0.4 mV and 4.7 mV after the fast pre-run), so the inner plates of the
  tank and VREFI capacitors get the same .ic as their nodes.
- Tried and not taken: without the breakpoint at every rising CLK edge the
  sequencer's bridge took some edges late again (search time 4.5942 against
  4.5419 ns, margin 925.34 against 889.87 mV, one wrong word fewer), for 11%
  fewer iterations; with a relative tolerance of 2e-3 as well the low-energy
  energy fell by 1.7% and the fast power by 2.1%. Gear integration took 25%
  more points. Hysteresis on the sequencer's input bridge (0.3 and 0.7 VDD)
  and a different iteration limit a time point (itl4 of 6 or 30) changed
  nothing. In ``sa_offset`` a 5 ns decision period instead of 10 ns moved
  each offset by 0.05 mV but saved only 10%, because the points follow the
  320 decisions, not the period, so it was not taken either.
- The ``row`` deck spends nothing in its operating point. Its largest step of
  50 ps gave 4,480 accepted points in 158 ns; at 250 ps it took 363 s
  against 467 s at typ, and the matchline readings at SAE moved by at most
  12 mV (a stored-X mismatch, 254 against 265 mV), the others by under 1 mV.
  It now runs at 250 ps, as the whole-macro benches do.
- The macro bench ran 534 cycles in one transient, about 105 minutes of CPU
  at typ, past its 75-minute limit. It now runs its two halves side by side
  on two cores: the 16 writes with the 8 fast searches (the ``fast`` deck)
  and the 2 warm-up and 8 low-energy searches on the written words held by
  .ic (the ``lowe`` deck), each from its own tank pre-run. The mode change
  between the halves is not simulated on transistors; the sequencer's logic
  for it is checked by ``seq_reset``.
- The drawn row's function (``row_function``) is judged on the fifteen runs
  of ``row_margin`` in ``signoff/qat_row.toml``, so the row bench no longer
  runs five more times in the macro configuration.

.. table:: macro bench, two-word core, schematic row, typ (signoff sim)

   ====================== ====== =========== ========= ===========
   run                    wrong  margin (mV) search    low-energy
                          words              time (ns) energy (pJ)
   ====================== ====== =========== ========= ===========
   operating point        1      889.96      4.5402    3.2067
   uic                    1      889.87      4.5419    3.2074
   uic, no CLK breakpoint 0      925.34      4.5942    3.1903
   ====================== ====== =========== ========= ===========

51. Clean-clone CI run of f1008e7
---------------------------------

``.ci/run`` ran on a clean clone of f1008e7 with an empty HOME on this
machine, from 04:40. The drawn row's configuration took 19 minutes and
ended SIGNOFF OPEN (``row_margin`` below). The macro configuration then ran
eight or nine simulations at a time on the eight cores. When this note was
written, about 85 minutes in, it had finished ``fast`` at all corners and the
macro bench, had stopped ``lowe`` at typ and slow_cold at its 60-minute
limit, and had not reached ``fast150``, ``tanks``, ``leakage`` or the fault;
at that pace the whole run needs about 145 minutes against 120.

.. table:: clean-clone CI run of f1008e7, extracted two-tier row

   ======================= ======= ======== ======= ======= =========
   figure                  typ     fast_hot sf_cold fs_hot  slow_cold
   ======================= ======= ======== ======= ======= =========
   fast, wrong words       0       0        13      0       26
   fast, margin (mV)       511     931      245     144     -33
   fast, search time (ns)  4.66    4.51     4.87    5.43    5.12
   fast, CPU (min)         48.4    49.4     51.4    48.5    46.9
   row margin, worst of 3  972     1271     553     382     199.4
   row, wrong searches     0       0        0       0       0
   ======================= ======= ======== ======= ======= =========

The macro bench at typ gave 0 wrong words in both halves (low-energy margin
539 mV, fast 511 mV), 9.06 pJ a low-energy search, 13.97 pJ a fast search,
a power-clock ratio of 0.468 and 1.40 mW in fast mode, in 107 minutes of CPU
on two cores. With the PCC switches of note 49 the low-energy searches at
typ are all correct (3 wrong words before). ``search_typ`` and
``pc_energy_ratio`` are met.

At sf_cold all 13 wrong words, and at slow_cold 13 of the 26, are in the
first search after the 16 writes, whose key is all ones. No matchline
discharges in that search: a word that mismatches in all 16 bits stands at
1.02 V at SAE at slow_cold, where the next mismatching search takes it to
0.22 V. T2 stands at 0.82 V at the start of that search, 0.74 V and 0.67 V
at the next two. The key latch, the search lines and VGW of that first
search were not saved in this run; they are the next thing to look at.
The other 13 wrong words at slow_cold are spread over keys 2 to 6 (single
and multiple mismatches read as matches).

The ``lowe`` runs at typ and slow_cold were stopped at 60 minutes of wall
time, with about 52 minutes of CPU each while nine simulations shared eight
cores, so the low-energy rows have no figure from this run; the macro
bench's low-energy half, the same deck at typ, took about 58 minutes of CPU (6,420 s for both halves less about 2,900 s for the fast half).

Two block benches that the CI run had not reached yet were run by hand with
``signoff sim`` at the five corners on the schematic. ``periphery`` no
longer loaded: its word-line load cells still had the fourteen ports of the
cell before the clear line, so it stopped with too few parameters for
``qat_cell``; the clear line is now tied on in those load cells, and it
gives 0 failures at every corner. ``seq_cosim`` gave 6 failures at
slow_cold, every one a CLR edge: ``sg13g2_buf_8`` into the 0.5 pF of the
clear line took 543 ps to rise and 420 ps to fall, so CLR crossed half
VDD after mid-cycle, and in fast mode it was still falling while PCC rose
towards T2 in cycle 1. With ``sg13g2_buf_16`` it gives 0 failures at every
corner. Whether the slow CLR edge had a part in the fast-mode misses of
the 1.08 V corners was not run.

The ``fast`` bench on the two-word core with the schematic row at
slow_cold (``signoff sim``, with the key latch, search line, PCC, VGW and
compare nodes of word 0 saved) gave 0 wrong words, 1157 mV and 4.73 ns, so
the first-search miss needs the loads of the 16-word core with the
extracted row to appear.

52. Whole-macro runs within the CI's time
-----------------------------------------

The clean-clone run of note 51 needed about 145 minutes, and the CI of the
last landing stopped at its 120. Ten runs of ``fast`` and ``lowe`` at about
50 to 60 minutes of CPU each, eight at a time, cannot finish inside 120
minutes beside the drawn row, ``tanks``, ``fast150`` and the block benches,
and ``lowe`` needed about 62 minutes of wall time with nine runs on eight
cores against its 60. The following changes were made.

- The macro bench at typ is the ``fast`` and ``lowe`` decks of typ, line for
  line. A deck, with the text of every included file in place of its path,
  now gives a key, and the first bench to reach that key simulates it while
  any other waits on its lock and copies the result. In a two-word check
  (``signoff sim`` of macro, fast and lowe at typ, schematic row) the macro
  bench took its fast half and both pre-runs from ``fast`` and ``lowe``, and
  ``lowe`` took its deck from the macro bench. This saves about 107 minutes
  of CPU. The macro bench now comes after ``fast`` and ``lowe`` in the
  configuration, so that it does not hold a slot while their corners queue.
- ``sa_offset`` found the trip point with a slow ramp of 320 decisions
  (about 30 s a run). It now bisects: each trial is one decision well below
  the reference followed by one at the trial input, and twelve trials give
  0.04 mV. At typ the 30 seeds moved by 0.05 to 0.4 mV (the ramp's 0.5 mV
  step), three sigma 22.39 against 22.42 mV, in about 5 s a run. With the
  planted latch-length fault the seeds spread from -23.0 to 30.4 mV at typ
  and from -26.7 to 29.0 mV at fast_hot; the fault check itself was stopped
  here before its clean copy had run, so CI is its first full run.
- ``fast150`` feeds only the stretch row ``fast_150`` and runs outside CI
  (``make fast150``).
- A sign-off run leaves out ``fast`` at fast_hot (0 wrong words, 931 mV and
  4.51 ns in note 51) and ``lowe`` at fast_hot and sf_cold (0 and 37 wrong
  words before the PCC switches were widened, against 82 at slow_cold and
  57 at fs_hot). The bench stops there with an error, so those rows stay
  open, and ``make every-corner`` runs them. Seven long runs then share the
  eight cores.

Tried and not taken, each on the first 55 ns of the ``lowe`` deck at typ
(ngspice's own accounting, one thread, 4,000 Newton iterations at 5.4 an
accepted point): an absolute current tolerance of 1e-10 A (no change),
with vntol 1e-5 as well (-1% iterations), a largest step of 625 ps (-4%
points), xtrtol 30 (-10% iterations) and with a 625 ps step (-14%
iterations, the first sampled matchline 14 mV higher), and KLU or trap in
the ``tanks`` deck (no gain, 93% of its time is device evaluation).
Breakpoints only at the clock edges where a sequencer output changes (17
of the 32 edges of a low-energy frame) broke the two-word ``lowe`` deck:
SAE did not rise in the fifth search, so an edge between breakpoints was
not counted, and a late count is not harmless after all.

The clean-clone CI run of b44fa93 on this machine (empty HOME) passed in
88 minutes 37 seconds, both configurations SIGNOFF OPEN. ``fast`` took 2,914
to 3,054 s of CPU a corner and ``lowe`` 3,228 and 3,271 s at fs_hot and
slow_cold. The ``lowe`` bench at typ stopped at its 60 minutes: it waited for
the same deck in the macro bench, which simulated it, so a waiting bench
still needs the whole run inside its own limit. The macro bench gave 0 wrong
words, 9.06 pJ a low-energy search and 1.40 mW in fast mode. The low-energy
searches gave 14 wrong words at slow_cold (margin -22.5 mV) and 3 at fs_hot
(198.9 mV), the first figures of that mode away from typ on this design.

53. The sequencer's registers on transistors
---------------------------------------------

The macro bench now simulates the sequencer's synthesised netlist
(``build/seq/seq_synth.v``, Yosys on the typical Liberty) as kit cells in a
deck of its own, with the pins behind sg13g2_buf_1 and the outputs loaded by
``seq_io`` as in the core decks, and adds its supply energy to energy_le and
power_fast.

The first deck ran the macro bench's whole schedule with the benches'
smooth clock and stopped with a time step too small at the clock node,
after 111 to 150 ns of 267 ns in four variants (trap or gear, with or
without 20 fF on the clock). A 50 ps pulse clock, the pins' own edge, runs
through. The deck now uses it, and repeats only the frames of one mode: a
warm-up write and search and two measured searches in fast mode, a warm-up
and two measured searches in low-energy mode. The sequencer sees no key,
word or data, so its searches of one mode are alike. On the first-cut
netlist the whole fast schedule with the pulse clock gave 8.39 pJ a fast
search (807 s of CPU) and the short one 8.54 pJ (151 s).

SAE from the netlist crosses half of VDD about 0.6 ns after its edge at typ,
because the one pin buffer drives every clock pin and the netlist has no
clock tree. The deck's check that each measured search has its SAE therefore
looks at the whole SAE cycle instead of its middle.

The figure leaves out the flow's clock tree and its repair buffers, which
the synthesised netlist does not have.

Attempt 1, the first-cut rtl/seq.sv (167 cells, 29 sg13g2_dfrbpq_1), typ:
29.62 pJ a low-energy search (346 s of CPU) and 8.54 pJ a fast search,
against the budgets of 2.5 and 2.2 pJ. With it energy_le would be about
38.7 pJ.

Attempt 2, the sequencer restructured with five sg13g2_lgcp_1 groups (24
registers, 162 cells): 16.30 pJ a low-energy search at typ. Its fast deck
first gave no SAE in the measured searches, because gates.py dropped the
bus assigns of PCS_S and PCC_S and left those ports floating at about
0.53 V. gates.py now takes bus assigns and concatenations and stops on a
port that reaches no cell. The fast deck of that version still put SAE one
cycle late on transistors, and it was not taken.

Attempt 3, the version in rtl/seq.sv (four gated groups, the phase flop on
CLK, the enables from registered state alone): 15.14 pJ a low-energy search
and 6.86 pJ a fast one at typ, against the budgets of 2.5 and 2.2 pJ. A
variant with 14.52 and 6.75 pJ had 0.03 ns less setup slack at slow and was
not taken. Every register that sees an edge costs about 45 fJ when it
toggles and about 20 fJ when it holds, and a gate on CLK about 0.5 pJ over
a low-energy frame, so the budgets look out of reach with the kit's cells.

54. Sequencer timing and the model's cost
------------------------------------------

The first-cut rtl/seq.sv failed setup by 1.118 ns at the slow corner in
the stock flow (0.82 ns already after synthesis), with its outputs decoded
from the next state. The request inputs arrive 0.50 ns after the edge, and
cycle 0's outputs must change at the edge that samples SRCH, so the
restructure precomputes each register's next value from registered state
and lets SRCH, WE and MODE select only in the D path. The flow gives
violations 0, hold slack +0.261 ns slow and +0.148 ns fast, setup +0.268
ns fast and -0.352 ns slow (from -1.118, then -0.509 and -0.435 on the way).
The worst paths are the clock-gate enables, which are launched behind a
gate and due at the gate's own CLK pin, about 0.3 ns ahead of its registers.
Only CLK gets a clock tree (CTS -clk_nets CLK), because trees behind the
gates added about 0.3 ns, and only outputs are buffered at the ports. The
cure is enables straight from flip-flops, one cycle ahead; enable registers
on the ungated clock would cost about 3 pJ a low-energy search.

The real-number model takes its low-energy parameters from a one-word and a
two-word core at the bench's corner, fitted per block as a fixed part plus
a per-row part (matching and mismatching rows apart for the array and the
amplifiers), and the registers' deck. One hand run of the lowe bench at typ
on the extracted row gave 25.54 pJ against 26.33 pJ on transistors (2.99%)
with the registers of an earlier netlist on both sides, and 8.68% without
them. The power clock is the largest miss (1.67 against 2.20 pJ), because
its energy grows faster than linearly with the words. The block decks cost
about 22 CPU-minutes a corner and the registers deck about 5, and beside the
other long runs they would push lowe and fast past their 60 minutes, so a
sign-off run leaves them out and make model runs them.

The clean-clone CI run of 4b87e31 on this machine (empty HOME) passed in 81
minutes 22 seconds, both configurations SIGNOFF OPEN, with 14 of the 23
specification items of islqcam met and both planted faults caught. The
macro bench gave 0 wrong words, 15.14 pJ of registers in a low-energy
search and 6.86 pJ in a fast one, 24.20 pJ a low-energy search and 2.09 mW
in fast mode. The lowe bench at typ took the macro bench's copy of its deck
inside its 60 minutes this time and gave 0 wrong words and 539.1 mV. The
macro bench's register decks share their folder names with its halves (the
fast registers deck and the fast half both write kit_cells.spice in
registers_fast), and the run came through only because the registers deck
had read its copy first; the folders are to be renamed.

55. Word ground after an idle period
------------------------------------

In low-energy mode VGW was reset in cycle 21, after the evaluation, and
floated from then until the next evaluation. Between operations the N7 and
N8 stacks under the precharged matchline lift the floating VGW until the
footer's own leakage balances them. The stored rows alone at that operating
point (PRE_N low, EVAL low, column lines at VSS) put VGW at 0.32 V to 0.49 V
at typ, 0.51 V to 0.69 V at slow_cold, 0.51 V to 0.60 V at sf_cold, 0.10 V
to 0.22 V at fast_hot and 0.08 V to 0.13 V at fs_hot, the lowest values on
the all-X word. A mismatching matchline then shares its charge with a bucket
that is already full, so the first low-energy search after an idle period or
RSTN read mismatches as matches. The benches had not shown it, because they
start from VGW at VSS and run warm-up searches first.

The lowe bench now starts its first search from that idle operating point
and checks it. The rows alone agree with the whole idle core within 1 mV at
typ and take about 35 s of CPU against 480 s, but only without rshunt, whose
1 Tohm bleeds VGW (0.32 V instead of 0.69 V at slow_cold). The transient
starts with uic, and a floating node on PSP devices drifts from its .ic in
the first femtoseconds (a 40 fF node on the bucket device alone went from
0.486 V to 0.608 V in a four-line deck, and stayed at 0.486 V from an
operating point). VGW therefore reaches the first search 0.07 V to 0.30 V
above its idle level, which makes the case harder than an idle row, and the
bench fails if any VGW starts below its idle level. With the cycle-21 reset
``lowe`` at typ gave 12 wrong words and -87.4 mV, all in that first search,
in which every mismatching word of key 2 read as a match (highest
single-bit mismatch 1.334 V against a lowest full match of 1.298 V).

The reset window moved to cycle 4, after PRE_N has risen and one cycle
before PCC leaves VSS, so every low-energy evaluation starts from VGW at VSS
whatever the time since the last operation, and the missing reset after
RSTN is no longer needed. Cycle 3 would give the compare stacks one cycle
less with SL at T2 to clear the residue before the footer turns on. The
sequencer decodes the window from the T2 select and the phase, and its other
registers see the same edges as before except one more sense-group clocking.
In the stock flow it gave violations 0, hold slack +0.263 ns slow and
+0.137 ns fast, setup +0.270 ns fast and -0.303 ns slow. A first version
gated by the low-energy search flag, with the sense group clocked only at
cycle 23, gave -0.393 ns slow, so the gate enables are at the mercy of
synthesis here.

On the extracted row at the five corners (``lowe_every_corner`` by
``signoff sim``) VGW stood at 0.4 mV to 3.0 mV where PCC leaves VSS in
every search. The first search after the idle period gave no wrong word at
any corner. The bench gave 0 wrong words and 604.4 mV at typ, 822.0 mV at
fast_hot, 241.5 mV at sf_cold, and 0 wrong words and 101.8 mV at fs_hot,
where the cycle-21 reset had given 3 wrong words and 198.9 mV. At slow_cold
it gave 17 wrong words and -50.9 mV (one in the first search), against 14
and -22.2 mV before, the misses of the slow PCC steps of note 48. The margin
at fs_hot is set by word 0 under the all-X key after its full mismatch. The
masked columns keep MIS at the falling ramp's residue until PCCBj rises with
PCC, so the matchline loses 54 mV through the footer in the reset cycle and
137 mV more into the empty bucket before SAE, to 0.958 V. With the cycle-21
reset VGW started the evaluation above VSS (up to 0.09 V at typ in the run
above), which limits that droop and, for the same reason, the fall of the
single-bit mismatches.

The clean-clone CI run of 9d219f7 on this machine (empty HOME) passed in 58
minutes, both configurations SIGNOFF OPEN with 14 of the 23 specification
items of islqcam met and both planted faults caught. ``lowe`` gave the
figures above at typ, slow_cold and fs_hot, in 36.2 to 40.4 minutes of CPU
a corner. The macro bench gave 0 wrong words, 23.90 pJ a low-energy search
with 14.90 pJ in the sequencer's registers, 2.09 mW in fast mode and a
power-clock ratio of 0.483 (0.463 before), and seq_flow gave -0.303 ns of
setup slack at slow.
