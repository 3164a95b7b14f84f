from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.screening import predict_inl, predict_levels, read_readings

CASES = Path(__file__).parent / "cases"

# Unary cells read 16 units, the ladder cells 1, 2, 4 and 8.
NOMINAL = [16.0] * 15 + [1.0, 2.0, 4.0, 8.0]


def readings_with(changes):
    readings = list(NOMINAL)
    for cell, value in changes.items():
        readings[cell] = value
    return readings


# LEVELS
def test_nominal_cells_give_an_ideal_ramp():
    levels = predict_levels(NOMINAL, 0.0)
    assert levels.shape == (256,)
    assert levels == pytest.approx(2.0 * np.arange(256) - 255.0)
    assert predict_inl(NOMINAL, 0.0) < 1e-12


def test_code_to_cell_mapping():
    # one cell at a time, every other reading zero
    for cell, first_code in [(0, 16), (6, 112), (14, 240)]:
        readings = [0.0] * 19
        readings[cell] = 1.0
        levels = predict_levels(readings, 0.0)
        assert levels[first_code - 1] == -1.0 and levels[first_code] == 1.0
        assert np.all(levels[first_code:] == 1.0)
    for bit in range(4):
        readings = [0.0] * 19
        readings[15 + bit] = 1.0
        levels = predict_levels(readings, 0.0)
        on = (np.arange(256) >> bit) & 1 == 1
        assert np.all(levels[on] == 1.0) and np.all(levels[~on] == -1.0)


def test_zero_reading_is_subtracted():
    offset = 0.4
    raised = [value + offset for value in NOMINAL]
    assert predict_levels(raised, offset) == pytest.approx(predict_levels(NOMINAL, 0.0))
    assert predict_inl(raised, offset) < 1e-12
    assert predict_inl(raised, 0.0) > 0.1


# ONE UNARY CELL 2% HIGH
def test_first_unary_cell_two_percent_high():
    # Cell 0 reads 16.32 and is on from code 16. With I_P(k) the P current of code k and T the
    # sum of all cells, the one-sided endpoint INL is I_P(k) * 255 / T - k. For k >= 16 it is
    # (k + 0.32) * 255 / 255.32 - k, largest at k = 16.
    expected = (16.32 * 255 / 255.32) - 16
    assert expected == pytest.approx(0.32 * 239 / 255.32, abs=1e-12)
    assert predict_inl(readings_with({0: 16 * 1.02}), 0.0) == pytest.approx(expected, abs=1e-9)


def test_middle_unary_cell_two_percent_high():
    # Cell 7 is on from code 128. The INL is 127 * 255 / 255.32 - 127 at code 127 and
    # 128.32 * 255 / 255.32 - 128 at code 128, both of size 127 * 0.32 / 255.32.
    expected = 127 - 127 * 255 / 255.32
    assert predict_inl(readings_with({7: 16 * 1.02}), 0.0) == pytest.approx(expected, abs=1e-9)


# SWAPPED CELLS
def test_swapped_cells_in_both_orders():
    # Cell 2 is on from code 48 and cell 9 from code 160. T = 255.16 in both orders, and
    # INL(k) = I_P(k) * 255 / T - k.
    total = 255 + 0.32 - 0.16

    # cell 2 at 16.32 and cell 9 at 15.84, worst at code 48: (48.32 * 255 / T - 48)
    high_first = predict_inl(readings_with({2: 16.32, 9: 15.84}), 0.0)
    assert high_first == pytest.approx(48.32 * 255 / total - 48, abs=1e-9)
    assert high_first == pytest.approx(73.92 / 255.16, abs=1e-9)

    # cell 2 at 15.84 and cell 9 at 16.32, worst at code 159: (159 - 0.16) * 255 / T - 159
    low_first = predict_inl(readings_with({2: 15.84, 9: 16.32}), 0.0)
    assert low_first == pytest.approx(159 - 158.84 * 255 / total, abs=1e-9)
    assert low_first == pytest.approx(66.24 / 255.16, abs=1e-9)


