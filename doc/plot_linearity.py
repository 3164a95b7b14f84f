#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(root), str(root / "benches"), str(root / "doc")]

import numpy as np

from analysis import MeasurementError
from analysis.linearity import inl_dnl, worst
from analysis.traces import read_wrdata
from static_post import ramp_levels
from runs import describe, limit


def linearity(folder):
    path = folder / "static.txt"
    trace = read_wrdata(path)
    try:
        return inl_dnl(ramp_levels(trace))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def draw(nominal, samples, title, footer, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inl_limit, dnl_limit = limit("inl", "max"), limit("dnl", "max")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.6), sharex=True)
    codes = np.arange(256)

    # SAMPLES, THEN THE NOMINAL RUN ON TOP
    for axes, column, first in ((top, 0, 0), (bottom, 1, 1)):
        spread = max(worst(sample[column]) for sample in samples)
        for number, sample in enumerate(samples):
            label = f"{len(samples)} mismatch samples, worst {spread:.2f} LSB" if number == 0 else None
            axes.plot(codes[first:], sample[column], color="0.7", linewidth=0.5, label=label)
        axes.plot(codes[first:], nominal[column], color="tab:blue", linewidth=1.2,
                  label=f"no mismatch, worst {worst(nominal[column]):.4f} LSB")

    # LIMITS
    for axes, bound, name in ((top, inl_limit, "INL"), (bottom, dnl_limit, "DNL")):
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=0.9, label=f"limit {bound:g} LSB")
        axes.axhline(-bound, color="tab:red", linestyle="--", linewidth=0.9)
        axes.set_ylim(-1.35 * bound, 1.35 * bound)
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(color="0.92", linewidth=0.5)
        axes.legend(loc="upper center", ncol=3, fontsize=8, frameon=False)

    top.set_title(title, fontsize=10)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    figure.text(0.01, 0.005, footer, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="INL and DNL over code from the static bench's run folders.")
    parser.add_argument("nominal", type=Path, help="run folder without mismatch")
    parser.add_argument("samples", type=Path, nargs="+", help="run folders of the mismatch samples")
    parser.add_argument("--output", type=Path, default=root / "doc/linearity.png")
    arguments = parser.parse_args()

    try:
        if "_sample_" in arguments.nominal.name:
            raise MeasurementError(f"{arguments.nominal} is a mismatch sample, not the run without mismatch")
        strays = [folder for folder in arguments.samples if "_sample_" not in folder.name]
        if strays:
            raise MeasurementError(f"{strays[0]} is not a mismatch sample's run folder")

        folders = [arguments.nominal] + arguments.samples
        sources = {describe(folder) for folder in folders}
        if len(sources) != 1:
            raise MeasurementError(f"the runs differ in netlist or conditions: {sorted(sources)}")
        netlist, corner, conditions = sources.pop()

        nominal = linearity(arguments.nominal)
        samples = [linearity(folder) for folder in arguments.samples]
        for folder in folders:
            print(f"read {folder}")

        title = f"Static linearity, endpoint fit, V(OUTP) - V(OUTN)\n{netlist}, transistors, {corner} ({conditions})"
        footer = f"static bench runs in {arguments.nominal.parent}: {arguments.nominal.name} and {len(samples)} mismatch samples"
        draw(nominal, samples, title, footer, arguments.output)
    except (MeasurementError, OSError) as error:
        sys.exit(f"plot_linearity: {error}")

    worst_inl = max(worst(inl) for inl, _ in samples)
    worst_dnl = max(worst(dnl) for _, dnl in samples)
    print(f"wrote {arguments.output}: worst INL {worst_inl:.4f} LSB, worst DNL {worst_dnl:.4f} LSB over {len(samples)} samples")


if __name__ == "__main__":
    main()
