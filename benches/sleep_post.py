#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

from analysis import MeasurementError
from analysis.power import settled_current_ua
from analysis.traces import read_wrdata


def settled(trace, supply, start, end):
    # ngspice gives a supply's delivered current as negative
    try:
        return settled_current_ua(trace["time"], -trace[f"i({supply})"], start, end)
    except MeasurementError as error:
        raise MeasurementError(f"{supply.upper()}: {error}") from None


def measure(path):
    trace = read_wrdata(path)
    time = trace["time"]
    start, end = 0.5 * (time[0] + time[-1]), time[-1]

    vdda = settled(trace, "vdda", start, end)
    vddd = settled(trace, "vddd", start, end)
    return {
        "sleep_current_ua": vdda.mean_ua + vddd.mean_ua,
        "vdda_ua": vdda.mean_ua,
        "vddd_ua": vddd.mean_ua,
        "vdda_first_half_ua": vdda.first_half_ua,
        "vdda_second_half_ua": vdda.second_half_ua,
        "vddd_first_half_ua": vddd.first_half_ua,
        "vddd_second_half_ua": vddd.second_half_ua,
    }


def main():
    result = measure(Path(os.environ["SIGNOFF_DIR"]) / "sleep.txt")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
