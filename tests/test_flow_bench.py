"""Tests of the report reading in tools/flow_bench.py, on report excerpts in tests/cases."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import flow_bench  # noqa: E402

CLEAN = {
    "logs/6_report.json": "flow_report_hold_worst.json",
    "logs/6_report.log": "flow_report_two_corners.log",
    "logs/5_2_route.log": "flow_route_clean.log",
    "reports/5_route_drc.rpt": None,
    "reports/drt_antennas.log": None,
}


def lay_out(tmp_path, cases, lyrdb="flow_klayout_clean.lyrdb"):
    """A flow folder as the stock flow leaves it, from case files (None: an empty file)."""
    work_home = tmp_path / "orfs"
    for name, case in cases.items():
        kind, file = name.split("/")
        target = work_home / kind / "ihp-sg13g2" / "tap_ctrl" / "base" / file
        target.parent.mkdir(parents=True, exist_ok=True)
        if case is None:
            target.write_text("")
        elif case != "missing":
            shutil.copy(CASES / case, target)
    shutil.copy(CASES / lyrdb, tmp_path / "klayout_drc.lyrdb")
    return work_home, tmp_path / "klayout_drc.lyrdb"


def test_clean_run_known_answer(tmp_path):
    found = flow_bench.figures(*lay_out(tmp_path, CLEAN))
    assert found["setup_slack_ns"] == pytest.approx(1.63549)
    assert found["hold_slack_ns"] == pytest.approx(0.150171)
    assert found["worst_slack_ns"] == pytest.approx(0.150171)
    assert found["drc_violations"] == 0 and found["antenna_violations"] == 0
    assert found["klayout_drc_violations"] == 0 and found["violations"] == 0


def test_worst_slack_is_setup_when_setup_is_lower(tmp_path):
    cases = dict(CLEAN, **{"logs/6_report.json": "flow_report_setup_worst.json"})
    found = flow_bench.figures(*lay_out(tmp_path, cases))
    assert found["worst_slack_ns"] == pytest.approx(-0.21)
    assert found["hold_slack_ns"] == pytest.approx(0.084)


def test_violations_summed(tmp_path):
    cases = dict(CLEAN, **{
        "logs/5_2_route.log": "flow_route_failing.log",
        "reports/5_route_drc.rpt": "flow_route_drc_two.rpt",
        "reports/drt_antennas.log": "flow_antennas_one.log",
    })
    found = flow_bench.figures(*lay_out(tmp_path, cases, "flow_klayout_two.lyrdb"))
    assert found["drc_violations"] == 2
    assert found["antenna_violations"] == 1
    assert found["klayout_drc_violations"] == 2
    assert found["violations"] == 5


@pytest.mark.parametrize("name, case", [
    ("logs/6_report.json", "missing"),
    ("logs/6_report.json", "flow_report_garbled.json"),
    ("logs/6_report.log", "flow_report_one_corner.log"),
    ("logs/5_2_route.log", "flow_route_cut.log"),
    ("reports/5_route_drc.rpt", "missing"),
    ("reports/drt_antennas.log", "missing"),
])
def test_missing_or_garbled_report_fails(tmp_path, name, case):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.figures(*lay_out(tmp_path, dict(CLEAN, **{name: case})))


def test_garbled_klayout_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.figures(*lay_out(tmp_path, CLEAN, "flow_klayout_cut.lyrdb"))


def test_work_folder_stays_out_of_the_sources(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "flow" / "tap_ctrl"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.work_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build" / "signoff" / "flow"))
    assert flow_bench.work_folder(tmp_path) == tmp_path / "build" / "signoff" / "flow"
