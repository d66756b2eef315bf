#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_plots.py   datasheet plots from a sign-off run folder
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from islqcam import energy, schedule, tanks  # noqa: E402
from islqcam.pattern import WORDS, PatternError, read_pattern  # noqa: E402

PATTERN = ROOT / "tests" / "cases" / "search_pattern.txt"
CORNERS = ("typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot")
SIZE = (6.0, 4.0)
DPI = 100

# block figures of the macro bench, in the order of the bar chart
BLOCKS = (
    ("sense_amplifiers", "sense amplifiers"),
    ("array", "matchlines and cell latches"),
    ("sequencer_buffers", "sequencer output buffers"),
    ("power_clock", "power-clock ladder"),
    ("power_clock_gates", "step-switch gate drive"),
    ("columns", "column inputs"),
    ("wordlines", "word-line drivers"),
)
REGISTERS = ("sequencer_registers", "sequencer registers")

# A printed figure must agree with the plot's own reading to this tolerance,
# because both are the same sample of the same table printed to six digits.
AGREEMENT_V = 1e-4
AGREEMENT_PJ = 0.01


class PlotError(RuntimeError):
    pass


class MissingFigure(PlotError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Figures printed as 'name = value', each of the given names exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match is None or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise PlotError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MissingFigure(f"{path}: no line for {', '.join(missing)}")
    return found


def read_optional(path, name):
    """One figure that an older run may not print, or None."""
    try:
        return read_figures(path, [name])[name]
    except MissingFigure:
        return None


def read_vdd(header):
    header = Path(header)
    if not header.is_file():
        raise PlotError(f"{header}: no such file")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header.read_text(), re.M | re.I)
    if len(found) != 1:
        raise PlotError(f"{header}: expected one '.param vdd=', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{header}: vdd '{found[0]}' is not a number") from None


def read_columns(path):
    """Header line of a wrdata table written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise PlotError(f"{path}: the header line does not start with 'time'")
    return names[1:]


def read_offsets(folder, corner):
    """Offset of each mismatch sample of one corner, in sample order."""
    folder = Path(folder)
    runs = {}
    for run in folder.glob(f"{corner}_sample_*"):
        suffix = run.name[len(corner) + len("_sample_"):]
        if suffix.isdigit():
            runs[int(suffix)] = run
    if not runs:
        raise PlotError(f"{folder}: no samples of {corner}")
    numbers = sorted(runs)
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{folder}: samples of {corner} are not numbered 1 to {len(numbers)}")
    return [read_figures(runs[n] / "run.log", ["offset_mv"])["offset_mv"] for n in numbers]


def read_bounds(values, row, corner):
    """Lowest and highest value that the sign-off tool gave a row at one corner."""
    values = Path(values)
    if not values.is_file():
        raise PlotError(f"{values}: no such file")
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{values}: no row, where and value columns")
        picked = []
        for line in reader:
            if line["row"] == row and line["where"].split(",")[0].strip() == corner:
                try:
                    picked.append(float(line["value"]))
                except (TypeError, ValueError):
                    raise PlotError(f"{values}: {row} at {corner} has value "
                                    f"'{line['value']}'") from None
    if len(picked) != 2:
        raise PlotError(f"{values}: expected two values of {row} at {corner}, found {len(picked)}")
    return min(picked), max(picked)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def energy_split(log, mode):
    """Block energies of one search mode in pJ, with the total they must add to."""
    names = [f"energy_{mode}_{block}_pj" for block, _ in BLOCKS]
    names += [f"energy_{mode}_tanks_pj", f"energy_{mode}_pj"]
    figures = read_figures(log, names)
    blocks = [(label, figures[f"energy_{mode}_{block}_pj"]) for block, label in BLOCKS]

    # The tanks line is the energy left in them, so a tank that lost energy
    # gave it to the search.
    blocks.append(("drawn from the tanks", -figures[f"energy_{mode}_tanks_pj"]))

    registers = read_optional(log, f"energy_{mode}_{REGISTERS[0]}_pj")
    if registers is not None:
        blocks.append((REGISTERS[1], registers))
    total = figures[f"energy_{mode}_pj"]
    summed = sum(pj for _, pj in blocks)
    if abs(summed - total) > AGREEMENT_PJ:
        raise PlotError(f"{log}: {mode} blocks add to {summed:.4f} pJ, the bench printed "
                        f"{total:.4f} pJ")
    return blocks, total, registers is not None


def matchline_levels(data, operations, pattern, vdd, period=schedule.CYCLE):
    """Every word's matchline at the SAE edge of every checked search."""
    levels = []
    for operation in operations:
        if operation.kind == "write" or not operation.checked:
            continue
        start = schedule.edge_time(operation.edge, period)
        launch = schedule.edge_time(operation.edge + schedule.SAE_CYCLE[operation.kind], period)
        sampling = energy.crossing(data["time"], data["v(sae)"], vdd / 2,
                                   launch, launch + period, 1)
        if sampling is None:
            raise PlotError(f"SAE did not rise in the search at edge {operation.edge}")
        for word in range(WORDS):
            volts = energy.sample(data["time"], data[f"v(xcore.xrow{word}.ml)"], sampling)
            levels.append({"kind": pattern.kind(word, operation.index), "key": operation.index,
                           "word": word, "volts": volts, "start": start, "sampling": sampling})
    return levels


