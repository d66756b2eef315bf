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
        |                                  |    seq    |-- PRE_N EVAL SAE SL_EN WR_EN WL_EN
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

The whole macro, with all 256 cells and every analog block as transistors and
the sequencer acting in d_cosim, writes its 16 words and searches them in both
modes. The critical row is drawn (`layout/qat_row.tcl`, picture in
`doc/qat_row.png`), passes DRC and LVS in its own configuration
(`signoff/qat_row.toml`), and its extracted netlist stands in every word of
every bench. The extracted row carries about four times the estimated wire on its row
lines and doubles the load on PCC, so the power clock was resized for it
(design notes 37 to 41). The macro now searches every word correctly at
typical in both modes, and in low-energy mode at every corner but
slow_cold. At slow_cold, and in fast mode at fs_hot and sf_cold, cells that
change from a match to a mismatch between two searches keep a residue on
their compare nodes and resolve too late for SAE (design note 41). Every
row not met is listed in `signoff/pending` with its figure.

The table below gives the figures of the clean-clone CI run (`.ci/run` on
commit 894600c, 2026-12-23), all from the extracted row except the
sense-amplifier offset, which the specification sets on the schematic, and
the tanks bench, which holds no row. That run ended SIGNOFF PASS for
`signoff/qat_row.toml` and SIGNOFF FAIL for `signoff/islqcam.toml` on one
item only: search_typ was met while it still stood in the pending list. The
next commit removed that row and changed only the pending list and
documents; the clean-clone CI has not been rerun since. Corners are those
of `signoff/islqcam.limits.toml`.

| figure | limit | typ | fast_hot | sf_cold | fs_hot | slow_cold | bench |
|---|---|---|---|---|---|---|---|
| wrong words, fast | 0 | 0 | 0 | 1 | 2 | 12 | fast |
| search time, fast, cycle-0 edge to MATCH | 5 ns | 4.87 | 4.62 | 5.71 | 5.97 | 5.18 | fast |
| sense margin, fast | 200 mV | 474 | 1091 | 92 | -66 | -61 | fast |
| wrong words, low-energy | 0 | 0 | 0 | 0 | 0 | 12 | lowe |
| sense margin, low-energy | 200 mV | 1114 | 1358 | 199 | 457 | -20 | lowe |
| sense-amplifier offset, larger side of mean and 3 sigma of 30 seeds (schematic) | 30 mV | 22.5 | 29.9 | 19.5 | 23.2 | 19.7 | sa_offset |
| tank settling from discharged tanks (schematic) | 100 frames | 19 | 16 | 19 | 18 | 23 | tanks |
| largest pc_driver device voltage (schematic, own row) | 1.65 V | 1.613 | 1.644 | 1.491 | 1.438 | 1.570 | tanks |
| one word: wrong words, sense margin, search time | 0 | 0, 993 mV, 4.70 ns | 0, 1331 mV, 4.57 ns | 0, 566 mV, 4.83 ns | 0, 342 mV, 4.95 ns | 0, 129 mV, 6.59 ns | row |
| wrong words at 150 MS/s, stretch | 0 | 8 | 0 | 15 | 23 | 38 | fast150 |

At typical the macro bench gave 0 wrong words, 9.06 pJ a low-energy search
against 3.5 pJ, a power-clock ratio of 0.59 against 0.75 and 1.06 mW in
fast mode against 1.0 mW. The standby current at fast_hot was 7.16 uA
against the 3 uA stretch limit (leakage bench). The drawn row alone passes
its own configuration (`signoff/qat_row.toml`, SIGNOFF PASS).

The energy of one low-energy search at typical splits by block as follows
(macro bench, same run). Each block has its own bench source at its pin's
voltage. The sequencer's registers run as RTL in d_cosim and draw no supply
current, so they are not counted. Its output buffers are transistors and are
counted.

| block | energy (pJ) |
|---|---|
| array: cells, matchlines, sense amplifiers | 3.18 |
| sequencer output buffers and pin buffers | 2.54 |
| power-clock ladder (VDDPC) | 1.75 |
| power-clock gate drive (VDDG) | 0.76 |
| column inputs | 0.68 |
| word-line drivers | 0.00 |
| less the energy left in the tanks | -0.14 |
| total | 9.06 |

The figures below come from runs outside CI, named by bench and corner
(`signoff sim signoff/islqcam.toml BENCH --corner CORNER`).

| figure | value | corner | bench | source |
|---|---|---|---|---|
| key setup time before the cycle-0 edge | -350 ps (the key may arrive 350 ps after the edge) | typ | key_setup | schematic |
| drain capacitance of a 0.3 um device, areas left to the kit against given | 0.283 fF and 0.283 fF | typ | junction | schematic |
| step switch on-resistance, low-energy set, PCS at T1, T2, T3 (taps from the earlier tank voltages) | 1746, 429, 1078 ohm; 1660, 1013, 1569 ohm | typ; slow_cold | switches | schematic |
| power-clock energy a low-energy frame, ladder and gate drive, before the PCC switch changes of design note 35 | 0.430 and 0.428 pJ | typ | tanks | schematic |

The CPU time of one run on one thread in the CI run on 894600c was 49 min for macro, 23 to 25 min a corner for fast, 25 to 27 min for lowe, 10 to 11 min for fast150 and 2 min for leakage. The whole run took 77 min of wall time on 8 cores, both faults included, while it shared the machine with the crossings run (`make crossings`, three simulations at a time, doc/crossings.rst).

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
