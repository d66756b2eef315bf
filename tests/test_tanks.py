# ------------------------------------------------------------------------------
# test_tanks.py   known-answer tests of tank settling and energy
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from islqcam import tanks
from islqcam.energy import MeasurementError


def charging(tau_frames, final=0.7, frames=tanks.FRAMES):
    time = np.linspace(0.0, frames * tanks.FRAME, 30001)
    return time, final * (1 - np.exp(-time / (tau_frames * tanks.FRAME)))


def wrdata_text(time, columns):
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in values) for t, values in zip(time, zip(*columns))]
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Sampling and settling
# ------------------------------------------------------------------------------

def test_exponential_settles_in_thirty_frames():
    time, volts = charging(10.0)
    sampled = tanks.samples(time, volts)
    step = tanks.step_voltage(sampled)
    assert step == pytest.approx(0.7, rel=1e-3)
    # The sample of frame k (from 1) lies at (k - 0.0375) frames and is
    # within 5% once exp(-(k - 0.0375) / 10) < 0.05, so from frame 30.
    assert tanks.settle_frame(sampled, step) == 30


def test_sample_phase_is_late_in_the_frame():
    # a tank that jumps at mid-frame is seen in the sample of that same frame
    time = np.linspace(0.0, tanks.FRAMES * tanks.FRAME, 60001)
    volts = np.where(time > 40.5 * tanks.FRAME, 0.5, 0.0)
    sampled = tanks.samples(time, volts)
    assert sampled[39] == pytest.approx(0.0)
    assert sampled[40] == pytest.approx(0.5)
    assert tanks.settle_frame(sampled, 0.5) == 41


def test_band_is_relative_to_the_step():
    sampled = np.full(tanks.FRAMES, 0.7)
    sampled[80] = 0.7 * 1.049
    assert tanks.settle_frame(sampled, 0.7) == 1
    sampled[80] = 0.7 * 1.051
    assert tanks.settle_frame(sampled, 0.7) == 82
    sampled[80] = 0.7 * 0.949
    assert tanks.settle_frame(sampled, 0.7) == 82


def test_slowest_tank_sets_the_figure_in_either_order():
    time, fast = charging(5.0)
    _, slow = charging(20.0)
    slow_alone = tanks.settle_frame(tanks.samples(time, slow), tanks.step_voltage(tanks.samples(time, slow)))
    fast_alone = tanks.settle_frame(tanks.samples(time, fast), tanks.step_voltage(tanks.samples(time, fast)))
    assert slow_alone > 2 * fast_alone
    for first, second in ((fast, slow), (slow, fast)):
        data = {"time": time, "t1": first, "t2": second, "t3": first}
        steps, settle = tanks.tank_figures(data)
        assert settle == slow_alone
        assert steps["t1"] == pytest.approx(steps["t3"])


