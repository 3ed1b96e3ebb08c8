"""Tests of the log reading in tools/logic_bench.py, and one run of the real testbenches."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_known_count():
    assert logic_bench.parse_failures(case("logic_tb_good.log")) == 0
    assert logic_bench.parse_failures(case("logic_reset_failing.log")) == 3


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.parse_failures(case("logic_missing.log"))


def test_garbled_line_fails():
    with pytest.raises(logic_bench.BenchError, match="cannot read"):
        logic_bench.parse_failures(case("logic_garbled.log"))


def test_two_lines_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_failures("failures = 0\nfailures = 0\n")


def test_two_benches_summed():
    logs = {"tb": case("logic_reset_failing.log"), "reset": case("logic_reset_failing.log")}
    counts, total = logic_bench.total_failures(logs)
    assert counts == {"tb": 3, "reset": 3} and total == 6
    with pytest.raises(logic_bench.BenchError):
        logic_bench.total_failures({"tb": case("logic_tb_good.log"), "reset": case("logic_missing.log")})


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_real_benches_pass(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "tools/logic_bench.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE) == ["0"]
    assert "tb_failures = 0" in result.stdout and "reset_failures = 0" in result.stdout


def test_missing_tool_prints_no_count(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools/logic_bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures" not in result.stdout
