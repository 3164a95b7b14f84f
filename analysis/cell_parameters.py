import numpy as np

from analysis import MeasurementError
from analysis.traces import at_slots

CELLS = 19
UNARY = 15
BITS = CELLS - UNARY

# HELD STATES
# Slots of the model deck after the 256 codes, in the order of stimulus.model_states.
FIRST_SLOT = 256
ALL_TO_N = 0
ALONE_TO_P = 1
ALL_TO_P = ALONE_TO_P + CELLS
ALONE_TO_N = ALL_TO_P + 1
STATES = ALONE_TO_N + CELLS


# The held outputs may stray this far from their hold voltage (the fixture's 1 ohm carries at most
# about 1.1 mA).
HOLD_SLACK = 2e-3


def _states(sweep, signal):
    return at_slots(sweep, signal, range(FIRST_SLOT, FIRST_SLOT + STATES), skip_between=True)


def _positive(values, name):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"{name} must be positive, got {values}")
    return values


def _capacitance(pole, column="susceptance"):
    """Capacitance from a susceptance column of an AC run, fitted through the origin over frequency."""
    omega = 2 * np.pi * np.asarray(pole["frequency"], dtype=float)
    susceptance = np.asarray(pole[column], dtype=float)
    return float(_positive(np.sum(susceptance * omega) / np.sum(omega * omega), f"{column} capacitance")[0])


# OUTPUT CAPACITANCE
# Quadratic, because the differential output cancels the linear term between its sides, so the
# curvature is what the spectrum sees.
CAPACITANCE_TERMS = 3


def _level(pole):
    level = np.asarray(pole["level"], dtype=float)
    if level.size == 0 or not np.all(np.isfinite(level)):
        raise MeasurementError(f"output level must be finite, got {level}")
    if np.any(level != level[0]):
        raise MeasurementError(f"output level changes within one AC run: {level}")
    return float(level[0])


def output_capacitance(poles):
    """Level, capacitance and capacitance less the reference MIM of one output, for each of its AC runs."""
    if len(poles) == 0:
        raise MeasurementError("no AC run of the output")
    levels = np.array([_level(pole) for pole in poles])
    total = np.array([_capacitance(pole) for pole in poles])
    own = total - np.array([_capacitance(pole, "reference") for pole in poles])
    if np.any(own < 0):
        raise MeasurementError(f"output capacitance is below the reference MIM's by {-np.min(own):.4g} F")
    return levels, total, own


