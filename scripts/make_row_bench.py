#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_row_bench.py   writes the one-word bench benches/row.sp
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from islqcam import frames, loads, ports  # noqa: E402

VREF_OFFSET = "0.25"
VREF_OHMS = 1000

CYCLE = 1.25
EDGE = 0.05
BITS = 16
WORDS = 16
FIRST = 2          # first frame starts at this cycle

# The sequencer's outputs change this long after their clock edge: the d_cosim
# delay of the whole-macro benches (the slow_cold clock-to-output of
# sg13g2_dfrbpq_1 less half the bridge edge) plus half the bridge edge.
SEQUENCER_DELAY = 0.248

TANKS = loads.TANK_FRACTIONS["row"]

D1 = 0xC3A5
XBITS = (1 << 2) | (1 << 9) | (1 << 13)
D2 = (~D1) & 0xFFFF

# (kind, label, data/key, care/mask, expected match, class)
OPS = [
    ("write", "w1", D1, 0xFFFF),
    ("search", "match", D1, 0x0000, 1, "full"),
    ("search", "miss0", D1 ^ 0x0001, 0x0000, 0, "single"),
    ("search", "miss15", D1 ^ 0x8000, 0x0000, 0, "single"),
    ("search", "miss7", D1 ^ 0x0080, 0x0000, 0, "single"),
    ("search", "miss_all", (~D1) & 0xFFFF, 0x0000, 0, "many"),
    ("search", "all_x", (~D1) & 0xFFFF, 0xFFFF, 1, "full"),
    ("search", "key_x", D1 ^ 0x0210, 0x0210, 1, "full"),
    ("write", "w2", D2, (~XBITS) & 0xFFFF),
    ("search", "stored_x", D2 ^ XBITS, 0x0000, 1, "full"),
    ("search", "stored_x_miss", D2 ^ XBITS ^ 0x0040, 0x0000, 0, "single"),
    ("write", "w3", 0x0000, 0xFFFF),
    ("search", "zero_miss", 0xFFFF, 0x0000, 0, "many"),
    ("search", "zero_masked", 0xFFFF, 0xFFFF, 1, "full"),
    ("search", "zero_match", 0x0000, 0x0000, 1, "full"),
]

# ------------------------------------------------------------------------------
# Sequencer frames, from the binding tables
# ------------------------------------------------------------------------------

TABLE = {"search": frames.fast_row, "write": frames.write_row}
FRAME = {"search": len(frames.FAST_STEPS), "write": len(frames.WRITE_PCS)}


def frame_outputs(kind, cycle):
    """Registered sequencer outputs in one cycle of a frame, levels as step numbers."""
    row = TABLE[kind](cycle)
    return row | {rail: frames.LEVELS.index(row[rail]) for rail in ("pcs", "pcc")}


def edge(cycle):
    return 0.5 + cycle * CYCLE


