# ------------------------------------------------------------------------------
# test_macro.py   known answers of the whole-macro search figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from islqcam import macro
from islqcam.energy import MeasurementError
from islqcam.pattern import read_pattern
from islqcam.schedule import CYCLE, bench_schedule, edge_time

VDD = 1.2
PATTERN = read_pattern("tests/cases/search_pattern.txt")
OPERATIONS = [op for op in bench_schedule("fast", len(PATTERN.keys)) if op.kind == "fast"][:2]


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
