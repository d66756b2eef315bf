Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. A second review added
six cases. The table below gives each failing case, its severity, the fix and
the run that covers it, with what that run has shown so far.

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
     - (1, 1) only while the buffer's clock is at VSS, DL and CL buffers on the write-only PCW, key X carried by PCCj.
     - ``ecrl_states`` at typical: 5.8 fJ a cycle for a legal pair, 896 fJ for (1, 1). The macro energy rows are not built yet.
   * - R2
     - At slow_cold the mid-tap transmission gates hardly conduct near T2.
     - critical
     - Bootstrapped NMOS gate on each mid-tap switch, limited by case S3 below.
     - Not built: the switches are plain transmission gates, and the on-resistance deck is not written.
   * - R3
     - PRE_N low while PCC raises MIS makes P3 fight N8, and MIS residue leaks the matchline.
     - critical
     - Word footer on EVAL, PRE_N low only while EVAL is low and PCC at VSS.
     - Footer is in ``qat_row``. The energy split of the macro bench is not built yet.
   * - R4
     - ECRL loads make the tanks settle above VDDPC/4 multiples.
     - major
     - Step voltage defined as the tank's own steady state over the last 20 of 300 cycles.
     - ``tanks`` at typical: 0.520, 0.718 and 0.954 V.
   * - R5
     - Tank ripple forbids an instantaneous 5% band.
     - major
     - Once-per-cycle sample, tanks about 10 times the lightest load.
     - ``tanks`` at typical: settled after 18 cycles.
   * - R6
     - The whole-macro deck reached its low-energy searches with T1 and T3 discharged.
     - major
     - Tanks preset from a pre-run inside the bench, two warm-up searches, tank energy subtracted.
     - Not built: the macro bench does not exist yet. The subtraction is in ``islqcam/energy.py`` with tests.
   * - R7
     - One switch set sized for fast mode makes the power-clock ratio 0.64 to 0.78.
     - major
     - A small low-energy switch set per output.
     - Both sets are in ``pc_driver``. The ratio row is not built yet.
   * - R8
     - The whole-macro transient takes too long for CI at every corner.
     - critical
     - Full deck at typical only, split fast and lowe decks at the corners.
     - Not measured yet. The tanks bench takes about 18 minutes at typical on one thread.
   * - R9
     - The energy budget left out the matchline, PRE_N and SAE loads.
     - major
     - Budget recomputed, footer limits matchline swing.
     - Not built: the macro energy split does not exist yet.
   * - S1
     - A masked key column after a full mismatch leaves MIS residue, and 16 N8 devices leak a word that must match.
     - major
     - Clamp NMOS from MIS to VSS in each cell, gated by the column's PCCB. The pattern follows a full mismatch of word 0 with an all-X key.
     - Clamp in ``qat_cell``, case in ``tests/cases/search_pattern.txt``. Not simulated yet.
   * - S2
     - The 3.5 pJ figure leaves out the 800 MHz sequencer.
     - major
     - The sequencer's energy from its routed netlist must be added to energy_le and power_fast.
     - Not built yet, listed in the pending list under the energy rows.
   * - S3
     - A boost to tap plus VDDPC puts over 2 V across thin-oxide devices.
     - major
     - Limit the boost so that no device sees more than 1.65 V (the process specification's VGS limit for the 1.2 V MOS at 125 C).
     - Not built: no bootstrap yet, so no device sees more than VDDPC.
   * - S4
     - No bench uses the extracted critical row.
     - major
     - The extracted row replaces one word in the macro, fast and lowe benches.
     - Not built yet, listed in the pending list.
   * - S5
     - One WR_EN cannot be both the frame-long header enable and the two-cycle word-line pulse.
     - major
     - A separate WL_EN output of the sequencer drives wl_driver.
     - ``rtl/seq.sv`` and ``wl_driver`` have WL_EN. Not simulated yet.
   * - S6
     - The sequence rules contradict the fast-mode table, and following the rules misses 5 ns.
     - major
     - The fast-mode table is binding, and the rules are restated by clock edge.
     - ``rtl/seq.sv`` is written to the table. It has not been simulated or checked against the table yet.
