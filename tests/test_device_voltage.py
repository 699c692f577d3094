import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "device_voltage.py"
CASES = ROOT / "tests" / "cases"

NETLIST = (CASES / "device_voltage_three.net").read_text()
WAVES = (CASES / "device_voltage_three.raw").read_text()


def run(folder, netlist, waves):
    if netlist is not None:
        (folder / "device_voltage.net").write_text(netlist)
    if waves is not None:
        (folder / "device_voltage.raw").write_text(waves)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if re.match(r"\s*\w+\s*=", line)]
    assert len(lines) == 1, output
    name, value = lines[0].split("=")
    assert name.strip() == "max_terminal_v"
    return float(value)


def worst_line(output):
    lines = [line for line in output.splitlines() if line.startswith("worst terminal pair:")]
    assert len(lines) == 1, output
    return lines[0]


def reversed_cards(netlist):
    lines = netlist.splitlines()
    cards = [line for line in lines if re.match(r"\s*\d+ :", line)]
    others = [line for line in lines if line not in cards]
    return "\n".join(others + cards[::-1]) + "\n"


def test_known_answer(tmp_path):
    done = run(tmp_path, NETLIST, WAVES)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.7, abs=1e-3)
    assert worst_line(done.stdout).split(":", 1)[1].split() == ["xa.xm1", "d-s", "3.700", "V", "at", "0.0020", "us"]
    assert "3 hv MOS devices checked" in done.stdout


def test_logic_devices_kept_apart(tmp_path):
    lines = WAVES.splitlines()
    start = lines.index("Values:")

    # lout goes to 5 V, which would set the figure if lv devices counted. It is variable 10 of the 13 in each point.
    for point in range(4):
        lines[start + 1 + point * 13 + 10] = "\t5.000000000000000e+00"
    done = run(tmp_path, NETLIST, "\n".join(lines) + "\n")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.7, abs=1e-3)
    assert "xload.xn0 d-g 5.000 V" in done.stdout


@pytest.mark.parametrize("waves, time", [("three", "0.0020"), ("late", "0.0010")])
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_same_worst_in_both_orders(tmp_path, waves, time, order):
    netlist = NETLIST if order == "listed" else reversed_cards(NETLIST)
    done = run(tmp_path, netlist, (CASES / f"device_voltage_{waves}.raw").read_text())
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.7, abs=1e-3)
    assert worst_line(done.stdout).split()[3:5] == ["xa.xm1", "d-s"]
    assert f"at {time} us" in worst_line(done.stdout)


def test_gate_below_source_counts_by_magnitude(tmp_path):
    done = run(tmp_path, NETLIST, (CASES / "device_voltage_gate.raw").read_text())
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(3.68, abs=1e-3)
    assert worst_line(done.stdout).split()[3:5] == ["xb.xm2", "g-s"]


def without_values(waves):
    head = waves.split("Values:")[0].replace("No. Points: 4", "No. Points: 0")
    return head + "Values:\n"


def truncated(waves):
    return "\n".join(waves.splitlines()[:-5]) + "\n"


@pytest.mark.parametrize("netlist, waves, message", [
    (NETLIST, (CASES / "device_voltage_missing_node.raw").read_text(), "g3"),
    (NETLIST, None, "device_voltage.raw"),
    (None, WAVES, "device_voltage.net"),
    ("", WAVES, "no netlist cards"),
    ((CASES / "device_voltage_no_mos.net").read_text(), WAVES, "no MOS"),
    (NETLIST.replace("     4 : .model xb.xm2", "     4 : .model xb.xm9"), WAVES, "does not define"),
    (NETLIST.replace("     6 : ", "garbled text\n     6 : "), WAVES, "unparsed line"),
    (NETLIST.replace("    12 : ", "    12 : xa d1 g1 s1 0 sub\n    12 : "), WAVES, "not expanded"),
    (NETLIST.replace(" d3 g3 s3 0 ", " d3 g3 s3 "), WAVES, "3 nodes"),
    (NETLIST, truncated(WAVES), "values"),
    (NETLIST, WAVES.replace("3.500000000000000e+00", "3.5000000000000x0e+00"), "unparsed value"),
    (NETLIST, without_values(WAVES), "empty transient"),
    (NETLIST, WAVES.replace("Values:", "Value:"), "Values"),
    (NETLIST, WAVES.replace("Flags: real", "Flags: complex"), "flags"),
])
def test_bad_input_fails(tmp_path, netlist, waves, message):
    done = run(tmp_path, netlist, waves)
    assert done.returncode != 0
    assert "max_terminal_v" not in done.stdout
    assert message in done.stderr


def test_missing_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "max_terminal_v" not in done.stdout
