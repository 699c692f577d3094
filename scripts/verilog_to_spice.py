import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER = {"VDD": "vdd_logic", "VSS": "vssa"}
TIES = {"1": "sg13g2_tiehi", "0": "sg13g2_tielo"}
NAME = re.compile(r"\\\S+|[A-Za-z_][\w$]*")
CONSTANT = re.compile(r"(\d*)'[sS]?([bhdoBHDO])(\w+)")
NUMBER = re.compile(r"\d+")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[sS]?[bhdoBHDO]\w+|\d+|\S")
WIRE_LOAD = "1f"


class Garbled(Exception):
    pass


def flat(name):
    return re.sub(r"\W", "_", name)


def spice_name(bit):
    name, index = bit
    return flat(name) + ("" if index is None else str(index))


def span_bits(span):
    if span is None:
        return [None]
    high, low = span
    return list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))


def kit_cells(path):
    """{cell: [pins]} from the .subckt lines of the kit's netlist."""
    cells = {}
    for line in re.sub(r"\n\+", " ", path.read_text(errors="replace")).split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


class Tokens:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
        text = re.sub(r"(?m)//.*$|^[ \t]*`.*$", "", text)
        self.items = [(match[0], text.count("\n", 0, match.start()) + 1) for match in TOKEN.finditer(text)]
        self.place = 0

    def peek(self):
        return self.items[self.place][0] if self.place < len(self.items) else None

    def line(self):
        return self.items[min(self.place, len(self.items) - 1)][1] if self.items else 0

    def take(self, expected=None, pattern=None, what=None):
        what = what or (expected and f"'{expected}'") or "more"
        if self.place >= len(self.items):
            raise Garbled(f"the file ends where {what} was expected")
        word, line = self.items[self.place]
        if expected is not None and word != expected or pattern is not None and not pattern.fullmatch(word):
            raise Garbled(f"line {line}: '{word}' where {what} was expected")
        self.place += 1
        return word

    def name(self):
        return self.take(pattern=NAME, what="a name").lstrip("\\")

    def number(self):
        return int(self.take(pattern=NUMBER, what="a number"))


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.spans = {}
        self.assigns = []
        self.instances = []

    def bits(self, expression, line):
        """The (name, index) and (constant,) bits of a parsed expression, highest first."""
        bits = []
        for part in expression:
            if len(part) == 1:
                bits.append(part)
                continue
            name, index = part
            if name not in self.spans:
                raise Garbled(f"line {line}: {name} is not declared")
            if index is not None and index not in span_bits(self.spans[name]):
                raise Garbled(f"line {line}: {name}[{index}] lies outside its declaration")
            bits += [(name, each) for each in ([index] if index is not None else span_bits(self.spans[name]))]
        return bits


def parse(text):
    tokens = Tokens(text)
    modules = []
    while tokens.peek() is not None:
        tokens.take("module")
        module = Module(tokens.name())
        tokens.take("(")
        while tokens.peek() != ")":
            module.ports.append(tokens.name())
            if tokens.peek() == ",":
                tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        while tokens.peek() != "endmodule":
            statement(tokens, module)
        tokens.take("endmodule")
        modules.append(module)
    if len(modules) != 1:
        raise Garbled(f"{len(modules)} modules where one flat module was expected")
    return modules[0]


def statement(tokens, module):
    line = tokens.line()
    word = tokens.take()
    if word in ("input", "output", "inout", "wire"):
        span = None
        if tokens.peek() == "[":
            tokens.take("[")
            high = tokens.number()
            tokens.take(":")
            span = (high, tokens.number())
            tokens.take("]")
        while True:
            name = tokens.name()
            if module.spans.setdefault(name, span) != span:
                raise Garbled(f"line {line}: {name} is declared with two widths")
            if word != "wire":
                module.directions[name] = word
            if tokens.peek() != ",":
                break
            tokens.take(",")
        tokens.take(";")
    elif word == "assign":
        left = expression(tokens)
        tokens.take("=")
        module.assigns.append((left, expression(tokens), line))
        tokens.take(";")
    elif NAME.fullmatch(word):
        name, pins = tokens.name(), {}
        tokens.take("(")
        while tokens.peek() == ".":
            tokens.take(".")
            pin = tokens.name()
            tokens.take("(")
            pins[pin] = [] if tokens.peek() == ")" else expression(tokens)
            tokens.take(")")
            if tokens.peek() == ",":
                tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        module.instances.append((word.lstrip("\\"), name, pins, line))
    else:
        raise Garbled(f"line {line}: '{word}' starts no statement of a gate netlist")


