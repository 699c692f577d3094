import argparse
import re
import sys
from pathlib import Path

PORTS = ["clk", "rst_n", "dec", "code"]
SPICE_PORTS = ["clk", "rst_n", "dec", *(f"code[{bit}]" for bit in range(8)), "VDD", "VSS"]
POWER = {"VDD", "VSS"}
UNITS = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}


class Garbled(Exception):
    pass


def lines_of(text):
    """Lines with their + continuations joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def masters(text):
    cells = {}
    for line in lines_of(text):
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT":
            cells[words[1]] = words[2:]
    if not cells:
        raise Garbled("the cell library defines no subcircuit")
    return cells


def node(name):
    """code[3] becomes code3, as the benches name the bits."""
    return re.sub(r"\[(\d+)\]$", r"\1", name.replace("\\", ""))


def instance(name, taken):
    base = "x" + re.sub(r"\W+", "_", name.replace("\\", "")[1:]).strip("_")
    unique, count = base, 1
    while unique.lower() in taken:
        count += 1
        unique = f"{base}_{count}"
    taken.add(unique.lower())
    return unique


def wire_loads(text):
    """Total capacitance of each net in farads, from a SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit[2].upper() not in UNITS:
        raise Garbled("the SPEF gives no capacitance unit")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if block:
        for line in block[1].splitlines():
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise Garbled(f"unreadable name map line '{line}'")
            names[words[0]] = words[1].replace("\\", "")
    loads = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            loads[names.get(reference, reference.replace("\\", ""))] = float(value) * scale
        except ValueError:
            raise Garbled(f"the net {reference} has the capacitance '{value}'") from None
    if not loads:
        raise Garbled("the SPEF holds no net")
    return loads


def spice(cdl, spef, library, source):
    cells = masters(library)
    loads = wire_loads(spef)
    lines = lines_of(cdl)
    starts = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(starts) != 1:
        raise Garbled(f"{len(starts)} subcircuits where the counter alone was expected")
    header = lines[starts[0]].split()
    if header[1] != "counter":
        raise Garbled(f"the subcircuit is {header[1]}, not counter")
    if sorted(header[2:]) != sorted(SPICE_PORTS):
        raise Garbled(f"the ports {' '.join(header[2:])} are not {' '.join(SPICE_PORTS)}")

    body, taken, nets, flop_outputs = [], set(), set(), set()
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".ENDS":
            break
        if not words[0].upper().startswith("X"):
            raise Garbled(f"'{line}' is no cell instance")
        name, pins, master = words[0], words[1:-1], words[-1]
        if master not in cells:
            raise Garbled(f"{name} is a {master}, which the cell library does not define")
        if len(pins) != len(cells[master]):
            raise Garbled(f"{name} connects {len(pins)} nets to the {len(cells[master])} pins of {master}")
        for pin, net in zip(cells[master], pins):
            if "unconnected" in net.lower():
                raise Garbled(f"{name} leaves {pin} on {net}")
            if (pin in POWER or net in POWER) and pin != net:
                raise Garbled(f"{name} connects its pin {pin} to {net}")
        nets.update(pins)
        if master.startswith("sg13g2_dfr"):
            flop_outputs.add(pins[cells[master].index("Q")])
        body.append(" ".join([instance(name, taken), *map(node, pins), master]))
    else:
        raise Garbled("the subcircuit has no .ENDS")
    if not body:
        raise Garbled("the subcircuit holds no cell")
    if buffered := [port for port in SPICE_PORTS if port.startswith("code") and port not in flop_outputs]:
        raise Garbled(f"no flip-flop drives {', '.join(buffered)} straight from its Q")

    signals = sorted((nets | set(SPICE_PORTS)) - POWER)
    if missing := [net for net in signals if net.replace("\\", "") not in loads]:
        raise Garbled(f"the SPEF has no capacitance for {', '.join(missing)}")
    out = [f"* routed counter from {source}; do not edit",
           ".subckt counter " + " ".join(map(node, SPICE_PORTS)), *body,
           "* extracted wire capacitance, lumped to ground"]
    out += [f"cw_{node(net)} {node(net)} VSS {loads[net.replace(chr(92), '')]:.4g}" for net in signals]
    return "\n".join(out + [".ends counter", ""])


def verilog(text):
    """The routed gate netlist with the RTL's port order and the timescale that Icarus needs."""
    header = re.search(r"\bmodule\s+counter\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise Garbled("no module counter")
    ports = [port.strip() for port in header[1].split(",")]
    if sorted(ports) != sorted(PORTS):
        raise Garbled(f"the ports {', '.join(ports)} are not {', '.join(PORTS)}")
    if len(re.findall(r"\bmodule\b", text)) != 1:
        raise Garbled("more than one module")
    return "`timescale 1ns/1ps\n" + text[:header.start()] + f"module counter ({', '.join(PORTS)});" + text[header.end():]


def main():
    arguments = argparse.ArgumentParser(description="Write the routed counter's netlists for the benches.")
    kinds = arguments.add_subparsers(dest="kind", required=True)
    to_spice = kinds.add_parser("spice")
    to_spice.add_argument("cdl", type=Path)
    to_spice.add_argument("spef", type=Path)
    to_spice.add_argument("library", type=Path)
    to_spice.add_argument("output", type=Path)
    to_verilog = kinds.add_parser("verilog")
    to_verilog.add_argument("netlist", type=Path)
    to_verilog.add_argument("output", type=Path)
    options = arguments.parse_args()

    inputs = [options.cdl, options.spef, options.library] if options.kind == "spice" else [options.netlist]
    for path in inputs:
        if not path.is_file():
            sys.exit(f"routed_netlists: {path} does not exist")
    texts = [path.read_text(errors="replace") for path in inputs]
    try:
        text = spice(*texts, options.cdl.name) if options.kind == "spice" else verilog(*texts)
    except Garbled as error:
        sys.exit(f"routed_netlists: {inputs[0]}: {error}")

    options.output.parent.mkdir(parents=True, exist_ok=True)
    partial = options.output.with_name(options.output.name + ".partial")
    partial.write_text(text)
    partial.replace(options.output)


if __name__ == "__main__":
    main()
