Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. A second review of the
plan added six cases (S1 to S6). The table below gives each failing case, its
severity, the fix and the run that covers it, with what that run showed. All
figures are from the schematic with estimated wire loads, at typical unless
the row names another corner, from ``signoff sim signoff/islqcam.toml BENCH
--corner CORNER``.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - An ECRL buffer held at (1, 1) with a live power clock conducts from PC to VSS.
     - critical
     - (1, 1) only while the buffer's clock is at VSS. The DL and CL buffers run on the write-only PCW, and key X is carried by PCCj.
     - ``ecrl_states`` with a 100 ohm power-clock source: 5.75 fJ a 10 ns cycle for a legal pair, 843 fJ at (1, 1). In ``macro`` the supply energy of a low-energy search is 7.50 pJ in all, so no buffer idles at (1, 1).
   * - R2
     - At slow_cold the mid-tap transmission gates hardly conduct near T2.
     - critical
     - Bootstrapped NMOS gate on every step switch, clamped below 1.65 V (case S3).
     - ``switches``: with plain gates 5.6 kohm at T1 and 3.2 kohm at T2 at slow_cold, and a low-energy step 152 mV short. With the bootstrap 326 and 669 ohm, a low-energy step 7.3 mV short, and a fast-mode T2 step still 77 mV short at slow_cold (open). With the drawn row's loads the whole macro settles T2 near 0.65 V at slow_cold, where the plain PMOS kept for PCS at T2 did not conduct, so PCS is bootstrapped at T2 as well (``lowe`` at slow_cold, design note 41).
   * - R3
     - PRE_N low while PCC raises MIS makes P3 fight N8, and MIS residue leaks the matchline.
     - critical
     - Word footer on EVAL. PRE_N is low only while EVAL is low and PCC is at VSS.
     - ``seq_reset`` checks rule 3 at every edge (0 failures). ``macro`` splits the energy by phase: in a low-energy search the evaluate phase (cycles 13 to 15) takes 1.30 pJ from VDD and 0.61 pJ from VDDPC.
   * - R4
     - ECRL loads make the tanks settle above VDDPC/4 multiples.
     - major
     - Step voltage defined as the tank's own steady state over the last 20 of 150 frames.
     - ``tanks``: 0.528, 0.749 and 0.984 V.
   * - R5
     - Tank ripple forbids an instantaneous 5% band.
     - major
     - Once-per-frame sample, tanks about 11 times the lightest load.
     - ``tanks``: settled after 18 frames at typical, 15 to 24 at the five corners.
   * - R6
     - The whole-macro deck reached its low-energy searches with T1 and T3 discharged.
     - major
     - Tanks preset from a pre-run inside the bench, two warm-up searches, tank energy subtracted.
     - ``macro`` starts from 0.523, 0.744 and 0.982 V found by its own 8-frame pre-run and prints the tanks around the measured searches (T2 0.707 V before and 0.653 V after the eight low-energy searches, 0.050 pJ a search taken from the tanks and subtracted).
   * - R7
     - One switch set sized for fast mode makes the power-clock ratio 0.64 to 0.78.
     - major
     - A small low-energy switch set per output.
     - ``macro``: ratio 1.02 against the 0.75 limit with every switch bootstrapped. With plain switches where they settle (Q5) it is 0.67 at typical (``macro``, extracted row, CI run), met.
   * - R8
     - The whole-macro transient takes too long for CI at every corner.
     - critical
     - Full deck at typical only, split fast and lowe decks at the corners, KLU, trap at reltol 1e-3, ``xtrtol``, a breakpoint-free clock.
     - CPU time at typical on one thread: ``macro`` 41 min, ``fast`` 24 min, ``lowe`` 23 min, ``fast150`` 11 min, ``tanks`` 10.8 min, ``row`` 4.4 min. The CPU time of every bench is printed as ``cpu_s``.
   * - R9
     - The energy budget left out the matchline, PRE_N and SAE loads.
     - major
     - Budget recomputed, footer limits the matchline swing.
     - ``macro``: 7.50 pJ a low-energy search on the schematic (4.85 pJ from VDD, 2.61 pJ from VDDPC), and 9.58 pJ with the extracted row (CI run), against 3.5 pJ (open). The fall phase takes most of the VDD energy, because EVAL stays high a cycle after SAE and the matchline swings fully.
   * - S1
     - A masked key column after a full mismatch leaves MIS residue, and 16 N8 devices leak a word that must match.
     - major
     - Clamp NMOS (N9) from MIS to VSS in each cell, gated by the column's PCCB. The pattern follows a full mismatch of word 0 with the same key fully masked.
     - ``row``: the masked search after a 0xFFFF full mismatch of word 0x0000 keeps the matchline at 1.20 V and latches a match. ``macro``, ``fast`` and ``lowe``: 0 errors at typical on the pattern that contains the case. At 1.08 V the fast bench has 4 to 35 wrong words and the low-energy bench 20 at slow_cold, from too little matchline swing (open).
   * - S2
     - The 3.5 pJ figure leaves out the 800 MHz sequencer.
     - major
     - The sequencer's energy from its synthesised netlist must be added to energy_le and power_fast.
     - Not built. The sequencer is RTL in d_cosim and draws no supply current, and the pending list says so. Its output buffers are transistors on their own bench source and are counted (``energy_le_sequencer_buffers_pj``).
   * - S3
     - A boost to tap plus VDDPC puts over 2 V across thin-oxide devices.
     - major
     - The precharge PMOS clamps each boosted gate near VDDPC plus a PMOS threshold.
     - ``tanks`` prints the largest voltage across any pc_driver device in both modes: 1.604 V at fast_hot, held to 1.65 V by an own row.
   * - S4
     - No bench uses the extracted critical row.
     - major
     - The extracted row replaces the schematic row in every word of every bench.
     - ``layout/qat_row.tcl`` draws the row, and ``signoff/qat_row.toml`` holds it to DRC, LVS and its own margin row. ``qat_row`` carries its layout key in ``signoff/islqcam.toml``, so the macro, fast, lowe, fast150, leakage and row benches simulate the extracted row in every word.
   * - S5
     - One WR_EN cannot be both the frame-long header enable and the two-cycle word-line pulse.
     - major
     - A separate WL_EN output of the sequencer drives wl_driver.
     - ``seq_reset`` checks the write frame at every edge (0 failures). ``macro`` and ``fast`` write all 16 words and read them back with 0 errors.
   * - S6
     - The sequence rules contradict the fast-mode table, and following the rules misses 5 ns.
     - major
     - Both frame tables are binding, and the rules are stated by clock edge.
     - ``seq_reset`` checks both tables and the six rules (0 failures over 324 frames). ``fast``: search time 4.58 ns at typical and 5.21 ns at slow_cold against 5 ns (open).