def expression(tokens):
    if tokens.peek() == "{":
        tokens.take("{")
        parts = expression(tokens)
        while tokens.peek() == ",":
            tokens.take(",")
            parts += expression(tokens)
        tokens.take("}")
        return parts
    if (word := tokens.peek()) and (constant := CONSTANT.fullmatch(word)):
        tokens.take()
        size, base, digits = constant.groups()
        if re.search(r"[xXzZ?]", digits):
            raise Garbled(f"line {tokens.line()}: the constant {word} holds x or z")
        value = int(digits.replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
        return [(str(value >> bit & 1),) for bit in reversed(range(int(size or 32)))]
    name = tokens.name()
    if tokens.peek() != "[":
        return [(name, None)]
    tokens.take("[")
    high = low = tokens.number()
    if tokens.peek() == ":":
        tokens.take(":")
        low = tokens.number()
    tokens.take("]")
    return [(name, index) for index in span_bits((high, low))]


def convert(module, cells, header):
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            bit = parent[bit]
        return bit

    for left, right, line in module.assigns:
        left, right = module.bits(left, line), module.bits(right, line)
        if len(left) != len(right):
            raise Garbled(f"line {line}: an assign of {len(right)} bits to {len(left)}")
        for one, other in zip(left, right):
            parent[find(one)] = find(other)
    if find(("0",)) == find(("1",)):
        raise Garbled("the assigns short 0 to 1")

    for name in module.ports:
        if module.directions.get(name) not in ("input", "output"):
            raise Garbled(f"the port {name} is declared neither input nor output")
    ports = [(name, index) for name in module.ports for index in sorted(span_bits(module.spans[name]), key=lambda index: index or 0)]
    declared = [(name, index) for name, span in module.spans.items() for index in span_bits(span)]
    names = {}
    for bit in declared:
        if names.setdefault(spice_name(bit), bit) != bit:
            raise Garbled(f"{bit[0]} and {names[spice_name(bit)][0]} would share the SPICE name {spice_name(bit)}")

    nodes, ties = {}, []
    for bit in ports:
        if find(bit) in nodes:
            raise Garbled(f"the ports {nodes[find(bit)]} and {spice_name(bit)} are shorted, which a subcircuit cannot show")
        nodes[find(bit)] = spice_name(bit)
        for value in ("0", "1"):
            if find((value,)) == find(bit):
                if module.directions[bit[0]] == "input":
                    raise Garbled(f"the input {spice_name(bit)} is tied to {value}")
                ties.append((TIES[value], spice_name(bit)))
    nodes.setdefault(find(("1",)), POWER["VDD"])
    nodes.setdefault(find(("0",)), POWER["VSS"])
    for bit in declared:
        nodes.setdefault(find(bit), spice_name(bit))

    lines = [header, f".subckt {module.name} {' '.join(map(spice_name, ports))} {POWER['VDD']} {POWER['VSS']}"]
    loaded = set()
    for cell, name, pins, line in module.instances:
        if cell not in cells:
            raise Garbled(f"line {line}: {name} is a {cell}, which the kit's netlist does not define")
        if unknown := sorted(set(pins) - set(cells[cell])):
            raise Garbled(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        if powered := sorted(set(pins) & set(POWER)):
            raise Garbled(f"line {line}: {name} connects {', '.join(powered)}, which the rails supply")
        words = ["x" + flat(name)]
        for pin in cells[cell]:
            if pin in POWER:
                words.append(POWER[pin])
            elif pin not in pins:
                raise Garbled(f"line {line}: {name} leaves out the pin {pin} of {cell}")
            elif not pins[pin]:
                words.append(f"{flat(name)}_{pin.lower()}_open")
            else:
                bits = module.bits(pins[pin], line)
                if len(bits) != 1:
                    raise Garbled(f"line {line}: {name} connects {len(bits)} bits to the pin {pin}")
                words.append(nodes[find(bits[0])])
                loaded.add(words[-1])
        lines.append(" ".join(words + [cell]))
    for cell, node in ties:
        if cell not in cells:
            raise Garbled(f"the kit's netlist has no {cell} to drive {node}")
        lines.append(" ".join([f"xtie_{node}", *(POWER.get(pin, node) for pin in cells[cell]), cell]))

    loaded -= {*POWER.values(), *map(spice_name, ports)}
    if loaded:
        lines.append("* estimated wire loads")
        lines += [f"cw_{node} {node} {POWER['VSS']} {WIRE_LOAD}" for node in sorted(loaded)]
    return "\n".join(lines + [f".ends {module.name}", ""])


def main():
    arguments = argparse.ArgumentParser(description="Write a flat gate-level Verilog netlist as a SPICE subcircuit of kit cells.")
    arguments.add_argument("verilog", type=Path)
    arguments.add_argument("spice", type=Path)
    arguments.add_argument("--cells", type=Path, help="the kit's standard-cell SPICE netlist")
    options = arguments.parse_args()
    cells_path = options.cells or Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)

    for path in (options.verilog, cells_path):
        if not path.is_file():
            sys.exit(f"verilog_to_spice: {path} does not exist")
    cells = kit_cells(cells_path)
    if not cells:
        sys.exit(f"verilog_to_spice: {cells_path} defines no subcircuit")
    script = Path(__file__).resolve()
    header = f"* generated by {script.relative_to(script.parents[1]).as_posix()} from {options.verilog.as_posix()}; do not edit"
    try:
        text = convert(parse(options.verilog.read_text(errors="replace")), cells, header)
    except Garbled as error:
        sys.exit(f"verilog_to_spice: {options.verilog}: {error}")

    options.spice.parent.mkdir(parents=True, exist_ok=True)
    partial = options.spice.with_name(options.spice.name + ".partial")
    partial.write_text(text)
    partial.replace(options.spice)


if __name__ == "__main__":
    main()
