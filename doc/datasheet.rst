islqcam datasheet
=================

1. Description
--------------

islqcam is a 16-word by 16-bit ternary CAM macro on IHP SG13G2 for frame
classification in an industrial Ethernet switch. Each bit is a QATCAM cell
with two 6T latches (data and care) and a quasi-adiabatic ECRL compare gate
that pulls the word's matchline down on a mismatch. The search lines and the
compare gates' supply lines (PCCj) are driven by dual-rail ECRL buffers. Their
power clock comes from a stepwise-charging ladder with three cap_cmim tanks,
which returns charge to the tanks on the falling ramp instead of dumping it
to ground. The MODE pin selects a low-energy mode with four steps at 25 MS/s
or a fast mode with two steps through the middle tank at 100 MS/s. Each word
has a StrongARM sense amplifier against a common reference, and a
SystemVerilog sequencer clocked at 800 MHz times the steps and the
precharge, evaluate and sense phases.

The block diagram below shows the signal flow.

::

   KEY KMASK WDATA WCARE WADDR          CLK  RSTN  MODE  SRCH  WE
          |                                         |
          |                                  +------v------+
          |                                  |  sequencer  |--> PRE_N EVAL SAE CLR
          |                                  +------+------+    SL_EN WR_EN WL_EN VALID
          |                                         | step selects, FAST
          |         VDDPC                    +------v--------------------+
          |           +--------------------->| pc_driver                 |
          |                                  | tanks T1 T2 T3, cap_cmim  |
          |                                  +--+---------+---------+----+
          |                                 PCW |     PCS |     PCC |
   +------v---------------------------------v---------v---------v-------+
   | 16 column groups: col_in, ecrl_buf (SL, DL, CL), pcc_gate          |
   +----+------------------------------------------------------------+--+
        | SL SLB PCCj PCCBj DL DLB CL CLB                            |
   +----v----------------------------------------------------+       |
   | 16 qat_row: 16 qat_cell, matchline, footer, sense_amp   |--> MATCH[15:0]
   +----^-------------------------------------^--------------+
        | WL (wl_driver, WADDR[3:0])          | VREFI (vref_filter <- VREF)

The critical row (16 cells, matchline, footer, sense amplifier and column
line segments) is drawn in Magic from the kit's device generators. It is
316.3 um by 14.54 um, with each cell drawn in two tiers of 16.40 um by
14.54 um. The picture below is drawn from its GDS by ``make layout``.

.. figure:: qat_row.png
   :width: 90%

   The drawn row in six bands, from ``build/layout/qat_row.gds``.

2. Pins
-------

The macro pins are listed below. The sense reference and every input are
driven in the benches through a real source impedance (VREF at VDD less
0.25 V through 1 kohm, CLK through 500 ohm).

========================= ========= ==========================================
pin                       direction function
========================= ========= ==========================================
VDD, VSS                  supply    core, 1.08 V to 1.32 V
VDDPC                     supply    power-clock ladder and its gate drivers,
                                    at the VDD voltage
VREF                      analog in sense reference, through ``vref_filter``
CLK                       in        800 MHz
RSTN                      in        reset, active low
MODE                      in        1 selects low energy, 0 fast
SRCH                      in        starts a search, sampled at the cycle-0 edge
WE                        in        starts a write, sampled at the cycle-0 edge
KEY[15:0]                 in        search key
KMASK[15:0]               in        1 makes the key bit X
WADDR[3:0]                in        write address
WDATA[15:0]               in        write data
WCARE[15:0]               in        0 stores X
MATCH[15:0]               out       latched match of each word, held until
                                    the next SAE
VALID                     out       result strobe
========================= ========= ==========================================

Inside the macro the core has separate supply ports so that a bench can
measure each block apart. VDDSA (sense amplifiers), VDDCOL (column inputs)
and VDDWL (word-line drivers) are VDD at the macro pins, and VDDG (step-switch
gate drive) is VDDPC. The port order of the core, the row and the sequencer
is set once in ``islqcam/ports.py``.

3. Operating conditions
-----------------------

The macro is specified over 1.08 V to 1.32 V and -40 C to 105 C with VDDPC
equal to VDD and an 800 MHz clock. The corners at which every figure of this
datasheet is given are listed below, as locked in the sign-off limits.

========= ======= ======== ============ ========================
corner    process VDD (V)  temperature  resistors, capacitors,
                           (C)          HBT
