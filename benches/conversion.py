"""Codes of the conversion benches against the code computed from the pixel's charge."""

import os
import re
import shutil
import subprocess
import sys

from figures import FigureError, read_figures

LSB = 31.25e-9
BITS = 8
REPLAY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "counter", "counter_replay.vvp")
REPLAYED = ("1", "2", "3", "4", "5")


class BenchError(FigureError):
    pass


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


def replay(t0, decisions, image=REPLAY):
    # the counter bank of the transfer bench in icarus, driven at the decision times (s)
    if sorted(decisions) != list(REPLAYED):
        raise BenchError(f"replay needs decisions of pixels {', '.join(REPLAYED)}")
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not installed")
    if not os.path.isfile(image):
        raise BenchError(f"{image} is missing (make counter builds it)")
    arguments = [f"+t0={round(t0 * 1e12)}"]
    arguments += [f"+dec{suffix}={round(decisions[suffix] * 1e12)}" for suffix in REPLAYED]
    try:
        run = subprocess.run(["vvp", "-n", image, *arguments], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BenchError("counter replay timed out")
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"counter replay failed: {run.stdout}{run.stderr}")
    codes = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"code_(\d) = (\d+)", line.strip())
        if match:
            codes[match[1]] = int(match[2])
        elif not line.startswith(("VCD", "benches/counter_replay.sv")):
            raise BenchError(f"counter replay printed an unparsed line: {line!r}")
    if sorted(codes) != list(REPLAYED):
        raise BenchError(f"counter replay gave codes for {sorted(codes)}")
    return codes


def capacitance(i_cal, t_cross, t0, v_rst, vref):
    swing = v_rst - vref
    if swing <= 0 or t_cross <= t0 or i_cal <= 0:
        raise BenchError("calibration ramp does not fall from the reset level to vref")
    return i_cal * (t_cross - t0) / swing


def expected_code(c_pd, v_rst, vref, i_ph, t_d):
    t_int = c_pd * (v_rst - vref) / i_ph
    return (t_int + t_d) / LSB


def pixel(figures, suffix, c_pd, t_step, vdd_logic, replayed):
    if suffix in replayed:
        code = replayed[suffix]
    else:
        code = decode([need(figures, f"bit{position}_{suffix}") for position in range(BITS)], vdd_logic)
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


def pixels(figures, replayed):
    suffixes = sorted({name[len("iph_"):] for name in figures if name.startswith("iph_")})
    if not suffixes:
        raise BenchError("no pixel photocurrent iph_* given")
    c_pd = capacitance(need(figures, "iph_cal"), need(figures, "tcross_cal"),
                       need(figures, "t0"), need(figures, "vrst_cal"), need(figures, "vref"))
    t_step = need(figures, "td_step")
    vdd_logic = need(figures, "vdd_logic")
    converted = [pixel(figures, suffix, c_pd, t_step, vdd_logic, replayed)
                 for suffix in suffixes if suffix != "cal"]
    if not converted:
        raise BenchError("no converting pixel given")
    return c_pd, sorted(converted, key=lambda entry: entry["iph"])


# the pixels of the startup bench, with the t0 of each one's first frame; the judged pixels are under
# the power-on reset, and short_reset has only its 1 us reset before its first frame
STARTUP_JUDGED = ("mid", "bright")
STARTUP_FIRST_T0 = {"mid": "t0_first", "bright": "t0_first", "short_reset": "t0_short_reset"}
COSIMULATED = "mid"


def replay_all(t0, decisions, image=REPLAY):
    # decisions of any number of counters, five at a time; a short batch repeats its first
    names = list(decisions)
    codes = {}
    for start in range(0, len(names), len(REPLAYED)):
        batch = names[start:start + len(REPLAYED)]
        batch += [batch[0]] * (len(REPLAYED) - len(batch))
        replayed = replay(t0, {slot: decisions[name] for slot, name in zip(REPLAYED, batch)}, image)
        for slot, name in zip(REPLAYED, batch):
            codes[name] = replayed[slot]
    return codes


def startup(figures, image=REPLAY):
    vref = need(figures, "vref")
    vdd_logic = need(figures, "vdd_logic")
    t0_settled = need(figures, "t0_settled")
    t_step = need(figures, "td_step")
    first_t0 = {name: need(figures, t0) for name, t0 in STARTUP_FIRST_T0.items()}
    if max(first_t0.values()) >= t0_settled:
        raise BenchError("settled frame does not follow the first frames")
    c_pd = capacitance(need(figures, "iph_cal"), need(figures, "tcross_cal"),
                       t0_settled, need(figures, "vrst_cal"), vref)

    # a pixel that decides only after its window reads 255, as the counter holds a full count
    window = (1 << BITS) * LSB
    frames = {}
    for name, t0 in first_t0.items():
        for frame, frame_t0 in (("first", t0), ("settled", t0_settled)):
            decision = need(figures, f"tdec_{name}_{frame}")
            if decision <= frame_t0:
                raise BenchError(f"tdec_{name}_{frame} is not after its frame's t0")
            if name != COSIMULATED and decision < frame_t0 + window \
                    and need(figures, f"dec_{name}_{frame}") < 0.7 * vdd_logic:
                raise BenchError(f"dec of the {name} pixel fell again before the end of the {frame} window")
            frames[(name, frame)] = decision - frame_t0

    # every decision is moved into the frame of t0_first, whose clock has the same phase
    t0_first = first_t0[COSIMULATED]
    codes = replay_all(t0_first, {key: t0_first + delay for key, delay in frames.items()}, image)

    # a decision on a clock edge may count once more on the buffered clock than in the replay
    for frame in ("first", "settled"):
        counted = decode([need(figures, f"bit{position}_{frame}") for position in range(BITS)], vdd_logic)
        if abs(codes[(COSIMULATED, frame)] - counted) > 1:
            raise BenchError(f"replayed code {codes[(COSIMULATED, frame)]} disagrees with the co-simulated "
                             f"{counted} in the {frame} frame")
        codes[(COSIMULATED, frame)] = counted

    out = {"c_pd_ff": c_pd * 1e15}
    errors = {}
    for name in STARTUP_FIRST_T0:
        i_ph = need(figures, f"iph_{name}")
        if i_ph <= 0:
            raise BenchError(f"photocurrent of the {name} pixel is not positive")
        expected = expected_code(c_pd, need(figures, f"vrst_{name}"), vref, i_ph, t_step)
        errors[name] = abs(codes[(name, "first")] - expected)
        out[f"first_code_{name}"] = codes[(name, "first")]
        out[f"settled_code_{name}"] = codes[(name, "settled")]
        out[f"expected_code_{name}"] = expected
        out[f"code_error_{name}_lsb"] = errors[name]
    out["code_error_lsb"] = max(errors[name] for name in STARTUP_JUDGED)
    for frame in ("first", "settled"):
        out[f"vbp_{frame}_v"] = need(figures, f"vbp_{frame}")
    return out


def report(figures, bench, image=REPLAY):
    if bench == "startup":
        return startup(figures, image)
    replayed = {}
    if bench == "transfer":
        decisions = {suffix: need(figures, f"tdec_{suffix}") for suffix in REPLAYED}
        replayed = replay(need(figures, "t0"), decisions, image)
    c_pd, converted = pixels(figures, replayed)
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
    except FigureError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
