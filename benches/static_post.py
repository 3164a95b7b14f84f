#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import numpy as np

from analysis.linearity import inl_dnl, worst
from analysis.traces import at_slots, read_wrdata


def ramp_levels(trace, first_slot=0):
    """Differential output of codes 0 to 255, from a sweep whose slots run on from first_slot."""
    difference = trace["v(outp)"] - trace["v(outn)"]
    return at_slots(trace["v-sweep"], difference, range(first_slot, first_slot + 256), skip_between=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = ramp_levels(read_wrdata(folder / "static.txt"))
    inl, dnl = inl_dnl(levels)
    np.savetxt(folder / "levels.txt", levels, fmt="%.8e")

    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"full_scale_v = {levels[-1] - levels[0]:.5f}")


if __name__ == "__main__":
    main()
