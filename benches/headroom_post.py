#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

from analysis import MeasurementError
from analysis.headroom import saturation_margin, stack_margin, switch_headroom
from analysis.traces import at_slots, read_wrdata

CELLS = 19
UNARY = 15
FULL_SCALE_CELLS = 15 + 15 / 16   # unary cells plus the ladder's share of the four LSB cells


def main():
    trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "headroom.txt")

    def at(name):
        return float(at_slots(trace["v-sweep"], trace[name], [255])[0])

    # An extracted core names its inner nets xcell0_s where the schematic has xcell0.s.
    def inner(cell, net):
        names = [f"v(xcore.xcell{cell}.{net})", f"v(xcore.xcell{cell}_{net})"]
        return at(next((name for name in names if name in trace), names[0]))

    sources = [inner(cell, "s") for cell in range(CELLS)]
    commons = [inner(cell, "x") for cell in range(CELLS)]
    margin = stack_margin(at("v(vdda_core)"), sources, commons, at("source_vdsat"), at("cascode_vdsat"))
    print(f"stack_margin_mv = {1000 * margin:.1f}")
    print(f"full_scale_ma = {at('cells_ma') / CELLS * FULL_SCALE_CELLS:.4f}")

    # At code 255 every unary cell is on to OUTP.
    print(f"switch_headroom_mv = {1000 * switch_headroom(commons[:UNARY], at('v(outp)')):.1f}")

    # SINK AND CASCODE UNDER THE REPLICA
    mirror = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "mirror.txt", min_rows=1)

    def last(name):
        return float(mirror[name][-1])

    sink = saturation_margin(last("v(xbias.sinkp)"), 0.0, last("sink_vdsat"))
    cascode = saturation_margin(last("v(vbp)"), last("v(xbias.sinkp)"), last("mirror_cascode_vdsat"))
    print(f"mirror_sink_margin_mv = {1000 * sink:.1f}")
    print(f"mirror_cascode_margin_mv = {1000 * cascode:.1f}")
    print(f"mirror_cascode_gate_v = {last('v(xbias.vcn)'):.4f}")

    # BIAS CURRENT FROM VDDA
    branches = {name: last(name) for name in ["replica_ua", "vbc_branch_ua"]}
    if min(branches.values()) <= 0:
        raise MeasurementError(f"bias branch currents must be positive, got {branches}")
    for name, value in branches.items():
        print(f"bias_{name} = {value:.3f}")
    print(f"bias_vdda_uw = {last('v(vdda)') * sum(branches.values()):.2f}")


if __name__ == "__main__":
    main()
