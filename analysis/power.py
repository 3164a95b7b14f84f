from typing import NamedTuple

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


class SettledCurrent(NamedTuple):
    mean_ua: float
    first_half_ua: float
    second_half_ua: float


def settled_current_ua(time, current, start, end, tolerance=0.1):
    """Mean supply current over [start, end] in uA, with the means of the window's two halves.

    The window is refused when its halves differ by more than tolerance times the mean, because the
    current is then still moving and the mean depends on where the window was placed."""
    time, current = _checked_trace(time, current)
    start, end = _checked_window(time, start, end)
    tolerance = _finite_number(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance must lie between 0 and 1, got {tolerance:g}")

    middle = 0.5 * (start + end)
    first = mean_current_ua(time, current, start, middle)
    second = mean_current_ua(time, current, middle, end)
    mean = 0.5 * (first + second)

    # A supply that draws exactly nothing is not connected
    if mean <= 0:
        raise MeasurementError("mean current is zero, so the supply draws nothing")
    if abs(second - first) > tolerance * mean:
        raise MeasurementError(
            f"current is not settled: {first:.4g} uA over {start:g} to {middle:g} s and {second:.4g} uA over "
            f"{middle:g} to {end:g} s differ by {abs(second - first) / mean:.1%} of the mean, "
            f"more than {tolerance:.0%}"
        )
    return SettledCurrent(mean, first, second)
