# ------------------------------------------------------------------------------
# test_model.py   known answers of the model fit, model run and error figure
# ------------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from islqcam import macro, model
from islqcam.model import BlockFit, ModelError
from islqcam.pattern import WORDS, read_pattern
from islqcam.schedule import CYCLE, bench_schedule, edge_time

PATTERN = read_pattern("tests/cases/search_pattern.txt")
KEYS = list(range(len(PATTERN.keys)))
ROOT = Path.cwd()

# fixed part a search of a block that sees the key, joules
KEYED = [0.9e-12, 0.4e-12, 1.3e-12, 0.7e-12, 1.1e-12, 0.5e-12, 1.2e-12, 0.6e-12]


def matched(words, key):
    return sum(PATTERN.mismatches(word, key) == 0 for word in range(words))


def samples(array, columns, counts=(1, 2)):
    """Block runs of the given word counts, from known fits of two blocks.

    array depends on each row's result, columns on the key alone.
    """
    runs = {}
    for count in counts:
        searches = []
        for key in KEYS:
            rows = matched(count, key)
            searches.append((key, {
                "array": array.fixed + rows * array.match + (count - rows) * array.mismatch,
                "columns": KEYED[key] + columns.fixed + count * columns.match}))
        runs[count] = searches
    return runs


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("match, mismatch", [(0.01e-12, 0.06e-12), (0.06e-12, 0.01e-12)])
def test_fit_recovers_each_row_result_in_its_place(match, mismatch):
    fits = model.fit_blocks(samples(BlockFit(0.2e-12, match, mismatch),
                                    BlockFit(0.0, 0.03e-12, 0.03e-12)), PATTERN)
    assert fits["array"].fixed == pytest.approx(0.2e-12, rel=1e-9)
    assert fits["array"].match == pytest.approx(match, rel=1e-9)
    assert fits["array"].mismatch == pytest.approx(mismatch, rel=1e-9)


def test_fit_gives_a_keyed_block_its_mean_fixed_part_and_one_row_energy():
    fits = model.fit_blocks(samples(BlockFit(0.0, 0.0, 0.05e-12),
                                    BlockFit(0.1e-12, 0.03e-12, 0.03e-12)), PATTERN)
    assert fits["columns"].fixed == pytest.approx(np.mean(KEYED) + 0.1e-12, rel=1e-9)
    assert fits["columns"].match == pytest.approx(0.03e-12, rel=1e-9)
    assert fits["columns"].mismatch == pytest.approx(0.03e-12, rel=1e-9)


def test_fit_keeps_the_sign_of_a_block_that_falls_with_words():
    fits = model.fit_blocks(samples(BlockFit(0.5e-12, -0.02e-12, 0.04e-12),
                                    BlockFit(0.5e-12, -0.01e-12, -0.01e-12)), PATTERN)
    assert fits["array"].match == pytest.approx(-0.02e-12, rel=1e-9)
    assert fits["columns"].match == pytest.approx(-0.01e-12, rel=1e-9)


def test_fit_needs_two_word_counts():
    runs = samples(BlockFit(0.2e-12, 0.01e-12, 0.06e-12), BlockFit(0.0, 0.03e-12, 0.03e-12))
    with pytest.raises(ModelError):
        model.fit_blocks({1: runs[1]}, PATTERN)


def test_fit_refuses_runs_of_other_keys():
    runs = samples(BlockFit(0.2e-12, 0.01e-12, 0.06e-12), BlockFit(0.0, 0.03e-12, 0.03e-12))
    runs[2] = list(reversed(runs[2]))
    with pytest.raises(ModelError):
        model.fit_blocks(runs, PATTERN)


def test_fit_refuses_a_missing_block():
    runs = samples(BlockFit(0.2e-12, 0.01e-12, 0.06e-12), BlockFit(0.0, 0.03e-12, 0.03e-12))
    del runs[2][3][1]["columns"]
    with pytest.raises(ModelError):
        model.fit_blocks(runs, PATTERN)


def test_fit_refuses_an_energy_that_is_not_a_number():
    runs = samples(BlockFit(0.2e-12, 0.01e-12, 0.06e-12), BlockFit(0.0, 0.03e-12, 0.03e-12))
    runs[1][0][1]["array"] = math.nan
    with pytest.raises(ModelError):
        model.fit_blocks(runs, PATTERN)


def test_fit_refuses_runs_that_cannot_separate_match_from_mismatch():
    # word 8 stores X in every bit, so the second row matches every key and
    # no search shows what a mismatching row costs
    words = (PATTERN.words[0], PATTERN.words[8]) + PATTERN.words[1:8] + PATTERN.words[9:]
    pattern = type(PATTERN)(words, PATTERN.keys)
    runs = {count: [(key, {"array": 1e-12 * count}) for key in KEYS] for count in (1, 2)}
    with pytest.raises(ModelError):
        model.fit_blocks(runs, pattern)


