#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(root), str(root / "benches")]

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import stimulus
from analysis.traces import read_wrdata

RUN = root / "build/signoff/bodsegdac.sim.function/spec/function/typical/function.txt"


def main():
    parser = argparse.ArgumentParser(description="Differential output and TPAD current of the function bench at typical.")
    parser.add_argument("--output", type=Path, default=root / "build/plots/function.png")
    arguments = parser.parse_args()

    trace = read_wrdata(RUN)
    time_ns = trace["time"] * 1e9
    offset = stimulus.BENCHES["function"]["reset_slots"]

    figure, (output, pad) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True, height_ratios=[3, 1])
    output.plot(time_ns, trace["v(outp)"] - trace["v(outn)"], linewidth=0.8)
    samples = [stimulus.sample_time("function", offset + slot) * 1e9 for slot in range(len(stimulus.function_slots()))]
    output.vlines(samples, -0.45, 0.45, colors="0.85", linewidth=0.5)
    output.set_ylabel("V(OUTP) - V(OUTN) (V)")
    output.set_title("Whole circuit at 100 MS/s, typical corner (extracted core)")
    pad.plot(time_ns, trace["i(vtester)"] * 1e6, linewidth=0.8, color="tab:red")
    pad.set_ylabel("TPAD (uA)")
    pad.set_xlabel("time (ns)")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
