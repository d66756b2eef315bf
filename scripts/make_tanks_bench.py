# ------------------------------------------------------------------------------
# make_tanks_bench.py   frame tables into the benches and the testbench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from islqcam import frames, loads, tanks  # noqa: E402

EDGE = 0.10e-9      # select edge after the cycle start, as behind the sequencer's buffers
RAMP = 0.05e-9
BITS = 16
NS = 1e9

OUTPUTS = ("pcs", "pcc")


def switch_gates(output):
    """Gate nodes of each switch inside pc_driver, with the polarity of its device."""
    return {"small": {0: [("n", "{out}_small0_n")], 1: [("n", "x{out}small1.gate_n")],
                      2: [("n", "x{out}small2.gate_n")], 3: [("p", "{out}_small3_p")],
                      4: [("p", "{out}_small4_p")]},
            "fast":  {0: [("n", "{out}_fast0_n")], 2: [("p", "{out}_fast2_p"), ("n", "{out}_fast2_n")],
                      4: [("p", "{out}_fast4_p")]}}


GATES = {output: switch_gates(output) for output in OUTPUTS}
BOOSTED = ("xpcssmall1", "xpcssmall2", "xpccsmall1", "xpccsmall2")

TAPS = loads.TANK_FRACTIONS["switches"]

# cycles of one low-energy step
LOW_STEP = frames.LOW_STEPS[2][0] - frames.LOW_STEPS[1][0]


def generated_banner(name, about):
    rule = "-" * 78
    return [f"* {rule}", f"* {name}   {about}", f"* {rule}", "",
            "* Written by scripts/make_tanks_bench.py from islqcam/frames.py. Edit those,",
            "* not this file."]


def level(row, output):
    return frames.LEVELS.index(row[output])


def edge_time(cycle):
    return cycle * frames.CYCLE + EDGE


def ns(seconds):
    return f"{seconds * NS:.2f}n"


def volts(value):
    return {0: "0", 1: "{vdd}", -1: "{-vdd}"}[value]


def select_waveform(rows, output, index):
    """Select level of one switch a cycle, 1 while the output is at that step."""
    return [int(level(row, output) == index) for row in rows]


def pwl_points(values, first_cycle=0, start_value=0):
    """PWL corners of a per-cycle waveform, ramping RAMP after each select edge."""
    points = [(0.0, start_value)]
    if first_cycle == 0:
        points.append((RAMP, values[0]))
    previous = values[0] if first_cycle == 0 else start_value
    for offset, value in enumerate(values):
        if value != previous:
            time = edge_time(first_cycle + offset)
            points += [(time, previous), (time + RAMP, value)]
            previous = value
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{ns(time)} {volts(value)}" for time, value in points) + ")"


def fast_enable(rows):
    """Sequencer FAST output, which changes at the select edges."""
    values = [row["fast"] for row in rows]
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            time = edge_time(cycle)
            points += [(time, values[cycle - 1]), (time + RAMP, values[cycle])]
    return pwl(points)


LOADS = {line: loads.femto(loads.column_load(line)) for line in ("sl", "pcc", "pccb")}
LOADS["pcw"] = loads.femto(loads.pcw_load())


def load_lines():
    lines = ["* column load, 16 search-line pairs and 16 care columns",
             "VKEY  key_src  0 {vdd}", "RKEY  key_src  key  500",
             "VKEYB keyb_src 0 0", "RKEYB keyb_src keyb 500"]
    for column in range(BITS):
        a, b = ("key", "keyb") if column < BITS // 2 else ("keyb", "key")
        lines.append(f"XSL{column:<2} pcs {a:<4} {b:<4} sl{column} slb{column} 0 ecrl_buf")
    for column in range(BITS):
        lines += [f"CSL{column} sl{column} 0 {LOADS['sl']}",
                  f"CSLB{column} slb{column} 0 {LOADS['sl']}"]
    for column in range(BITS):
        lines += [f"XPCC{column} pcc key keyb pccj{column} pccjb{column} 0 pcc_gate",
                  f"CPCC{column} pccj{column} 0 {LOADS['pcc']}",
                  f"CPCCB{column} pccjb{column} 0 {LOADS['pccb']}"]
    return lines


