#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(root), str(root / "benches"), str(root / "doc")]

import stimulus
from analysis import MeasurementError
from analysis.settling import FULL_SCALE_CODES, settle_ns
from analysis.switching import clock_edge_near
from analysis.traces import read_wrdata, value_at
from runs import describe, limit

BENCH = "settle"
BEFORE_EDGE = 1e-9
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:purple"]


def full_scale_steps():
    """First slot of each full-scale step in the settling codes, with its direction."""
    codes = stimulus.SETTLE_CODES
    steps = []
    for slot in range(1, len(codes) - 2):
        if codes[slot] == codes[slot - 1]:
            continue
        if abs(codes[slot] - codes[slot - 1]) != FULL_SCALE_CODES or len(set(codes[slot : slot + 3])) != 1:
            raise MeasurementError(f"slot {slot} of the settling codes is not a full-scale step held three slots")
        steps.append((slot, "rising" if codes[slot] > codes[slot - 1] else "falling"))
    if sorted(direction for _, direction in steps) != ["falling", "rising"]:
        raise MeasurementError("the settling codes must hold one rising and one falling full-scale step")
    return steps


def settling(folder):
    path = folder / "settle.txt"
    trace = read_wrdata(path)
    try:
        return steps(trace)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def steps(trace):
    """Each step's trace from its updating clock edge, with its settling time."""
    time = trace["time"]
    difference = trace["v(outp)"] - trace["v(outn)"]
    offset = stimulus.BENCHES[BENCH]["reset_slots"]
    threshold = 0.5 * max(trace["v(clk)"])

    def level(slot):
        return value_at(time, difference, stimulus.sample_time(BENCH, offset + slot))

    sequence = full_scale_steps()
    rising = next(slot for slot, direction in sequence if direction == "rising")
    lsb = (level(rising + 2) - level(rising - 1)) / FULL_SCALE_CODES

    # Each step is held three slots, its target is the level at the end of the hold, and it must
    # settle before the next update edge, as in benches/settle_post.py.
    result = {}
    for first, direction in sequence:
        edge = clock_edge_near(time, trace["v(clk)"], stimulus.update_edge(BENCH, offset + first), threshold)
        end = stimulus.sample_time(BENCH, offset + first)
        target = level(first + 2)
        window = (time >= edge - BEFORE_EDGE) & (time <= end)
        result[direction] = {
            "time_ns": (time[window] - edge) * 1e9,
            "volts": difference[window],
            "error_lsb": (difference[window] - target) / lsb,
            "settle_ns": settle_ns(time, difference, edge, end, level(first - 1), target, lsb),
        }
    return result


def temperature(conditions):
    found = [part for part in conditions.split(", ") if part.endswith(" C")]
    if len(found) != 1:
        raise MeasurementError(f"no temperature in the run's conditions {conditions!r}")
    return found[0], ", ".join(part for part in conditions.split(", ") if part != found[0])


def draw(runs, title, footer, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settle_limit = limit("settling", "max")
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.8), sharex=True, height_ratios=[2, 3])

    for column, direction in enumerate(("rising", "falling")):
        output_axes, error_axes = axes[0, column], axes[1, column]

        # TRACES
        for (label, steps), colour in zip(runs, COLOURS):
            step = steps[direction]
            output_axes.plot(step["time_ns"], step["volts"], color=colour, linewidth=1, label=label)
            error_axes.plot(step["time_ns"], step["error_lsb"], color=colour, linewidth=1,
                            label=f"{label}: {step['settle_ns']:.2f} ns")
            error_axes.axvline(step["settle_ns"], color=colour, linestyle=":", linewidth=1)

        # BAND AND LIMIT
        error_axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, linewidth=0, label="0.5 LSB band")
        for panel in (output_axes, error_axes):
            panel.axvline(settle_limit, color="tab:red", linestyle="--", linewidth=0.9)
            panel.axvline(0, color="0.5", linewidth=0.6)
            panel.grid(color="0.92", linewidth=0.5)
        error_axes.text(settle_limit + 0.1, -3.6, f"limit {settle_limit:g} ns", color="tab:red", fontsize=8)

        output_axes.set_title(f"{direction} full-scale step", fontsize=9)
        error_axes.set_ylim(-4, 4)
        error_axes.set_xlabel("time from the updating CLK edge (ns)")
        error_axes.legend(loc="upper right", fontsize=8)

    axes[0, 0].set_ylabel("V(OUTP) - V(OUTN) (V)")
    axes[1, 0].set_ylabel("error from final value (LSB)")
    axes[0, 0].legend(loc="center right", fontsize=8)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, footer, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Full-scale settling from the settle bench's run folders.")
    parser.add_argument("folders", type=Path, nargs="+", help="run folders, one for each temperature")
    parser.add_argument("--output", type=Path, default=root / "doc/settling.png")
    arguments = parser.parse_args()

    try:
        if len(arguments.folders) > len(COLOURS):
            raise MeasurementError(f"at most {len(COLOURS)} run folders fit on one plot")
        sources = [describe(folder) for folder in arguments.folders]
        common = {(netlist, corner, temperature(conditions)[1]) for netlist, corner, conditions in sources}
        if len(common) != 1:
            raise MeasurementError(f"the runs differ in more than temperature: {sorted(common)}")
        netlist, corner, conditions = common.pop()

        runs = []
        for folder, (_, _, full) in zip(arguments.folders, sources):
            runs.append((temperature(full)[0], settling(folder)))
            print(f"read {folder}")
        runs.sort(key=lambda run: float(run[0].split()[0]))

        title = f"Full-scale settling to 0.5 LSB\n{netlist}, transistors, {corner} ({conditions})"
        parents = sorted({str(folder.parent) for folder in arguments.folders})
        footer = f"settle bench runs in {', '.join(parents)}: {', '.join(folder.name for folder in arguments.folders)}"
        draw(runs, title, footer, arguments.output)
    except (MeasurementError, OSError) as error:
        sys.exit(f"plot_settling: {error}")

    for label, steps in runs:
        print(f"{label}: rising {steps['rising']['settle_ns']:.3f} ns, falling {steps['falling']['settle_ns']:.3f} ns")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
