from analysis import MeasurementError
from analysis.traces import _checked_trace, _finite_number, _trapezoid_mean, _window


def _checked_window(time, start, end):
    start = _finite_number(start, "start")
    end = _finite_number(end, "end")
    if end <= start:
        raise MeasurementError("end must come after start")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {end:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)"
        )
    return start, end


def mean_power_mw(time, voltage, current, start, end):
    """Mean of voltage times supply current over [start, end] in mW."""
    time, voltage, current = _checked_trace(time, voltage, current)
    start, end = _checked_window(time, start, end)
    mean = _trapezoid_mean(*_window(time, voltage * current, start, end))

    # ngspice reports the current of a voltage source as flowing into its positive terminal, so a
    # supply current read straight from i(vdd) is negative. Fail rather than report negative power.
    if mean < 0:
        raise MeasurementError(
            f"mean power is {mean * 1e3:.4g} mW, negative, so the current is likely of the wrong sign"
        )
    return float(mean * 1e3)


def mean_current_ua(time, current, start, end):
    """Mean supply current over [start, end] in uA."""
    time, current = _checked_trace(time, current)
    start, end = _checked_window(time, start, end)
    mean = _trapezoid_mean(*_window(time, current, start, end))

    # The same sign hazard as in mean_power_mw: pass minus i(vdd).
    if mean < 0:
        raise MeasurementError(
            f"mean current is {mean * 1e6:.4g} uA, negative, so the current is likely of the wrong sign"
        )
    return float(mean * 1e6)
