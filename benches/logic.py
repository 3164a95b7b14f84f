#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from simulation import SimulationError, run

RTL = ROOT / "rtl" / "bodsegdac_logic.sv"
NETLIST = ROOT / "build" / "logic" / "bodsegdac_logic.v"
MODEL = ROOT / "model" / "bodsegdac_model.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_MODELS = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]

# Counts that a complete run reaches, so that a bench which stops early cannot pass. The checks
# grow with the model's wake-up delays, because the clock keeps running through them.
COUNTS = {
    "logic_bench": {"vectors": 552, "checks": 3664},
    "logic_reset": {"checks": 40},
}
FIGURES = {"logic_bench": "failures", "logic_reset": "unknown_outputs"}


class BenchError(SimulationError):
    pass


def parse_summary(text, bench):
    lines = [line for line in text.splitlines() if line.startswith(f"{bench}:")]
    if len(lines) != 1:
        raise BenchError(f"{bench}: {len(lines)} summary lines, expected one")

    fields = {}
    for item in lines[0].split()[1:]:
        match = re.fullmatch(r"(\w+)=(\d+)", item)
        if not match or match[1] in fields:
            raise BenchError(f"{bench}: cannot read {item!r} in {lines[0]!r}")
        fields[match[1]] = int(match[2])

    if set(fields) != set(COUNTS[bench]) | {FIGURES[bench]}:
        raise BenchError(f"{bench}: unexpected fields in {lines[0]!r}")
    for name, count in COUNTS[bench].items():
        if fields[name] != count:
            raise BenchError(f"{bench}: {name}={fields[name]}, a complete run gives {count}")
    return fields


def simulate(folder, bench, view, design):
    if view == "rtl":
        sources = [design]
        options = ["-Wall"]
    else:
        sources = CELL_MODELS + [design]
        options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
    if bench == "logic_bench":
        sources.append(MODEL)
    sources.append(ROOT / "benches" / f"{bench}.sv")
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    image = f"{bench}_{view}.vvp"
    # A port of the wrong width is only a warning in Icarus, so no warning is let through.
    log = run(["iverilog", "-g2012", *options, "-Wno-timescale", "-s", bench, "-o", image, *map(str, sources)],
              folder, f"{bench}_{view}_compile.log", minutes=2)
    warnings = [line for line in log.splitlines() if "warning" in line.lower()]
    if warnings:
        raise BenchError(f"iverilog warned, see {bench}_{view}_compile.log: {warnings[0].strip()}")
    text = run(["vvp", "-n", image], folder, f"{bench}_{view}.log", minutes=2)
    return parse_summary(text, bench)


def measure(folder, rtl, netlist):
    results = {}
    for bench in ("logic_bench", "logic_reset"):
        for view, design in (("rtl", rtl), ("gate", netlist)):
            results[bench, view] = simulate(folder, bench, view, design)
    return results


def main():
    parser = argparse.ArgumentParser(description="Logic bench and reset test on the RTL and its gate netlist")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args()
    rtl = arguments.rtl.resolve()
    netlist = arguments.netlist.resolve()

    if os.environ.get("SIGNOFF_DIR"):
        results = measure(Path(os.environ["SIGNOFF_DIR"]), rtl, netlist)
    else:
        with tempfile.TemporaryDirectory() as folder:
            results = measure(Path(folder), rtl, netlist)

    views = ("rtl", "gate")
    print(f"vectors = {sum(results['logic_bench', view]['vectors'] for view in views)}")
    print(f"failures = {sum(results['logic_bench', view]['failures'] for view in views)}")
    print(f"reset_unknown_outputs = {sum(results['logic_reset', view]['unknown_outputs'] for view in views)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
