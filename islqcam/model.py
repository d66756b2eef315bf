# ------------------------------------------------------------------------------
# model.py   macro model fitted to block simulations, against the transistors
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from islqcam.energy import MeasurementError
from islqcam.pattern import BITS, WORDS
from islqcam.schedule import FRAME, bench_schedule, cycle_time

# Cores of this many words are simulated beside the lowe deck. Each takes
# about a fifth of the 16-word deck's CPU, and their difference gives the
# energy of one row. make_core.py builds no core without words.
#
# The fit is linear in the words, but the power clock's energy grows faster
# than its load, so the model's power clock falls short at 16 words (1.67
# against 2.20 pJ at typ, with the row extracted).
BLOCK_WORDS = (1, 2)

# Blocks whose energy for a row depends on whether that row matches. A row
# that mismatches discharges its matchline and has it restored, and its
# sense amplifier resolves the other way. The others see only the key and the
# frame, so a row costs them the same either way.
ROW_RESULT_BLOCKS = ("array", "sense_amplifiers")

MODEL_TOP = "model_lowe"
MODEL_SOURCES = ("rtl/model_lowe.sv", "rtl/islqcam_model.sv", "rtl/seq.sv")
MODEL_SEARCH = re.compile(r"^search (\d+) matches (\d+) energy_pj (\S+)$", re.M)
MODEL_MEAN = re.compile(r"^energy_le_pj = (\S+)$", re.M)
MODEL_FAILURES = re.compile(r"^failures = (\d+)$", re.M)


class ModelError(MeasurementError):
    pass


@dataclass(frozen=True)
class BlockFit:
    fixed: float       # joules a search
    match: float       # joules a matching row
    mismatch: float    # joules a mismatching row


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def block_folder(corner, words):
    return corner.folder / f"model_words_{words}"


def lowe_runs(macro, corner, pattern, words, capacitors):
    """The lowe deck, the block decks and the registers' deck, side by side.

    macro is the islqcam.macro module, handed in by its caller, because run
    with -m it is __main__, and importing it here would load a second copy
    whose BenchError its own main does not catch.
    """
    if words != WORDS:
        return macro.simulate("lowe", corner, corner.folder, pattern, words, capacitors), None
    folders = {count: block_folder(corner, count) for count in BLOCK_WORDS}
    registers_folder = corner.folder / "registers_low"
    for path in [*folders.values(), registers_folder]:
        path.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(folders) + 2) as pool:
        main = pool.submit(macro.simulate, "lowe", corner, corner.folder, pattern, words,
                           capacitors)
        blocks = {count: pool.submit(macro.simulate, "lowe", corner, folder, pattern, count,
                                     capacitors) for count, folder in folders.items()}
        registers = pool.submit(macro.simulate_registers, "low", corner, registers_folder,
                                pattern)
        lowe = main.result()
        # A failed block or registers run is raised again by lowe_figures, so
        # that the lowe deck's own figures are printed first.
        try:
            return lowe, {"blocks": {count: job.result() for count, job in blocks.items()},
                          "registers": registers.result()}
        except Exception as error:
            return lowe, {"failure": error}


