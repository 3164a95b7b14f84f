import math
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError
from analysis.traces import falling_edges, read_wrdata, rising_edges, value_at

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


# READ_WRDATA
def test_reads_names_and_columns():
    data = read_wrdata(CASES / "wrdata_step.txt")
    assert list(data) == ["time", "v(outp)", "V(OUTN)", "v(clk)"]
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert data["v(outp)"] == pytest.approx([0.2, 0.2, 0.4, 0.4, 0.4])
    assert data["V(OUTN)"] == pytest.approx([0.2, 0.2, 0.0, 0.0, 0.0])


def test_reads_ngspice_output():
    # Written by ngspice from a 10 ns clock with 0.1 ns edges starting at 1 ns, and a 1 mA load on vdd.
    data = read_wrdata(CASES / "wrdata_ngspice.txt")
    assert list(data) == ["time", "v(clk)", "v(outp)", "i(vdd)"]
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(20e-9)
    assert rising_edges(data["time"], data["v(clk)"], 0.9) == pytest.approx([1.05e-9, 11.05e-9], abs=1e-13)
    assert falling_edges(data["time"], data["v(clk)"], 0.9) == pytest.approx([6.05e-9, 16.05e-9], abs=1e-13)
    assert data["i(vdd)"] == pytest.approx(np.full(data["time"].size, -1e-3))


def test_lookup_ignores_case():
    data = read_wrdata(CASES / "wrdata_step.txt")
    assert data["v(outn)"] is data["V(OUTN)"]
    assert data["V(OUTP)"] is data["v(outp)"]
    assert "v(outn)" in data and "TIME" in data
    assert data.get("v(CLK)") is data["v(clk)"]
    assert data.get("v(outq)") is None


def test_unknown_vector_fails():
    data = read_wrdata(CASES / "wrdata_step.txt")
    with pytest.raises(MeasurementError, match="v\\(outq\\)"):
        data["v(outq)"]


def test_blank_lines_between_blocks_are_skipped(tmp_path):
    data = read_wrdata(write(tmp_path, "time v(a)\n0 1\n\n1 2\n\n"))
    assert data["v(a)"] == pytest.approx([1, 2])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        ("time v(a)\n0 1\n", "2 are needed"),
        ("time v(a)\n", "2 are needed"),
        ("time v(a)\n0 1\n1 2 3\n", "3 fields"),
        ("time v(a)\n0 1\n1\n", "1 fields"),
        ("time v(a)\n0 1\n1 2.0x\n", "not a number"),
        ("time v(a)\n0 1\n1 nan\n", "non-finite"),
        ("time v(a)\n0 inf\n1 2\n", "non-finite"),
        ("0 1\n1 2\n2 3\n", "wr_vecnames"),
        ("time v(a) V(A)\n0 1 1\n1 2 2\n", "repeated"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text))


def test_single_row_is_read_only_when_allowed():
    # An AC run at one frequency writes one row.
    data = read_wrdata(CASES / "wrdata_supply_ac.txt", min_rows=1)
    assert list(data) == ["frequency", "gain_real", "gain_imag"]
    assert data["gain_imag"] == pytest.approx([-5e-3])
    with pytest.raises(MeasurementError, match="1 data rows, at least 2"):
        read_wrdata(CASES / "wrdata_supply_ac.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# EDGES
def test_edges_of_a_clock_are_interpolated():
    time = np.linspace(0, 30e-9, 3001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * time / 10e-9)
    rising = rising_edges(time, clock, 0.9)
    falling = falling_edges(time, clock, 0.9)
    assert rising == pytest.approx([10e-9, 20e-9], abs=1e-15)
    assert falling == pytest.approx([5e-9, 15e-9, 25e-9], abs=1e-15)


def test_edges_use_linear_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 0.2, 1.0, 0.0]
    assert rising_edges(time, signal, 0.6) == pytest.approx([1.5])
    assert falling_edges(time, signal, 0.6) == pytest.approx([2.4])
    assert rising_edges(time, signal, 0.1) == pytest.approx([0.5])
    assert falling_edges(time, signal, 0.1) == pytest.approx([2.9])


def test_edges_alternate_when_a_sample_sits_on_the_threshold():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 0.5, 0.5, 0.0, 1.0]
    assert rising_edges(time, signal, 0.5) == pytest.approx([1.0, 3.5])
    assert falling_edges(time, signal, 0.5) == pytest.approx([2.0])


def test_no_crossing_gives_empty_array():
    assert rising_edges([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0
    assert falling_edges([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize(
    "time, signal",
    [
        ([0, 1, 2], [0, 1]),
        ([0, 1, 2], [0, math.nan, 1]),
        ([0, 2, 1], [0, 1, 0]),
        ([0], [0]),
        ([0, 1], ["low", "high"]),
    ],
)
def test_bad_trace_fails(time, signal):
    with pytest.raises(MeasurementError):
        rising_edges(time, signal, 0.5)
    with pytest.raises(MeasurementError):
        falling_edges(time, signal, 0.5)
    with pytest.raises(MeasurementError):
        value_at(time, signal, 0.5)


# VALUE_AT
def test_value_at_interpolates():
    time = [0.0, 1e-9, 3e-9]
    signal = [0.0, 1.0, -1.0]
    assert value_at(time, signal, 0.25e-9) == pytest.approx(0.25)
    assert value_at(time, signal, 2.5e-9) == pytest.approx(-0.5)
    assert value_at(time, signal, 3e-9) == pytest.approx(-1.0)
    assert value_at(time, signal, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("t", [-1e-12, 3.001e-9, math.nan])
def test_value_outside_trace_fails(t):
    with pytest.raises(MeasurementError):
        value_at([0.0, 1e-9, 3e-9], [0.0, 1.0, -1.0], t)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "trace.raw"
    path.write_bytes(b"\x00\xff\xfe\x80")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_wrdata(path)
