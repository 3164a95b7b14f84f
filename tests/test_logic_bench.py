import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
FAULT = ROOT / "tests" / "faults" / "thermometer_compare.patch"
sys.path.append(str(ROOT / "benches"))

from logic import BenchError, parse_summary

BENCH_LINE = "logic_bench: vectors=552 checks=3664 failures={}"
RESET_LINE = "logic_reset: checks=40 unknown_outputs={}"


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    return {name: int(value) for name, value in lines}


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


# SUMMARY LINES
def test_known_summary():
    text = "FAIL 206.0 ns after edge: din=11\n" + BENCH_LINE.format(3) + "\nlogic_bench.sv:228: $finish called\n"
    assert parse_summary(text, "logic_bench") == {"vectors": 552, "checks": 3664, "failures": 3}
    assert parse_summary(RESET_LINE.format(7), "logic_reset")["unknown_outputs"] == 7


def test_missing_summary():
    with pytest.raises(BenchError):
        parse_summary("FAIL 206.0 ns after edge\n", "logic_bench")
    with pytest.raises(BenchError):
        parse_summary(BENCH_LINE.format(0), "logic_reset")


@pytest.mark.parametrize("line", [
    "logic_bench: vectors=552 checks=3664 failures=x",
    "logic_bench: vectors=552 checks=3664 failures=-1",
    "logic_bench: vectors=552 checks=3664 failures=",
    "logic_bench: vectors=552 checks=3664",
    "logic_bench: vectors=552 checks=3664 failures=0 failures=0",
    "logic_bench: vectors=552 checks=3664 failures=0 extra=1",
])
def test_garbled_summary(line):
    with pytest.raises(BenchError):
        parse_summary(line, "logic_bench")


def test_two_summaries():
    with pytest.raises(BenchError):
        parse_summary(BENCH_LINE.format(0) + "\n" + BENCH_LINE.format(0), "logic_bench")


def test_short_run():
    with pytest.raises(BenchError):
        parse_summary("logic_bench: vectors=551 checks=3664 failures=0", "logic_bench")
    with pytest.raises(BenchError):
        parse_summary("logic_reset: checks=39 unknown_outputs=0", "logic_reset")


# WHOLE BENCH
def test_clean_rtl(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vectors": 1104, "failures": 0, "reset_unknown_outputs": 0}


def test_missing_netlist(tmp_path):
    result = run(tmp_path, "--netlist", str(tmp_path / "absent.v"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("bodsegdac_logic.sv", "synth.tcl"):
        shutil.copy(ROOT / "rtl" / name, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    rtl = tmp_path / "rtl" / "bodsegdac_logic.sv"
    assert "(segment > 4'(i + 1))" in rtl.read_text()

    result = run(tmp_path, "--rtl", str(rtl))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0

    # The fault's build resynthesises the gate netlist, which must fail on its own as well.
    subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=tmp_path, check=True,
                   env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    result = run(tmp_path, "--netlist", str(tmp_path / "build" / "logic" / "bodsegdac_logic.v"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
