import numpy as np

from analysis import MeasurementError


def stack_margin(vdda, sources, commons, source_vdsat, cascode_vdsat):
    """Least VSD less VDS(sat) over every cell's source and cascode, in volts.

    sources and commons hold each cell's S and X node voltages. The saturation voltages are
    magnitudes, one for all sources and one for all cascodes."""
    values = {}
    for name, value in [("vdda", vdda), ("source_vdsat", source_vdsat), ("cascode_vdsat", cascode_vdsat)]:
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} must be a number, got {value!r}") from None
        if not np.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite")
    try:
        sources, commons = np.asarray(sources, dtype=float), np.asarray(commons, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("node voltages are not numeric") from None
    if sources.ndim != 1 or sources.size == 0 or sources.shape != commons.shape:
        raise MeasurementError(f"need one S and one X voltage a cell, got {sources.shape} and {commons.shape}")
    if not (np.all(np.isfinite(sources)) and np.all(np.isfinite(commons))):
        raise MeasurementError("node voltages are not finite")

    source_margin = values["vdda"] - sources - abs(values["source_vdsat"])
    cascode_margin = sources - commons - abs(values["cascode_vdsat"])
    return float(min(source_margin.min(), cascode_margin.min()))


def saturation_margin(drain, source, vdsat):
    """VDS less VDS(sat) of one device, in volts; negative in triode."""
    values = []
    for name, value in [("drain", drain), ("source", source), ("vdsat", vdsat)]:
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} must be a number, got {value!r}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values.append(value)
    drain, source, vdsat = values
    if drain < source:
        raise MeasurementError(f"drain at {drain:g} V is below the source at {source:g} V")
    return drain - source - abs(vdsat)


def switch_headroom(commons, output):
    """Least X less the output they feed, over the on switches, in volts."""
    try:
        commons = np.asarray(commons, dtype=float)
        output = float(output)
    except (TypeError, ValueError):
        raise MeasurementError("node voltages are not numeric") from None
    if commons.ndim != 1 or commons.size == 0:
        raise MeasurementError(f"need one X voltage an on switch, got shape {commons.shape}")
    if not (np.all(np.isfinite(commons)) and np.isfinite(output)):
        raise MeasurementError("node voltages are not finite")
    return float(np.min(commons - output))