def capacitance_fit(levels, capacitance):
    """Coefficients of C(v) = c0 + c1 v + c2 v^2, least squares over levels that rise strictly."""
    try:
        levels = np.asarray(levels, dtype=float)
        capacitance = np.asarray(capacitance, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("levels and capacitances must be numbers") from None
    if levels.ndim != 1 or levels.shape != capacitance.shape:
        raise MeasurementError(f"{levels.size} levels for {capacitance.size} capacitances")
    if levels.size < CAPACITANCE_TERMS:
        raise MeasurementError(f"{levels.size} levels, at least {CAPACITANCE_TERMS} are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(capacitance))):
        raise MeasurementError("levels and capacitances must be finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"levels must rise strictly, got {levels}")
    _positive(capacitance, "output capacitance")
    return np.polynomial.polynomial.polyfit(levels, capacitance, CAPACITANCE_TERMS - 1)


def capacitance_at(coefficients, level):
    return np.polynomial.polynomial.polyval(level, coefficients)


def cell_parameters(low, high, poles_p, poles_n, hold):
    """Model parameters from the held-output sweeps (at 0 V and at hold volts) and the output admittances.

    current[k] is cell k's current with its output at 0 V. The LSB cells' currents are their
    short-circuit contributions divided by the P ladder's weight. conductance[k] is the fall of
    cell k's contribution per volt of the output it feeds, ladder included. poles_p and poles_n
    hold each side's AC runs in the order of rising code, so OUTP's level rises and OUTN's falls."""
    hold = float(_positive(hold, "hold voltage")[0])

    # HELD LEVELS
    # The fixture holds each output through a small resistance, so every state reads its own level.
    def level(table, side, volts):
        values = _states(table["v-sweep"], table[f"v(out{side})"])
        if np.any(np.abs(values - volts) > HOLD_SLACK):
            raise MeasurementError(f"OUT{side.upper()} strays more than {HOLD_SLACK * 1e3:g} mV from "
                                   f"{volts:g} V in a held sweep")
        return values

    v_p_low, v_n_low = level(low, "p", 0.0), level(low, "n", 0.0)
    v_p_high, v_n_high = level(high, "p", hold), level(high, "n", hold)
    i_p_low = _states(low["v-sweep"], low["i(vholdp)"])
    i_n_low = _states(low["v-sweep"], low["i(vholdn)"])
    i_p_high = _states(high["v-sweep"], high["i(vholdp)"])
    i_n_high = _states(high["v-sweep"], high["i(vholdn)"])

    # OUTPUT RESISTANCE
    # With no cell on a side, the held output only drives RL and the ladder.
    resistance_p = -v_p_high[ALL_TO_N] / i_p_high[ALL_TO_N]
    resistance_n = -v_n_high[ALL_TO_P] / i_n_high[ALL_TO_P]
    load_p = v_p_high[ALL_TO_N] / _states(high["v-sweep"], high["load_p"])[ALL_TO_N]
    load_n = v_n_high[ALL_TO_P] / _states(high["v-sweep"], high["load_n"])[ALL_TO_P]
    resistance = _positive([resistance_p, resistance_n], "output resistance")
    load = _positive([load_p, load_n], "RL")
    ladder = _positive(1 / (1 / resistance - 1 / load), "ladder output resistance")

    # CONTRIBUTIONS
    # The cells' current into a side is the fixture's current plus what the output's own load
    # takes at the output's level.
    p_low = i_p_low + v_p_low / resistance[0]
    p_high = i_p_high + v_p_high / resistance[0]
    n_low = i_n_low + v_n_low / resistance[1]
    short_p_low = p_low[ALONE_TO_P:ALL_TO_P] - p_low[ALL_TO_N]
    short_p_high = p_high[ALONE_TO_P:ALL_TO_P] - p_high[ALL_TO_N]
    short_n_low = n_low[ALONE_TO_N:STATES] - n_low[ALL_TO_P]
    _positive(short_p_low, "contributions to OUTP at 0 V")
    _positive(short_n_low, "contributions to OUTN at 0 V")

    # LADDER WEIGHTS
    # By reciprocity, the node voltage over the held output voltage, with no cell injecting into
    # that ladder, is the share of a node's current that reaches the output.
    weight = np.array([
        [_states(high["v-sweep"], high[f"v(xcore.l{side}{bit})"])[state] / volts for bit in range(BITS)]
        for side, state, volts in (("p", ALL_TO_N, v_p_high[ALL_TO_N]), ("n", ALL_TO_P, v_n_high[ALL_TO_P]))
    ])
    if np.any(weight <= 0) or np.any(weight >= 1):
        raise MeasurementError(f"ladder weights must lie between 0 and 1, got {weight}")

    current = short_p_low.copy()
    current[UNARY:] /= weight[0]
    conductance = (short_p_low - short_p_high) / (v_p_high - v_p_low)[ALONE_TO_P:ALL_TO_P]

    # The N side's own readings are predicted by the same currents and the N ladder.
    predicted_n = current.copy()
    predicted_n[UNARY:] *= weight[1]
    side_error = float(np.max(np.abs(short_n_low / predicted_n - 1)))

    # OUTPUT CAPACITANCE
    if len(poles_p) != len(poles_n):
        raise MeasurementError(f"{len(poles_p)} AC runs of OUTP and {len(poles_n)} of OUTN")
    levels_p, total_p, own_p = output_capacitance(poles_p)
    levels_n, total_n, own_n = output_capacitance(poles_n)

    return {
        "current": current,
        "conductance": conductance,
        "weight_p": weight[0],
        "weight_n": weight[1],
        "load": load,
        "ladder": ladder,
        "capacitance_p": capacitance_fit(levels_p, total_p),
        "capacitance_n": capacitance_fit(levels_n[::-1], total_n[::-1]),
        "output_levels": np.array([levels_p, levels_n]),
        "output_capacitance": np.array([total_p, total_n]),
        "own_capacitance": np.array([own_p, own_n]),
        "side_error": side_error,
    }


MODEL_FILE_KEYS = ("current", "conductance", "weight_p", "weight_n", "load", "ladder", "capacitance_p", "capacitance_n")


def write_model_file(path, parameters):
    """One 'name index value' line for each value that the model reads."""
    with open(path, "w") as stream:
        for name in MODEL_FILE_KEYS:
            for index, value in enumerate(np.atleast_1d(parameters[name])):
                stream.write(f"{name} {index} {value:.9e}\n")


def static_levels(parameters, steering):
    """Differential output of each steering row (1 steers a cell to OUTP), by the model's equations."""
    steering = np.asarray(steering, dtype=float)
    current = parameters["current"]
    conductance = parameters["conductance"]
    resistance = parameters["load"] * parameters["ladder"] / (parameters["load"] + parameters["ladder"])
    levels = []
    for side, on in ((0, steering), (1, 1 - steering)):
        weight = parameters["weight_p" if side == 0 else "weight_n"]
        source = on[:, :UNARY] @ current[:UNARY] + on[:, UNARY:] @ (weight * current[UNARY:])
        slope = on @ conductance
        levels.append(resistance[side] * source / (1 + resistance[side] * slope))
    return levels[0] - levels[1]
