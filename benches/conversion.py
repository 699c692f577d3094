"""Codes of the conversion benches against the code computed from the pixel's charge."""

import math
import os
import re
import sys

LSB = 31.25e-9
BITS = 8
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: unparsed line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {text!r}")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise BenchError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    if not figures:
        raise BenchError(f"{path}: no figures")
    return figures


def need(figures, name):
    if name not in figures:
        raise BenchError(f"missing figure {name}")
    return figures[name]


def decode(bit_volts, vdd_logic):
    # a bit between 30 % and 70 % of the rail is unknown, never rounded
    code = 0
    for position, volts in enumerate(bit_volts):
        share = volts / vdd_logic
        if 0.3 < share < 0.7:
            raise BenchError(f"code bit {position} unknown at {volts:.3f} V")
        if share >= 0.7:
            code += 1 << position
    return code


def capacitance(i_cal, t_cross, t0, v_rst, vref):
    swing = v_rst - vref
    if swing <= 0 or t_cross <= t0 or i_cal <= 0:
        raise BenchError("calibration ramp does not fall from the reset level to vref")
    return i_cal * (t_cross - t0) / swing


def expected_code(c_pd, v_rst, vref, i_ph, t_d):
    t_int = c_pd * (v_rst - vref) / i_ph
    return (t_int + t_d) / LSB


def pixel(figures, suffix, c_pd, t_step, vdd_logic):
    bits = [need(figures, f"bit{position}_{suffix}") for position in range(BITS)]
    code = decode(bits, vdd_logic)
    i_ph = need(figures, f"iph_{suffix}")
    v_rst = need(figures, f"vrst_{suffix}")
    vref = need(figures, "vref")
    if i_ph <= 0:
        raise BenchError(f"photocurrent of pixel {suffix} is not positive")
    expected = expected_code(c_pd, v_rst, vref, i_ph, t_step)
    result = {"code": code, "iph": i_ph, "expected": expected, "error": code - expected}
    ramp = f"td_ramp_{suffix}"
    if ramp in figures:
        result["error_ramp"] = code - expected_code(c_pd, v_rst, vref, i_ph, figures[ramp])
    return result


def pixels(figures):
    suffixes = sorted({name[len("iph_"):] for name in figures if name.startswith("iph_")})
    if not suffixes:
        raise BenchError("no pixel photocurrent iph_* given")
    c_pd = capacitance(need(figures, "iph_cal"), need(figures, "tcross_cal"),
                       need(figures, "t0"), need(figures, "vrst_cal"), need(figures, "vref"))
    t_step = need(figures, "td_step")
    vdd_logic = need(figures, "vdd_logic")
    converted = [pixel(figures, suffix, c_pd, t_step, vdd_logic)
                 for suffix in suffixes if suffix != "cal"]
    if not converted:
        raise BenchError("no converting pixel given")
    return c_pd, sorted(converted, key=lambda entry: entry["iph"])


def report(figures, bench):
    c_pd, converted = pixels(figures)
    out = {"c_pd_ff": c_pd * 1e15}
    out["code_error_lsb"] = max(abs(entry["error"]) for entry in converted)
    if all("error_ramp" in entry for entry in converted):
        out["code_error_ramp_lsb"] = max(abs(entry["error_ramp"]) for entry in converted)
    for index, entry in enumerate(converted):
        out[f"code_{index}"] = entry["code"]
        out[f"expected_code_{index}"] = entry["expected"]
    if bench == "transfer":
        if len(converted) < 2:
            raise BenchError("transfer needs at least two pixels")
        # codes fall as light rises
        out["min_code_step"] = min(dimmer["code"] - brighter["code"]
                                   for dimmer, brighter in zip(converted, converted[1:]))
    return out


def main(argv):
    if len(argv) != 2 or argv[1] not in ("midscale", "transfer", "startup"):
        print("usage: conversion.py midscale|transfer|startup", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out = report(read_figures(os.path.join(folder, "conversion.txt")), argv[1])
    except BenchError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
