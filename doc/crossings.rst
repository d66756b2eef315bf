Corner crossings
================

1. Runs
-------

The shortest bench of each islqcam block was run once, outside CI, at four
crossings of the supply, temperature and passive ranges: slow_cold (ss,
-40 C, 1.08 V, resistors and capacitors wcs), ff_hot_low (ff, 105 C, 1.08 V,
bcs), ff_passive_wcs (ff, 105 C, 1.32 V, wcs) and ss_passive_bcs (ss, -40 C,
1.08 V, bcs), with VDDPC equal to VDD. The figures come from ``make
crossings``, which runs ``signoff sim scripts/crossings.toml sa_offset
--corner slow_cold,ff_hot_low,ff_passive_wcs,ss_passive_bcs --samples 5 -j 3``
and then the other seven benches at the same corners without mismatch. The
row bench carries the extracted qat_row, and every other block is the
schematic with estimated wire loads. The offset bench ran five mismatch
samples at each crossing, and the other benches ran one nominal simulation.
ss_passive_bcs differs from slow_cold only in its passives, so the benches
without kit resistors or capacitors give the same figures at both. The
figures are from the run on commit 894600c, after the power clock was resized
for the drawn row's loads, and replace those of the first run.

2. Results
----------

The table below gives each bench at each crossing. A limit comes from the
macro's specification, from the drawn row's specification (the row margin)
or from an own row of the macro configuration, which is named in brackets.
The offset is given as the mean minus and plus three sigma of the five
samples.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - corner
     - figures
     - limit
     - result
   * - sense_amp
     - sa_offset
     - slow_cold
     - offset -20.8 and +22.7 mV
     - 30 mV
     - pass
   * - sense_amp
     - sa_offset
     - ff_hot_low
     - offset -28.0 and +23.5 mV
     - 30 mV
     - pass
   * - sense_amp
     - sa_offset
     - ff_passive_wcs
     - offset -34.5 and +26.0 mV
     - 30 mV
     - fail
   * - sense_amp
     - sa_offset
     - ss_passive_bcs
     - offset -20.8 and +22.7 mV
     - 30 mV
     - pass
   * - qat_row, extracted
     - row
     - slow_cold
     - 0 errors, sense margin 129.4 mV, search time 6.59 ns, VREFI kick 150.7 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - errors pass, margin fail
   * - qat_row, extracted
     - row
     - ff_hot_low
     - 0 errors, sense margin 827.3 mV, search time 4.75 ns, VREFI kick 195.6 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - pass
   * - qat_row, extracted
     - row
     - ff_passive_wcs
     - 0 errors, sense margin 1332.7 mV, search time 4.57 ns, VREFI kick 246.9 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - pass
   * - qat_row, extracted
     - row
     - ss_passive_bcs
     - 3 errors, sense margin 128.7 mV, search time 6.26 ns, VREFI kick 166.9 mV, one settling time not found
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - fail
   * - col_in, wl_driver
     - periphery
     - slow_cold
     - 0 failures, WL delay 237.1 ps
     - 0 failures (periphery_function), delay no limit
     - pass
   * - col_in, wl_driver
     - periphery
     - ff_hot_low
     - 0 failures, WL delay 162.7 ps
     - 0 failures (periphery_function), delay no limit
     - pass
   * - col_in, wl_driver
     - periphery
     - ff_passive_wcs
     - 0 failures, WL delay 118.0 ps
     - 0 failures (periphery_function), delay no limit
     - pass
   * - col_in, wl_driver
     - periphery
     - ss_passive_bcs
     - 0 failures, WL delay 237.1 ps
     - 0 failures (periphery_function), delay no limit
     - pass
   * - col_in key latch
     - key_setup
     - slow_cold
     - key setup -400 ps, 0 failures
     - no limit
     - no limit
   * - col_in key latch
     - key_setup
     - ff_hot_low
     - key setup -350 ps, 0 failures
     - no limit
     - no limit
   * - col_in key latch
     - key_setup
     - ff_passive_wcs
     - key setup -350 ps, 0 failures
     - no limit
     - no limit
   * - col_in key latch
     - key_setup
     - ss_passive_bcs
     - key setup -400 ps, 0 failures
     - no limit
     - no limit
   * - seq_io
     - seq_cosim
     - slow_cold
     - 0 failures, SAE delay 452.3 ps, slowest edge 385.2 ps
     - 0 failures (seq_in_cosim), times no limit
     - pass
   * - seq_io
     - seq_cosim
     - ff_hot_low
     - 0 failures, SAE delay 385.8 ps, slowest edge 256.5 ps
     - 0 failures (seq_in_cosim), times no limit
     - pass
   * - seq_io
     - seq_cosim
     - ff_passive_wcs
     - 0 failures, SAE delay 353.5 ps, slowest edge 196.6 ps
     - 0 failures (seq_in_cosim), times no limit
     - pass
   * - seq_io
     - seq_cosim
     - ss_passive_bcs
     - 0 failures, SAE delay 452.3 ps, slowest edge 385.2 ps
     - 0 failures (seq_in_cosim), times no limit
     - pass
   * - step_switch, pc_driver
     - switches
     - slow_cold
     - step short by 14.2 mV low-energy and 91.6 mV fast, break-before-make -54.0 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ff_hot_low
     - step short by 34.5 mV low-energy and 90.5 mV fast, break-before-make 0.2 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ff_passive_wcs
     - step short by 7.0 mV low-energy and 25.8 mV fast, break-before-make -19.3 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ss_passive_bcs
     - step short by 19.6 mV low-energy and 90.7 mV fast, break-before-make -53.4 ps
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - slow_cold
     - power-clock energy 3.66 fJ a cycle legal, 562.6 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ff_hot_low
     - power-clock energy 4.12 fJ a cycle legal, 872.8 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ff_passive_wcs
     - power-clock energy 4.88 fJ a cycle legal, 1724.8 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ss_passive_bcs
     - power-clock energy 3.66 fJ a cycle legal, 562.6 fJ at (1, 1)
     - no limit
     - no limit
   * - pc_driver, tanks
     - tanks
     - slow_cold
     - settled after 23 cycles, largest device voltage 1.570 V, tanks 0.587, 0.719 and 0.902 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass
   * - pc_driver, tanks
     - tanks
     - ff_hot_low
     - settled after 16 cycles, largest device voltage 1.372 V, tanks 0.430, 0.646 and 0.870 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass
   * - pc_driver, tanks
     - tanks
     - ff_passive_wcs
     - settled after 20 cycles, largest device voltage 1.656 V, tanks 0.490, 0.777 and 1.054 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - voltage fail
   * - pc_driver, tanks
     - tanks
     - ss_passive_bcs
     - settled after 19 cycles, largest device voltage 1.552 V, tanks 0.594, 0.724 and 0.906 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass

