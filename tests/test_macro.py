# ------------------------------------------------------------------------------
# test_macro.py   known answers of the whole-macro search figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from islqcam import macro
from islqcam.energy import MeasurementError
from islqcam.pattern import read_pattern
from islqcam.schedule import CYCLE, bench_schedule, edge_time, registers_schedule

VDD = 1.2
PATTERN = read_pattern("tests/cases/search_pattern.txt")
OPERATIONS = [op for op in bench_schedule("fast", PATTERN) if op.kind == "fast"][:2]


def step(time, at, before, after):
    return np.where(time < at, before, after)


def waveforms(match_delay, swapped=False):
    """Word 0 through the first two fast searches: a full mismatch, then a match."""
    first, second = OPERATIONS
    time = np.linspace(edge_time(first.edge, CYCLE) - CYCLE,
                       edge_time(second.edge + second.cycles, CYCLE) + CYCLE, 20001)
    clock = np.zeros_like(time)
    sae = np.zeros_like(time)
    for op in OPERATIONS:
        rise = edge_time(op.edge, CYCLE)
        clock = np.maximum(clock, step(time, rise, 0, VDD) * step(time, rise + CYCLE / 2, 1, 0))
        launch = edge_time(op.edge + 3, CYCLE) + 0.3e-9
        sae = np.maximum(sae, step(time, launch, 0, VDD) * step(time, launch + CYCLE, 1, 0))
    # key 0 mismatches word 0 in every bit, key 1 masks every bit
    settle = edge_time(second.edge, CYCLE) + match_delay
    match = step(time, settle, 0.0, VDD)
    if swapped:
        match = VDD - match
    levels = {0: 0.3, 1: 1.1}
    ml = np.full_like(time, VDD)
    for index, op in enumerate(OPERATIONS):
        launch = edge_time(op.edge + 3, CYCLE) + 0.3e-9
        window = (time > launch - 0.2e-9) & (time < launch + 0.2e-9)
        ml[window] = levels[index]
    return {"time": time, "v(clk)": clock, "v(sae)": sae, "v(match0)": match,
            "v(xcore.xrow0.ml)": ml}


def test_match_after_mismatch_is_timed_from_its_own_clock_edge():
    errors, matches, singles, delays = macro.search_figures(
        waveforms(4.0e-9), OPERATIONS, PATTERN, 1, CYCLE, VDD)
    assert errors == 0
    assert matches == [pytest.approx(1.1)]
    assert singles == []
    assert max(delays) == pytest.approx(4.0e-9, abs=20e-12)


def test_a_slower_output_sets_the_search_time():
    fast = macro.search_figures(waveforms(2.0e-9), OPERATIONS, PATTERN, 1, CYCLE, VDD)[3]
    slow = macro.search_figures(waveforms(4.5e-9), OPERATIONS, PATTERN, 1, CYCLE, VDD)[3]
    assert max(slow) > 2 * max(fast) * 1.1


def test_swapped_outputs_are_errors():
    errors = macro.search_figures(waveforms(2.0e-9, swapped=True), OPERATIONS, PATTERN, 1,
                                  CYCLE, VDD)[0]
    assert errors == 2