def search_blocks(macro, run, corner):
    """Energy of each block in each measured low-energy search of one run.

    The change of tank energy is taken from the power clock, so the blocks of
    a search add up to its energy as per_search counts it.
    """
    _, data, operations, capacitance = run
    period = cycle_time("lowe")
    searches = []
    for op in operations:
        if op.kind != "low" or not op.measured:
            continue
        split = macro.mode_energy(data, [op], "low", period, corner, capacitance)
        blocks = dict(split["blocks"])
        blocks["power_clock"] -= split["tanks"]
        searches.append((op.index, blocks))
    if not searches:
        raise ModelError("no measured low-energy search in a block run")
    return searches


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_blocks(samples, pattern):
    """Fixed and per-row energy of every block from runs of different word counts.

    samples maps a word count to the measured searches of its run, each a key
    index and the energy of every block. The run of n words holds the first n
    words of the pattern. Every search has its own fixed part, because the
    columns and the power clock depend on the key and on the key before it.
    The model takes their mean, which is the fixed part over the same keys.
    """
    if len(samples) < 2:
        raise ModelError(f"block runs of {sorted(samples)} words, but two word counts are needed")
    counts = sorted(samples)
    keys = [index for index, _ in samples[counts[0]]]
    if not keys:
        raise ModelError("block runs without searches")
    blocks = list(samples[counts[0]][0][1])
    for count in counts:
        if not 0 < count <= WORDS:
            raise ModelError(f"a block run of {count} words")
        if [index for index, _ in samples[count]] != keys:
            raise ModelError(f"the run of {count} words searched other keys")
        for _, energies in samples[count]:
            if sorted(energies) != sorted(blocks):
                raise ModelError(f"the run of {count} words has blocks {sorted(energies)}")
            if not all(math.isfinite(value) for value in energies.values()):
                raise ModelError(f"the run of {count} words has an energy that is not a number")

    fits = {}
    for block in blocks:
        by_result = block in ROW_RESULT_BLOCKS
        rows, values = [], []
        for count in counts:
            for position, (index, energies) in enumerate(samples[count]):
                matched = sum(pattern.mismatches(word, index) == 0 for word in range(count))
                fixed = [1.0 if k == position else 0.0 for k in range(len(keys))]
                rows.append(fixed + ([matched, count - matched] if by_result else [count]))
                values.append(energies[block])
        matrix = np.array(rows)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ModelError(f"the block runs do not separate the fixed and per-row energy "
                             f"of {block}")
        solution = np.linalg.lstsq(matrix, np.array(values), rcond=None)[0]
        fixed, rows = float(np.mean(solution[:len(keys)])), solution[len(keys):]
        if by_result:
            fits[block] = BlockFit(fixed, float(rows[0]), float(rows[1]))
        else:
            fits[block] = BlockFit(fixed, float(rows[0]), float(rows[0]))
    return fits


def model_energy(fits, registers, matches):
    """Energy of one low-energy search in joules, by the model's equations."""
    return registers + sum(fit.fixed + matches * fit.match + (WORDS - matches) * fit.mismatch
                           for fit in fits.values())


def parameters(fits, registers):
    """Parameters of islqcam_model, in pJ, for the fitted blocks and the registers."""
    values = {}
    for block, fit in fits.items():
        for part in ("fixed", "match", "mismatch"):
            values[f"LOW_{block.upper()}_{part.upper()}_PJ"] = getattr(fit, part) * 1e12
    values["LOW_REGISTERS_PJ"] = registers * 1e12
    return values


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def hexadecimal(text, symbol):
    """Bits of a ternary string, bit 15 first, that equal symbol, in hexadecimal."""
    return f"{int(''.join('1' if c == symbol else '0' for c in text), 2):04x}"


def operation_lines(pattern):
    """The 16 writes, then the lowe bench's searches, as model_lowe reads them.

    The transistors start with the words held by initial condition, and the
    model has no such state, so it writes them first. A masked key bit keeps
    the level of the last search, as on the bench.
    """
    lines = []
    for word, text in enumerate(pattern.words):
        care = "".join("0" if c == "X" else "1" for c in text)
        lines.append(f"write {hexadecimal(text, '1')} {hexadecimal(care, '1')} {word} "
                     f"{FRAME['write']}")
    levels = ["0"] * BITS
    for op in bench_schedule("lowe", pattern):
        if op.kind != "low":
            raise ModelError(f"the lowe schedule holds a {op.kind} operation")
        key = pattern.keys[op.index]
        levels = [old if new == "X" else new for old, new in zip(levels, key)]
        lines.append(f"low {hexadecimal(''.join(levels), '1')} {hexadecimal(key, 'X')} "
                     f"{int(op.measured)} {op.cycles}")
    return lines


