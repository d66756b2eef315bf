# islqcam

islqcam is a 16-word by 16-bit ternary CAM macro on IHP SG13G2. Its search
lines are driven by dual-rail ECRL buffers powered from an on-chip
stepwise-charging power clock, so that most of the search-line charge returns
to three cap_cmim tank capacitors instead of going to ground. A MODE pin selects
a low-energy mode (four steps, 25 MS/s) or a fast mode (two steps through the
middle tank, 100 MS/s). The macro exists to decide whether energy-recovery
search lines are worth carrying into the next classifier.

The datasheet, with every figure's run and source, is `doc/datasheet.rst`.

```
 KEY KMASK WDATA WCARE WADDR          CLK 800 MHz, RSTN, MODE, SRCH, WE
        |                                        |
        |                                  +-----v-----+
        |                                  |    seq    |-- PRE_N EVAL SAE CLR SL_EN WR_EN WL_EN
        |                                  +-----+-----+
        |                                        | PCS_S PCC_S FAST
        |        VDDPC                     +-----v---------------------+
        |          +---------------------->| pc_driver, tanks T1 T2 T3 |
        |                                  +--+--------+----------+----+
        |                                 PCW |    PCS |      PCC |
 +------v---------------------------------v--------v----------v-------+
 | column periphery x16: col_in, ecrl_buf (SL, DL, CL), pcc_gate      |
 +----+----------------------------------------------------------+----+
      | SL SLB PCCj PCCBj DL DLB CL CLB                           |
 +----v---------------------------------------------------+       |
 | qat_row x16: 16 qat_cell, matchline, footer, sense_amp |--> MATCH[15:0]
 +----^------------------------------------^--------------+
      | WL (wl_driver x16)                 | VREFI (vref_filter <- VREF)
```

## 1. Results

The clean-clone CI run of 9d219f7 on this machine (empty HOME, 58 minutes)
ended SIGNOFF OPEN for both configurations: every row that failed stands in
`signoff/pending` with its best figure. Only SIGNOFF PASS is signed off. The
datasheet gives every figure by corner with its run and source; the main
ones at typ are listed below (macro bench, extracted two-tier row).

| figure | limit | typ |
|---|---|---|
| wrong words, 16 writes then 8 searches a mode | 0 | 0 |
| energy of a low-energy search (pJ) | 3.5 | 23.90, of it 14.90 in the sequencer's registers |
| fast-mode power at 100 MS/s (mW) | 1.0 | 2.09, of it 0.68 in the sequencer's registers |
| power-clock energy, low energy over fast | 0.75 | 0.483 |
| sequencer setup slack at 800 MHz, slow and fast corner (ns) | 0 | -0.303 and +0.270 |

The sequencer's registers are its synthesised netlist on the kit's
standard-cell SPICE, without the clock tree and repair buffers of the stock
flow (design note 53). On the power-clocked loads alone the four-step
ladder saves 52.3% against a one-step drive (tanks bench, schematic loads),
which is about 12% of a whole low-energy search as it stands. The fast mode
still gives wrong words at slow_cold, sf_cold and fs_hot, and the low-energy
mode at slow_cold. The real-number model's figure comes only from
`make model`, because its block decks do not fit the CI's time.

## 2. Use

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make macro` | the main job, the whole-macro bench at typical |
| `make test` | the measurement tests (pytest), then `signoff run` on `signoff/qat_row.toml` and `signoff/islqcam.toml`, whole |

Both build the Python environment in `build/venv` (numpy, scipy, pytest and matplotlib
from PyPI), the core netlist, the sequencer for d_cosim and the GDS of the
drawn row (Magic) first, and the sequencer's gate netlist (Yosys). These targets are not part of CI: `make layout`
also redraws `doc/qat_row.png` (with the klayout module of `$PYTHON_EXE`),
`make model` runs the lowe bench with the model's block decks and the model's energy error, `make plots` redraws the datasheet's plots from a sign-off run folder, and `make crossings` runs the block benches at the crossings of the supply,
temperature and passive ranges (`scripts/crossings.toml`). `signoff` is
the project's sign-off tool and must be installed. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. ngspice 45 with d_cosim and
Icarus Verilog's libvvp, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog, Yosys and OpenROAD with its flow scripts in `$FLOW_HOME` are needed
too. CI (`.ci/run`) installs the system packages and runs
`make test`.

## 3. Layout of the repository

The folders are listed below.

| folder | content |
|---|---|
| cells | one hand-written SPICE subcircuit per block; `islqcam_core.sp` is written by `scripts/make_core.py` |
| layout | `qat_row.tcl`, the Magic script that draws the critical row from the kit's device generators |
| benches | ngspice decks run by signoff, and the bench-side sequencer in d_cosim; `row.sp` is written by `scripts/make_row_bench.py`, `tanks.sp` and `switches.sp` by `scripts/make_tanks_bench.py` from the frame tables in `islqcam/frames.py` |
| rtl | the sequencer, its d_cosim wrapper and its testbench in SystemVerilog; `frame_tables.svh` is written by `scripts/make_tanks_bench.py` |
| islqcam | whole-macro benches, stimulus, energy and tank measurement in Python |
| tests | tests of that code; `tests/cases` holds the search pattern, `tests/faults` the planted faults |
| signoff | sign-off configurations of the macro and of the drawn row, their limits and the pending list |
| doc | design review table, design notes, the crossings record and the layout picture |