def header_lines(title, name, about):
    return ([title] + generated_banner(name, about) +
            ["", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
             ".include cells/step_switch.sp", ".include cells/pc_driver.sp",
             ".include cells/ecrl_buf.sp", ".include cells/pcc_gate.sp", "",
             "* supplies", "VDDPC vddpc 0 {vddpc}", "VDDG  vddg  0 {vddpc}", "VDD   vdd   0 {vdd}"])


DRIVER = ["XPC pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4",
          "+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver",
          f"CPCW pcw 0 {LOADS['pcw']}  $ 32 data and care lines, one rail each"]


# ------------------------------------------------------------------------------
# Tanks bench
# ------------------------------------------------------------------------------

def one_step_frame():
    """The fast frame with every output at VSS wherever the fast frame holds it below VDDPC."""
    # FAST stays high, so the fast set drives each one-cycle step. PRE_N, EVAL,
    # SAE and CLR are kept as in the fast frame, which still meets rules 3 and 4
    # with this PCC. The bench drives none of them, because it has no cell or
    # sense load.
    result = []
    for row in frames.frame("fast"):
        result.append(row | {output: "VDDPC" if row[output] == "VDDPC" else "VSS" for output in OUTPUTS})
    return result


def tanks_sequence():
    """Low-energy frames from discharged tanks, then fast frames, then one-step frames."""
    sequence = frames.rows(["low"] * tanks.FRAMES + ["fast"] * tanks.FAST_FRAMES)
    return sequence + one_step_frame() * tanks.ONE_STEP_FRAMES


def tanks_deck():
    low = frames.frame("low")
    sequence = tanks_sequence()
    tail_start = tanks.FRAMES * len(low)
    tail = sequence[tail_start:]
    stop = len(sequence) * frames.CYCLE + EDGE
    frame_time = len(low) * frames.CYCLE
    fast_end = (len(sequence) - tanks.ONE_STEP_FRAMES * len(one_step_frame())) * frames.CYCLE

    lines = header_lines(f"islqcam power-clock tanks from discharged, {tanks.FRAMES} low-energy frames, "
                         f"{tanks.FAST_FRAMES} fast frames and {tanks.ONE_STEP_FRAMES} one-step frames",
                         "tanks.sp", "tank settling and power-clock energy")
    lines += ["", "* mode and write enable",
              f"VFAST fast_src 0 {fast_enable(sequence)}", "RFAST fast_src fast 500",
              "VWREN wr_en_src 0 0", "RWREN wr_en_src wr_en 500", "",
              "* one-hot step selects",
              "* The low-energy frame repeats from the first ramp. A series source adds the",
              "* turn, fast and one-step frames less the repeated frame from the end of the",
              "* last low-energy frame. Every select starts low, so that no boosted gate",
              "* floats in the operating point. The one-step frames take each output from",
              "* VSS straight to VDDPC and back, as a CMOS driver would, to measure the",
              "* ladder's saving on the same loads."]
    for output in OUTPUTS:
        for index in range(len(frames.LEVELS)):
            name = f"{output}_s{index}"
            frame_values = select_waveform(low, output, index)
            points = pwl_points(frame_values) + [(frame_time + RAMP, frame_values[-1])]
            repeated = [frame_values[cycle % len(low)] for cycle in range(tail_start, len(sequence))]
            wanted = select_waveform(tail, output, index)
            difference = [w - r for w, r in zip(wanted, repeated)]
            lines += [f"V{name.upper()} {name}_frame 0 {pwl(points)} r={ns(RAMP)}",
                      f"VFAST{name.upper()} {name}_src {name}_frame "
                      f"{pwl(pwl_points(difference, tail_start))}",
                      f"R{name.upper()} {name}_src {name} 500"]
    lines += ["", "* power-clock driver"] + DRIVER
    lines += ["", "* Tanks start discharged. The operating point holds them at VSS.",
              ".ic v(t1)=0 v(t2)=0 v(t3)=0", ""] + load_lines()

    low_end = tail_start * frames.CYCLE
    boosted = " ".join(f"v(xpc.{name}.gate_n)" for name in BOOSTED)
    lines += ["", ".control", "set num_threads=1", "",
              "* The tank figures need millivolt accuracy only, so this bench runs at a",
              "* relative tolerance of 1e-3, which halves its time.",
              "option reltol=1e-3", "",
              f"save v(t1) v(t2) v(t3) v(pcs) v(pcc) v(vddpc) i(vddpc) i(vddg) {boosted}",
              f"tran 250p {ns(stop)}",
              "wrdata tanks.txt v(t1) v(t2) v(t3) i(vddpc) i(vddg)", "",
              "* Largest voltage across any pair of terminals of a pc_driver device. Every",
              "* node other than a boosted gate_n stays between VSS and VDDPC, so a pair",
              "* exceeds VDDPC only through gate_n: against VSS (the NMOS bulks) when high,",
              "* against VDDG when it dips below VSS at turn-off.",
              "* The one-step frames are not a mode of the product, so max_device_v leaves",
              "* them out and they get a figure of their own.",
              "let rail = vecmax(v(vddpc))"]
    windows = (("le", 0.0, low_end), ("fast", low_end, fast_end), ("one_step", fast_end, stop))
    lines += [f"let max_device_v_{window} = rail" for window, _, _ in windows]
    lines.append(f"foreach switch {' '.join(BOOSTED)}")
    for window, start, end in windows:
        span = f"from={ns(start) if start else 0} to={ns(end)}"
        lines += [f"  meas tran {window}_high_$switch max v(xpc.{{$switch}}.gate_n) {span} > /dev/null",
                  f"  meas tran {window}_low_$switch min v(xpc.{{$switch}}.gate_n) {span} > /dev/null"]
    for window, _, _ in windows:
        top, bottom, peak = f"{window}_high_$switch", f"{window}_low_$switch", f"max_device_v_{window}"
        lines += [f"  let pair = ({top} + rail - {bottom} + abs({top} - rail + {bottom})) / 2",
                  f"  let {peak} = ({peak} + pair + abs({peak} - pair)) / 2"]
    lines += ["end",
              "let max_device_v = (max_device_v_le + max_device_v_fast + abs(max_device_v_le - max_device_v_fast)) / 2"]
    lines += [f'echo "max_device_v_{window} = $&max_device_v_{window}"' for window, _, _ in windows]
    lines += ['echo "max_device_v = $&max_device_v"',
              ".endc", ".end"]
    return lines


