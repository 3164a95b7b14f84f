#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import stimulus
from analysis import MeasurementError
from analysis.linearity import code_error_lsb
from analysis.traces import read_wrdata, value_at


def main():
    trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.txt")
    difference = trace["v(outp)"] - trace["v(outn)"]
    offset = stimulus.BENCHES["function"]["reset_slots"]
    slots = stimulus.function_slots()

    def level(slot):
        return value_at(trace["time"], difference, stimulus.sample_time("function", offset + slot))

    # ENDPOINTS
    # Taken from the second slot of a held pair, so that the line itself is settled.
    held = {}
    for slot in range(1, len(slots)):
        if slots[slot] == slots[slot - 1] and slots[slot][1] == 0:
            held[slots[slot][0]] = level(slot)
    if 0 not in held or 255 not in held:
        raise MeasurementError("the sequence holds no settled pair of codes 0 and 255")

    errors = [code_error_lsb([0, 255, code], [held[0], held[255], level(slot)])
              for slot, (code, test) in enumerate(slots) if not test and code not in (0, 255)]
    print(f"code_error_lsb = {max(errors):.4f}")

    # TEST-MODE READ
    # The last slot of each three-slot read. It carries the next read's enable if the enables
    # run one edge ahead of the cells.
    reads = [slot for slot, (_, test) in enumerate(slots) if test]
    for name, slot in (("test_read_p_ua", reads[2]), ("test_read_n_ua", reads[5])):
        current = value_at(trace["time"], trace["i(vtester)"], stimulus.sample_time("function", offset + slot))
        print(f"{name} = {current * 1e6:.3f}")


if __name__ == "__main__":
    main()
