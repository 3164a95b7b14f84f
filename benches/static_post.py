#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import numpy as np

from analysis.headroom import stack_margin
from analysis.linearity import inl_dnl, worst
from analysis.traces import at_slots, read_wrdata

CELLS = 19
FULL_SCALE_CELLS = 15 + 15 / 16   # unary cells plus the ladder's share of the four LSB cells


def ramp_levels(trace, first_slot=0):
    """Differential output of codes 0 to 255, from a sweep whose slots run on from first_slot."""
    difference = trace["v(outp)"] - trace["v(outn)"]
    return at_slots(trace["v-sweep"], difference, range(first_slot, first_slot + 256))


def headroom(trace, slot):
    """Stack margin and full-scale current at one slot of the sweep, every cell on OUTP."""
    def at(name):
        return float(at_slots(trace["v-sweep"], trace[name], [slot])[0])

    sources = [at(f"v(xcore.xcell{cell}.s)") for cell in range(CELLS)]
    commons = [at(f"v(xcore.xcell{cell}.x)") for cell in range(CELLS)]
    margin = stack_margin(at("v(vdda_core)"), sources, commons, at("source_vdsat"), at("cascode_vdsat"))
    full_scale = at("cells_ma") / CELLS * FULL_SCALE_CELLS
    return margin, full_scale


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = ramp_levels(read_wrdata(folder / "static.txt"))
    inl, dnl = inl_dnl(levels)
    np.savetxt(folder / "levels.txt", levels, fmt="%.8e")
    margin, full_scale = headroom(read_wrdata(folder / "headroom.txt"), 255)

    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"full_scale_v = {levels[-1] - levels[0]:.5f}")
    print(f"full_scale_ma = {full_scale:.4f}")
    print(f"stack_margin_mv = {1000 * margin:.1f}")


if __name__ == "__main__":
    main()
