"""Tests of the README results table's reading of a run's report."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import results_table  # noqa: E402

CONFIG = Path(__file__).parents[1] / "signoff" / "prism_tap.toml"


def write_report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    return path


def test_failed_rows_in_the_order_of_the_limits(tmp_path):
    report = write_report(tmp_path, [{"name": "nf", "status": "fail"}, {"name": "s21", "status": "pass"},
                                     {"name": "k", "status": "fail"}, {"name": "iip3", "status": "fail"}])
    rows = results_table.unmet_rows(report, CONFIG)
    # iip3 is a stretch row of the limits and gates nothing
    assert rows == ["nf", "k"]
    assert results_table.unmet_sentence(rows).endswith("lists: nf, k.")
    assert results_table.unmet_sentence([]) == ""


def test_report_without_its_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(SystemExit, match="no spec check"):
        results_table.unmet_rows(path, CONFIG)
    path.write_text("{not json")
    with pytest.raises(SystemExit, match="no spec check"):
        results_table.unmet_rows(path, CONFIG)
    with pytest.raises(SystemExit, match="no spec check"):
        results_table.unmet_rows(tmp_path / "missing.json", CONFIG)
