"""The counter's testbench around the channel model and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

MODEL = ["model/needle_pixel.sv", "rtl/counter.sv"]
RTL = ["rtl/counter.sv"]
GATES = ["build/counter/counter_gates.v", "build/counter/sg13g2_stdcell_icarus.v",
         os.path.join(KIT_VERILOG, "sg13g2_udp.v")]

LOGIC_NAMES = ("bright_floor_code", "codes_reached", "failures", "checks")
RESET_NAMES = ("unknown_outputs",)

FIGURE = re.compile(r"([a-z_]+) = (-?\d+)")
NOTES = {"failures": "FAIL ", "unknown_outputs": "UNKNOWN "}


class LogicError(Exception):
    pass


def parse(text, names):
    """Figures of one Icarus run. Every FAIL or UNKNOWN line must be counted in its figure."""
    figures = {}
    notes = {prefix: 0 for prefix in NOTES.values()}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        prefix = next((prefix for prefix in notes if line.startswith(prefix)), None)
        if prefix:
            notes[prefix] += 1
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"line {number} unparsed: {line!r}")
        name, value = match[1], int(match[2])
        if name not in names:
            raise LogicError(f"line {number}: unknown figure {name}")
        if name in figures:
            raise LogicError(f"line {number}: {name} given twice")
        if value < 0:
            raise LogicError(f"line {number}: {name} is negative")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    for name, prefix in NOTES.items():
        if name in figures and figures[name] != notes[prefix]:
            raise LogicError(f"{name} = {figures[name]} but {notes[prefix]} lines start with {prefix.strip()}")
    return figures


def combine(logic, reset_rtl, reset_gates):
    return {
        "failures": logic["failures"],
        "checks": logic["checks"],
        "codes_reached": logic["codes_reached"],
        "bright_floor_code": logic["bright_floor_code"],
        "unknown_outputs_rtl": reset_rtl["unknown_outputs"],
        "unknown_outputs_gates": reset_gates["unknown_outputs"],
        "unknown_outputs": reset_rtl["unknown_outputs"] + reset_gates["unknown_outputs"],
    }


def simulate(folder, name, top, sources, includes=()):
    for path in sources:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise LogicError(f"{path} is missing")
    image = os.path.join(folder, f"{name}.vvp")
    results = os.path.join(folder, f"{name}.txt")
    if os.path.exists(results):
        os.remove(results)
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-I{path}" for path in includes] + list(sources)
    try:
        compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            raise LogicError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
        ran = subprocess.run(["vvp", "-n", image, f"+results={results}"], cwd=ROOT,
                             capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} timed out")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name} failed:\n{ran.stdout}{ran.stderr}")
    try:
        with open(results) as handle:
            text = handle.read()
    except OSError as error:
        raise LogicError(f"{name} wrote no results: {error}")
    for line in text.splitlines():
        if line.startswith(tuple(NOTES.values())):
            print(f"{name}: {line}", file=sys.stderr)
    return text


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    if not os.path.isfile(os.path.join(ROOT, "model", "needle_pixel_params.svh")):
        raise LogicError("model/needle_pixel_params.svh is missing")
    logic = simulate(folder, "logic_tb", "logic_tb", ["tests/logic/logic_tb.sv", *MODEL], includes=["model"])
    reset_rtl = simulate(folder, "reset_rtl", "reset_tb", ["tests/logic/reset_tb.sv", *RTL])
    reset_gates = simulate(folder, "reset_gates", "reset_tb", ["tests/logic/reset_tb.sv", *GATES])
    return combine(parse(logic, LOGIC_NAMES), parse(reset_rtl, RESET_NAMES), parse(reset_gates, RESET_NAMES))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    try:
        figures = run(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
