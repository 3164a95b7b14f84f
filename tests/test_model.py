import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model
import stimulus
from analysis.cell_parameters import capacitance_at, static_levels, write_model_file
from analysis.linearity import inl_dnl
from analysis.traces import read_wrdata

NOMINAL_TAU = 400 * 2.15e-12
STEP = 0.3125e-9


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def parameters(**changes):
    values = {"current": np.full(19, 62.75e-6), "conductance": np.full(19, 3e-8),
              "weight_p": np.array([1, 2, 4, 8]) / 16, "weight_n": np.array([1, 2, 4, 8]) / 16,
              "load": np.array([500.0, 480.0]), "ladder": np.array([2000.0, 2050.0]),
              "capacitance_p": np.array([2.0e-12, 0.0, 0.0]), "capacitance_n": np.array([2.2e-12, 0.0, 0.0])}
    values.update(changes)
    return values


def test_nominal_ramp_is_linear(folder):
    levels = model.model_levels(folder, parameters=None)
    inl, dnl = inl_dnl(levels)
    # Code 0 is read 11 time constants after the first step from 0 V, which leaves 1e-5 LSB.
    assert np.max(np.abs(inl)) < 1e-4 and np.max(np.abs(dnl)) < 1e-4
    assert levels[-1] - levels[0] == pytest.approx(2 * 400 * 62.75e-6 * 255 / 16, rel=1e-6)
    assert levels[0] < 0 < levels[-1]


def test_levels_follow_the_equations(folder):
    current = np.full(19, 62.75e-6)
    current[4] *= 1.02
    current[16] *= 0.98
    values = parameters(current=current, weight_p=np.array([1.01, 2, 3.96, 8.02]) / 16)
    write_model_file(folder / "changed.txt", values)
    levels = model.model_levels(folder, parameters="changed.txt")
    expected = static_levels(values, [stimulus.cell_bits(code) for code in range(256)])
    # Each level is read 9.7 ns after its step, about 9 time constants, so a 1e-4 residue of the step remains.
    assert np.max(np.abs(levels - expected)) < 2e-4 * np.max(np.abs(np.diff(expected)))


def test_step_follows_the_output_pole_one_edge_late(folder):
    time, vout = model.simulate_model(folder, "step", [0, 0, 255, 255, 255], parameters=None)
    first = stimulus.BENCHES["model"]["reset_slots"]
    taken = stimulus.edge_time("model", first + 2)
    update = stimulus.update_edge("model", first + 2)
    assert update == pytest.approx(taken + 10e-9)

    def at(t):
        return vout[np.argmin(np.abs(time - t))]

    low, high = at(update - STEP), at(update + 40 * STEP)
    assert at(taken + 5 * STEP) == pytest.approx(low, abs=1e-12)
    assert at(update) == pytest.approx(low, abs=1e-12)
    fraction = (at(update + 3 * STEP) - low) / (high - low)
    assert fraction == pytest.approx(1 - math.exp(-3 * STEP / NOMINAL_TAU), abs=1e-6)


# Synthetic C(v), ten times the load MIM so that the time constants are near 10 ns and the trace's
# 0.3125 ns points integrate to 2e-4. OUTP rises 4 pF over the 0.4 V swing, OUTN falls 2 pF.
STEP_CURVES = {"p": [20e-12, 10e-12], "n": [25e-12, -5e-12]}


@pytest.mark.parametrize("curvature", [0.0, 100e-12])
def test_step_settles_with_the_area_of_the_mean_capacitance(folder, curvature):
    values = parameters(**{f"capacitance_{side}": np.array(curve + [curvature]) for side, curve in STEP_CURVES.items()})
    write_model_file(folder / "curved.txt", values)
    name = f"curved_step_{curvature:g}"
    model.simulate_model(folder, name, [0] * 3 + [255] * 30, parameters="curved.txt")
    trace = read_wrdata(folder / f"{name}.txt")
    update = stimulus.update_edge("model", stimulus.BENCHES["model"]["reset_slots"] + 3)
    inside = (trace["time"] >= update - 1e-15) & (trace["time"] <= update + 250e-9)
    time = trace["time"][inside]
    resistance = values["load"] * values["ladder"] / (values["load"] + values["ladder"])

    for side, column in enumerate(("outp", "outn")):
        level = trace[column][inside]
        start, target = level[0], level[-1]
        area = np.sum((target - (level[1:] + level[:-1]) / 2) * np.diff(time))
        # The mean of C over the swing, which for a straight C(v) is its value at the midpoint.
        span = np.linspace(start, target, 2001)
        mean = np.mean(capacitance_at(values[f"capacitance_{'pn'[side]}"], (span[1:] + span[:-1]) / 2))
        assert abs(target - start) > 0.35
        assert area == pytest.approx(resistance[side] * mean * (target - start), rel=1e-3)


