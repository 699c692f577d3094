import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CONFIG = os.path.join(CASES, "datasheet_config.toml")


def build(values):
    folder = os.path.dirname(values)
    return datasheet_table.table([(CONFIG, folder)], lambda config, spec: "extracted core")


def test_rows_and_worst(tmp_path):
    (tmp_path / "values.csv").write_text(open(os.path.join(CASES, "datasheet_values.csv")).read())
    text = build(str(tmp_path / "values.csv"))
    assert "delay (not met)" in text
    assert "step (met)" in text
    assert "160.2" in text and "57 (ff_hot vdd_logic=1.08)" in text


def test_worst_in_both_orders():
    high = {"max": 150}
    low = {"min": 1}
    assert datasheet_table.worst(high, [("tt", 55.6), ("ss_cold", 160.2)]) == 160.2
    assert datasheet_table.worst(high, [("ss_cold", 160.2), ("tt", 55.6)]) == 160.2
    assert datasheet_table.worst(low, [("tt", 56.0), ("ss_cold", 55.0)]) == 55.0
    assert datasheet_table.worst(low, [("ss_cold", 55.0), ("tt", 56.0)]) == 55.0


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([(CONFIG, str(tmp_path))], lambda config, spec: "")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text(open(os.path.join(CASES, "datasheet_garbled.csv")).read())
    with pytest.raises(datasheet_table.TableError):
        build(str(tmp_path / "values.csv"))
