#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(root), str(root / "benches"), str(root / "doc")]

import numpy as np

import stimulus
from analysis import MeasurementError
from analysis.spectrum import bin_power, record, sfdr_dbc
from analysis.switching import clock_edge_near
from analysis.traces import read_wrdata
from runs import describe, limit

BENCH = "dynamic"
PERIODS = 128
POINTS = 32
TONE_BIN = 13
FLOOR_DBC = -120


def spectrum_dbc(time, value, start, period):
    """Bins 1 to PERIODS/2 in dBc, and the SFDR that sfdr_dbc gives for the same record."""
    sfdr = sfdr_dbc(time, value, start, period, PERIODS, POINTS, TONE_BIN)
    power = bin_power(record(time, value, start, period, PERIODS, POINTS), PERIODS)
    dbc = 10 * np.log10(np.maximum(power / power[TONE_BIN - 1], 10 ** (FLOOR_DBC / 10)))
    frequencies = np.arange(1, PERIODS // 2 + 1) / (PERIODS * period)
    return frequencies, dbc, sfdr


def harmonic(bin_number, highest=9):
    """Order of the tone's harmonic that folds into a bin at the sample rate, or None."""
    for order in range(2, highest + 1):
        folded = order * TONE_BIN % PERIODS
        if min(folded, PERIODS - folded) == bin_number:
            return order
    return None


def transistor_spectrum(folder):
    path = folder / "dynamic.txt"
    trace = read_wrdata(path)
    time = trace["time"]
    period = stimulus.BENCHES[BENCH]["period"]
    first = stimulus.BENCHES[BENCH]["reset_slots"] + stimulus.SINE_WARM_UP
    try:
        start = clock_edge_near(time, trace["v(clk)"], stimulus.update_edge(BENCH, first), 0.5 * max(trace["v(clk)"]))
        return spectrum_dbc(time, trace["v(outp)"] - trace["v(outn)"], start, period)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def model_spectrum(folder):
    """The model's 13-cycle record from a run folder of the model bench."""
    path = folder / "model_sine13.txt"
    trace = read_wrdata(path)
    start = stimulus.update_edge("model", stimulus.BENCHES["model"]["reset_slots"] + stimulus.SINE_WARM_UP)
    try:
        return spectrum_dbc(trace["time"], trace["vout"], start, stimulus.BENCHES["model"]["period"])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def draw(panels, footer, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(panels), 1, figsize=(8, 2.2 + 2.4 * len(panels)), sharex=True, squeeze=False)
    for panel, (title, (frequencies, dbc, sfdr), row) in zip(axes[:, 0], panels):
        megahertz = frequencies * 1e-6
        bottom = max(FLOOR_DBC, 10 * np.floor(dbc.min() / 10) - 10)

        # BINS
        panel.vlines(megahertz, bottom, dbc, color="tab:blue", linewidth=1.6)
        panel.plot(megahertz[TONE_BIN - 1], 0, "o", color="tab:blue", markersize=4)

        # LARGEST SPUR AND LIMIT
        spur = np.delete(np.arange(dbc.size), TONE_BIN - 1)[np.argmax(np.delete(dbc, TONE_BIN - 1))]
        panel.plot(megahertz[spur], dbc[spur], "v", color="tab:orange", markersize=5)
        order = harmonic(spur + 1)
        name = f"H{order}, " if order else ""
        panel.annotate(f"{name}{dbc[spur]:.1f} dBc at {megahertz[spur]:.2f} MHz", (megahertz[spur], dbc[spur]),
                       xytext=(6, 4), textcoords="offset points", fontsize=8)
        bound = limit(row, "min")
        panel.axhline(-bound, color="tab:red", linestyle="--", linewidth=0.9, label=f"{row} limit {bound:g} dBc")

        panel.set_ylim(bottom, 8)
        panel.set_ylabel("dBc")
        panel.set_title(f"{title}: SFDR {sfdr:.1f} dBc", fontsize=9)
        panel.grid(color="0.92", linewidth=0.5)
        panel.legend(loc="upper right", fontsize=8)

    axes[-1, 0].set_xlim(0, frequencies[-1] * 1e-6 + 0.5)
    axes[-1, 0].set_xlabel("frequency (MHz), first Nyquist zone at 100 MS/s")
    tone = frequencies[TONE_BIN - 1] * 1e-6
    figure.suptitle(f"Output spectrum, {tone:.2f} MHz full-scale sine, {PERIODS} samples", fontsize=10)
    figure.text(0.01, 0.005, footer, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Output spectrum of the dynamic bench's sine, with the model's beside it.")
    parser.add_argument("folder", type=Path, help="run folder of the dynamic bench")
    parser.add_argument("--model", type=Path, help="run folder of the model bench at the same corner")
    parser.add_argument("--output", type=Path, default=root / "doc/spectrum.png")
    arguments = parser.parse_args()

    try:
        netlist, corner, conditions = describe(arguments.folder)
        transistors = transistor_spectrum(arguments.folder)
        print(f"read {arguments.folder}")
        panels = [(f"{netlist}, transistors, {corner} ({conditions})", transistors, "sfdr")]
        footer = f"dynamic bench run {arguments.folder}"

        if arguments.model is not None:
            model = model_spectrum(arguments.model)
            print(f"read {arguments.model}")
            panels.append((f"model, parameters from the {netlist} at {arguments.model.name}", model, "sfdr_model"))
            footer += f", model bench run {arguments.model}"

        draw(panels, footer, arguments.output)
    except (MeasurementError, OSError) as error:
        sys.exit(f"plot_spectrum: {error}")

    for title, (_, _, sfdr), _ in panels:
        print(f"{title}: SFDR {sfdr:.3f} dBc")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
