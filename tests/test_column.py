import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import column  # noqa: E402
from conversion import BenchError  # noqa: E402
from figures import FigureError, read_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 31.25e-9


def good():
    return read_figures(os.path.join(CASES, "column_good.txt"))


def test_known_answer():
    out = column.report(good())
    assert out["reference_ns"] == pytest.approx(4000, abs=1e-6)
    assert out["reference_code"] == 128
    assert out["shift_ns_2"] == pytest.approx(-15.625, abs=1e-6)
    assert out["shift_lsb_2"] == pytest.approx(-0.5, abs=1e-9)
    assert out["code_shift_2"] == 0
    assert out["shift_lsb_3"] == pytest.approx(1.0, abs=1e-9)
    assert out["code_shift_3"] == 1
    assert out["decision_shift_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert out["worst_frame"] == 3
    assert (out["after_lit_2"], out["after_lit_3"]) == (0, 1)
    assert out["vbp_t0_mv_2"] == pytest.approx(1.0, abs=1e-6)
    assert out["vbp_dec_mv_2"] == pytest.approx(10.0, abs=1e-6)
    assert out["vbp_t0_mv_3"] == pytest.approx(-10.0, abs=1e-6)
    assert out["vref_dec_mv_2"] == pytest.approx(2.0, abs=1e-6)
    assert out["pulldown_gate_max_mv"] == pytest.approx(0.4, abs=1e-9)


def test_worst_in_both_orders():
    # an early shift larger than a late one, and the other way round
    for early, late in ((0.8, 0.3), (0.3, 0.8)):
        figures = good()
        figures["tdec_2"] = figures["t0_2"] + 4e-6 - early * PERIOD
        figures["tdec_3"] = figures["t0_3"] + 4e-6 + late * PERIOD
        out = column.report(figures)
        assert out["decision_shift_lsb"] == pytest.approx(max(early, late), abs=1e-9)
        assert out["worst_frame"] == (2 if early > late else 3)


def test_garbled_file_fails():
    with pytest.raises(FigureError):
        read_figures(os.path.join(CASES, "column_garbled.txt"))


def test_missing_neighbour_fails():
    with pytest.raises(BenchError):
        column.report(read_figures(os.path.join(CASES, "column_missing_neighbour.txt")))


def fails_with(**changes):
    figures = good()
    figures.update(changes)
    with pytest.raises(BenchError):
        column.report(figures)


def test_dark_neighbour_that_decided_fails():
    fails_with(dark_peak_1=1.1)


def test_neighbour_after_the_judged_pixel_fails():
    fails_with(last_2=good()["tdec_2"] + 1e-9)


def test_lit_reference_fails():
    fails_with(lead_1=6, first_1=1.58e-5, last_1=1.59e-5)


def test_judged_decision_outside_its_frame_fails():
    fails_with(tdec_3=good()["t0_3"] + 9.5e-6)
