import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"

PORTS = (["VDDD", "VSS", "CLK", "RST_N", "EN"] + [f"DIN{bit}" for bit in range(8)] + ["TEST"]
         + [f"CELL{bit}" for bit in range(19)] + ["TMUX_P", "TMUX_N", "TPAD_PULL"])


def test_synthesised_netlist(tmp_path):
    # SYNTHESIS
    # The scripts are copied so that the build lands in tmp_path and not in the work tree.
    (tmp_path / "rtl").mkdir()
    for name in ("bodsegdac_logic.sv", "synth.tcl", "gate_spice.py"):
        shutil.copy(ROOT / "rtl" / name, tmp_path / "rtl" / name)
    subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=tmp_path, check=True,
                   env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    netlist = tmp_path / "build" / "logic" / "bodsegdac_logic.v"
    text = netlist.read_text()
    assert "assign" not in text
    assert "1'b" not in text and "1'h" not in text

    # GATE-LEVEL BENCH
    bench = tmp_path / "bench"
    bench.mkdir()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--netlist", str(netlist)],
                         cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(bench)})
    assert run.returncode == 0, run.stderr
    assert "failures = 0\nreset_unknown_outputs = 0\n" in run.stdout, run.stdout

    # SPICE
    spice = tmp_path / "build" / "logic" / "bodsegdac_logic.sp"
    subprocess.run([sys.executable, "rtl/gate_spice.py", str(netlist), str(spice)], cwd=tmp_path, check=True)
    joined = re.sub(r"\n\+", " ", spice.read_text())
    header = next(line for line in joined.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == PORTS

    kit = (LIBRARY / "spice" / "sky130_fd_sc_hd.spice").read_text()
    kit_cells = set(re.findall(r"^\.subckt\s+(\S+)", kit, re.MULTILINE | re.IGNORECASE))
    instances = [line.split() for line in joined.splitlines() if line.startswith("X")]
    assert len(instances) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", text, re.MULTILINE))
    assert {fields[-1] for fields in instances} <= kit_cells
