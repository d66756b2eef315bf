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
without kit resistors or capacitors give the same figures at both. The whole
run took 22 min on three cores.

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
     - 0 errors, sense margin 95.9 mV, search time 5.31 ns, VREFI kick 150.7 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - errors pass, margin fail
   * - qat_row, extracted
     - row
     - ff_hot_low
     - 0 errors, sense margin 745.6 mV, search time 4.75 ns, VREFI kick 195.6 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - pass
   * - qat_row, extracted
     - row
     - ff_passive_wcs
     - 0 errors, sense margin 1254.4 mV, search time 4.58 ns, VREFI kick 246.8 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - pass
   * - qat_row, extracted
     - row
     - ss_passive_bcs
     - 0 errors, sense margin 86.6 mV, search time 5.54 ns, VREFI kick 166.3 mV
     - 0 errors (row_function), margin at least 200 mV, others no limit
     - errors pass, margin fail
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
     - step short by 8.5 mV low-energy and 85.0 mV fast, break-before-make -6.9 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ff_hot_low
     - step short by 11.9 mV low-energy and 16.8 mV fast, break-before-make 10.4 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ff_passive_wcs
     - step short by 1.7 mV low-energy and 0.3 mV fast, break-before-make 1.0 ps
     - no limit
     - no limit
   * - step_switch, pc_driver
     - switches
     - ss_passive_bcs
     - step short by 9.4 mV low-energy and 84.4 mV fast, break-before-make -7.0 ps
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - slow_cold
     - power-clock energy 4.88 fJ a cycle legal, 429.2 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ff_hot_low
     - power-clock energy 5.37 fJ a cycle legal, 671.6 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ff_passive_wcs
     - power-clock energy 6.48 fJ a cycle legal, 1375.1 fJ at (1, 1)
     - no limit
     - no limit
   * - ecrl_buf
     - ecrl_states
     - ss_passive_bcs
     - power-clock energy 4.88 fJ a cycle legal, 429.2 fJ at (1, 1)
     - no limit
     - no limit
   * - pc_driver, tanks
     - tanks
     - slow_cold
     - settled after 18 cycles, largest device voltage 1.550 V, tanks 0.562, 0.715 and 0.908 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass
   * - pc_driver, tanks
     - tanks
     - ff_hot_low
     - settled after 14 cycles, largest device voltage 1.368 V, tanks 0.414, 0.641 and 0.873 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass
   * - pc_driver, tanks
     - tanks
     - ff_passive_wcs
     - settled after 17 cycles, largest device voltage 1.648 V, tanks 0.477, 0.766 and 1.056 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass
   * - pc_driver, tanks
     - tanks
     - ss_passive_bcs
     - settled after 15 cycles, largest device voltage 1.529 V, tanks 0.570, 0.721 and 0.912 V
     - 100 cycles, 1.65 V (switch_voltage), tanks no limit
     - pass

Every bench ran to its end at every crossing, with no convergence failure.

3. Open cases
-------------

Three cases miss a limit. They are listed in the pending list under
corner_crossings, and no circuit was changed for them.

1. ``sa_offset`` at ff_passive_wcs: -34.5 mV at three sigma below the mean
   of five samples, against 30 mV. For this bench the crossing is the same
   circuit as fast_hot, since the amplifier holds no kit passives, where
   the CI run gives 29.9 mV from 30 samples. Five samples give a coarse
   sigma, so the miss says that fast_hot stands at its limit. signoff reports
   the row as not measured, since it takes a negative figure against a lone
   upper limit as a sign error.
2. ``row`` at slow_cold: a sense margin of 95.9 mV against 200 mV, nominal
   models, extracted row, with no errors.
3. ``row`` at ss_passive_bcs: a sense margin of 86.6 mV against 200 mV,
   nominal models, extracted row, with no errors.
