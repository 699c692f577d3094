import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import coincidence  # noqa: E402
from figures import FigureError, read_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 31.25e-9
EDGE = 171.925e-9


def figures_for(counters):
    # counters as (decision offset from the sixth edge, code); three edges follow the release
    figures = {"vdd_logic": 1.2, "period": PERIOD}
    for suffix, (offset, code) in counters.items():
        figures[f"trelease_{suffix}"] = 70.3125e-9
        figures[f"tdec_{suffix}"] = EDGE + offset
        for number in range(1, 10):
            figures[f"tedge{number}_{suffix}"] = EDGE + (number - 6) * PERIOD
        for position in range(8):
            figures[f"bit{position}_{suffix}"] = 1.19 if code >> position & 1 else 0.002
    return figures


def test_known_answer():
    out = coincidence.report(read_figures(os.path.join(CASES, "coincidence_good.txt")))
    assert out["lost_counts"] == 1
    assert out["extra_counts"] == 1
    assert [out[f"edges_before_{suffix}"] for suffix in "1234"] == [3, 3, 3, 3]
    assert [out[f"code_{suffix}"] for suffix in "1234"] == [3, 4, 2, 5]
    assert out["offset_ps_1"] == pytest.approx(-100, abs=0.01)
    assert out["offset_ps_2"] == pytest.approx(100, abs=0.01)


def test_count_before_or_one_more_is_no_loss():
    out = coincidence.report(figures_for({"1": (-50e-12, 3), "2": (50e-12, 4)}))
    assert (out["lost_counts"], out["extra_counts"]) == (0, 0)


def test_worst_in_both_orders():
    first = coincidence.report(figures_for({"1": (-50e-12, 1), "2": (50e-12, 2)}))
    second = coincidence.report(figures_for({"1": (-50e-12, 2), "2": (50e-12, 1)}))
    assert first["lost_counts"] == second["lost_counts"] == 2
    first = coincidence.report(figures_for({"1": (-50e-12, 6), "2": (50e-12, 5)}))
    second = coincidence.report(figures_for({"1": (-50e-12, 5), "2": (50e-12, 6)}))
    assert first["extra_counts"] == second["extra_counts"] == 2


def test_edges_before_follow_the_release():
    figures = figures_for({"1": (0.0, 2)})
    figures["trelease_1"] = 101e-9
    out = coincidence.report(figures)
    assert out["edges_before_1"] == 2
    assert out["lost_counts"] == 0


def test_missing_bit_fails():
    with pytest.raises(FigureError, match="bit5_3"):
        coincidence.report(read_figures(os.path.join(CASES, "coincidence_missing_bit.txt")))


def test_garbled_line_fails():
    with pytest.raises(FigureError, match="unparsed"):
        coincidence.report(read_figures(os.path.join(CASES, "coincidence_garbled.txt")))


def test_unknown_bit_fails():
    figures = figures_for({"1": (0.0, 3)})
    figures["bit2_1"] = 0.6
    with pytest.raises(FigureError, match="unknown"):
        coincidence.report(figures)


def test_decision_away_from_an_edge_fails():
    with pytest.raises(FigureError, match="nearest clock edge"):
        coincidence.report(figures_for({"1": (12e-9, 3)}))
