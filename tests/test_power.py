import math

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.power import mean_power_mw


def test_constant_supply():
    time = np.linspace(0, 100e-9, 11)
    assert mean_power_mw(time, np.full(11, 1.8), np.full(11, 1e-3), 0.0, 100e-9) == pytest.approx(1.8)
    assert mean_power_mw(time, np.full(11, 1.8), np.full(11, 1e-3), 13e-9, 57e-9) == pytest.approx(1.8)


@pytest.mark.parametrize("high, low", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_square_current(high, low):
    # 10 ns period, high for the first 2.5 ns, edges written as two points at one instant
    time, current = [], []
    for start in np.arange(10) * 10e-9:
        time += [start, start, start + 2.5e-9, start + 2.5e-9]
        current += [low, high, high, low]
    time, current = np.array(time + [100e-9]), np.array(current + [low])
    voltage = np.full(time.size, 1.8)
    expected = 1.8 * (0.25 * high + 0.75 * low) * 1e3
    assert mean_power_mw(time, voltage, current, 0.0, 100e-9) == pytest.approx(expected)


def test_partial_window_is_interpolated_at_both_ends():
    # current ramps from 0 to 2 mA over 10 ns, window 2.5 to 7.5 ns
    time = np.array([0.0, 10e-9])
    power = mean_power_mw(time, [1.8, 1.8], [0.0, 2e-3], 2.5e-9, 7.5e-9)
    assert power == pytest.approx(1.8 * 1.0)


def test_voltage_and_current_are_multiplied_point_by_point():
    # v rises while i falls, so the mean of the product is not the product of the means
    time = np.linspace(0, 1e-6, 100001)
    voltage = 1.8 + 0.1 * np.sin(2 * np.pi * time / 1e-7)
    current = 2e-3 - 1e-3 * np.sin(2 * np.pi * time / 1e-7)
    assert mean_power_mw(time, voltage, current, 0.0, 1e-6) == pytest.approx(3.6 - 0.05, rel=1e-6)


def test_ngspice_sign_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="wrong sign"):
        mean_power_mw(time, np.full(11, 1.8), np.full(11, -1e-3), 0.0, 100e-9)


@pytest.mark.parametrize("start, end", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 40e-9), (50e-9, 50e-9),
                                        (math.nan, 50e-9)])
def test_window_outside_the_trace_fails(start, end):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError):
        mean_power_mw(time, np.full(11, 1.8), np.full(11, 1e-3), start, end)


@pytest.mark.parametrize(
    "time, voltage, current",
    [
        ([0.0, 1e-9, 2e-9], [1.8, 1.8], [1e-3, 1e-3, 1e-3]),
        ([0.0, 1e-9, 2e-9], [1.8, 1.8, 1.8], [1e-3, math.nan, 1e-3]),
        ([0.0, 2e-9, 1e-9], [1.8, 1.8, 1.8], [1e-3, 1e-3, 1e-3]),
        ([0.0, 1e-9, 2e-9], [1.8, "x", 1.8], [1e-3, 1e-3, 1e-3]),
        ([0.0, 1e-9, 2e-9], [1.8, 1.8, math.inf], [1e-3, 1e-3, 1e-3]),
    ],
)
def test_garbled_trace_fails(time, voltage, current):
    with pytest.raises(MeasurementError):
        mean_power_mw(time, voltage, current, 0.0, 1e-9)
