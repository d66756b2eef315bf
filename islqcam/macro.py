# ------------------------------------------------------------------------------
# macro.py   whole-macro benches on transistors
# ------------------------------------------------------------------------------

import argparse
from concurrent.futures import ThreadPoolExecutor
import fcntl
import hashlib
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from islqcam import energy, frames, gates, loads, model, ports
from islqcam.energy import MeasurementError
from islqcam.pattern import BITS, WORDS, bit, read_pattern
from islqcam.schedule import (SAE_CYCLE, bench_schedule, cycle_time, edge_time,
                              prerun_schedule, registers_schedule)
from islqcam.stimulus import source_lines

ROOT = Path.cwd()
PATTERN = ROOT / "tests/cases/search_pattern.txt"
SEQUENCER = ROOT / "benches/sequencer.inc"
SYNTHESISED = ROOT / "build/seq/seq_synth.v"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VREF_BELOW = 0.25                    # VREF source, volts below vdd
VREF_OHMS = 1000
TANK_GUESS = loads.TANK_FRACTIONS["prerun"]
PRERUN_FRAMES = {"low": 8, "fast": 16}
POWER_UP_SEED = 1

# column loads of the pre-run, 16 rows and the periphery run
LOAD_SL = loads.femto(loads.column_load("sl"))
LOAD_PCC = loads.femto(loads.column_load("pcc"))
LOAD_PCCB = loads.femto(loads.column_load("pccb"))
TSTEP = 25e-12
TMAX = 250e-12

# The whole core costs about 0.045 s a Newton iteration, so these runs trade
# the sign-off default (gear, reltol 1e-4) for trap at reltol 1e-3. ngspice
# also cuts trtol to 1 whenever XSPICE devices are present, which tripled the
# time points, so xtrtol sets it back. On the tank pre-run the two settings
# moved T2 by 1.9 mV after 40 fast frames.
#
# At slow_cold the operating point of the whole core failed in gmin and source
# stepping, with nodes held only by off devices at -40 C. rshunt puts 1 Tohm
# from every node to ground. It raised the standby figure at fast_hot by 5.5 nA
# (7.1231 to 7.1286 uA), which is 0.2 fJ over a 40 ns search.
SOLVER_OPTIONS = ".options klu reltol=1e-3 method=trap rshunt=1e12"

# The transient starts from the .ic values (uic) instead of an operating
# point. With one node of each latch held by .ic and its partner only a
# nodeset, the operating point of the whole core went into gmin stepping and
# took 485 s of 880 s for the first 30 ns at typ. Every latch now has both
# nodes given, and nodes without an .ic start at 0 V with the supplies up and
# settle in the reset cycles before the first operation. On the two-word
# core at typ the macro bench gave the same figures with and without the
# operating point (energy 3.2074 against 3.2067 pJ, margin 889.87 against
# 889.96 mV, search time 4.5419 against 4.5402 ns, the same wrong word) in
# 1,286 against 1,345 s of CPU. The leakage bench measures a DC current, so
# it keeps the operating point, in which nodes held only by leakage settle.
START = "uic"
TRTOL = 15

# Cycles of each frame, counted from cycle 0, that make up its phases
PHASES = {kind: frames.phases(kind) for kind in ("fast", "low")}
EVALUATION_START = {kind: frames.pcc_rise_cycle(kind) for kind in ("fast", "low")}

SEQUENCER_PINS = " ".join(ports.SEQUENCER_INPUTS + ports.SEQUENCER_OUTPUTS + ["vddseq", "0"])

# Energy split by block. The core's column and word-line supplies and the
# sequencer's buffers each have their own bench source at VDD, and the bench's
# own output loads run from vload, so they are not counted.
BLOCK_SOURCES = {"array": "vdd", "sense_amplifiers": "vddsa", "columns": "vddcol",
                 "wordlines": "vddwl",
                 "sequencer_buffers": "vddseq", "power_clock": "vddpc",
                 "power_clock_gates": "vddg"}
POWER_CLOCK_SOURCES = ("vddpc", "vddg")

@dataclass(frozen=True)
class Bench:
    prerun: str = None      # mode of the tank pre-run, None for no pre-run
    preload: bool = False   # words set by initial condition instead of writes
    clock: bool = True
    parts: tuple = ()       # benches run side by side that make up this one
    corners: tuple = ()     # corners of a sign-off run, empty for every corner
    idle_start: bool = False  # matchlines and word grounds start at their idle levels


# The macro bench runs as two transients side by side: the 16 writes with the
# 8 fast searches (the fast bench's deck), and the 2 warm-up and 8 low-energy
# searches on the written words held by .ic, from tanks pre-run in low-energy
# mode (the lowe bench's deck). As one transient of 534 cycles it took about
# 105 minutes of CPU at typ on this machine, past its 75-minute limit; the
# halves take about half each, on two cores, and are the decks of the fast and
# lowe benches at typ, so each is simulated once in a sign-off run (see the
# runs shared between benches). The mode change between them is exercised by
# seq_reset in logic, not here.
# A fast or lowe run takes about 50 to 60 minutes of CPU a corner on the CI
# machine with eight runs on its eight cores, so the ten of them cannot finish
# within the CI's 120 minutes beside everything else, and lowe came close to
# its 60 minutes with nine runs at a time. A sign-off run leaves out fast_hot,
# where both modes have had the most margin in every run so far, and lowe at
# sf_cold, which had fewer wrong words than slow_cold and fs_hot before the
# PCC switches were widened. The bench stops there with an error, and
# `make every-corner` runs it.
SIGNOFF_CORNERS = {"fast": ("typ", "slow_cold", "sf_cold", "fs_hot"),
                   "lowe": ("typ", "slow_cold", "fs_hot")}