def test_missing_sampling_edge_fails():
    data = waveforms(2.0e-9)
    data["v(sae)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        macro.search_figures(data, OPERATIONS, PATTERN, 1, CYCLE, VDD)


# ------------------------------------------------------------------------------
# Cell node names
# ------------------------------------------------------------------------------

SCHEMATIC_ROW = """.subckt qat_row WL ML
XCELL0 WL ML qat_cell
.ends qat_row
"""

EXTRACTED_ROW = """* qat_row, extracted by Magic
.subckt qat_row WL ML
X0 xcell0_q WL xcell0_qb VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_cell_separator_of_schematic_and_extracted_rows():
    assert macro.cell_separator(SCHEMATIC_ROW) == "."
    assert macro.cell_separator(EXTRACTED_ROW) == "_"


def test_cell_separator_without_a_row_fails():
    with pytest.raises(macro.BenchError):
        macro.cell_separator(".subckt other A\n.ends other\n")
    with pytest.raises(macro.BenchError):
        macro.cell_separator(".subckt qat_row A\nR1 A 0 1k\n.ends qat_row\n")


# ------------------------------------------------------------------------------
# Energy split by block
# ------------------------------------------------------------------------------

def block_data(currents):
    """Constant source currents over 2 ns, negative as ngspice reports a delivering source."""
    time = np.linspace(0.0, 2e-9, 201)
    data = {"time": time}
    for net in macro.BLOCK_SOURCES.values():
        data[f"i({net})"] = np.full_like(time, -currents.get(net, 0.0))
    return data


def test_block_energy_by_source_and_pin():
    data = block_data({"vdd": 1e-3, "vddseq": 2e-3, "vddg": 0.5e-3})
    blocks = macro.block_energy(data, 0.5e-9, 1.5e-9, 1.2, 1.0)
    assert blocks["array"] == pytest.approx(1.2e-12, rel=1e-6)
    assert blocks["sequencer_buffers"] == pytest.approx(2.4e-12, rel=1e-6)
    assert blocks["power_clock_gates"] == pytest.approx(0.5e-12, rel=1e-6)
    assert blocks["columns"] == pytest.approx(0.0, abs=1e-20)
    pins = macro.pin_energy(blocks)
    assert pins["vdd"] == pytest.approx(3.6e-12, rel=1e-6)
    assert pins["vddpc"] == pytest.approx(0.5e-12, rel=1e-6)


def test_returned_current_counts_against_its_block():
    data = block_data({"vddpc": -1e-3, "vdd": 1e-3})
    blocks = macro.block_energy(data, 0.0, 1e-9, 1.2, 1.0)
    assert blocks["power_clock"] == pytest.approx(-1e-12, rel=1e-6)
    assert blocks["array"] == pytest.approx(1.2e-12, rel=1e-6)


def test_missing_source_current_fails():
    data = block_data({"vdd": 1e-3})
    del data["i(vddg)"]
    with pytest.raises(MeasurementError):
        macro.block_energy(data, 0.0, 1e-9, 1.2, 1.0)


# ------------------------------------------------------------------------------
# Runs shared between benches
# ------------------------------------------------------------------------------

def bench_folder(root, name, cells):
    folder = root / name
    folder.mkdir()
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n{cells}\n")
    return folder


def deck_in(folder):
    return ["title", f".include {folder / 'cells.spice'}", "tran 1p 1n"]


def test_same_deck_in_two_folders_has_one_key(tmp_path):
    fast = bench_folder(tmp_path, "fast", "R1 a 0 1k")
    macro_part = bench_folder(tmp_path, "macro", "R1 a 0 1k")
    assert macro.deck_key(deck_in(fast)) == macro.deck_key(deck_in(macro_part))


def test_changed_include_or_line_changes_the_key(tmp_path):
    fast = bench_folder(tmp_path, "fast", "R1 a 0 1k")
    other = bench_folder(tmp_path, "other", "R1 a 0 2k")
    assert macro.deck_key(deck_in(fast)) != macro.deck_key(deck_in(other))
    assert macro.deck_key(deck_in(fast)) != macro.deck_key(deck_in(fast)[:-1] + ["tran 1p 2n"])


def test_missing_include_fails(tmp_path):
    with pytest.raises(macro.BenchError):
        macro.deck_key(["title", f".include {tmp_path / 'none.spice'}"])


def test_second_bench_takes_the_first_result(tmp_path, monkeypatch):
    runs = []

    def fake_ngspice(path, folder, stem):
        runs.append(folder)
        (folder / f"{stem}.txt").write_text(f"data of {folder.name}\n")
        (folder / f"{stem}.log").write_text("log\n")
        return "log\n"

    monkeypatch.setattr(macro, "ngspice", fake_ngspice)
    shared = tmp_path / "shared_runs"
    first = bench_folder(tmp_path, "fast", "R1 a 0 1k")
    second = bench_folder(tmp_path, "macro", "R1 a 0 1k")
    third = bench_folder(tmp_path, "slow", "R1 a 0 3k")
    for folder in (first, second, third):
        macro.run_ngspice(deck_in(folder), folder, "fast", shared)
    assert runs == [first, third]
    assert (second / "fast.txt").read_text() == "data of fast\n"


def test_failed_run_is_not_shared(tmp_path, monkeypatch):
    def failing_ngspice(path, folder, stem):
        raise macro.BenchError("ngspice failed")

    monkeypatch.setattr(macro, "ngspice", failing_ngspice)
    folder = bench_folder(tmp_path, "fast", "R1 a 0 1k")
    with pytest.raises(macro.BenchError):
        macro.run_ngspice(deck_in(folder), folder, "fast", tmp_path / "shared_runs")
    assert not list((tmp_path / "shared_runs").glob("*/simulated_in"))


def signoff_environment(monkeypatch, tmp_path, corner):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_VDDPC", "1.32")


def test_corner_left_out_of_a_signoff_run_stops_before_simulating(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path, "fast_hot")
    monkeypatch.setattr(macro, "simulate", lambda *args: pytest.fail("simulated"))
    for name in ("fast", "lowe"):
        with pytest.raises(macro.BenchError, match="not simulated at fast_hot"):
            macro.run(name, 2)


# ------------------------------------------------------------------------------
# Sequencer registers
# ------------------------------------------------------------------------------

def register_data(kind, amperes, sae_high=True, delay=0.0):
    operations = registers_schedule(kind)
    time = np.linspace(0, edge_time(operations[-1].edge + operations[-1].cycles + 1, CYCLE),
                       200001)
    sae = np.zeros_like(time)
    if sae_high:
        for op in operations:
            rise = edge_time(op.edge + macro.SAE_CYCLE.get(op.kind, 0), CYCLE) + delay
            sae[(time > rise) & (time < rise + CYCLE)] = VDD
    return operations, {"time": time, "i(vddreg)": np.full_like(time, -amperes), "v(sae_q)": sae}


def test_register_energy_of_a_steady_current():
    for kind, cycles in (("low", 32), ("fast", 8)):
        operations, data = register_data(kind, 1e-3)
        joules = macro.register_energy(data, operations, kind, CYCLE, VDD)
        assert joules == pytest.approx(VDD * 1e-3 * cycles * CYCLE, rel=1e-3)


def test_register_sae_late_in_its_cycle_counts_and_a_cycle_late_fails():
    operations, data = register_data("fast", 1e-3, delay=0.9 * CYCLE)
    assert macro.register_energy(data, operations, "fast", CYCLE, VDD) > 0
    operations, data = register_data("fast", 1e-3, delay=1.1 * CYCLE)
    with pytest.raises(MeasurementError, match="no SAE"):
        macro.register_energy(data, operations, "fast", CYCLE, VDD)


def test_register_schedule_measures_two_searches_after_a_warm_up():
    for kind in ("fast", "low"):
        operations = registers_schedule(kind)
        assert [op.kind for op in operations if op.measured] == [kind, kind]
        assert not operations[0].measured
    with pytest.raises(ValueError):
        registers_schedule("write")


def test_register_energy_without_sae_fails():
    operations, data = register_data("low", 1e-3, sae_high=False)
    with pytest.raises(MeasurementError, match="no SAE"):
        macro.register_energy(data, operations, "low", CYCLE, VDD)


def test_left_out_corners_come_from_the_limits(tmp_path, monkeypatch):
    assert macro.left_out("fast") == ["fast_hot"]
    assert macro.left_out("lowe") == ["fast_hot", "sf_cold"]
    with pytest.raises(macro.BenchError, match="leaves no corner out"):
        macro.left_out("macro")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\n')
    monkeypatch.setattr(macro, "LIMITS", limits)
    with pytest.raises(macro.BenchError, match="no corners of"):
        macro.left_out("fast")
    limits.write_text("[[corner]\n")
    with pytest.raises(Exception):
        macro.left_out("fast")


# ------------------------------------------------------------------------------
# First search from the idle word ground
# ------------------------------------------------------------------------------

LOW = bench_schedule("lowe", PATTERN)


def test_first_low_energy_search_is_checked_but_not_measured():
    first, warm, *rest = LOW
    assert first.checked and not first.measured
    assert PATTERN.kind(15, first.index) == "single"
    assert not warm.checked and not warm.measured
    assert all(op.checked and op.measured for op in rest)
    assert [op.index for op in rest] == list(range(len(PATTERN.keys)))


def test_pattern_without_a_sensing_key_fails():
    plain = type(PATTERN)(PATTERN.words, ("X" * 16,))
    with pytest.raises(ValueError, match="single-bit"):
        plain.sensing_key()


def ground_data(first_levels, evaluation_levels):
    """VGW of two words: levels at the first search's cycle 0, then at each evaluation start."""
    time = np.linspace(0.0, edge_time(LOW[-1].edge + 32, CYCLE), 40001)
    data = {"time": time}
    for word in range(2):
        volts = np.zeros_like(time)
        volts[time < edge_time(LOW[0].edge + 1, CYCLE)] = first_levels[word]
        for op, level in zip([op for op in LOW if op.checked], evaluation_levels[word]):
            at = edge_time(op.edge + macro.EVALUATION_START["low"], CYCLE)
            volts[(time > at - 0.2e-9) & (time < at + 0.2e-9)] = level
        data[f"v(xcore.xrow{word}.vgw)"] = volts
    return data


def test_ground_levels_take_the_highest_word_and_search():
    searches = len([op for op in LOW if op.checked])
    lows = [0.0] * searches
    for first in ([0.49, 0.22], [0.22, 0.49]):
        evaluation = [lows, lows[:3] + [0.31] + lows[4:]]
        found = macro.ground_levels(ground_data(first, evaluation), LOW, 2, CYCLE)
        assert found == (pytest.approx(0.49), pytest.approx(0.31))
        found = macro.ground_levels(ground_data(first, evaluation[::-1]), LOW, 2, CYCLE)
        assert found == (pytest.approx(0.49), pytest.approx(0.31))


def test_ground_levels_without_vgw_fail():
    data = ground_data([0.4, 0.4], [[0.0] * 9, [0.0] * 9])
    del data["v(xcore.xrow1.vgw)"]
    with pytest.raises(MeasurementError, match="no VGW"):
        macro.ground_levels(data, LOW, 2, CYCLE)
    with pytest.raises(MeasurementError, match="no checked"):
        macro.ground_levels(data, [op for op in LOW if not op.checked], 1, CYCLE)


def test_unchecked_search_counts_no_error():
    first, warm = LOW[:2]
    time = np.linspace(0.0, edge_time(warm.edge + 33, CYCLE), 20001)
    data = {"time": time, "v(clk)": np.zeros_like(time), "v(xcore.xrow0.ml)": np.zeros_like(time)}
    sae = np.zeros_like(time)
    rise = edge_time(first.edge + macro.SAE_CYCLE["low"], CYCLE)
    sae[(time > rise) & (time < rise + CYCLE)] = VDD
    data["v(sae)"] = sae
    # Word 0 mismatches the first key and matches the all-X warm-up key. Held
    # low, it is right in the first search and wrong only in the warm-up.
    data["v(match0)"] = np.zeros_like(time)
    assert macro.search_figures(data, [first, warm], PATTERN, 1, CYCLE, VDD)[0] == 0
    data["v(match0)"] = np.full_like(time, VDD)
    assert macro.search_figures(data, [first, warm], PATTERN, 1, CYCLE, VDD)[0] == 1


def test_idle_nodes_of_schematic_and_extracted_rows():
    for separator in (".", "_"):
        nodes = macro.idle_nodes(2, separator)
        assert len(nodes) == 2 * (2 + 16)
        assert nodes[:3] == ["xrow0.ml", "xrow0.vgw", f"xrow0.xcell0{separator}md"]
        assert nodes[-1] == f"xrow1.xcell15{separator}md"


def test_idle_start_below_the_idle_level_fails():
    data = ground_data([0.49, 0.22], [[0.0] * 9, [0.0] * 9])
    idle = {"xrow0.vgw": 0.45, "xrow1.vgw": 0.20}
    macro.idle_start_check(data, LOW, idle, 2, CYCLE)
    for low_word in (0, 1):
        lifted = dict(idle, **{f"xrow{low_word}.vgw": 0.60})
        with pytest.raises(MeasurementError, match=f"word {low_word} starts"):
            macro.idle_start_check(data, LOW, lifted, 2, CYCLE)
    with pytest.raises(MeasurementError, match="no idle level"):
        macro.idle_start_check(data, LOW, {"xrow0.vgw": 0.45}, 2, CYCLE)


def test_row_source_of_drawn_and_schematic_netlists():
    assert macro.row_source(EXTRACTED_ROW) == ([], EXTRACTED_ROW)
    rows, text = macro.row_source(".subckt other A\n.ends other\n")
    assert rows == [macro.ROOT / "cells/qat_row.sp"]
    assert ".subckt qat_row" in text
