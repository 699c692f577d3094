"""Counts lost or added when dec rises close to a clock edge, from the coincidence deck's figures."""

import os
import re
import sys

from conversion import BenchError, decode
from figures import FigureError, read_figures

BITS = 8


def need(figures, name):
    if name not in figures:
        raise BenchError(f"missing figure {name}")
    return figures[name]


def counter(figures, suffix, period, vdd_logic):
    release = need(figures, f"trelease_{suffix}")
    decision = need(figures, f"tdec_{suffix}")
    edges = []
    while f"tedge{len(edges) + 1}_{suffix}" in figures:
        edges.append(figures[f"tedge{len(edges) + 1}_{suffix}"])
    if not edges:
        raise BenchError(f"no clock edges of counter {suffix}")
    if edges != sorted(edges):
        raise BenchError(f"clock edges of counter {suffix} are out of order")
    code = decode([need(figures, f"bit{position}_{suffix}") for position in range(BITS)], vdd_logic)

    # the edge that dec meets, and the edges counted before it
    coincident = min(edges, key=lambda edge: abs(edge - decision))
    if abs(coincident - decision) > period / 4:
        raise BenchError(f"dec of counter {suffix} is {abs(coincident - decision) * 1e12:.0f} ps from the nearest clock edge")
    before = sum(1 for edge in edges if release < edge < coincident)
    if coincident <= release or coincident == edges[-1]:
        raise BenchError(f"the edge that dec meets in counter {suffix} is not inside the run")
    return {"code": code, "before": before, "offset_ps": (decision - coincident) * 1e12}


def report(figures):
    period = need(figures, "period")
    vdd_logic = need(figures, "vdd_logic")
    suffixes = sorted({match[1] for name in figures if (match := re.fullmatch(r"tdec_(\w+)", name))})
    if not suffixes:
        raise BenchError("no decisions tdec_* given")
    counters = {suffix: counter(figures, suffix, period, vdd_logic) for suffix in suffixes}

    # the code may be the count before the edge or one more; anything else is lost or extra
    out = {"lost_counts": max(0, max(entry["before"] - entry["code"] for entry in counters.values())),
           "extra_counts": max(0, max(entry["code"] - entry["before"] - 1 for entry in counters.values()))}
    for suffix, entry in counters.items():
        out[f"code_{suffix}"] = entry["code"]
        out[f"edges_before_{suffix}"] = entry["before"]
        out[f"offset_ps_{suffix}"] = entry["offset_ps"]
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out = report(read_figures(os.path.join(folder, "coincidence.txt")))
    except FigureError as error:
        print(f"coincidence: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
