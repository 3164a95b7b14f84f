import numpy as np
import pytest

from analysis import MeasurementError
from analysis.switching import clock_edge_near, crossing_voltage, first_rise, rise_above

TIME = np.linspace(0, 10e-9, 1001)


# CROSSING

def test_low_crossing_found():
    falling = np.clip(1.8 - (TIME - 2e-9) / 0.2e-9 * 1.8, 0, 1.8)
    rising = np.clip((TIME - 2.18e-9) / 0.2e-9 * 1.8, 0, 1.8)
    # the falling gate is at 0.18 V when the other starts to rise at the same slope, so they meet at 0.09 V
    assert crossing_voltage(TIME, falling, rising, 1e-9, 5e-9) == pytest.approx(0.09, abs=1e-3)


def test_midrail_crossing_found_either_order():
    falling = np.clip(1.8 - (TIME - 2e-9) / 0.2e-9 * 1.8, 0, 1.8)
    rising = np.clip((TIME - 2e-9) / 0.2e-9 * 1.8, 0, 1.8)
    assert crossing_voltage(TIME, falling, rising, 1e-9, 5e-9) == pytest.approx(0.9, abs=1e-3)
    assert crossing_voltage(TIME, rising, falling, 1e-9, 5e-9) == pytest.approx(0.9, abs=1e-3)


def test_no_crossing_fails():
    flat = np.full_like(TIME, 1.8)
    with pytest.raises(MeasurementError):
        crossing_voltage(TIME, flat, np.zeros_like(TIME), 1e-9, 5e-9)


def test_two_crossings_fail():
    wave = np.sin(2 * np.pi * TIME / 4e-9)
    with pytest.raises(MeasurementError):
        crossing_voltage(TIME, wave, -wave, 0.5e-9, 9e-9)


# RISE OF THE COMMON NODE

def test_rise_above_reference():
    node = 0.8 + 0.05 * np.exp(-((TIME - 4e-9) / 0.3e-9) ** 2)
    assert rise_above(TIME, node, 1e-9, 3e-9, 6e-9) == pytest.approx(0.05, rel=1e-3)


def test_dip_gives_no_rise():
    node = 0.8 - 0.05 * np.exp(-((TIME - 4e-9) / 0.3e-9) ** 2)
    assert rise_above(TIME, node, 1e-9, 3e-9, 6e-9) == pytest.approx(0.0, abs=1e-9)


def test_window_outside_fails():
    with pytest.raises(MeasurementError):
        rise_above(TIME, np.zeros_like(TIME), 1e-9, 8e-9, 12e-9)


# CLOCK EDGE

def test_edge_near_nominal():
    clock = np.where((TIME % 4e-9) < 2e-9, 0.0, 1.8)
    assert clock_edge_near(TIME, clock, 6.1e-9, 0.9) == pytest.approx(6e-9, abs=2e-11)
    assert clock_edge_near(TIME, clock, 1.9e-9, 0.9) == pytest.approx(2e-9, abs=2e-11)


def test_falling_edge_near_nominal():
    clock = np.where((TIME % 4e-9) < 2e-9, 0.0, 1.8)
    assert clock_edge_near(TIME, clock, 4.1e-9, 0.9, falling=True) == pytest.approx(4e-9, abs=2e-11)
    assert clock_edge_near(TIME, clock, 7.6e-9, 0.9, falling=True) == pytest.approx(8e-9, abs=2e-11)


def test_rising_edge_is_not_taken_for_a_falling_one():
    clock = np.where((TIME % 4e-9) < 2e-9, 0.0, 1.8)
    with pytest.raises(MeasurementError, match="falling"):
        clock_edge_near(TIME, clock, 6.1e-9, 0.9, falling=True)


def test_edge_far_from_nominal_fails():
    clock = np.where((TIME % 4e-9) < 2e-9, 0.0, 1.8)
    with pytest.raises(MeasurementError):
        clock_edge_near(TIME, clock, 4e-9, 0.9)


def test_garbled_trace_fails():
    with pytest.raises(MeasurementError):
        crossing_voltage(TIME, np.full_like(TIME, np.nan), np.zeros_like(TIME), 1e-9, 5e-9)


# ENABLE EDGE

def test_first_rise_through_half_the_final_value():
    # 0 to 1.62 V over 3 to 3.2 ns, so the 0.81 V point is at 3.1 ns
    enable = np.interp(TIME, [3e-9, 3.2e-9], [0.0, 1.62])
    assert first_rise(TIME, enable) == pytest.approx(3.1e-9, abs=1e-13)


def test_first_of_two_rises_is_taken():
    enable = np.interp(TIME, [2e-9, 2.2e-9, 4e-9, 4.2e-9, 6e-9, 6.2e-9], [0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert first_rise(TIME, enable) == pytest.approx(2.1e-9, abs=1e-13)


@pytest.mark.parametrize("enable", [
    np.interp(TIME, [3e-9, 3.2e-9], [1.8, 0.0]),
    np.full_like(TIME, 1.8),
    np.interp(TIME, [3e-9, 3.2e-9], [1.0, 1.8]),
])
def test_enable_that_never_rises_fails(enable):
    with pytest.raises(MeasurementError):
        first_rise(TIME, enable)
