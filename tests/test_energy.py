# ------------------------------------------------------------------------------
# test_energy.py   known-answer tests of the energy measurement
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from islqcam import energy
from islqcam.energy import MeasurementError

CAP = 2e-12
VOLTS = 1.2
RAMP = 10e-9
TAU = 10e-12


def ramp_charge(points=4001):
    """A capacitor charged from a ramp source through TAU / CAP ohms."""
    time = np.linspace(0.0, 2 * RAMP, points)
    source = VOLTS * np.clip(time / RAMP, 0.0, 1.0)
    slope = VOLTS / RAMP
    rising = CAP * slope * (1 - np.exp(-time / TAU))
    falling = CAP * slope * (1 - math.exp(-RAMP / TAU)) * np.exp(-(time - RAMP) / TAU)
    current = np.where(time <= RAMP, rising, falling)
    return time, source, -current


def ramp_energy():
    """Exact source energy of ramp_charge: the stored energy plus the resistor loss."""
    ratio = TAU / RAMP
    return 0.5 * CAP * VOLTS ** 2 * (1 + 2 * ratio - 2 * ratio ** 2 * (1 - math.exp(-1 / ratio)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ramp_charge_energy():
    time, source, current = ramp_charge()
    measured = energy.supply_energy(time, source, current, 0.0, 2 * RAMP)
    assert measured == pytest.approx(ramp_energy(), rel=0.01)
    assert measured == pytest.approx(0.5 * CAP * VOLTS ** 2, rel=0.03)


def test_step_charge_costs_twice_the_stored_energy():
    time = np.linspace(0.0, 1e-9, 20001)
    current = -(VOLTS / 50.0) * np.exp(-time / (50.0 * CAP))
    measured = energy.supply_energy(time, np.full_like(time, VOLTS), current, 0.0, 1e-9)
    assert measured == pytest.approx(CAP * VOLTS ** 2, rel=0.01)


def test_returned_charge_is_negative_energy():
    time, source, current = ramp_charge()
    measured = energy.supply_energy(time, source, -current, 0.0, 2 * RAMP)
    assert measured == pytest.approx(-ramp_energy(), rel=0.01)


def test_window_edges_interpolated():
    time, source, current = ramp_charge()
    half = energy.supply_energy(time, source, current, 0.0, RAMP / 2)
    assert half == pytest.approx(0.5 * CAP * (VOLTS / 2) ** 2, rel=0.03)


def test_swapped_window_fails():
    time, source, current = ramp_charge()
    with pytest.raises(MeasurementError):
        energy.supply_energy(time, source, current, 2 * RAMP, 0.0)


def test_window_outside_data_fails():
    time, source, current = ramp_charge()
    with pytest.raises(MeasurementError):
        energy.supply_energy(time, source, current, 0.0, 3 * RAMP)


def test_tank_energy_change():
    gained = energy.tank_energy_change([10e-12, 20e-12], [0.4, 0.7], [0.5, 0.6])
    assert gained == pytest.approx(0.5 * 10e-12 * (0.25 - 0.16) + 0.5 * 20e-12 * (0.36 - 0.49))
    with pytest.raises(MeasurementError):
        energy.tank_energy_change([10e-12], [0.4, 0.7], [0.5, 0.6])
    with pytest.raises(MeasurementError):
        energy.tank_energy_change([-1e-12], [0.4], [0.5])


def test_energy_per_operation():
    assert energy.energy_per_operation(10e-12, 2e-12, 4) == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        energy.energy_per_operation(10e-12, 0.0, 0)


# ------------------------------------------------------------------------------
# Worst cases in both orders
# ------------------------------------------------------------------------------

def test_worst_margin_keeps_each_mode_to_its_own_levels():
    # fast: 1.05 - 0.55 = 0.50 V; low: 1.27 - 0.73 = 0.54 V. Pooling the two
    # would give 1.05 - 0.73 = 0.32 V, which neither mode has.
    fast = ([1.10, 1.05], [0.40, 0.55])
    low = ([1.27, 1.30], [0.73, 0.60])
    assert energy.worst_margin({"fast": fast, "low": low}) == pytest.approx(0.50)
    assert energy.worst_margin({"low": low, "fast": fast}) == pytest.approx(0.50)


def test_worst_margin_fails_without_levels():
    with pytest.raises(MeasurementError):
        energy.worst_margin({})
    with pytest.raises(MeasurementError):
        energy.worst_margin({"fast": ([1.1], [])})


def test_sense_margin_takes_the_worst_of_each_side():
    assert energy.sense_margin([1.10, 1.05], [0.60, 0.75]) == pytest.approx(0.30)
    assert energy.sense_margin([1.05, 1.10], [0.75, 0.60]) == pytest.approx(0.30)
    with pytest.raises(MeasurementError):
        energy.sense_margin([], [0.6])


def test_match_errors():
    assert energy.match_errors([1, 0, 1], [1.1, 0.0, 0.1], 0.6) == 1
    assert energy.match_errors([0, 1, 1], [1.1, 0.0, 1.2], 0.6) == 2
    with pytest.raises(MeasurementError):
        energy.match_errors([1, 0], [1.1, float("nan")], 0.6)
    with pytest.raises(MeasurementError):
        energy.match_errors([1, 0], [1.1], 0.6)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1.2 0 -1e-3\n1e-9 1.2 1e-9 -2e-3\n")
    data = energy.read_wrdata(path, ["v", "i"])
    assert data["i"][1] == pytest.approx(-2e-3)


@pytest.mark.parametrize("text", ["", "0 1.2 0\n1e-9 1.2 1e-9\n", "0 1.2 0 x\n1 2 3 4\n",
                                  "0 1.2 0 nan\n1e-9 1 1e-9 2\n", "1e-9 1 1e-9 1\n0 1 0 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        energy.read_wrdata(path, ["v", "i"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        energy.read_wrdata(tmp_path / "absent.txt", ["v", "i"])


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

def test_ngspice_ramp_into_capacitor(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "ramp.sp").write_text(f"""ramp into a capacitor
VS src 0 pwl(0 0 {RAMP} {VOLTS})
R1 src top {TAU / CAP}
C1 top 0 {CAP}
.control
set num_threads=1
tran 2p {2 * RAMP}
wrdata ramp.txt v(src) i(vs)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = energy.read_wrdata(tmp_path / "ramp.txt", ["v", "i"])
    measured = energy.supply_energy(data["time"], data["v"], data["i"], 0.0, 2 * RAMP)
    assert measured == pytest.approx(ramp_energy(), rel=0.01)


# ------------------------------------------------------------------------------
# Tables and instants
# ------------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time i(vdd) v(a)\n 0 -1e-3 0\n 1e-9 -2e-3 1.2\n")
    data = energy.read_table(path, ["i(vdd)", "v(a)"])
    assert data["v(a)"][1] == pytest.approx(1.2)
    assert data["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(b)\n 0 1\n 1 2\n",
                                  " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 1 1\n 0 1\n",
                                  " time v(a)\n 0 1\n 1 inf\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        energy.read_table(path, ["v(a)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        energy.read_table(tmp_path / "absent.txt", ["v(a)"])


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert energy.crossing(time, volts, 0.25, 0.0, 4.0, 1) == pytest.approx(0.25)
    assert energy.crossing(time, volts, 0.25, 0.0, 4.0, -1) == pytest.approx(2.75)
    assert energy.crossing(time, volts, 0.25, 1.0, 4.0, 0) == pytest.approx(2.75)
    assert energy.crossing(time, volts, 0.25, 3.1, 4.0, 0) is None
    with pytest.raises(MeasurementError):
        energy.crossing(time, volts, 0.25, 0.0, 4.0, 2)


def test_sample_outside_data_fails():
    time = np.array([0.0, 1.0])
    assert energy.sample(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        energy.sample(time, np.array([0.0, 2.0]), 1.5)
