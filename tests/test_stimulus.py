import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]

import stimulus


def edges(line):
    """Times of the PWL points of one source line, in seconds."""
    body = re.search(r"pwl\((.*)\)", line)[1].split()
    return [float(token[:-1]) * 1e-9 for token in body[0::2]]


def test_path_inputs_change_after_the_clock_edge():
    lines = stimulus.path_inputs("settle", [0, 255, 0], reset_slots=2)
    times = edges(next(line for line in lines if line.startswith("vd14 ")))
    # cell 14 rises at slot 3 and falls at slot 4, each a logic delay after its edge
    rise = stimulus.edge_time("settle", 3) + stimulus.LOGIC_DELAY
    fall = stimulus.edge_time("settle", 4) + stimulus.LOGIC_DELAY
    assert times[1:] == pytest.approx([rise - stimulus.EDGE / 2, rise + stimulus.EDGE / 2,
                                       fall - stimulus.EDGE / 2, fall + stimulus.EDGE / 2], abs=1e-15)


def test_path_inputs_drive_through_a_gate():
    lines = stimulus.path_inputs("settle", [255])
    assert f"rd0 D0_source D0 {stimulus.LOGIC_OHMS}" in lines


@pytest.mark.parametrize("code, swp, swn", [(0, "{vddd}", "0"), (255, "0", "{vddd}")])
def test_latches_start_in_the_first_slot(code, swp, swn):
    lines = stimulus.path_inputs("settle", [code])
    assert f".ic v(xdut.swp3)={swp} v(xdut.swn3)={swn}" in lines
    assert sum(line.startswith(".ic") for line in lines) == 19
