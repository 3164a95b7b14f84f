#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

from analysis.power import mean_current_ua
from analysis.traces import read_wrdata


def measure(path):
    trace = read_wrdata(path)
    time = trace["time"]
    start, end = 0.5 * (time[0] + time[-1]), time[-1]

    # ngspice gives a supply's delivered current as negative
    vdda = mean_current_ua(time, -trace["i(vdda)"], start, end)
    vddd = mean_current_ua(time, -trace["i(vddd)"], start, end)
    return {"sleep_current_ua": vdda + vddd, "vdda_ua": vdda, "vddd_ua": vddd}


def main():
    result = measure(Path(os.environ["SIGNOFF_DIR"]) / "sleep.txt")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
