import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sfdr_records" / "spec"
SCRIPT = ROOT / "benches" / "sfdr_table.py"
sys.path.insert(0, str(ROOT / "benches"))

import sfdr_table


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


@pytest.fixture
def spec(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "spec"))


# KNOWN ANSWER
def test_table_is_printed():
    result = run(CASE / "values.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "| Corner | Transistors (dBc) | Model (dBc) | Model less transistors (dB) |",
        "|---|---|---|---|",
        "| typical | 55.50 | 58.00 | +2.50 |",
        "| slow | 54.25 | 57.50 | +3.25 |",
        "| fast | 56.75 | 58.25 | +1.50 |",
        "| fast_high_rc | 53.00 | 56.50 | +3.50 |",
    ]


def test_benches_from_two_runs(tmp_path, spec):
    other = tmp_path / "other" / "spec"
    other.mkdir(parents=True)
    shutil.copy(spec / "values.csv", other / "values.csv")
    shutil.move(spec / "model", other / "model")
    assert sfdr_table.collect([spec / "values.csv", other / "values.csv"])["slow"] == (54.25, 57.5)


def test_model_below_the_transistors_gives_a_negative_difference(spec):
    (spec / "model" / "fast" / "command.log").write_text("sfdr_dbc = 55.000\n")
    assert "| fast | 56.75 | 55.00 | -1.75 |" in run(spec / "values.csv").stdout


# MISSING OR DAMAGED RECORDS
def test_missing_corner_fails(spec):
    shutil.rmtree(spec / "model" / "fast_high_rc")
    result = run(spec / "values.csv")
    assert result.returncode != 0
    assert "no run of model at fast_high_rc" in result.stderr


def test_missing_figure_fails(spec):
    (spec / "dynamic" / "slow" / "post.log").write_text("power_mw = 2.7000\n")
    result = run(spec / "values.csv")
    assert result.returncode != 0
    assert "printed no sfdr_dbc" in result.stderr


@pytest.mark.parametrize("value", ["nan", "56.1.2", "", "inf"])
def test_unreadable_value_fails(spec, value):
    (spec / "model" / "typical" / "command.log").write_text(f"sfdr_dbc = {value}\n")
    result = run(spec / "values.csv")
    assert result.returncode != 0
    assert "command.log:1: sfdr_dbc is" in result.stderr


def test_two_different_values_fail(spec):
    (spec / "dynamic" / "typical" / "run.log").write_text("sfdr_dbc = 54.000\n")
    with pytest.raises(ValueError, match="different values"):
        sfdr_table.collect([spec / "values.csv"])


def test_same_run_given_twice_fails(spec):
    with pytest.raises(ValueError, match="is in"):
        sfdr_table.collect([spec / "values.csv", spec / "values.csv"])


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_values_file_fails(spec, name):
    (spec / "values.csv").rename(spec / "moved.csv")
    result = run(spec / name)
    assert result.returncode != 0
    assert "is not the values.csv of a signoff run" in result.stderr


def test_no_argument_fails():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