# ------------------------------------------------------------------------------
# Switches bench
# ------------------------------------------------------------------------------

def resistance_lines():
    """One pc_driver a set, its switches closed one at a time, each output held at the tap."""
    lines = ["* Each set closes its switches one at a time from 1 ns, as in a rising",
             "* ladder, with each output held 10 mV from the tap by a probe source. Each",
             f"* switch is read at the end of its own step, {LOW_STEP} cycles for the low-energy",
             "* set and one for the fast set, so that the bootstrap has built up and",
             "* drooped as it does in use.",
             "VEN en_src 0 {vdd}", "REN en_src en 500",
             "VTAP1 tap1 0 {tap1}", "VTAP2 tap2 0 {tap2}", "VTAP3 tap3 0 {tap3}"]
    reads = []
    targets = ("{probe}", "{tap1+probe}", "{tap2+probe}", "{tap3+probe}", "{vddpc-probe}")
    for switch_set, cycles in (("small", LOW_STEP), ("fast", 1)):
        order = sorted(GATES["pcs"][switch_set])
        slot = cycles * frames.CYCLE
        begin = 1e-9
        selects = []
        for index in range(len(frames.LEVELS)):
            node = f"rs_{switch_set}_s{index}"
            if index in order:
                start = begin + order.index(index) * slot
                points = [(0.0, 0), (start, 0), (start + RAMP, 1),
                          (start + slot, 1), (start + slot + RAMP, 0)]
                lines += [f"VRS_{switch_set.upper()}_S{index} {node}_src 0 {pwl(points)}",
                          f"RRS_{switch_set.upper()}_S{index} {node}_src {node} 500"]
                selects.append(node)
            else:
                selects.append("0")
        enable = "en" if switch_set == "fast" else "0"
        lines += [f"XR_{switch_set.upper()} {' '.join(selects)} {' '.join(selects)}",
                  f"+ {enable} 0 r_{switch_set}_pcs r_{switch_set}_pcc 0 tap1 tap2 tap3 vddpc vddg 0 pc_driver"]
        probe = []
        for number, index in enumerate(order):
            start = begin + number * slot
            probe += [f"{ns(start)} {targets[order[number - 1]] if number else targets[index]}",
                      f"{ns(start + RAMP)} {targets[index]}"]
            for output in OUTPUTS:
                reads.append((f"{output}_{switch_set}{index}", f"vp_{switch_set}_{output}",
                              start + slot - 20e-12))
        for output in OUTPUTS:
            lines.append(f"VP_{switch_set.upper()}_{output.upper()} r_{switch_set}_{output} 0 "
                         f"pwl(0 {targets[order[0]]} {' '.join(probe)})")
    return lines, reads


