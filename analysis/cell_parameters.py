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


def _states(sweep, signal):
    return at_slots(sweep, signal, range(FIRST_SLOT, FIRST_SLOT + STATES))


def _positive(values, name):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"{name} must be positive, got {values}")
    return values


def _capacitance(pole):
    """Capacitance from the susceptance of an output, fitted through the origin over frequency."""
    omega = 2 * np.pi * np.asarray(pole["frequency"], dtype=float)
    susceptance = np.asarray(pole["susceptance"], dtype=float)
    return float(_positive(np.sum(susceptance * omega) / np.sum(omega * omega), "output capacitance")[0])


def cell_parameters(low, high, pole_p, pole_n, hold):
    """Model parameters from the held-output sweeps (at 0 V and at hold volts) and the output admittances.

    current[k] is cell k's current with its output at 0 V. The LSB cells' currents are their
    short-circuit contributions divided by the P ladder's weight. conductance[k] is the fall of
    cell k's contribution per volt of the output it feeds, ladder included."""
    hold = float(_positive(hold, "hold voltage")[0])

    # SHORT-CIRCUIT CONTRIBUTIONS
    p_low = _states(low["v-sweep"], low["i(vholdp)"])
    p_high = _states(high["v-sweep"], high["i(vholdp)"])
    n_low = _states(low["v-sweep"], low["i(vholdn)"])
    short_p_low = p_low[ALONE_TO_P:ALL_TO_P] - p_low[ALL_TO_N]
    short_p_high = p_high[ALONE_TO_P:ALL_TO_P] - p_high[ALL_TO_N]
    short_n_low = n_low[ALONE_TO_N:STATES] - n_low[ALL_TO_P]
    _positive(short_p_low, "contributions to OUTP at 0 V")
    _positive(short_n_low, "contributions to OUTN at 0 V")

    # OUTPUT RESISTANCE
    # With no cell on a side, the held output only drives RL and the ladder.
    resistance_p = -hold / _states(high["v-sweep"], high["i(vholdp)"])[ALL_TO_N]
    resistance_n = -hold / _states(high["v-sweep"], high["i(vholdn)"])[ALL_TO_P]
    load_p = hold / _states(high["v-sweep"], high["load_p"])[ALL_TO_N]
    load_n = hold / _states(high["v-sweep"], high["load_n"])[ALL_TO_P]
    resistance = _positive([resistance_p, resistance_n], "output resistance")
    load = _positive([load_p, load_n], "RL")
    ladder = _positive(1 / (1 / resistance - 1 / load), "ladder output resistance")

    # LADDER WEIGHTS
    # By reciprocity, the node voltage over the held output voltage, with no cell injecting into
    # that ladder, is the share of a node's current that reaches the output.
    weight = np.array([
        [_states(high["v-sweep"], high[f"v(xcore.l{side}{bit})"])[state] / hold for bit in range(BITS)]
        for side, state in (("p", ALL_TO_N), ("n", ALL_TO_P))
    ])
    if np.any(weight <= 0) or np.any(weight >= 1):
        raise MeasurementError(f"ladder weights must lie between 0 and 1, got {weight}")

    current = short_p_low.copy()
    current[UNARY:] /= weight[0]
    conductance = (short_p_low - short_p_high) / hold

    # The N side's own readings are predicted by the same currents and the N ladder.
    predicted_n = current.copy()
    predicted_n[UNARY:] *= weight[1]
    side_error = float(np.max(np.abs(short_n_low / predicted_n - 1)))

    return {
        "current": current,
        "conductance": conductance,
        "weight_p": weight[0],
        "weight_n": weight[1],
        "load": load,
        "ladder": ladder,
        "capacitance": np.array([_capacitance(pole_p), _capacitance(pole_n)]),
        "side_error": side_error,
    }


MODEL_FILE_KEYS = ("current", "conductance", "weight_p", "weight_n", "load", "ladder", "capacitance")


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
