import numpy as np

from analysis import MeasurementError
from analysis.traces import _checked_trace, _finite_number, _window

FULL_SCALE_CODES = 255


def settle_ns(time, vdiff, edge_time, end_time, initial_level, target_level, lsb):
    """Time in ns from the clock edge until vdiff last enters the 0.5 LSB band around the target."""
    time, vdiff = _checked_trace(time, vdiff)
    edge_time = _finite_number(edge_time, "edge_time")
    end_time = _finite_number(end_time, "end_time")
    initial_level = _finite_number(initial_level, "initial_level")
    target_level = _finite_number(target_level, "target_level")
    lsb = _finite_number(lsb, "lsb")

    # STEP AND WINDOW
    if lsb <= 0:
        raise MeasurementError(f"lsb must be positive, got {lsb:g}")
    step = abs(target_level - initial_level)
    if abs(step - FULL_SCALE_CODES * lsb) > lsb:
        raise MeasurementError(
            f"step is {step / lsb:.2f} LSB, a full-scale step is {FULL_SCALE_CODES} +- 1 LSB"
        )
    for name, moment in (("edge_time", edge_time), ("end_time", end_time)):
        if moment < time[0] or moment > time[-1]:
            raise MeasurementError(f"{name} = {moment:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)")
    if end_time <= edge_time:
        raise MeasurementError("end_time must come after edge_time")

    inside = (time > edge_time) & (time < end_time)
    window_time = np.concatenate(([edge_time], time[inside], [end_time]))
    window_value = np.concatenate(
        ([np.interp(edge_time, time, vdiff)], vdiff[inside], [np.interp(end_time, time, vdiff)])
    )

    # LAST EXIT FROM THE BAND
    half_band = 0.5 * lsb
    error = window_value - target_level
    outside = np.abs(error) > half_band
    if outside[-1]:
        raise MeasurementError(
            f"output is {error[-1] / lsb:+.2f} LSB from the target at end_time, outside the 0.5 LSB band"
        )
    if not outside[0]:
        raise MeasurementError("output is already inside the band at the clock edge")

    last = int(np.flatnonzero(outside)[-1])
    boundary = target_level + np.sign(error[last]) * half_band
    fraction = (boundary - window_value[last]) / (window_value[last + 1] - window_value[last])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float((crossing - edge_time) * 1e9)


def clock_kick_lsb(time, vdiff, edges, span, level, lsb):
    """Largest excursion of a held vdiff from its settled level within span after any of the edges, in LSB."""
    time, vdiff = _checked_trace(time, vdiff)
    span = _finite_number(span, "span")
    level = _finite_number(level, "level")
    lsb = _finite_number(lsb, "lsb")
    if lsb <= 0:
        raise MeasurementError(f"lsb must be positive, got {lsb:g}")
    if span <= 0:
        raise MeasurementError(f"span must be positive, got {span:g}")
    try:
        edges = [_finite_number(edge, "edge") for edge in edges]
    except TypeError:
        raise MeasurementError(f"edges must be a sequence of times, got {edges!r}") from None
    if not edges:
        raise MeasurementError("no clock edges to judge")

    worst = 0.0
    for edge in edges:
        if edge < time[0] or edge + span > time[-1]:
            raise MeasurementError(
                f"the window from {edge * 1e9:.2f} ns for {span * 1e9:.2f} ns is outside the trace"
            )
        _, window_value = _window(time, vdiff, edge, edge + span)
        worst = max(worst, float(np.max(np.abs(window_value - level))) / lsb)
    return worst
