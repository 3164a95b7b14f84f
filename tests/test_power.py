import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.power import mean_current_ua, mean_power_mw, settled_current_ua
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


# SETTLED CURRENT
def halves(first, second, points=101):
    # first over 0 to 50 ns and second over 50 to 100 ns. The step takes 1 fs after the middle,
    # because a step written at the middle itself would be split between both halves.
    time = np.concatenate((np.linspace(0, 50e-9, points), np.linspace(50e-9 + 1e-15, 100e-9, points)))
    current = np.concatenate((np.full(points, first), np.full(points, second)))
    return time, current


def test_settled_constant_current():
    time = np.linspace(0, 1e-6, 201)
    result = settled_current_ua(time, np.full(201, 1.64e-9), 0.5e-6, 1e-6)
    assert result.mean_ua == pytest.approx(0.00164, rel=1e-9)
    assert result.first_half_ua == pytest.approx(0.00164, rel=1e-9)
    assert result.second_half_ua == pytest.approx(0.00164, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0e-6, 1.09e-6), (1.09e-6, 1.0e-6)])
def test_settled_halves_within_tolerance(first, second):
    result = settled_current_ua(*halves(first, second), 0.0, 100e-9)
    assert result.first_half_ua == pytest.approx(first * 1e6, rel=1e-6)
    assert result.second_half_ua == pytest.approx(second * 1e6, rel=1e-6)
    assert result.mean_ua == pytest.approx(1.045, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.0e-6, 1.12e-6), (1.12e-6, 1.0e-6)])
def test_settled_halves_just_outside_tolerance_fail(first, second):
    with pytest.raises(MeasurementError, match="not settled"):
        settled_current_ua(*halves(first, second), 0.0, 100e-9)


@pytest.mark.parametrize("first, last", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_settled_ramp_fails(first, last):
    # falling like a charging tail, and rising
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_current_ua(time, np.linspace(first, last, 101), 0.0, 100e-9)


def test_settled_charging_tail_fails():
    # a leakage of 1.6 nA under a tail that falls as 1/t, as VDDA did after EN fell
    time = np.linspace(0.5e-6, 1e-6, 501)
    current = 1.6e-9 + 50e-9 * 0.95e-6 / time
    with pytest.raises(MeasurementError, match="not settled"):
        settled_current_ua(time, current, 0.5e-6, 1e-6)


def test_settled_tolerance_is_a_parameter():
    result = settled_current_ua(*halves(1.0e-6, 1.15e-6), 0.0, 100e-9, tolerance=0.2)
    assert result.mean_ua == pytest.approx(1.075, rel=1e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_current_ua(*halves(1.0e-6, 1.03e-6), 0.0, 100e-9, tolerance=0.02)


@pytest.mark.parametrize("tolerance", [0.0, -0.1, 1.0, math.nan, "x"])
def test_settled_bad_tolerance_fails(tolerance):
    with pytest.raises(MeasurementError):
        settled_current_ua(*halves(1e-6, 1e-6), 0.0, 100e-9, tolerance=tolerance)


def test_settled_ngspice_sign_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="wrong sign"):
        settled_current_ua(time, np.full(11, -1e-6), 0.0, 100e-9)


def test_settled_zero_current_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="draws nothing"):
        settled_current_ua(time, np.zeros(11), 0.0, 100e-9)


@pytest.mark.parametrize("time, current, start, end", [
    ([0.0, 1e-9, 2e-9], [1e-6, math.nan, 1e-6], 0.0, 2e-9),
    ([0.0, 2e-9, 1e-9], [1e-6, 1e-6, 1e-6], 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [1e-6, 1e-6], 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [1e-6, 1e-6, 1e-6], 1e-9, 3e-9),
    ([0.0, 1e-9, 2e-9], [1e-6, 1e-6, 1e-6], 1e-9, 1e-9),
])
def test_settled_garbled_trace_fails(time, current, start, end):
    with pytest.raises(MeasurementError):
        settled_current_ua(time, current, start, end)


# SLEEP BENCH
def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/sleep_post.py")], capture_output=True, text=True,
                          env=environment)


def test_sleep_bench_reads_the_second_half():
    # Written by ngspice: VDDA draws 100 uA until 20 ns and 0.8 uA from 30 ns, and VDDD draws 0.195 uA
    # until 75 ns and 0.205 uA after, so the first half of the record must not count and the halves
    # of the window differ by 5%.
    result = sleep_post.measure(CASES / "wrdata_sleep_settled.txt")
    assert result["vdda_ua"] == pytest.approx(0.8, rel=1e-6)
    assert result["vddd_ua"] == pytest.approx(0.2, rel=1e-6)
    assert result["sleep_current_ua"] == pytest.approx(1.0, rel=1e-6)
    assert result["vdda_first_half_ua"] == pytest.approx(0.8, rel=1e-6)
    assert result["vdda_second_half_ua"] == pytest.approx(0.8, rel=1e-6)
    assert result["vddd_first_half_ua"] == pytest.approx(0.195, rel=1e-4)
    assert result["vddd_second_half_ua"] == pytest.approx(0.205, rel=1e-4)


def test_sleep_bench_prints_its_results(tmp_path):
    shutil.copy(CASES / "wrdata_sleep_settled.txt", tmp_path / "sleep.txt")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["sleep_current_ua = 1", "vdda_ua = 0.8", "vddd_ua = 0.2"]
    assert [line.split(" = ")[0] for line in lines[3:]] == [
        "vdda_first_half_ua", "vdda_second_half_ua", "vddd_first_half_ua", "vddd_second_half_ua"]


@pytest.mark.parametrize("name, supply", [
    # VDDA falls from 0.15 to 0.08 uA over the window, a charging tail
    ("wrdata_sleep_tail.txt", "VDDA"),
    # VDDD rises from 0.1 to 0.3 uA over the window
    ("wrdata_sleep.txt", "VDDD"),
])
def test_sleep_bench_refuses_a_current_still_moving(tmp_path, name, supply):
    with pytest.raises(MeasurementError, match=f"^{supply}: current is not settled"):
        sleep_post.measure(CASES / name)
    shutil.copy(CASES / name, tmp_path / "sleep.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{supply}: current is not settled" in result.stderr
    assert result.stdout == ""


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