def test_step_voltage_is_the_tail_mean():
    sampled = np.concatenate((np.zeros(tanks.FRAMES - tanks.TAIL), np.linspace(0.6, 0.8, tanks.TAIL)))
    assert tanks.step_voltage(sampled) == pytest.approx(0.7)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_short_data_fails():
    time = np.linspace(0.0, 100 * tanks.FRAME, 1001)
    with pytest.raises(MeasurementError):
        tanks.samples(time, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        tanks.step_voltage(np.zeros(5))


def test_discharged_tank_fails():
    with pytest.raises(MeasurementError):
        tanks.step_voltage(np.zeros(tanks.FRAMES))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDPC", "1.2")
    with pytest.raises(MeasurementError):
        tanks.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDPC", "1.2")
    (tmp_path / "tanks.txt").write_text("0 0.1 0 0.2\n1e-9 nonsense 1e-9 0.3\n")
    with pytest.raises(MeasurementError):
        tanks.main()
    (tmp_path / "tanks.txt").write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 0.3\n")
    with pytest.raises(MeasurementError):
        tanks.main()


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def bench_file(path, one_step_ladder=-8e-3, one_step_gate=-1e-3):
    """A tanks.txt with constant supply currents in each part of the run."""
    stop = tanks.energy_windows()["one_step"][1] + tanks.FAST_FRAME
    time = np.linspace(0.0, stop, 30001)
    t2 = 0.7 * (1 - np.exp(-time / (10.0 * tanks.FRAME)))
    t1 = 0.5 * (1 - np.exp(-time / (5.0 * tanks.FRAME)))
    t3 = 0.95 * (1 - np.exp(-time / (5.0 * tanks.FRAME)))
    # From a 1.2 V supply over 40 ns, 1 mA is 48 pJ a frame, and over 10 ns 12 pJ.
    low_end = tanks.FRAMES * tanks.FRAME
    one_step_start = tanks.energy_windows()["fast"][1] + tanks.FAST_FRAME
    ladder = np.select([time < low_end, time < one_step_start], [-1e-3, -2e-3], one_step_ladder)
    gate = np.select([time < low_end, time < one_step_start], [-0.25e-3, -1e-3], one_step_gate)
    path.write_text(wrdata_text(time, [t1, t2, t3, ladder, gate]))


def test_main_prints_known_figures(tmp_path, monkeypatch, capsys):
    bench_file(tmp_path / "tanks.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDPC", "1.2")
    tanks.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["t1_v"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["t2_v"]) == pytest.approx(0.7, rel=1e-3)
    assert float(printed["t3_v"]) == pytest.approx(0.95, rel=1e-3)
    assert float(printed["pc_ladder_le_pj"]) == pytest.approx(48.0, rel=1e-3)
    assert float(printed["pc_gate_le_pj"]) == pytest.approx(12.0, rel=1e-3)
    assert float(printed["pc_ladder_fast_pj"]) == pytest.approx(24.0, rel=1e-3)
    assert float(printed["pc_gate_fast_pj"]) == pytest.approx(12.0, rel=1e-3)
    assert float(printed["pc_energy_per_frame_pj"]) == pytest.approx(60.0, rel=1e-3)
    assert float(printed["pc_ratio"]) == pytest.approx(60.0 / 36.0, rel=1e-3)
    assert int(printed["settle_cycles"]) == 30
    assert float(printed["pc_ladder_one_step_pj"]) == pytest.approx(96.0, rel=1e-3)
    assert float(printed["pc_gate_one_step_pj"]) == pytest.approx(12.0, rel=1e-3)
    assert float(printed["pc_energy_one_step_pj"]) == pytest.approx(108.0, rel=1e-3)
    assert float(printed["ladder_saving_pct"]) == pytest.approx(100 * (1 - 60.0 / 108.0), abs=0.01)
    assert float(printed["fast_saving_pct"]) == pytest.approx(100 * (1 - 36.0 / 108.0), abs=0.01)


def test_one_step_drive_drawing_nothing_fails(tmp_path, monkeypatch):
    # a one-step window with no supply current, or with charge flowing back
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDPC", "1.2")
    for current in (0.0, 8e-3):
        bench_file(tmp_path / "tanks.txt", one_step_ladder=current, one_step_gate=current)
        with pytest.raises(MeasurementError):
            tanks.main()


def test_data_ending_in_the_fast_frames_fails():
    time = np.linspace(0.0, tanks.FRAMES * tanks.FRAME + 20e-9, 3001)
    data = {"time": time, "i_vddpc": np.zeros_like(time), "i_vddg": np.zeros_like(time)}
    with pytest.raises(MeasurementError):
        tanks.frame_energies(data, 1.2)


# ------------------------------------------------------------------------------
# Ladder against a one-step drive
# ------------------------------------------------------------------------------

LOAD = 2e-12
SUPPLY = 1.2
TAU = 0.02e-9


def frame_starts():
    """Start of every low-energy, fast and one-step frame of the bench."""
    low = [frame * tanks.FRAME for frame in range(tanks.FRAMES)]
    fast_start = tanks.FRAMES * tanks.FRAME + tanks.CYCLE
    fast = [fast_start + frame * tanks.FAST_FRAME for frame in range(tanks.FAST_FRAMES)]
    one_start = fast_start + tanks.FAST_FRAMES * tanks.FAST_FRAME
    one_step = [one_start + frame * tanks.FAST_FRAME for frame in range(tanks.ONE_STEP_FRAMES)]
    return low, fast, one_step


def ideal_ladder():
    """VDDPC current of an ideal capacitor charged from ideal tanks.

    Only the last step of a rise draws on the supply, a charge C V / N for N
    equal steps, so a frame costs C V^2 / N: four steps in the low-energy
    frame, two in the fast frame and one in the one-step frame.
    """
    low, fast, one_step = frame_starts()
    pulses = ([(start + 7 * tanks.CYCLE, 4) for start in low]
              + [(start + tanks.CYCLE, 2) for start in fast]
              + [(start + tanks.CYCLE, 1) for start in one_step])
    local = np.linspace(0.0, 25 * TAU, 801)
    times, currents = [np.array([0.0])], [np.array([0.0])]
    for start, steps in pulses:
        charge = LOAD * SUPPLY / steps
        times += [np.array([start - 1e-15]), start + local]
        currents += [np.array([0.0]), -charge / TAU * np.exp(-local / TAU)]
    end = one_step[-1] + 2 * tanks.FAST_FRAME
    time = np.concatenate(times + [np.array([end])])
    current = np.concatenate(currents + [np.array([0.0])])
    return {"time": time, "i_vddpc": current, "i_vddg": np.zeros_like(time)}


def test_ideal_ladder_costs_cv2_over_the_steps():
    energy = tanks.frame_energies(ideal_ladder(), SUPPLY)
    full = LOAD * SUPPLY ** 2
    assert energy["ladder_one_step"] == pytest.approx(full, rel=1e-3)
    assert energy["ladder_fast"] == pytest.approx(full / 2, rel=1e-3)
    assert energy["ladder_le"] == pytest.approx(full / 4, rel=1e-3)
    assert energy["gate_one_step"] == pytest.approx(0.0, abs=1e-18)
    low = energy["ladder_le"] + energy["gate_le"]
    one_step = energy["ladder_one_step"] + energy["gate_one_step"]
    assert tanks.saving_pct(low, one_step) == pytest.approx(75.0, abs=0.1)


def test_one_step_window_holds_the_one_step_frames():
    _, fast, one_step = frame_starts()
    start, stop, count = tanks.energy_windows()["one_step"]
    assert start >= fast[-1] + tanks.FAST_FRAME
    assert stop == pytest.approx(one_step[-1] + tanks.FAST_FRAME)
    assert (stop - start) == pytest.approx(count * tanks.FAST_FRAME)


def test_swapped_or_missing_one_step_window_fails():
    data = ideal_ladder()
    start, stop, count = tanks.energy_windows()["one_step"]
    with pytest.raises(MeasurementError):
        tanks.frame_energies(data, SUPPLY, {"one_step": (stop, start, count)})
    short = data["time"] < start
    with pytest.raises(MeasurementError):
        tanks.frame_energies({name: values[short] for name, values in data.items()}, SUPPLY)


def test_saving_needs_both_energies():
    assert tanks.saving_pct(1.0, 4.0) == pytest.approx(75.0)
    assert tanks.saving_pct(4.0, 1.0) == pytest.approx(-300.0)
    for energy, reference in ((0.0, 4.0), (1.0, 0.0), (1.0, -4.0), (float("nan"), 4.0)):
        with pytest.raises(MeasurementError):
            tanks.saving_pct(energy, reference)


# ------------------------------------------------------------------------------
# Generated benches and tables
# ------------------------------------------------------------------------------

def load_generator():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "scripts" / "make_tanks_bench.py"
    spec = importlib.util.spec_from_file_location("make_tanks_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("path, writer", [("benches/tanks.sp", "tanks_deck"),
                                          ("benches/switches.sp", "switches_deck"),
                                          ("rtl/frame_tables.svh", "svh"),
                                          ("benches/seq_cosim.sp", "cosim_deck")])
