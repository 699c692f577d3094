"""The "name = number" files that the bench decks write into their run folders."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(path, names=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}")
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"{path}:{number}: unparsed line: {line!r}")
        name, text = match.groups()
        if names is not None and name not in names:
            raise FigureError(f"{path}:{number}: unknown name {name}")
        if name in figures:
            raise FigureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not a number: {text!r}")
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite")
        figures[name] = value
    if not figures:
        raise FigureError(f"{path}: no figures")
    if names is not None and (missing := [name for name in names if name not in figures]):
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return figures
