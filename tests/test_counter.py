import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "counter_tb.sv"
RTL = ROOT / "rtl" / "counter.sv"
GATES = ROOT / "build" / "counter" / "counter_gates.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CHECKS = 42


def require(*paths):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing (make counter builds the netlist)")


def simulate(folder, sources):
    image = folder / "counter_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "counter_tb", "-o", str(image), str(BENCH), *map(str, sources)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    summary = re.search(r"^checks (\d+) failures (\d+)$", ran.stdout, re.M)
    assert summary, ran.stdout + ran.stderr
    assert "FAIL" not in ran.stdout and summary[2] == "0", ran.stdout
    assert int(summary[1]) == CHECKS, ran.stdout


def test_rtl(tmp_path):
    require(BENCH, RTL)
    simulate(tmp_path, [RTL])


def test_gates(tmp_path):
    models, primitives = KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"
    require(BENCH, GATES, models, primitives)

    # icarus rejects the kit's ifnone edge paths; all their delays are zero, so they are dropped
    readable = tmp_path / "sg13g2_stdcell_icarus.v"
    readable.write_text(re.sub(r"(?m)^[ \t]*ifnone[ \t]*\n.*\n", "", models.read_text()))
    simulate(tmp_path, [GATES, readable, primitives])
