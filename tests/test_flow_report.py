import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

SLOW_LOG = """\
[INFO ODB-0227] LEF file: merged.lef, created 441 library cells
max_delay/setup group CLK

Endpoint                               Delay   Delay   Slack
code[6]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.08    9.58    0.50 (MET)

figure setup_slack 0.4967857377193509
figure hold_slack 0.410023027136405
figure max_slew 0
figure max_capacitance 0
figure core_area 2432.3327999999997
"""

FAST_LOG = """\
figure setup_slack 1.5619044277804899
figure hold_slack 0.2061625373215358
figure max_slew 1
figure max_capacitance 0
figure core_area 2432.3327999999997
"""

ROUTE_JSON = """\
{"detailedroute__route__drc_errors__iter:3": 0, "detailedroute__route__drc_errors": 2,
 "detailedroute__antenna_diodes_count": 0, "detailedroute__antenna__violating__nets": 1}
"""


# STA LOG
def test_sta_figures():
    figures = flow_run.parse_sta(SLOW_LOG)
    assert figures["setup_slack"] == pytest.approx(0.4968, abs=1e-4)
    assert figures["hold_slack"] == pytest.approx(0.4100, abs=1e-4)
    assert figures["max_slew"] == 0
    assert figures["core_area"] == pytest.approx(2432.33, abs=0.01)


def test_sta_missing_figure():
    text = SLOW_LOG.replace("figure hold_slack 0.410023027136405\n", "")
    with pytest.raises(flow_run.ReportError, match="hold_slack"):
        flow_run.parse_sta(text)


def test_sta_empty_log():
    with pytest.raises(flow_run.ReportError):
        flow_run.parse_sta("")


def test_sta_garbled_value():
    with pytest.raises(flow_run.ReportError, match="not a number"):
        flow_run.parse_sta(SLOW_LOG.replace("0.4967857377193509", "0.49.6"))


def test_sta_unconstrained_slack():
    with pytest.raises(flow_run.ReportError, match="finite"):
        flow_run.parse_sta(SLOW_LOG.replace("0.4967857377193509", "1e+30"))


def test_sta_repeated_figure():
    with pytest.raises(flow_run.ReportError, match="twice"):
        flow_run.parse_sta(SLOW_LOG + "figure setup_slack 0.1\n")


def test_sta_warning_fails():
    warning = "[WARNING STA-0366] constraint.sdc line 12, port 'DIN[*]' not found.\n"
    with pytest.raises(flow_run.ReportError, match="STA-0366"):
        flow_run.parse_sta(warning + SLOW_LOG)


# ROUTE METRICS
def test_route_counts():
    assert flow_run.parse_route(ROUTE_JSON) == {"drc": 2, "antenna": 1}


def test_route_missing_count():
    with pytest.raises(flow_run.ReportError, match="antenna"):
        flow_run.parse_route('{"detailedroute__route__drc_errors": 0}')


def test_route_garbled():
    with pytest.raises(flow_run.ReportError):
        flow_run.parse_route('{"detailedroute__route__drc_errors": 0,')


def test_route_count_not_a_number():
    text = ROUTE_JSON.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "N/A"')
    with pytest.raises(flow_run.ReportError, match="drc_errors"):
        flow_run.parse_route(text)


# LAYOUT DRC COUNT
def test_drc_count():
    assert flow_run.parse_count("3\n") == 3


@pytest.mark.parametrize("text", ["", "N/A\n", "1\n2\n", "-1\n"])
def test_drc_count_garbled(text):
    with pytest.raises(flow_run.ReportError):
        flow_run.parse_count(text)


# SUMMARY
def test_worst_of_both_corners():
    corners = {"slow": flow_run.parse_sta(SLOW_LOG), "fast": flow_run.parse_sta(FAST_LOG)}
    figures = flow_run.summarize(flow_run.parse_route(ROUTE_JSON), 5, corners)
    assert figures["setup_slack_ns"] == pytest.approx(0.4968, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2062, abs=1e-4)
    assert figures["violations"] == 9
    assert figures["core_area_um2"] == pytest.approx(2432.33, abs=0.01)
