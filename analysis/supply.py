import numpy as np

from analysis import MeasurementError
from analysis.linearity import _finite_array

FULL_SCALE_CODES = 255


def _checked_sweep(vdda, full_scale):
    vdda = _finite_array(vdda, "VDDA values")
    full_scale = _finite_array(full_scale, "full-scale values")
    if vdda.size != full_scale.size:
        raise MeasurementError(f"{vdda.size} VDDA values but {full_scale.size} full-scale values")
    if vdda.size < 2:
        raise MeasurementError(f"{vdda.size} sweep points, at least 2 are needed")
    if np.any(np.diff(vdda) <= 0):
        raise MeasurementError("VDDA must rise strictly along the sweep")
    if np.any(full_scale <= 0):
        raise MeasurementError(f"full scale must be positive, the least is {full_scale.min():g} V")
    return vdda, full_scale


def middle_full_scale(vdda, full_scale):
    """Full scale interpolated at the middle of the VDDA sweep."""
    vdda, full_scale = _checked_sweep(vdda, full_scale)
    return float(np.interp(0.5 * (vdda[0] + vdda[-1]), vdda, full_scale))


def full_scale_change_lsb(vdda, full_scale):
    """Largest change of full scale over the VDDA sweep, in LSB of the full scale at its middle."""
    vdda, full_scale = _checked_sweep(vdda, full_scale)
    lsb = middle_full_scale(vdda, full_scale) / FULL_SCALE_CODES
    return float((full_scale.max() - full_scale.min()) / lsb)
