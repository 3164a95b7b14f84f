import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_records

BASE = {"model_inl_lsb": 0.2, "model_dnl_lsb": 0.15, "transistor_inl_lsb": 0.21, "inl_error_lsb": 0.002,
        "sfdr_dbc": 58.0, "sfdr_24m_dbc": 59.0, "sfdr_4096_dbc": 57.0}


def write_runs(folder, runs):
    for name, changes in runs.items():
        (folder / name).mkdir()
        figures = {**BASE, **changes}
        (folder / name / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def row(summary, label):
    return next(line for line in summary if line[0] == label)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_inl_is_the_largest_in_either_order(tmp_path, first, second):
    write_runs(tmp_path, {"typical_sample_1": {"model_inl_lsb": first}, "typical_sample_2": {"model_inl_lsb": second}})
    label, unit, count, worst, where, mean, sigma = row(model_records.summarize(tmp_path), "INL, model")
    assert (count, worst, mean) == (2, 0.3, pytest.approx(0.2))
    assert where == ("typical_sample_1" if first > second else "typical_sample_2")
    assert sigma == pytest.approx(0.1414, abs=1e-4)


@pytest.mark.parametrize("first, second", [(52.0, 58.0), (58.0, 52.0)])
def test_worst_sfdr_is_the_smallest_in_either_order(tmp_path, first, second):
    write_runs(tmp_path, {"typical_sample_1": {"sfdr_dbc": first}, "typical_sample_2": {"sfdr_dbc": second}})
    summary = model_records.summarize(tmp_path)
    assert row(summary, "SFDR 10.16 MHz, 128 samples, model")[3] == 52.0


def test_run_without_long_record_fails(tmp_path):
    write_runs(tmp_path, {"typical_sample_1": {}, "typical_sample_2": {}})
    text = (tmp_path / "typical_sample_2" / "command.log").read_text()
    (tmp_path / "typical_sample_2" / "command.log").write_text(text.replace("sfdr_4096_dbc = 57.0\n", ""))
    with pytest.raises(ValueError, match="lacks sfdr_4096_dbc"):
        model_records.summarize(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_runs(tmp_path, {"typical_sample_1": {}, "typical_sample_2": {"sfdr_dbc": "nan?"}})
    with pytest.raises(ValueError):
        model_records.summarize(tmp_path)


def test_single_run_fails(tmp_path):
    write_runs(tmp_path, {"typical_sample_1": {}})
    with pytest.raises(ValueError, match="1 runs"):
        model_records.summarize(tmp_path)