========= ======= ======== ============ ========================
typ       tt      1.20     25           typical
slow_cold ss      1.08     -40          wcs
fast_hot  ff      1.32     105          bcs
sf_cold   sf      1.08     -40          typical
fs_hot    fs      1.08     105          typical
========= ======= ======== ============ ========================

4. Modes and timing
-------------------

Every operation starts at the CLK edge of its cycle 0. SRCH (or WE) is
sampled at the CLK edge of cycle 0, and the key latch closes when SL_EN rises
after that edge. WADDR, WDATA and WCARE are not latched. They must be valid
at the cycle-0 edge of a write and stay stable until its frame ends. The
three frames are summarised below.
The cycle-by-cycle levels of PCS, PCC, PRE_N, EVAL and SAE are the frame
tables of the islqcam architecture, section 2.3, which are typed once in
``islqcam/frames.py`` and written from there into ``rtl/frame_tables.svh``
and the bench decks.

=========== ==== ========== ======= ============================ ====== =========
frame       MODE cycles     rate    power clock                  SAE    VALID
                                                                 edge   cycle
=========== ==== ========== ======= ============================ ====== =========
low energy  1    32, of     25 MS/s PCS through T1, T2, T3,      12     13
                 them 24             VDDPC, two cycles a step,
                 busy                PCC two steps behind
fast        0    8          100     PCS through T2 and VDDPC,    3      4
                            MS/s    PCC one step behind
write       any  9                  PCW through T2 to VDDPC,     none   none
                                    PCC at VSS
=========== ==== ========== ======= ============================ ====== =========

In low-energy mode the word ground VGW is reset to VSS in cycle 4, one cycle
before PCC leaves VSS, and floats from then to the end of the search, so a
mismatching matchline shares its charge with VGW instead of discharging
fully. Between operations EVAL is low and leakage lifts the floating VGW to
0.32 V to 0.49 V at typ and 0.51 V to 0.69 V at slow_cold (idle operating
point of the extracted rows), which would leave a mismatching matchline
near VDD. The reset therefore comes in every low-energy frame just before
the evaluation, whatever the time since the last operation or since RSTN.
In fast mode the footer (EVAL) holds VGW at VSS
during evaluation, and CLR clears both compare nodes of every cell while PCC
is at VSS. A fast search that follows a low-energy one takes one
turn cycle more. MODE is sampled at the start of each operation.

The timing figures are listed below. The search time runs from the cycle-0
edge to MATCH crossing half of VDD.

.. list-table::
   :header-rows: 1
   :widths: 30 30 22 18

   * - figure
     - value
     - run
     - source
   * - fast search time, typ
     - 4.66 ns
     - CI run of 9d219f7
     - extracted row
   * - fast search time, worst corner (slow_cold)
     - 5.06 ns
     - CI run of 9d219f7
     - extracted row
   * - key setup before the cycle-0 edge, worst corner
     - -0.35 ns
     - key_setup bench outside CI
     - schematic
   * - key hold after the cycle-0 edge
     - until the key latch closes, at least as long as the key setup time
       is negative; a key that changes at the cycle-0 edge can be taken
       into the search
     - from the key setup figure
     - schematic

