#!/usr/bin/env python3
import re
import sys
from pathlib import Path

from values_csv import values

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def temperature(run):
    for line in (run / "run.sp").read_text().splitlines():
        if line.startswith(".temp "):
            return f"{float(line.split()[1]):g}"
    raise ValueError(f"{run / 'run.sp'} sets no temperature")


def condition(spec, where):
    # A row run at one of its own temperatures is written "CORNER temp=T" and its folder is CORNER_temp_T.
    folder = where.replace(" ", "_").replace("=", "_")
    runs = sorted(spec.glob(f"*/{folder}/run.sp"))
    if not runs:
        raise ValueError(f"no run folder for {where!r}")
    return where.split()[0], temperature(runs[0].parent)


def read_rows(spec):
    table, units = {}, {}
    for row, where, value, unit in values(spec / "values.csv"):
        table.setdefault(condition(spec, where), {})[row] = value
        units[row] = unit
    return table, units


def read_figures(bench):
    table = {}
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        figures = {}
        for log in ("run.log", "post.log"):
            if (run / log).exists():
                for line in (run / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        figures[match[1]] = float(match[2])
        table.setdefault((run.name.split("_temp_")[0], temperature(run)), {}).update(figures)
    return table


def print_table(table, columns, labels):
    print("| Corner | Temperature (C) | " + " | ".join(labels) + " |")
    print("|---|---|" + "---|" * len(columns))
    for (corner, temp), values in sorted(table.items(), key=lambda item: (item[0][0], float(item[0][1]))):
        cells = [f"{values[name]:g}" if name in values else "" for name in columns]
        print(f"| {corner} | {temp} | " + " | ".join(cells) + " |")


def main(paths):
    rows, units, benches = {}, {}, {}
    for path in paths:
        spec = Path(path).parent
        found, found_units = read_rows(spec)
        for key, values in found.items():
            rows.setdefault(key, {}).update(values)
        units.update(found_units)
        for bench in (folder for folder in spec.iterdir() if folder.is_dir()):
            for key, values in read_figures(bench).items():
                benches.setdefault(bench.name, {}).setdefault(key, {}).update(values)

    # JUDGED ROWS
    names = sorted(units)
    print("## Rows\n")
    if names:
        print_table(rows, names, [f"{name} ({units[name]})" if units[name] else name for name in names])
    else:
        print("No row was judged.")

    # PRINTED FIGURES
    for bench, figures in sorted(benches.items()):
        names = sorted({name for found in figures.values() for name in found})
        print(f"\n## {bench}\n")
        if names:
            print_table(figures, names, names)
        else:
            print("The bench printed no figure at any corner.")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/records/crossed/spec/values.csv"])
    except (OSError, ValueError) as error:
        sys.exit(f"crossed_table: {error}")
