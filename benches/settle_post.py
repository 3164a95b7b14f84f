#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import stimulus
from analysis import MeasurementError
from analysis.settling import clock_kick_lsb, settle_ns
from analysis.switching import clock_edge_near, crossing_voltage, rise_above
from analysis.traces import read_wrdata, value_at

BENCH = "settle"


def main():
    trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
    time = trace["time"]
    difference = trace["v(outp)"] - trace["v(outn)"]
    offset = stimulus.BENCHES[BENCH]["reset_slots"]
    if stimulus.SETTLE_CODES[:6] != [0, 0, 0, 255, 255, 255]:
        raise MeasurementError("the settling sequence must hold code 0 and then code 255 for three slots each")
    threshold = 0.5 * max(trace["v(clk)"])

    def level(slot):
        return value_at(time, difference, stimulus.sample_time(BENCH, offset + slot))

    lsb = (level(5) - level(2)) / 255
    settle, crossing, rise, dip = [], [], [], []

    # FULL-SCALE STEPS
    # Each step is held three slots and its target is the level at the end of the hold. The
    # output must settle within its own clock period, before the next update edge.
    for first in (3, 6):
        edge = clock_edge_near(time, trace["v(clk)"], stimulus.update_edge(BENCH, offset + first), threshold)
        end = stimulus.sample_time(BENCH, offset + first)
        settle.append(settle_ns(time, difference, edge, end, level(first - 1), level(first + 2), lsb))
        crossing.append(crossing_voltage(time, trace["v(xdut.swp0)"], trace["v(xdut.swn0)"], edge, edge + 3e-9))
        common = trace["v(xdut.xcore.xcell0_x)"]
        rise.append(rise_above(time, common, edge - 0.5e-9, edge, edge + 3e-9))
        # both switches conduct during the overlap, so X falls rather than rises
        dip.append(rise_above(time, -common, edge - 0.5e-9, edge, edge + 3e-9))

    # CLOCK KICK
    # Code 255 is held from the update edge of slot 3 to that of slot 6. The falling edge 5 ns
    # after the step is left to the settling figure, because the output is still settling there.
    # The later rising and falling edges are judged up to the next edge, the last one up to the
    # sample time of slot 5.
    period = stimulus.BENCHES[BENCH]["period"]
    edges = []
    for slot in (4, 5):
        rising = stimulus.update_edge(BENCH, offset + slot)
        edges.append(clock_edge_near(time, trace["v(clk)"], rising, threshold))
        edges.append(clock_edge_near(time, trace["v(clk)"], rising + period / 2, threshold, falling=True))
    kick = clock_kick_lsb(time, difference, edges, period / 2 - 0.3e-9, level(5), lsb)

    print(f"settle_ns = {max(settle):.4f}")
    print(f"crossing_v = {max(crossing):.4f}")
    print(f"x_rise_mv = {1000 * max(rise):.2f}")
    print(f"x_dip_mv = {1000 * max(dip):.2f}")
    print(f"clock_kick_lsb = {kick:.4f}")


if __name__ == "__main__":
    main()
