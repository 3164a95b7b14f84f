#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

import numpy as np

from analysis import MeasurementError
from analysis.supply import full_scale_change_lsb, middle_full_scale
from analysis.traces import read_wrdata

GAIN_FREQUENCY = 10e6


def full_scale_sweep(path):
    """VDDA and the full scale at each of its points, from the nested sweep of VDDA inside the code."""
    trace = read_wrdata(path)
    vdda = trace["v(vdda_source)"]
    difference = trace["v(outp)"] - trace["v(outn)"]

    # ngspice writes the nested sweep as one table, VDDA running up once for each code with no
    # break between the two, so the codes are told apart where VDDA starts again.
    starts = np.flatnonzero(np.diff(vdda) < 0) + 1
    vdda_blocks = np.split(vdda, starts)
    level_blocks = np.split(difference, starts)
    if len(vdda_blocks) != 2:
        raise MeasurementError(f"{path}: {len(vdda_blocks)} sweeps of VDDA, expected 2 (code 0, then code 255)")
    if vdda_blocks[0].size != vdda_blocks[1].size or not np.allclose(vdda_blocks[0], vdda_blocks[1], rtol=0, atol=1e-3):
        raise MeasurementError(f"{path}: codes 0 and 255 were not run at the same VDDA points")
    return vdda_blocks[0], level_blocks[1] - level_blocks[0]


def supply_gain_mv_per_v(path):
    """Magnitude of d(vdiff)/d(VDDA) at 10 MHz, in mV/V."""
    trace = read_wrdata(path, min_rows=1)
    rows = np.flatnonzero(np.isclose(trace["frequency"], GAIN_FREQUENCY, rtol=1e-6, atol=0))
    if rows.size != 1:
        raise MeasurementError(f"{path}: {rows.size} rows at {GAIN_FREQUENCY / 1e6:g} MHz, expected 1")
    row = rows[0]
    return float(1e3 * np.hypot(trace["gain_real"][row], trace["gain_imag"][row]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, full_scale = full_scale_sweep(folder / "supply.txt")
    gain = supply_gain_mv_per_v(folder / "supply_ac.txt")
    print(f"fullscale_supply_lsb = {full_scale_change_lsb(vdda, full_scale):.4f}")
    print(f"full_scale_v = {middle_full_scale(vdda, full_scale):.5f}")
    print(f"supply_gain_10m_mv_per_v = {gain:.3f}")


if __name__ == "__main__":
    main()
