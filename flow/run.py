#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 15

# Each corner is timed alone on the routed layout, with the flow's own RCX parasitics and the committed SDC.
# The kit's Liberty sets no fanout limit, so only slew and capacitance are counted.
STA_SCRIPT = """\
read_db {odb}
{liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -group_path_count 3 -format end
puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure core_area [expr {{[ord::dbu_to_microns 1] ** 2 * [[[ord::get_db_block] getCoreArea] area]}}]"
"""

STA_FIGURES = ("setup_slack", "hold_slack", "max_slew", "max_capacitance", "core_area")
ROUTE_COUNTS = {"drc": "detailedroute__route__drc_errors", "antenna": "detailedroute__antenna__violating__nets"}


class ReportError(Exception):
    pass


# PARSING
def parse_sta(text):
    figures = {}
    for line in text.splitlines():
        # A warning from OpenSTA, such as an SDC name that matches nothing, can leave paths untimed
        if "[WARNING STA" in line:
            raise ReportError(f"STA warned: {line.strip()}")
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{name} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} is not a number: {value}") from None
        # OpenSTA gives 1e30 for a slack with no constrained path
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ReportError(f"{name} has no finite value: {value}")
        figures[name] = number
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise ReportError("missing from the STA log: " + ", ".join(missing))
    return figures


def parse_route(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    counts = {}
    for name, key in ROUTE_COUNTS.items():
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{key} missing or not a count: {value!r}")
        counts[name] = value
    return counts


def parse_count(text):
    lines = text.split()
    if len(lines) != 1 or not lines[0].isdigit():
        raise ReportError(f"not a count: {text[:40]!r}")
    return int(lines[0])


def summarize(route, layout_drc, corners):
    violations = route["drc"] + route["antenna"] + layout_drc
    for figures in corners.values():
        violations += int(figures["max_slew"]) + int(figures["max_capacitance"])
    return {
        "setup_slack_ns": min(figures["setup_slack"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack"] for figures in corners.values()),
        "violations": violations,
        "core_area_um2": next(iter(corners.values()))["core_area"],
    }


# FLOW
def run(command, log, minutes):
    # The flow starts its own children, so a time-out ends the whole process group.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ReportError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None


def make_command(*targets):
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def flow_variable(name):
    result = subprocess.run(make_command("-s", f"print-{name}"), capture_output=True, text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: ") and line.split(": ", 1)[1].strip():
            return line.split(": ", 1)[1].strip()
    raise ReportError(f"the flow does not define {name}")


def time_corner(corner, results):
    libraries = flow_variable(f"{corner.upper()}_LIB_FILES").split()
    script = WORK / f"sta_{corner}.tcl"
    log = WORK / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        liberty="\n".join(f"read_liberty {library}" for library in libraries)))
    if run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, 5) != 0:
        raise ReportError(f"STA at {corner} failed, see {log}")
    return parse_sta(log.read_text())


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    try:
        for target in ("finish", "drc"):
            if run(make_command(target), WORK / f"{target}.log", FLOW_MINUTES) != 0:
                raise ReportError(f"make {target} failed, see {WORK / target}.log")
        results = Path(flow_variable("RESULTS_DIR"))
        route_metrics = Path(flow_variable("LOG_DIR")) / "5_2_route.json"
        drc_count = Path(flow_variable("REPORTS_DIR")) / "6_drc_count.rpt"
        for path in (results / "6_final.odb", results / "6_final.spef", route_metrics, drc_count):
            if not path.is_file():
                raise ReportError(f"{path} missing")
        route = parse_route(route_metrics.read_text())
        layout_drc = parse_count(drc_count.read_text())
        corners = {corner: time_corner(corner, results) for corner in CORNERS}
        figures = summarize(route, layout_drc, corners)
    except (ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # FIGURES
    # violations adds the router's DRC errors, nets that still break the antenna rule after the flow's repair,
    # the flow's KLayout DRC of the final GDS, and max slew and capacitance violators at each corner.
    # The router skips the kit's via enclosure rules (DRT-0349), which the KLayout deck checks.
    # core_area_um2 is the placed core's area, not the cells' own.
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {figures['violations']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