The key setup time is negative because the key latch closes when SL_EN rises
behind the sequencer's register and output buffer, after the cycle-0 edge. The
key must therefore be valid no later than 0.35 ns after that edge. The bench
steps the key's lead by 25 ps and gave -0.35 ns at typ and fast_hot and
-0.40 ns at slow_cold, sf_cold and fs_hot. The bench uses the slow_cold
register delay at every corner, so at typ and fast_hot the latch closes
earlier than these figures show and the key must arrive earlier. It was run
with ``signoff sim`` at the five corners outside CI, with a key path
(``col_in``, ``ecrl_buf``, the sequencer's RTL and its SL_EN buffer) equal to
that of commit 088110a. The sequencer's RTL has changed since, with the
same SL_EN at every edge. The bench is not part of a sign-off run, so no
CI run has this figure.

5. Results
----------

The figures below come from the clean-clone CI run of commit 9d219f7
(``.ci/run`` in an empty clone on this machine, 58 minutes, both
configurations SIGNOFF OPEN). In the whole-macro benches (macro, fast, lowe, leakage) the
extracted two-tier row stands in every word and every other block is a
schematic with estimated wire loads, so those figures are marked "extracted
row". The row figures come from the drawn row's own configuration, with the
extracted row alone and three mismatch samples a corner. A sign-off run
leaves out ``fast`` at fast_hot and ``lowe`` at fast_hot and sf_cold for the
CI's time (design note 52), and those cells read "not run".

The figures of the specification's rows are listed below, against their
limits.

========================================= ===== ========= ========= ======== ======== ======== =============
figure                                    limit typ       slow_cold fast_hot sf_cold  fs_hot   source
========================================= ===== ========= ========= ======== ======== ======== =============
wrong words, fast, 16 writes, 8 searches  0     0         27        not run  13       3        extracted row
fast search time (ns)                     5.0   4.66      5.06      not run  4.93     5.01     extracted row
sense margin, fast (mV)                   200   507.1     -32.2     not run  197.4    101.3    extracted row
wrong words, low energy, 9 searches (3)   0     0         17        0        0        0        extracted row
sense margin, low energy (mV) (3)         200   604.4     -50.9     822.0    241.5    101.8    extracted row
wrong words, macro bench, both modes      0     0                                              extracted row
low-energy energy a search (pJ)           3.5   23.90 (1)                                      extracted row
power-clock energy, low energy over fast  0.75  0.483                                          extracted row
fast-mode power (mW)                      1.0   2.09 (1)                                       extracted row
sense-amplifier offset, 3 sigma (mV)      30    23.7      20.0      29.3     20.6     24.3     schematic
tank settling, discharged start (cycles)  100   15        18        13       15       14       schematic
standby leakage, stretch (uA)             3                         8.14                       extracted row
wrong words at 160 MS/s, stretch          0     not run   not run   not run  not run  not run
model energy against transistors (%)      15    not run   not run   not run  not run  not run
                                                (2)       (2)       (2)      (2)      (2)
========================================= ===== ========= ========= ======== ======== ======== =============

(1) With the sequencer's registers and clock gates, simulated as the
synthesised netlist on the kit's standard-cell SPICE (section 6).

(2) A sign-off run leaves out the model's block decks for the CI's time, and
``make model`` runs them. One run by hand at typ gave 2.99% (section 9).

(3) The first low-energy search after an idle period, started from the idle
operating point of the rows, and the eight measured searches, with the
bucket reset in cycle 4. The CI run gives typ, slow_cold and fs_hot.
``lowe_every_corner`` (``scripts/records.toml``) gives fast_hot and
sf_cold, run by ``signoff sim`` outside CI on the sequencer and decks of
commit f4a1d7a, and it gave the same figures as the CI run at the other
three corners.

The offset is taken over 30 seeds a corner. The project's own rows and the
drawn row's rows are listed below.

========================================= ===== ======== ========= ======== ======== ======== =============
figure                                    limit typ      slow_cold fast_hot sf_cold  fs_hot   source
========================================= ===== ======== ========= ======== ======== ======== =============
sense margin, drawn row, worst of 3 (mV)  200   969.3    184.3     1274.3   555.2    376.3    extracted row
wrong searches, drawn row, 3 samples      0     0        0         0        0        0        extracted row
largest pc_driver device voltage (V)      1.65  1.612    1.568     1.646    1.501    1.441    schematic
sequencer in d_cosim, failures            0     0        0         0        0        0        RTL in d_cosim
periphery, failures                       0     0        0         0        0        0        schematic
sequencer frame tables, failures          0     0                                             RTL
unknown outputs after reset               0     0                                             RTL
========================================= ===== ======== ========= ======== ======== ======== =============

The sequencer row in d_cosim does not include the registers' timing, which
has negative setup slack at the slow corner (section 9).

The low-energy searches at slow_cold and fs_hot drew 7.79 pJ and 7.51 pJ a
search in the ``lowe`` bench of the same run, without the sequencer's
registers. No row binds these figures. The planted fault on the sense
amplifier's latch length was caught by the offset row (38.5 mV at fast_hot,
schematic).

The input-referred noise of the sense amplifier is an estimate from
``.noise`` about a frozen operating point, because ngspice has no periodic
noise analysis. It is 3.9 mV at three sigma at typ, 2.9 mV at slow_cold and
4.8 mV at fs_hot (``sa_noise`` bench outside CI, schematic, design note 36).

The matchlines of the worst full match and the worst single-bit mismatch at
slow_cold in fast mode are shown below. The single-bit mismatch of key 6 on
word 11 has not started to discharge when SAE rises, so it stands above the
full match and the margin is negative.

