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
the sequencer acting in d_cosim, writes its 16 words and reads them back in
both modes at typical. The table below gives every figure measured so far. All
come from the schematic with estimated wire loads, none from a model or an
extracted layout. A row names its corner, and the run is
`signoff sim signoff/islqcam.toml BENCH --corner CORNER` unless it names the CI
run. Every row of the specification not met is listed in `signoff/pending`.

| figure | limit | value | corner | bench |
|---|---|---|---|---|
| wrong words, 16 writes then 8 fast and 8 low-energy searches | 0 | 0 | typ | macro |
| low-energy energy per search, sequencer registers not counted (unmet) | 3.5 pJ | 7.50 pJ (VDD 4.85, VDDPC 2.61) | typ | macro |
| power-clock energy, low-energy over fast (unmet) | 0.75 | 1.02 | typ | macro |
| fast-mode power at 100 MS/s, sequencer registers not counted | 1.0 mW | 0.71 mW | typ | macro |
| wrong words, 16 writes then 8 fast searches | 0 | 0 | typ | fast |
| fast-mode search time, cycle-0 CLK edge to MATCH | 5 ns | 4.58 ns | typ | fast |
| fast-mode sense margin | 200 mV | 238 mV | typ | fast (CI run) |
| wrong words, 8 low-energy searches on preloaded words | 0 | 0 | typ | lowe |
| low-energy sense margin | 200 mV | 552 mV | typ | lowe |
| sense-amplifier offset, 3 sigma of 30 seeds | 30 mV | 25.3 mV | typ | sa_offset |
| tank settling from discharged tanks | 100 frames | 18 frames | typ | tanks |
| tank step voltages T1, T2, T3 | none | 0.528, 0.749, 0.984 V | typ | tanks |
| largest voltage across a pc_driver device (own row) | 1.65 V | 1.604 V | fast_hot | tanks |
| standby leakage, stretch (unmet) | 3 uA | 7.1 uA | fast_hot | leakage |
| wrong words at 160 MS/s, stretch (unmet) | 0 | 56 | typ | fast150 |
| one-word bench: wrong words, sense margin, VREFI kickback | none | 0, 734 mV, 356 mV | typ | row |
| ECRL buffer power-clock energy a cycle, legal pair and (1, 1) | none | 5.75 fJ, 843 fJ | typ | ecrl_states |
| step switch on-resistance at T1, T2, T3 (small set) | none | 309, 432, 349 ohm | typ | switches |
| break-before-make dead time, smallest | none | 59 ps | typ | switches |

Corner results of the clean-clone CI run (`.ci/run` on commit a3519e1,
2026-12-22, `signoff run signoff/islqcam.toml`, schematic with estimated wire
loads). Where a typical figure above differs, this run is the later one.

| figure | limit | typ | fast_hot | sf_cold | fs_hot | slow_cold | bench |
|---|---|---|---|---|---|---|---|
| wrong words, fast | 0 | 0 | 0 | 5 | 5 | 35 | fast |
| search time, fast | 5 ns | 4.58 | 4.54 | 4.78 | 4.95 | 5.21 | fast |
| sense margin, fast | 200 mV | 238 | 570 | 86 | 74 | -23 | fast |
| wrong words, low-energy | 0 | 0 | 0 | 0 | 0 | 20 | lowe |
| sense margin, low-energy | 200 mV | 552 | 819 | 334 | 320 | -30 | lowe |
| tank settling | 100 frames | 18 | 15 | 19 | 18 | 24 | tanks |
| largest pc_driver device voltage | 1.65 V | 1.568 | 1.604 | 1.452 | 1.402 | 1.508 | tanks |
| wrong words at 160 MS/s, stretch | 0 | 45 | 0 | 93 | 93 | 93 | fast150 |
| one-word bench, column drivers, sequencer through its buffers: failures | 0 | 0 | 0 | 0 | 0 | 0 | row, periphery, seq_cosim |
| CPU time of one run, fast | | 23.2 min | 21.1 | 22.5 | 21.4 | 22.3 | fast |
| CPU time of one run, low-energy | | 22.0 min | 20.6 | 21.7 | 20.3 | 21.9 | lowe |
| CPU time of one run, fast150 | | 11.0 min | 9.8 | 10.6 | 10.2 | 11.0 | fast150 |

The macro bench at typical took 41.8 min of CPU in this run, and the whole CI
56 min of wall time on 8 cores.

The energy figures leave out the sequencer's registers, which run as RTL in
d_cosim and draw no supply current. The output buffers of the sequencer are
transistors on VDD and are counted. The macro, fast and lowe benches start
their tanks from a pre-run of the power-clock driver inside the same bench and
count energy as supply energy less the change of tank energy.

The CPU time of one run at typical on one thread was 41 min for macro, 24 min
for fast, 23 min for lowe, 11 min for fast150, 10.8 min for tanks and 1 min for
leakage (fast_hot). Each bench prints its own as `cpu_s`.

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
| doc | design review table, design notes and the layout picture |
