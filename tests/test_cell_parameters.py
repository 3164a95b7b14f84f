import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import stimulus
from analysis import MeasurementError
from analysis.cell_parameters import (FIRST_SLOT, STATES, capacitance_at, capacitance_fit, cell_parameters,
                                      static_levels, write_model_file)
from analysis.linearity import inl_dnl
from analysis.traces import Vectors

HOLD = 0.4
NOMINAL_WEIGHTS = np.array([1, 2, 4, 8]) / 16
REFERENCE = 2.25e-12
LEVELS = np.array([0.0, 0.1, 0.2, 0.3, 0.4])


def held_sweeps(current, conductance, weight_p, weight_n, load, ladder, fixture=0.0):
    """Source currents and node voltages that a linear core gives in the held states, each output held
    through the fixture's resistance (ohm), so that it sits at hold plus that resistance times its current."""
    resistance = load * ladder / (load + ladder)
    sweep = np.arange(FIRST_SLOT, FIRST_SLOT + STATES, dtype=float)
    low, high = {"v-sweep": sweep}, {"v-sweep": sweep}
    for side, weight in ((0, weight_p), (1, weight_n)):
        share = current.copy()
        share[15:] *= weight
        name = "pn"[side]
        for volts, table in ((0.0, low), (HOLD, high)):
            currents = []
            for row in stimulus.model_states():
                on = np.array(row) if side == 0 else 1 - np.array(row)
                # i = on.share - (on.conductance + 1/R) v, with v = volts + i * fixture
                falling = on @ conductance + 1 / resistance[side]
                currents.append((on @ share - falling * volts) / (1 + falling * fixture))
            table[f"i(vhold{name})"] = np.array(currents)
            table[f"v(out{name})"] = volts + fixture * np.array(currents)
        level = high[f"v(out{name})"]
        for bit in range(4):
            high[f"v(xcore.l{name}{bit})"] = level * weight[bit]
        high["load_" + name] = level / load[side]
    return Vectors(low), Vectors(high)


def pole(capacitance, level=0.2, reference=REFERENCE, resistance=400.0):
    frequency = np.array([25e6, 50e6, 75e6, 100e6])
    return Vectors({"frequency": frequency, "conductance": np.full(4, 1 / resistance),
                    "susceptance": 2 * np.pi * frequency * capacitance,
                    "reference": 2 * np.pi * frequency * reference, "level": np.full(4, level)})


def poles(coefficients, levels=LEVELS):
    """AC runs of one output whose capacitance follows the polynomial coefficients over levels."""
    return [pole(capacitance_at(coefficients, level), level) for level in levels]


# Synthetic C(v), 2.4 pF rising 1 pF over the swing and curving up, with OUTN a little steeper.
CURVE_P = np.array([2.4e-12, 0.5e-12, 2.0e-12])
CURVE_N = np.array([2.45e-12, 0.2e-12, 3.0e-12])


def known_core(**changes):
    core = {"current": np.full(19, 62.75e-6), "conductance": np.full(19, 2e-8),
            "weight_p": NOMINAL_WEIGHTS.copy(), "weight_n": NOMINAL_WEIGHTS.copy(),
            "load": np.array([500.0, 490.0]), "ladder": np.array([2000.0, 2100.0])}
    core.update(changes)
    return core


def extract(core, curve_p=CURVE_P, curve_n=CURVE_N, fixture=0.0):
    low, high = held_sweeps(**core, fixture=fixture)
    return cell_parameters(low, high, poles(curve_p), poles(curve_n, LEVELS[::-1]), HOLD)


def uneven_current():
    """Cell currents with one unary cell 2% high and one LSB cell 1% low."""
    current = np.full(19, 62.75e-6)
    current[4] *= 1.02
    current[17] *= 0.99
    return current


def test_known_core_is_recovered():
    current = uneven_current()
    weight_p = NOMINAL_WEIGHTS * np.array([1.0, 1.01, 0.99, 1.002])
    core = known_core(current=current, weight_p=weight_p)
    found = extract(core)
    assert found["current"] == pytest.approx(current, rel=1e-9)
    assert found["conductance"][:15] == pytest.approx(core["conductance"][:15], rel=1e-6)
    assert found["weight_p"] == pytest.approx(weight_p, rel=1e-9)
    assert found["weight_n"] == pytest.approx(NOMINAL_WEIGHTS, rel=1e-9)
    assert found["load"] == pytest.approx([500.0, 490.0], rel=1e-9)
    assert found["ladder"] == pytest.approx([2000.0, 2100.0], rel=1e-9)
    assert found["side_error"] < 1e-9


