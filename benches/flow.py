"""Slack, violations and derate of the counter's routed design from the stock flow."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "counter" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "counter" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "counter" / "base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SOURCES = [ROOT / "rtl" / "counter.sv", *sorted((ROOT / "flow").iterdir())]
SDC = ROOT / "flow" / "constraint.sdc"
SCRIPT = ROOT / "benches" / "flow_timing.tcl"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LONGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def timing(text):
    """(setup, hold) slack in ns from one corner's session."""
    values = {}
    for name in ("time_unit_s", "setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of {name} in the timing session's output")
        values[name] = float(found[0])
    if not 1e-13 <= values["time_unit_s"] <= 1e-6:
        raise FlowError(f"a time unit of {values['time_unit_s']} s")
    slacks = []
    for name in ("setup_slack", "hold_slack"):
        slack = values[name] * values["time_unit_s"] * 1e9
        if not math.isfinite(slack) or abs(slack) > LONGEST_SLACK_NS:
            raise FlowError(f"{name} of {values[name]}: no path was timed")
        slacks.append(slack)
    return tuple(slacks)


def worst(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def derate_pct(sdc):
    """The smaller of the early and late derates, in percent, from constraints as the timer wrote them."""
    early, late = [], []
    for line in re.sub(r"\\\n", " ", sdc).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [float(word) for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(numbers) != 1 or ("-early" in words) == ("-late" in words):
            raise FlowError(f"unreadable derate '{line.strip()}'")
        (early if "-early" in words else late).append(numbers[0])
    if not early or not late:
        raise FlowError("the constraints hold no early and late derate")
    return 100 * min(min(1 - value for value in early), min(value - 1 for value in late))


def route_violations(log, report):
    """Routing DRC violations left by the detailed router; its log and its report must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise FlowError("the routing log gives no antenna check")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing (make counter runs the flow)")
    return path.read_text(errors="replace")


def time_corner(corner, folder):
    written = folder / f"timing_{corner}.sdc"
    environment = dict(os.environ, FLOW_LIBERTY=str(KIT_LIB / CORNERS[corner]), FLOW_ODB=str(RESULTS / "6_final.odb"),
                       FLOW_SPEF=str(RESULTS / "6_final.spef"), FLOW_SDC=str(SDC), FLOW_WRITTEN_SDC=str(written))
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(SCRIPT)], env=environment,
                             capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise FlowError("openroad is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing session at the {corner} corner timed out") from None
    (folder / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[?ERROR", run.stdout + run.stderr, re.M):
        raise FlowError(f"the timing session at the {corner} corner failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return timing(run.stdout), read(written)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        with tempfile.TemporaryDirectory(prefix="flow_") as folder:
            return measure(Path(folder))
    return measure(Path(os.environ["SIGNOFF_DIR"]))


def measure(folder):
    try:
        for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
            if not path.is_file():
                raise FlowError(f"{path.relative_to(ROOT)} is missing (make counter runs the flow)")
        built = (RESULTS / "6_final.odb").stat().st_mtime
        if stale := [path.relative_to(ROOT).as_posix() for path in SOURCES if path.stat().st_mtime > built]:
            raise FlowError(f"{', '.join(stale)} changed after the flow ran (make counter runs it again)")

        corners, derates = {}, []
        for corner in CORNERS:
            corners[corner], written = time_corner(corner, folder)
            derates.append(derate_pct(written))
            print(f"{corner} corner: setup slack {corners[corner][0]:.3f} ns, hold slack {corners[corner][1]:.3f} ns")
        setup, hold = worst(corners)
        routing = route_violations(read(LOGS / "5_2_route.log"), read(REPORTS / "5_route_drc.rpt"))
        read(REPORTS / "drt_antennas.log")
        antennas = antenna_violations(read(LOGS / "5_2_route.log"))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"routing violations {routing}, antenna violations {antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {routing + antennas}")
    print(f"derate_pct = {min(derates):.2f}")


if __name__ == "__main__":
    main()
