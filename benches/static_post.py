#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import numpy as np

import stimulus
from analysis.linearity import inl_dnl, worst
from analysis.traces import read_wrdata, value_at


def ramp_levels(trace, bench, first_slot=0):
    """Settled differential output of codes 0 to 255, in slot order."""
    difference = trace["v(outp)"] - trace["v(outn)"]
    return np.array([value_at(trace["time"], difference, stimulus.sample_time(bench, first_slot + code))
                     for code in stimulus.ramp_codes()])


def main():
    trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "static.txt")
    levels = ramp_levels(trace, "static")
    inl, dnl = inl_dnl(levels)
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"full_scale_v = {levels[-1] - levels[0]:.5f}")


if __name__ == "__main__":
    main()
