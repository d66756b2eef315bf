# ------------------------------------------------------------------------------
# energy.py   supply energy and matchline figures from ngspice data
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy import integrate


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one (time, value) column pair per name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {"time": time} | {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    expected = ["time"] + list(names)
    if header != expected:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")
    if table.shape[0] < 2 or table.shape[1] != len(expected):
        raise MeasurementError(f"{path}: table of shape {table.shape} for {len(expected)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, k] for k, name in enumerate(expected)}


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def _window(time, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError("window edge is not a number")
    if stop <= start:
        raise MeasurementError(f"window stop {stop} is not after start {start}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start}..{stop} lies outside the data {time[0]}..{time[-1]}")
    inner = time[(time > start) & (time < stop)]
    return np.concatenate(([start], inner, [stop]))


def supply_energy(time, voltage, source_current, start, stop):
    """Energy delivered by a voltage source between two times, in joules.

    ngspice reports the current of a voltage source as flowing into its
    positive terminal, so a source that delivers power shows a negative
    current and the delivered energy is the integral of -v * i.
    """
    points = _window(time, start, stop)
    power = -np.interp(points, time, voltage) * np.interp(points, time, source_current)
    return float(integrate.trapezoid(power, points))


def stored_energy(capacitance, voltage):
    return 0.5 * capacitance * voltage ** 2


def tank_energy_change(capacitances, start_voltages, stop_voltages):
    """Energy added to the tanks between two samples, in joules."""
    if not (len(capacitances) == len(start_voltages) == len(stop_voltages)):
        raise MeasurementError("tank lists differ in length")
    if any(c <= 0 for c in capacitances):
        raise MeasurementError("tank capacitance must be positive")
    return float(sum(stored_energy(c, b) - stored_energy(c, a)
                     for c, a, b in zip(capacitances, start_voltages, stop_voltages)))


def energy_per_operation(supply_joules, tank_joules, operations):
    """Supply energy less the energy left in the tanks, per operation."""
    if operations <= 0:
        raise MeasurementError("no operations in the window")
    return (supply_joules - tank_joules) / operations


# ------------------------------------------------------------------------------
# Waveform instants
# ------------------------------------------------------------------------------

def sample(time, volts, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"sample at {instant} lies outside the data {time[0]}..{time[-1]}")
    return float(np.interp(instant, time, volts))


def crossing(time, volts, level, start, stop, direction):
    """First time in start..stop at which volts crosses level.

    direction is +1 for a rising crossing, -1 for a falling one and 0 for
    either. Returns None when there is no crossing in the window.
    """
    if direction not in (-1, 0, 1):
        raise MeasurementError(f"direction {direction} is not -1, 0 or 1")
    points = _window(time, start, stop)
    values = np.interp(points, time, volts) - level
    below = values[:-1] < 0
    above = values[1:] >= 0
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    candidates = {1: rising, -1: falling, 0: np.union1d(rising, falling)}[direction]
    if len(candidates) == 0:
        return None
    k = int(candidates[0])
    v0, v1 = values[k], values[k + 1]
    return float(points[k] + (points[k + 1] - points[k]) * (-v0) / (v1 - v0))


# ------------------------------------------------------------------------------
# Matchline figures
# ------------------------------------------------------------------------------

def sense_margin(full_match_volts, single_mismatch_volts):
    """Lowest full-match matchline less the highest single-bit-mismatch one."""
    if len(full_match_volts) == 0 or len(single_mismatch_volts) == 0:
        raise MeasurementError("sense margin needs both full matches and single mismatches")
    return float(min(full_match_volts) - max(single_mismatch_volts))


def worst_margin(levels_by_mode):
    """Worst sense margin over modes, each mode against its own levels.

    levels_by_mode maps a mode to (full-match volts, single-mismatch volts);
    the levels of different modes are never compared with each other.
    """
    if not levels_by_mode:
        raise MeasurementError("no mode gave matchline levels")
    return min(sense_margin(matches, singles) for matches, singles in levels_by_mode.values())


def match_errors(expected, measured, threshold):
    """Count words whose latched output is on the wrong side of the threshold."""
    if len(expected) != len(measured):
        raise MeasurementError("expected and measured words differ in number")
    errors = 0
    for want, volts in zip(expected, measured):
        if not math.isfinite(volts):
            raise MeasurementError("a match output was not measured")
        errors += int((volts > threshold) != bool(want))
    return errors
