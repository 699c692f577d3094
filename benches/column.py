"""Decision shift of the judged pixel of a column deck, from the figures that the deck writes.

Frame 0 is the lead-in and frame 1 the dark reference. Every later frame is a case: its
neighbours dark, spread over 2 us before the judged crossing, or crossing together a lead of
some LSB before it, after a dark or a lit frame. A case's shift is its judged delay from t0
less the reference's; the worst is the largest in magnitude, early or late.
"""

import math
import os
import sys

from conversion import BenchError, need
from figures import FigureError, read_figures

DARK = -1
SPREAD = -2
# a neighbour's decision must fall inside its frame, which ends 1 us before the next t0
WINDOW = 9e-6


def case_name(lead, after_lit):
    if lead == DARK:
        light = "neighbours dark"
    elif lead == SPREAD:
        light = "neighbours spread over 2 us"
    elif lead == 0:
        light = "whole column in one light"
    else:
        light = f"neighbours together {lead:g} LSB before"
    return f"{light}, after a {'lit' if after_lit else 'dark'} frame"


def frame(figures, index, half_logic):
    t0 = need(figures, f"t0_{index}")
    lead = need(figures, f"lead_{index}")
    decision = need(figures, f"tdec_{index}")
    if not t0 < decision < t0 + WINDOW:
        raise BenchError(f"frame {index}: the judged decision at {decision:.4g} s is outside its frame")
    if lead == DARK:
        peak = need(figures, f"dark_peak_{index}")
        if peak >= half_logic:
            raise BenchError(f"frame {index}: a dark neighbour decided before the judged pixel")
    else:
        first = need(figures, f"first_{index}")
        last = need(figures, f"last_{index}")
        if not t0 < first <= last < t0 + WINDOW:
            raise BenchError(f"frame {index}: a lit neighbour did not decide inside its frame")
        if lead != 0 and last >= decision:
            raise BenchError(f"frame {index}: a neighbour decided after the judged pixel")
    return {
        "lead": lead,
        "delay": decision - t0,
        "vbp_t0": need(figures, f"vbp_t0_{index}"),
        "vbp_dec": need(figures, f"vbp_dec_{index}"),
        "vref_t0": need(figures, f"vref_t0_{index}"),
        "vref_dec": need(figures, f"vref_dec_{index}"),
        "boost": need(figures, f"boost_{index}"),
    }


def report(figures):
    period = need(figures, "period")
    half_logic = need(figures, "vdd_logic") / 2
    count = need(figures, "frames")
    if count != int(count) or count < 3:
        raise BenchError(f"frames = {count:g}: need the lead-in, the reference and a case")
    frames = [frame(figures, index, half_logic) for index in range(int(count))]
    reference = frames[1]
    if reference["lead"] != DARK:
        raise BenchError("the reference frame is not dark")

    out = {"reference_ns": reference["delay"] * 1e9,
           "reference_code": math.floor(reference["delay"] / period + 0.5)}
    worst = None
    for index in range(2, len(frames)):
        case = frames[index]
        shift = case["delay"] - reference["delay"]
        lsb = shift / period
        out[f"shift_ns_{index}"] = shift * 1e9
        out[f"shift_lsb_{index}"] = lsb
        out[f"code_shift_{index}"] = math.floor(case["delay"] / period + 0.5) - out["reference_code"]
        out[f"after_lit_{index}"] = 0 if frames[index - 1]["lead"] == DARK else 1
        out[f"lead_{index}"] = case["lead"]
        for name in ("vbp_t0", "vbp_dec", "vref_t0", "vref_dec"):
            out[f"{name}_mv_{index}"] = (case[name] - reference[name]) * 1e3
        if worst is None or abs(lsb) > abs(out[f"shift_lsb_{worst}"]):
            worst = index
    out["decision_shift_lsb"] = abs(out[f"shift_lsb_{worst}"])
    out["worst_frame"] = worst
    out["pulldown_gate_max_mv"] = max(entry["boost"] for entry in frames[1:]) * 1e3
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = read_figures(os.path.join(folder, "column.txt"))
        out = report(figures)
    except (FigureError, BenchError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for index in range(2, int(figures["frames"])):
        lead = out[f"lead_{index}"]
        print(f"frame {index}, {case_name(lead, out[f'after_lit_{index}'])}: "
              f"{out[f'shift_ns_{index}']:+.2f} ns ({out[f'shift_lsb_{index}']:+.3f} LSB), "
              f"code {out[f'code_shift_{index}']:+d}; against the reference, vbp "
              f"{out[f'vbp_t0_mv_{index}']:+.2f} mV at t0 and {out[f'vbp_dec_mv_{index}']:+.2f} mV at the decision, "
              f"vref {out[f'vref_t0_mv_{index}']:+.2f} and {out[f'vref_dec_mv_{index}']:+.2f} mV", file=sys.stderr)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