LIMITS = ROOT / "signoff/islqcam.limits.toml"


def left_out(bench):
    """Corners of the specification that a sign-off run leaves out of a bench."""
    if bench not in SIGNOFF_CORNERS:
        raise BenchError(f"{bench} leaves no corner out of a sign-off run")
    with LIMITS.open("rb") as file:
        corners = [corner["name"] for corner in tomllib.load(file)["corner"]]
    unknown = set(SIGNOFF_CORNERS[bench]) - set(corners)
    if unknown:
        raise BenchError(f"{sorted(unknown)} are no corners of {LIMITS.name}")
    return [name for name in corners if name not in SIGNOFF_CORNERS[bench]]

# the macro bench's half whose operations each register deck repeats
REGISTER_HALVES = {"fast": "fast", "low": "lowe"}

BENCHES = {
    "macro": Bench(parts=("fast", "lowe")),
    "fast": Bench(prerun="fast", corners=SIGNOFF_CORNERS["fast"]),
    "lowe": Bench(prerun="low", preload=True, corners=SIGNOFF_CORNERS["lowe"],
                  idle_start=True),
    "fast150": Bench(prerun="fast", preload=True),
    "leakage": Bench(preload=True, clock=False),
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vddpc: float


def corner_from_environment():
    try:
        name = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddpc = float(os.environ["SIGNOFF_VDDPC"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return Corner(name, folder, header, netlist, vdd, vddpc)


def mim_units(text, subckt, node):
    """Instance names of the cap_cmim units from node to VSS inside a subcircuit."""
    body = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise BenchError(f"{subckt} is not in the netlist")
    units = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if (len(fields) >= 4 and fields[0][0] in "xX" and fields[3].lower() == "cap_cmim"
                and fields[1].lower() == node and fields[2].lower() == "vss"):
            units.append(fields[0].lower())
    if not units:
        raise BenchError(f"{subckt} has no cap_cmim from {node} to VSS")
    return units


def tank_capacitors(netlist):
    """Instance names of the cap_cmim units on T1, T2 and T3 inside pc_driver."""
    text = Path(netlist).read_text()
    return {tank: mim_units(text, "pc_driver", tank) for tank in ("t1", "t2", "t3")}


def mim_start(node, prefix, units, volts):
    """.ic of a node held by cap_cmim units. The kit's cap_cmim puts 55 mohm in
    series with its capacitor, so under uic the inner plate, left at 0 V,
    would discharge the node in the first step; it is given the same voltage."""
    plates = " ".join(f"v({prefix}{unit}.1)={volts:.4f}" for unit in units)
    return f".ic v({node})={volts:.4f} {plates}"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def core_netlist(words, folder):
    if words == WORDS:
        return ROOT / "cells/islqcam_core.sp"
    target = folder / f"islqcam_core_{words}.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_core.py"), str(target),
                    "--words", str(words)], check=True)
    return target


def sequencer_include(folder):
    """The bench-side sequencer, with its cells left to the signoff netlist."""
    if not SEQUENCER.exists():
        raise BenchError(f"{SEQUENCER} is missing")
    lines = [line for line in SEQUENCER.read_text().replace("$ROOT", str(ROOT)).splitlines()
             if not re.match(r"\s*\.include\s+cells/", line, re.I)]
    target = folder / "sequencer.inc"
    target.write_text("\n".join(lines) + "\n")
    return target


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(corner, includes, folder):
    """Kit standard cells used above the listed blocks, which the netlist lacks."""
    used = set()
    for path in includes:
        used |= {name.lower() for name in re.findall(r"\b(sg13g2_\w+)\s*$",
                                                      Path(path).read_text(), re.M)}
    used.add("sg13g2_inv_1")
    missing = used - defined_subcircuits(corner.netlist.read_text())
    library = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(missing):
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library, re.M | re.S | re.I)
        if found is None:
            raise BenchError(f"kit cell {name} is not in {KIT_CELLS}")
        blocks.append(found.group(0))
    target = folder / "kit_cells.spice"
    target.write_text("\n".join(blocks) + "\n")
    return target


def header_lines(title, corner, includes, folder):
    includes = list(includes)
    includes.append(kit_cells(corner, includes, folder))
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [SOLVER_OPTIONS, "", "* supplies"]
    # every source is named as its net, so that i(net) is its current
    lines += [f"{net.upper()} {net} 0 {{{'vddpc' if net in POWER_CLOCK_SOURCES else 'vdd'}}}"
              for net in BLOCK_SOURCES.values()]
    return lines


def row_source(netlist_text):
    """Include for the row where the netlist lacks it, and the text that defines the row."""
    if "qat_row" in defined_subcircuits(netlist_text):
        return [], netlist_text
    row = ROOT / "cells/qat_row.sp"
    return [row], row.read_text()


