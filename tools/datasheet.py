#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its plots from a sign-off run and the model (generated text)."""

import argparse
import csv
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path[:0] = [str(TOOLS), str(ROOT)]

import results_table
from results_table import CORNERS, VIEWS, limits, worst

from prism_tap import tester
from prism_tap.infer_post import DM_TONE_LIMIT_DB, LogError, read_log

COLORS = dict(zip(CORNERS, ("C0", "C3", "C2", "C1")))
DASH = "—"

# tap_core's own configuration names its drawn netlist "layout"
NETLISTS = {**VIEWS, "layout": "extracted"}

# where a row's figure comes from, by its bench
BENCH_SOURCES = {
    "model": "model",
    "passives": "passive models",
    "logic": "tap_ctrl testbenches in Icarus",
    "flow": "tap_ctrl OpenROAD flow",
}
VIEW_SOURCES = {"extracted": "extracted core", "schematic": "schematic"}

INFER_NAMES = ("infer_vcc_v", "infer_temp_c", "infer_pin_dbm", "s21_60g_db", "pin_tau_ns", "settle_ns",
               "dm_off_v", "det_off_v", "det_on_v", "dm_on_v", "dm_tone_shift_v", "inferred_gain_db",
               "gain_error_db", "dm_tone_db")
OP_NAMES = ("sense_ua", "stage1_ma", "stage2_ma", "sense_error_pct")
MODE_NAMES = ("sense_ua", "sense_error_pct", "det_pin_v", "dm_pin_v")
COMPRESS_NAMES = ("s21_db", "pout_dbm", "large_db", "gain_drop_db")
MODEL_FIGURES = ("s21_model_60g_db", "s21_transistor_60g_db", "nf_model_60g_db", "nf_transistor_60g_db",
                 "gain_drop_22_db", "ip1db_dbm", "iip3_dbm", "ripple_model_db", "s11_model_max_db")

# the input level of the model's gain_drop_22_db, which the compress bench must have used too
COMPRESS_DBM = -22.0

SUPPLIES = ROOT / "benches/supplies.inc"


def supply_feed(path=SUPPLIES):
    """(nH, ohm) of the vcc feed that every bench takes, from its own lines in the supplies file."""
    text = Path(path).read_text()
    inductance = re.search(r"^\.param feed_l\s*=\s*([0-9.]+)n\s*$", text, re.M)
    resistance = re.search(r"^rsup sup feed ([0-9.]+)\s*$", text, re.M)
    if not inductance or not resistance:
        raise SystemExit(f"datasheet: no vcc feed (feed_l and rsup) in {path}")
    return float(inductance.group(1)), float(resistance.group(1))


PLOT_SIZE = (7.5, 5.625)
PLOT_DPI = 80


class InputError(Exception):
    pass


# reading the run

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: not a number ({text!r})") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: not finite ({text!r})")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror or error}") from None


def read_values(path):
    """values.csv as {row: {corner: [values]}} and {row: view}."""
    found, views = {}, {}
    rows = list(csv.DictReader(io.StringIO(read_text(path))))
    if not rows:
        raise InputError(f"{path} holds no values")
    for line, entry in enumerate(rows, start=2):
        where = f"{path}, line {line}"
        try:
            row, place, value, netlist = entry["row"], entry["where"], entry["value"], entry["netlist"]
        except KeyError as missing:
            raise InputError(f"{where}: no column {missing}") from None
        if not row or not place:
            raise InputError(f"{where}: the row or its corner is empty")
        corner = place.split()[0]
        if corner not in CORNERS:
            raise InputError(f"{where}: unknown corner '{place}'")
        if netlist not in NETLISTS:
            raise InputError(f"{where}: unknown netlist '{netlist}' for {row}")
        found.setdefault(row, {}).setdefault(corner, []).append(number(value, f"{where}, {row}"))
        views[row] = NETLISTS[netlist]
    return found, views


def judged_corners(spec):
    if "corners" in spec:
        return list(spec["corners"])
    return ["tt"] if "samples" in spec else list(CORNERS)


def corner_worsts(found, spec, path="values.csv"):
    """The worst value of one row at each corner where it is judged, over its samples."""
    name = spec["name"]
    if name not in found:
        raise InputError(f"{path}: no value for row {name}")
    cells = {}
    for corner in judged_corners(spec):
        values = found[name].get(corner)
        if not values:
            raise InputError(f"{path}: row {name} has no value at {corner}")
        if len(values) < spec.get("samples", 1):
            raise InputError(f"{path}: row {name} has {len(values)} of its {spec['samples']} samples at {corner}")
        cells[corner] = worst(values, spec)
    return cells


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise InputError(f"{path}: no verdict or checks")
    return report


STATUS_WORDS = {"pass": "met", "fail": "unmet"}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([\w ]+?):")


def row_status(report, path):
    """Each spec row as the run judged it. A stretch row is judged only in a note."""
    try:
        check = report["checks"]["spec"]
        status = {item["name"]: STATUS_WORDS.get(item["status"], item["status"]) for item in check["items"]}
        for note in check.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                status[match.group(1)] = match.group(2)
    except (KeyError, TypeError, AttributeError):
        raise InputError(f"{path}: no spec check with its items") from None
    return status


def unmet_sentence(status, specs):
    """One sentence naming the rows of the specification that the run left unmet, or nothing."""
    unmet = [name for name, spec in specs.items() if status.get(name) == "unmet" and not spec.get("stretch")]
    return results_table.unmet_sentence(unmet, "``")


def logged(path, names):
    try:
        values = read_log(read_text(path), names)
    except LogError as error:
        raise InputError(f"{path}: {error}") from None
    return {name: number(values[name], f"{path}, {name}") for name in names}