A further review of the revised plan found five faults (Q1 to Q5), and a
reading of the first landing three more (L1 to L3). They are listed in the
table below with the run that covers each.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - Q1
     - The sequencer cannot meet a 1.0 pJ share of the search energy.
     - critical
     - The sequencer's energy is measured on its synthesised netlist and the budget takes the measured figure.
     - Not built. The pending list keeps ``sequencer_energy``.
   * - Q2
     - With the first-cut loads a low-energy search costs about 4.7 pJ even with the sequencer at 1 pJ.
     - critical
     - Every load sized from its own load. The macro and lowe benches print the energy split by block from a bench source per block.
     - ``macro`` at typical with the extracted row (CI run): 9.58 pJ a low-energy search, of which the array takes 3.21 pJ, the sequencer's output buffers 2.64, the power-clock ladder 2.61 and its gate drive 0.47, and the column inputs 0.70 pJ. The amplifier decision fell from 147 to 107 fJ (``sa_offset`` sizing runs) and the PRE_N and SL_EN buffers were reduced, but the drawn row's lines carry about four times the estimated wire (open).
   * - Q3
     - Measured from a key one edge before cycle 0, the fast search misses 5 ns at slow_cold.
     - critical
     - The search time runs from the cycle-0 edge, and the key's setup time is a figure of its own.
     - ``fast`` measures from the cycle-0 edge. ``key_setup`` sweeps the key's arrival over 33 back-to-back searches in 25 ps steps: the key may arrive up to 350 ps after the edge at typical (setup time -350 ps).
   * - Q4
     - The tanks bench ran frames that the sequencer never makes.
     - major
     - One table in ``islqcam/frames.py`` writes the testbench's include and the ``tanks`` and ``switches`` decks.
     - ``seq_reset`` reads the generated tables (0 failures over 324 frames). A one-cycle shift of the T3 step in the table gave 92 failures, and the ``tanks`` deck now carries the turn cycle after a low-energy frame.
   * - Q5
     - The switch sets' gate drive, paid in both modes, holds the power-clock ratio near 0.75.
     - major
     - Plain switches where they settle, bootstraps only at T1 and on PCC at T2, gate drive on its own pin VDDG.
     - ``tanks`` at typical: 0.430 pJ of ladder and 0.428 pJ of gate drive a low-energy frame, 0.783 and 0.584 pJ a fast one, ratio 0.63 (0.63 to 0.65 at the five corners). The gate drive is still about three times its budget. With the switches resized for the drawn row's loads and the PCS T2 bootstrap (design notes 37 and 41) the ``tanks`` bench gives 0.60 pJ of gate drive a low-energy frame at slow_cold and 0.95 pJ at fast_hot, ratio 0.65 at both.
   * - L1
     - The core had no column wire loads.
     - major
     - Estimated column wires, dropped where the drawn row carries its segments.
     - The drawn rows carry 2.5 fF of wire a row on each column line, so ``column_wires`` keeps only the 4 fF run from the periphery. The heavier columns, with 4 fF of wire on each of MIS and MAT in every cell, roughly doubled the PCC load and slowed its last step (open, see the margin rows).
   * - L2
     - The sense-amplifier offset had a +27 to +45 mV mean at 1.08 V and the first decision was counted.
     - major
     - The bench clocks SAE as the macro does and ignores the start-up decision. The latch NMOS grew to 3 um by 0.5 um and the tail was weakened.
     - A nominal run at fs_hot read +48.8 mV on the continuous clock and -0.45 mV at the search rate. ``sa_offset``, three sigma of 30 seeds: 22.0 mV typ, 28.1 fast_hot, 22.8 fs_hot, 19.5 sf_cold, 19.7 slow_cold, against 30 mV.
   * - L3
     - The whole core costs about 0.14 s an accepted point and the tanks bench ran 300 frames.
     - major
     - KLU, trap at reltol 1e-3 and a tstep chosen from the edges in every whole-core deck, the tanks bench at 150 frames from an explicit discharged state.
     - CPU time of one run with the extracted row: ``macro`` 43 min at typical, ``fast`` 21 to 22 min and ``lowe`` 22 to 24 min a corner, ``tanks`` about 6 min, ``row`` about 5 min. Meters on the core's supply pins through ngspice's ``.probe`` more than doubled the time of ``lowe``, so each block has its own bench source instead.