def core_instance(words):
    nets = {"VSS": "0"}
    return ports.wrap([nets.get(port, port.lower()) for port in ports.core_ports(words)]
                      + ["islqcam_core"], first="Xcore ", indent="+ ")


def power_up_words(words, seed=POWER_UP_SEED):
    """Fixed pseudo-random ternary content for a bench that writes its words."""
    draw = random.Random(seed)
    return ["".join(draw.choice("01X") for _ in range(BITS)) for _ in range(words)]


def cell_separator(netlist_text):
    """'_' where the row is an extracted flat netlist, '.' where it is the schematic."""
    body = re.search(r"^\.subckt\s+qat_row\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if body is None:
        raise BenchError("qat_row is not in the netlist")
    if re.search(r"\bxcell0_q\b", body.group(1), re.I):
        return "_"
    if re.search(r"\bqat_cell\b", body.group(1), re.I):
        return "."
    raise BenchError("qat_row holds neither qat_cell instances nor extracted cell nodes")


def latch_lines(contents, words, vdd, separator=".", prefix="xcore."):
    """Initial state of every cell latch and every sense-amplifier output latch.

    A symmetric latch left to the operating point sits at its metastable point,
    and 512 of them resolving together stopped the transient with a time step
    too small, so every latch starts from a defined state. The transient
    starts from these values (uic, see START), so both nodes of every latch
    are given.
    """
    lines = []
    for word in range(words):
        lines.append(f".ic v(match{word})=0 v({prefix}xrow{word}.matchb)={vdd:g}")
        stored = contents[word]
        for column in range(BITS):
            value = bit(stored, column)
            data = vdd if value == "1" else 0.0
            care = 0.0 if value == "X" else vdd
            node = f"{prefix}xrow{word}.xcell{column}{separator}"
            lines.append(f".ic v({node}q)={data:g} v({node}c)={care:g}"
                         f" v({node}qb)={vdd - data:g} v({node}cb)={vdd - care:g}")
    return lines


def prerun_deck(kind, corner, folder, guess, capacitors):
    """pc_driver under a column-like load, driven by the sequencer in one mode."""
    operations = prerun_schedule(kind, PRERUN_FRAMES[kind])
    sources, stop = source_lines(operations, read_pattern(PATTERN), cycle_time(kind))
    lines = header_lines(f"islqcam tank pre-run, {kind} frames", corner,
                         [sequencer_include(folder)], folder)
    lines += [""] + sources + ["", "* sequencer and power clock", f"Xseq {SEQUENCER_PINS} sequencer",
              "Xpower pcs_s0 pcs_s1 pcs_s2 pcs_s3 pcs_s4 pcc_s0 pcc_s1 pcc_s2 pcc_s3 pcc_s4",
              "+ fast wr_en pcs pcc pcw t1 t2 t3 vddpc vddg 0 pc_driver", "", "* column load"]
    for column in range(BITS):
        key, keyb = ("key_one", "key_zero") if column % 2 else ("key_zero", "key_one")
        lines += [f"Xsearch{column} pcs {key} {keyb} sl{column} slb{column} 0 ecrl_buf",
                  f"Xcompare{column} pcc {key} {keyb} pcc{column} pccb{column} 0 pcc_gate",
                  f"CSL{column} sl{column} 0 {LOAD_SL}",
                  f"CSLB{column} slb{column} 0 {LOAD_SL}",
                  f"CPCC{column} pcc{column} 0 {LOAD_PCC}",
                  f"CPCCB{column} pccb{column} 0 {LOAD_PCCB}"]
    lines += ["VKEY key_src 0 {vdd}", "RKEY key_src key_one 500",
              "VKEYB keyb_src 0 0", "RKEYB keyb_src key_zero 500", "",
              *[mim_start(f"t{k + 1}", "xpower.", units, guess[k])
                for k, units in enumerate(capacitors.values())],
              "", ".control", "set num_threads=1", f"set xtrtol={TRTOL}", "save v(t1) v(t2) v(t3)",
              f"tran {TSTEP:.3g} {stop:.4g} 0 {TMAX:.3g} {START}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata prerun.txt v(t1) v(t2) v(t3)", ".endc", ".end"]
    return lines, stop


def main_deck(name, bench, corner, folder, pattern, words, tanks, capacitors, idle=None):
    period = cycle_time(name)
    operations = bench_schedule(name, pattern)
    sources, stop = source_lines(operations, pattern, period, clock=bench.clock)
    netlist_text = corner.netlist.read_text()
    row, row_text = row_source(netlist_text)
    lines = header_lines(f"islqcam {name} bench", corner,
                         row + [core_netlist(words, folder), sequencer_include(folder)], folder)
    lines += [f"VREF vref_src 0 {{vdd-{VREF_BELOW}}}", f"RVREF vref_src vref {VREF_OHMS}", ""]
    lines += sources + ["", "* sequencer and core", f"Xseq {SEQUENCER_PINS} sequencer"]
    lines += core_instance(words)
    lines += ["", "* output loads"]
    lines += ["VLOAD vload 0 {vdd}"]
    lines += [f"XLOAD{w} match_load{w} match{w} vload 0 sg13g2_inv_1" for w in range(words)]
    lines += ["XLOADVALID valid_load valid vload 0 sg13g2_inv_1", "", "* initial state"]
    lines += [mim_start(f"t{k + 1}", "xcore.xpower.", units, tanks[k])
              for k, units in enumerate(capacitors.values())]
    lines.append(mim_start("xcore.vrefi", "xcore.xreference.",
                           mim_units(netlist_text, "vref_filter", "vrefi"), corner.vdd - VREF_BELOW))
    contents = pattern.words if bench.preload else power_up_words(WORDS)
    lines += latch_lines(contents, words, corner.vdd, cell_separator(row_text))
    if idle is not None:
        lines += [f".ic v(xcore.{node})={volts:.4f}" for node, volts in idle.items()]
    vectors = ([f"i({net})" for net in BLOCK_SOURCES.values()]
               + ["v(clk)", "v(sae)", "v(valid)", "v(t1)", "v(t2)", "v(t3)"]
               + [f"v(match{w})" for w in range(words)]
               + [f"v(xcore.xrow{w}.ml)" for w in range(words)]
               + [f"v(xcore.xrow{w}.vgw)" for w in range(words)])
    lines += ["", ".control", "set num_threads=1", f"set xtrtol={TRTOL}",
              "save " + " ".join(vectors),
              f"tran {TSTEP:.3g} {stop:.4g} 0 {TMAX:.3g} {START if bench.clock else ''}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(vectors)]
    for tank, names in capacitors.items():
        total = " + ".join(f"@c.xcore.xpower.{instance}.c1[capacitance]" for instance in names)
        lines += [f"let tank_{tank} = {total}", f'echo "tank_capacitance_{tank} $&tank_{tank}"']
    lines += [".endc", ".end"]
    return lines, operations, vectors, stop


def registers_deck(kind, corner, folder, pattern):
    """The sequencer's synthesised netlist alone, on the operations of one half."""
    if not SYNTHESISED.exists():
        raise BenchError(f"{SYNTHESISED} is missing; make builds it from rtl/seq.sv")
    name = REGISTER_HALVES[kind]
    netlist = folder / "seq_registers.sp"
    netlist.write_text(gates.subcircuit(SYNTHESISED.read_text(), KIT_CELLS.read_text(),
                                        "seq_registers"))
    period = cycle_time(name)
    operations = registers_schedule(kind)
    sources, stop = source_lines(operations, pattern, period, pulse_clock=True)
    inputs = [f"{pin}_pin" for pin in ports.SEQUENCER_INPUTS]
    outputs = [f"{pin}_q" for pin in ports.SEQUENCER_OUTPUTS]
    lines = header_lines(f"islqcam sequencer registers, {name} operations", corner,
                         [netlist], folder)
    lines += ["VDDREG vddreg 0 {vdd}", "VLOAD vload 0 {vdd}", ""] + sources
    # The pin buffers and output buffers are counted in the core decks, so they
    # run from vload here and only load the registers as they do there.
    lines += ["", "* pin buffers, registers and output buffers"]
    lines += [f"X{pin.upper()}BUF {pin}_pin {pin} vload 0 sg13g2_buf_1"
              for pin in ports.SEQUENCER_INPUTS]
    lines += ports.wrap(inputs + outputs + ["vddreg", "0", "seq_registers"],
                        first="Xregisters ", indent="+ ")
    lines += ports.wrap(outputs + [f"{pin}_out" for pin in ports.SEQUENCER_OUTPUTS]
                        + ["vload", "0", "seq_io"], first="Xio ", indent="+ ")
    vectors = ["i(vddreg)", "v(clk)", "v(sae_q)"]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(vectors),
              f"tran {TSTEP:.3g} {stop:.4g} 0 {TMAX:.3g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata registers_{kind}.txt " + " ".join(vectors), ".endc", ".end"]
    return lines, operations, vectors, stop


def register_energy(data, operations, kind, period, vdd):
    """Energy of the sequencer's registers and gates a measured search of one mode."""
    measured = [op for op in operations if op.kind == kind and op.measured]
    if not measured:
        raise MeasurementError(f"no measured {kind} searches")
    # The netlist has no clock tree, so SAE can come late in its cycle, and
    # it counts if it is high anywhere in that cycle.
    time, sae = data["time"], data["v(sae_q)"]
    for op in measured:
        rise = edge_time(op.edge + SAE_CYCLE[kind], period)
        cycle = sae[(time >= rise) & (time <= rise + period)]
        if rise + period > time[-1] or cycle.size == 0 or cycle.max() < vdd / 2:
            raise MeasurementError(f"the synthesised sequencer gave no SAE in the {kind} "
                                   f"search at edge {op.edge}")
    start = edge_time(measured[0].edge, period)
    stop = edge_time(measured[-1].edge + measured[-1].cycles, period)
    time = data["time"]
    joules = energy.supply_energy(time, np.full_like(time, vdd), data["i(vddreg)"], start, stop)
    return joules / len(measured)


def simulate_registers(kind, corner, folder, pattern):
    deck, operations, vectors, stop = registers_deck(kind, corner, folder, pattern)
    run_ngspice(deck, folder, f"registers_{kind}")
    data = energy.read_table(folder / f"registers_{kind}.txt", vectors)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"registers_{kind} stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    return register_energy(data, operations, kind, cycle_time(REGISTER_HALVES[kind]),
                           corner.vdd)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A singular matrix during the operating point's gmin stepping is only a
