import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conversion  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def bits(code, vdd_logic=1.2):
    return {f"bit{position}": vdd_logic if code >> position & 1 else 0.0 for position in range(8)}


def figures_for(pixels, td_step=60e-9):
    # 100 fF from 3.3 V to 1.5 V: 45 nA crosses 4 us after t0
    figures = {"vref": 1.5, "t0": 2e-6, "vdd_logic": 1.2, "td_step": td_step,
               "iph_cal": 45e-9, "tcross_cal": 6e-6, "vrst_cal": 3.3}
    for suffix, (i_ph, code) in pixels.items():
        figures[f"iph_{suffix}"] = i_ph
        figures[f"vrst_{suffix}"] = 3.3
        for name, volts in bits(code).items():
            figures[f"{name}_{suffix}"] = volts
    return figures


def test_capacitance_known_answer():
    assert conversion.capacitance(45e-9, 6e-6, 2e-6, 3.3, 1.5) == pytest.approx(100e-15)


def test_expected_code_known_answer():
    # 4 us of integration plus 62.5 ns of delay is 130 codes
    assert conversion.expected_code(100e-15, 3.3, 1.5, 45e-9, 62.5e-9) == pytest.approx(130.0)


def test_delay_sign_and_factor():
    slow = conversion.expected_code(100e-15, 3.3, 1.5, 45e-9, 125e-9)
    fast = conversion.expected_code(100e-15, 3.3, 1.5, 45e-9, 62.5e-9)
    assert slow - fast == pytest.approx(2.0)


def test_decode():
    assert conversion.decode([1.2, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 129
    assert conversion.decode([0.05] * 8, 1.2) == 0
    assert conversion.decode([1.15] * 8, 1.2) == 255


def test_decode_unknown_bit_fails():
    with pytest.raises(conversion.BenchError):
        conversion.decode([1.2, 0.6, 0, 0, 0, 0, 0, 0], 1.2)


def test_worst_error_in_both_orders():
    # expected 130 for each pixel; one reads 129, the other 133
    first = figures_for({"0": (45e-9, 129), "1": (45.000001e-9, 133)}, td_step=62.5e-9)
    second = figures_for({"0": (45e-9, 133), "1": (45.000001e-9, 129)}, td_step=62.5e-9)
    for figures in (first, second):
        out = conversion.report(figures, "midscale")
        assert out["code_error_lsb"] == pytest.approx(3.0, abs=1e-3)


def transfer_figures(pixels):
    # pixels: suffix -> (photocurrent, decision time in LSB after t0)
    figures = {"vref": 1.5, "t0": 2e-6, "vdd_logic": 1.2, "td_step": 60e-9,
               "iph_cal": 45e-9, "tcross_cal": 6e-6, "vrst_cal": 3.3}
    for suffix, (i_ph, lsbs) in pixels.items():
        figures[f"iph_{suffix}"] = i_ph
        figures[f"vrst_{suffix}"] = 3.3
        figures[f"tdec_{suffix}"] = 2e-6 + lsbs * conversion.LSB
    return figures


def test_replay_counts_rising_edges():
    # rising edges at t0 + (k + 1/2) LSB: 10.7 LSB catches 11 of them, where falling edges would give 10
    decisions = {"1": 10.7, "2": 9.6, "3": 96.0, "4": 32.0, "5": 1000.0}
    codes = conversion.replay(2e-6, {key: 2e-6 + value * conversion.LSB for key, value in decisions.items()})
    assert codes == {"1": 11, "2": 10, "3": 96, "4": 32, "5": 255}


def test_monotonic_step_sorted_by_light():
    # listed out of order: the brightest pixel has the lowest code
    figures = transfer_figures({"1": (50e-9, 32.0), "2": (30e-9, 200.2), "3": (70e-9, 9.6),
                                "4": (40e-9, 96.0), "5": (60e-9, 10.7)})
    out = conversion.report(figures, "transfer")
    assert out["min_code_step"] == 1
    assert out["code_0"] == 200 and out["code_4"] == 10


def test_non_monotonic_gives_negative_step():
    figures = transfer_figures({"1": (30e-9, 90.0), "2": (40e-9, 96.0), "3": (50e-9, 32.0),
                                "4": (60e-9, 10.7), "5": (70e-9, 9.6)})
    assert conversion.report(figures, "transfer")["min_code_step"] == -6


def test_replay_missing_decision_fails():
    figures = transfer_figures({"1": (30e-9, 90.0), "2": (40e-9, 96.0), "3": (50e-9, 32.0),
                                "4": (60e-9, 10.7), "5": (70e-9, 9.6)})
    del figures["tdec_3"]
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "transfer")


def test_replay_missing_image_fails(tmp_path):
    decisions = {key: 3e-6 for key in conversion.REPLAYED}
    with pytest.raises(conversion.BenchError):
        conversion.replay(2e-6, decisions, image=str(tmp_path / "absent.vvp"))


def test_missing_figure_fails():
    figures = figures_for({"0": (45e-9, 130)})
    del figures["td_step"]
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "midscale")


def test_cases_from_files(tmp_path):
    for name, expected_rc in (("conversion_good.txt", 0), ("conversion_garbled.txt", 1),
                              ("conversion_missing_bit.txt", 1)):
        folder = tmp_path / name
        folder.mkdir()
        with open(os.path.join(CASES, name)) as source:
            (folder / "conversion.txt").write_text(source.read())
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conversion.py"), "midscale"],
                             env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
        assert run.returncode == expected_rc, (name, run.stdout, run.stderr)
        if expected_rc == 0:
            printed = dict(line.split(" = ") for line in run.stdout.splitlines())
            assert abs(float(printed["code_error_lsb"])) < 1e-6
            assert printed["code_0"] == "130"


