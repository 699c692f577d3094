import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from figures import FigureError, read_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SLOPES = (0.1, 0.2, 0.5, 1.0, 2.0, 4.0, 8.0)


def case(name):
    return os.path.join(CASES, name)


# delay table and offset

def ramps(vos, delay_of, slopes=SLOPES, start=2e-6):
    # inp falls from 0.1 V above vref and decides delay_of(slope) after crossing vref + vos
    runs = []
    for slope in slopes:
        rate = slope * 1e6
        zero = start + 1e-6
        runs.append({"slope": rate, "tabove": zero - 0.1 / rate, "tzero": zero,
                     "tdec": zero - vos / rate + delay_of(slope)})
    return runs


def test_delay_table_known_offset_and_delay():
    vos, table = model.delay_table(ramps(3e-3, lambda slope: 40e-9))
    assert vos == pytest.approx(3e-3, rel=1e-6)
    assert [slope for slope, delay in table] == pytest.approx(SLOPES, rel=1e-6)
    assert all(delay == pytest.approx(40e-9, rel=1e-6) for slope, delay in table)


def test_delay_table_negative_offset_keeps_its_sign():
    vos, table = model.delay_table(ramps(-5e-3, lambda slope: 40e-9))
    assert vos == pytest.approx(-5e-3, rel=1e-6)
    assert table[0][1] == pytest.approx(40e-9, rel=1e-6)


def test_delay_table_any_order():
    runs = ramps(2e-3, lambda slope: (60 - 10 * math.log10(slope)) * 1e-9)
    forward = model.delay_table(runs)
    backward = model.delay_table(list(reversed(runs)))
    assert forward[0] == pytest.approx(backward[0])
    assert [point for pair in forward[1] for point in pair] == pytest.approx(
        [point for pair in backward[1] for point in pair])
    assert forward[1][0][0] < forward[1][-1][0]


def test_delay_table_decision_before_crossing_fails():
    runs = ramps(0.0, lambda slope: 40e-9)
    runs[2]["tdec"] = runs[2]["tzero"] - 1e-9
    with pytest.raises(model.ModelError):
        model.delay_table(runs)


def test_delay_table_wrong_slope_fails():
    runs = ramps(0.0, lambda slope: 40e-9)
    runs[3]["tabove"] = runs[3]["tzero"] - 0.2 / runs[3]["slope"]
    with pytest.raises(model.ModelError):
        model.delay_table(runs)


def test_delay_table_without_offset_slope_fails():
    with pytest.raises(model.ModelError):
        model.delay_table(ramps(0.0, lambda slope: 40e-9, slopes=(0.2, 1.0, 2.0, 4.0)))


def test_ramp_figures_missing_decision_fails():
    names = model.RAMP_NAMES
    assert read_figures(case("model_ramp_good.txt"), names)["tdec"] == pytest.approx(20.08942e-6)
    with pytest.raises(FigureError):
        read_figures(case("model_ramp_missing.txt"), names)


def test_ramp_deck_falls_from_vdd_at_its_slope(tmp_path):
    text, names = model.ramp_deck(fake_corner(tmp_path), 0.5)
    assert "pwl(0 {vdd} 2.0u {vdd} {2.0e-6+(vdd-vref_level+0.1)/0.5e6} {vref_level-0.1})" in text
    assert "pwl(0 0 2.0u 0 2.001u {vdd})" in text
    # 1.8 V at 0.5 V/us from t0, and 1.5 us to decide
    assert ".tran 1n 7.100000u 0 {step}" in text
    assert names == model.RAMP_NAMES


def test_crossing_delay_known_answer():
    # 5 mV below vref at 0.1 V/us is crossed 50 ns after vref
    assert model.crossing_delay(-5e-3, 0.1, 40e-9) == pytest.approx(90e-9)
    assert model.crossing_delay(5e-3, 0.1, 40e-9) == pytest.approx(-10e-9)


# pixel

def pixel_run(**changes):
    figures = {"vref": 1.5, "iph_cal": 60e-9, "t0": 2e-6, "vrst": 3.3, "tcross": 5.6e-6, "tdec": 5.65e-6,
               "iarmed": -0.75e-6, "ireset": -0.8e-6, "idecided": -1e-9, "ireference": -0.13e-6,
               "vclamp": 0.5, "qreset": -(0.8e-6 * 1e-6 + 0.56e-12), "trecovered": 11.0035e-6}
    figures.update(changes)
    return figures


