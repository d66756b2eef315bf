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

The figures measured so far are listed below. All come from the schematic with
estimated wire loads, at the typical corner (tt, 1.20 V, 25 C) unless the row names others, from the
`signoff sim` run named in the last column. Every other row of the
specification is still open and is listed in `signoff/pending`.

| figure | limit | value | source | run |
|---|---|---|---|---|
| sense-amplifier offset, 3 sigma of 30 seeds | 30 mV | 25.3 mV | schematic | `signoff sim signoff/islqcam.toml sa_offset --corner typ` |
| the same at slow_cold, sf_cold, fs_hot (unmet) | 30 mV | about 90 mV (mean plus 3 sigma, read from the run logs) | schematic | `.ci/run` on a clean clone of commit 4c0beab, 30 seeds a corner |
| tank settling from discharged tanks | 100 cycles | 18 cycles | schematic | `signoff sim signoff/islqcam.toml tanks --corner typ` |
| the same, worst of slow_cold, fast_hot, sf_cold, fs_hot | 100 cycles | 21 cycles (slow_cold) | schematic | `.ci/run` on a clean clone of commit 4c0beab |
| tank step voltages T1, T2, T3 | none | 0.520, 0.718, 0.954 V | schematic | same tanks run |
| ECRL buffer power-clock energy per cycle, legal pair / (1, 1) | none | 5.8 fJ / 896 fJ (power clock from a source with no series resistance) | schematic | `signoff sim signoff/islqcam.toml ecrl_states --corner typ` |

The whole macro (search, energy, search time, sense margin, power) has not
been simulated yet, so no search or energy figure is given.

## 2. Use

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make macro` | the main job, the whole-macro bench at typical (its bench is not built yet, so it stops with an error) |
| `make test` | the measurement tests (pytest) and `signoff run signoff/islqcam.toml`, whole |

`signoff` is the project's sign-off tool and must be installed. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. ngspice 45 with the IHP SG13G2
PDK under `$PDK_ROOT`, Icarus Verilog and Python 3 with numpy, scipy and pytest
are needed too. CI (`.ci/run`) installs the Python packages in a virtual
environment and runs `make test`.

## 3. Layout of the repository

| folder | content |
|---|---|
| cells | one hand-written SPICE subcircuit per block; `islqcam_core.sp` is written by `scripts/make_core.py` |
| benches | ngspice decks run by signoff |
| rtl | the sequencer in SystemVerilog |
| islqcam | energy, tank and stimulus code in Python |
| tests | tests of that code; `tests/cases` holds the search pattern |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table and design notes |