def read_model(path):
    try:
        model = json.loads(read_text(path))
        figures = model["figures"]
        curves = {
            "frequency_ghz": model["sparameters"]["frequency_ghz"],
            "s21_model_db": model["sparameters"]["s21_model_db"],
            "noise_ghz": model["noise"]["frequency_ghz"],
            "nf_model_db": model["noise"]["nf_model_db"],
            "nf_transistor_db": model["noise"]["nf_transistor_db"],
            "input_dbm": model["compression"]["input_dbm"],
            "output_dbm": model["compression"]["output_dbm"],
            "law_base_v": model["detector"]["law"]["base_v"],
            "law_ratio": model["detector"]["law"]["ratio"],
            "measured_base_v": model["detector"]["measured"]["base_v"],
            "measured_ratio": model["detector"]["measured"]["ratio"],
        }
        ideality = model["detector"]["ideality"]
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: no {error}") from None
    values = {name: number(figures.get(name), f"{path}, {name}") for name in MODEL_FIGURES}
    values["detector_ideality"] = number(ideality, f"{path}, detector ideality")
    arrays = {}
    for name, curve in curves.items():
        try:
            array = np.asarray(curve, float)
        except (TypeError, ValueError):
            raise InputError(f"{path}: {name} is not a list of numbers") from None
        if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
            raise InputError(f"{path}: {name} is not a list of finite numbers")
        arrays[name] = array
    for x, y in (("frequency_ghz", "s21_model_db"), ("noise_ghz", "nf_model_db"), ("noise_ghz", "nf_transistor_db"),
                 ("input_dbm", "output_dbm"), ("law_base_v", "law_ratio"), ("measured_base_v", "measured_ratio")):
        if len(arrays[x]) != len(arrays[y]):
            raise InputError(f"{path}: {x} and {y} differ in length")
    return values, arrays


def read_sparams(path):
    """Frequency, S11 and S21 of an sp run's wrdata output."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 12:
        raise InputError(f"{path}: expected 12 columns of wrdata output")
    frequency = data[:, 0]
    s11 = data[:, 1] + 1j * data[:, 2]
    s21 = data[:, 4] + 1j * data[:, 5]
    if not (np.all(np.isfinite(s11)) and np.all(np.isfinite(s21))) or len(frequency) < 2:
        raise InputError(f"{path}: not finite or too short")
    return frequency, s11, s21


class Run:
    """Everything the datasheet takes from the two sign-off folders."""

    def __init__(self, run, core, config, core_config):
        spec_folder = run / "spec"
        self.specs = limits(config)
        self.config = tomllib.loads(read_text(config))
        locked = tomllib.loads(read_text(config.parent / "prism_tap.limits.toml"))
        self.locked = {spec["name"] for spec in locked["spec"]}
        self.corners = {corner["name"]: corner for corner in locked["corner"]}
        if list(self.corners) != CORNERS:
            raise InputError(f"the corners of the limits file are {list(self.corners)}, not {CORNERS}")
        self.benches = {bench["name"]: bench for bench in self.config.get("bench", [])}

        self.report = read_report(run / "report.json")
        self.core_report = read_report(core / "report.json")
        self.status = row_status(self.report, run / "report.json")
        self.core_status = row_status(self.core_report, core / "report.json")

        values_csv = spec_folder / "values.csv"
        found, self.views = read_values(values_csv)
        self.cells = {name: corner_worsts(found, spec, values_csv) for name, spec in self.specs.items()}
        for name in self.specs:
            if name not in self.status:
                raise InputError(f"{run / 'report.json'}: no status for row {name}")

        core_csv = core / "spec" / "values.csv"
        core_found, self.core_views = read_values(core_csv)
        self.core_specs = {spec["name"]: spec for spec in tomllib.loads(read_text(core_config)).get("spec", [])}
        self.core_cells = {name: corner_worsts(core_found, spec, core_csv) for name, spec in self.core_specs.items()}
        for name in self.core_specs:
            if name not in self.core_status:
                raise InputError(f"{core / 'report.json'}: no status for row {name}")

        self.infer, self.op, self.mode, self.compress, self.model, self.curves, self.sparams = ({} for _ in range(7))
        for corner in CORNERS:
            self.infer[corner] = logged(spec_folder / "infer" / corner / "command.log", INFER_NAMES)
            self.op[corner] = logged(spec_folder / "op" / corner / "run.log", OP_NAMES)
            self.mode[corner] = logged(spec_folder / "mode" / corner / "run.log", MODE_NAMES)
            self.compress[corner] = logged(spec_folder / "compress" / corner / "run.log", COMPRESS_NAMES)
            self.model[corner], self.curves[corner] = read_model(spec_folder / "model" / corner / "model.json")
            self.sparams[corner] = read_sparams(spec_folder / "sp" / corner / "sparams.txt")

            # A file cut at a line end still reads, so each sweep is held against the model's own.
            sweep = self.sparams[corner][0] / 1e9
            model_sweep = self.curves[corner]["frequency_ghz"]
            if len(sweep) != len(model_sweep) or not np.allclose(sweep, model_sweep, rtol=1e-9):
                raise InputError(f"{spec_folder / 'sp' / corner / 'sparams.txt'}: its frequencies differ from "
                                 f"those of the model bench at {corner}")

        # the conditions of the infer and compress runs, taken from their logs
        self.tone_dbm = self.same_level("infer", {c: self.infer[c]["infer_pin_dbm"] for c in CORNERS})
        level = self.same_level("compress", {c: self.compress[c]["pout_dbm"] - self.compress[c]["large_db"]
                                             for c in CORNERS})
        if abs(level - COMPRESS_DBM) > 1e-3:
            raise InputError(f"compress ran its tone at {level:g} dBm, and the model's gain drop is at {COMPRESS_DBM:g} dBm")

    @staticmethod
    def same_level(bench, levels):
        first = levels[CORNERS[0]]
        if any(abs(level - first) > 1e-3 for level in levels.values()):
            raise InputError(f"{bench}: the input level differs between corners ({levels})")
        return first

    def source(self, name, spec):
        bench = spec["figure"].split(".")[0]
        if bench in BENCH_SOURCES:
            return BENCH_SOURCES[bench]
        return VIEW_SOURCES[self.views[name]]

    def no_corners(self, spec):
        return "no_corners" in self.benches.get(spec["figure"].split(".")[0], {})


# reStructuredText

def escape(text):
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*").replace("`", "\\`")


def cell(value, digits=4):
    return DASH if value is None else f"{value:.{digits}g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in (header, *rows):
        if len(row) != len(header):
            raise ValueError(f"a table row has {len(row)} cells against {len(header)}")
        for index, text in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}".rstrip())
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def bound(spec):
    words = [f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec]
    return " and ".join(words)


def span(values, digits=3):
    low, high = min(values), max(values)
    return f"{low:.{digits}g}" if f"{low:.{digits}g}" == f"{high:.{digits}g}" else f"{low:.{digits}g} to {high:.{digits}g}"


DIAGRAM = r"""
              vcas1  vcc                               vcas2  vcc
                |     |                                  |     |
