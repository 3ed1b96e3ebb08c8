#!/usr/bin/env python3
"""Testbenches of tap_ctrl in Icarus Verilog, for the sign-off's logic bench."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/tap_ctrl.sv"]

# name printed, testbench, top module
BENCHES = [
    ("tb", "rtl/tb/tap_ctrl_tb.sv", "tap_ctrl_tb"),
    ("reset", "rtl/tb/tap_ctrl_reset_tb.sv", "tap_ctrl_reset_tb"),
]

# guards against a hang only; both benches finish in well under a second
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600

FAILURES = re.compile(r"^failures = (\d+)$")


class BenchError(Exception):
    pass


def parse_failures(text, name="bench"):
    """The count from the one 'failures = N' line of a testbench's log."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("failures"):
            continue
        match = FAILURES.match(line)
        if not match:
            raise BenchError(f"{name}: cannot read '{line}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise BenchError(f"{name}: no 'failures = N' line")
    if len(counts) > 1:
        raise BenchError(f"{name}: {len(counts)} 'failures = N' lines")
    return counts[0]


def total_failures(logs):
    """Per-bench counts and their sum, from {name: log text}."""
    counts = {name: parse_failures(text, name) for name, text in logs.items()}
    return counts, sum(counts.values())


def run(command, log, timeout):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s (log {log})")
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (log {log})")
    return result.stdout


def run_bench(out, name, testbench, top):
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), testbench, *RTL],
        out / f"{name}_compile.log", COMPILE_TIMEOUT_S)
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image}")
    return run(["vvp", "-n", str(image)], out / f"{name}.log", RUN_TIMEOUT_S)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        logs = {name: run_bench(out, name, testbench, top) for name, testbench, top in BENCHES}
        counts, total = total_failures(logs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}_failures = {count}")
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