def test_pixel_known_answers():
    pixel = model.pixel_figures(pixel_run())
    # 60 nA over 3.6 us from 3.3 V to 1.5 V
    assert pixel["c_pd"] == pytest.approx(120e-15)
    assert pixel["v_rst"] == pytest.approx(3.3)
    # 0.56 pC over 2.8 V of recovery
    assert pixel["c_reset"] == pytest.approx(200e-15)
    assert pixel["reset_ns"] == pytest.approx(3.5)
    assert pixel["armed"] == pytest.approx(0.75e-6)
    assert pixel["decided"] == pytest.approx(1e-9)
    assert pixel["reference"] == pytest.approx(0.13e-6)


@pytest.mark.parametrize("changes", [{"vrst": 1.4}, {"tcross": 1.9e-6}, {"tdec": 5.5e-6},
                                     {"iarmed": 0.75e-6}, {"qreset": 0.0}])
def test_pixel_impossible_runs_fail(changes):
    with pytest.raises(model.ModelError):
        model.pixel_figures(pixel_run(**changes))


# include file

def test_params_round_trip():
    values = model.read_params(case("model_params_good.txt"))
    assert values["C_PD"] == pytest.approx(120e-15)
    assert values["OFFSET"] == pytest.approx(-5e-3)
    assert values["DELAY_POINTS"] == 7
    assert values["DELAY_SLOPE_6"] == pytest.approx(8.0)
    with open(case("model_params_good.txt")) as handle:
        text = handle.read()
    written = [(name, value, None if name == "DELAY_POINTS" else "x") for name, value in values.items()]
    assert model.read_params_text(model.params_text(written, "tt")) == values
    assert text.startswith("// generated by benches/model.py")


def test_slowest_delay_from_params():
    # 40 ns after vref - 5 mV, crossed 50 ns after vref at 0.1 V/us
    assert model.slowest_delay_ns(model.read_params(case("model_params_good.txt"))) == pytest.approx(90.0)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_short.txt", "model_missing.txt"])
def test_params_bad_file_fails(name):
    with pytest.raises(model.ModelError):
        model.read_params(case(name))


# model output and code difference

def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def test_model_output_known_answer():
    out = model.parse_model(read_case("model_output_good.txt"))
    assert out["codes"] == {"1": 241, "2": 184, "3": 128, "4": 71, "5": 15}
    assert out["decisions"]["5"] == pytest.approx(466.54e-9)
    assert out["power_uw"] == pytest.approx(1.85579)


@pytest.mark.parametrize("name", ["model_output_missing.txt", "model_output_garbled.txt"])
def test_model_output_bad_fails(name):
    with pytest.raises(model.ModelError):
        model.parse_model(read_case(name))


def test_model_output_extra_line_fails():
    with pytest.raises(model.ModelError):
        model.parse_model(read_case("model_output_good.txt") + "warning: something\n")


def test_code_difference_both_orders():
    model_codes = {"1": 240, "2": 128, "3": 16}
    transistor_codes = {"1": 241, "2": 125, "3": 16}
    assert model.code_difference(model_codes, transistor_codes) == 3
    assert model.code_difference(transistor_codes, model_codes) == 3
    assert model.code_difference({"1": 10, "2": 20}, {"1": 12, "2": 19}) == 2
    assert model.code_difference({"1": 12, "2": 19}, {"1": 10, "2": 20}) == 2


def test_code_difference_other_pixels_or_bad_codes_fail():
    with pytest.raises(model.ModelError):
        model.code_difference({"1": 10, "2": 20}, {"1": 10})
    with pytest.raises(model.ModelError):
        model.code_difference({"1": 256}, {"1": 255})
    with pytest.raises(model.ModelError):
        model.code_difference({}, {})


# simulation runs

def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return model.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "3.3", "SPICE_USERINIT_DIR": str(tmp_path)})