def test_generated_files_are_current(path, writer):
    generator = load_generator()
    text = (generator.ROOT / path).read_text()
    assert text == "\n".join(getattr(generator, writer)()) + "\n"


def test_low_frame_follows_the_table():
    from islqcam import frames
    generator = load_generator()
    low = frames.frame("low")
    assert [row["pcs"] for row in low[:13]] == ["VSS"] + ["T1"] * 2 + ["T2"] * 2 + ["T3"] * 2 + ["VDDPC"] * 6
    assert [row["pcc"] for row in low[:14]] == (["VSS"] * 5 + ["T1"] * 2 + ["T2"] * 2 + ["T3"] * 2
                                                + ["VDDPC"] * 2 + ["T3"])
    assert [cycle for cycle, row in enumerate(low) if row["sae"]] == [12]
    assert [cycle for cycle, row in enumerate(low) if row["eval"]] == [4]
    assert not any(row["clr"] for row in low)
    # PCS_S1 is high from the edge of cycle 1 to that of cycle 3, and from 19 to 21
    points = generator.pwl_points(generator.select_waveform(low, "pcs", 1))
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value == 1 and before == 0]
    assert rises == pytest.approx([1 * 1.25e-9 + 0.15e-9, 19 * 1.25e-9 + 0.15e-9])


