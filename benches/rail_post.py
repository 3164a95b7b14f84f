#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

from analysis.linearity import inl_dnl, worst
from analysis.traces import read_wrdata
from static_post import ramp_levels


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    with_rails, _ = inl_dnl(ramp_levels(read_wrdata(folder / "rail.txt")))
    without, _ = inl_dnl(ramp_levels(read_wrdata(folder / "plain.txt")))
    print(f"inl_lsb = {worst(with_rails):.4f}")
    print(f"inl_without_rails_lsb = {worst(without):.4f}")
    print(f"inl_cost_lsb = {worst(with_rails - without):.4f}")


if __name__ == "__main__":
    main()
