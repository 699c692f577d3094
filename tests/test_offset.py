import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "offset.py"

# vos = 3 mV and t_d = 80 ns give these levels at 0.1 V/us and 0.5 V/us
SLOW = (1e5, 3e-3 - 1e5 * 80e-9)
FAST = (5e5, 3e-3 - 5e5 * 80e-9)


def run(folder, text):
    if text is not None:
        (folder / "offset_raw.txt").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def raw(first, second):
    return (f"slope_1 = {first[0]:.10e}\nlevel_1 = {first[1]:.10e}\n"
            f"slope_2 = {second[0]:.10e}\nlevel_2 = {second[1]:.10e}\n")


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("offset_mv")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("first, second", [(SLOW, FAST), (FAST, SLOW)])
def test_known_offset_in_both_orders(tmp_path, first, second):
    done = run(tmp_path, raw(first, second))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.0, abs=1e-6)


def test_negative_offset_keeps_its_sign(tmp_path):
    slow = (1e5, -4e-3 - 1e5 * 60e-9)
    fast = (5e5, -4e-3 - 5e5 * 60e-9)
    done = run(tmp_path, raw(slow, fast))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(-4.0, abs=1e-6)


def test_ngspice_print_format(tmp_path):
    text = ("slope_1 = 1.000000000e+05\nlevel_1 = -5.000000000e-03\n\n"
            "slope_2 = 5.000000000e+05\nlevel_2 = -3.700000000e-02\n")
    done = run(tmp_path, text)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    None,
    "",
    raw(SLOW, FAST).replace("level_2", "level_3"),
    "\n".join(raw(SLOW, FAST).splitlines()[:3]) + "\n",
    raw(SLOW, FAST).replace("5.0000000000e+05", "5.0000000000e+0x"),
    raw(SLOW, FAST).replace("slope_2 = 5.0000000000e+05", "slope_2 = nan"),
    raw(SLOW, FAST) + "level_1 = 0\n",
    raw(SLOW, FAST).replace("slope_2 = ", "slope_2 "),
    raw(SLOW, (1e5, SLOW[1])),
    raw((-1e5, SLOW[1]), FAST),
])
def test_bad_input_fails(tmp_path, text):
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_missing_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
