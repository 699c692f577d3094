"""Largest voltage across any terminal pair of every MOS device, over the whole transient of a bench."""

import math
import os
import re
import sys

NETLIST = "device_voltage.net"
WAVES = "device_voltage.raw"

TERMINALS = "dgsb"
PAIRS = [(first, second) for first in range(4) for second in range(first + 1, 4)]

CARD = re.compile(r"^\s*\d+\s*:\s?(.*)$")
MOS_TYPES = re.compile(r"^(nmos|pmos|psp\w*|bsim\w*)$")
OTHER_OSDI_TYPES = {"r3_cmc", "mosvar"}
FAMILIES = {"sg13g2_hv_": "analog", "sg13g2_lv_": "logic"}
KIT_INNER = re.compile(r"^[mn]sg13_(hv|lv)_[np]mos$")
NOT_FLAT = (".subckt", ".ends", ".include", ".inc", ".lib", ".endl")


class DeviceVoltageError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, family):
        self.name = name
        self.nodes = nodes
        self.family = family


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceVoltageError(f"cannot read {path}: {error}")


def listing_cards(path):
    lines = read_text(path).splitlines()
    cards = []
    title = None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = CARD.match(line)
        if match:
            cards.append((number, match[1].strip()))
        elif title is None and not cards:
            title = line.strip()
        else:
            raise DeviceVoltageError(f"{path}:{number}: unparsed line: {line[:120]!r}")
    if not cards:
        raise DeviceVoltageError(f"{path}: no netlist cards")

    # the listing repeats the title as its first card, which may start like an element
    if title is not None and cards[0][1] == title:
        cards = cards[1:]
    return cards


def display_name(element):
    parts = element.split(".")
    if len(parts) < 2:
        return element
    if KIT_INNER.match(parts[-1]) and len(parts) > 2:
        parts = parts[:-1]
    return ".".join(parts[1:])


def family_of(model):
    base = model.rsplit(":", 1)[-1]
    for prefix, family in FAMILIES.items():
        if base.startswith(prefix):
            return family
    return None


def read_devices(path):
    cards = listing_cards(path)

    # Models are read first, since a card may come before its model. ngspice cuts listing lines
    # near 4 kB, which reaches only model parameters, so a model is known by its name and type.
    models = {}
    for number, text in cards:
        words = text.lower().split()
        if words[0] == ".model":
            if len(words) < 3:
                raise DeviceVoltageError(f"{path}:{number}: model card without a type")
            kind = re.match(r"[a-z_]\w*", words[2])
            if not kind:
                raise DeviceVoltageError(f"{path}:{number}: unparsed model type {words[2]!r}")
            models[words[1]] = kind[0]

    devices = []
    for number, text in cards:
        words = text.lower().split()
        first = words[0]
        if first.startswith("*") or (first.startswith(".") and first not in NOT_FLAT):
            continue
        if first in NOT_FLAT:
            raise DeviceVoltageError(f"{path}:{number}: {first} card, so the netlist is not flat")
        if first.startswith("+"):
            raise DeviceVoltageError(f"{path}:{number}: continuation card in a flat listing")
        if not first[0].isalpha():
            raise DeviceVoltageError(f"{path}:{number}: unparsed card: {text[:120]!r}")
        if first[0] == "x":
            raise DeviceVoltageError(f"{path}:{number}: subcircuit instance {first} was not expanded")
        if first[0] not in "mn":
            continue

        # m and n cards carry nodes, then the model, then name=value parameters
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 3:
            raise DeviceVoltageError(f"{path}:{number}: {first} has no nodes or no model")
        model = positional[-1]
        nodes = positional[1:-1]
        if model not in models:
            raise DeviceVoltageError(f"{path}:{number}: {first} uses model {model}, which the listing does not define")
        kind = models[model]
        if first[0] == "n" and not MOS_TYPES.match(kind):
            if kind in OTHER_OSDI_TYPES:
                continue
            raise DeviceVoltageError(f"{path}:{number}: {first} has model type {kind}, neither MOS nor known")
        if len(nodes) != 4:
            raise DeviceVoltageError(f"{path}:{number}: MOS {first} has {len(nodes)} nodes, not 4")
        family = family_of(model)
        if family is None:
            raise DeviceVoltageError(f"{path}:{number}: MOS {first} has model {model} of no known kit family")
        devices.append(Device(display_name(first), nodes, family))

    if not devices:
        raise DeviceVoltageError(f"{path}: no MOS devices in the netlist")
    return devices


