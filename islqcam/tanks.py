# ------------------------------------------------------------------------------
# tanks.py   tank step voltages and settling from the tanks bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from islqcam.energy import MeasurementError, read_wrdata, supply_energy

FRAME = 40e-9          # one low-energy search, 32 cycles of 1.25 ns
SAMPLE_PHASE = 39e-9   # both clocks idle at VSS here
CYCLES = 300
TAIL = 20
BAND = 0.05


def samples(time, volts, frames=CYCLES, frame=FRAME, phase=SAMPLE_PHASE):
    """One sample a power-clock cycle, at a fixed phase."""
    instants = np.arange(frames) * frame + phase
    if instants[-1] > time[-1]:
        raise MeasurementError(f"data end at {time[-1]:.3e} s, before cycle {frames}")
    return np.interp(instants, time, volts)


def step_voltage(sampled, tail=TAIL):
    if len(sampled) < tail:
        raise MeasurementError("fewer samples than the averaging tail")
    return float(np.mean(sampled[-tail:]))


def settle_cycle(sampled, step, band=BAND):
    """First cycle after which every sample stays within the band around step."""
    outside = np.nonzero(np.abs(np.asarray(sampled) - step) > band * abs(step))[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "tanks.txt", ["t1", "t2", "t3", "i_vddpc"])
    settle = 0
    for name in ("t1", "t2", "t3"):
        sampled = samples(data["time"], data[name])
        step = step_voltage(sampled)
        settle = max(settle, settle_cycle(sampled, step))
        print(f"{name}_v = {step:.4f}")
    vddpc = float(os.environ.get("SIGNOFF_VDDPC", os.environ.get("SIGNOFF_VDD", "nan")))
    if not np.isfinite(vddpc):
        raise MeasurementError("SIGNOFF_VDDPC is not set")
    start = (CYCLES - TAIL) * FRAME
    joules = supply_energy(data["time"], np.full_like(data["time"], vddpc), data["i_vddpc"],
                           start, CYCLES * FRAME)
    print(f"pc_energy_per_cycle_pj = {joules / TAIL * 1e12:.4f}")
    print(f"settle_cycles = {settle}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tanks: {error}", file=sys.stderr)
        sys.exit(1)
