import numpy as np

from analysis import MeasurementError
from analysis.traces import _checked_trace, _finite_number, _trapezoid_mean, _window

HOLD = 100e-9


def _hold_window(time, vdiff, hold):
    hold = _finite_number(hold, "hold")
    if hold <= 0:
        raise MeasurementError(f"hold must be positive, got {hold:g}")
    start = time[-1] - hold
    if start < time[0]:
        raise MeasurementError(f"hold of {hold:g} s is longer than the trace ({time[0]:g} to {time[-1]:g} s)")
    return _window(time, vdiff, start, time[-1])


def settled_level(time, vdiff, hold=HOLD):
    """Mean of vdiff over the last hold seconds of the trace."""
    time, vdiff = _checked_trace(time, vdiff)
    return _trapezoid_mean(*_hold_window(time, vdiff, hold))


def wake_ns(time, vdiff, edge_time, lsb, hold=HOLD):
    """Time in ns from the enable edge until vdiff last enters the 0.5 LSB band around its settled level."""
    time, vdiff = _checked_trace(time, vdiff)
    edge_time = _finite_number(edge_time, "edge_time")
    lsb = _finite_number(lsb, "lsb")
    hold = _finite_number(hold, "hold")
    if lsb <= 0:
        raise MeasurementError(f"lsb must be positive, got {lsb:g}")
    if edge_time < time[0] or edge_time > time[-1]:
        raise MeasurementError(f"edge_time = {edge_time:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)")

    # SETTLED LEVEL
    hold_time, hold_value = _hold_window(time, vdiff, hold)
    if hold_time[0] <= edge_time:
        raise MeasurementError(f"the last {hold * 1e9:g} ns of the trace begin before the edge")
    target = _trapezoid_mean(hold_time, hold_value)
    half_band = 0.5 * lsb
    drift = np.max(np.abs(hold_value - target))
    if drift > half_band:
        raise MeasurementError(
            f"output moves {drift / lsb:.2f} LSB from its mean over the last {hold * 1e9:g} ns, "
            "so it never enters the 0.5 LSB band"
        )

    # LAST EXIT FROM THE BAND
    window_time, window_value = _window(time, vdiff, edge_time, time[-1])
    error = window_value - target
    outside = np.abs(error) > half_band
    if not outside[0]:
        raise MeasurementError("output is already inside the band at the enable edge")

    last = int(np.flatnonzero(outside)[-1])
    boundary = target + np.sign(error[last]) * half_band
    fraction = (boundary - window_value[last]) / (window_value[last + 1] - window_value[last])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float((crossing - edge_time) * 1e9)
