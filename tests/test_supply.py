import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.supply import full_scale_change_lsb, middle_full_scale

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.append(str(ROOT / "benches"))

import supply_post

VDDA = np.arange(1.62, 1.98 + 1e-9, 0.02)
RISE = 0.8 * (0.995 + 0.01 * (VDDA - 1.62) / 0.36)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/supply_post.py")], capture_output=True, text=True,
                          env=environment)


def bench_folder(tmp_path, supply="wrdata_supply.txt", gain="wrdata_supply_ac.txt"):
    for name, target in ((supply, "supply.txt"), (gain, "supply_ac.txt")):
        if name:
            shutil.copy(CASES / name, tmp_path / target)
    return tmp_path


# FULL-SCALE CHANGE
@pytest.mark.parametrize("full_scale", [RISE, RISE[::-1]])
def test_one_percent_slope_is_2_55_lsb(full_scale):
    assert middle_full_scale(VDDA, full_scale) == pytest.approx(0.8)
    assert full_scale_change_lsb(VDDA, full_scale) == pytest.approx(2.55, rel=1e-6)


def test_flat_full_scale_gives_zero():
    assert full_scale_change_lsb(VDDA, np.full(VDDA.size, 0.8)) == 0


@pytest.mark.parametrize("full_scale", [[0.80, 0.81, 0.805, 0.79, 0.80], [0.80, 0.79, 0.805, 0.81, 0.80]])
def test_hump_gives_its_peak_to_peak(full_scale):
    vdda = [1.62, 1.71, 1.80, 1.89, 1.98]
    assert full_scale_change_lsb(vdda, full_scale) == pytest.approx(0.02 / (0.805 / 255))


def test_middle_is_interpolated_between_points():
    # the middle of 1.6 to 2.0 V lies between the second and third points
    assert middle_full_scale([1.6, 1.7, 1.9, 2.0], [0.7, 0.8, 1.0, 1.1]) == pytest.approx(0.9)


@pytest.mark.parametrize("vdda, full_scale", [
    (VDDA[:-1], RISE),
    ([1.8], [0.8]),
    (VDDA, np.where(VDDA > 1.8, math.nan, RISE)),
    (VDDA, ["0.8"] * (VDDA.size - 1) + ["x"]),
    (VDDA, -RISE),
    (VDDA, np.where(VDDA > 1.9, 0.0, RISE)),
    (VDDA[::-1], RISE),
    ([1.62, 1.8, 1.8, 1.98], [0.8, 0.8, 0.8, 0.8]),
])
def test_bad_sweep_fails(vdda, full_scale):
    with pytest.raises(MeasurementError):
        full_scale_change_lsb(vdda, full_scale)


# SUPPLY BENCH
def test_bench_file_pairs_the_codes():
    # Written by ngspice from the nested sweep, with code 0 at -0.4 V plus 2 mV/V and a full scale
    # that rises by 1% over the sweep, 0.8 V at 1.8 V.
    vdda, full_scale = supply_post.full_scale_sweep(CASES / "wrdata_supply.txt")
    assert vdda == pytest.approx(VDDA)
    assert full_scale == pytest.approx(RISE, abs=1e-8)


def test_bench_gain_at_10_mhz():
    # 0.01 V/V through a pole at exactly 10 MHz
    gain = supply_post.supply_gain_mv_per_v(CASES / "wrdata_supply_ac.txt")
    assert gain == pytest.approx(10 / math.sqrt(2), rel=1e-6)


def test_bench_prints_its_results(tmp_path):
    result = run(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["fullscale_supply_lsb"]) == pytest.approx(2.55, abs=1e-3)
    assert float(lines["full_scale_v"]) == pytest.approx(0.8, abs=1e-5)
    assert float(lines["supply_gain_10m_mv_per_v"]) == pytest.approx(7.071, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_supply_one_code.txt", "1 sweeps of VDDA"),
    ("wrdata_supply_garbled.txt", "wr_vecnames"),
])
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        supply_post.full_scale_sweep(CASES / name)


def test_codes_in_the_wrong_order_fail(tmp_path):
    lines = (CASES / "wrdata_supply.txt").read_text().splitlines()
    swapped = tmp_path / "supply.txt"
    swapped.write_text("\n".join([lines[0]] + lines[20:] + lines[1:20]) + "\n")
    vdda, full_scale = supply_post.full_scale_sweep(swapped)
    with pytest.raises(MeasurementError, match="positive"):
        full_scale_change_lsb(vdda, full_scale)


def test_gain_at_another_frequency_fails(tmp_path):
    path = tmp_path / "supply_ac.txt"
    path.write_text((CASES / "wrdata_supply_ac.txt").read_text().replace("1.00000000e+07", "1.00000000e+06"))
    with pytest.raises(MeasurementError, match="0 rows at 10 MHz"):
        supply_post.supply_gain_mv_per_v(path)


@pytest.mark.parametrize("supply, gain, missing", [
    (None, "wrdata_supply_ac.txt", "supply.txt"),
    ("wrdata_supply.txt", None, "supply_ac.txt"),
    ("wrdata_supply_garbled.txt", "wrdata_supply_ac.txt", "supply.txt"),
    ("wrdata_supply.txt", "wrdata_supply_garbled.txt", "supply_ac.txt"),
])
def test_bench_without_a_readable_file_fails(tmp_path, supply, gain, missing):
    result = run(bench_folder(tmp_path, supply, gain))
    assert result.returncode != 0
    assert missing in result.stderr
    assert result.stdout == ""