def switches_deck():
    sequence = frames.rows(["low", "fast"])
    stop = len(sequence) * frames.CYCLE + EDGE + 1e-9
    lines = header_lines("islqcam power-clock step switches, on-resistance, dead time and step settling",
                         "switches.sp", "step switch resistance, dead time and settling")
    lines += ["", "* Tap voltages are the tanks' own step voltages from the tanks bench at",
              "* slow_cold, as fractions of VDDPC.",
              f".param tap1 = {{{TAPS[0]}*vddpc}}", f".param tap2 = {{{TAPS[1]}*vddpc}}",
              f".param tap3 = {{{TAPS[2]}*vddpc}}", ".param probe = 10m", "",
              "* " + "-" * 78, "* On-resistance at each tap", "* " + "-" * 78, ""]
    resistance, reads = resistance_lines()
    lines += resistance
    lines += ["", "* " + "-" * 78, "* Driver with its load, one low-energy frame and one fast frame",
              "* " + "-" * 78, "",
              "* mode and write enable",
              f"VFAST fast_src 0 {fast_enable(sequence)}", "RFAST fast_src fast 500",
              "VWREN wr_en_src 0 0", "RWREN wr_en_src wr_en 500", "",
              "* one-hot step selects",
              "* Every select starts low, so that no boosted gate floats in the operating point."]
    for output in OUTPUTS:
        for index in range(len(frames.LEVELS)):
            name = f"{output}_s{index}"
            lines += [f"V{name.upper()} {name}_src 0 {pwl(pwl_points(select_waveform(sequence, output, index)))}",
                      f"R{name.upper()} {name}_src {name} 500"]
    lines += ["", "* power-clock driver, tanks preset at the tap voltages"] + DRIVER
    lines += [".ic v(t1)={tap1} v(t2)={tap2} v(t3)={tap3}", ""] + load_lines()

    # dead times and step ends from the table
    saves = set()
    dead = {"small": [], "fast": []}
    errors = {"small": [], "fast": []}
    rails = {"small": [], "fast": []}
    for output in OUTPUTS:
        levels = [level(row, output) for row in sequence]
        changes = [cycle for cycle in range(1, len(sequence)) if levels[cycle] != levels[cycle - 1]]
        for number, cycle in enumerate(changes):
            switch_set = "fast" if sequence[cycle]["fast"] else "small"
            before, after = levels[cycle - 1], levels[cycle]
            start, window = edge_time(cycle), edge_time(cycle) + 0.95e-9
            off = [(kind, node.format(out=output)) for kind, node in GATES[output][switch_set][before]]
            on = [(kind, node.format(out=output)) for kind, node in GATES[output][switch_set][after]]
            if len(on) > 1:
                on = [gate for gate in on if gate[0] == ("n" if after > before else "p")]
            tag = f"{output}_{switch_set}_{cycle}"
            dead[switch_set].append((tag, start, window, off, on, output, before, after))
            saves.update(node for _, node in off + on)
            end = edge_time(changes[number + 1]) - 20e-12 if number + 1 < len(changes) else stop - 20e-12
            target = ("0", "v(t1)", "v(t2)", "v(t3)", "v(vddpc)")[after]
            (errors if 0 < after < 4 else rails)[switch_set].append((tag, output, target, end))

    lines += ["", "* " + "-" * 78, "* Measurements", "* " + "-" * 78, "",
              ".control", "set num_threads=1", "",
              "save v(vddpc) v(pcs) v(pcc) v(t1) v(t2) v(t3) " +
              " ".join(sorted({f"i({source})" for _, source, _ in reads}))]
    nodes = sorted(saves)
    for first in range(0, len(nodes), 4):
        lines.append("+ " + " ".join(f"v(xpc.{node})" for node in nodes[first:first + 4]))
    lines += [f"tran 10p {ns(stop)}", "", "* on-resistance at the end of each step", "let probe = 10m"]
    for name, source, time in reads:
        lines += [f"meas tran i_{name} find i({source}) at={ns(time)} > /dev/null",
                  f"let r_{name} = probe / abs(i_{name})",
                  f'echo "r_{name} = $&r_{name}"']

    lines += ["", "* Break-before-make, from the last device to stop conducting to the first to",
              "* start. A device conducts while its gate is more than 0.3 V beyond its",
              "* source, the lower of its two ends for an NMOS and the higher for a PMOS."]
    rail_nodes = ("0", "v(t1)", "v(t2)", "v(t3)", "v(vddpc)")
    for switch_set in ("small", "fast"):
        lines.append(f"let dead_{switch_set} = vector({len(dead[switch_set])})")
        for number, (tag, start, window, off, on, output, before, after) in enumerate(dead[switch_set]):
            lines.append(f"* {tag}")
            offs, ons = [], []
            for role, gates, names, index in (("off", off, offs, before), ("on", on, ons, after)):
                for count, (kind, node) in enumerate(gates):
                    name = f"{tag}_{role}{count}"
                    rail = rail_nodes[index]
                    if kind == "n":
                        source = f"(v({output}) + {rail} - abs(v({output}) - {rail})) / 2"
                        drive = f"v(xpc.{node}) - {source}"
                    else:
                        source = f"(v({output}) + {rail} + abs(v({output}) - {rail})) / 2"
                        drive = f"{source} - v(xpc.{node})"
                    lines += [f"let drive_{name} = {drive}",
                              f"meas tran {name} when drive_{name}=0.3 "
                              f"{'rise' if role == 'on' else 'fall'}=1 from={ns(start)} to={ns(window)} > /dev/null"]
                    names.append(name)
            late_off = offs[0]
            for name in offs[1:]:
                lines.append(f"let {tag}_late = ({late_off} + {name} + abs({late_off} - {name})) / 2")
                late_off = f"{tag}_late"
            early_on = ons[0]
            for name in ons[1:]:
                lines.append(f"let {tag}_early = ({early_on} + {name} - abs({early_on} - {name})) / 2")
                early_on = f"{tag}_early"
            lines.append(f"let dead_{switch_set}[{number}] = {early_on} - {late_off}")

    lines += ["", "* step settling, distance from the target at the end of each step"]
    for group, label in ((errors, "error"), (rails, "rail_error")):
        for switch_set in ("small", "fast"):
            name = f"{label}_{switch_set}"
            lines.append(f"let {name} = vector({len(group[switch_set])})")
            for number, (tag, output, target, end) in enumerate(group[switch_set]):
                lines.append(f"meas tran {label}_{tag} find v({output}) at={ns(end)} > /dev/null")
                if target == "0":
                    lines.append(f"let {label}_{tag}_target = 0")
                else:
                    lines.append(f"meas tran {label}_{tag}_target find {target} at={ns(end)} > /dev/null")
                lines += [f"let {name}[{number}] = abs({label}_{tag} - {label}_{tag}_target)",
                          f"let {label}_{tag}_mv = {name}[{number}] * 1e3"]

    lines += ["", "* boosted gate peaks"]
    for name in BOOSTED:
        lines += [f"meas tran gate_high_{name} max v(xpc.{name}.gate_n) > /dev/null",
                  f'echo "gate_high_{name} = $&gate_high_{name}"']
    lines += ["", "* figures",
              "let bbm_small_ps = vecmin(dead_small) * 1e12",
              "let bbm_fast_ps = vecmin(dead_fast) * 1e12",
              "let bbm_min_ps = (bbm_small_ps + bbm_fast_ps - abs(bbm_small_ps - bbm_fast_ps)) / 2",
              "let step_error_le_mv = vecmax(error_small) * 1e3",
              "let step_error_fast_mv = vecmax(error_fast) * 1e3",
              "let rail_error_le_mv = vecmax(rail_error_small) * 1e3",
              "let rail_error_fast_mv = vecmax(rail_error_fast) * 1e3"]
    for name in ("bbm_small_ps", "bbm_fast_ps", "bbm_min_ps", "step_error_le_mv", "step_error_fast_mv",
                 "rail_error_le_mv", "rail_error_fast_mv"):
        lines.append(f'echo "{name} = $&{name}"')
    for switch_set in ("small", "fast"):
        for tag, output, target, end in errors[switch_set] + rails[switch_set]:
            label = "error" if (tag, output, target, end) in errors[switch_set] else "rail_error"
            lines.append(f'echo "{label}_{tag}_mv = $&{label}_{tag}_mv"')
        for number, (tag, *_) in enumerate(dead[switch_set]):
            lines += [f"let dead_{tag}_ps = dead_{switch_set}[{number}] * 1e12",
                      f'echo "dead_{tag}_ps = $&dead_{tag}_ps"']
    lines += [".endc", ".end"]
    return lines


