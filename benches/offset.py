"""Input offset of the comparator from two falling ramps, with the delay term extrapolated away."""

import math
import os
import re
import sys

NAMES = ("slope_1", "level_1", "slope_2", "level_2")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class OffsetError(Exception):
    pass


def read_raw(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise OffsetError(f"{path}:{number}: unparsed line: {line!r}")
        name, text = match.groups()
        if name not in NAMES:
            raise OffsetError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise OffsetError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise OffsetError(f"{path}:{number}: {name} is not a number: {text!r}")
        if not math.isfinite(value):
            raise OffsetError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    if missing := [name for name in NAMES if name not in values]:
        raise OffsetError(f"{path}: missing {', '.join(missing)}")
    return values


def offset(slope_1, level_1, slope_2, level_2):
    # each level is vos - slope * t_d, so the line through both meets zero slope at vos
    if slope_1 <= 0 or slope_2 <= 0:
        raise OffsetError("slopes must be positive falling rates in V/s")
    if abs(slope_2 - slope_1) < 0.1 * max(slope_1, slope_2):
        raise OffsetError("slopes too close to extrapolate")
    return (slope_2 * level_1 - slope_1 * level_2) / (slope_2 - slope_1)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = read_raw(os.path.join(folder, "offset_raw.txt"))
        vos = offset(*(values[name] for name in NAMES))
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {vos * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
