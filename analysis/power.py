import numpy as np

from analysis import MeasurementError
from analysis.traces import _checked_trace, _finite_number


def mean_power_mw(time, voltage, current, start, end):
    """Mean of voltage times supply current over [start, end] in mW."""
    time, voltage, current = _checked_trace(time, voltage, current)
    start = _finite_number(start, "start")
    end = _finite_number(end, "end")
    if end <= start:
        raise MeasurementError("end must come after start")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {end:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)"
        )

    # WINDOW
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    power = voltage * current
    window_power = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(end, time, power)])
    )

    # TRAPEZOIDAL MEAN
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    mean = energy / (end - start)

    # ngspice reports the current of a voltage source as flowing into its positive terminal, so a
    # supply current read straight from i(vdd) is negative. Fail rather than report negative power.
    if mean < 0:
        raise MeasurementError(
            f"mean power is {mean * 1e3:.4g} mW, negative, so the current is likely of the wrong sign"
        )
    return float(mean * 1e3)
