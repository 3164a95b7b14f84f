import math
from pathlib import Path

import numpy as np

from analysis import MeasurementError
from analysis.linearity import inl_dnl, worst
from analysis.traces import read_text

CELLS = 19
UNARY_CELLS = 15
CODES = 256


def _cell_map():
    """Boolean table [code, cell] of the cells steered to OUTP."""
    on = np.zeros((CODES, CELLS), dtype=bool)
    for code in range(CODES):
        on[code, : code >> 4] = True
        for bit in range(CELLS - UNARY_CELLS):
            on[code, UNARY_CELLS + bit] = bool(code >> bit & 1)
    return on


CELL_ON = _cell_map()


def _corrected(readings, zero, side):
    try:
        readings = np.asarray(readings, dtype=float)
        zero = float(zero)
    except (TypeError, ValueError):
        raise MeasurementError(f"{side} readings are not numeric") from None
    if readings.shape != (CELLS,):
        raise MeasurementError(f"{side} side needs {CELLS} cell readings, got shape {readings.shape}")
    if not np.all(np.isfinite(readings)) or not math.isfinite(zero):
        raise MeasurementError(f"{side} readings contain non-finite values")
    return readings - zero


def predict_levels(p_readings, p_zero, n_readings=None, n_zero=None):
    """Differential level of every code built from test-mode cell currents."""
    p_cells = _corrected(p_readings, p_zero, "P")
    i_p = CELL_ON.astype(float) @ p_cells

    if n_readings is None and n_zero is None:
        # N side taken as the mirror of the P side
        return 2 * i_p - p_cells.sum()
    if n_readings is None or n_zero is None:
        raise MeasurementError("N readings and the N zero reading must be given together")

    n_cells = _corrected(n_readings, n_zero, "N")
    i_n = (~CELL_ON).astype(float) @ n_cells
    return i_p - i_n


def predict_inl(p_readings, p_zero, n_readings=None, n_zero=None):
    """Worst endpoint INL in LSB predicted from test-mode cell currents."""
    inl, _ = inl_dnl(predict_levels(p_readings, p_zero, n_readings, n_zero))
    return worst(inl)


def read_readings(path):
    """Read one side of test-mode readings as (readings of cells 0..18, zero reading)."""
    path = Path(path)
    text = read_text(path)

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected 'INDEX CURRENT', got {line.strip()!r}")

        # INDEX
        label, current = fields
        if label.lower() == "zero":
            key = "zero"
        elif label.isdigit() and int(label) < CELLS:
            key = int(label)
        else:
            raise MeasurementError(f"{where}: unknown index {label!r}, expected 0..{CELLS - 1} or zero")
        if key in found:
            raise MeasurementError(f"{where}: index {label} is read twice")

        # CURRENT
        try:
            value = float(current)
        except ValueError:
            raise MeasurementError(f"{where}: current {current!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{where}: current {current!r} is not finite")
        found[key] = value

    missing = [str(index) for index in range(CELLS) if index not in found]
    if "zero" not in found:
        missing.append("zero")
    if missing:
        raise MeasurementError(f"{path}: no reading for {', '.join(missing)}")
    return np.array([found[index] for index in range(CELLS)]), found["zero"]
