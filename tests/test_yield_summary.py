import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "yield_summary.py"
sys.path.append(str(ROOT / "benches"))

from yield_summary import summarize


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# KNOWN ANSWER
def test_known_answer():
    summary = summarize(CASES / "yield_known.csv")
    count, worst, where, mean, sigma = summary["inl_mismatch"]
    assert (count, worst, where) == (4, 0.4, "typical sample 4")
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(math.sqrt((0.15**2 + 0.05**2 + 0.05**2 + 0.15**2) / 3))

    count, worst, where, mean, sigma = summary["dnl_mismatch"]
    assert (count, worst, where) == (3, 0.15, "typical sample 2")
    assert mean == pytest.approx(0.1)
    assert sigma == pytest.approx(0.05)


def test_table_is_printed():
    result = run(CASES / "yield_known.csv")
    assert result.returncode == 0
    assert "| INL (inl_mismatch) | 4 | 0.4000 | typical sample 4 | 0.2500 | 0.1291 |" in result.stdout
    assert "| DNL (dnl_mismatch) | 3 | 0.1500 | typical sample 2 | 0.1000 | 0.0500 |" in result.stdout


# WORST IN EITHER ORDER
@pytest.mark.parametrize("name, sample", [("yield_ascending.csv", "typical sample 2"), ("yield_descending.csv", "typical sample 1")])
def test_worst_in_either_order(name, sample):
    summary = summarize(CASES / name)
    assert summary["inl_mismatch"][1:3] == (0.31, sample)
    assert summary["dnl_mismatch"][1:3] == (0.27, sample)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "values.csv")
    assert result.returncode != 0
    assert "No such file" in result.stderr


@pytest.mark.parametrize("name", ["yield_garbled.csv", "yield_no_samples.csv"])
def test_bad_file_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "yield_summary:" in result.stderr
