#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

from analysis.switching import first_rise
from analysis.traces import read_wrdata
from analysis.wake import settled_level, wake_ns

FULL_SCALE_CODES = 255


def measure(path):
    trace = read_wrdata(path)
    time = trace["time"]
    difference = trace["v(outp)"] - trace["v(outn)"]
    edge = first_rise(time, trace["v(en)"])

    # The deck holds code 255, which settles 255/2 LSB above mid-scale. Code 0 settles as far
    # below on the symmetric output, so the full scale is twice the settled level.
    settled = settled_level(time, difference)
    lsb = 2 * settled / FULL_SCALE_CODES
    return {"wake_ns": wake_ns(time, difference, edge, lsb), "settled_v": settled,
            "cascode_gate_v": settled_level(time, trace["v(xbias.vcn)"])}


def main():
    result = measure(Path(os.environ["SIGNOFF_DIR"]) / "wake.txt")
    print(f"wake_ns = {result['wake_ns']:.4f}")
    print(f"settled_v = {result['settled_v']:.5f}")
    print(f"cascode_gate_v = {result['cascode_gate_v']:.4f}")


if __name__ == "__main__":
    main()
