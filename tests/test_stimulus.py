# ------------------------------------------------------------------------------
# test_stimulus.py   pin timing and key levels of the macro benches
# ------------------------------------------------------------------------------

import pytest

from islqcam.pattern import read_pattern
from islqcam.schedule import CYCLE, EDGE, bench_schedule, edge_time
from islqcam.stimulus import clock_ticks, waveforms

PATTERN = read_pattern("tests/cases/search_pattern.txt")


def level_at(wave, time):
    level = wave.points[0][1]
    for instant, value in wave.points:
        if instant <= time:
            level = value
    return level


def test_request_straddles_the_sampling_edge():
    operations = bench_schedule("fast", PATTERN)
    pins, _ = waveforms(operations, PATTERN, CYCLE)
    search = next(op for op in operations if op.kind == "fast")
    sampling = edge_time(search.edge, CYCLE)
    assert level_at(pins["SRCH"], sampling - CYCLE / 2 + EDGE) == 1
    assert level_at(pins["SRCH"], sampling) == 1
    assert level_at(pins["SRCH"], sampling + CYCLE / 2 - EDGE) == 1
    assert level_at(pins["SRCH"], sampling - CYCLE) == 0
    assert level_at(pins["SRCH"], sampling + CYCLE) == 0


def test_masked_key_keeps_its_last_level():
    operations = bench_schedule("fast", PATTERN)
    pins, _ = waveforms(operations, PATTERN, CYCLE)
    searches = [op for op in operations if op.kind == "fast"]
    assert PATTERN.keys[0] == "1" * 16 and PATTERN.keys[1] == "X" * 16
    masked = edge_time(searches[1].edge, CYCLE)
    assert all(level_at(pins[f"KEY{i}"], masked) == 1 for i in range(16))
    assert all(level_at(pins[f"KMASK{i}"], masked) == 1 for i in range(16))
    unmasked = edge_time(searches[2].edge, CYCLE)
    assert [level_at(pins[f"KMASK{i}"], unmasked) for i in range(16)] == [0] * 16


def test_write_sets_address_and_care():
    operations = bench_schedule("fast", PATTERN)
    pins, _ = waveforms(operations, PATTERN, CYCLE)
    write = next(op for op in operations if op.kind == "write" and op.index == 9)
    sampling = edge_time(write.edge, CYCLE)
    assert [level_at(pins[f"WADDR{i}"], sampling) for i in range(4)] == [1, 0, 0, 1]
    # word 9 is 10101010XXXXXXXX, bit 15 first
    assert [level_at(pins[f"WCARE{i}"], sampling) for i in range(16)] == [0] * 8 + [1] * 8
    assert [level_at(pins[f"WDATA{i}"], sampling) for i in (15, 14, 8)] == [1, 0, 0]


def test_overlapping_changes_fail():
    operations = bench_schedule("fast", PATTERN)
    with pytest.raises(ValueError):
        waveforms(operations, PATTERN, EDGE / 2)


def test_clock_ticks_sit_on_rising_edges():
    lines = clock_ticks(CYCLE, 10 * CYCLE)
    source = next(line for line in lines if line.startswith("VTICK"))
    times = [float(field[:-1]) * 1e-9 for field in source[source.index("(") + 1:-1].split()[::2]]
    assert times == pytest.approx([edge_time(edge, CYCLE) for edge in range(11)], abs=1e-14)
