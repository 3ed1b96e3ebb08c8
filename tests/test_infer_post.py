"""Tests of the infer testbench post-processing on stored logs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(signoff_dir):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "prism_tap.infer_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def run_case(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return run_post(tmp_path)


def figure(stdout, name, decimals=4):
    matches = re.findall(rf"^{name} = (-?\d+\.\d{{{decimals}}})$", stdout, re.MULTILINE)
    assert len(matches) == 1, stdout
    return float(matches[0])


def test_good_log(tmp_path):
    # Drops 0.5, 0.55, 0.53174169 and 0.55 V give I0(u) = 1.06348338, so u = 0.5.
    # VT(27 C) = 25.8649 mV, v_base = 12.9325 mV, v_out = 86.778 mV,
    # P_out = 75.303 uW = -11.2318 dBm, gain 23.7682 dB against S21 of 21.5 dB.
    # S21 gives v_out = 66.834 mV, so the coupling that matches it is 12.9325 / 66.834.
    # A dm shift of 10 uV moves u to 0.500075, 0.0013 dB.
    result = run_case("infer_good.log", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "inferred_gain_db") == pytest.approx(23.7682, abs=2e-4)
    assert figure(result.stdout, "gain_error_db") == pytest.approx(2.2682, abs=2e-4)
    assert figure(result.stdout, "effective_coupling", 5) == pytest.approx(0.19350, abs=2e-5)
    assert figure(result.stdout, "dm_tone_db") == pytest.approx(0.0013, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("infer_missing.log", "dm_off_v: missing"),
    ("infer_failed_meas.log", "det_on_v: measure failed"),
    ("infer_failed_value.log", "det_on_v: measure failed"),
    ("infer_garbled.log", "det_on_v: not a number"),
    ("infer_swapped.log", "swapped"),
    ("infer_dm_tone.log", "dm_tone_shift_v: the tone moves dm by 2000.0 uV, 0.254 dB"),
    ("infer_short_settle.log", "settle_ns: 12 ns is shorter than 5 time constants of 3.975 ns"),
    ("infer_slow_pin.log", "det_on_v: missing"),
    ("infer_gate_off.log", "det_gate_v: 1.2000000000e+00 V, the gate is not on"),
    ("infer_two_gates.log", "dm_other_v: 1.9000000000e+00 V, another gate is on"),
])
def test_bad_log(case, message, tmp_path):
    result = run_case(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "inferred_gain_db" not in result.stdout


def test_no_signoff_dir():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_no_run_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_settle_from_the_small_signal_deck():
    from prism_tap.infer_bench import settle_ns
    from prism_tap.infer_post import LogError

    assert settle_ns("pin_tau_ns = 3.9348\nsettle_ns = 19.674\n") == pytest.approx(19.674)
    with pytest.raises(LogError, match="must settle within 10 ns"):
        settle_ns("pin_tau_ns = 12.5\nsettle_ns = 62.5\n")
    with pytest.raises(LogError, match="must settle within"):
        settle_ns("pin_tau_ns = -3.9\nsettle_ns = 19.674\n")
    with pytest.raises(LogError, match="settle_ns: missing"):
        settle_ns("pin_tau_ns = 3.9348\n")
    with pytest.raises(LogError, match="not a number"):
        settle_ns("pin_tau_ns = 3.9348\nsettle_ns = nan(ind)\n")