def read_waves(path):
    text = read_text(path)
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise DeviceVoltageError(f"{path}: no Values section, so not an ASCII raw file")

    fields = {}
    names = []
    lines = head.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            names = [entry.split() for entry in lines[index + 1:] if entry.strip()]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise DeviceVoltageError(f"{path}: unparsed header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    if fields.get("flags", "").split()[:1] != ["real"]:
        raise DeviceVoltageError(f"{path}: flags {fields.get('flags')!r}, expected real data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise DeviceVoltageError(f"{path}: no variable or point count in the header")
    if len(names) != count or any(len(entry) < 3 for entry in names):
        raise DeviceVoltageError(f"{path}: {len(names)} variables listed, header gives {count}")
    if [entry[0] for entry in names] != [str(index) for index in range(count)]:
        raise DeviceVoltageError(f"{path}: variables out of order")
    if names[0][1:3] != ["time", "time"]:
        raise DeviceVoltageError(f"{path}: first variable is not time, so not a transient")
    if points < 1:
        raise DeviceVoltageError(f"{path}: empty transient")

    words = body.split()
    if len(words) != points * (count + 1):
        raise DeviceVoltageError(f"{path}: {len(words)} values, expected {points} points of {count}")
    columns = [[] for _ in range(count)]
    try:
        for point in range(points):
            start = point * (count + 1)
            if int(words[start]) != point:
                raise ValueError(f"point {words[start]} where {point} was expected")
            for column, word in zip(columns, words[start + 1:start + 1 + count]):
                value = float(word)
                if not math.isfinite(value):
                    raise ValueError(f"{word} at point {point}")
                column.append(value)
    except ValueError as error:
        raise DeviceVoltageError(f"{path}: unparsed value: {error}")

    times = columns[0]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise DeviceVoltageError(f"{path}: time runs backwards")

    voltages = {}
    for (_, name, kind, *_), column in zip(names[1:], columns[1:]):
        if kind != "voltage":
            continue
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = column
    return times, voltages


def worst(devices, times, voltages):
    ground = [0.0] * len(times)
    found = None
    for device in devices:
        waves = []
        for node in device.nodes:
            if node == "0":
                waves.append(ground)
            elif node in voltages:
                waves.append(voltages[node])
            else:
                raise DeviceVoltageError(f"{device.name}: node {node} has no voltage vector")
        for first, second in PAIRS:
            if device.nodes[first] == device.nodes[second]:
                continue
            differences = [abs(a - b) for a, b in zip(waves[first], waves[second])]
            value = max(differences)
            index = differences.index(value)
            if found is None or value > found[0]:
                found = (value, device.name, TERMINALS[first] + "-" + TERMINALS[second], times[index])
    if found is None:
        found = (0.0, devices[0].name, "d-g", times[0])
    return found


def describe(found):
    value, name, pair, time = found
    return f"{name} {pair} {value:.3f} V at {time * 1e6:.4f} us"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("device_voltage: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        devices = read_devices(os.path.join(folder, NETLIST))
        times, voltages = read_waves(os.path.join(folder, WAVES))
        analog = [device for device in devices if device.family == "analog"]
        logic = [device for device in devices if device.family == "logic"]
        if not analog:
            raise DeviceVoltageError(f"{NETLIST}: no hv MOS devices")
        analog_worst = worst(analog, times, voltages)
        logic_worst = worst(logic, times, voltages) if logic else None
    except DeviceVoltageError as error:
        print(f"device_voltage: {error}", file=sys.stderr)
        return 1

    # lv devices sit on the logic rail with their own rating, so they are shown but not judged
    print(f"max_terminal_v = {analog_worst[0]:.6g}")
    print(f"worst terminal pair: {describe(analog_worst)}")
    print(f"{len(analog)} hv MOS devices checked over {len(times)} time points from 0 to {times[-1] * 1e6:.4f} us")
    if logic_worst:
        print(f"worst lv terminal pair ({len(logic)} devices, not judged): {describe(logic_worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
