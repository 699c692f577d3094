import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_timing_slow():
    setup, hold = flow.timing(case("flow_timing_slow.txt"))
    assert setup == pytest.approx(7.2647, abs=1e-3)
    assert hold == pytest.approx(0.3015, abs=1e-3)


def test_timing_picoseconds():
    setup, hold = flow.timing(case("flow_timing_picoseconds.txt"))
    assert setup == pytest.approx(7.2647, abs=1e-3)
    assert hold == pytest.approx(0.3015, abs=1e-3)


@pytest.mark.parametrize("name", ["flow_timing_no_hold.txt", "flow_timing_untimed.txt", "flow_timing_garbled.txt"])
def test_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timing(case(name))


def test_timing_empty():
    with pytest.raises(flow.FlowError):
        flow.timing("")


# setup is worst at the slow corner and hold at the fast one
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners(order):
    corners = {corner: flow.timing(case(f"flow_timing_{corner}.txt")) for corner in order}
    setup, hold = flow.worst(corners)
    assert setup == pytest.approx(7.2647, abs=1e-3)
    assert hold == pytest.approx(0.1255, abs=1e-3)


def test_worst_of_nothing():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_derate_even():
    assert flow.derate_pct(case("flow_derate_even.txt")) == pytest.approx(5.0)


def test_derate_uneven():
    assert flow.derate_pct(case("flow_derate_uneven.txt")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["flow_derate_late_only.txt", "flow_derate_garbled.txt"])
def test_derate_fails(name):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(case(name))


def test_route_clean():
    assert flow.route_violations(case("flow_route_clean.txt"), "") == 0
    assert flow.antenna_violations(case("flow_route_clean.txt")) == 0


def test_route_dirty():
    assert flow.route_violations(case("flow_route_dirty.txt"), case("flow_drc_two.txt")) == 2
    assert flow.antenna_violations(case("flow_route_dirty.txt")) == 3


def test_route_report_disagrees():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_dirty.txt"), "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.txt"), case("flow_drc_two.txt"))


def test_route_unfinished():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_unfinished.txt"), "")


def test_antenna_check_missing():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_route_no_antenna.txt"))
