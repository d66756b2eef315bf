# ------------------------------------------------------------------------------
# test_plots.py   input readers of the datasheet plot script
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "make_plots.py"
SPEC = importlib.util.spec_from_file_location("make_plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_known_answer(tmp_path):
    log = write(tmp_path / "command.log",
                "prerun: result of the same deck simulated elsewhere\n"
                "errors = 27\nsense_margin_mv = -34.5699\nsearch_time_ns = 5.05791\n")
    found = plots.read_figures(log, ["sense_margin_mv", "errors"])
    assert found == {"sense_margin_mv": -34.5699, "errors": 27.0}


@pytest.mark.parametrize("text", ["errors = 27\n", "margin = abc\n", "margin = nan\n",
                                  "margin = 1\nmargin = 2\n"])
def test_figures_missing_or_garbled(tmp_path, text):
    log = write(tmp_path / "command.log", text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(log, ["margin"])


def test_figures_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_figures(tmp_path / "command.log", ["errors"])


def test_vdd(tmp_path):
    header = write(tmp_path / "header.spice", "* slow_cold\n.temp -40\n.param vdd=1.08\n"
                                              ".param vddpc=1.08\n")
    assert plots.read_vdd(header) == 1.08
    write(header, ".param vddpc=1.08\n")
    with pytest.raises(plots.PlotError):
        plots.read_vdd(header)


def test_columns(tmp_path):
    table = write(tmp_path / "fast.txt", " time v(sae) v(clk)\n 0 0 0\n")
    assert plots.read_columns(table) == ["v(sae)", "v(clk)"]
    write(table, " 0 0 0\n 1 1 1\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(table)


# ------------------------------------------------------------------------------
# Offset seeds and bounds
# ------------------------------------------------------------------------------

def test_offsets_in_sample_order(tmp_path):
    for n in range(1, 11):
        write(tmp_path / f"typ_sample_{n}" / "run.log", f"out_trial = 1.2\noffset_mv = {n}.5\n")
    write(tmp_path / "fast_hot_sample_1" / "run.log", "offset_mv = 99\n")
    assert plots.read_offsets(tmp_path, "typ") == [n + 0.5 for n in range(1, 11)]


def test_offsets_gap_or_missing_log(tmp_path):
    for n in (1, 3):
        write(tmp_path / f"typ_sample_{n}" / "run.log", "offset_mv = 1\n")
    with pytest.raises(plots.PlotError, match="numbered"):
        plots.read_offsets(tmp_path, "typ")
    (tmp_path / "typ_sample_2").mkdir()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_offsets(tmp_path, "typ")
    with pytest.raises(plots.PlotError):
        plots.read_offsets(tmp_path, "slow_cold")


def test_bounds(tmp_path):
    values = write(tmp_path / "values.csv",
                   "row,where,value,unit,netlist\n"
                   'sa_offset,"typ, 3sigma of 30 samples",23.7,mV,schematic\n'
                   'sa_offset,"typ, 3sigma of 30 samples",-21.1,mV,schematic\n'
                   'sa_offset,"fast_hot, 3sigma of 30 samples",29.3,mV,schematic\n'
                   "tank_settle,typ,15.0,cycles,schematic\n")
    assert plots.read_bounds(values, "sa_offset", "typ") == (-21.1, 23.7)
    with pytest.raises(plots.PlotError, match="expected two"):
        plots.read_bounds(values, "sa_offset", "fast_hot")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_bounds(tmp_path / "none.csv", "sa_offset", "typ")


# ------------------------------------------------------------------------------
# Energy split and worst matchlines
# ------------------------------------------------------------------------------

def energy_log(path, total, registers=None):
    lines = [f"energy_le_{block}_pj = {k + 1}" for k, (block, _) in enumerate(plots.BLOCKS)]
    lines.append("energy_le_tanks_pj = -0.5")
    if registers is not None:
        lines.append(f"energy_le_sequencer_registers_pj = {registers}")
    lines.append(f"energy_le_pj = {total}")
    return write(path, "\n".join(lines) + "\n")


def test_energy_split(tmp_path):
    blocks = len(plots.BLOCKS)
    summed = blocks * (blocks + 1) / 2 + 0.5
    split, total, counted = plots.energy_split(energy_log(tmp_path / "a.log", summed), "le")
    assert (total, counted) == (summed, False)
    assert split[0] == ("sense amplifiers", 1.0)
    assert split[-1] == ("drawn from the tanks", 0.5)

    split, _, counted = plots.energy_split(energy_log(tmp_path / "b.log", summed + 2.5, 2.5),
                                           "le")
    assert counted and split[-1] == ("sequencer registers", 2.5)

    # a tanks line of the wrong sign leaves the blocks 1 pJ short
    with pytest.raises(plots.PlotError, match="add to"):
        plots.energy_split(energy_log(tmp_path / "c.log", summed - 1.0), "le")
    with pytest.raises(plots.PlotError):
        plots.energy_split(tmp_path / "a.log", "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_either_order(order):
    levels = [{"kind": "match", "volts": 1.10}, {"kind": "match", "volts": 1.05},
              {"kind": "single", "volts": 0.55}, {"kind": "single", "volts": 0.40},
              {"kind": "multiple", "volts": 0.90}][::order]
    match, single = plots.worst_cases(levels)
    assert (match["volts"], single["volts"]) == (1.05, 0.55)


def test_worst_cases_without_single():
    with pytest.raises(plots.PlotError):
        plots.worst_cases([{"kind": "match", "volts": 1.1}, {"kind": "multiple", "volts": 0.2}])


def test_matchline_sampled_at_sae():
    from islqcam import schedule
    from islqcam.pattern import read_pattern

    pattern = read_pattern(plots.PATTERN)
    operation = schedule.Operation("fast", 4, 2)
    period = schedule.CYCLE
    rise = schedule.edge_time(4 + schedule.SAE_CYCLE["fast"], period) + 0.3e-9
    time = plots.np.linspace(0.0, schedule.edge_time(4 + operation.cycles, period), 20001)
    data = {"time": time, "v(sae)": plots.np.clip((time - rise) / 0.1e-9 + 0.5, 0.0, 1.0) * 1.2}
    for word in range(plots.WORDS):
        data[f"v(xcore.xrow{word}.ml)"] = word * 0.05 + time * 1e8

    levels = plots.matchline_levels(data, [operation], pattern, 1.2, period)
    assert len(levels) == plots.WORDS
    assert all(level["sampling"] == pytest.approx(rise, abs=1e-12) for level in levels)
    assert levels[15]["volts"] == pytest.approx(0.75 + rise * 1e8, abs=1e-4)
    assert (levels[2]["kind"], levels[15]["kind"], levels[0]["kind"]) == (
        "match", "single", "multiple")
