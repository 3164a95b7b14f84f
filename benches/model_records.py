#!/usr/bin/env python3
import re
import statistics
import sys
from pathlib import Path

# figure, label, unit, whether the largest value is the worst
FIGURES = [
    ("model_inl_lsb", "INL, model", "LSB", True),
    ("model_dnl_lsb", "DNL, model", "LSB", True),
    ("transistor_inl_lsb", "INL, transistors", "LSB", True),
    ("inl_error_lsb", "Model INL against transistors", "LSB", True),
    ("sfdr_dbc", "SFDR 10.16 MHz, 128 samples, model", "dBc", False),
    ("sfdr_24m_dbc", "SFDR 24.22 MHz, 128 samples, model", "dBc", False),
    ("sfdr_4096_dbc", "SFDR 10.18 MHz, 4096 samples, model", "dBc", False),
]
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_run(path):
    """Figures printed by one model run, as name = number lines."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a figure line: {line!r}")
        name, text = match.groups()
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
    return found


def summarize(folder):
    runs = sorted(Path(folder).glob("*/command.log"))
    if len(runs) < 2:
        raise ValueError(f"{folder}: {len(runs)} runs, at least 2 are needed for a sigma")
    figures = {path.parent.name: read_run(path) for path in runs}

    summary = []
    for name, label, unit, largest_is_worst in FIGURES:
        missing = [run for run, found in figures.items() if name not in found]
        if missing:
            raise ValueError(f"{folder}: run {missing[0]} lacks {name} ({len(missing)} runs)")
        values = [(found[name], run) for run, found in figures.items()]
        worst, where = max(values) if largest_is_worst else min(values)
        numbers = [value for value, _ in values]
        summary.append((label, unit, len(numbers), worst, where, statistics.fmean(numbers), statistics.stdev(numbers)))
    return summary


def main(folder):
    print("| Figure | Runs | Worst | Worst run | Mean | Sigma |")
    print("|---|---|---|---|---|---|")
    for label, unit, count, worst, where, mean, sigma in summarize(folder):
        print(f"| {label} ({unit}) | {count} | {worst:.4f} | {where} | {mean:.4f} | {sigma:.4f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_records.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"model_records: {error}")