def worst_cases(levels):
    """Lowest full match and highest single-bit mismatch."""
    matches = [level for level in levels if level["kind"] == "match"]
    singles = [level for level in levels if level["kind"] == "single"]
    if not matches or not singles:
        raise PlotError("the searches gave no full match or no single-bit mismatch")
    return min(matches, key=lambda level: level["volts"]), max(singles,
                                                              key=lambda level: level["volts"])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}")


def plot_tanks(spec, corner, label, out):
    folder = spec / "tanks" / corner
    names = [f"{tank}_v" for tank in tanks.TANKS] + ["settle_cycles"]
    figures = read_figures(folder / "post.log", names)
    try:
        data = energy.read_wrdata(folder / "tanks.txt", list(tanks.TANKS) + ["i_vddpc", "i_vddg"])
        sampled = {tank: tanks.samples(data["time"], data[tank]) for tank in tanks.TANKS}
    except energy.MeasurementError as error:
        raise PlotError(str(error)) from None

    shown = 60
    settle = int(figures["settle_cycles"])
    figure, axes = new_figure()
    cycles = np.arange(1, tanks.FRAMES + 1)
    for tank, colour in zip(tanks.TANKS, ("tab:blue", "tab:orange", "tab:green")):
        step = figures[f"{tank}_v"]
        keep = data["time"] <= shown * tanks.FRAME
        axes.plot(data["time"][keep] / tanks.FRAME, data[tank][keep], color=colour,
                  linewidth=0.4, alpha=0.35)
        axes.plot(cycles[:shown], sampled[tank][:shown], "o-", color=colour, markersize=2.5,
                  linewidth=1.0, label=f"{tank.upper()}, step {step:.3f} V")
        axes.axhspan(step * (1 - tanks.BAND), step * (1 + tanks.BAND), color=colour, alpha=0.12)
    axes.axvline(settle, color="0.3", linestyle="--", linewidth=0.9)
    axes.text(settle + 1, 0.05, f"settled after {settle} cycles", fontsize=8, color="0.2")
    axes.set_xlim(0, shown)
    axes.set_ylim(0, None)
    axes.set_xlabel("power-clock cycle (one low-energy frame, 40 ns)")
    axes.set_ylabel("tank voltage (V)")
    axes.set_title(f"Tank start-up from discharged tanks, {corner}, schematic\n{label}",
                   fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "tanks_startup.png")


