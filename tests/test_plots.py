import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

import stimulus


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


linearity = script("plot_linearity")
settling = script("plot_settling")
spectrum = script("plot_spectrum")


def run_folder(path, core="* core, extracted by Magic", header="* run at ss, 1.62 V, -40 C, res high, cap high"):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(f"* The cells of bench settle\n{core}\n.subckt core A B\n.ends\n* bias\n")
    (path / "run.sp").write_text(f"{header}\n.temp -40\n")
    return path


def write_trace(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


# RUN FOLDERS
@pytest.mark.parametrize("module", [linearity, settling, spectrum])
def test_extracted_run_is_named(tmp_path, module):
    folder = run_folder(tmp_path / "slow_temp_-40.0")
    assert module.describe(folder) == ("extracted core", "slow", "ss, 1.62 V, -40 C, res high, cap high")


def test_sample_and_schematic_run_are_named(tmp_path):
    folder = run_folder(tmp_path / "typical_temp_27.0_sample_12", core="* core", header="* run at tt, 1.8 V, 27 C")
    assert linearity.describe(folder) == ("schematic core", "typical", "tt, 1.8 V, 27 C")


def test_run_without_its_deck_fails(tmp_path):
    folder = run_folder(tmp_path / "typical")
    (folder / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="run.sp"):
        linearity.describe(folder)


def test_deck_without_conditions_fails(tmp_path):
    folder = run_folder(tmp_path / "typical", header="bodsegdac static linearity")
    with pytest.raises(MeasurementError, match="conditions"):
        spectrum.describe(folder)


def test_limits_come_from_the_specification():
    assert linearity.limit("inl", "max") == 0.9
    assert linearity.limit("dnl", "max") == 0.6
    assert settling.limit("settling", "max") == 8
    assert spectrum.limit("sfdr", "min") == 45
    with pytest.raises(MeasurementError, match="no max"):
        linearity.limit("sfdr", "max")


# LINEARITY
def test_linearity_of_a_ramp_with_one_wide_step(tmp_path):
    folder = run_folder(tmp_path / "typical")
    levels = np.arange(256) * 0.8 / 255
    levels[128:] += 0.3 * 0.8 / 255
    write_trace(folder / "static.txt", {"v-sweep": np.arange(256.0), "v(OUTP)": levels, "v(OUTN)": np.zeros(256)})
    inl, dnl = linearity.linearity(folder)
    assert inl.size == 256 and dnl.size == 255
    assert dnl[127] == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-6)


def test_missing_static_trace_stops_the_script(tmp_path):
    nominal = run_folder(tmp_path / "typical")
    sample = run_folder(tmp_path / "typical_sample_1")
    result = subprocess.run([sys.executable, str(ROOT / "doc/plot_linearity.py"), "--output", str(tmp_path / "x.png"),
                             str(nominal), str(sample)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_linearity: cannot read" in result.stderr and "static.txt" in result.stderr
    assert not (tmp_path / "x.png").exists()


def test_sample_given_as_the_nominal_run_stops_the_script(tmp_path):
    sample = run_folder(tmp_path / "typical_sample_1")
    result = subprocess.run([sys.executable, str(ROOT / "doc/plot_linearity.py"), str(sample), str(sample)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is a mismatch sample" in result.stderr


# SETTLING
def test_settling_codes_hold_one_step_each_way():
    assert settling.full_scale_steps() == [(3, "rising"), (6, "falling")]


def test_single_pole_settles_in_ln_510_tau(tmp_path):
    folder = run_folder(tmp_path / "slow_temp_-40.0")
    offset = stimulus.BENCHES["settle"]["reset_slots"]
    tau = 1e-9
    time = np.arange(0, 130e-9, 10e-12)

    clock = np.zeros_like(time)
    for index in range(13):
        edge = stimulus.edge_time("settle", index)
        clock[(time >= edge) & (time < edge + 5e-9)] = 1.62

    # The output moves at each update edge towards the code's level.
    difference = np.full_like(time, -0.4)
    for first in (3, 6):
        edge = stimulus.update_edge("settle", offset + first)
        target = 0.4 if stimulus.SETTLE_CODES[first] else -0.4
        after = time >= edge
        difference[after] = target + (difference[after][0] - target) * np.exp(-(time[after] - edge) / tau)
    write_trace(folder / "settle.txt", {"time": time, "v(OUTP)": difference / 2, "v(OUTN)": -difference / 2,
                                        "v(CLK)": clock})

    steps = settling.settling(folder)
    for direction in ("rising", "falling"):
        assert steps[direction]["settle_ns"] == pytest.approx(math.log(510), abs=0.02)
        assert steps[direction]["time_ns"][0] == pytest.approx(-1, abs=0.02)


# SPECTRUM
def test_bins_agree_with_sfdr_dbc():
    period = 10e-9
    time = np.arange(128 * 64 + 1) * (period / 64)
    cycles = 13 * time / (128 * period)
    value = np.sin(2 * np.pi * cycles) + 10 ** (-50 / 20) * np.sin(2 * np.pi * 2 * cycles + 0.4)
    frequencies, dbc, sfdr = spectrum.spectrum_dbc(time, value, 0.0, period)
    assert frequencies[12] == pytest.approx(13 / 1.28e-6)
    assert dbc[12] == 0
    assert dbc[25] == pytest.approx(-50, abs=0.05)
    assert sfdr == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("bin_number, order", [(26, 2), (39, 3), (52, 4), (63, 5), (1, None)])
def test_harmonics_fold_at_the_sample_rate(bin_number, order):
    assert spectrum.harmonic(bin_number) == order


def model_run(folder, periods):
    """A model bench folder whose 13-cycle record is a clean sine with a -52 dBc third harmonic."""
    period = 10e-9
    start = stimulus.update_edge("model", stimulus.BENCHES["model"]["reset_slots"] + stimulus.SINE_WARM_UP)
    time = start + np.arange(periods * 32 + 1) * (period / 32)
    cycles = 13 * (time - start) / (128 * period)
    vout = 0.4 * np.sin(2 * np.pi * cycles) + 0.4 * 10 ** (-52 / 20) * np.sin(2 * np.pi * 3 * cycles)
    lines = ["time vout outp outn"] + [f"{t:.6e} {v:.9e} 0 0" for t, v in zip(time, vout)]
    (folder / "model_sine13.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_model_record_is_read_from_its_run(tmp_path):
    _, dbc, sfdr = spectrum.model_spectrum(model_run(tmp_path, 128))
    assert sfdr == pytest.approx(52, abs=0.05)
    assert dbc[38] == pytest.approx(-52, abs=0.05)


def test_short_model_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="the record needs"):
        spectrum.model_spectrum(model_run(tmp_path, 64))


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spectrum.model_spectrum(tmp_path)
