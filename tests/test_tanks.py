# ------------------------------------------------------------------------------
# test_tanks.py   known-answer tests of tank settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from islqcam import tanks
from islqcam.energy import MeasurementError


def charging(tau_cycles, final=0.7):
    time = np.linspace(0.0, tanks.CYCLES * tanks.FRAME, 30001)
    return time, final * (1 - np.exp(-time / (tau_cycles * tanks.FRAME)))


def test_exponential_settles_at_three_time_constants():
    time, volts = charging(10.0)
    sampled = tanks.samples(time, volts)
    step = tanks.step_voltage(sampled)
    assert step == pytest.approx(0.7, rel=1e-3)
    # within 5% once exp(-(k + 0.975) / 10) < 0.05, i.e. from cycle 29
    assert tanks.settle_cycle(sampled, step) == 29


def test_slower_tank_sets_the_figure_in_either_order():
    time, fast = charging(5.0)
    _, slow = charging(20.0)
    cycles = [tanks.settle_cycle(tanks.samples(time, v), 0.7) for v in (fast, slow)]
    assert cycles[1] > 2 * cycles[0]
    assert max(cycles) == max(reversed(cycles))


def test_late_excursion_resets_settling():
    sampled = np.full(tanks.CYCLES, 0.7)
    sampled[150] = 0.6
    assert tanks.settle_cycle(sampled, 0.7) == 151
    sampled[150] = 0.8
    assert tanks.settle_cycle(sampled, 0.7) == 151


def test_short_data_fails():
    time = np.linspace(0.0, 100 * tanks.FRAME, 1001)
    with pytest.raises(MeasurementError):
        tanks.samples(time, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        tanks.step_voltage(np.zeros(5))
