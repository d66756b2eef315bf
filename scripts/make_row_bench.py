#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_row_bench.py   writes the one-word bench benches/row.sp
# ------------------------------------------------------------------------------

VREF_OFFSET = "0.25"

CYCLE = 1.25
EDGE = 0.05
BITS = 16
FIRST = 2          # first frame starts at this cycle
FRAME = {"write": 9, "search": 8}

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


def edge(cycle):
    return 0.5 + cycle * CYCLE


class Wave:
    """Piecewise-linear level list, changed only at clock edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def set(self, cycle, level):
        if level == self.level:
            return
        t = edge(cycle)
        self.points.append((t, self.level))
        self.points.append((t + EDGE, level))
        self.level = level

    def pwl(self):
        pairs = [f"{t:.2f}n {v}" for t, v in self.points]
        lines, line = [], "pwl("
        for pair in pairs:
            if len(line) + len(pair) > 84:
                lines.append(line.rstrip())
                line = "+ "
            line += pair + " "
        lines.append(line.rstrip() + ")")
        return "\n".join(lines)


HI, LO = "{vdd}", "0"
T2, PH = "{vt2}", "{vddpc}"

pcs, pcc, pcw = Wave(LO), Wave(LO), Wave(LO)
pre_n, evaluate, sae, wl = Wave(LO), Wave(LO), Wave(LO), Wave(LO)
key = [Wave(LO) for _ in range(BITS)]          # SL buffer input A
care = [Wave(HI) for _ in range(BITS)]         # pcc_gate input A
data = [Wave(LO) for _ in range(BITS)]         # DL buffer input A
stored_care = [Wave(HI) for _ in range(BITS)]  # CL buffer input A

cycle = FIRST
searches = []
STARTS = []
for op in OPS:
    start = cycle
    STARTS.append(start)
    if op[0] == "write":
        _, label, value, carebits = op
        for bit in range(BITS):
            data[bit].set(start - 1, HI if value >> bit & 1 else LO)
            stored_care[bit].set(start - 1, HI if carebits >> bit & 1 else LO)
        for wave in (pcs, pcw):
            wave.set(start + 1, T2)
            wave.set(start + 2, PH)
            wave.set(start + 6, T2)
            wave.set(start + 7, LO)
        wl.set(start + 3, HI)
        wl.set(start + 5, LO)
    else:
        _, label, value, mask, expected, group = op
        for bit in range(BITS):
            key[bit].set(start - 1, HI if value >> bit & 1 else LO)
            care[bit].set(start - 1, LO if mask >> bit & 1 else HI)
        pcs.set(start, T2)
        pcs.set(start + 1, PH)
        pcs.set(start + 5, T2)
        pcs.set(start + 6, LO)
        pcc.set(start + 1, T2)
        pcc.set(start + 2, PH)
        pcc.set(start + 4, T2)
        pcc.set(start + 5, LO)
        pre_n.set(start + 1, HI)
        pre_n.set(start + 6, LO)
        evaluate.set(start + 2, HI)
        evaluate.set(start + 4, LO)
        sae.set(start + 3, HI)
        sae.set(start + 5, LO)
        searches.append((label, start, expected, group))
    cycle += FRAME[op[0]]
stop = edge(cycle + 1)


def complement(wave):
    inverse = Wave(LO if wave.points[0][1] == HI else HI)
    inverse.points = [(t, LO if v == HI else HI) for t, v in wave.points]
    return inverse


out = []
w = out.append
w("islqcam one word in fast-mode timing, real column drivers")
w("* ------------------------------------------------------------------------------")
w("* row.sp   one qat_row searched through its column drivers")
w("* ------------------------------------------------------------------------------")
w("* Written by scripts/make_row_bench.py; regenerate with 'make row-bench', do not edit.")
w("")
w(".lib cornerMOSlv.lib mos_tt")
w(".lib cornerCAP.lib cap_typ")
w(".lib cornerRES.lib res_typ")
for cell in ("qat_cell", "qat_row_wires", "sense_amp", "qat_row", "ecrl_buf", "pcc_gate", "vref_filter"):
    w(f".include cells/{cell}.sp")
w("")
w(".param vt2 = {0.58*vddpc}")
w(".param vref_offset = VREFOFF")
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
for op, begin in zip(OPS, STARTS):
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
w("VREF  vref_src 0 {vdd-vref_offset}")
w("RREF  vref_src vref 500")
w("XREF  vref vrefi supply 0 vref_filter")
w("")
w("* ------------------------------------------------------------------------------")
w("* Power clocks")
w("* ------------------------------------------------------------------------------")
w("")
w("* Each source stands in for the tank and supply it is switched to, and the")
w("* series resistor for the on-resistance of the fast switch set.")
for name, wave in (("PCS", pcs), ("PCC", pcc), ("PCW", pcw)):
    w(f"V{name} {name.lower()}_src 0 {wave.pwl()}")
    w(f"R{name} {name.lower()}_src {name.lower()} 150")
w("")
w("* ------------------------------------------------------------------------------")
w("* Row control through standard-cell buffers")
w("* ------------------------------------------------------------------------------")
w("")
w("* The capacitors stand for the other 15 words and the trunk wire.")
for name, wave, cell, load in (
    ("PRE_N", pre_n, "sg13g2_buf_8", "150f"),
    ("EVAL", evaluate, "sg13g2_buf_8", "100f"),
    ("SAE", sae, "sg13g2_buf_8", "200f"),
    ("WL", wl, "sg13g2_buf_2", None),
):
    low = name.lower()
    w(f"V{name} {low}_src 0 {wave.pwl()}")
    w(f"R{name} {low}_src {low}_in 500")
    w(f"X{name} {low} {low}_in supply 0 {cell}")
    if load:
        w(f"C{name} {low} 0 {load}")
w("")
w("* ------------------------------------------------------------------------------")
w("* Column drivers and lines")
w("* ------------------------------------------------------------------------------")
w("")
w("* Line capacitors carry the column wire and the other 15 rows (about 20 fF a")
w("* rail, 45 fF a PCCj line), less the one cell of the row under test.")
for bit in range(BITS):
    b = bit
    w(f"* column {b}")
    for tag, wave in (("KEY", key[b]), ("CARE", care[b]), ("DATA", data[b]), ("KEEP", stored_care[b])):
        low = tag.lower()
        w(f"V{tag}{b} {low}{b}_src 0 {wave.pwl()}")
        w(f"R{tag}{b} {low}{b}_src {low}{b} 500")
        w(f"V{tag}B{b} {low}b{b}_src 0 {complement(wave).pwl()}")
        w(f"R{tag}B{b} {low}b{b}_src {low}b{b} 500")
    w(f"XSL{b} pcs key{b} keyb{b} sl{b} slb{b} 0 ecrl_buf")
    w(f"XPCC{b} pcc care{b} careb{b} pcc{b} pccb{b} 0 pcc_gate")
    w(f"XDL{b} pcw data{b} datab{b} dl{b} dlb{b} 0 ecrl_buf")
    w(f"XCL{b} pcw keep{b} keepb{b} cl{b} clb{b} 0 ecrl_buf")
    for line, cap in (("sl", "19f"), ("slb", "19f"), ("pcc", "42f"), ("pccb", "7.5f"),
                      ("dl", "19f"), ("dlb", "19f"), ("cl", "19f"), ("clb", "19f")):
        w(f"C{line.upper()}{b} {line}{b} 0 {cap}")
    w("")
w("* ------------------------------------------------------------------------------")
w("* Word under test")
w("* ------------------------------------------------------------------------------")
w("")
ports = ["pre_n", "eval", "sae", "vrefi", "match", "supply", "0"]
for b in range(BITS):
    ports += [f"sl{b}", f"slb{b}", f"pcc{b}", f"pccb{b}", f"dl{b}", f"dlb{b}", f"cl{b}", f"clb{b}"]
line = "XROW wl"
for p in ports:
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
for word in range(1, 16):
    w(f"XSA{word} ml_other vrefi sae match{word} matchb{word} supply 0 sense_amp")
w("")
w(".control")
w("set num_threads=1")
w("save v(xrow.ml) v(xrow.vgw) v(match) v(sae) v(pre_n) v(eval) v(vrefi) v(supply)")
w(f"tran 10p {stop:.2f}n")
w("")
w("* per search")
w("let vhalf = v(supply)[0] / 2")
w("let vtop = v(supply)[0]")
w("let errors = 0")
w("let lost = 0")
for index, (label, start, expected, group) in enumerate(searches, 1):
    w("")
    w(f"* {label}")
    for name in (f"ml_{label}", f"pre_{label}", f"end_{label}", f"match_{label}"):
        w(f"let {name} = -99")
    w(f"meas tran ml_{label} find v(xrow.ml) when v(sae)=$&vhalf rise={index}")
    w(f"meas tran pre_{label} find v(xrow.ml) at={edge(start + 1):.2f}n")
    w(f"meas tran end_{label} find v(xrow.ml) when v(eval)=$&vhalf fall={index}")
    w(f"meas tran match_{label} find v(match) at={edge(start + 7):.2f}n")
    w(f"if (ml_{label} < -9) | (pre_{label} < -9) | (end_{label} < -9) | (match_{label} < -9)")
    w("  let lost = lost + 1")
    w("end")
    if expected:
        w(f"if match_{label} < vhalf")
    else:
        w(f"if match_{label} > vhalf")
    w("  let errors = errors + 1")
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
if single:
    w(f"let single_high = ml_{single[0]}")
    for label in single[1:]:
        w(f"if ml_{label} > single_high")
        w(f"  let single_high = ml_{label}")
        w("end")
else:
    w("let single_high = 0")
w("let restore_mv = 0")
for label, *_ in searches:
    w(f"if abs(vtop - pre_{label}) * 1000 > restore_mv")
    w(f"  let restore_mv = abs(vtop - pre_{label}) * 1000")
    w("end")
first = searches[0][1]
w(f"meas tran vref_before find v(vrefi) at={edge(first + 3):.2f}n")
w(f"meas tran vref_low min v(vrefi) from={edge(first + 3):.2f}n to={edge(first + 4):.2f}n")
w("let vref_kick_mv = (vref_before - vref_low) * 1000")
w("let errors = errors + lost")
w("let sense_margin_mv = (full_low - single_high) * 1000")
w('echo "errors = $&errors"')
w('echo "sense_margin_mv = $&sense_margin_mv"')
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

text = "\n".join(out) + "\n"
text = text.replace("VREFOFF", VREF_OFFSET)
open("benches/row.sp", "w").write(text)