def test_timestep_failure_is_run_again(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    attempts = []

    def run(corner, path, log):
        with open(path) as handle:
            attempts.append(handle.read().splitlines()[1:])
        with open(log, "w") as handle:
            handle.write("log\n")
        if len(attempts) == 1:
            return ["doAnalyses: TRAN:  Timestep too small; time = 4.19e-06", "run simulation(s) aborted"]
        (tmp_path / "deck.txt").write_text("x = 1\n")
        return []

    monkeypatch.setattr(model, "run_ngspice", run)
    deck = "* deck\n.option method={method}\n.tran 1n 1u 0 {step}"
    assert model.simulate(corner, "deck", (deck, ("x",))) == {"x": 1.0}
    assert attempts == [[".option method=gear", ".tran 1n 1u 0 5n"], [".option method=trap", ".tran 1n 1u 0 5n"]]
    assert model.RETRIES["deck"] == 1


def test_other_failure_is_not_run_again(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    calls = []

    def run(corner, path, log):
        calls.append(path)
        return ["Error: measure  tdec  when(WHEN) : out of interval"]

    monkeypatch.setattr(model, "run_ngspice", run)
    with pytest.raises(model.ModelError):
        model.simulate(corner, "deck", ("* deck {method} {step}", ("x",)))
    assert len(calls) == 1


def test_timestep_failure_at_every_ceiling_fails(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    def run(corner, path, log):
        with open(log, "w") as handle:
            handle.write("log\n")
        return ["Timestep too small"]

    monkeypatch.setattr(model, "run_ngspice", run)
    with pytest.raises(model.ModelError):
        model.simulate(corner, "deck", ("* deck {method} {step}", ("x",)))


def test_log_errors():
    assert model.log_errors("tdec = 1e-6\nNote: done\n") == []
    assert len(model.log_errors("meas tran tdec when v(dec)=0.6 rise=1 failed!\n")) == 1
    assert len(model.log_errors("doAnalyses: TRAN:  Timestep too small; time = 4e-06\n")) == 1


def test_bench_name_taken_fails(tmp_path):
    config = tmp_path / "taken.toml"
    config.write_text('[[bench]]\nname = "model_blocks"\ncommand = "true"\n')
    with pytest.raises(model.ModelError):
        model.through_signoff(str(config), "blocks", str(tmp_path / "out.svh"))


def test_corner_needs_signoff():
    with pytest.raises(model.ModelError):
        model.Corner({"SIGNOFF_CORNER": "tt"})


# the model itself in icarus

def model_run(tmp_path, values, currents):
    (tmp_path / model.PARAMS).write_text(model.params_text(values, "tt"))
    image = tmp_path / "model_transfer.vvp"
    sources = [os.path.join(ROOT, "model", "needle_pixel.sv"), os.path.join(ROOT, "rtl", "counter.sv"),
               os.path.join(ROOT, "benches", "model_transfer.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_transfer", "-o", str(image), *sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *[f"+iph{index}={current:.9e}" for index, current
                                                      in enumerate(currents, 1)]],
                         check=True, capture_output=True, text=True)
    return model.parse_model(run.stdout)


def known_values(offset=10e-3):
    # t_d falls 20 ns a decade from 100 ns at 0.1 V/us, so log interpolation is exact
    values = [("VDDA", 3.0, "V"), ("VREF", 1.5, "V"), ("OFFSET", offset, "V"), ("V_RST", 3.3, "V"),
              ("C_PD", 100e-15, "F"), ("V_CLAMP", 0.5, "V"), ("C_RESET", 200e-15, "F"), ("RESET_NS", 4.0, "ns"),
              ("I_ARMED", 1e-6, "A"), ("I_DECIDED", 2e-9, "A"), ("I_REFERENCE", 0.1e-6, "A"),
              ("DELAY_POINTS", 7, None)]
    for index, slope in enumerate(SLOPES):
        values += [(f"DELAY_SLOPE_{index}", slope, "V/us"), (f"DELAY_{index}", table_delay(slope), "ns")]
    return values


def table_delay(slope):
    return 100 - 20 * math.log10(min(max(slope, 0.1), 8.0) / 0.1)


def expected_decision(current, offset=10e-3):
    slope = current / 100e-15 * 1e-6
    return (100e-15 * (3.3 - 1.5 - offset) / current) * 1e9 + table_delay(slope)


CURRENTS = (30e-9, 45e-9, 100e-9, 300e-9, 1e-6)


def test_model_decisions_and_codes(tmp_path):
    out = model_run(tmp_path, known_values(), CURRENTS)
    for index, current in enumerate(CURRENTS, 1):
        decision = expected_decision(current)
        assert out["decisions"][str(index)] * 1e9 == pytest.approx(decision, abs=0.01)
        # rising edges at (k + 1/2) LSB after t0 before the decision
        assert out["codes"][str(index)] == math.floor(decision / 31.25 + 0.5)


def test_model_offset_sign(tmp_path):
    out = model_run(tmp_path, known_values(offset=-10e-3), CURRENTS)
    # 10 mV at 0.45 V/us is 22.2 ns each side of vref
    assert out["decisions"]["2"] * 1e9 == pytest.approx(expected_decision(45e-9) + 44.444, abs=0.01)


def test_model_power_known_answer(tmp_path):
    out = model_run(tmp_path, known_values(), CURRENTS)
    # second frame of the 100 nA pixel: decided to 11 us, armed from 11 us to its decision, reference
    # throughout, and the recharge from the clamp
    armed = 1e-6 + out["decisions"]["3"]
    charge = 1e-6 * armed + 2e-9 * (10e-6 - armed) + 0.1e-6 * 10e-6 + 200e-15 * (3.3 - 0.5)
    assert out["power_uw"] == pytest.approx(charge * 3.0 / 10e-6 * 1e6, rel=1e-4)