rf_in --C_in--+-- Q1/Q2 --c1--[xfmr4t]--b3-- Q3/Q4 --c2--+--C_out--L_out--+-- rf_out
              |    | sense             |      | sense    |                 |
            L_in   |                   vb3    |        L_c2             tap_det (Qd, Qdm)
              |    gnd_s1                     gnd_s2                       | det, dm
             vb1                                                           v
   tap_bias: 100 uA iref, Widlar npn mirror, pmos mirror,       tap_mux: sense mirror to
   ballasted replicas to vb1 and vb3, vcas1, vcas2              (Ic1 + Ic3)/100, 3 hv gates,
                                                                3 level shifters --> test
                                                                   ^ en_sense, en_det, en_dm
                          clk, rst_n, test_en, sel1, sel0 --> tap_ctrl (vdd_dig)
"""

PINS = [
    ("rf_in", "RF input", "50 ohm, AC coupled", "antenna side, and the test tone in test mode"),
    ("rf_out", "RF output", "50 ohm, AC coupled", "to the phase shifter; the detector taps it"),
    ("vcc", "supply", "{vcc}", "amplifier, bias, detector, mux and level-shifter outputs"),
    ("vdd_dig", "supply", "{vdd_dig}", "tap_ctrl and the level-shifter inputs"),
    ("gnd", "ground", "0 V", "ground of the rf_in pad group, the reference of rf_in"),
    ("gnd_o", "ground", "0 V", "ground of the rf_out pad group, the reference of rf_out; joined to gnd only on chip"),
    ("sub", "substrate", "0 V", "substrate tie of every npn and nmos"),
    ("iref", "current input", "100 uA into the pin", "bias reference"),
    ("clk", "logic input", "vdd_dig", "tap_ctrl clock, up to 50 MHz"),
    ("rst_n", "logic input", "vdd_dig", "asynchronous reset, active low"),
    ("test_en", "logic input", "vdd_dig", "enables the test path"),
    ("sel0", "logic input", "vdd_dig", "selection, low bit"),
    ("sel1", "logic input", "vdd_dig", "selection, high bit"),
    ("test", "analog", "0 V to vcc", "test pin, high impedance while test_en is low"),
]

SELECTIONS = [
    ("0", "0", "0", "collector-current sense", "current into the pin forced to 1.0 V, (Ic1 + Ic3)/100"),
    ("0", "1", "1", "detector (det)", "voltage, high-impedance voltmeter"),
    ("1", "0", "2", "dummy (dm)", "voltage, high-impedance voltmeter"),
    ("1", "1", "3", "nothing", "pin idle"),
]


def volts(value):
    return f"{value:.1f}" if value == round(value, 1) else f"{value:g}"


def supply_range(corners, key):
    values = [corner[key] if key in corner else corner["params"][key] for corner in corners.values()]
    return min(values), max(values)


def introduction(run, text):
    comment = textwrap.fill(f"Generated by tools/datasheet.py (make datasheet) from {text}. Edits here are "
                            "overwritten.", width=96, initial_indent=".. ", subsequent_indent="   ")
    verdicts = f"SIGNOFF {run.report['verdict']} for prism_tap and SIGNOFF {run.core_report['verdict']} for tap_core"
    return f"""\
{comment}

{heading("prism-tap datasheet", "=")}

prism-tap is the receive amplifier of one element of a dense 60 GHz phased-array chip on IHP
SG13G2. Two npn13G2 cascode stages give the gain from 57 to 64 GHz. The matching is lumped and
ground-aware: every inductor is a four-terminal shielded model (main winding, shorted shield
winding, return-path inductance), and each stage's ground taps are nets of their own, joined
only through those return reactances. The bias comes from a 100 uA reference through a
degenerated npn mirror with rppd-ballasted replicas. Nothing is trimmed.

For production test, a square-law HBT detector with a matched dummy taps the output, and a
mirror senses the collector currents of both stages at 1/100. The test-mode logic tap_ctrl
puts one of them on the test pin through sg13_hv transmission gates, so a tester can infer the
gain from DC readings without an RF probe.

The core (both cascodes, bias, detector and mux) is drawn as tap_core, and the probe pads, ground
planes, decap sites and stage-1 feed resistor as tap_frame. The floorplan places both with a
reserved footprint for each inductor, which stays a model on its footprint. Every strap between
the pieces is drawn, and its inductance and capacitance come from its drawn length and width, as
does the inductance of every RF, emitter and ground-tap route inside tap_core.