# ------------------------------------------------------------------------------
# Sequencer testbench tables
# ------------------------------------------------------------------------------

def svh_function(name, rows):
    lines = [f"  function automatic outputs_t {name}(input int cycle);",
             "    outputs_t row = '0;",
             f"    row.fast = 1'b{rows[0]['fast']};",
             "    case (cycle)"]
    for cycle, row in enumerate(rows):
        fields = [f"row.pcs = {row['pcs']};", f"row.pcc = {row['pcc']};"]
        fields += [f"row.{field} = 1'b{row[field]};" for field in frames.FIELDS[2:]]
        lines.append(f"      {cycle}: begin " + " ".join(fields) + " end")
    lines += ["      default: begin row.pcs = VSS; row.pcc = VSS; end", "    endcase",
              "    return row;", "  endfunction"]
    return lines


def svh():
    rule = "-" * 77
    lines = [f"// {rule}", "// frame_tables.svh   binding frame tables of the sequencer", f"// {rule}", "",
             "// Written by scripts/make_tanks_bench.py from islqcam/frames.py. Edit those,",
             "// not this file.", "",
             f"  localparam int FAST_CYCLES  = {len(frames.frame('fast'))};",
             f"  localparam int LOW_CYCLES   = {len(frames.frame('low'))};",
             f"  localparam int WRITE_CYCLES = {len(frames.frame('write'))};", ""]
    for name, kind in (("fast_row", "fast"), ("low_row", "low"), ("write_row", "write")):
        lines += svh_function(name, frames.frame(kind)) + [""]
    return lines[:-1]


