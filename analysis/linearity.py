import numpy as np

from analysis import MeasurementError


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} are not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be a flat list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contain non-finite values")
    return array


def inl_dnl(levels):
    """Endpoint INL and DNL in LSB of levels ordered by code."""
    levels = _finite_array(levels, "levels")
    if levels.size < 3:
        raise MeasurementError(f"{levels.size} levels given, at least 3 are needed")

    span = levels[-1] - levels[0]
    if span <= 0:
        raise MeasurementError(f"full scale is {span:g}, the last level must lie above the first")
    lsb = span / (levels.size - 1)

    codes = np.arange(levels.size)
    inl = (levels - levels[0] - codes * lsb) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def worst(values):
    """Largest magnitude in values."""
    values = _finite_array(values, "values")
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    return float(np.max(np.abs(values)))


def code_error_lsb(codes, levels, bits=8):
    """Worst distance in LSB of measured levels from the line through codes 0 and full scale."""
    codes = _finite_array(codes, "codes")
    levels = _finite_array(levels, "levels")
    if codes.size != levels.size:
        raise MeasurementError(f"{codes.size} codes but {levels.size} levels")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasurementError(f"bits must be a positive integer, got {bits!r}")

    top = 2**bits - 1
    if np.any(codes != np.round(codes)):
        raise MeasurementError("codes must be whole numbers")
    codes = codes.astype(np.int64)
    if np.any((codes < 0) | (codes > top)):
        raise MeasurementError(f"codes must lie in 0..{top}")
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a code is measured more than once")
    for end in (0, top):
        if end not in codes:
            raise MeasurementError(f"code {end} is needed for the endpoint line but was not measured")

    # ENDPOINT LINE
    bottom_level = levels[codes == 0][0]
    top_level = levels[codes == top][0]
    span = top_level - bottom_level
    if span <= 0:
        raise MeasurementError(f"full scale is {span:g}, code {top} must lie above code 0")
    lsb = span / top

    error = levels - (bottom_level + codes * lsb)
    return float(np.max(np.abs(error)) / lsb)