def test_known_core_is_recovered_through_the_fixture_resistance():
    # The bench holds the outputs through 1 ohm, so each state sits up to about 1 mV off its hold
    # level and the output's own load takes a share that the extraction must add back.
    current = uneven_current()
    weight_n = NOMINAL_WEIGHTS * np.array([1.0, 0.99, 1.01, 1.0])
    core = known_core(current=current, weight_n=weight_n)
    low, high = held_sweeps(**core, fixture=1.0)
    assert np.max(np.abs(high["v(outp)"] - HOLD)) > 0.5e-3
    found = extract(core, fixture=1.0)
    # each cell's own conductance at the 63 uV that its output sits at is left in, 2e-8 of its current
    assert found["current"] == pytest.approx(current, rel=1e-7)
    assert found["conductance"][:15] == pytest.approx(core["conductance"][:15], rel=1e-6)
    assert found["weight_n"] == pytest.approx(weight_n, rel=1e-9)
    assert found["load"] == pytest.approx([500.0, 490.0], rel=1e-9)
    assert found["ladder"] == pytest.approx([2000.0, 2100.0], rel=1e-9)


def test_output_straying_from_its_hold_level_fails():
    # 10 ohm leaves OUTN about 10 mV over 0 V with every cell on it
    with pytest.raises(MeasurementError, match="strays"):
        extract(known_core(), fixture=10.0)


def test_lsb_conductance_is_referred_to_the_output():
    # An LSB cell's conductance reaches the output through its ladder weight.
    found = extract(known_core())
    assert found["conductance"][15:] == pytest.approx(2e-8 * np.ones(4), rel=1e-6)


@pytest.mark.parametrize("high_cell, low_cell", [(2, 9), (9, 2)])
def test_two_unequal_cells_in_both_orders(high_cell, low_cell):
    current = np.full(19, 62.75e-6)
    current[high_cell] *= 1.03
    current[low_cell] *= 0.97
    found = extract(known_core(current=current))
    assert np.argmax(found["current"]) == high_cell
    assert np.argmin(found["current"]) == low_cell


