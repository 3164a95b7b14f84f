import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.power import mean_current_ua, mean_power_mw
from analysis.traces import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.append(str(ROOT / "benches"))

import sleep_post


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


# MEAN CURRENT
def test_constant_current():
    time = np.linspace(0, 100e-9, 11)
    assert mean_current_ua(time, np.full(11, 2.5e-6), 0.0, 100e-9) == pytest.approx(2.5)
    assert mean_current_ua(time, np.full(11, 2.5e-6), 13e-9, 57e-9) == pytest.approx(2.5)


@pytest.mark.parametrize("first, last", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_ramp_current(first, last):
    # a window over the second half of a ramp averages the values at its middle and its end
    time = np.array([0.0, 100e-9])
    expected = (0.5 * (first + last) + last) / 2 * 1e6
    assert mean_current_ua(time, [first, last], 50e-9, 100e-9) == pytest.approx(expected)


def test_ngspice_sign_of_the_current_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="wrong sign"):
        mean_current_ua(time, np.full(11, -1e-6), 0.0, 100e-9)


@pytest.mark.parametrize("start, end", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 40e-9), (math.nan, 50e-9)])
def test_current_window_outside_the_trace_fails(start, end):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError):
        mean_current_ua(time, np.full(11, 1e-6), start, end)


# SLEEP BENCH
def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/sleep_post.py")], capture_output=True, text=True,
                          env=environment)


def test_sleep_bench_reads_the_second_half():
    # Written by ngspice: VDDA draws 100 uA until 20 ns and 0.8 uA from 30 ns, and VDDD ramps
    # from 0.1 to 0.3 uA over 50 to 100 ns, so the first half of the record must not count.
    result = sleep_post.measure(CASES / "wrdata_sleep.txt")
    assert result["vdda_ua"] == pytest.approx(0.8, rel=1e-6)
    assert result["vddd_ua"] == pytest.approx(0.2, rel=1e-6)
    assert result["sleep_current_ua"] == pytest.approx(1.0, rel=1e-6)


def test_sleep_bench_prints_its_results(tmp_path):
    shutil.copy(CASES / "wrdata_sleep.txt", tmp_path / "sleep.txt")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["sleep_current_ua = 1", "vdda_ua = 0.8", "vddd_ua = 0.2"]


def test_sleep_garbled_file_fails():
    with pytest.raises(MeasurementError, match="non-finite"):
        read_wrdata(CASES / "wrdata_sleep_garbled.txt")


@pytest.mark.parametrize("name", ["wrdata_sleep_garbled.txt", None])
def test_sleep_bench_without_a_readable_file_fails(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "sleep.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sleep.txt" in result.stderr
    assert result.stdout == ""