# TWO-SIDED
def test_two_sided_with_matching_sides_equals_one_sided():
    readings = readings_with({3: 16.2, 11: 15.7, 17: 4.1})
    one_sided = predict_levels(readings, 0.1)
    two_sided = predict_levels(readings, 0.1, readings, 0.1)
    assert two_sided == pytest.approx(one_sided, abs=1e-12)


def test_two_sided_catches_a_dead_n_side_cell():
    # Cell 3 delivers nothing into OUTN, so codes below 64 lose 16 units of N current and the
    # differential level is 2k - 255 + 16 there and 2k - 255 above. Endpoints -239 and 255 give
    # lsb = 494 / 255, worst at code 64 with (-127 + 239 - 64 * lsb) / lsb.
    n_readings = readings_with({3: 0.0})
    lsb = 494 / 255
    expected = abs((-127 + 239 - 64 * lsb) / lsb)
    assert expected == pytest.approx(16 * 191 / 494, abs=1e-12)
    assert predict_inl(NOMINAL, 0.0, n_readings, 0.0) == pytest.approx(expected, abs=1e-9)
    assert predict_inl(NOMINAL, 0.0) < 1e-12


def test_n_zero_reading_is_subtracted():
    n_readings = [value + 0.25 for value in NOMINAL]
    assert predict_inl(NOMINAL, 0.0, n_readings, 0.25) < 1e-12


@pytest.mark.parametrize(
    "arguments",
    [
        (NOMINAL[:18], 0.0),
        (NOMINAL + [1.0], 0.0),
        (readings_with({4: float("nan")}), 0.0),
        (NOMINAL, float("inf")),
        (NOMINAL, 0.0, NOMINAL, None),
        (NOMINAL, 0.0, None, 0.0),
        (NOMINAL, 0.0, NOMINAL[:18], 0.0),
        ([0.0] * 19, 0.0),
        ([-value for value in NOMINAL], 0.0),
    ],
)
def test_bad_readings_fail(arguments):
    with pytest.raises(MeasurementError):
        predict_inl(*arguments)


# READINGS FILE
def test_read_nominal_file():
    readings, zero = read_readings(CASES / "readings_nominal.txt")
    assert zero == pytest.approx(2e-7)
    assert readings[0] == pytest.approx(5.452e-5)
    assert readings[15:] == pytest.approx([3.595e-6, 6.99e-6, 1.378e-5, 2.736e-5])
    assert predict_inl(readings, zero) < 1e-9


def edited(tmp_path, change):
    lines = (CASES / "readings_nominal.txt").read_text().splitlines()
    path = tmp_path / "readings.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [line for line in lines if not line.startswith("7 ")], "no reading for 7"),
        (lambda lines: [line for line in lines if not line.startswith("zero")], "no reading for zero"),
        (lambda lines: lines + ["12 5.452e-5"], "read twice"),
        (lambda lines: lines + ["ZERO 0"], "read twice"),
        (lambda lines: lines + ["19 5.452e-5"], "unknown index"),
        (lambda lines: lines + ["-1 5.452e-5"], "unknown index"),
        (lambda lines: lines + ["p3 5.452e-5"], "unknown index"),
        (lambda lines: [line.replace("5.452e-5", "5.452e-5x", 1) for line in lines], "not a number"),
        (lambda lines: [line.replace("2.736e-5", "nan") for line in lines], "not finite"),
        (lambda lines: [line.replace("2.736e-5", "2.736e-5 A") for line in lines], "INDEX CURRENT"),
        (lambda lines: [line.replace("6.99e-6", "") for line in lines], "INDEX CURRENT"),
    ],
)
def test_garbled_file_fails(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        read_readings(edited(tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_readings(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text("# nothing read\n\n")
    with pytest.raises(MeasurementError, match="no reading"):
        read_readings(path)
