#!/usr/bin/env python3
import math
import sys
from pathlib import Path

EDGE = 100e-12        # source edges, 10 to 90 percent taken as the full ramp
SOURCE_OHMS = 50
LOGIC_DELAY = 0.5e-9  # code path, clock edge to a cell's new enable, inside the high half of CLK
LOGIC_OHMS = 2000     # output of a sky130_fd_sc_hd gate of strength 1

# PATTERNS

def ramp_codes():
    return list(range(256))


def sine_codes(count=128, cycles=13, warm_up=8):
    """Full-scale coherent sine, preceded by warm_up samples of the same tone."""
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * k / count))
            for k in range(-warm_up, count)]


FUNCTION_CODES = [0, 0, 255, 255, 0, 0, 128, 127, 128, 127, 16, 15, 16, 15, 1, 0, 1,
                  254, 255, 240, 239, 240, 0, 255, 0, 64, 192, 32, 224, 8, 248, 4, 252,
                  2, 253, 85, 170, 255, 255, 0, 0]
FUNCTION_TEST_CELL = 3   # read once on each side after the codes

SETTLE_CODES = [0, 0, 0, 255, 255, 255, 0, 0, 0]

SINE_WARM_UP = 8

# BENCH TIMING
# Slot j is set up half a period before clock edge j. With the logic in the path the
# register takes it at edge j and the cells switch at edge j+1; without the logic the
# drivers take it directly and switch at edge j. A bench that stands in for the code path
# changes the drivers' inputs LOGIC_DELAY after edge j, so its cells also switch at edge j+1.
# The code path takes up to 4.73 ns at the slow corner (doc/flow.md), and any time while CLK is high
# gives the drivers the same data, because their master latches are closed then.

BENCHES = {
    "static_transient": {"period": 10e-9, "first_edge": 10e-9, "latency": 0},
    "function": {"period": 10e-9, "first_edge": 10e-9, "latency": 1, "reset_slots": 2},
    "settle":   {"period": 10e-9, "first_edge": 10e-9, "latency": 1, "reset_slots": 2},
    "dynamic":  {"period": 10e-9, "first_edge": 10e-9, "latency": 1, "reset_slots": 2},
    "model":    {"period": 10e-9, "first_edge": 10e-9, "latency": 1, "reset_slots": 2},
}


def edge_time(bench, index):
    timing = BENCHES[bench]
    return timing["first_edge"] + index * timing["period"]


def sample_time(bench, slot, before=0.3e-9):
    """Time just before the output of a slot is replaced by the next one."""
    timing = BENCHES[bench]
    return edge_time(bench, slot + timing["latency"] + 1) - before


def update_edge(bench, slot):
    return edge_time(bench, slot + BENCHES[bench]["latency"])

# TEST-MODE SCHEDULE
# Slots 0 to 19 read the P side (index 19 is the zero reading), slots 20 to 39 the N side,
# then the 256-code ramp follows in the same sweep.

READ_INDICES = list(range(19)) + [19]


def testmode_slots():
    """(side, index, code) per slot; side is 'p', 'n' or None for the ramp."""
    slots = [("p", index, None) for index in READ_INDICES]
    slots += [("n", index, None) for index in READ_INDICES]
    slots += [(None, None, code) for code in ramp_codes()]
    return slots


def cell_bits(code):
    """Cell 0..14 thermometer of the top nibble, cells 15..18 the low nibble."""
    top, low = code >> 4, code & 15
    return [int(i < top) for i in range(15)] + [(low >> bit) & 1 for bit in range(4)]

# SOURCES

def pwl_source(name, node, bench, levels, initial=None, advance=None, ohms=SOURCE_OHMS):
    """One source through its series resistor; levels holds one value a slot, in volts or '{expr}'.

    Each level is set up advance seconds before its clock edge, half a period unless given. A
    negative advance sets it up after the edge."""
    period = BENCHES[bench]["period"]
    advance = period / 2 if advance is None else advance
    start = levels[0] if initial is None else initial
    points = [(0.0, start)]
    previous = start
    for slot, level in enumerate(levels):
        if level == previous:
            continue
        t = edge_time(bench, slot) - advance
        points.append((t - EDGE / 2, previous))
        points.append((t + EDGE / 2, level))
        previous = level
    body = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)
    return [f"v{name} {node}_source VSS pwl({body})",
            f"r{name} {node}_source {node} {ohms}"]


def logic_level(bit):
    return "{vddd}" if bit else "0"

# DC SWEEPS
# The static and test-mode benches sweep SLOT in steps of 1 V. Each gate source follows the
# slot through a table that is exact at whole slots.

def table_source(name, node, levels, ohms):
    """Level of node at each slot, 0 or 1 times VDDD, through the driving stage's resistance."""
    last = len(levels) - 1
    points = [f"{slot},{level}" for slot, level in enumerate(levels)
              if slot in (0, last) or level != levels[slot - 1] or level != levels[slot + 1]]
    return [f"b{name} {node}_level VSS v = {{vddd}} * pwl(v(SLOT), {', '.join(points)})",
            f"r{name} {node}_level {node} {ohms}"]


