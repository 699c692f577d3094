import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rule_checks.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# kit layer numbers, kept apart from the script's own table on purpose
LAYER = {
    "activ": (1, 0), "cont": (6, 0), "nsd": (7, 0), "nsd_block": (7, 21), "psd": (14, 0),
    "nwell": (31, 0), "pwell_block": (46, 21), "ind": (27, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def write_gds(path, boxes, extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, left, bottom, right, top_edge in boxes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(left, bottom, right, top_edge))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*LAYER["metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(path, *arguments):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *arguments],
                            capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in values.items()}


def check(tmp_path, boxes):
    return run(write_gds(tmp_path / "case.gds", boxes))


def tie(x, y, size=2.0):
    return [("activ", x, y, x + size, y + size), ("psd", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
            ("cont", x + size / 2 - 0.08, y + size / 2 - 0.08, x + size / 2 + 0.08, y + size / 2 + 0.08)]


def nplus(left, bottom, right, top):
    return [("activ", left, bottom, right, top), ("nsd", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


# lu.b with a 2 um tie at the origin

@pytest.mark.parametrize("far_edge, farthest, violations", [
    (21.0, 19.0, 0),
    (23.0, 21.0, 1),
])
def test_lu_b_straight(tmp_path, far_edge, farthest, violations):
    code, values = check(tmp_path, tie(0, 0) + nplus(10, 0, far_edge, 2))
    assert code == (1 if violations else 0)
    assert values["lu_b_violations"] == violations
    assert values["lu_b_farthest_um"] == pytest.approx(farthest, abs=0.1)


@pytest.mark.parametrize("corner, violations", [(15.0, 0), (18.0, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, corner, violations):
    code, values = check(tmp_path, tie(0, 0) + nplus(corner - 1, corner - 1, corner, corner))
    assert values["lu_b_violations"] == violations
    assert values["lu_b_farthest_um"] == pytest.approx(math.hypot(corner - 2, corner - 2), abs=0.1)


@pytest.mark.parametrize("cover", ["nwell", "psd", "pwell_block"])
def test_lu_b_ignores_what_is_not_nplus_outside_a_well(tmp_path, cover):
    code, values = check(tmp_path, tie(0, 0) + nplus(10, 0, 23, 2) + [(cover, 9, -1, 24, 3)])
    assert code == 0
    assert values["lu_b_violations"] == 0
    assert values["lu_b_farthest_um"] == 0


@pytest.mark.parametrize("decoy", [
    [("activ", 24, 0, 26, 2), ("psd", 23.8, -0.2, 26.2, 2.2)],
    tie(24, 0) + [("nwell", 23, -1, 27, 3)],
])
def test_lu_b_counts_only_contacted_ties_outside_nwell(tmp_path, decoy):
    code, values = check(tmp_path, tie(0, 0) + nplus(10, 0, 23, 2) + decoy)
    assert code == 1
    assert values["lu_b_farthest_um"] == pytest.approx(21.0, abs=0.1)


@pytest.mark.parametrize("inner, violations", [(19.0, 0), (21.0, 1)])
def test_lu_b_guard_ring(tmp_path, inner, violations):
    outer = inner + 2
    sides = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
             (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]
    ring = [(layer, *side) for side in sides for layer in ("activ", "psd")]
    code, values = check(tmp_path, ring + [("cont", inner + 0.92, -0.08, inner + 1.08, 0.08)] + nplus(-1, -1, 1, 1))
    assert values["lu_b_violations"] == violations
    assert values["lu_b_farthest_um"] == pytest.approx(inner, abs=0.1)


@pytest.mark.parametrize("left, right", [(25.0, 21.0), (21.0, 25.0)])
def test_lu_b_reports_the_farthest_of_two(tmp_path, left, right):
    code, values = check(tmp_path, tie(0, 0) + nplus(-left, 0, -10, 2) + nplus(10, 0, 2 + right, 2))
    assert code == 1
    assert values["lu_b_violations"] == 2
    assert values["lu_b_farthest_um"] == pytest.approx(25.0, abs=0.1)


def test_lu_b_without_any_tie(tmp_path):
    code, values = check(tmp_path, nplus(0, 0, 2, 2))
    assert code == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_farthest_um"] == math.inf


# wide-metal spacing between two lines of one run

@pytest.mark.parametrize("layer, first, second, space, run_length, violations", [
    ("metal2", 0.5, 0.2, 0.23, 2, 1),
    ("metal2", 0.5, 0.2, 0.25, 2, 0),
    ("metal2", 0.3, 0.2, 0.23, 2, 0),
    ("metal2", 0.5, 0.2, 0.23, 0.9, 0),
    ("metal3", 0.5, 0.2, 0.23, 2, 1),
    ("metal4", 0.2, 0.5, 0.23, 2, 1),
    ("metal5", 0.5, 0.2, 0.23, 2, 1),
    ("metal1", 0.5, 0.2, 0.23, 2, 0),
    ("metal1", 0.5, 0.2, 0.21, 2, 1),
    ("metal1", 0.29, 0.2, 0.21, 2, 0),
    ("metal1", 12, 12, 0.5, 12, 1),
    ("metal2", 12, 12, 0.5, 12, 1),
    ("metal2", 12, 12, 0.65, 12, 0),
    ("metal2", 12, 12, 0.5, 9, 0),
    ("metal2", 9, 12, 0.5, 12, 1),
    ("metal2", 9, 9, 0.5, 12, 0),
    ("metal2", 12, 12, 0.2, 12, 1),
    ("metal5", 12, 12, 0.5, 12, 1),
    ("topmetal2", 6, 6, 4.5, 60, 1),
    ("topmetal2", 6, 6, 5.5, 60, 0),
    ("topmetal2", 4, 4, 4.5, 60, 0),
    ("topmetal2", 6, 6, 4.5, 40, 0),
])
def test_wide_space(tmp_path, layer, first, second, space, run_length, violations):
    boxes = [(layer, 0, 0, first, run_length), (layer, first + space, 0, first + space + second, run_length)]
    code, values = check(tmp_path, boxes)
    assert code == (1 if violations else 0)
    for metal in METALS:
        assert values[f"{metal}_wide_space_violations"] == (violations if metal == layer else 0)
    if violations:
        assert values[f"{layer}_wide_space_worst_um"] == pytest.approx(space, abs=0.001)


def test_wide_space_ignores_inductor_lines(tmp_path):
    boxes = [("topmetal2", 0, 0, 6, 60), ("topmetal2", 10.5, 0, 16.5, 60), ("ind", -1, -1, 17, 61)]
    code, values = check(tmp_path, boxes)
    assert code == 0
    assert values["topmetal2_wide_space_violations"] == 0


@pytest.mark.parametrize("spaces", [(0.20, 0.23), (0.23, 0.20)])
def test_wide_space_reports_the_worst_of_two(tmp_path, spaces):
    boxes = []
    for offset, space in zip((0, 20), spaces):
        boxes += [("metal2", offset, 0, offset + 0.5, 2), ("metal2", offset + 0.5 + space, 0, offset + 0.7 + space, 2)]
    code, values = check(tmp_path, boxes)
    assert code == 1
    assert values["metal2_wide_space_violations"] == 2
    assert values["metal2_wide_space_worst_um"] == pytest.approx(0.20, abs=0.001)


# inputs that must not be measured

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds") == (2, {})


def test_text_file(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    assert run(path) == (2, {})


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + nplus(10, 0, 21, 2)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(path) == (2, {})


def test_top_cell(tmp_path):
    path = write_gds(tmp_path / "two.gds", nplus(0, 0, 2, 2), extra_top="spare")
    assert run(path) == (2, {})
    assert run(path, "nokit_cell") == (2, {})
    code, values = run(path, "spare")
    assert code == 0
    assert values["lu_b_farthest_um"] == 0
    code, values = run(path, "top")
    assert code == 1
    assert values["lu_b_violations"] == 1
