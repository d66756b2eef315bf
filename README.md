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

The table below gives the figures of this landing at the corners of
`signoff/islqcam.limits.toml`, from the clean-clone CI run of f1008e7 on
this machine (extracted two-tier row, design note 51) unless the bench
column says otherwise. That run did not finish within 120 minutes: after
about 85 minutes it had the drawn row, `fast` at every corner and the macro
bench, and had stopped `lowe` at typ and slow_cold at its 60-minute limit.

| figure | limit | typ | fast_hot | sf_cold | fs_hot | slow_cold | bench |
|---|---|---|---|---|---|---|---|
| wrong words, fast | 0 | 0 | 0 | 13 | 0 | 26 | fast |
| search time, fast, cycle-0 edge to MATCH (ns) | 5 | 4.66 | 4.51 | 4.87 | 5.43 | 5.12 | fast |
| sense margin, fast (mV) | 200 | 511 | 931 | 245 | 144 | -33 | fast |
| wrong words, low-energy | 0 | 0 (macro bench; lowe stopped at 60 min) | running when read | running when read | running when read | stopped at 60 min | lowe |
| sense margin, low-energy (mV) | 200 | 539 (macro bench; lowe stopped at 60 min) | running when read | running when read | running when read | stopped at 60 min | lowe |
| wrong words, 16 writes then 8 searches a mode | 0 | 0 | | | | | macro |
| sense margin, drawn row, worst of 3 mismatch samples (mV) | 200 | 972 | 1271 | 553 | 382 | 199.4 | row |
| wrong searches, drawn row, 15 runs | 0 | 0 | 0 | 0 | 0 | 0 | row |
| power-clock energy, low energy over fast | 0.75 | 0.468 | | | | | macro |
| sense-amplifier offset, 3 sigma of 30 seeds, schematic (mV) | 30 | 24.0 | 29.6 | 20.9 | 24.5 | 20.4 | sa_offset, earlier run (design note 46) |
| tank settling from discharged tanks, schematic (cycles) | 100 | 15 | | | | 18 | tanks, `signoff sim` (design note 49) |
| largest pc_driver device voltage, schematic (V) | 1.65 | 1.612 | | | | 1.568 | tanks, `signoff sim` (design note 49) |

Every cell clears both compare nodes before each fast evaluation (N10 and
N11 on the row line CLR), VGW is a charge bucket in low-energy mode, the
low-energy frame has two cycles a step with PCC two steps behind PCS, and
the sense amplifiers have a supply pin of their own (VDDSA in the core). The
cell is drawn in two tiers (16.40 um by 14.54 um, `doc/qat_row.png`) and
passes DRC and LVS in `signoff/qat_row.toml`; the compact cell of about
8 um by 6 um is not reached (design note 45).

With the low-energy PCC switches back at 24 um and 36 um (design note 49)
the macro bench at typ has no wrong word in either mode, and `search_typ`
and `pc_energy_ratio` are met. The drawn row misses its 200 mV by 0.6 mV on
one mismatch sample at slow_cold. In the whole macro the fast mode still
gives wrong words at slow_cold and sf_cold; at sf_cold all of them, and at
slow_cold half of them, are in the first search after the writes, in which
no matchline discharges (design note 51). Every row not met is listed in
`signoff/pending` with its figure.

The energy of one search at typ splits by block as follows (macro bench of
the CI run, extracted two-tier row, no wrong word). The sequencer's
registers run as RTL in d_cosim and are not counted. Each block has its own
bench source, and the budget is that of section 5 of the plan.

| block | low-energy search (pJ) | budget (pJ) | fast search (pJ) |
|---|---|---|---|
| sense amplifiers (VDDSA) | 2.16 | 1.10 | 2.01 |
| matchline restore and cell latches (VDD) | 0.79 | 0.50 | 1.15 |
| sequencer output and pin buffers | 2.46 | 1.05 | 3.79 |
| power-clock ladder (VDDPC) | 2.17 | 1.00 | 5.45 |
| power-clock gate drive (VDDG) | 0.76 | 0.65 | 0.83 |
| column inputs | 0.69 | 0.60 | 0.69 |
| word-line drivers | 0.00 | | 0.00 |
| less the energy left in the tanks | -0.03 | | -0.04 |
| total, without the sequencer's registers | 9.06 (limit 3.5) | 4.90 | 13.97 (1.40 mW at 100 MS/s, limit 1.0 mW) |

CPU time of one run on one thread in that CI run (eight or nine runs on the
eight cores): `fast` 47 to 51 minutes a corner, the macro bench 107 minutes
on two cores (its halves side by side), `lowe` more than its 60 minutes, the
drawn row about 7.5 minutes a run, against the budgets of section 5 of the
plan (30, 40, 25 and 5). The ways the cost was cut, and those tried and not
taken, are in design notes 50 and 52. To stay within the CI's 120 minutes a
sign-off run leaves out `fast` at fast_hot and `lowe` at fast_hot and
sf_cold, which `make every-corner` runs, and the stretch bench `fast150`,
which `make fast150` runs; the macro bench takes its two halves from the
`fast` and `lowe` runs at typ instead of simulating them again. The rows
left open by this are in `signoff/pending`.

## 2. Use

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make macro` | the main job, the whole-macro bench at typical |
| `make test` | the measurement tests (pytest), then `signoff run` on `signoff/qat_row.toml` and `signoff/islqcam.toml`, whole |

Both build the Python environment in `build/venv` (numpy, scipy and pytest
from PyPI), the core netlist, the sequencer for d_cosim and the GDS of the
drawn row (Magic) first. Two more targets are not part of CI: `make layout`
also redraws `doc/qat_row.png` (with the klayout module of `$PYTHON_EXE`),
and `make crossings` runs the block benches at the crossings of the supply,
temperature and passive ranges (`scripts/crossings.toml`). `signoff` is
the project's sign-off tool and must be installed. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. ngspice 45 with d_cosim and
Icarus Verilog's libvvp, the IHP SG13G2 PDK under `$PDK_ROOT` and Icarus
Verilog are needed too. CI (`.ci/run`) installs the system packages and runs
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