.. figure:: plots/matchline_slow_cold.png

   Matchline at the sampling edge, fast mode, slow_cold (CI run of 9d219f7,
   ``fast`` bench, extracted row).

The offsets of the 30 seeds at each corner are shown below, with the three
sigma bounds that the sign-off tool computed from them.

.. figure:: plots/sa_offset.png

   Sense-amplifier offset (CI run of 9d219f7, ``sa_offset`` bench,
   schematic).

6. Energy by block
------------------

The energy of one search at typ is split below by block and mode. Each block
has its own bench source, and the energy counts the supply energy less the
change of energy in the tanks over the eight measured searches of each mode
(CI run of 9d219f7, macro bench, extracted row). The budgets are those of the
islqcam architecture, section 5. The sequencer's registers and clock gates
are its synthesised netlist (Yosys on the typical Liberty, 24 flip-flops and
four sg13g2_lgcp_1) simulated on the kit's standard-cell SPICE in a deck of
their own, over a warm-up and two measured searches of each mode. That
figure leaves out the clock tree and the repair buffers that the stock flow
adds.

=========================================== ===== ========== ======== ====== ==========
block                                       pin   low energy share    budget fast
                                                  (pJ)                (pJ)   (pJ)
=========================================== ===== ========== ======== ====== ==========
sense amplifiers                            VDD   2.10       8.8%     1.10   2.01
matchline restore and cell latches          VDD   0.68       2.8%     0.50   1.08
sequencer output buffers                    VDD   2.44       10.2%    1.05   3.85
power-clock ladder                          VDDPC 2.30       9.6%     1.00   5.52
step-switch gate drive                      VDDPC 0.76       3.2%     0.65   0.83
column inputs                               VDD   0.69       2.9%     0.60   0.69
word-line drivers                           VDD   0.00       0.0%            0.00
drawn from the tanks                              0.03       0.1%            0.04
sequencer registers and clock gates         VDD   14.90      62.4%    2.50   6.84
                                                                      (fast
                                                                      2.20)
total                                             23.90      100%     7.45   20.86
                                                                      (limit
                                                                      3.5)
=========================================== ===== ========== ======== ====== ==========

The sequencer's output buffers drive PRE_N, EVAL, SAE, CLR, SL_EN and the
step selects into the core. Leakage is contained in each line, and its
budget of 0.05 pJ a search is in the budget total. The fast search at
100 MS/s gives 2.09 mW. The sense amplifiers, the sequencer and the column
inputs (20.1 pJ) are not power-clocked, so none of their charge can be
recovered by the ladder. The sequencer's registers take six times their
budget, because every register that sees an 800 MHz edge draws about 20 fJ
holding and 45 fJ toggling, and each clock gate on CLK about 0.5 pJ over a
low-energy frame (design note 53).

.. figure:: plots/energy_split.png

   Energy per search by block (CI run of 9d219f7, macro bench at typ,
   extracted row).

7. Against a one-step drive
---------------------------

The tanks bench has a one-step frame that drives the same power-clocked loads
(search lines, compare nodes and PCCj lines) from VSS to VDDPC in one step, as
a plain CMOS driver would. Its figures below come from the tanks bench at
typ in the CI run of 9d219f7, with the schematic column loads of that bench.

========================================= =========== ==============================
frame of the tanks bench, typ             energy (pJ) against the one-step frame
========================================= =========== ==============================
one step (ladder 4.0299, gate 0.2603)     4.2902
fast, two steps                           3.1128      27.44% less
low energy, four steps                    2.0463      52.30% less
========================================= =========== ==============================

