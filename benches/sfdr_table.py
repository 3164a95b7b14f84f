#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast", "fast_high_rc")
BENCHES = ("dynamic", "model")
FIGURE = "sfdr_dbc"
LOGS = ("run.log", "post.log", "command.log")
LINE = re.compile(rf"^{FIGURE}\s*=(.*)$")


def printed(run):
    """The SFDR that a run printed as 'sfdr_dbc = number' in any of its logs."""
    found = []
    for log in LOGS:
        if not (run / log).exists():
            continue
        for number, line in enumerate((run / log).read_text(errors="replace").splitlines(), 1):
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match[1])
            except ValueError:
                raise ValueError(f"{run / log}:{number}: {FIGURE} is {match[1].strip()!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{run / log}:{number}: {FIGURE} is not finite")
            found.append(value)
    if not found:
        raise ValueError(f"{run} printed no {FIGURE}")
    if len(set(found)) > 1:
        raise ValueError(f"{run} printed {FIGURE} {len(found)} times with different values")
    return found[0]


# values.csv holds only the rows that signoff judged, and the model's SFDR row is left out at
# --samples 0, so both figures are read from the runs' logs in the same spec folder.
def collect(paths):
    found = {}
    for path in map(Path, paths):
        if path.name != "values.csv" or not path.is_file():
            raise ValueError(f"{path} is not the values.csv of a signoff run")
        for bench in BENCHES:
            for corner in CORNERS:
                run = path.parent / bench / corner
                if not run.is_dir():
                    continue
                if (bench, corner) in found:
                    raise ValueError(f"{bench} at {corner} is in {found[bench, corner][0]} and in {run}")
                found[bench, corner] = (run, printed(run))

    missing = [f"{bench} at {corner}" for corner in CORNERS for bench in BENCHES if (bench, corner) not in found]
    if missing:
        raise ValueError(f"no run of {', '.join(missing)} (one at --samples 0 is needed for each)")
    return {corner: (found["dynamic", corner][1], found["model", corner][1]) for corner in CORNERS}


def main(paths):
    print("| Corner | Transistors (dBc) | Model (dBc) | Model less transistors (dB) |")
    print("|---|---|---|---|")
    for corner, (transistors, model) in collect(paths).items():
        print(f"| {corner} | {transistors:.2f} | {model:.2f} | {model - transistors:+.2f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: sfdr_table.py VALUES_CSV [VALUES_CSV ...]")
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"sfdr_table: {error}")