def parse_model(text, pattern):
    """Energy per measured search from model_lowe's output, checked against the pattern."""
    failures = MODEL_FAILURES.search(text)
    if failures is None or int(failures.group(1)) != 0:
        raise ModelError(f"model_lowe did not finish cleanly:\n{text}")
    measured = [op for op in bench_schedule("lowe", pattern) if op.measured]
    searches = MODEL_SEARCH.findall(text)
    if len(searches) != len(measured):
        raise ModelError(f"model_lowe printed {len(searches)} searches, "
                         f"the lowe bench measures {len(measured)}")
    energies = []
    for op, (_, matches, picojoules) in zip(measured, searches):
        expected = sum(pattern.expected(op.index))
        if int(matches) != expected:
            raise ModelError(f"the model matched {matches} rows on key {op.index}, "
                             f"the pattern gives {expected}")
        energies.append(float(picojoules))
    mean = MODEL_MEAN.search(text)
    if mean is None:
        raise ModelError("model_lowe printed no energy_le_pj")
    if not math.isclose(float(mean.group(1)), sum(energies) / len(energies),
                        rel_tol=1e-5, abs_tol=1e-6):
        raise ModelError(f"model_lowe's mean {mean.group(1)} pJ is not that of its searches")
    return float(mean.group(1)) * 1e-12


def run_model(values, pattern, folder, root):
    """Compile model_lowe with the given parameters, run it, return joules per search."""
    folder.mkdir(parents=True, exist_ok=True)
    operations = folder / "operations.txt"
    operations.write_text("\n".join(operation_lines(pattern)) + "\n")
    program = folder / f"{MODEL_TOP}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)]
    command += [f"-P{MODEL_TOP}.{name}={value:.9g}" for name, value in sorted(values.items())]
    command += [str(root / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed on the model:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(program), f"+operations={operations}"],
                            capture_output=True, text=True)
    (folder / f"{MODEL_TOP}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp failed on the model (exit code {result.returncode})")
    return parse_model(result.stdout, pattern)


def error_pct(model, transistor):
    for name, value in (("model", model), ("transistor", transistor)):
        if not math.isfinite(value):
            raise ModelError(f"the {name} energy is not a number")
    if transistor <= 0:
        raise ModelError(f"the transistor energy is {transistor} J")
    return 100 * abs(model - transistor) / transistor


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lowe_figures(macro, main, runs, pattern, words, corner):
    """The model's energy per search against the lowe run's, with the fit behind it."""
    if runs is None:
        print(f"lowe: model_energy_error_pct needs the full core, not {words} words",
              file=sys.stderr)
        return
    if "failure" in runs:
        raise runs["failure"]
    report = macro.report
    period = cycle_time("lowe")

    # transistors
    _, data, operations, capacitance = main
    low = macro.mode_energy(data, operations, "low", period, corner, capacitance)
    registers = runs["registers"]
    transistor = macro.per_search(low) + registers

    # block fit
    samples = {}
    for count, run in runs["blocks"].items():
        samples[count] = search_blocks(macro, run, corner)
        errors = macro.search_figures(run[1], run[2], pattern, count, period, corner.vdd)[0]
        report(f"model_block_words_{count}_errors", errors)
    fits = fit_blocks(samples, pattern)
    rows = [sum(pattern.expected(op.index)) for op in operations
            if op.kind == "low" and op.measured]
    for block, fit in fits.items():
        report(f"model_{block}_fixed_pj", fit.fixed * 1e12)
        report(f"model_{block}_match_row_pj", fit.match * 1e12)
        report(f"model_{block}_mismatch_row_pj", fit.mismatch * 1e12)
        report(f"model_le_{block}_pj",
               np.mean([model_energy({block: fit}, 0.0, matched) for matched in rows]) * 1e12)

    # model run
    model = run_model(parameters(fits, registers), pattern, corner.folder / "model",
                      Path(macro.ROOT))
    print(f"lowe: the sequencer registers' {registers * 1e12:.4g} pJ come from one simulation "
          f"of the synthesised netlist and enter the model and the transistor total alike, "
          f"so model_core_energy_error_pct gives the error without them", file=sys.stderr)
    report("energy_le_sequencer_registers_pj", registers * 1e12)
    report("model_transistor_energy_le_pj", transistor * 1e12)
    report("model_energy_le_pj", model * 1e12)
    report("model_core_energy_error_pct", error_pct(model - registers, transistor - registers))
    report("model_energy_error_pct", error_pct(model, transistor))