def select_levels(text, output, index, instant):
    """Select level at an instant of the tanks deck, repeated frame and series source summed."""
    def points(name):
        wave = re.search(rf"^V{name} \S+ \S+ pwl\((.*?)\)", text, re.M).group(1).split()
        return [(float(time[:-1]) * 1e-9, {"0": 0, "{vdd}": 1, "{-vdd}": -1}[value])
                for time, value in zip(wave[0::2], wave[1::2])]

    def value(corners, time):
        return float(np.interp(time, [t for t, _ in corners], [v for _, v in corners]))

    frame = points(f"{output.upper()}_S{index}")
    repeat, end = frame[1][0], frame[-1][0]
    folded = instant if instant <= end else repeat + (instant - end) % (end - repeat)
    return value(frame, folded) + value(points(f"FAST{output.upper()}_S{index}"), instant)


def test_one_step_frames_drive_the_rails_only():
    from islqcam import frames
    generator = load_generator()
    text = (generator.ROOT / "benches/tanks.sp").read_text()
    sequence = generator.tanks_sequence()
    one_step = generator.one_step_frame()
    first = len(sequence) - tanks.ONE_STEP_FRAMES * len(one_step)
    for cycle in range(first, len(sequence)):
        instant = (cycle + 0.6) * frames.CYCLE
        row = sequence[cycle]
        for output in ("pcs", "pcc"):
            levels = [select_levels(text, output, index, instant) for index in range(5)]
            wanted = [int(frames.LEVELS[index] == row[output]) for index in range(5)]
            assert levels == pytest.approx(wanted, abs=1e-9), (cycle, output)
            assert row[output] in ("VSS", "VDDPC")
    assert [row["pcs"] for row in one_step] == ["VSS"] + ["VDDPC"] * 4 + ["VSS"] * 3
    assert [row["pcc"] for row in one_step] == ["VSS"] * 2 + ["VDDPC"] * 2 + ["VSS"] * 4
    assert all(row["fast"] for row in one_step)


def test_pcc_rises_only_to_a_level_pcs_has_reached():
    from islqcam import frames
    levels = [(frames.LEVELS.index(row["pcs"]), frames.LEVELS.index(row["pcc"]))
              for row in load_generator().tanks_sequence()]
    for (pcs_before, pcc_before), (pcs, pcc) in zip(levels, levels[1:]):
        assert pcc <= pcs
        if pcc > pcc_before:
            assert pcs_before >= pcc


def test_max_device_v_leaves_out_the_one_step_frames():
    text = "\n".join(load_generator().tanks_deck())
    line = re.search(r"^let max_device_v = (.*)$", text, re.M).group(1)
    assert "max_device_v_le" in line and "max_device_v_fast" in line
    assert "one_step" not in line
    assert 'echo "max_device_v_one_step = $&max_device_v_one_step"' in text


def test_row_bench_is_current(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    target = tmp_path / "row.sp"
    subprocess.run([sys.executable, str(root / "scripts/make_row_bench.py"), str(target)],
                   cwd=root, check=True)
    assert target.read_text() == (root / "benches/row.sp").read_text()


def test_row_bench_sae_follows_the_fast_table():
    import re
    from pathlib import Path
    from islqcam import frames
    text = (Path(__file__).resolve().parent.parent / "benches/row.sp").read_text()
    wave = re.search(r"^VSAE sae_q 0 pwl\((.*?)\)", text, re.M | re.S).group(1)
    values = [float(v[:-1]) if v.endswith("n") else v for v in wave.replace("+", " ").split()]
    times = values[0::2]
    levels = values[1::2]
    rises = [times[k] for k in range(1, len(levels)) if levels[k] != "0" and levels[k - 1] == "0"]
    cycle = frames.CYCLE * 1e9
    # the first search starts at cycle 2 + 9 after a write; SAE rises at its cycle 3
    first = 0.5 + (2 + len(frames.WRITE_PCS) + frames.sae_cycle("fast")) * cycle
    assert rises[0] == pytest.approx(first + 0.248 + 0.05, abs=1e-3)


def test_turn_cycle_before_a_fast_search():
    from islqcam import frames
    rows = frames.rows(["low", "fast", "fast", "write", "fast"])
    assert len(rows) == 32 + 1 + 8 + 8 + 9 + 8
    assert rows[32]["fast"] == 1 and rows[32]["pcs"] == "VSS"
    assert rows[33]["pcs"] == "T2"