A review of the drawn row found five faults in the plan (E1 to E5), and a
reading of the clean-clone CI run and the layout five more (D1 to D5). A
review of the revised plan found five more (F1 to F5). They are listed in
the table below with the run that covers each. Figures marked "run of this
landing" come from ``signoff sim`` runs on the working tree of that
landing, not from a clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - E1
     - A divide-by-two timebase cannot time the old low-energy steps at cycles 1, 4, 7 and 10.
     - major
     - Low-energy table with two cycles a step, every step on an odd cycle, 24 busy cycles of 32.
     - ``seq_reset`` checks the new table and rules at every edge (0 failures over 324 frames). The sequencer built for energy and its transistor-level energy are not built yet (pending list).
   * - E2
     - No amplifier that meets the offset row fits a 0.40 pJ line, so the energy budget cannot close.
     - critical
     - Budget rebuilt from the measured split and the computed floor. energy_le is pursued to its floor and then carried as out of reach.
     - The amplifiers have a supply of their own (VDDSA), and ``macro`` and ``lowe`` print their energy as a line of the split: 2.16 pJ a low-energy search at typ in the macro bench of the CI run of f1008e7, against 1.10 pJ (README section 1).
   * - E3
     - The fast-mode power leaves out the sequencer.
     - major
     - Sequencer at most 2.2 pJ a fast search.
     - Not built yet. ``power_fast`` stays in the pending list.
   * - E4
     - The footer does not limit the swing, and a bucket reset while PRE_N is low fights the MIS residue.
     - major
     - VGW as a charge bucket in low-energy mode, reset while PRE_N is high and PCC at VSS, floating otherwise.
     - ``seq_reset`` checks the window at every edge. In ``lowe`` (run of this landing) VGW is back at VSS before every evaluation at slow_cold. The 37 to 82 wrong words at the 1.08 V corners come from PCC reaching its top step after SAE (design note 48, open).
   * - E5
     - One-cycle low-energy steps lift the gate drive and do not settle at slow_cold.
     - major
     - Steps of two cycles.
     - ``tanks`` on the two-cycle frame: gate drive 0.642 pJ a low-energy frame and ratio 0.641 at typ, settled in 15 to 21 cycles at the five corners. ``switches``: the low-energy step ends 45 mV short at slow_cold (open, design note 47).
   * - D1
     - The drawn row's margin row was judged at typical only.
     - critical
     - The locked row holds the five corners with three samples each.
     - ``signoff/qat_row.limits.toml`` is the locked copy. ``row`` in the clean-clone CI run of f1008e7 (two-tier row, three samples a corner, 0 wrong searches in 15 runs): 199.4 mV at slow_cold, 382 mV at fs_hot, 553 mV at sf_cold, 972 mV at typ and 1271 mV at fast_hot against 200 mV (open by 0.6 mV).
   * - D2
     - The cell drawn in one line makes every row line long and loads MIS, MAT and PCC.
     - critical
     - A compact cell with the lines over the devices, and the extracted loads tabulated against the budgets.
     - The cell is drawn in two tiers (16.40 um by 14.54 um). ML fell from 46.6 fF to 39.7 fF of wire, PRE_N from 38.1 to 31.4, WL from 94.3 to 72.2 and VGW from 67.5 to 54.1 fF, while the column segments and MIS (5.4 fF) grew. The 8 um by 6 um cell is not reached (design note 45, open).
   * - D3
     - A cell that flips from a match to a mismatch regenerates the old result from the residue.
     - critical
     - Two-step PCC lag in low-energy mode, both compare nodes cleared before each fast evaluation.
     - ``fast`` (run of this landing): margin 220 mV at sf_cold and 77 mV at fs_hot against -66 and 92 mV before, but 13, 1 and 26 wrong words at sf_cold, fs_hot and slow_cold. ``lowe`` fails at the 1.08 V corners through the slow PCC steps (E4). Open.
   * - D4
     - The frame timing was typed in five places.
     - major
     - Every frame figure from the frame module.
     - ``tests/test_tanks.py`` regenerates ``rtl/frame_tables.svh``, the ``tanks``, ``switches``, ``seq_cosim`` and ``row`` decks and compares them with the committed files, and checks the SAE edges of the row deck against the fast table.
   * - D5
     - The extracted amplifier takes about 0.9 ns from SAE to MATCH.
     - major
     - Output latch sized to its load.
     - ``sa_delay`` on the schematic with the extracted wire: 0.885 ns at slow_cold, 0.862 ns at fs_hot, 0.628 ns at typ, against 0.5 ns (open, design note 46). The drawn row with the new sizes gives a search time of 5.06 to 5.10 ns at slow_cold in ``row``.
   * - F1
     - Fast-mode power misses on the plan's own figures.
     - major
     - The bucket may serve fast mode too, and the power budget is split by block.
     - The bucket serves low-energy mode only. ``power_fast`` needs the sequencer on transistors and stays in the pending list.
   * - F2
     - The sequencer's floor left out the clock-gate cells.
     - major
     - Floor 2.5 pJ with the gates counted.
     - Not built yet (pending list).
   * - F3
     - The CPU budgets did not fit the CI budget.
     - major
     - Per-bench budgets cut and their sum stated.
     - Whole-macro benches start from a full set of initial conditions, the macro bench runs its two halves side by side, the row bench steps at up to 250 ps and the row's function is judged on the drawn row's runs (design note 50). In the clean-clone CI run of f1008e7 on this machine ``fast`` still took 47 to 51 minutes of CPU a corner, the macro bench 107 minutes on two cores and ``lowe`` more than its 60 minutes, so the run needs about 145 minutes against 120 (design note 51, pending list). A sign-off run now leaves out ``fast`` at fast_hot, ``lowe`` at fast_hot and sf_cold and the stretch bench ``fast150`` (``make every-corner`` and ``make fast150`` run them), the macro bench takes its halves from the ``fast`` and ``lowe`` runs at typ, and ``sa_offset`` bisects instead of ramping (design note 52).
   * - F4
     - Four energy lines were budgeted below their floors.
     - major
     - Every line at its floor.
     - The macro bench prints the split by block in the lines of section 5 of the plan: 9.06 pJ a low-energy search at typ on the two-tier row in the CI run of f1008e7 (README section 1, design note 51).
   * - F5
     - Rule 2 asked for a two-step lead on the way down.
     - minor
     - Two steps behind on the way up, one ahead on the way down.
     - ``seq_reset`` checks the two-step lag on the way up and the table's one-step lead on the way down (0 failures).
   * - G1
     - A low-energy search after idling reads mismatches as matches, since VGW leaks up to about 0.5 V.
     - critical
     - Bucket reset in cycle 4, before PCC leaves VSS.
     - ``lowe`` starts from the idle rows, 0 wrong words in that search (design note 55).