def drop_last_line(text):
    return "".join(text.splitlines(keepends=True)[:-1])


@pytest.mark.parametrize("name, damage", [
    ("short", drop_last_line),
    ("garbled", lambda text: text.replace("weight_p 2", "weight_p x", 1)),
    ("unknown", lambda text: text.replace("ladder 1", "ladder 2", 1)),
    ("repeated", lambda text: text.replace("current 1 ", "current 0 ", 1)),
    ("old capacitance", lambda text: text.replace("capacitance_p 0", "capacitance 0", 1)),
    ("unknown term", lambda text: text.replace("capacitance_n 2", "capacitance_n 3", 1)),
    ("garbled term", lambda text: text.replace("capacitance_n 1", "capacitance_n one", 1)),
    ("non-finite", lambda text: re.sub(r"(capacitance_p 1) \S+", r"\1 nan", text)),
])
def test_damaged_parameter_file_fails(folder, name, damage):
    path = folder / f"{name}.txt"
    write_model_file(path, parameters())
    path.write_text(damage(path.read_text()))
    with pytest.raises(model.SimulationError):
        model.simulate_model(folder, name, [0, 255], parameters=path.name)


def test_capacitance_below_zero_fails(folder):
    # 2 pF falling 20 pF/V is negative above 0.1 V, and its mean over a full-scale step is -2 pF.
    write_model_file(folder / "negative.txt", parameters(capacitance_p=np.array([2e-12, -20e-12, 0.0])))
    with pytest.raises(model.SimulationError, match="positive capacitance"):
        model.simulate_model(folder, "negative", [0, 255, 255], parameters="negative.txt")


def test_missing_parameter_file_fails(folder):
    with pytest.raises(model.SimulationError):
        model.simulate_model(folder, "absent", [0, 255], parameters="absent.txt")


# IBIAS
@pytest.mark.parametrize("text, value", [
    ("31.4u", 31.4e-6), ("62.75u", 62.75e-6), ("62.75U", 62.75e-6), (" 3.14e-5 ", 31.4e-6),
    ("1meg", 1e6), ("2.2p", 2.2e-12), ("-1.5m", -1.5e-3), (".5k", 500.0), ("40", 40.0),
])
def test_spice_number(text, value):
    assert model.spice_number(text) == value