def plot_matchline(spec, corner, label, out):
    folder = spec / "fast" / corner
    printed = read_figures(folder / "command.log",
                           ["full_match_min_v", "single_mismatch_max_v", "sense_margin_mv"])
    vdd = read_vdd(folder / "header.spice")
    pattern = read_pattern(PATTERN)
    columns = read_columns(folder / "fast.txt")
    needed = ["v(sae)"] + [f"v(xcore.xrow{word}.ml)" for word in range(WORDS)]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise PlotError(f"{folder / 'fast.txt'}: no column {', '.join(missing)}")
    try:
        data = energy.read_table(folder / "fast.txt", columns)
        operations = schedule.bench_schedule("fast", pattern)
        match, single = worst_cases(matchline_levels(data, operations, pattern, vdd))
    except energy.MeasurementError as error:
        raise PlotError(str(error)) from None

    # The plot must show the very levels that set the bench's margin.
    for case, name in ((match, "full_match_min_v"), (single, "single_mismatch_max_v")):
        if abs(case["volts"] - printed[name]) > AGREEMENT_V:
            raise PlotError(f"{folder}: {name} read as {case['volts']:.5f} V from fast.txt, "
                            f"the bench printed {printed[name]:.5f} V")

    figure, axes = new_figure()
    for case, colour, text in ((match, "tab:blue", "full match"),
                               (single, "tab:red", "single-bit mismatch")):
        window = (data["time"] >= case["start"]) & (data["time"] <= case["start"] + 7e-9)
        time = (data["time"][window] - case["start"]) * 1e9
        axes.plot(time, data[f"v(xcore.xrow{case['word']}.ml)"][window], color=colour,
                  label=f"{text}, word {case['word']}, key {case['key']}: "
                        f"{case['volts']:.3f} V")
        axes.plot((case["sampling"] - case["start"]) * 1e9, case["volts"], "o", color=colour)
    sae = (match["sampling"] - match["start"]) * 1e9
    axes.axvline(sae, color="0.3", linestyle="--", linewidth=0.9)
    axes.text(sae + 0.08, 0.05 * vdd, "SAE", fontsize=8, color="0.2")
    axes.set_xlim(0, 7)
    axes.set_ylim(0, 1.15 * vdd)
    axes.set_xlabel("time from the cycle-0 edge (ns)")
    axes.set_ylabel("matchline (V)")
    axes.set_title(f"Matchline, fast mode, {corner}, extracted row, margin "
                   f"{printed['sense_margin_mv']:.1f} mV\n{label}", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, out / f"matchline_{corner}.png")


def plot_energy(spec, label, out):
    log = spec / "macro" / "typ" / "command.log"
    low, low_total, low_registers = energy_split(log, "le")
    fast, fast_total, fast_registers = energy_split(log, "fast")
    if [name for name, _ in low] != [name for name, _ in fast]:
        raise PlotError(f"{log}: the two modes list different blocks")

    names = [name for name, _ in low]
    position = np.arange(len(names))
    figure, axes = new_figure()
    axes.barh(position - 0.2, [pj for _, pj in low], 0.4, color="tab:green",
              label=f"low energy, {low_total:.2f} pJ a search")
    axes.barh(position + 0.2, [pj for _, pj in fast], 0.4, color="tab:purple",
              label=f"fast, {fast_total:.2f} pJ a search")
    axes.set_yticks(position, names, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("energy per search (pJ)")
    registers = "" if low_registers and fast_registers else "sequencer registers not measured, "
    axes.set_title(f"Energy per search by block, typ, extracted row\n{registers}{label}",
                   fontsize=9)
    axes.legend(fontsize=8, loc="center right")
    save(figure, out / "energy_split.png")


def plot_offsets(spec, label, out, limit_mv=30.0):
    folder = spec / "sa_offset"
    figure, axes = new_figure()
    for place, corner in enumerate(CORNERS):
        offsets = np.array(read_offsets(folder, corner))
        low, high = read_bounds(spec / "values.csv", "sa_offset", corner)
        spread = np.linspace(-0.18, 0.18, len(offsets))
        axes.plot(place + spread, offsets, "o", color="tab:blue", markersize=3)
        for bound in (low, high):
            axes.plot([place - 0.3, place + 0.3], [bound, bound], color="tab:red", linewidth=1.2)
    axes.plot([], [], "o", color="tab:blue", markersize=3, label="one seed")
    axes.plot([], [], color="tab:red", label="mean \u00b1 3 sigma (sign-off tool)")
    for bound in (-limit_mv, limit_mv):
        axes.axhline(bound, color="0.3", linestyle="--", linewidth=0.9)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(-1.4 * limit_mv, 1.4 * limit_mv)
    axes.set_ylabel("input offset (mV)")
    axes.set_title(f"Sense-amplifier offset, 30 seeds a corner, schematic, limit "
                   f"{limit_mv:.0f} mV\n{label}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "sa_offset.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run folder")
    parser.add_argument("run", type=Path, help="run folder holding islqcam/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--label", help="run named in every plot title, the folder by default")
    parser.add_argument("--tanks-corner", default="typ")
    parser.add_argument("--matchline-corner", default="slow_cold")
    args = parser.parse_args()

    spec = args.run / "islqcam" / "spec"
    label = args.label or f"run folder {args.run.resolve().name}"
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder")
        args.out.mkdir(parents=True, exist_ok=True)
        plot_tanks(spec, args.tanks_corner, label, args.out)
        plot_matchline(spec, args.matchline_corner, label, args.out)
        plot_energy(spec, label, args.out)
        plot_offsets(spec, label, args.out)
    except (PlotError, PatternError, OSError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
