"""Tests of what the datasheet generator works out itself."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"

S21_MISMATCH = {"name": "s21_mismatch", "figure": "sp.s21_60g_db", "min": 12, "samples": 3,
                "corners": ["tt", "slow_hot"]}
GAIN_ERROR = {"name": "gain_error", "figure": "infer.gain_error_db", "max": 1.5, "samples": 3}
S21 = {"name": "s21", "figure": "sp.s21_60g_db", "min": 12, "corners": ["tt", "slow_hot"]}


@pytest.mark.parametrize("case", ["datasheet_values_rising.csv", "datasheet_values_falling.csv"])
def test_worst_over_samples(case):
    found, views = datasheet.read_values(CASES / case)
    assert datasheet.corner_worsts(found, S21_MISMATCH) == {"tt": 17.5, "slow_hot": 14.5}
    assert datasheet.corner_worsts(found, GAIN_ERROR) == {"tt": 1.1}
    assert datasheet.corner_worsts(found, S21) == {"tt": 19.5, "slow_hot": 16.0}
    assert views["s21_mismatch"] == "extracted"


def test_missing_sample_or_corner_fails():
    found, _ = datasheet.read_values(CASES / "datasheet_values_short.csv")
    with pytest.raises(datasheet.InputError, match="2 of its 3 samples at tt"):
        datasheet.corner_worsts(found, S21_MISMATCH)
    with pytest.raises(datasheet.InputError, match="no value at slow_hot"):
        datasheet.corner_worsts(found, S21)
    with pytest.raises(datasheet.InputError, match="no value for row gain_error"):
        datasheet.corner_worsts(found, GAIN_ERROR)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.InputError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    unknown = tmp_path / "values.csv"
    unknown.write_text("row,where,value,unit,netlist\ns21,tt,19.5,dB,drawn\n")
    with pytest.raises(datasheet.InputError, match="unknown netlist"):
        datasheet.read_values(unknown)
    unknown.write_text("row,where,value,unit,netlist\ns21,typical,19.5,dB,configured\n")
    with pytest.raises(datasheet.InputError, match="unknown corner"):
        datasheet.read_values(unknown)


def test_model_json():
    figures, curves = datasheet.read_model(CASES / "datasheet_model_good.json")
    assert figures["ip1db_dbm"] == -17.2
    assert figures["detector_ideality"] == 1.3
    assert list(curves["noise_ghz"]) == [58.0, 60.0, 62.0]
    with pytest.raises(datasheet.InputError, match="no 'noise'"):
        datasheet.read_model(CASES / "datasheet_model_no_noise.json")


def test_stretch_rows_take_their_status_from_the_notes():
    report = {"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": "s21", "status": "pass"}, {"name": "nf", "status": "fail"}],
        "notes": ["nf: the specification sets noise figure at the hot slow corner",
                  "stretch row iip3, unmet: -13 dBm (at least -12) at fast_cold"]}}}
    assert datasheet.row_status(report, "report.json") == {"s21": "met", "nf": "unmet", "iip3": "unmet"}


def test_unmet_rows_are_named_and_stretch_rows_left_out():
    specs = {"s21": {}, "k": {}, "nf": {}, "iip3": {"stretch": True}}
    status = {"s21": "met", "k": "unmet", "nf": "unmet", "iip3": "unmet"}
    sentence = datasheet.unmet_sentence(status, specs)
    assert sentence.endswith("lists: ``k``, ``nf``.")
    assert "s21" not in sentence and "iip3" not in sentence
    assert datasheet.unmet_sentence({"s21": "met", "iip3": "unmet"}, specs) == ""


def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    assert datasheet.main([str(tmp_path / "prism_tap"), str(tmp_path / "tap_core"), "no run", "--out", str(out)]) == 1
    assert "report.json" in capsys.readouterr().err
    assert not out.exists()


def test_supply_feed_reads_the_bench_lines(tmp_path):
    path = tmp_path / "supplies.inc"
    path.write_text(".param feed_l = 1.5n\nvsup sup 0 {vdd}\nrsup sup feed 0.35\nlfeed feed vcc {feed_l}\n")
    assert datasheet.supply_feed(path) == (1.5, 0.35)


def test_supply_feed_without_its_lines_fails(tmp_path):
    path = tmp_path / "supplies.inc"
    path.write_text(".param feed_l = 1.5n\nvsup sup 0 {vdd}\n")
    with pytest.raises(SystemExit):
        datasheet.supply_feed(path)