# warning (a boosted switch gate floats at DC), so it is not matched here. A
# run that stops early is caught by its data ending before the stop time.
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
                     r"|no such vector", re.I | re.M)


def run_ngspice(deck, folder, stem, shared=None):
    path = folder / f"{stem}.sp"
    path.write_text("\n".join(deck) + "\n")
    if shared is None:
        return ngspice(path, folder, stem)
    return shared_run(path, deck, folder, stem, shared)


def ngspice(path, folder, stem):
    log = folder / f"{stem}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    found = FAILURE.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {path.name} ({reason}), see {log}")
    return text


# ------------------------------------------------------------------------------
# Runs shared between benches
# ------------------------------------------------------------------------------

# The macro bench at typ is made of the fast and lowe decks of typ, line for
# line. Whichever bench reaches such a deck first simulates it while the other
# waits on its lock and then copies the result, so each deck runs once in a
# sign-off run. The key is the deck with the text of every included file in
# place of its path, comments left out. The store lies in the sign-off run's
# folder, which signoff empties at the start of every run.
INCLUDE = re.compile(r'^\s*\.include\s+"?([^\s"]+)', re.I)
VVP = re.compile(r'"([^"\s]+\.vvp)"')


def included_text(path, seen=()):
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.exists():
        raise BenchError(f"included file {path} does not exist")
    parts = []
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        found = INCLUDE.match(line)
        if found:
            target = Path(found.group(1))
            if not target.is_absolute():
                target = path.parent / target
            parts.append(included_text(target, seen + (path,)))
            continue
        parts.append(line)
        for program in VVP.findall(line):
            parts.append(hashlib.sha256(Path(program).read_bytes()).hexdigest())
    return "\n".join(parts)


