#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import numpy as np

import stimulus
from analysis.linearity import inl_dnl
from analysis.screening import predict_levels
from analysis.traces import at_slots, read_wrdata
from static_post import ramp_levels


def readings(trace, side):
    slots = [slot for slot, (which, _, _) in enumerate(stimulus.testmode_slots()) if which == side]
    return at_slots(trace["v-sweep"], trace["i(vtester)"], slots, skip_between=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    trace = read_wrdata(folder / "testmode.txt")
    p_side, n_side = readings(trace, "p"), readings(trace, "n")

    # READINGS FILE
    # Kept in the tester's own format, so the screening code reads it as on the floor.
    with open(folder / "readings_p.txt", "w") as stream:
        for index, current in zip(stimulus.READ_INDICES, p_side):
            stream.write(f"{'zero' if index == 19 else index} {current:.9e}\n")

    first_ramp = len(stimulus.testmode_slots()) - 256
    measured, _ = inl_dnl(ramp_levels(trace, first_ramp))
    one_side, _ = inl_dnl(predict_levels(p_side[:19], p_side[19]))
    two_side, _ = inl_dnl(predict_levels(p_side[:19], p_side[19], n_side[:19], n_side[19]))

    print(f"inl_error_lsb = {np.max(np.abs(one_side - measured)):.4f}")
    print(f"inl_error_two_sided_lsb = {np.max(np.abs(two_side - measured)):.4f}")
    print(f"cell_reading_ua = {1e6 * np.mean(p_side[:15] - p_side[19]):.3f}")


if __name__ == "__main__":
    main()
