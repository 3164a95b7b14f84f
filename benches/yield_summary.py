#!/usr/bin/env python3
import csv
import statistics
import sys

ROWS = {"inl_mismatch": "INL", "dnl_mismatch": "DNL"}


def summarize(path):
    samples = {row: [] for row in ROWS}
    with open(path, newline="") as file:
        for number, line in enumerate(csv.reader(file), 1):
            if number == 1:
                if line[:4] != ["row", "where", "value", "unit"]:
                    raise ValueError(f"{path}: line 1 is not the header row,where,value,unit")
                continue
            if len(line) != 5:
                raise ValueError(f"{path}: line {number} has {len(line)} fields, not 5")
            row, where, value = line[:3]
            try:
                value = float(value)
            except ValueError:
                raise ValueError(f"{path}: line {number} has the value {value!r}") from None
            if row in samples:
                samples[row].append((value, where))

    summary = {}
    for row, found in samples.items():
        # A sigma needs two samples, so a single run is refused like an empty one.
        if len(found) < 2:
            raise ValueError(f"{path}: {len(found)} samples of {row}")
        values = [value for value, _ in found]
        worst, where = max(found)
        summary[row] = (len(values), worst, where, statistics.fmean(values), statistics.stdev(values))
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
