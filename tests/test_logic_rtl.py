import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bodsegdac_logic.sv"
BENCH = ROOT / "tests" / "cases" / "logic_bench.sv"

# 256 normal codes, 256 test-mode codes and 6 around reset
VECTORS = 518


def test_logic_bench(tmp_path):
    image = tmp_path / "logic_bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_bench",
         "-o", str(image), str(RTL), str(BENCH)],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)

    summary = re.search(r"logic_bench: vectors=(\d+) failures=(\d+) unknown_after_reset=(\d+)", run.stdout)
    assert summary, run.stdout
    vectors, failures, unknown = (int(value) for value in summary.groups())
    assert vectors == VECTORS, run.stdout
    assert failures == 0, run.stdout
    assert unknown == 0, run.stdout