class Wave:
    """Piecewise-linear logic level with EDGE-long ramps."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def set(self, time, level):
        if level == self.level:
            return
        self.points.append((time, self.level))
        self.points.append((time + EDGE, level))
        self.level = level

    def pwl(self):
        pairs = [f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in self.points]
        lines, line = [], "pwl("
        for pair in pairs:
            if len(line) + len(pair) > 84:
                lines.append(line.rstrip())
                line = "+ "
            line += pair + " "
        lines.append(line.rstrip() + ")")
        return "\n".join(lines)


def device_width(path, device):
    text = Path(path).read_text()
    found = re.search(rf"^{device}\s.*\bw=([\d.]+)u", text, re.M | re.I)
    return float(found.group(1))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

CONTROLS = ports.SEQUENCER_OUTPUTS
SINGLES = [name for name in CONTROLS if not name.startswith(("pcs_s", "pcc_s"))]
control = {name: Wave(0) for name in CONTROLS}
for name in ("pcs_s0", "pcc_s0", "fast", "clr"):
    control[name] = Wave(1)

pins = {f"{name}{bit}": Wave(0) for bit in range(BITS) for name in ("key", "kmask", "wdata", "wcare")}


def apply(cycle, outputs):
    when = edge(cycle) + SEQUENCER_DELAY
    for rail in ("pcs", "pcc"):
        for step in range(5):
            control[f"{rail}_s{step}"].set(when, int(outputs[rail] == step))
    for name in SINGLES:
        control[name].set(when, outputs[name])


cycle = FIRST
searches, starts = [], []
for op in OPS:
    start = cycle
    starts.append(start)
    setup = edge(start) - CYCLE / 2
    if op[0] == "write":
        _, label, value, carebits = op
        for bit in range(BITS):
            pins[f"wdata{bit}"].set(setup, value >> bit & 1)
            pins[f"wcare{bit}"].set(setup, carebits >> bit & 1)
    else:
        _, label, value, mask, expected, group = op
        for bit in range(BITS):
            if not mask >> bit & 1:
                pins[f"key{bit}"].set(setup, value >> bit & 1)
            pins[f"kmask{bit}"].set(setup, mask >> bit & 1)
        searches.append((label, start, expected, group))
    for offset in range(FRAME[op[0]]):
        apply(start + offset, frame_outputs(op[0], offset))
    cycle += FRAME[op[0]]
stop = edge(cycle + 1)

# column loads of the other 15 rows
OTHER_ROWS = {line: loads.femto((WORDS - 1) * per_row) for line, per_row in loads.ROW_LOAD.items()}

# loads of the other 15 words on the row controls
p3 = device_width("cells/qat_cell.sp", "XP3")
pre_n_load = (WORDS - 1) * (BITS * p3 * 1.5 + 5)
n10 = device_width("cells/qat_cell.sp", "XN10")
clr_load = (WORDS - 1) * (2 * BITS * n10 * 1.5 + 5)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

out = []
w = out.append
w("islqcam one word in fast-mode timing, real column drivers and power clock")
w("* ------------------------------------------------------------------------------")
w("* row.sp   one qat_row searched through the core's drivers")
w("* ------------------------------------------------------------------------------")
w("* Written by scripts/make_row_bench.py; regenerate with 'make row-bench', do not edit.")
w("")
w(".lib cornerMOSlv.lib mos_tt")
w(".lib cornerCAP.lib cap_typ")
w(".lib cornerRES.lib res_typ")
for cell in ("qat_cell", "sense_amp", "qat_row", "ecrl_buf", "pcc_gate",
             "vref_filter", "step_switch", "pc_driver", "col_in", "wl_driver", "column_wires",
             "seq_io"):
    w(f".include cells/{cell}.sp")
w("")
w("* The power clock and column inputs double the devices of the first bench, which")
w("* then took more than 20 minutes at slow_cold. These are the solver settings of")
w("* the whole-macro benches.")
w(".options klu reltol=1e-3 method=trap rshunt=1e12")
w("")
w(f".param vref_offset = {VREF_OFFSET}")
w("")
w("* ------------------------------------------------------------------------------")
w("* Sequence")
w("* ------------------------------------------------------------------------------")
w("")
w("* Writes take nine cycles and fast searches eight, from the cycle-0 edges below.")
w("* Stored word 0xC3A5 is searched first. A second write stores its complement")
w("* with bits 2, 9 and 13 as X, and a third stores 0x0000.")
w("*")
w("*   start (ns)  operation      data or key  care or mask  match")
for op, begin in zip(OPS, starts):
    if op[0] == "write":
        w(f"*   {edge(begin):10.2f}  write          0x{op[2]:04X}       0x{op[3]:04X}")
    else:
        w(f"*   {edge(begin):10.2f}  {op[1]:<13}  0x{op[2]:04X}       0x{op[3]:04X}        {op[4]}")
w("")
w("* ------------------------------------------------------------------------------")
w("* Supplies and reference")
w("* ------------------------------------------------------------------------------")
w("")
w("* The supply node is not called vdd, because ngspice replaces a node name that")
w("* equals a parameter when it stands beyond the 100th node of an instance line.")
w("VDD   supply 0 {vdd}")
w("VDDPC vddpc 0 {vddpc}")
w("VDDG  vddg 0 {vddpc}")
w("VREF  vref_src 0 {vdd-vref_offset}")
w(f"RREF  vref_src vref {VREF_OHMS}")
w("XREF  vref vrefi supply 0 vref_filter")
w("")
w("* ------------------------------------------------------------------------------")
w("* Sequencer outputs")
w("* ------------------------------------------------------------------------------")
w("")
w(f"* Each register output changes {SEQUENCER_DELAY * 1000:.0f} ps after its clock edge, as the")
w("* sequencer does in the whole-macro benches, and enters the core through the")
w("* same buffers.")
for name in CONTROLS:
    w(f"V{name.upper()} {name}_q 0 {control[name].pwl()}")
ios = " ".join(f"{name}_q" for name in CONTROLS)
w("XIO " + ios)
w("+ " + " ".join(CONTROLS) + " supply 0 seq_io")
w("")
w("* ------------------------------------------------------------------------------")
w("* Power clock")
w("* ------------------------------------------------------------------------------")
w("")
w("Xpower pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4")
w("+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver")
w(".ic " + " ".join(f"v(t{k + 1})={{{TANKS[k]}*vddpc}}" for k in range(3)))
w("")
w("* ------------------------------------------------------------------------------")
w("* Row controls")
w("* ------------------------------------------------------------------------------")
w("")
w("* The other 15 words load PRE_N with their precharge gates and wire, CLR with")
w("* their clear gates, EVAL with their footers and SAE with their amplifiers")
w("* (below).")
w(f"CPRE_N pre_n 0 {pre_n_load:.0f}f")
w(f"CCLR   clr 0 {clr_load:.0f}f")
w("CSAE   sae 0 75f")
for word in range(1, WORDS):
    w(f"XFOOT{word} vgw_other eval 0 0 sg13_lv_nmos " + re.search(
        r"^XMFOOT\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(w=\S+\s+l=\S+)",
        Path("cells/qat_row.sp").read_text(), re.M).group(1))
w("CVGW   vgw_other 0 300f")
w("XWORD  supply supply supply supply wl_en wl supply 0 wl_driver")
w("")
w("* ------------------------------------------------------------------------------")
w("* Column inputs, drivers and lines")
w("* ------------------------------------------------------------------------------")
w("")
w("* Pins change half a cycle before the edge that samples them. The capacitors")
w("* stand for the cells of the other 15 rows.")
for bit in range(BITS):
    b = bit
    w(f"* column {b}")
    for name in ("key", "kmask", "wdata", "wcare"):
        w(f"V{name.upper()}{b} {name}{b}_src 0 {pins[f'{name}{b}'].pwl()}")
        w(f"R{name.upper()}{b} {name}{b}_src {name}{b} 500")
    w(f"XCOL{b} key{b} kmask{b} wdata{b} wcare{b} sl_en wr_en sla{b} slab{b} pca{b} pcab{b}"
      f" dla{b} dlab{b} cla{b} clab{b} supply 0 col_in")
    w(f"XSL{b} pcs sla{b} slab{b} sl{b} slb{b} 0 ecrl_buf")
    w(f"XPCC{b} pcc pca{b} pcab{b} pcc{b} pccb{b} 0 pcc_gate")
    w(f"XDL{b} pcw dla{b} dlab{b} dl{b} dlb{b} 0 ecrl_buf")
    w(f"XCL{b} pcw cla{b} clab{b} cl{b} clb{b} 0 ecrl_buf")
    w(f"XWIRE{b} sl{b} slb{b} pcc{b} pccb{b} dl{b} dlb{b} cl{b} clb{b} 0 column_wires")
    for line, cap in OTHER_ROWS.items():
        w(f"C{line.upper()}{b} {line}{b} 0 {cap}")
    w("")
w("* ------------------------------------------------------------------------------")
w("* Word under test")
w("* ------------------------------------------------------------------------------")
w("")
row_nets = {"WL": "wl", "VDD": "supply", "VDDSA": "supply", "VSS": "0"}
row_ports = [row_nets.get(port, port.lower()) for port in ports.ROW_CONTROLS] + ports.row_columns()
line = "XROW"
for p in row_ports:
    if len(line) + len(p) > 90:
        w(line)
        line = "+"
    line += " " + p
w(line + " qat_row")
w("XLOAD match_load match supply 0 sg13g2_inv_1")
w("")
w("* ------------------------------------------------------------------------------")
w("* Sense amplifiers of the other 15 words")
w("* ------------------------------------------------------------------------------")
w("")
w("* They load VREFI with their own kickback. Their matchlines are lumped into one")
w("* precharged node.")
w("RMLX  supply ml_other 1k")
w("CMLX  ml_other 0 675f")
for word in range(1, WORDS):
    w(f"XSA{word} ml_other vrefi sae match{word} matchb{word} supply 0 sense_amp")
w("")
w(".control")
w("set num_threads=1")
w("save v(xrow.ml) v(xrow.vgw) v(match) v(sae) v(pre_n) v(eval) v(vrefi) v(supply) v(pcc)")
w("+ v(pcs) v(pcc0) v(sl0) v(xrow.xcell0.mis) v(t2)")
# The largest step is 250 ps, as in the whole-macro benches. Against 50 ps it
# cut the run at typ from 467 s to 363 s; the matchline readings at SAE moved
# by at most 12 mV (a stored-X mismatch, 254 against 265 mV) and the others
# by under 1 mV.
w(f"tran 10p {stop:.2f}n 0 250p")
w("")
w("* per search")
w("let vhalf = v(supply)[0] / 2")
w("let vtop = v(supply)[0]")
w("let errors = 0")
w("let lost = 0")
w("let search_time_ns = 0")
w("let vref_kick_mv = 0")
# MATCH moves only when a search's result differs from the one before, so
# only those searches are timed.
previous = None
for index, (label, start, expected, group) in enumerate(searches, 1):
    timed = previous is not None and expected != previous
    previous = expected
    w("")
    w(f"* {label}")
    for name in (f"ml_{label}", f"pre_{label}", f"end_{label}", f"match_{label}",
                 f"vref_{label}", f"kick_{label}"):
        w(f"let {name} = -99")
    w(f"meas tran ml_{label} find v(xrow.ml) when v(sae)=$&vhalf rise={index}")
    w(f"meas tran pre_{label} find v(xrow.ml) at={edge(start + 1):.3f}n")
    w(f"meas tran end_{label} find v(xrow.ml) when v(eval)=$&vhalf fall={index}")
    w(f"meas tran match_{label} find v(match) at={edge(start + 7):.3f}n")
    w(f"meas tran vref_{label} find v(vrefi) at={edge(start + 3):.3f}n")
    w(f"meas tran kick_{label} min v(vrefi) from={edge(start + 3):.3f}n to={edge(start + 5):.3f}n")
    if timed:
        w(f"let settle_{label} = -1")
        w(f"meas tran settle_{label} when v(match)=$&vhalf cross=1 from={edge(start):.3f}n"
          f" to={edge(start + 8):.3f}n")
    w(f"if (ml_{label} < -9) | (pre_{label} < -9) | (end_{label} < -9) | (match_{label} < -9)")
    w("  let lost = lost + 1")
    w("end")
    if expected:
        w(f"if match_{label} < vhalf")
    else:
        w(f"if match_{label} > vhalf")
    w("  let errors = errors + 1")
    w("end")
    if timed:
        w(f"if settle_{label} > 0")
        w(f"  let delay = (settle_{label} - {edge(start):.3f}e-9) * 1e9")
        w("  if delay > search_time_ns")
        w("    let search_time_ns = delay")
        w("  end")
        w("else")
        w("  let lost = lost + 1")
        w("end")
    w(f"if (vref_{label} - kick_{label}) * 1000 > vref_kick_mv")
    w(f"  let vref_kick_mv = (vref_{label} - kick_{label}) * 1000")
    w("end")

full = [s[0] for s in searches if s[3] == "full"]
single = [s[0] for s in searches if s[3] == "single"]
w("")
w("* summary")
w(f"let full_low = ml_{full[0]}")
for label in full[1:]:
    w(f"if ml_{label} < full_low")
    w(f"  let full_low = ml_{label}")
    w("end")
w(f"let single_high = ml_{single[0]}")
for label in single[1:]:
    w(f"if ml_{label} > single_high")
    w(f"  let single_high = ml_{label}")
    w("end")
w("let restore_mv = 0")
for label, *_ in searches:
    w(f"if abs(vtop - pre_{label}) * 1000 > restore_mv")
    w(f"  let restore_mv = abs(vtop - pre_{label}) * 1000")
    w("end")
w("let errors = errors + lost")
w("let sense_margin_mv = (full_low - single_high) * 1000")
w('echo "errors = $&errors"')
w('echo "sense_margin_mv = $&sense_margin_mv"')
w('echo "search_time_ns = $&search_time_ns"')
w('echo "restore_mv = $&restore_mv"')
w('echo "vref_kick_mv = $&vref_kick_mv"')
for label, *_ in searches:
    w(f"let ml_{label}_mv = ml_{label} * 1000")
    w(f'echo "ml_{label}_mv = $&ml_{label}_mv"')
for label, *_ in searches:
    w(f"let swing_{label}_mv = (vtop - end_{label}) * 1000")
    w(f'echo "swing_{label}_mv = $&swing_{label}_mv"')
w(".endc")
w(".end")

open(sys.argv[1] if len(sys.argv) > 1 else "benches/row.sp", "w").write("\n".join(out) + "\n")