# ------------------------------------------------------------------------------
# Expected outputs of the d_cosim bench
# ------------------------------------------------------------------------------

# seq_cosim.sp requests a write at edge 4, a fast search at 13, a low-energy
# search at 21 and a fast search at 53, which waits one turn cycle.
COSIM_START = 4
COSIM_OPERATIONS = ["write", "fast", "low", "fast"]
COSIM_CYCLES = 63
COSIM_BEGIN = "* frame tables, one entry a cycle"
COSIM_END = "* outputs sampled mid-cycle"


def idle_row(fast):
    return {"pcs": "VSS", "pcc": "VSS", "fast": fast, "wr_en": 0, "wl_en": 0, "pre_n": 0,
            "eval": 0, "sae": 0, "clr": fast, "sl_en": 0, "valid": 0}


def cosim_expected():
    """One expected output row a cycle of the d_cosim bench."""
    busy = frames.rows(COSIM_OPERATIONS)
    expected = [idle_row(1)] * COSIM_START + busy
    while len(expected) < COSIM_CYCLES:
        expected.append(idle_row(expected[-1]["fast"]))
    return expected[:COSIM_CYCLES]


def cosim_lines():
    lines = [COSIM_BEGIN + " (cycle k runs from edge k to edge k + 1), written by",
             "* scripts/make_tanks_bench.py from islqcam/frames.py"]
    expected = cosim_expected()
    for output in OUTPUTS:
        for index in range(len(frames.LEVELS)):
            values = [int(level(row, output) == index) for row in expected]
            lines.append(f"compose x_{output}_s{index} values " + " ".join(map(str, values)))
    for field in frames.FIELDS[2:]:
        lines.append(f"compose x_{field} values " + " ".join(str(row[field]) for row in expected))
    return lines + [""]


def cosim_deck():
    text = (ROOT / "benches/seq_cosim.sp").read_text().splitlines()
    begin = next(k for k, line in enumerate(text) if line.startswith(COSIM_BEGIN))
    end = next(k for k, line in enumerate(text) if line.startswith(COSIM_END))
    return text[:begin] + cosim_lines() + text[end:]


def main():
    outputs = {"benches/tanks.sp": tanks_deck(), "benches/switches.sp": switches_deck(),
               "rtl/frame_tables.svh": svh(), "benches/seq_cosim.sp": cosim_deck()}
    for path, lines in outputs.items():
        (ROOT / path).write_text("\n".join(lines) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
