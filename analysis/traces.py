import math
from pathlib import Path

import numpy as np

from analysis import MeasurementError


class UnknownVector(MeasurementError, KeyError):
    __str__ = Exception.__str__


class Vectors(dict):
    """Columns of a wrdata file, looked up by name in any letter case."""

    def _find(self, key):
        if isinstance(key, str):
            for name in dict.keys(self):
                if name.lower() == key.lower():
                    return name
        return None

    def __missing__(self, key):
        name = self._find(key)
        if name is None:
            raise UnknownVector(f"no vector {key!r}, the file has {', '.join(self)}")
        return dict.__getitem__(self, name)

    def __contains__(self, key):
        return self._find(key) is not None

    def get(self, key, default=None):
        name = self._find(key)
        return default if name is None else dict.__getitem__(self, name)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: non-finite value {text!r}")
    return value


def read_text(path):
    """Whole text of a measurement file, failing clearly when it is missing or binary."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    An AC run at a single frequency writes one data row, so its reader passes min_rows=1."""
    path = Path(path)
    text = read_text(path)

    # Blank lines separate sweep blocks in ngspice output and carry no data.
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # HEADER
    names = lines[0][1]
    if all(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasurementError(f"{path}: repeated vector name in {' '.join(names)}")

    # ROWS
    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise MeasurementError(f"{where}: {len(fields)} fields, expected {len(names)}")
        rows.append([_parse_float(field, where) for field in fields])
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")

    table = np.array(rows)
    return Vectors((name, table[:, column].copy()) for column, name in enumerate(names))


# CHECKS SHARED BY THE MEASUREMENTS
def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _checked_trace(time, *signals):
    """Return time and signals as float arrays after checking shape and order."""
    arrays = []
    for name, values in [("time", time)] + [(f"signal {n}", s) for n, s in enumerate(signals, 1)]:
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} is not numeric") from None
        if array.ndim != 1:
            raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name} has non-finite values")
        arrays.append(array)

    time = arrays[0]
    if time.size < 2:
        raise MeasurementError(f"trace has {time.size} points, at least 2 are needed")
    for array in arrays[1:]:
        if array.size != time.size:
            raise MeasurementError(f"signal has {array.size} points but time has {time.size}")

    # Repeated time points are allowed because a step may be written as two points at one instant.
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards")
    if time[-1] <= time[0]:
        raise MeasurementError("trace spans no time")
    return arrays


def _window(time, signal, start, end):
    """Points of a checked trace over [start, end], with both ends interpolated."""
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_value = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)])
    )
    return window_time, window_value


def _trapezoid_mean(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def _crossings(time, signal, threshold, rising):
    time, signal = _checked_trace(time, signal)
    threshold = _finite_number(threshold, "threshold")

    high = signal >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = signal[index], signal[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    return _crossings(time, signal, threshold, rising=True)


def falling_edges(time, signal, threshold):
    """Times where signal crosses threshold downwards, linearly interpolated."""
    return _crossings(time, signal, threshold, rising=False)


def value_at(time, signal, t):
    """Signal at time t by linear interpolation."""
    time, signal = _checked_trace(time, signal)
    t = _finite_number(t, "t")
    if t < time[0] or t > time[-1]:
        raise MeasurementError(f"t = {t:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, signal))


def at_slots(sweep, signal, slots, skip_between=False):
    """Signal at each whole slot of a DC sweep. Points between whole slots are refused, or with
    skip_between dropped, for a sweep that steps by half a slot."""
    sweep, signal = _checked_trace(sweep, signal)
    whole = np.abs(sweep - np.round(sweep)) <= 1e-6
    if not np.all(whole):
        if not skip_between:
            raise MeasurementError("the sweep holds points between whole slots")
        sweep, signal = sweep[whole], signal[whole]
    found = {int(round(value)): row for row, value in enumerate(sweep)}
    missing = [slot for slot in slots if slot not in found]
    if missing:
        raise MeasurementError(f"the sweep lacks slot {missing[0]} ({len(missing)} missing)")
    return np.array([signal[found[slot]] for slot in slots])
