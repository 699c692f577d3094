import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_logic_known_answer():
    figures = logic.parse(case("logic_good.txt"), logic.LOGIC_NAMES)
    assert figures == {"bright_floor_code": 2, "codes_reached": 254, "failures": 2, "checks": 291}


def test_reset_known_answer():
    assert logic.parse(case("logic_reset_good.txt"), logic.RESET_NAMES) == {"unknown_outputs": 1}


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="missing checks"):
        logic.parse(case("logic_missing_checks.txt"), logic.LOGIC_NAMES)


@pytest.mark.parametrize("name, names", [("logic_garbled.txt", logic.LOGIC_NAMES),
                                         ("logic_reset_garbled.txt", logic.RESET_NAMES)])
def test_garbled_line_fails(name, names):
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.parse(case(name), names)


def test_failure_lines_must_match_the_count():
    with pytest.raises(logic.LogicError, match="failures = 0 but 1 lines"):
        logic.parse(case("logic_uncounted_failure.txt"), logic.LOGIC_NAMES)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse("", logic.RESET_NAMES)


def test_figure_given_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse("unknown_outputs = 0\nunknown_outputs = 0\n", logic.RESET_NAMES)


def test_unknown_outputs_of_both_netlists_add_up_in_either_order():
    bench = {"failures": 0, "checks": 291, "codes_reached": 256, "bright_floor_code": 2}
    first = logic.combine(bench, {"unknown_outputs": 1}, {"unknown_outputs": 3})
    second = logic.combine(bench, {"unknown_outputs": 3}, {"unknown_outputs": 1})
    assert first["unknown_outputs"] == second["unknown_outputs"] == 4
    assert (first["unknown_outputs_rtl"], first["unknown_outputs_gates"]) == (1, 3)
    assert (second["unknown_outputs_rtl"], second["unknown_outputs_gates"]) == (3, 1)
