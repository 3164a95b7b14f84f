#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

import stimulus
from analysis.power import mean_power_mw
from analysis.spectrum import sfdr_dbc
from analysis.switching import clock_edge_near
from analysis.traces import read_wrdata

BENCH = "dynamic"


def main():
    trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "dynamic.txt")
    time = trace["time"]
    period = stimulus.BENCHES[BENCH]["period"]
    first = stimulus.BENCHES[BENCH]["reset_slots"] + stimulus.SINE_WARM_UP
    start = clock_edge_near(time, trace["v(clk)"], stimulus.update_edge(BENCH, first), 0.5 * max(trace["v(clk)"]))
    end = start + 128 * period

    print(f"sfdr_dbc = {sfdr_dbc(time, trace['v(outp)'] - trace['v(outn)'], start, period):.3f}")
    # The bias current is counted at the reference's supply, which is VDDA on the chip.
    supplies = [("vdda_source", "vdda"), ("vddd_source", "vddd"), ("ibias_source", "vref")]
    parts = [mean_power_mw(time, trace[f"v({node})"], -trace[f"i({source})"], start, end) for node, source in supplies]
    print(f"power_mw = {sum(parts):.4f}")
    print(f"bias_power_mw = {parts[2]:.4f}")


if __name__ == "__main__":
    main()