{fill(f"Every figure below comes from {text}, which ended {verdicts}, or from the model that "
       f"its ``model`` bench built in the same run. Each table and plot says whether a figure comes "
       f"from the extracted core, the schematic, the model or tap_ctrl's own testbenches and flow. "
       + unmet_sentence(run.status, run.specs))}

.. code-block:: text

{indent(DIAGRAM)}
"""


def fill(text, prefix=""):
    return textwrap.fill(" ".join(text.split()), width=96, initial_indent=prefix, subsequent_indent=prefix,
                         break_on_hyphens=False, break_long_words=False)


def indent(text, spaces=3):
    return "\n".join((" " * spaces + line).rstrip() for line in text.strip("\n").splitlines())


def pins_section(run):
    vcc = "{} to {} V".format(*map(volts, supply_range(run.corners, "vdd")))
    vdd_dig = "{} to {} V".format(*map(volts, supply_range(run.corners, "vdd_dig")))
    rows = [(f"``{name}``", kind, level.format(vcc=vcc, vdd_dig=vdd_dig), use) for name, kind, level, use in PINS]
    return f"""\
{heading("Pins", "-")}

{list_table(("pin", "kind", "level", "use"), rows, (10, 14, 22, 54))}

With ``test_en`` high, ``sel1`` and ``sel0`` choose what reaches ``test``. With ``test_en`` low
nothing is selected, whatever ``sel``.

{list_table(("sel1", "sel0", "sel", "path to test", "reading"), SELECTIONS, (8, 8, 8, 26, 50))}
"""


def conditions_section(run):
    vcc = supply_range(run.corners, "vdd")
    vdd_dig = supply_range(run.corners, "vdd_dig")
    temp = supply_range(run.corners, "temp")
    typical = run.corners["tt"]
    feed_nh, feed_ohm = supply_feed()
    rows = [
        ("supply, ``vcc``", volts(vcc[0]), volts(typical["vdd"]), volts(vcc[1]), "V"),
        ("logic supply, ``vdd_dig``", volts(vdd_dig[0]), volts(typical["params"]["vdd_dig"]), volts(vdd_dig[1]), "V"),
        ("die temperature", f"{temp[0]:g}", f"{typical['temp']:g}", f"{temp[1]:g}", "C"),
        ("reference current into ``iref``", DASH, "100", DASH, "uA"),
        ("``clk``", DASH, DASH, "50", "MHz"),
    ]
    corners = []
    for name, corner in run.corners.items():
        devices = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
        corners.append((f"``{name}``", corner["process"], *devices, volts(corner["vdd"]),
                        volts(corner["params"]["vdd_dig"]), f"{corner['temp']:g}"))
    return f"""\
{heading("Operating conditions", "-")}

{list_table(("condition", "min", "typ", "max", "unit"), rows, (40, 15, 15, 15, 15))}

{fill(f"Every figure assumes that ``vcc`` is fed through {feed_nh:g} nH and {feed_ohm:g} ohm of bondwire "
       "and pad (benches/supplies.inc), which the robust bench varies from 0 to 1 nH. Whether the amplifier "
       "oscillates after a kick depends on that feed.")}

The sign-off has four corners, each a process corner of the MOS devices with the kit's
resistor, capacitor and HBT corners, at the edges of the supply and temperature ranges.

{list_table(("corner", "MOS", "resistor", "capacitor", "HBT", "vcc (V)", "vdd_dig (V)", "temperature (C)"), corners)}
"""


def row_line(name, spec, cells, source, status):
    label = f"``{name}``" + (" (stretch)" if spec.get("stretch") else "")
    values = [cell(cells.get(corner)) for corner in CORNERS]
    return (label, escape(spec.get("about", "")), bound(spec), spec.get("unit", ""), *values, source, status)


def electrical_section(run, text):
    header = ("row", "figure", "limit", "unit", *CORNERS, "from", "status")
    widths = (12, 34, 9, 5, 7, 7, 7, 7, 8, 6)
    specification, project, logic = [], [], []
    for name, spec in run.specs.items():
        line = row_line(name, spec, run.cells[name], run.source(name, spec), run.status[name])
        if run.no_corners(spec):
            logic.append((f"``{name}``", escape(spec["about"]), bound(spec), spec.get("unit", ""),
                          cell(run.cells[name]["tt"]), run.source(name, spec), run.status[name]))
        elif name in run.locked:
            specification.append(line)
        else:
            project.append(line)
    for name, spec in run.core_specs.items():
        source = f"{run.core_views[name]} tap_core alone"
        project.append(row_line(name, spec, run.core_cells[name], source, run.core_status[name]))

    model_rows = model_table(run)
    samples = " or ".join(sorted({str(spec["samples"]) for spec in run.specs.values() if "samples" in spec}))
    return f"""\
{heading("Electrical characteristics", "-")}

{fill(f"Each cell is the worst value at that corner in {text}, over the mismatch samples where "
       f"the row has them ({samples} fixed seeds). A dash marks a corner where the row is not judged. "
       f"The status is the run's own. A stretch row is printed and gates nothing.")}

The rows of the specification:

{list_table(header, specification, widths)}

The ``vce`` row covers the operating point and the -22 dBm tone only. The project's row
``vce_kick`` holds the same limit over a 6 ns run after a kick at the input.

The project's own rows, for the passive models, the sense reading, ringing, compression and the
test-mode path through tap_ctrl, and the one row that the tap_core sign-off holds on its
extracted netlist:

{list_table(header, project, widths)}

tap_ctrl has no process corner of its own here. Its testbenches run in Icarus, and its flow
times the slow and fast corners of the cell library itself, so each row has one figure:

{list_table(("row", "figure", "limit", "unit", "value", "from", "status"), logic, (14, 46, 10, 6, 8, 10, 6))}

{heading("Model beside the transistors", "~")}

