#!/usr/bin/env python3
"""OpenROAD flow of tap_ctrl on ihp-sg13g2, for the sign-off's flow bench."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "tap_ctrl"
CONFIG = Path("flow/tap_ctrl/config.mk")
CORNERS = ("slow", "fast")

# guards against a hang only; the whole flow takes about a minute on two cores
FLOW_TIMEOUT_S = 3600
DRC_TIMEOUT_S = 1200


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no count of {what} in the log")
    return int(counts[-1])


def slacks(metrics_text, report_log):
    """Worst setup and hold slack (ns) of the final report, over both corners."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.MULTILINE):
            raise FlowError(f"the final report did not load the {corner} corner")
    try:
        metrics = json.loads(metrics_text)
        setup = float(metrics["finish__timing__setup__ws"])
        hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the final slacks: {error!r}")
    if setup != setup or hold != hold or abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError(f"final slacks out of range: setup {setup}, hold {hold}")
    return setup, hold


def route_drc(report_text, route_log):
    """Detailed-routing DRC violations: the report's entries, and the router's last count."""
    listed = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    counted = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log,
                         "detailed-routing violations")
    return max(listed, counted)


def antennas(report_text, route_log):
    """Antenna violations of check_antennas after routing: violating nets."""
    listed = len(re.findall(r"^Net\b", report_text, re.MULTILINE))
    counted = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log,
                         "antenna violations")
    return max(listed, counted)


def klayout_drc(lyrdb_text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"cannot read the KLayout DRC report: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


def figures(work_home, lyrdb):
    """All printed figures, from the flow's folders under work_home and the KLayout report."""
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    setup, hold = slacks(read(logs / "6_report.json"), read(logs / "6_report.log"))
    route_log = read(logs / "5_2_route.log")
    found = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "worst_slack_ns": min(setup, hold),
        "drc_violations": route_drc(read(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antennas(read(reports / "drt_antennas.log"), route_log),
        "klayout_drc_violations": klayout_drc(read(lyrdb)),
    }
    found["violations"] = (found["drc_violations"] + found["antenna_violations"]
                           + found["klayout_drc_violations"])
    return found


def run(command, log, timeout, cwd, env):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd,
                                    env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s (log {log})")
    if result.returncode != 0:
        sys.stderr.write(read(log)[-4000:])
        raise FlowError(f"{' '.join(command[:4])} ... exited with {result.returncode} (log {log})")


def work_folder(root):
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    inside_tree = work == root or root in work.parents
    if inside_tree and (root / "build") not in [work, *work.parents]:
        raise FlowError(f"{work} is in the source tree; the flow works only under build/ or outside")
    return work


def main():
    root = Path.cwd().resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    config = root / CONFIG
    try:
        if not config.is_file():
            raise FlowError(f"no {CONFIG} here; run from the project's root")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD-flow-scripts in {flow_home}")

        work = work_folder(root)
        work_home = work / "orfs"
        shutil.rmtree(work_home, ignore_errors=True)
        work_home.mkdir(parents=True)

        # Yosys's abc can hang with a long TMPDIR.
        env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
        env.setdefault("PDK_ROOT", "/opt/pdk")

        wall = time.monotonic()
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
             f"WORK_HOME={work_home}", f"FLOW_HOME={flow_home}", "NUM_CORES=2", "finish"],
            work / "flow.log", FLOW_TIMEOUT_S, work_home, env)

        # The stock 'make drc' runs this deck with its density rules, which hold for the
        # whole chip after fill. The block is checked without them and density is left to
        # the chip's own DRC.
        gds = work_home / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
        lyrdb = work / "klayout_drc.lyrdb"
        lyrdb.unlink(missing_ok=True)
        run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={lyrdb}",
             "-rd", "densityRules=false", "-rd", "threads=2",
             "-r", str(flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc")],
            work / "klayout_drc.log", DRC_TIMEOUT_S, work_home, env)
        wall = time.monotonic() - wall
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime

        found = figures(work_home, lyrdb)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"flow_bench: {wall:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
    for name in ("setup_slack_ns", "hold_slack_ns", "worst_slack_ns"):
        print(f"{name} = {found[name]:.4f}")
    for name in ("drc_violations", "antenna_violations", "klayout_drc_violations", "violations"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