def test_no_file_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conversion.py"), "midscale"],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0


def startup_figures(mid=(132, 130), bright=(31, 34), short_reset=(58, 34)):
    # calibration crosses 4 us after the settled t0, so C is 100 fF; 45 nA expects 130 and 180 nA 34
    figures = {"vref": 1.5, "vdd_logic": 1.2, "t0_short_reset": 2e-6, "t0_first": 12e-6, "t0_settled": 42e-6,
               "td_step": 62.5e-9, "iph_cal": 45e-9, "vrst_cal": 3.3, "tcross_cal": 46e-6,
               "vbp_first": 3.2, "vbp_settled": 2.56}
    first_t0 = {"mid": "t0_first", "bright": "t0_first", "short_reset": "t0_short_reset"}
    for name, i_ph, codes in (("mid", 45e-9, mid), ("bright", 180e-9, bright), ("short_reset", 180e-9, short_reset)):
        figures[f"iph_{name}"] = i_ph
        figures[f"vrst_{name}"] = 3.3
        for frame, t0, code in zip(("first", "settled"), (first_t0[name], "t0_settled"), codes):
            # 255 stands for a pixel that decides only in the next frame, with dec low at the window's end
            lsbs = 570.0 if code == 255 else code + 0.2
            figures[f"tdec_{name}_{frame}"] = figures[t0] + lsbs * conversion.LSB
            if name != "mid":
                figures[f"dec_{name}_{frame}"] = 0.0 if code == 255 else 1.2
    for frame, code in zip(("first", "settled"), mid):
        for name, volts in bits(code).items():
            figures[f"{name}_{frame}"] = volts
    return figures


def test_startup_known_answer():
    out = conversion.report(startup_figures(), "startup")
    assert out["c_pd_ff"] == pytest.approx(100.0)
    assert out["expected_code_mid"] == pytest.approx(130.0)
    assert out["expected_code_bright"] == pytest.approx(34.0)
    assert out["expected_code_short_reset"] == pytest.approx(34.0)
    assert (out["first_code_mid"], out["settled_code_mid"]) == (132, 130)
    assert (out["first_code_bright"], out["settled_code_bright"]) == (31, 34)
    assert (out["first_code_short_reset"], out["settled_code_short_reset"]) == (58, 34)
    assert out["code_error_mid_lsb"] == pytest.approx(2.0)
    assert out["code_error_bright_lsb"] == pytest.approx(3.0)
    assert out["code_error_short_reset_lsb"] == pytest.approx(24.0)
    # the pixel with the short first reset is printed, not judged
    assert out["code_error_lsb"] == pytest.approx(3.0)


def test_startup_worse_pixel_in_both_orders():
    for mid, bright, worse in (((127, 130), (33, 34), "mid"), ((131, 130), (37, 34), "bright")):
        out = conversion.report(startup_figures(mid, bright), "startup")
        assert out["code_error_lsb"] == pytest.approx(3.0)
        assert out[f"code_error_{worse}_lsb"] == pytest.approx(3.0)


def test_startup_no_decision_in_first_window():
    out = conversion.report(startup_figures(mid=(255, 130), bright=(255, 35)), "startup")
    assert out["first_code_mid"] == 255 and out["first_code_bright"] == 255
    assert out["settled_code_bright"] == 35
    assert out["code_error_lsb"] == pytest.approx(221.0)


def test_startup_calibration_from_settled_frame():
    # a crossing 250 ns later in the settled frame is 106.25 fF, so 138 and 36 codes are expected
    figures = startup_figures()
    figures["tcross_cal"] = 46.25e-6
    out = conversion.report(figures, "startup")
    assert out["expected_code_mid"] == pytest.approx(138.0)
    assert out["expected_code_bright"] == pytest.approx(36.0)
    # a crossing in the first frame lies before the settled t0
    figures["tcross_cal"] = 16e-6
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "startup")


def test_startup_short_reset_frame_from_its_own_t0():
    # read against the power-on reset's t0, the decision would lie before its frame
    figures = startup_figures()
    figures["t0_short_reset"] = figures["t0_first"]
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "startup")


@pytest.mark.parametrize("name", ["t0_settled", "t0_short_reset", "tcross_cal", "vrst_bright", "tdec_bright_first",
                                  "tdec_short_reset_first", "iph_short_reset", "bit3_settled",
                                  "dec_bright_first", "td_step"])
def test_startup_missing_figure_fails(name):
    figures = startup_figures()
    del figures[name]
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "startup")


def test_startup_replay_disagreeing_with_cosimulation_fails():
    figures = startup_figures()
    figures["tdec_mid_first"] = figures["t0_first"] + 140.2 * conversion.LSB
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "startup")


@pytest.mark.parametrize("name", ["dec_bright_first", "dec_short_reset_settled"])
def test_startup_replayed_dec_falling_fails(name):
    figures = startup_figures()
    figures[name] = 0.05
    with pytest.raises(conversion.BenchError):
        conversion.report(figures, "startup")


def test_startup_cases_from_files(tmp_path):
    for name, expected_rc in (("startup_good.txt", 0), ("startup_missing_decision.txt", 1)):
        folder = tmp_path / name
        folder.mkdir()
        with open(os.path.join(CASES, name)) as source:
            (folder / "conversion.txt").write_text(source.read())
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conversion.py"), "startup"],
                             env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
        assert run.returncode == expected_rc, (name, run.stdout, run.stderr)
        if expected_rc == 0:
            printed = dict(line.split(" = ") for line in run.stdout.splitlines())
            assert printed["first_code_bright"] == "31"
            assert printed["settled_code_mid"] == "130"
            assert printed["first_code_short_reset"] == "58"
            assert float(printed["code_error_lsb"]) == pytest.approx(3.0)