def deck_key(deck):
    digest = hashlib.sha256()
    for line in deck:
        found = INCLUDE.match(line)
        digest.update((included_text(Path(found.group(1))) if found else line).encode())
        digest.update(b"\n")
    return digest.hexdigest()[:24]


def shared_run(path, deck, folder, stem, shared):
    shared.mkdir(parents=True, exist_ok=True)
    store = shared / f"{stem}_{deck_key(deck)}"
    outputs = [f"{stem}.txt", f"{stem}.log"]
    with open(f"{store}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        source = store / "simulated_in"
        if source.exists():
            for name in outputs:
                shutil.copy(store / name, folder / name)
            print(f"{stem}: result of the same deck simulated in {source.read_text()}",
                  file=sys.stderr)
            return (folder / f"{stem}.log").read_text()
        text = ngspice(path, folder, stem)
        store.mkdir()
        for name in outputs:
            shutil.copy(folder / name, store / name)
        source.write_text(str(folder))
        return text


def prerun(kind, corner, folder, capacitors, shared):
    guess = [fraction * corner.vddpc for fraction in TANK_GUESS]
    if kind is None:
        return guess
    deck, stop = prerun_deck(kind, corner, folder, guess, capacitors)
    run_ngspice(deck, folder, "prerun", shared)
    data = energy.read_table(folder / "prerun.txt", ["v(t1)", "v(t2)", "v(t3)"])
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"pre-run stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    return [float(data[f"v(t{k})"][-1]) for k in (1, 2, 3)]


# Between operations PRE_N holds every matchline at VDD, EVAL is low and VGW
# floats, and leakage through the N7 and N8 stacks lifts it until the footer's
# own leakage balances it. The rows alone are solved for that operating point,
# with every column line at VSS, where the column buffers hold it while their
# power clocks stand at VSS. At typ the rows alone gave VGW of 0.318 to
# 0.486 V, within 1 mV of the whole idle core with the sequencer in reset, in
# about 35 s of CPU against 480 s. The deck has no rshunt, which bleeds VGW:
# with its 1 Tohm the level at slow_cold fell from 0.69 V to 0.32 V.
IDLE_STOP = 1e-9
IDLE_OPTIONS = ".options klu reltol=1e-3 method=trap"


def idle_deck(corner, folder, pattern, words):
    """The stored rows alone at their idle operating point."""
    netlist_text = corner.netlist.read_text()
    row, row_text = row_source(netlist_text)
    lines = ["islqcam idle rows", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in row]
    lines += [IDLE_OPTIONS, "", "* supplies and idle controls", "VDD vdd 0 {vdd}",
              "VDDSA vddsa 0 {vdd}", f"VREFI vrefi 0 {{vdd-{VREF_BELOW}}}", "", "* rows"]
    controls = {"WL": "0", "PRE_N": "0", "EVAL": "0", "SAE": "0", "CLR": "0", "VREFI": "vrefi",
                "VDD": "vdd", "VDDSA": "vddsa", "VSS": "0"}
    for word in range(words):
        nets = [(controls | {"MATCH": f"match{word}"})[port] for port in ports.ROW_CONTROLS]
        lines += ports.wrap(nets + ["0"] * len(ports.row_columns()) + ["qat_row"],
                            first=f"Xrow{word} ", indent="+ ")
    separator = cell_separator(row_text)
    lines += ["", "* stored words"]
    lines += latch_lines(pattern.words, words, corner.vdd, separator, prefix="")
    vectors = [f"v({node})" for node in idle_nodes(words, separator)]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(vectors),
              f"tran {IDLE_STOP / 10:.3g} {IDLE_STOP:.3g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata idle.txt " + " ".join(vectors),
              ".endc", ".end"]
    return lines, vectors


