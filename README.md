# islqcam

islqcam is a 16-word by 16-bit ternary CAM macro on IHP SG13G2. Its search
lines are driven by dual-rail ECRL buffers powered from an on-chip
stepwise-charging power clock, so that most of the search-line charge returns
to three cap_cmim tank capacitors instead of going to ground. A MODE pin selects
a low-energy mode (four steps, 25 MS/s) or a fast mode (two steps through the
middle tank, 100 MS/s). The macro exists to decide whether energy-recovery
search lines are worth carrying into the next classifier.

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
`signoff/islqcam.limits.toml`. The whole-macro and row figures come from
`signoff sim` runs on the working tree of this landing with the extracted
two-tier row and the bench time-outs tripled (design note 48). The
clean-clone CI has not been run on this landing, because on this machine it
needs about 1,100 CPU-minutes, more than its 120 minutes on 8 cores.

| figure | limit | typ | fast_hot | sf_cold | fs_hot | slow_cold | bench |
|---|---|---|---|---|---|---|---|
| wrong words, fast | 0 | 0 | 0 | 13 | 1 | 26 | fast |
| search time, fast, cycle-0 edge to MATCH (ns) | 5 | 4.66 | 4.55 | 4.88 | 5.11 | 6.47 | fast |
| sense margin, fast (mV) | 200 | 471 | 880 | 220 | 77 | -31 | fast |
| wrong words, low-energy | 0 | 3 | 0 | 37 | 57 | 82 | lowe |
| sense margin, low-energy (mV) | 200 | 215 | 774 | -12 | -12 | -46 | lowe |
| sense margin, drawn row, worst of 3 mismatch samples (mV) | 200 | 957 | 1273 | not run | not run | 154 | row |
| sense-amplifier offset, 3 sigma of 30 seeds, schematic (mV) | 30 | 24.0 | 29.6 | 20.9 | 24.5 | 20.4 | sa_offset |
| SAE to MATCH, schematic with extracted wire (ns) | 0.5 (budget) | 0.63 | 0.56 | 0.75 | 0.86 | 0.89 | sa_delay |
| tank settling from discharged tanks, schematic (cycles) | 100 | 17 | 15 | 17 | 16 | 21 | tanks |
| largest pc_driver device voltage, schematic (V) | 1.65 | 1.613 | 1.648 | 1.501 | 1.441 | 1.567 | tanks |

Every cell now clears both compare nodes before each fast evaluation (N10
and N11 on the row line CLR), VGW is a charge bucket in low-energy mode, the
low-energy frame has two cycles a step with PCC two steps behind PCS, and
the sense amplifiers have a supply pin of their own (VDDSA in the core) so
that their energy is measured apart. The cell is drawn in two tiers
(16.40 um by 14.54 um, `doc/qat_row.png`), which shortens the row lines by
about 35%, and passes DRC and LVS in `signoff/qat_row.toml`. The compact
cell of about 8 um by 6 um is not reached (design note 45).

The clear lifted the fast-mode margin at sf_cold and fs_hot, but the 1.08 V
corners still give wrong words in fast mode, and the low-energy searches
fail at every 1.08 V corner and give 3 wrong words at typ, because PCC
reaches its top step only after SAE with the low-energy PCC switches cut for
gate drive (design note 48). The
macro bench, which gives the
energy per search, the power-clock ratio and the fast-mode power, was not
run on this design, because it takes about 110 minutes of CPU here. Its last
figures, from the CI run on 894600c with the one-line row, were 9.06 pJ a
low-energy search against 3.5 pJ, a ratio of 0.59 and 1.06 mW in fast mode,
with the sequencer's registers not counted. Every row not met is listed in
`signoff/pending` with its figure.

The energy of one low-energy search at typ splits by block as follows
(`lowe` bench of the same run, extracted two-tier row, 3 wrong words). The
sequencer's registers run as RTL in d_cosim and are not counted. Each block
has its own bench source, and the budget is that of section 5 of the plan.

| block | energy (pJ) | budget (pJ) |
|---|---|---|
| sense amplifiers (VDDSA) | 2.18 | 1.10 |
| matchline restore and cell latches (VDD) | 0.79 | 0.50 |
| sequencer output and pin buffers | 2.41 | 1.05 |
| power-clock ladder (VDDPC) | 2.25 | 1.00 |
| power-clock gate drive (VDDG) | 0.67 | 0.65 |
| column inputs | 0.69 | 0.60 |
| word-line drivers | 0.00 | |
| less the energy left in the tanks | -0.02 | |
| total, without the sequencer's registers | 8.97 | 4.90 |

The matchline restore fell from about 2 pJ on the one-line row, where every
mismatching matchline swung to VSS, to 0.79 pJ with the bucket. The
amplifiers take 136 fJ a decision with the drawn wire and the wider output
latch, and the ladder takes more on the two-cycle frame than the 1.75 pJ of
the one-line row. The schematic figures of the sense amplifier (design note
46) and the power clock (design note 47) were taken before the whole-macro
runs. On the two-cycle frame the power clock's gate drive is 0.642 pJ a
low-energy frame at typ in the `tanks` bench, and its ratio of power-clock
energy between the modes is 0.641.

The CPU time of one run on one thread was 55 to 60 minutes a corner for
`fast` and 61 to 66 minutes for `lowe`, about 2.4 times that of the CI run
on 894600c on an earlier machine (design note 48).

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