The ladder thus saves 2.24 pJ a frame on these loads in low-energy mode. In
the whole macro the power-clocked loads take 3.06 pJ (ladder and gate drive)
of the 23.90 pJ of a low-energy search, a share of 13%, and 6.35 pJ of the
20.86 pJ of a fast search, a share of 30% (CI run of 9d219f7, macro bench,
extracted row). If the macro's power-clocked loads kept the tanks bench's
ratio of 2.10 between a one-step and a four-step drive, a one-step search
would take about 27.3 pJ, and the ladder saves about 12% of it (27% of the
12.3 pJ that the search would take without the sequencer's registers). That
is an estimate from the two runs above, not a simulation of the macro with a
one-step driver.

8. Power clock and step switches
--------------------------------

The specification asks for a ladder of transmission-gate step switches. The
switches are built as follows, and only the fast-set T2 switch and the write
header are full transmission gates (islqcam architecture, section 2.2). At
1.08 V and -40 C neither half of a plain transmission gate conducts near T1
or T2, because both thresholds lie near 0.6 V with body effect. Each
low-energy switch therefore keeps only the half that conducts at its tap, and
the NMOS at T1 and T2 has its gate bootstrapped by a cap_cmim to its tap plus
VDDG. The other half would add gate drive and no conduction. A small set
serves the long low-energy steps and a large set the fast steps, so the fast
set's gate drive is not paid in low-energy mode.

The switch devices are listed below (length 0.13 um throughout).

====== ========== ================================ ================================
output tap        low-energy set                   fast set
====== ========== ================================ ================================
PCS    VSS        NMOS 1.6 um                      NMOS 2 um
PCS    T1         bootstrapped NMOS 2.4 um         none
PCS    T2         bootstrapped NMOS 5 um           PMOS 40 um and NMOS 6 um
PCS    T3         PMOS 9 um                        none
PCS    VDDPC      PMOS 4 um                        PMOS 24 um
PCC    VSS        NMOS 2.4 um                      NMOS 4 um
PCC    T1         bootstrapped NMOS 4.8 um         none
PCC    T2         bootstrapped NMOS 9 um           PMOS 60 um and NMOS 8 um
PCC    T3         PMOS 24 um                       none
PCC    VDDPC      PMOS 36 um                       PMOS 48 um
====== ========== ================================ ================================

The write header that passes PCS to PCW in write frames is a transmission
gate of a 4 um NMOS and an 8 um PMOS, and a 2 um NMOS clamps PCW to VSS
otherwise.

Each tank is five 36 um by 36 um cap_cmim units, 9.75 pF at typ and 10.72 pF
at slow_cold as printed by the ``fast`` bench of the CI run. The gate drivers
make break-before-make, with a least dead time of 3.9 ps at slow_cold
(``switches`` bench outside CI, schematic, design note 49). The boosted gates
keep every pc_driver device below the 1.65 V limit at every corner
(section 5). The tanks bench figures of the CI run are listed below. Its
loads are the schematic column buffers and estimated lines, so its frame
energies are lower than those of the whole macro.

========= ====== ====== ====== ======= ========== ========== =====
corner    T1 (V) T2 (V) T3 (V) settle  low energy fast frame ratio
                               cycles  frame (pJ) (pJ)
========= ====== ====== ====== ======= ========== ========== =====
typ       0.552  0.737  0.976  15      2.046      3.113      0.657
slow_cold 0.602  0.698  0.886  18      1.662      2.355      0.706
fast_hot  0.505  0.771  1.056  13      2.694      4.113      0.655
sf_cold   0.534  0.663  0.877  15      1.678      2.464      0.681
fs_hot    0.498  0.643  0.868  14      1.800      2.678      0.672
========= ====== ====== ====== ======= ========== ========== =====

The start-up of the tanks from discharged capacitors at typ is shown below,
with the once-per-cycle sample, the step voltages and their 5% bands.

.. figure:: plots/tanks_startup.png

   Tank start-up (CI run of 9d219f7, ``tanks`` bench at typ, schematic).

9. Rows not met
---------------

The rows below are not met, and each stands in ``signoff/pending`` with its
best figure. The figures are from the CI run of 9d219f7 unless the row says
otherwise. The floor of the low-energy search that the islqcam architecture,
section 5, computes for this plan is about 7.4 pJ, above the 3.5 pJ limit.
The energy is pursued toward that floor, and the attempts so far on energy,
power and the corner rows are in design notes 42, 48, 49, 53, 54 and 55.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - row
     - best figure
     - reason
   * - energy_le
     - 23.90 pJ at typ against 3.5 pJ
     - The sequencer's registers take 14.90 pJ against a 2.50 pJ budget,
       and with the amplifiers, the sequencer's buffers and the column
       inputs 20.1 pJ is not power-clocked (section 6, design note 53).
   * - power_fast
     - 2.09 mW at typ against 1.0 mW
     - 20.86 pJ a fast search, of which the sequencer's registers take
       6.84 pJ, the ladder 5.52 pJ and the sequencer's buffers 3.85 pJ.
   * - search_fast, sense_margin_fast
     - 27 wrong words and -32.2 mV at slow_cold, 13 words and 197.4 mV at
       sf_cold, 3 words and 101.3 mV at fs_hot
     - At slow_cold every single-bit mismatch still stands above 1.10 V
       when SAE rises, against a lowest full match of 1.158 V (section 5).
       In the CI run of f1008e7 all misses at sf_cold and half of those at
       slow_cold were in the first search after the writes (design note 51).
   * - search_time_fast
     - 5.06 ns at slow_cold, 5.01 ns at fs_hot against 5 ns
     - The amplifier takes 0.89 ns from SAE to MATCH at slow_cold against a
       0.5 ns budget (``sa_delay``, schematic, design note 46).
   * - search_le, sense_margin_le
     - 17 wrong words and -50.9 mV at slow_cold, 0 words and 101.8 mV at
       fs_hot (CI run of 9d219f7)
     - At slow_cold PCC reaches its top step late (design note 48). At
       fs_hot a full match that follows a full mismatch of the same word
       under the all-X key droops to 0.958 V, because the masked columns
       keep MIS at the falling ramp's residue until PCCBj rises (design
       note 55). The other three corners meet both rows.
   * - row_margin (drawn row)
     - 184.3 mV at slow_cold on mismatch sample 3 against 200 mV
     - The other 14 runs give 200.6 mV to 1280.4 mV, with no wrong search.
   * - model_energy
     - 2.99% at typ in one run of ``make model``'s bench by hand (8.68%
       without the registers, which enter both sides)
     - The model's block decks cost about 27 CPU-minutes a corner, which a
       sign-off run cannot take beside the long runs, so the lowe bench of
       a sign-off run does not print the figure (design note 54).
   * - seq_setup_slow
     - -0.303 ns at the slow corner
     - The clock-gate enables are launched behind each gate and due at the
       gate's own CLK pin, which leaves about two gate levels at slow
       (design notes 54 and 55). Routing, hold at both corners and setup
       at fast are met.
   * - standby_leakage (stretch)
     - 8.14 uA at fast_hot against 3 uA
     - Printed only, the row gates nothing.
   * - fast_150 (stretch)
     - not run on the two-tier row
     - The bench runs outside CI by ``make fast150`` for its time.

