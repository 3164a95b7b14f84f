import re
import tomllib
from pathlib import Path

from analysis import MeasurementError
from analysis.traces import read_text

root = Path(__file__).resolve().parents[1]
LIMITS = root / "signoff/bodsegdac.limits.toml"


def limit(row, bound):
    """A bound of a row of the specification, so the plot draws the limit that signoff judges."""
    try:
        rows = {spec["name"]: spec for spec in tomllib.loads(read_text(LIMITS))["spec"]}
        return float(rows[row][bound])
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasurementError(f"{LIMITS}: no {bound} for the row {row} ({error})") from None


def describe(folder):
    """Netlist of the core, corner name and conditions of a signoff run folder."""
    cells = folder / "cells.spice"
    core = [line for line in read_text(cells).splitlines() if re.match(r"\* core\b", line)]
    if len(core) != 1:
        raise MeasurementError(f"{cells}: expected one '* core' line, found {len(core)}")
    netlist = "extracted core" if "extracted" in core[0] else "schematic core"

    deck = folder / "run.sp"
    lines = read_text(deck).splitlines()
    header = re.match(r"\* run at (.+)", lines[0]) if lines else None
    if header is None:
        raise MeasurementError(f"{deck}: the first line does not give the run's conditions")
    corner = re.sub(r"_(temp|sample)_.*$", "", folder.name)
    return netlist, corner, header.group(1).strip()