def test_model_energy_adds_fixed_rows_and_registers():
    fits = {"array": BlockFit(1e-12, 0.01e-12, 0.06e-12),
            "columns": BlockFit(0.5e-12, 0.02e-12, 0.02e-12)}
    # 4 matching and 12 mismatching rows
    expected = 2.5e-12 + 1e-12 + 4 * 0.01e-12 + 12 * 0.06e-12 + 0.5e-12 + 16 * 0.02e-12
    assert model.model_energy(fits, 2.5e-12, 4) == pytest.approx(expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Block energy of one search
# ------------------------------------------------------------------------------

def test_search_blocks_takes_the_tank_change_from_the_power_clock():
    operations = bench_schedule("lowe", PATTERN)
    end = edge_time(operations[-1].edge + operations[-1].cycles, CYCLE) + CYCLE
    time = np.linspace(0, end, 40001)
    currents = {"vdd": 1e-4, "vddsa": 2e-4, "vddcol": 0.0, "vddwl": 0.0, "vddseq": 0.0,
                "vddpc": 3e-5, "vddg": 0.0}
    data = {"time": time} | {f"i({net})": np.full_like(time, -amperes)
                             for net, amperes in currents.items()}
    # T2 charges at a constant rate, so each search leaves energy in the tank
    data["v(t1)"] = np.full_like(time, 0.4)
    data["v(t2)"] = 0.6 + 0.2 * time / end
    data["v(t3)"] = np.full_like(time, 0.9)
    corner = macro.Corner("typ", Path("."), Path("."), Path("."), 1.2, 1.2)
    capacitance = {"t1": 10e-12, "t2": 10e-12, "t3": 10e-12}
    searches = model.search_blocks(macro, (None, data, operations, capacitance), corner)
    measured = [op for op in operations if op.measured]
    assert [key for key, _ in searches] == KEYS
    for op, (_, blocks) in zip(measured, searches):
        start = edge_time(op.edge, CYCLE)
        stop = edge_time(op.edge + op.cycles, CYCLE)
        frame = stop - start
        tank = 0.5 * 10e-12 * ((0.6 + 0.2 * stop / end) ** 2 - (0.6 + 0.2 * start / end) ** 2)
        assert tank > 0.05 * 1.2 * 3e-5 * frame
        assert blocks["array"] == pytest.approx(1.2 * 1e-4 * frame, rel=1e-6)
        assert blocks["sense_amplifiers"] == pytest.approx(1.2 * 2e-4 * frame, rel=1e-6)
        assert blocks["power_clock"] == pytest.approx(1.2 * 3e-5 * frame - tank, rel=1e-6)


def test_search_blocks_refuses_a_run_without_measured_searches():
    operations = [op for op in bench_schedule("lowe", PATTERN) if not op.measured]
    corner = macro.Corner("typ", Path("."), Path("."), Path("."), 1.2, 1.2)
    with pytest.raises(ModelError):
        model.search_blocks(macro, (None, {}, operations, {}), corner)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

class BlockRunFailed(RuntimeError):
    pass


def bench(tmp_path, failing_words=None):
    def simulate(name, corner, folder, pattern, words, capacitors):
        if words == failing_words:
            raise BlockRunFailed(f"{words} words")
        return ("tanks", words, folder)

    def simulate_registers(kind, corner, folder, pattern):
        return 2e-12

    corner = macro.Corner("typ", tmp_path, Path("."), Path("."), 1.2, 1.2)
    return SimpleNamespace(simulate=simulate, simulate_registers=simulate_registers), corner


def test_runs_put_the_full_core_in_the_bench_folder_and_each_block_in_its_own(tmp_path):
    fake, corner = bench(tmp_path)
    main, runs = model.lowe_runs(fake, corner, PATTERN, WORDS, {})
    assert main == ("tanks", WORDS, tmp_path)
    assert runs["blocks"] == {count: ("tanks", count, tmp_path / f"model_words_{count}")
                              for count in model.BLOCK_WORDS}
    assert runs["registers"] == 2e-12


def test_a_failed_block_run_is_raised_after_the_full_core(tmp_path):
    fake, corner = bench(tmp_path, failing_words=model.BLOCK_WORDS[-1])
    main, runs = model.lowe_runs(fake, corner, PATTERN, WORDS, {})
    assert main == ("tanks", WORDS, tmp_path)
    with pytest.raises(BlockRunFailed):
        model.lowe_figures(fake, main, runs, PATTERN, WORDS, corner)


def test_a_core_of_fewer_words_gives_no_model_figure(tmp_path, capsys):
    fake, corner = bench(tmp_path)
    main, runs = model.lowe_runs(fake, corner, PATTERN, 4, {})
    assert runs is None
    model.lowe_figures(fake, main, runs, PATTERN, 4, corner)
    out, err = capsys.readouterr()
    assert "model_energy_error_pct" not in out
    assert "needs the full core" in err


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def test_operations_write_every_word_then_keep_masked_key_levels():
    lines = model.operation_lines(PATTERN)
    assert lines[1] == "write ffff ffff 1 9"
    assert lines[10] == "write aaaa aaaa 10 9"     # 1X1X..., X stores care 0
    searches = lines[WORDS:]
    assert [line.split()[3] for line in searches] == ["0", "0"] + ["1"] * len(KEYS)
    # the all-X key after 1111... keeps the levels, masks every bit
    assert searches[3].split()[1:3] == ["ffff", "ffff"]
    # X010... keeps bit 15 low from the key before, 0000...0001
    assert searches[7].split()[1:3] == ["2aaa", "8000"]


def model_text(matches, energies, failures=0, mean=None):
    lines = [f"search {k + 1} matches {m} energy_pj {e:.6f}"
             for k, (m, e) in enumerate(zip(matches, energies))]
    mean = sum(energies) / len(energies) if mean is None else mean
    return "\n".join(lines + [f"energy_le_pj = {mean:.6f}", f"failures = {failures}"]) + "\n"


EXPECTED = [sum(PATTERN.expected(key)) for key in KEYS]


def test_parse_model_reads_the_mean_in_joules():
    energies = [8.0 + 0.1 * k for k in KEYS]
    assert model.parse_model(model_text(EXPECTED, energies), PATTERN) == \
        pytest.approx(np.mean(energies) * 1e-12, rel=1e-6)


@pytest.mark.parametrize("text", [
    model_text(EXPECTED, [8.0] * 8, failures=1),
    model_text(EXPECTED[:-1], [8.0] * 7),
    model_text(EXPECTED[:2] + [EXPECTED[2] + 1] + EXPECTED[3:], [8.0] * 8),
    model_text(EXPECTED, [8.0] * 8, mean=9.0),
    model_text(EXPECTED, [8.0] * 8).replace("failures = 0\n", ""),
    "",
])
def test_parse_model_refuses_a_garbled_output(text):
    with pytest.raises(ModelError):
        model.parse_model(text, PATTERN)


def test_model_run_follows_the_equations_on_the_pattern(tmp_path):
    fits = {block: BlockFit(0.1e-12 * (k + 1), 0.01e-12 * k, 0.02e-12 * (7 - k))
            for k, block in enumerate(macro.BLOCK_SOURCES)}
    registers = 2.3e-12
    expected = np.mean([model.model_energy(fits, registers, rows) for rows in EXPECTED])
    measured = model.run_model(model.parameters(fits, registers), PATTERN, tmp_path, ROOT)
    assert measured == pytest.approx(expected, rel=1e-5)


def test_model_run_tells_match_from_mismatch(tmp_path):
    fits = {"array": BlockFit(0.0, 0.05e-12, 0.0)}
    values = model.parameters(fits, 0.0)
    measured = model.run_model(values, PATTERN, tmp_path, ROOT)
    assert measured == pytest.approx(0.05e-12 * np.mean(EXPECTED), rel=1e-5)
    fits = {"array": BlockFit(0.0, 0.0, 0.05e-12)}
    measured = model.run_model(model.parameters(fits, 0.0), PATTERN, tmp_path, ROOT)
    assert measured == pytest.approx(0.05e-12 * (WORDS - np.mean(EXPECTED)), rel=1e-5)


def test_model_run_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(ModelError):
        model.run_model({"LOW_LADDER_PJ": 1.0}, PATTERN, tmp_path, ROOT)


# ------------------------------------------------------------------------------
# Error figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_joules", [8.0e-12, 12.0e-12])
def test_error_is_the_distance_in_percent_of_the_transistors(model_joules):
    assert model.error_pct(model_joules, 10.0e-12) == pytest.approx(20.0, rel=1e-12)


def test_error_is_relative_to_the_transistors_not_the_model():
    assert model.error_pct(10.0e-12, 8.0e-12) == pytest.approx(25.0, rel=1e-12)


@pytest.mark.parametrize("model_joules, transistor", [
    (math.nan, 9e-12), (9e-12, math.nan), (9e-12, 0.0), (9e-12, -1e-12), (math.inf, 9e-12)])
def test_error_refuses_a_missing_or_bad_energy(model_joules, transistor):
    with pytest.raises(ModelError):
        model.error_pct(model_joules, transistor)