def test_one_cell_two_percent_high_gives_the_hand_worked_inl():
    # Cell 0 moves from OUTN to OUTP at code 16. With it 2% high, the endpoint line rises 0.32 LSB more
    # over 255 codes, so code 16 sits (0.32 - 0.32 x 16 / 255) / (1 + 0.32 / 255) = 0.2995 of the
    # stretched LSB above it.
    current = np.full(19, 62.75e-6)
    current[0] *= 1.02
    parameters = known_core(current=current, conductance=np.zeros(19),
                            load=np.array([500.0, 500.0]), ladder=np.array([2000.0, 2000.0]))
    levels = static_levels(parameters, [stimulus.cell_bits(code) for code in range(256)])
    inl, _ = inl_dnl(levels)
    assert inl[16] == pytest.approx((0.32 - 0.32 * 16 / 255) / (1 + 0.32 / 255), abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(inl[16], abs=1e-9)


def test_ideal_core_is_linear_with_full_scale_of_0_8_volts():
    parameters = known_core(load=np.array([500.0, 500.0]), ladder=np.array([2000.0, 2000.0]),
                            conductance=np.zeros(19))
    levels = static_levels(parameters, [stimulus.cell_bits(code) for code in range(256)])
    inl, dnl = inl_dnl(levels)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    assert levels[-1] - levels[0] == pytest.approx(2 * 400 * 62.75e-6 * 255 / 16, rel=1e-12)


def test_missing_vector_fails():
    low, high = held_sweeps(**known_core())
    del high["load_n"]
    with pytest.raises(MeasurementError):
        cell_parameters(low, high, poles(CURVE_P), poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_missing_state_fails():
    low, high = held_sweeps(**known_core())
    short = Vectors({name: values[:-1] for name, values in dict.items(low)})
    with pytest.raises(MeasurementError):
        cell_parameters(short, high, poles(CURVE_P), poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_reversed_source_current_fails():
    low, high = held_sweeps(**known_core())
    dict.__setitem__(low, "i(vholdp)", -low["i(vholdp)"])
    with pytest.raises(MeasurementError):
        cell_parameters(low, high, poles(CURVE_P), poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_negative_capacitance_fails():
    low, high = held_sweeps(**known_core())
    negative = poles(CURVE_P)
    negative[2] = pole(-2.5e-12, LEVELS[2])
    with pytest.raises(MeasurementError):
        cell_parameters(low, high, negative, poles(CURVE_N, LEVELS[::-1]), HOLD)


# OUTPUT CAPACITANCE
def test_known_capacitance_curves_are_recovered():
    found = extract(known_core())
    assert found["capacitance_p"] == pytest.approx(CURVE_P, rel=1e-9)
    assert found["capacitance_n"] == pytest.approx(CURVE_N, rel=1e-9)
    assert found["output_levels"] == pytest.approx(np.array([LEVELS, LEVELS[::-1]]), abs=1e-15)
    assert found["output_capacitance"][0] == pytest.approx(capacitance_at(CURVE_P, LEVELS), rel=1e-9)
    # Own capacitance is the output's less the 2.25 pF reference, in the order of rising code.
    assert found["own_capacitance"][0] == pytest.approx(capacitance_at(CURVE_P, LEVELS) - REFERENCE, rel=1e-9)
    assert found["own_capacitance"][1] == pytest.approx(capacitance_at(CURVE_N, LEVELS[::-1]) - REFERENCE, rel=1e-9)


def test_straight_line_is_fitted_exactly():
    # 2.3 pF at 0 V and 2.9 pF at 0.4 V.
    assert capacitance_fit(LEVELS, 2.3e-12 + 1.5e-12 * LEVELS) == pytest.approx([2.3e-12, 1.5e-12, 0.0], abs=1e-24)


def test_fit_averages_scatter():
    scatter = np.array([1, -1, 1, -1, 1]) * 1e-15
    fitted = capacitance_fit(LEVELS, capacitance_at(CURVE_P, LEVELS) + scatter)
    assert np.max(np.abs(capacitance_at(fitted, LEVELS) - capacitance_at(CURVE_P, LEVELS))) < 1e-15


@pytest.mark.parametrize("levels, capacitance", [
    (LEVELS[:2], [2.4e-12, 2.5e-12]),
    ([0.0, 0.2, 0.2, 0.4], [2.4e-12, 2.5e-12, 2.5e-12, 2.9e-12]),
    (LEVELS[::-1], capacitance_at(CURVE_P, LEVELS[::-1])),
    ([0.0, 0.1, np.nan, 0.3, 0.4], capacitance_at(CURVE_P, LEVELS)),
    (LEVELS, [2.4e-12, 2.5e-12, np.inf, 2.7e-12, 2.9e-12]),
    (LEVELS, [2.4e-12, 2.5e-12, -2.6e-12, 2.7e-12, 2.9e-12]),
    (LEVELS, [2.4e-12, 2.5e-12, 2.6e-12, 2.7e-12]),
    (LEVELS, ["2.4p", "2.5p", "2.6p", "2.7p", "2.9p"]),
])
def test_bad_fit_input_fails(levels, capacitance):
    with pytest.raises(MeasurementError):
        capacitance_fit(levels, capacitance)


def test_outn_in_the_order_of_outp_fails():
    # OUTN's level must fall as the code rises.
    low, high = held_sweeps(**known_core())
    with pytest.raises(MeasurementError, match="rise strictly"):
        cell_parameters(low, high, poles(CURVE_P), poles(CURVE_N), HOLD)


def test_missing_level_fails():
    low, high = held_sweeps(**known_core())
    runs = poles(CURVE_P)
    del runs[3]["level"]
    with pytest.raises(MeasurementError, match="level"):
        cell_parameters(low, high, runs, poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_missing_reference_fails():
    low, high = held_sweeps(**known_core())
    runs = poles(CURVE_N, LEVELS[::-1])
    del runs[0]["reference"]
    with pytest.raises(MeasurementError, match="reference"):
        cell_parameters(low, high, poles(CURVE_P), runs, HOLD)


@pytest.mark.parametrize("level", [np.nan, np.inf])
def test_non_finite_level_fails(level):
    low, high = held_sweeps(**known_core())
    runs = poles(CURVE_P)
    dict.__setitem__(runs[1], "level", np.full(4, level))
    with pytest.raises(MeasurementError, match="finite"):
        cell_parameters(low, high, runs, poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_too_few_runs_fails():
    low, high = held_sweeps(**known_core())
    with pytest.raises(MeasurementError, match="at least 3"):
        cell_parameters(low, high, poles(CURVE_P, LEVELS[:2]), poles(CURVE_N, LEVELS[:0:-1][:2]), HOLD)


def test_unequal_run_counts_fail():
    low, high = held_sweeps(**known_core())
    with pytest.raises(MeasurementError, match="AC runs"):
        cell_parameters(low, high, poles(CURVE_P), poles(CURVE_N, LEVELS[:0:-1]), HOLD)


def test_output_below_the_reference_fails():
    low, high = held_sweeps(**known_core())
    runs = poles(CURVE_P)
    runs[0] = pole(REFERENCE - 10e-15, LEVELS[0])
    with pytest.raises(MeasurementError, match="reference"):
        cell_parameters(low, high, runs, poles(CURVE_N, LEVELS[::-1]), HOLD)


def test_model_file_has_every_value(tmp_path):
    found = extract(known_core())
    write_model_file(tmp_path / "parameters.txt", found)
    lines = (tmp_path / "parameters.txt").read_text().splitlines()
    assert len(lines) == 19 + 19 + 4 + 4 + 2 + 2 + 3 + 3
    assert [line.split()[:2] for line in lines[-6:]] == [[f"capacitance_{side}", str(term)] for side in "pn" for term in range(3)]
    name, index, value = lines[0].split()
    assert (name, index) == ("current", "0") and float(value) == pytest.approx(62.75e-6)
