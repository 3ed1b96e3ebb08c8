"""Post-processing of the infer testbench: inferred gain and its error against S21."""

import math
import os
import re
import sys
from pathlib import Path

from prism_tap.tester import ReadingError, infer_gain_db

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
NAMES = (*ARGUMENTS, S21_NAME)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed", re.IGNORECASE)


class LogError(Exception):
    pass


def read_log(text):
    """Last printed value of every name in NAMES, as text."""
    values = {}
    failed = set()
    for line in text.splitlines():
        for pattern in (MEASURE_ERROR, MEASURE_FAILED):
            match = pattern.match(line)
            if match and match.group(1).lower() in NAMES:
                failed.add(match.group(1).lower())
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in NAMES:
            name, value = match.group(1).lower(), match.group(2)
            if value.lower() == "failed":
                failed.add(name)
            values[name] = value

    # A failed meas keeps its old vector, so a later print of the name can be stale
    for name in NAMES:
        if name in failed:
            raise LogError(f"{name}: measure failed")
        if name not in values:
            raise LogError(f"{name}: missing from run.log")
    return values


def figures(values):
    arguments = {ARGUMENTS[name]: values[name] for name in ARGUMENTS}
    gain_db = infer_gain_db(**arguments)
    try:
        s21_db = float(values[S21_NAME])
    except ValueError:
        raise LogError(f"{S21_NAME}: not a number ({values[S21_NAME]!r})") from None
    if not math.isfinite(s21_db):
        raise LogError(f"{S21_NAME}: not finite ({values[S21_NAME]!r})")
    return gain_db, abs(gain_db - s21_db)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("infer_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"infer_post: {log} not found", file=sys.stderr)
        return 2

    try:
        gain_db, error_db = figures(read_log(log.read_text(errors="replace")))
    except (LogError, ReadingError) as error:
        print(f"infer_post: {error}", file=sys.stderr)
        return 1

    print(f"inferred_gain_db = {gain_db:.4f}")
    print(f"gain_error_db = {error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