The model cascades the two stages as two-ports measured on the extracted core at the corner,
with each stage's noise parameters and its compression fitted from tone runs. Its figures are
printed beside the transistors' wherever both exist. The model bench also simulates the whole
amplifier at the same corner, and its S21 and NF are the transistor figures that the model is
held against (row ``model_s21``).

{model_rows}
"""


def model_table(run):
    model, cells = run.model, run.cells
    rows = [
        ("S21 at 60 GHz (dB)", "model", [model[c]["s21_model_60g_db"] for c in CORNERS]),
        ("", "transistors, model bench", [model[c]["s21_transistor_60g_db"] for c in CORNERS]),
        ("", "transistors, ``sp`` (row ``s21``)", [cells["s21"].get(c) for c in CORNERS]),
        ("worst S11, 57 to 64 GHz (dB)", "model", [model[c]["s11_model_max_db"] for c in CORNERS]),
        ("", "transistors, ``sp`` (row ``s11``)", [cells["s11"].get(c) for c in CORNERS]),
        ("ripple, 57 to 64 GHz (dB)", "model", [model[c]["ripple_model_db"] for c in CORNERS]),
        ("", "transistors, ``sp`` (row ``ripple``)", [cells["ripple"].get(c) for c in CORNERS]),
        ("NF at 60 GHz (dB)", "model", [model[c]["nf_model_60g_db"] for c in CORNERS]),
        ("", "transistors, model bench", [model[c]["nf_transistor_60g_db"] for c in CORNERS]),
        ("", "transistors, ``noise`` (row ``nf``)", [cells["nf"].get(c) for c in CORNERS]),
        (f"gain drop at {COMPRESS_DBM:g} dBm (dB)", "model", [model[c]["gain_drop_22_db"] for c in CORNERS]),
        ("", "transistors, ``compress`` (row ``compress``)", [cells["compress"].get(c) for c in CORNERS]),
        ("input P1dB (dBm)", "model (row ``p1db``)", [model[c]["ip1db_dbm"] for c in CORNERS]),
        ("IIP3 (dBm)", "model (row ``iip3``)", [model[c]["iip3_dbm"] for c in CORNERS]),
    ]
    lines = [(figure, source, *(cell(value) for value in values)) for figure, source, values in rows]
    return list_table(("figure", "from", *CORNERS), lines, (26, 30, 11, 11, 11, 11))


def procedure_section(run, text):
    infer = run.infer
    coupling = tester.COUPLING_RATIO
    rail_mv = tester.RAIL_MARGIN_V * 1e3
    example = worked_example(infer["tt"])

    readings = []
    for corner in CORNERS:
        values = infer[corner]
        readings.append((f"``{corner}``", volts(values["infer_vcc_v"]), f"{values['infer_temp_c']:g}",
                         f"{values['dm_off_v']:.6f}", f"{values['det_off_v']:.6f}", f"{values['det_on_v']:.6f}",
                         f"{values['inferred_gain_db']:.2f}", f"{values['s21_60g_db']:.2f}",
                         f"{values['gain_error_db']:.3f}", f"{values['dm_tone_db']:.3f}"))
    timing = [(f"``{c}``", f"{infer[c]['pin_tau_ns']:.2f}", f"{infer[c]['settle_ns']:.1f}") for c in CORNERS]
    sense = [(f"``{c}``", f"{run.op[c]['stage1_ma']:.3f}", f"{run.op[c]['stage2_ma']:.3f}",
              f"{run.op[c]['sense_ua']:.1f}", f"{run.op[c]['sense_error_pct']:.2f}",
              f"{run.mode[c]['sense_ua']:.1f}", f"{run.mode[c]['sense_error_pct']:.2f}") for c in CORNERS]
    mismatch = run.specs["infer_mismatch"]
    return f"""\
{heading("Test mode", "-")}

The detector pair Qd and Qdm is biased at the same current, and Qd sees rf_out through a
cap_cmim divider. An amplitude v at Qd's base raises its mean collector current by the factor
I0(v/VT), while the dummy stays at rest. Both outputs have a 500 MHz pole. The tester reads det
and dm at ``test`` with the RF off and with a {run.tone_dbm:g} dBm 60 GHz tone at rf_in, and the
ratio of the four load drops cancels the loads, the bias current and the pair's area mismatch.
Nothing is trimmed, so every constant of the procedure is a design value.

tap_ctrl synchronises ``test_en`` and ``sel`` in two flops each and takes a code only once it has
held for two clocks. A selection is therefore made on the fourth clock edge after a settled
change of the inputs, with the whole third clock all off, and the first selection after
``rst_n`` is released is made on the sixth edge. At 50 MHz, four clocks are 80 ns. After
that, a reading needs five time constants of the loaded pin, which the ``infer`` bench measures
at each corner with the pin's pad, the kit's ESD diodes and the tester's probe needle and trace.
The tester's cable and channel behind its relay slow the pin further, so a real reading waits
longer than the bench does.

{list_table(("corner", "pin time constant (ns)", "five time constants (ns)"), timing, (30, 35, 35))}

{heading("Tester procedure", "~")}

The procedure is ``infer_gain_db`` in ``prism_tap/tester.py``.

#. Apply ``vcc``, ``vdd_dig`` and 100 uA into ``iref``, and measure ``vcc`` at the pin.
#. Pulse ``rst_n`` low, with ``clk`` running.
#. Set ``test_en`` high.
#. Set sel = 2 (dm) and wait for six clocks after the reset, or four after a change of ``sel``.
   The pin then settles from 0 V, which takes longer than the five pin time constants of the
   later readings (see below).
#. Read V_dm,off with the RF off.
#. Set sel = 1 (det), wait four clocks and five pin time constants, and read V_det,off with
   the RF off.
#. Turn on the {run.tone_dbm:g} dBm 60 GHz tone at rf_in, wait five pin time constants, and read
   V_det,on.
#. Set sel = 2 again, wait four clocks and five pin time constants, and read V_dm,on with the
   tone still on.
