import numpy as np

from analysis import MeasurementError
from analysis.traces import _checked_trace, falling_edges, rising_edges


def crossing_voltage(time, first, second, start, end):
    """Voltage at which two complementary gate signals cross inside [start, end]."""
    time, first, second = _checked_trace(time, first, second)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the crossing window holds fewer than two points")
    t, a, b = time[inside], first[inside], second[inside]
    difference = a - b
    changes = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if len(changes) != 1:
        raise MeasurementError(f"expected one crossing in the window, found {len(changes)}")
    k = changes[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    return float(a[k] + share * (a[k + 1] - a[k]))


def rise_above(time, signal, before, start, end):
    """Highest excursion of signal within [start, end] above its value at time before."""
    time, signal = _checked_trace(time, signal)
    if not time[0] <= before <= time[-1] or start < time[0] or end > time[-1] or end <= start:
        raise MeasurementError("the reference time or window lies outside the trace")
    reference = np.interp(before, time, signal)
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasurementError("the window holds no points")
    return float(np.max(signal[inside]) - reference)


def clock_edge_near(time, clock, nominal, threshold, tolerance=1e-9, falling=False):
    """The rising (or falling) clock edge found in the waveform closest to its nominal time."""
    direction = "falling" if falling else "rising"
    edges = (falling_edges if falling else rising_edges)(time, clock, threshold)
    if len(edges) == 0:
        raise MeasurementError(f"the clock has no {direction} edge")
    nearest = edges[np.argmin(np.abs(edges - nominal))]
    if abs(nearest - nominal) > tolerance:
        raise MeasurementError(f"no {direction} clock edge within {tolerance * 1e9:.1f} ns of {nominal * 1e9:.2f} ns")
    return float(nearest)


def first_rise(time, signal):
    """First time signal rises through half its final value, as an enable pin does at power-up."""
    time, signal = _checked_trace(time, signal)
    final = signal[-1]
    if final <= signal[0]:
        raise MeasurementError(f"signal ends at {final:g}, not above its start at {signal[0]:g}")
    edges = rising_edges(time, signal, 0.5 * final)
    if len(edges) == 0:
        raise MeasurementError(f"signal never rises through {0.5 * final:g}")
    return float(edges[0])