def idle_nodes(words, separator):
    """Matchline, word ground and every cell's N7-N8 node of each row.

    All three are given, because a matchline that starts at VSS and a cell
    node left at VSS would move VGW by coupling and charge sharing in the
    first time step.
    """
    nodes = []
    for word in range(words):
        nodes += [f"xrow{word}.ml", f"xrow{word}.vgw"]
        nodes += [f"xrow{word}.xcell{column}{separator}md" for column in range(BITS)]
    return nodes


def idle_levels(corner, folder, pattern, words, shared):
    """Levels of the idle nodes at the idle operating point, by node below the core."""
    deck, vectors = idle_deck(corner, folder, pattern, words)
    run_ngspice(deck, folder, "idle", shared)
    data = energy.read_table(folder / "idle.txt", vectors)
    if data["time"][-1] < IDLE_STOP * 0.999:
        raise BenchError(f"idle run stopped at {data['time'][-1]:.3e} s of {IDLE_STOP:.3e} s")
    return {vector[2:-1]: float(data[vector][0]) for vector in vectors}


def tank_values(log):
    values = {}
    for tank in ("t1", "t2", "t3"):
        found = re.search(rf"^tank_capacitance_{tank}\s+(\S+)", log, re.M)
        if found is None:
            raise BenchError(f"tank capacitance of {tank} was not printed")
        values[tank] = float(found.group(1))
        if not values[tank] > 0:
            raise BenchError(f"tank capacitance of {tank} is {values[tank]}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def search_figures(data, operations, pattern, words, period, vdd):
    """Errors, sense margin, and the search time of the fast searches."""
    half = vdd / 2
    errors, matches, singles, delays = 0, [], [], []
    for operation in operations:
        if operation.kind == "write" or not operation.checked:
            continue
        start = edge_time(operation.edge, period)
        end = edge_time(operation.edge + operation.cycles, period)
        expected = pattern.expected(operation.index)[:words]
        latched = [energy.sample(data["time"], data[f"v(match{w})"], end - 0.1 * period)
                   for w in range(words)]
        errors += energy.match_errors(expected, latched, half)

        launch = edge_time(operation.edge + SAE_CYCLE[operation.kind], period)
        sampling = energy.crossing(data["time"], data["v(sae)"], half,
                                   launch, launch + period, 1)
        if sampling is None:
            raise MeasurementError(f"SAE did not rise in the search at edge {operation.edge}")
        for w in range(words):
            kind = pattern.kind(w, operation.index)
            level = energy.sample(data["time"], data[f"v(xcore.xrow{w}.ml)"], sampling)
            if kind == "match":
                matches.append(level)
            elif kind == "single":
                singles.append(level)

        if operation.kind != "fast":
            continue
        clock = energy.crossing(data["time"], data["v(clk)"], half,
                                start - 0.25 * period, start + 0.25 * period, 1)
        if clock is None:
            raise MeasurementError(f"CLK did not rise at edge {operation.edge}")
        for w in range(words):
            settled = energy.crossing(data["time"], data[f"v(match{w})"], half, clock, end, 0)
            if settled is not None:
                delays.append(settled - clock)
    return errors, matches, singles, delays


def block_energy(data, start, stop, vdd, vddpc):
    """Energy drawn from each block's bench source."""
    missing = [net for net in BLOCK_SOURCES.values() if f"i({net})" not in data]
    if missing:
        raise MeasurementError(f"no current of the sources {missing}")
    time = data["time"]
    return {block: energy.supply_energy(
                time, np.full_like(time, vddpc if net in POWER_CLOCK_SOURCES else vdd),
                data[f"i({net})"], start, stop)
            for block, net in BLOCK_SOURCES.items()}


def pin_energy(blocks):
    """Block energies summed by macro pin, VDD and VDDPC."""
    vddpc_pin = [block for block, net in BLOCK_SOURCES.items() if net in POWER_CLOCK_SOURCES]
    return {"vdd": sum(joules for block, joules in blocks.items() if block not in vddpc_pin),
            "vddpc": sum(blocks[block] for block in vddpc_pin)}


def window_energy(data, start, stop, vdd, vddpc):
    return pin_energy(block_energy(data, start, stop, vdd, vddpc))


def tank_change(data, capacitance, start, stop):
    names = ("t1", "t2", "t3")
    before = [energy.sample(data["time"], data[f"v({t})"], start) for t in names]
    after = [energy.sample(data["time"], data[f"v({t})"], stop) for t in names]
    return energy.tank_energy_change([capacitance[t] for t in names], before, after), before, after


def mode_energy(data, operations, kind, period, corner, capacitance):
    """Supply energies of the measured searches of one mode, by supply and phase."""
    measured = [op for op in operations if op.kind == kind and op.measured]
    if not measured:
        raise MeasurementError(f"no measured {kind} searches")
    start = edge_time(measured[0].edge, period)
    stop = edge_time(measured[-1].edge + measured[-1].cycles, period)
    if any(b.edge != a.edge + a.cycles for a, b in zip(measured, measured[1:])):
        raise MeasurementError(f"measured {kind} searches are not back to back")
    blocks = block_energy(data, start, stop, corner.vdd, corner.vddpc)
    total = pin_energy(blocks)
    tanks, before, after = tank_change(data, capacitance, start, stop)
    phases = {}
    for phase, (first, last) in PHASES[kind].items():
        sums = {"vdd": 0.0, "vddpc": 0.0}
        for op in measured:
            part = window_energy(data, edge_time(op.edge + first, period),
                                 edge_time(op.edge + last, period), corner.vdd, corner.vddpc)
            for supply in sums:
                sums[supply] += part[supply]
        phases[phase] = sums
    return {"searches": len(measured), "seconds": stop - start, "supply": total,
            "blocks": blocks,
            "tanks": tanks, "before": before, "after": after, "phases": phases}


def report(name, value):
    print(f"{name} = {value:.6g}")


def energy_report(kind, split):
    count = split["searches"]
    for supply, joules in split["supply"].items():
        report(f"energy_{kind}_{supply}_pj", joules / count * 1e12)
    report(f"energy_{kind}_tanks_pj", split["tanks"] / count * 1e12)
    for block, joules in split["blocks"].items():
        report(f"energy_{kind}_{block}_pj", joules / count * 1e12)
    for phase, sums in split["phases"].items():
        for supply, joules in sums.items():
            report(f"energy_{kind}_{phase}_{supply}_pj", joules / count * 1e12)
    for k, (before, after) in enumerate(zip(split["before"], split["after"]), start=1):
        report(f"tank_{kind}_t{k}_before_v", before)
        report(f"tank_{kind}_t{k}_after_v", after)


def per_search(split, supplies=("vdd", "vddpc")):
    """Energy of one search of a mode split, from the given supplies, less what the tanks kept."""
    return (sum(split["supply"][s] for s in supplies) - split["tanks"]) / split["searches"]


def checked_low_searches(operations):
    searches = [op for op in operations if op.kind == "low" and op.checked]
    if not searches:
        raise MeasurementError("no checked low-energy search")
    return searches


def ground_levels(data, operations, words, period):
    """Highest VGW at the first search's cycle-0 edge and where PCC leaves VSS in any search."""
    searches = checked_low_searches(operations)
    rising = EVALUATION_START["low"]
    missing = [w for w in range(words) if f"v(xcore.xrow{w}.vgw)" not in data]
    if missing:
        raise MeasurementError(f"no VGW of words {missing}")

    def highest(edge):
        instant = edge_time(edge, period)
        return max(energy.sample(data["time"], data[f"v(xcore.xrow{w}.vgw)"], instant)
                   for w in range(words))

    first = highest(searches[0].edge)
    evaluation = max(highest(op.edge + rising) for op in searches)
    return first, evaluation


# The transient starts with uic, and a floating node on PSP devices drifts
# from its .ic in the first femtoseconds (a 40 fF node on the bucket device
# alone went from 0.486 V to 0.608 V), so VGW reaches the first search above
# its idle level. The search then tests a fuller bucket than an idle row has,
# and a word that started below its idle level would not test the idle case.
IDLE_TOLERANCE = 1e-3


def idle_start_check(data, operations, idle, words, period):
    """Fail unless every VGW stands at or above its idle level when the first search starts."""
    instant = edge_time(checked_low_searches(operations)[0].edge, period)
    for word in range(words):
        node = f"xrow{word}.vgw"
        if node not in idle or f"v(xcore.{node})" not in data:
            raise MeasurementError(f"no idle level or no VGW of word {word}")
        volts = energy.sample(data["time"], data[f"v(xcore.{node})"], instant)
        if volts < idle[node] - IDLE_TOLERANCE:
            raise MeasurementError(f"VGW of word {word} starts the first search at {volts:.3f} V, "
                                   f"below its idle level of {idle[node]:.3f} V")


def ground_report(data, operations, words, period):
    first, evaluation = ground_levels(data, operations, words, period)
    report("vgw_first_search_v", first)
    report("vgw_evaluation_start_v", evaluation)


def figures(name, data, operations, pattern, words, corner, capacitance):
    period = cycle_time(name)
    if name == "leakage":
        stop = data["time"][-1]
        joules = window_energy(data, stop / 2, stop, corner.vdd, corner.vddpc)
        amperes = joules["vdd"] / corner.vdd + joules["vddpc"] / corner.vddpc
        report("standby_ua", amperes / (stop / 2) * 1e6)
        return

    errors, matches, singles, delays = search_figures(data, operations, pattern, words,
                                                      period, corner.vdd)
    report("errors", errors)
    if matches and singles:
        report("sense_margin_mv", energy.sense_margin(matches, singles) * 1e3)
        report("full_match_min_v", min(matches))
        report("single_mismatch_max_v", max(singles))
    elif name in ("fast", "lowe"):
        raise MeasurementError("the pattern gave no full match or no single mismatch")
    if name == "fast" and not delays:
        raise MeasurementError("no MATCH output changed in the fast searches")
    if delays:
        report("search_time_ns", max(delays) * 1e9)

    # The low-energy bench prints its energy too, as a figure that no row binds.
    if name == "lowe":
        ground_report(data, operations, words, period)
        low = mode_energy(data, operations, "low", period, corner, capacitance)
        energy_report("le", low)
        report("energy_le_pj", per_search(low) * 1e12)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def simulate(name, corner, folder, pattern, words, capacitors):
    """Pre-run and main transient of one bench in folder."""
    bench = BENCHES[name]
    shared = corner.folder.parents[2] / "shared_runs"
    tanks = prerun(bench.prerun, corner, folder, capacitors, shared)
    idle = idle_levels(corner, folder, pattern, words, shared) if bench.idle_start else None
    deck, operations, vectors, stop = main_deck(name, bench, corner, folder, pattern, words,
                                                tanks, capacitors, idle)
    log = run_ngspice(deck, folder, name, shared)
    capacitance = tank_values(log)
    data = energy.read_table(folder / f"{name}.txt", vectors)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    if idle is not None:
        idle_start_check(data, operations, idle, words, cycle_time(name))
    return tanks, data, operations, capacitance


def macro_figures(results, registers, pattern, words, corner):
    """Figures of the macro bench from its fast and low-energy halves and the registers."""
    errors, levels, delays = 0, {}, []
    for name, (_, data, operations, _) in results.items():
        found = search_figures(data, operations, pattern, words, cycle_time(name), corner.vdd)
        errors += found[0]
        if found[1] and found[2]:
            levels[name] = (found[1], found[2])
        delays += found[3]
    report("errors", errors)
    if levels:
        report("sense_margin_mv", energy.worst_margin(levels) * 1e3)
    if delays:
        report("search_time_ns", max(delays) * 1e9)

    _, data, operations, capacitance = results["lowe"]
    low = mode_energy(data, operations, "low", cycle_time("lowe"), corner, capacitance)
    _, data, operations, capacitance = results["fast"]
    fast = mode_energy(data, operations, "fast", cycle_time("fast"), corner, capacitance)
    energy_report("le", low)
    report("energy_le_sequencer_registers_pj", registers["low"] * 1e12)
    report("energy_le_pj", (per_search(low) + registers["low"]) * 1e12)
    energy_report("fast", fast)
    report("energy_fast_sequencer_registers_pj", registers["fast"] * 1e12)
    fast_search = per_search(fast) + registers["fast"]
    report("energy_fast_pj", fast_search * 1e12)
    report("pc_energy_ratio", per_search(low, ("vddpc",)) / per_search(fast, ("vddpc",)))
    report("power_fast_mw", fast_search * fast["searches"] / fast["seconds"] * 1e3)


def run(name, words, every_corner=False, with_model=False):
    bench = BENCHES[name]
    corner = corner_from_environment()
    if bench.corners and corner.name not in bench.corners and not every_corner:
        raise BenchError(f"not simulated at {corner.name} in a sign-off run, which runs it only "
                         f"at {', '.join(bench.corners)} to stay within the CI's time; "
                         f"make every-corner runs it")
    folder = corner.folder
    pattern = read_pattern(PATTERN)
    capacitors = tank_capacitors(corner.netlist)

    if bench.parts:
        folders = {part: folder / part for part in bench.parts}
        folders.update({kind: folder / f"registers_{kind}" for kind in REGISTER_HALVES})
        for path in folders.values():
            path.mkdir(exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(folders)) as pool:
            jobs = {part: pool.submit(simulate, part, corner, folders[part], pattern, words,
                                      capacitors) for part in bench.parts}
            register_jobs = {kind: pool.submit(simulate_registers, kind, corner, folders[kind],
                                               pattern) for kind in REGISTER_HALVES}
            results = {part: job.result() for part, job in jobs.items()}
            registers = {kind: job.result() for kind, job in register_jobs.items()}
        for part, (tanks, *_) in results.items():
            for k, volts in enumerate(tanks, start=1):
                report(f"tank_start_{part}_t{k}_v", volts)
        macro_figures(results, registers, pattern, words, corner)
    elif name == "lowe" and with_model:
        # The model's block decks take about 28 CPU-minutes a corner more, so a
        # sign-off run leaves them out and make model runs them.
        this = sys.modules[__name__]
        main, runs = model.lowe_runs(this, corner, pattern, words, capacitors)
        tanks, data, operations, capacitance = main
        for k, volts in enumerate(tanks, start=1):
            report(f"tank_start_t{k}_v", volts)
        figures(name, data, operations, pattern, words, corner, capacitance)
        model.lowe_figures(this, main, runs, pattern, words, corner)
    else:
        tanks, data, operations, capacitance = simulate(name, corner, folder, pattern, words,
                                                        capacitors)
        for k, volts in enumerate(tanks, start=1):
            report(f"tank_start_t{k}_v", volts)
        figures(name, data, operations, pattern, words, corner, capacitance)
    report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def main():
    parser = argparse.ArgumentParser(description="run a whole-macro bench under signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--words", type=int, default=WORDS, help="fewer words, for debugging")
    parser.add_argument("--every-corner", action="store_true",
                        help="also the corners that a sign-off run leaves out")
    parser.add_argument("--model", action="store_true",
                        help="lowe only: also the block decks and the real-number model")
    parser.add_argument("--left-out", action="store_true",
                        help="print the corners that a sign-off run leaves out, and stop")
    args = parser.parse_args()
    try:
        if args.left_out:
            print(",".join(left_out(args.bench)))
            return
        if args.model and args.bench != "lowe":
            raise BenchError("--model belongs to the lowe bench")
        run(args.bench, args.words, args.every_corner, args.model)
    except (BenchError, MeasurementError, OSError, subprocess.CalledProcessError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