#. Compute the gain from the four readings, ``vcc``, the die temperature and the known input
   power, as below.

The readings give

.. code-block:: text

   I0(u) = [(vcc - V_det,on) / (vcc - V_dm,on)] / [(vcc - V_det,off) / (vcc - V_dm,off)]

and u is solved by bisection. The base amplitude is v = u VT, with VT = kT/q at the die
temperature. The output amplitude is v divided by the effective coupling from rf_out to an
ideal square-law junction, {coupling:g}, which is the divider's ratio times what Qd's emitter
resistance and base input leave of it. The output power into {tester.LOAD_OHMS:g} ohm, less the
known input power, is the gain.

{example}

The procedure rejects a set of readings in these cases:

* a reading that is missing, not a number or not finite
* ``vcc`` outside {tester.VCC_RANGE_V[0]:g} to {tester.VCC_RANGE_V[1]:g} V, or a die temperature
  outside {tester.TEMP_RANGE_C[0]:g} to {tester.TEMP_RANGE_C[1]:g} C
* a reading outside 0 V to ``vcc``, or within {rail_mv:g} mV of either rail
* a ratio below 1 by more than {tester.RATIO_TOLERANCE:g}, so det and dm are swapped or the
  tone reaches the dummy
* u below {tester.U_MIN:g}, so the tone is not seen (RF off, or no gain)
* u above {tester.U_MAX:g}, beyond the detector's square-law range

{heading("Collector-current sense", "~")}

With sel = 0 the sense mirror's output reaches ``test``. The tester forces the pin to 1.0 V and
reads the current into it, which is (Ic1 + Ic3)/100, the stage currents scaled by one-unit sense
devices beside Q1 and Q3. A reading far from its expected value flags a bias fault. The ``op``
bench forces the pin through 100 ohm with the enables driven directly, and the ``mode`` bench
does the same with tap_ctrl selecting (worst of its two sense selections).

{list_table(("corner", "stage 1 (mA)", "stage 2 (mA)", "pin, op (uA)", "error, op (%)", "pin, mode (uA)", "error, mode (%)"), sense)}

{heading("The sign-off bench against the tester", "~")}

{fill(f"The ``infer`` bench runs the procedure on the extracted core at every corner, and on "
       f"{mismatch['samples']} mismatch samples at {' and '.join(judged_corners(mismatch))} for row "
       f"``infer_mismatch``. Its readings at each corner, from {text}, are below. The inferred gain is "
       f"held against S21 at 60 GHz from the bench's own small-signal deck.")}

{list_table(("corner", "vcc (V)", "die (C)", "V_dm,off (V)", "V_det,off (V)", "V_det,on (V)", "inferred (dB)", "S21 (dB)", "error (dB)", "dm tone (dB)"), readings)}

The bench departs from the tester in a few ways, mostly to save CPU time:

* V_dm,on is the RF-off reading of dm. The bench watches the deselected dm node during the tone
  instead, and fails if the shift would move the inferred gain by more than
  {DM_TONE_LIMIT_DB:g} dB. The last column gives that effect.
