#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import numpy as np

import stimulus
from analysis.linearity import inl_dnl, worst
from analysis.traces import read_wrdata, value_at

BENCH = "static_transient"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    trace = read_wrdata(folder / f"{BENCH}.txt")
    difference = trace["v(outp)"] - trace["v(outn)"]
    levels = np.array([value_at(trace["time"], difference, stimulus.sample_time(BENCH, code))
                       for code in stimulus.ramp_codes()])
    np.savetxt(folder / "levels.txt", levels, fmt="%.8e")
    inl, dnl = inl_dnl(levels)
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")


if __name__ == "__main__":
    main()
