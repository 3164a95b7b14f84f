#!/usr/bin/env python3
import statistics
import sys

from values_csv import values

ROWS = {"inl_mismatch": "INL", "dnl_mismatch": "DNL"}


def summarize(path):
    samples = {row: [] for row in ROWS}
    for row, where, value, _ in values(path):
        if row in samples:
            samples[row].append((value, where))

    summary = {}
    for row, found in samples.items():
        # A sigma needs two samples, so a single run is refused like an empty one.
        if len(found) < 2:
            raise ValueError(f"{path}: {len(found)} samples of {row}")
        figures = [value for value, _ in found]
        worst, where = max(found)
        summary[row] = (len(figures), worst, where, statistics.fmean(figures), statistics.stdev(figures))
    return summary


def main(path):
    summary = summarize(path)
    print("| Figure | Samples | Worst (LSB) | Worst run | Mean (LSB) | Sigma (LSB) |")
    print("|---|---|---|---|---|---|")
    for row, (count, worst, where, mean, sigma) in summary.items():
        print(f"| {ROWS[row]} ({row}) | {count} | {worst:.4f} | {where} | {mean:.4f} | {sigma:.4f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: yield_summary.py VALUES_CSV")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"yield_summary: {error}")