* The bench takes its small-signal figures (S21 and the pin's time constant) from a separate
  deck, because d_cosim serves Icarus for one analysis a run. Every reading then comes from one
  transient in which tap_ctrl selects dm, then det, before the tone comes on.
* Each RF-off reading is the mean over the last 2 ns of its selection, and the RF-on reading the
  mean over 0.5 ns after five pin time constants. The bench refuses a reading taken while the
  wrong gate, or a second gate, is on.
* The die temperature is the simulation's, exactly. A tester must know it, because VT scales u.
* The pin load leaves out the tester's cable and channel, which only slow the settling.

{first_reading(run)}
"""


def first_reading(run):
    """The first reading after the idle pin, against the mode bench's settled det and dm."""
    infer = {c: 1e3 * abs(run.infer[c]["dm_off_v"] - run.infer[c]["det_off_v"]) for c in CORNERS}
    mode = {c: 1e3 * abs(run.mode[c]["dm_pin_v"] - run.mode[c]["det_pin_v"]) for c in CORNERS}
    worst_corner = max(infer, key=infer.get)
    return fill(
        f"Before the first selection the pin sits near 0 V, so the dummy, read first, is held for ten pin "
        f"time constants. At the nominal corners, where the pair is matched, V_dm,off and V_det,off then "
        f"differ by {span(list(infer.values()))} mV ({infer[worst_corner]:.2f} mV at {worst_corner}), while "
        f"the ``mode`` bench, whose selections last longer, reads dm and det at the pin within "
        f"{max(mode.values()) * 1e3:.1g} uV of each other at every corner. The difference cancels in the "
        f"bench's ratio, because V_dm,on is V_dm,off there. A tester that reads V_dm,on afresh should let "
        f"the pin settle after the first selection for longer than after the later ones.")


def worked_example(values):
    vcc, temp_c, pin_dbm = values["infer_vcc_v"], values["infer_temp_c"], values["infer_pin_dbm"]
    drops = {name: vcc - values[name] for name in ("det_off_v", "dm_off_v", "det_on_v", "dm_on_v")}
    ratio = (drops["det_on_v"] / drops["dm_on_v"]) / (drops["det_off_v"] / drops["dm_off_v"])
    u = tester.bessel_argument(ratio)
    vt = tester.thermal_voltage(temp_c)
    v_out = u * vt / tester.COUPLING_RATIO
    pout_dbm = 10 * math.log10(v_out ** 2 / (2 * tester.LOAD_OHMS) / 1e-3)
    gain = tester.infer_gain_db(vcc=vcc, temp_c=temp_c, pin_dbm=pin_dbm, **{n: values[n] for n in drops})
    if abs(gain - values["inferred_gain_db"]) > 1e-3 or abs(pout_dbm - pin_dbm - gain) > 1e-9:
        raise InputError(f"the tester procedure gives {gain:.4f} dB from the tt readings, and the run "
                         f"printed {values['inferred_gain_db']:.4f} dB, so prism_tap/tester.py has changed since the run")
    return fill(f"For example, the run's readings at tt give a ratio of {ratio:.5f}, so u = {u:.4f}. At "
            f"{temp_c:g} C, VT is {vt * 1e3:.3f} mV, so v = {u * vt * 1e3:.3f} mV at Qd's base and "
            f"{v_out * 1e3:.2f} mV at rf_out, which is {pout_dbm:.2f} dBm. Against the {pin_dbm:g} dBm input "
            f"that is {gain:.2f} dB of gain, where S21 is {values['s21_60g_db']:.2f} dB.")


def plots_section(run, text, names):
    core = run.core_report
    try:
        drc = core["checks"]["drc"]["items"][0]["text"]
        lvs = core["checks"]["lvs"]["items"][0]["text"]
        area = number(core["figures"]["tap_core.area_um2"], "tap_core area")
    except (KeyError, IndexError, TypeError):
        raise InputError("tap_core's report.json has no DRC or LVS item, or no area") from None
    layout = fill(f'tap_core as drawn by ``layout/tap_core.tcl`` (the plot is written by ``make layout-png``). '
                  f'In the tap_core run of {text}, DRC gave "{escape(drc)}" and LVS "{escape(lvs)}", on '
                  f'{area:.0f} um² of area.', "   ")
    return f"""\
{heading("Plots", "-")}

.. figure:: {names["sparams"]}

{fill(f"S21 and S11 of the whole amplifier at every corner, from the ``sp`` runs of {text} "
       f"(transistors, extracted core). The model's S21 from the ``model`` bench of the same run is "
       f"dashed. The band is shaded.", "   ")}

.. figure:: {names["noise"]}

{fill(f"Noise figure at every corner from the model over its noise band (lines), with the whole "
       f"amplifier's NF from the model bench's own .noise (points, transistors, extracted core) and the "
       f"``noise`` bench at {', '.join(run.cells['nf'])}, where the row is judged (star), all from {text}.", "   ")}

.. figure:: {names["compression"]}

{fill(f"Output power against available input power at 60 GHz from the model at every corner "
       f"(lines, with its input P1dB marked), and the transistor point at {COMPRESS_DBM:g} dBm from each "
       f"corner's ``compress`` run on the extracted core (points), from {text}.", "   ")}

.. figure:: {names["detector"]}

{fill(f"Detector transfer from the model at every corner, from {text}: the ratio I0(u) that the "
       f"tester forms, less one, against the amplitude at Qd's base. The points are the model bench's "
       f"stage-2 tone runs on the extracted core, and the lines the law I0(v/(n VT)) that the model fits "
       f"at the lowest level, where the tester works. The higher points leave the square law.", "   ")}

.. figure:: tap_core_layout.png
   :width: 480px

{layout}
"""


def run_notes(run):
    """The sign-off's notes, each once with the checks that printed it, less the rows' reasons."""
    rows = set(run.specs) | set(run.core_specs)
    notes = {}
    for label, report in (("prism_tap", run.report), ("tap_core", run.core_report)):
        for check, result in report["checks"].items():
            for note in result.get("notes", []) if isinstance(result, dict) else []:
                head = note.split(":", 1)[0]
                if head in rows or STRETCH_NOTE.match(note):
                    continue
                notes.setdefault(note, []).append(f"{label} {check}")
    return [f"{escape(note)} ({', '.join(where)})" for note, where in notes.items()]


def caveats_section(run):
    lines = []
    for name, spec in run.specs.items():
        if run.no_corners(spec):
            continue
        where = " and ".join(judged_corners(spec))
        if "samples" in spec:
            reason = spec.get("reason", "the sign-off runs mismatch at the typical corner unless a row names others")
            lines.append(f"``{name}`` is judged over {spec['samples']} fixed-seed mismatch samples at {where} "
                         f"only ({reason}).")
        elif "corners" in spec:
            lines.append(f"``{name}`` is judged at {where} only, because {spec['reason']}.")
    bullet = "\n".join(fill(f"* {line}", "").replace("\n", "\n  ") for line in lines)
    noted = "\n".join(fill(f"* {line}", "").replace("\n", "\n  ") for line in run_notes(run))
    return f"""\
{heading("Not run, and estimated", "-")}

The input P1dB and IIP3 rows are the model's. The model was held against a transistor sweep of
the extracted core at every corner (nine tone levels and two two-tone levels), which is too long
for CI and is not part of this run. Its results are in the design notes ("Model optimistic under
large signal"). The table of the model beside the transistors gives both gain drops at
{COMPRESS_DBM:g} dBm.

Magic extracts capacitance only. The inductance of the routes inside tap_core is not extracted
but estimated from the drawn length of each RF, emitter and ground-tap route (design notes,
introduction). The pad of the test pin is a stated capacitance, because the kit's bondpad model
is empty (design notes, "Test-pin settling with the pin loaded as on the tester").

tap_ctrl's flow runs the kit's DRC deck with its density rules off, so density is left to the
chip's fill and DRC (design notes, "Logic flow"). The crossings of the supply, temperature and
device corners outside the four sign-off corners were run once on the schematic, outside the
sign-off (design notes, "Crossings outside the sign-off corners"), and are not part of this run.

Rows judged at fewer corners than the others:

{bullet}

The sign-off printed these notes on what its checks left out or could not apply:

{noted}
"""


# plots

def save(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    plt.close(figure)
    return buffer.getvalue()


def title(subject, text):
    return subject + "\n" + textwrap.fill(text, 100)


def sparams_plot(run, text):
    figure, (gain, match) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for corner in CORNERS:
        frequency, s11, s21 = run.sparams[corner]
        curves = run.curves[corner]
        gain.plot(frequency / 1e9, 20 * np.log10(abs(s21)), color=COLORS[corner], label=corner)
        gain.plot(curves["frequency_ghz"], curves["s21_model_db"], color=COLORS[corner], ls="--", lw=0.9)
        match.plot(frequency / 1e9, 20 * np.log10(abs(s11)), color=COLORS[corner], label=corner)
    for axis in (gain, match):
        axis.axvspan(57, 64, color="0.9")
        axis.grid(True, lw=0.3)
    gain.plot([], [], color="0.4", ls="--", lw=0.9, label="model S21")
    gain.set_ylabel("S21 (dB)")
    gain.set_ylim(-10, 30)
    match.set_ylabel("S11 (dB)")
    match.set_ylim(-25, 0)
    match.set_xlabel("frequency (GHz)")
    match.set_xlim(20, 120)
    gain.legend(fontsize=7, ncol=5, loc="lower center")
    gain.set_title(title("prism-tap S-parameters, extracted core", text), fontsize=8)
    figure.tight_layout()
    return save(figure)


def noise_plot(run, text):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        curves = run.curves[corner]
        axis.plot(curves["noise_ghz"], curves["nf_model_db"], color=COLORS[corner], label=f"{corner}, model")
        axis.plot(curves["noise_ghz"], curves["nf_transistor_db"], "o", ms=3.5, color=COLORS[corner])
    for corner, value in run.cells["nf"].items():
        axis.plot([60], [value], "*", ms=11, color=COLORS[corner], mec="k", mew=0.5,
                  label=f"{corner}, noise bench at 60 GHz")
    axis.plot([], [], "o", ms=3.5, color="0.4", label="transistors, model bench")
    axis.axvspan(57, 64, color="0.9")
    axis.grid(True, lw=0.3)
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.35 * (high - low))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    axis.set_title(title("prism-tap noise figure, model and extracted core", text), fontsize=8)
    figure.tight_layout()
    return save(figure)


def compression_plot(run, text):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        curves = run.curves[corner]
        axis.plot(curves["input_dbm"], curves["output_dbm"], color=COLORS[corner], label=f"{corner}, model")
        axis.plot([COMPRESS_DBM], [run.compress[corner]["pout_dbm"]], "o", ms=6, color=COLORS[corner], mec="k",
                  mew=0.5)
        p1db = run.model[corner]["ip1db_dbm"]
        if curves["input_dbm"][0] <= p1db <= curves["input_dbm"][-1]:
            axis.plot([p1db], [np.interp(p1db, curves["input_dbm"], curves["output_dbm"])], "x", ms=7,
                      color=COLORS[corner])
    axis.plot([], [], "o", ms=6, color="0.4", mec="k", mew=0.5, label=f"transistors, compress bench at {COMPRESS_DBM:g} dBm")
    axis.plot([], [], "x", ms=7, color="0.4", label="model input P1dB")
    axis.axvline(COMPRESS_DBM, color="0.5", lw=0.6, ls=":")
    axis.grid(True, lw=0.3)
    axis.set_xlabel("available input power at 60 GHz (dBm)")
    axis.set_ylabel("output power into 50 ohm (dBm)")
    axis.legend(fontsize=7)
    axis.set_title(title("prism-tap output power, model and extracted core", text), fontsize=8)
    figure.tight_layout()
    return save(figure)


def detector_plot(run, text):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        curves = run.curves[corner]
        ideality = run.model[corner]["detector_ideality"]
        # I0(u) - 1 on log axes, where the square law is a slope of two
        shown = curves["law_base_v"] > 0
        axis.loglog(curves["law_base_v"][shown] * 1e3, curves["law_ratio"][shown] - 1, color=COLORS[corner],
                    label=f"{corner}, law with n = {ideality:.3f}")
        axis.loglog(curves["measured_base_v"] * 1e3, curves["measured_ratio"] - 1, "o", ms=4, color=COLORS[corner])
    axis.plot([], [], "o", ms=4, color="0.4", label="stage-2 tone runs")
    axis.grid(True, which="both", lw=0.3)
    axis.set_xlabel("amplitude at Qd's base (mV)")
    axis.set_ylabel("readout ratio less one, I0(u) - 1")
    axis.legend(fontsize=7)
    axis.set_title(title("prism-tap detector transfer, model of the extracted core", text), fontsize=8)
    figure.tight_layout()
    return save(figure)


PLOTS = {
    "sparams": ("datasheet_sparams.png", sparams_plot),
    "noise": ("datasheet_noise.png", noise_plot),
    "compression": ("datasheet_compression.png", compression_plot),
    "detector": ("datasheet_detector.png", detector_plot),
}


def datasheet(run, text):
    names = {key: name for key, (name, _) in PLOTS.items()}
    parts = (introduction(run, text), pins_section(run), conditions_section(run), electrical_section(run, text),
             procedure_section(run, text), plots_section(run, text, names), caveats_section(run))
    images = {name: draw(run, text) for name, draw in PLOTS.values()}
    return "\n".join(parts), images


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run.")
    parser.add_argument("run", type=Path, help="the prism_tap run, for example build/signoff/prism_tap")
    parser.add_argument("core", type=Path, help="the tap_core run, for example build/signoff/tap_core")
    parser.add_argument("text", help="a short text naming the run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "prism_tap.toml")
    parser.add_argument("--core-config", type=Path, default=ROOT / "signoff" / "tap_core.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(arguments)

    # everything is read and drawn before anything is written, so a bad input leaves the old datasheet
    try:
        run = Run(args.run, args.core, args.config, args.core_config)
        text, images = datasheet(run, args.text)
    except (InputError, tester.ReadingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    for name, data in images.items():
        (args.out.parent / name).write_bytes(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
