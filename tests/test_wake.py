import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.traces import read_wrdata
from analysis.wake import settled_level, wake_ns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.append(str(ROOT / "benches"))

import wake_post

LEVEL = 0.4
LSB = 2 * LEVEL / 255
EDGE = 10e-9
TIME = np.arange(0, 200e-9, 10e-12)


def approach(start, end, tau, delay=0.0):
    """Single-pole move from start to end that begins delay after the edge."""
    elapsed = np.clip(TIME - EDGE - delay, 0.0, None)
    return end + (start - end) * np.exp(-elapsed / tau)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/wake_post.py")], capture_output=True, text=True,
                          env=environment)


# SINGLE POLE
@pytest.mark.parametrize("tau", [2e-9, 4e-9])
@pytest.mark.parametrize("start, end", [(0.0, LEVEL), (LEVEL, 0.0)])
def test_single_pole_wakes_in_tau_ln_step_over_half_an_lsb(start, end, tau):
    expected = tau * math.log(LEVEL / (0.5 * LSB)) * 1e9
    assert wake_ns(TIME, approach(start, end, tau), EDGE, LSB) == pytest.approx(expected, rel=0.01)


def test_doubled_time_constant_doubles_the_time():
    short = wake_ns(TIME, approach(0.0, LEVEL, 2e-9), EDGE, LSB)
    long = wake_ns(TIME, approach(0.0, LEVEL, 4e-9), EDGE, LSB)
    assert short == pytest.approx(11.08, rel=0.01)
    assert long == pytest.approx(2 * short, rel=0.01)


@pytest.mark.parametrize("start, end", [(-LEVEL, LEVEL), (LEVEL, -LEVEL)])
def test_full_swing_counts_from_its_own_step(start, end):
    expected = 2e-9 * math.log(2 * LEVEL / (0.5 * LSB)) * 1e9
    assert wake_ns(TIME, approach(start, end, 2e-9), EDGE, LSB) == pytest.approx(expected, rel=0.01)


def test_delay_after_the_edge_is_counted():
    expected = (1e-9 + 2e-9 * math.log(255)) * 1e9
    assert wake_ns(TIME, approach(0.0, LEVEL, 2e-9, delay=1e-9), EDGE, LSB) == pytest.approx(expected, rel=0.002)


def test_settled_level_is_the_mean_of_the_hold():
    vdiff = approach(0.0, LEVEL, 2e-9) + 0.2 * LSB * np.sin(2 * np.pi * TIME / 10e-9)
    assert settled_level(TIME, vdiff) == pytest.approx(LEVEL, abs=0.01 * LSB)
    assert settled_level(TIME, vdiff, hold=50e-9) == pytest.approx(LEVEL, abs=0.01 * LSB)


# FAILURES
def test_ramp_still_moving_at_the_end_fails():
    vdiff = approach(0.0, LEVEL, 2e-9) + np.clip(TIME - 50e-9, 0.0, None) * 0.02 * LSB / 1e-9
    with pytest.raises(MeasurementError, match="never enters"):
        wake_ns(TIME, vdiff, EDGE, LSB)


def test_slow_pole_fails():
    with pytest.raises(MeasurementError, match="never enters"):
        wake_ns(TIME, approach(0.0, LEVEL, 40e-9), EDGE, LSB)


def test_flat_trace_fails():
    with pytest.raises(MeasurementError, match="already inside"):
        wake_ns(TIME, np.full(TIME.size, LEVEL), EDGE, LSB)


@pytest.mark.parametrize("edge", [-1e-9, 250e-9, 150e-9, math.nan])
def test_edge_outside_the_trace_or_the_hold_fails(edge):
    with pytest.raises(MeasurementError):
        wake_ns(TIME, approach(0.0, LEVEL, 2e-9), edge, LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.inf])
def test_bad_lsb_fails(lsb):
    with pytest.raises(MeasurementError, match="lsb"):
        wake_ns(TIME, approach(0.0, LEVEL, 2e-9), EDGE, lsb)


@pytest.mark.parametrize("hold", [0.0, -100e-9, 300e-9])
def test_bad_hold_fails(hold):
    with pytest.raises(MeasurementError, match="hold"):
        wake_ns(TIME, approach(0.0, LEVEL, 2e-9), EDGE, LSB, hold)


def test_non_finite_trace_fails():
    vdiff = approach(0.0, LEVEL, 2e-9)
    vdiff[5000] = math.nan
    with pytest.raises(MeasurementError):
        wake_ns(TIME, vdiff, EDGE, LSB)


# WAKE BENCH
def test_bench_file_gives_its_time_constant():
    # Written by ngspice from wrdata_wake.sp: tau 5 ns, the output settles at 0.4 V and the cascode
    # gate at 0.8 V.
    result = wake_post.measure(CASES / "wrdata_wake.txt")
    assert result["settled_v"] == pytest.approx(0.4, abs=1e-5)
    assert result["cascode_gate_v"] == pytest.approx(0.8, abs=1e-5)
    assert result["wake_ns"] == pytest.approx(5 * math.log(255), rel=0.01)


def test_bench_prints_both_results(tmp_path):
    shutil.copy(CASES / "wrdata_wake.txt", tmp_path / "wake.txt")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["wake_ns"]) == pytest.approx(27.71, rel=0.01)
    assert float(lines["settled_v"]) == pytest.approx(0.4, abs=1e-5)
    assert float(lines["cascode_gate_v"]) == pytest.approx(0.8, abs=1e-4)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="3 fields"):
        read_wrdata(CASES / "wrdata_wake_garbled.txt")


@pytest.mark.parametrize("name", ["wrdata_wake_garbled.txt", None])
def test_bench_without_a_readable_file_fails(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "wake.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "wake.txt" in result.stderr
    assert result.stdout == ""


def test_swapped_outputs_fail():
    trace = read_wrdata(CASES / "wrdata_wake.txt")
    difference = trace["v(outn)"] - trace["v(outp)"]
    with pytest.raises(MeasurementError, match="lsb must be positive"):
        wake_ns(trace["time"], difference, 10.05e-9, 2 * settled_level(trace["time"], difference) / 255)


def test_bench_file_without_the_cascode_gate_fails(tmp_path):
    lines = (CASES / "wrdata_wake.txt").read_text().splitlines()
    (tmp_path / "wake.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "v(xbias.vcn)" in result.stderr
