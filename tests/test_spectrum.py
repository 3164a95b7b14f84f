import math

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.spectrum import sfdr_dbc

PERIOD = 10e-9
RECORD = 128 * PERIOD
FINE = 64  # trace points per clock period


def fine_time(periods=128, start=0.0):
    return start + np.arange(periods * FINE + 1) * (PERIOD / FINE)


def tone(time, harmonic, level_dbc, phase=0.3, start=0.0):
    cycles = 13 * (time - start) / RECORD
    spur = 10 ** (level_dbc / 20) * np.sin(2 * np.pi * harmonic * cycles + 1.1)
    return 0.2 + 0.4 * (np.sin(2 * np.pi * cycles + phase) + spur)


# HARMONICS
@pytest.mark.parametrize("harmonic, level", [(2, -50.0), (3, -43.0)])
def test_single_harmonic(harmonic, level):
    time = fine_time()
    assert sfdr_dbc(time, tone(time, harmonic, level), 0.0, PERIOD) == pytest.approx(-level, abs=0.05)


def test_worst_of_two_spurs_in_either_order():
    time = fine_time()
    second = 10 ** (-52 / 20) * np.sin(2 * np.pi * 26 * time / RECORD)
    third = 10 ** (-47 / 20) * np.sin(2 * np.pi * 39 * time / RECORD)
    carrier = np.sin(2 * np.pi * 13 * time / RECORD)
    assert sfdr_dbc(time, carrier + second + third, 0.0, PERIOD) == pytest.approx(47.0, abs=0.05)

    second = 10 ** (-47 / 20) * np.sin(2 * np.pi * 26 * time / RECORD)
    third = 10 ** (-52 / 20) * np.sin(2 * np.pi * 39 * time / RECORD)
    assert sfdr_dbc(time, carrier + second + third, 0.0, PERIOD) == pytest.approx(47.0, abs=0.05)


def test_record_starts_late_in_the_trace():
    start = 37 * PERIOD
    time = fine_time(periods=200)
    value = tone(time, 2, -50.0, start=start)
    assert sfdr_dbc(time, value, start, PERIOD) == pytest.approx(50.0, abs=0.05)


def test_spur_above_the_clock_nyquist_is_ignored():
    # Bin 70 lies in the second zone and must not count, bin 60 must.
    time = fine_time()
    carrier = np.sin(2 * np.pi * 13 * time / RECORD)
    high = 10 ** (-30 / 20) * np.sin(2 * np.pi * 70 * time / RECORD)
    low = 10 ** (-55 / 20) * np.sin(2 * np.pi * 60 * time / RECORD)
    assert sfdr_dbc(time, carrier + high + low, 0.0, PERIOD) == pytest.approx(55.0, abs=0.05)


# IDEAL 8-BIT DAC
def staircase(periods=128):
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 13 * np.arange(128) / 128))
    time = fine_time(periods)
    held = np.minimum(np.arange(time.size) // FINE, periods - 1)
    return time, codes[held % 128]


def test_ideal_eight_bit_staircase():
    # The held staircase weights bin 33, the largest quantisation spur, by sinc(33/128) against
    # sinc(13/128) for the tone, which lifts the 57.41 dBc of the sampled codes to 58.23 dBc.
    time, value = staircase()
    assert sfdr_dbc(time, value, 0.0, PERIOD) == pytest.approx(58.230, abs=0.01)


def test_ideal_eight_bit_codes_sampled_once_a_period():
    time, value = staircase()
    assert sfdr_dbc(time, value, PERIOD / 2, PERIOD, points=1) == pytest.approx(57.408, abs=0.01)


# FAILURES
def test_short_record_fails():
    time, value = staircase(periods=127)
    with pytest.raises(MeasurementError, match="record needs"):
        sfdr_dbc(time, value, 0.0, PERIOD)


def test_record_starting_before_the_trace_fails():
    time, value = staircase(periods=130)
    with pytest.raises(MeasurementError, match="record needs"):
        sfdr_dbc(time + PERIOD, value, 0.5 * PERIOD, PERIOD)


def test_tone_at_the_wrong_bin_fails():
    time = fine_time()
    value = np.sin(2 * np.pi * 11 * time / RECORD)
    with pytest.raises(MeasurementError, match="largest bin is 11"):
        sfdr_dbc(time, value, 0.0, PERIOD)


def test_tone_outside_the_first_zone_fails():
    with pytest.raises(MeasurementError):
        sfdr_dbc(fine_time(), np.zeros(128 * FINE + 1), 0.0, PERIOD, tone_bin=65)


def test_flat_trace_fails():
    with pytest.raises(MeasurementError, match="flat"):
        sfdr_dbc(fine_time(), np.full(128 * FINE + 1, 0.3), 0.0, PERIOD)
    with pytest.raises(MeasurementError, match="flat"):
        sfdr_dbc(fine_time(), np.zeros(128 * FINE + 1), 0.0, PERIOD)


@pytest.mark.parametrize(
    "start, period, periods, points",
    [(math.nan, PERIOD, 128, 32), (0.0, 0.0, 128, 32), (0.0, -PERIOD, 128, 32), (0.0, PERIOD, 1, 32), (0.0, PERIOD, 3, 32),
     (0.0, PERIOD, 128, 0), (0.0, PERIOD, 128.0, 32)],
)
def test_bad_settings_fail(start, period, periods, points):
    time = fine_time()
    with pytest.raises(MeasurementError):
        sfdr_dbc(time, tone(time, 2, -50.0), start, period, periods=periods, points=points)


def test_non_finite_trace_fails():
    time = fine_time()
    value = tone(time, 2, -50.0)
    value[500] = math.nan
    with pytest.raises(MeasurementError):
        sfdr_dbc(time, value, 0.0, PERIOD)