def gate_tables(rows):
    """SWP and SWN of every cell; a row holds 1 where the cell is steered to OUTP."""
    lines = []
    for cell in range(19):
        steer = [row[cell] for row in rows]
        lines += table_source(f"swp{cell}", f"SWP{cell}", [1 - bit for bit in steer], "{rdrive}")
        lines += table_source(f"swn{cell}", f"SWN{cell}", steer, "{rdrive}")
    return lines


def driver_inputs(bench, codes, prefix="D"):
    lines = []
    bits = [cell_bits(code) for code in codes]
    for cell in range(19):
        lines += pwl_source(f"d{cell}", f"{prefix}{cell}", bench,
                            [logic_level(row[cell]) for row in bits])
    return lines


def path_inputs(bench, codes, reset_slots=0, instance="xdut"):
    """Driver inputs as the code path sets them, so that slot j's enables change just after edge j.

    The drivers' output latches start in the first slot's state. An operating point can leave a
    latch balanced, and it then resolves within the first step, which ngspice cannot follow."""
    rows = [cell_bits(code) for code in [0] * reset_slots + list(codes)]
    lines = []
    for cell in range(19):
        lines += pwl_source(f"d{cell}", f"D{cell}", bench, [logic_level(row[cell]) for row in rows],
                            advance=-LOGIC_DELAY, ohms=LOGIC_OHMS)
    for cell, bit in enumerate(rows[0]):
        lines.append(f".ic v({instance}.swp{cell})={logic_level(1 - bit)} v({instance}.swn{cell})={logic_level(bit)}")
    return lines


def din_inputs(bench, codes, test=None, reset_slots=0):
    codes = [0] * reset_slots + list(codes)
    test = [0] * reset_slots + list(test if test is not None else [0] * (len(codes) - reset_slots))
    lines = []
    for bit in range(8):
        lines += pwl_source(f"din{bit}", f"DIN{bit}", bench,
                            [logic_level((code >> bit) & 1) for code in codes])
    lines += pwl_source("test", "TEST", bench, [logic_level(flag) for flag in test])
    return lines


def reset_source(bench):
    release = edge_time(bench, BENCHES[bench]["reset_slots"]) - BENCHES[bench]["period"] / 2
    return [f"vrst RST_N_source VSS pwl(0 0 {(release - EDGE / 2) * 1e9:.4f}n 0 {(release + EDGE / 2) * 1e9:.4f}n {{vddd}})",
            f"rrst RST_N_source RST_N {SOURCE_OHMS}"]

# MODEL PARAMETER SLOTS
# The model deck sweeps the 256 codes, then these states with both outputs held by the fixture.

def model_states():
    """Rows after the ramp: every cell to OUTN, each cell alone to OUTP, every cell to OUTP, each alone to OUTN."""
    rows = [[0] * 19]
    rows += [[int(cell == alone) for cell in range(19)] for alone in range(19)]
    rows += [[1] * 19]
    rows += [[int(cell != alone) for cell in range(19)] for alone in range(19)]
    return rows

# BENCH FILES

def static_lines():
    return gate_tables([cell_bits(code) for code in ramp_codes()])


def model_lines():
    return gate_tables([cell_bits(code) for code in ramp_codes()] + model_states())


def static_transient_lines():
    return driver_inputs("static_transient", ramp_codes())


def testmode_lines():
    rows, tmux_p, tmux_n, pull = [], [], [], []
    for side, index, code in testmode_slots():
        if side is None:
            rows.append(cell_bits(code))
        else:
            selected = [int(cell == index) for cell in range(19)]
            rows.append(selected if side == "p" else [1 - bit for bit in selected])
        tmux_p.append(int(side == "p"))
        tmux_n.append(int(side == "n"))
        pull.append(int(side is None))
    lines = gate_tables(rows)
    lines += table_source("tmuxp", "TMUX_P", tmux_p, "{rgate}")
    lines += table_source("tmuxn", "TMUX_N", tmux_n, "{rgate}")
    lines += table_source("tpull", "TPAD_PULL", pull, "{rgate}")
    return lines


def function_slots():
    """(code, test) per slot after reset; a test slot's code is the DIN value."""
    slots = [(code, 0) for code in FUNCTION_CODES]
    slots += [(FUNCTION_TEST_CELL, 1)] * 3
    slots += [(FUNCTION_TEST_CELL | 32, 1)] * 3
    slots += [(0, 0)] * 2
    return slots


def function_lines():
    slots = function_slots()
    return din_inputs("function", [code for code, _ in slots], [test for _, test in slots],
                      BENCHES["function"]["reset_slots"]) + reset_source("function")


def settle_lines():
    return path_inputs("settle", SETTLE_CODES, BENCHES["settle"]["reset_slots"])


def dynamic_lines():
    return path_inputs("dynamic", sine_codes(warm_up=SINE_WARM_UP), BENCHES["dynamic"]["reset_slots"])


WRITERS = {"static": static_lines, "static_transient": static_transient_lines, "model": model_lines,
           "testmode": testmode_lines, "function": function_lines,
           "settle": settle_lines, "dynamic": dynamic_lines}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench, writer in WRITERS.items():
        text = [f"* {bench} stimulus, generated by benches/stimulus.py"] + writer() + [""]
        (folder / f"{bench}.sp").write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stimulus")
