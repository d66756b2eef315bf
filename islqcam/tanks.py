# ------------------------------------------------------------------------------
# tanks.py   tank settling and power-clock energy of the tanks bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from islqcam import frames
from islqcam.energy import MeasurementError, read_wrdata, supply_energy

CYCLE = frames.CYCLE
FRAME = frames.FRAME_CYCLES["low"] * CYCLE
SAMPLE_PHASE = (frames.FRAME_CYCLES["low"] - 1.2) * CYCLE  # both clocks at VSS
FRAMES = 150
TAIL = 20
BAND = 0.05
TANKS = ("t1", "t2", "t3")

# fast frames after the turn cycle that ends the low-energy run
FAST_FRAME = frames.FRAME_CYCLES["fast"] * CYCLE
FAST_FRAMES = 8
FAST_TAIL = 4

# one-step frames after the fast frames, on the fast frame's timing
ONE_STEP_FRAMES = 6
ONE_STEP_TAIL = 4


def samples(time, volts, frames=FRAMES, frame=FRAME, phase=SAMPLE_PHASE):
    """One sample a frame, at a fixed phase."""
    instants = np.arange(frames) * frame + phase
    if len(time) < 2 or instants[-1] > time[-1]:
        raise MeasurementError(f"data end before the sample of frame {frames}")
    return np.interp(instants, time, volts)


def step_voltage(sampled, tail=TAIL):
    if len(sampled) < tail:
        raise MeasurementError("fewer samples than the averaging tail")
    step = float(np.mean(sampled[-tail:]))
    if not step > 0:
        raise MeasurementError(f"tank step voltage {step} is not positive")
    return step


def settle_frame(sampled, step, band=BAND):
    """Frames run when the sample enters the band around step for good."""
    outside = np.nonzero(np.abs(np.asarray(sampled) - step) > band * step)[0]
    return 1 if len(outside) == 0 else int(outside[-1]) + 2


def tank_figures(data, tanks=TANKS):
    """Step voltage of each tank and the settling of the slowest one."""
    steps = {}
    settle = 0
    for name in tanks:
        sampled = samples(data["time"], data[name])
        steps[name] = step_voltage(sampled)
        settle = max(settle, settle_frame(sampled, steps[name]))
    return steps, settle


def energy_windows():
    """Start, stop and frame count of the low-energy, fast and one-step energy windows."""
    low_stop = (FRAMES - 1) * FRAME + SAMPLE_PHASE
    fast_stop = FRAMES * FRAME + CYCLE + FAST_FRAMES * FAST_FRAME
    one_step_stop = fast_stop + ONE_STEP_FRAMES * FAST_FRAME
    return {"le": (low_stop - TAIL * FRAME, low_stop, TAIL),
            "fast": (fast_stop - FAST_TAIL * FAST_FRAME, fast_stop, FAST_TAIL),
            "one_step": (one_step_stop - ONE_STEP_TAIL * FAST_FRAME, one_step_stop, ONE_STEP_TAIL)}


def frame_energies(data, vddpc, windows=None):
    """Ladder (VDDPC) and gate-drive (VDDG) energy a frame in each window, in joules."""
    windows = energy_windows() if windows is None else windows
    for mode, (start, stop, count) in windows.items():
        if data["time"][-1] < stop:
            raise MeasurementError(f"data end before the last {mode} frame")
    supply = np.full_like(data["time"], vddpc)
    result = {}
    for mode, (start, stop, count) in windows.items():
        for part, column in (("ladder", "i_vddpc"), ("gate", "i_vddg")):
            result[f"{part}_{mode}"] = supply_energy(data["time"], supply, data[column],
                                                     start, stop) / count
    return result


def saving_pct(energy, reference):
    """Energy saved against a reference drive, in percent of the reference."""
    if not (energy > 0 and reference > 0):
        raise MeasurementError(f"frame energies {energy} and {reference} must both be positive")
    return 100.0 * (1.0 - energy / reference)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "tanks.txt", list(TANKS) + ["i_vddpc", "i_vddg"])
    steps, settle = tank_figures(data)
    for name, step in steps.items():
        print(f"{name}_v = {step:.4f}")

    vddpc = float(os.environ.get("SIGNOFF_VDDPC", os.environ.get("SIGNOFF_VDD", "nan")))
    if not np.isfinite(vddpc):
        raise MeasurementError("SIGNOFF_VDDPC is not set")
    energy = frame_energies(data, vddpc)
    for name, joules in energy.items():
        print(f"pc_{name}_pj = {joules * 1e12:.4f}")
    low = energy["ladder_le"] + energy["gate_le"]
    fast = energy["ladder_fast"] + energy["gate_fast"]
    one_step = energy["ladder_one_step"] + energy["gate_one_step"]
    if not fast > 0:
        raise MeasurementError(f"fast-frame energy {fast} is not positive")
    print(f"pc_energy_per_frame_pj = {low * 1e12:.4f}")
    print(f"pc_energy_fast_pj = {fast * 1e12:.4f}")
    print(f"pc_ratio = {low / fast:.4f}")

    # ladder against a one-step drive of the same loads
    ladder_saving = saving_pct(low, one_step)
    fast_saving = saving_pct(fast, one_step)
    print(f"pc_energy_one_step_pj = {one_step * 1e12:.4f}")
    print(f"ladder_saving_pct = {ladder_saving:.2f}")
    print(f"fast_saving_pct = {fast_saving:.2f}")
    print(f"settle_cycles = {settle}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tanks: {error}", file=sys.stderr)
        sys.exit(1)