Every bench ran to its end at every crossing, with no convergence failure. At ss_passive_bcs the row bench found no MATCH transition within one timed search, and signoff dropped its search time for that reason.

3. Open cases
-------------

Four cases miss a limit. They are listed in the pending list under
corner_crossings, and no circuit was changed for them after this run.

1. ``sa_offset`` at ff_passive_wcs: -34.5 mV at three sigma below the mean
   of five samples, against 30 mV. For this bench the crossing is the same
   circuit as fast_hot, since the amplifier holds no kit passives, where
   the CI run gives 29.9 mV from 30 samples. Five samples give a coarse
   sigma, so the miss says that fast_hot stands at its limit. signoff reports
   the row as not measured, since it takes a negative figure against a lone
   upper limit as a sign error.
2. ``row`` at slow_cold: a sense margin of 129.4 mV against 200 mV, nominal
   models, extracted row, with no errors.
3. ``row`` at ss_passive_bcs: 3 wrong searches and a sense margin of
   128.7 mV, nominal models, extracted row. The low-corner bcs resistors
   and capacitors leave the single-bit mismatches slower than at slow_cold.
4. ``tanks`` at ff_passive_wcs: the largest voltage across a pc_driver
   device is 1.656 V against 1.65 V, on the boosted gates of the mid-tap
   switches (``switches``: 1.654 V on the PCC T2 switch and 1.651 V on the
   PCS T1 switch). The wcs boost capacitors are larger, and the boost
   capacitors were sized against 1.65 V at fast_hot (1.644 V there). A
   smaller boost capacitor on those two switches is the fix and is not yet
   run.