@pytest.mark.parametrize("text", ["", "u", "31.4 u", "31.4uA", "31,4u", "1e", "1..2"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(model.SimulationError):
        model.spice_number(text)


def test_half_scale_ramp_matches_full_scale(tmp_path, folder):
    # EN is high from time 0, so the longer wake-up at 31.4 uA must not delay the outputs.
    model.compile_model(tmp_path, "31.4u")
    half = model.model_levels(tmp_path, parameters=None)
    assert np.array_equal(half, model.model_levels(folder, parameters=None))


@pytest.mark.parametrize("ibias", ["31.3u", "62.8u", "0"])
def test_ibias_out_of_range_fails(tmp_path, ibias):
    model.compile_model(tmp_path, ibias)
    with pytest.raises(model.SimulationError, match="IBIAS .* is outside"):
        model.simulate_model(tmp_path, "range", [0, 255], parameters=None)


# OUTPUT POLE FIGURES
def measured(own, total=np.full((2, 5), 2.5e-12)):
    return parameters(own_capacitance=np.array(own), output_capacitance=np.array(total))


@pytest.mark.parametrize("first, second", [(600e-15, 640e-15), (640e-15, 600e-15)])
def test_largest_own_capacitance_in_either_order(first, second):
    figures = model.pole_figures(measured([[180e-15, 200e-15, 280e-15, 430e-15, first],
                                           [second, 410e-15, 270e-15, 210e-15, 190e-15]]))
    assert figures["own_capacitance_ff"] == pytest.approx(640.0)


@pytest.mark.parametrize("first, second", [(275e-15, 285e-15), (285e-15, 275e-15)])
def test_largest_own_capacitance_at_mid_scale_in_either_order(first, second):
    figures = model.pole_figures(measured([[180e-15, 200e-15, first, 430e-15, 630e-15],
                                           [640e-15, 410e-15, second, 210e-15, 190e-15]]))
    assert figures["own_capacitance_mid_ff"] == pytest.approx(285.0)


@pytest.mark.parametrize("first, second", [(2.5e-12, 2.6e-12), (2.6e-12, 2.5e-12)])
def test_output_pole_is_the_slower_side_at_mid_scale(first, second):
    total = np.array([[2.4e-12, 2.45e-12, first, 2.7e-12, 2.9e-12], [2.9e-12, 2.7e-12, second, 2.45e-12, 2.4e-12]])
    values = measured(np.zeros((2, 5)), total)
    values.update(load=np.array([500.0, 500.0]), ladder=np.array([2000.0, 2000.0]))
    assert model.pole_figures(values)["output_pole_ns"] == pytest.approx(400 * 2.6e-12 * 1e9, rel=1e-9)


def test_pole_codes_match_the_deck():
    deck = (ROOT / "benches" / "model.sp").read_text()
    loops = re.findall(r"^\s*foreach code ([\d ]+)$", deck, re.MULTILINE)
    assert [tuple(int(code) for code in loop.split()) for loop in loops] == [model.POLE_CODES]
    assert model.MID_SCALE in model.POLE_CODES


def test_model_decks_split_the_control_block():
    template = (ROOT / "benches" / "model.sp").read_text().splitlines()
    low, high, held = model.model_decks(template, ["header.spice", "cells.spice"], "62.75u")
    for deck in (low, high, held):
        assert deck[1:4] == [".include header.spice", ".include cells.spice", ".param ibias = 62.75u"]
        assert "set wr_vecnames" in deck and deck[-2:] == [".endc", ".end"]
        assert any(line.startswith("xcore ") for line in deck)
        # the circuit is the same in all three, so all draw the same mismatch
        assert deck[:deck.index(".control")] == held[:held.index(".control")]
    assert "dc vslot 0 127 0.5" in low and "wrdata model_codes_low.txt v(OUTP) v(OUTN)" in low
    assert "dc vslot 128 255 0.5" in high and "wrdata model_codes_high.txt v(OUTP) v(OUTN)" in high
    for deck in (low, high):
        assert not any("vslot 256" in line or "alterparam" in line for line in deck)
    assert "dc vslot 256 295 0.5" in held and "alterparam rhold = 1" in held
    assert not any(line.startswith("dc vslot 0 ") or line.startswith("dc vslot 128 ") for line in held)


def test_code_halves_join_in_slot_order(tmp_path):
    from analysis.traces import Vectors
    halves = [Vectors({"v-sweep": np.arange(0.0, 128.0), "v(outp)": np.arange(128) * 2e-3,
                       "v(outn)": 0.5 - np.arange(128) * 2e-3}),
              Vectors({"v-sweep": np.arange(128.0, 256.0), "v(outp)": np.arange(128, 256) * 2e-3,
                       "v(outn)": 0.5 - np.arange(128, 256) * 2e-3})]
    model.write_codes(tmp_path / "codes.txt", halves)
    codes = model.read_wrdata(tmp_path / "codes.txt")
    levels = model.at_slots(codes["v-sweep"], codes["v(outp)"] - codes["v(outn)"], range(256))
    assert levels == pytest.approx(np.arange(256) * 4e-3 - 0.5, abs=1e-12)


def test_model_deck_without_its_split_fails():
    template = [line for line in (ROOT / "benches" / "model.sp").read_text().splitlines()
                if line != model.SPLIT]
    with pytest.raises(model.SimulationError, match="lacks"):
        model.model_decks(template, [], "62.75u")