The open items that are not rows of the specification are listed below, from
the same list.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - figure and state
   * - VREF kickback
     - VREFI drops 149 mV at slow_cold, 162 mV at sf_cold, 184 mV at
       fs_hot, 210 mV at typ and 268 mV at fast_hot when SAE rises (row
       bench, extracted row) against a 10 mV budget.
   * - gate drive
     - 0.76 pJ a low-energy search at typ (macro bench, extracted row)
       against 0.65 pJ, since the PCC T3 and VDDPC switches were widened
       (design note 49).
   * - step accuracy at slow_cold
     - The low-energy steps end up to 45 mV short and the fast T2 step
       91 mV short (``switches`` bench, schematic, design note 47).
   * - amplifier delay
     - 0.89 ns at slow_cold, 0.86 ns at fs_hot and 0.75 ns at sf_cold
       against 0.5 ns (schematic, design note 46).
   * - compact cell
     - The cell is 16.40 um by 14.54 um in two tiers, not about 8 um by
       6 um, and MIS and MAT carry 5.4 fF and 4.2 fF of wire against 1.5 fF
       (design note 45).
   * - corner crossings
     - Not rerun on the two-tier row, the clear, the bucket and the
       two-cycle frame.
   * - CPU time
     - ``fast`` took 41.7 to 46.4 minutes of CPU a corner against 30 and
       ``lowe`` 49.7 and 52.0 minutes against 25, so a sign-off run leaves
       out ``fast`` at fast_hot and ``lowe`` at fast_hot and sf_cold, which
       ``make every-corner`` runs (design note 52).
   * - circuit fault that moves a model figure
     - Not built yet. The sequencer fault (fast SAE one cycle late) is
       caught by ``seq_bench``.

10. Plots
---------

The plots in ``doc/plots`` are made by ``scripts/make_plots.py`` from the
bench outputs in a sign-off run folder, and ``make plots`` runs it on
``build/signoff`` unless PLOT_RUN names another folder. The script stops with
an error on a missing or garbled input. The plots above were made by the
script on a copy of the run folder of the CI run of 9d219f7, and each names
that run in its title. The layout picture comes from ``make layout``.
