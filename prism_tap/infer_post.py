"""Post-processing of the infer testbench: inferred gain and its error against S21."""

import math
import os
import re
import sys
from pathlib import Path

from prism_tap.tester import COUPLING_RATIO, ReadingError, infer_gain_db

# Log name to procedure argument
ARGUMENTS = {
    "infer_vcc_v": "vcc",
    "infer_temp_c": "temp_c",
    "infer_pin_dbm": "pin_dbm",
    "det_off_v": "det_off_v",
    "dm_off_v": "dm_off_v",
    "det_on_v": "det_on_v",
    "dm_on_v": "dm_on_v",
}
S21_NAME = "s21_60g_db"
TONE_SHIFT_NAME = "dm_tone_shift_v"
TAU_NAME = "pin_tau_ns"
SETTLE_NAME = "settle_ns"

# gate of each transmission gate at the end of a reading, with tap_ctrl selecting
GATE_NAMES = ("dm_gate_v", "dm_other_v", "det_gate_v", "det_other_v", "gate_vcc_v")
NAMES = (*ARGUMENTS, S21_NAME, TONE_SHIFT_NAME, TAU_NAME, SETTLE_NAME, *GATE_NAMES)

# a selected gate sits within 10% of vcc, a deselected one within 10% of ground
GATE_MARGIN = 0.1

# The RF-on run must last this many time constants of the loaded pin
SETTLE_TIME_CONSTANTS = 5.0

# dm is read with the RF off, so the tone may move the dm node by at most this much gain
DM_TONE_LIMIT_DB = 0.1

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed", re.IGNORECASE)


class LogError(Exception):
    pass


def read_log(text, names=NAMES):
    """Last printed value of every name in NAMES, as text."""
    values = {}
    failed = set()
    for line in text.splitlines():
        for pattern in (MEASURE_ERROR, MEASURE_FAILED):
            match = pattern.match(line)
            if match and match.group(1).lower() in names:
                failed.add(match.group(1).lower())
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in names:
            name, value = match.group(1).lower(), match.group(2)
            if value.lower() == "failed":
                failed.add(name)
            values[name] = value

    # A failed meas keeps its old vector, so a later print of the name can be stale
    for name in names:
        if name in failed:
            raise LogError(f"{name}: measure failed")
        if name not in values:
            raise LogError(f"{name}: missing from run.log")
    return values


def finite(values, name):
    try:
        number = float(values[name])
    except ValueError:
        raise LogError(f"{name}: not a number ({values[name]!r})") from None
    if not math.isfinite(number):
        raise LogError(f"{name}: not finite ({values[name]!r})")
    return number


def figures(values):
    """Inferred gain, its error against S21, the effective coupling and the dm tone error."""
    tau_ns = finite(values, TAU_NAME)
    settle_ns = finite(values, SETTLE_NAME)
    if not tau_ns > 0.0:
        raise LogError(f"{TAU_NAME}: {tau_ns:g} ns is not a time constant")
    if settle_ns < SETTLE_TIME_CONSTANTS * tau_ns * (1.0 - 1e-6):
        raise LogError(f"{SETTLE_NAME}: {settle_ns:g} ns is shorter than "
                       f"{SETTLE_TIME_CONSTANTS:g} time constants of {tau_ns:g} ns")

    # the readings count only with the gate that tap_ctrl was asked for, and no other, on
    vcc = finite(values, "gate_vcc_v")
    for selected, other in (("dm_gate_v", "dm_other_v"), ("det_gate_v", "det_other_v")):
        if finite(values, selected) < (1.0 - GATE_MARGIN) * vcc:
            raise LogError(f"{selected}: {values[selected]} V, the gate is not on (vcc {vcc:g} V)")
        if finite(values, other) > GATE_MARGIN * vcc:
            raise LogError(f"{other}: {values[other]} V, another gate is on (vcc {vcc:g} V)")

    arguments = {ARGUMENTS[name]: values[name] for name in ARGUMENTS}
    gain_db = infer_gain_db(**arguments)
    s21_db = finite(values, S21_NAME)

    # The same readings with dm moved as far as the tone moved the dm node
    shift_v = finite(values, TONE_SHIFT_NAME)
    shifted = dict(arguments, dm_on_v=float(arguments["dm_on_v"]) + shift_v)
    tone_db = abs(infer_gain_db(**shifted) - gain_db)
    if tone_db > DM_TONE_LIMIT_DB:
        raise LogError(f"{TONE_SHIFT_NAME}: the tone moves dm by {shift_v * 1e6:.1f} uV, "
                       f"{tone_db:.3f} dB of gain, more than {DM_TONE_LIMIT_DB:g} dB")

    # Coupling that would have made the inferred gain equal S21
    coupling = COUPLING_RATIO * 10.0 ** ((gain_db - s21_db) / 20.0)
    return gain_db, abs(gain_db - s21_db), coupling, tone_db


def report(text):
    """Prints the figures of a log and returns the exit code."""
    try:
        gain_db, error_db, coupling, tone_db = figures(read_log(text))
    except (LogError, ReadingError) as error:
        print(f"infer_post: {error}", file=sys.stderr)
        return 1

    print(f"inferred_gain_db = {gain_db:.4f}")
    print(f"gain_error_db = {error_db:.4f}")
    print(f"effective_coupling = {coupling:.5f}")
    print(f"dm_tone_db = {tone_db:.4f}")
    return 0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("infer_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"infer_post: {log} not found", file=sys.stderr)
        return 2
    return report(log.read_text(errors="replace"))


if __name__ == "__main__":
    sys.exit(main())
