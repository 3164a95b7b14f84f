import numpy as np

from analysis import MeasurementError
from analysis.traces import _checked_trace, _finite_number


def _whole(value, name, smallest):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < smallest:
        raise MeasurementError(f"{name} must be an integer of at least {smallest}, got {value!r}")
    return int(value)


def record(time, value, start, period, periods=128, points=32):
    """The trace resampled at points a period over periods clock periods from start."""
    time, value = _checked_trace(time, value)
    start = _finite_number(start, "start")
    period = _finite_number(period, "period")
    if period <= 0:
        raise MeasurementError(f"clock period must be positive, got {period:g}")
    periods = _whole(periods, "periods", 4)
    points = _whole(points, "points", 1)

    count = periods * points
    sample_times = start + np.arange(count) * (period / points)
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise MeasurementError(
            f"trace covers {time[0]:g} to {time[-1]:g} s, the record needs "
            f"{sample_times[0]:g} to {sample_times[-1]:g} s"
        )
    return np.interp(sample_times, time, value)


def bin_power(samples, periods):
    """Power of bins 1 to periods/2, the first Nyquist zone of the clock, DC excluded."""
    return np.abs(np.fft.rfft(samples)[1 : periods // 2 + 1]) ** 2


def sfdr_dbc(time, value, start, period, periods=128, points=32, tone_bin=13):
    """SFDR in dBc over the first Nyquist zone of the clock."""
    samples = record(time, value, start, period, periods, points)
    tone_bin = _whole(tone_bin, "tone_bin", 1)
    last_bin = periods // 2
    if tone_bin > last_bin:
        raise MeasurementError(f"tone bin {tone_bin} lies above the clock Nyquist bin {last_bin}")

    # SPECTRUM
    power = bin_power(samples, periods)
    carrier = power[tone_bin - 1]
    spurs = np.delete(power, tone_bin - 1)

    # A flat record leaves only rounding noise, so demand a tone well above it before comparing bins.
    if np.sqrt(power.max()) <= 1e-9 * samples.size * np.max(np.abs(samples)):
        raise MeasurementError("no tone in the first Nyquist zone, the record is flat")

    largest = int(np.argmax(power)) + 1
    if largest != tone_bin:
        raise MeasurementError(f"largest bin is {largest}, not the tone bin {tone_bin}")
    if spurs.max() <= 0:
        raise MeasurementError("no spur power at all, the record holds a perfect tone")
    return float(10 * np.log10(carrier / spurs.max()))
