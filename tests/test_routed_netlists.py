import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("routed_netlists", ROOT / "scripts" / "routed_netlists.py")
routed = importlib.util.module_from_spec(specification)
specification.loader.exec_module(routed)


def case(name):
    return (CASES / name).read_text()


def spice(cdl="routed_counter.cdl", spef="routed_counter.spef"):
    return routed.spice(case(cdl), case(spef), case("routed_cells.cdl"), cdl)


def test_spice_ports_in_bench_order():
    lines = spice().splitlines()
    assert ".subckt counter clk rst_n dec code0 code1 code2 code3 code4 code5 code6 code7 VDD VSS" in lines
    assert lines[-1] == ".ends counter"


def test_spice_cells():
    lines = spice().splitlines()
    assert "xcode_0__DFF_PN0 code0 _10_ gated_clock _00_ net1 VDD VSS sg13g2_dfrbp_1" in lines
    assert "x15 gated_clock clk enable VDD VSS sg13g2_and2_1" in lines
    assert sum(line.startswith("x") for line in lines) == 14


# net1 is *27 in the name map, with 0.00699486 pF
def test_spice_wire_load():
    assert "cw_net1 net1 VSS 6.995e-15" in spice().splitlines()


@pytest.mark.parametrize("cdl, spef", [("routed_unconnected.cdl", "routed_counter.spef"),
                                       ("routed_missing_port.cdl", "routed_counter.spef"),
                                       ("routed_buffered.cdl", "routed_counter.spef"),
                                       ("routed_counter.cdl", "routed_missing_net.spef"),
                                       ("routed_counter.cdl", "routed_no_unit.spef")])
def test_spice_fails(cdl, spef):
    with pytest.raises(routed.Garbled):
        spice(cdl, spef)


def test_spice_without_cells():
    with pytest.raises(routed.Garbled):
        routed.spice(case("routed_counter.cdl"), case("routed_counter.spef"), "", "routed_counter.cdl")


def test_verilog_port_order():
    text = routed.verilog(case("routed_counter.v"))
    assert text.startswith("`timescale 1ns/1ps\nmodule counter (clk, rst_n, dec, code);\n")
    assert text.count("sg13g2_dfrbp_1") == 8


def test_verilog_renamed_port():
    with pytest.raises(routed.Garbled):
        routed.verilog(case("routed_renamed_port.v"))
