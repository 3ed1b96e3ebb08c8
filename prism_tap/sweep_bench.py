"""The large-signal sweep: the whole amplifier's input P1dB and IIP3 beside the model's."""

import csv
import json
import sys
from pathlib import Path

import numpy as np

from prism_tap import large_signal
from prism_tap.model import bench as model_bench
from prism_tap.model.compression import dbm_of_peak, emf_of_dbm
from prism_tap.model.networks import ResultError, read_table
from prism_tap.ngspice import ROOT, RunError, Runner

DECKS = ROOT / "benches" / "sweep"
RESULTS = ROOT / "build" / "sweep"

TONE_HZ = 60e9
TWO_TONE_HZ = (59.5e9, 60.5e9)

# Available input power of the single tone, the first the small-signal reference. The steps
# are 1.5 dB around the transistors' input P1dB at the corners (-19.4 to -16.2 dBm).
TONE_DBM = (-50.0, -25.0, -23.0, -21.0, -19.5, -18.0, -16.5, -15.0, -13.0)

# Available power of each of the two tones. The IIP3 is read at the lower level, and the
# upper one gives the slope of the third-order products.
TWO_TONE_DBM = (-34.0, -28.0)

# The single tone is read over its last ten cycles, and again over the ten cycles ending at
# 2.5 ns for what settling is left, as in the compress bench. The two tones are read over
# their last 2 ns, two beat periods that hold a whole number of cycles of every product, and
# again over the 2 ns before.
TONE_WINDOW_S = 10 / TONE_HZ
TONE_EARLY_S = 2.5e-9
TWO_TONE_WINDOW_S = 2e-9

NODES = ("v_out", "v(xdut.b3)", "v(xdut.gnd_s2)")


def read_run(data, stop):
    table = read_table(data, NODES)
    if table["time"][-1] < stop * (1 - 1e-9):
        raise ResultError(f"{data}: the transient ends at {table['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    return table


def fundamental(table, wave, stop):
    return large_signal.tone_amplitudes(table["time"], wave, (TONE_HZ, 2 * TONE_HZ, 3 * TONE_HZ), stop,
                                        TONE_WINDOW_S)[0]


def single_tones(runner):
    points = []
    for index, level in enumerate(TONE_DBM):
        data = runner.run(f"tone{index}", DECKS / "tone.sp", "tone.txt",
                          parameters={"drive_v": float(emf_of_dbm(level)), "tone_hz": TONE_HZ})
        table = read_run(data, 5e-9)
        stop = table["time"][-1]
        out = fundamental(table, table["v_out"], stop)
        early = fundamental(table, table["v_out"], TONE_EARLY_S)
        b3 = fundamental(table, table["v(xdut.b3)"] - table["v(xdut.gnd_s2)"], stop)
        points.append({"level_dbm": level, "out_v": abs(out), "b3_v": abs(b3),
                       "settle_db": float(20 * np.log10(abs(out) / abs(early)))})
    return points


def two_tones(runner):
    frequencies = large_signal.two_tone_frequencies(*TWO_TONE_HZ)
    points = []
    for index, level in enumerate(TWO_TONE_DBM):
        parameters = {"drive_v": float(emf_of_dbm(level)), "tone1_hz": TWO_TONE_HZ[0], "tone2_hz": TWO_TONE_HZ[1]}
        data = runner.run(f"two_tone{index}", DECKS / "two_tone.sp", "tone.txt", parameters=parameters)
        table = read_run(data, 7e-9)
        stop = table["time"][-1]
        readings = []
        for end in (stop, stop - TWO_TONE_WINDOW_S):
            amplitudes = large_signal.tone_amplitudes(table["time"], table["v_out"], frequencies, end,
                                                      TWO_TONE_WINDOW_S)[:4]
            readings.append((amplitudes, large_signal.iip3_dbm(level, amplitudes)))
        (amplitudes, (iip3, sides)), (_, (iip3_early, _)) = readings
        points.append({"level_dbm": level, "output_dbm": dbm_of_peak(np.abs(amplitudes)).tolist(),
                       "iip3_dbm": iip3, "iip3_sides_dbm": list(sides), "settle_db": iip3 - iip3_early})
    return points


def figures(tones, pairs, model):
    gains = large_signal.gains_db([p["level_dbm"] for p in tones], [p["out_v"] for p in tones])
    ip1db = large_signal.p1db_dbm([p["level_dbm"] for p in tones], gains)
    lowest = pairs[0]
    slope = large_signal.product_slope([p["level_dbm"] for p in pairs],
                                       [np.mean(p["output_dbm"][2:]) for p in pairs])
    return {
        "ip1db_transistor_dbm": ip1db,
        "ip1db_model_dbm": model["ip1db_dbm"],
        "ip1db_error_db": model["ip1db_dbm"] - ip1db,
        "iip3_transistor_dbm": lowest["iip3_dbm"],
        "iip3_model_dbm": model["iip3_dbm"],
        "iip3_error_db": model["iip3_dbm"] - lowest["iip3_dbm"],
        "iip3_lower_dbm": lowest["iip3_sides_dbm"][0],
        "iip3_upper_dbm": lowest["iip3_sides_dbm"][1],
        "iip3_model_lower_dbm": model["iip3_lower_dbm"],
        "iip3_model_upper_dbm": model["iip3_upper_dbm"],
        "iip3_model_single_tone_dbm": model["iip3_single_tone_dbm"],
        "iip3_high_level_dbm": pairs[-1]["iip3_dbm"],
        "product_slope": slope,
        "gain_small_db": float(gains[0]),
        "gain_drop_22_model_db": model["gain_drop_22_db"],
        "tone_settle_db": max((p["settle_db"] for p in tones), key=abs),
        "two_tone_settle_db": max((p["settle_db"] for p in pairs), key=abs),
        "s21_error_db": model["s21_error_db"],
        "model_cpu_s": model["cpu_s"],
    }


def main():
    environment_value = model_bench.environment_value
    try:
        corner = environment_value("SIGNOFF_CORNER")
        folder = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER"))
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        temp_c = float(environment_value("SIGNOFF_TEMP"))
        results = RESULTS / f"{corner}.json"
        results.unlink(missing_ok=True)

        model_bench.check_nodes(netlist.read_text(), model_bench.DETECTOR_NODES)
        model = model_bench.simulate(Runner(folder / "model", header, netlist, includes=model_bench.SHARED), temp_c)
        runner = Runner(folder, header, netlist, includes=model_bench.SHARED)
        tones = single_tones(runner)
        pairs = two_tones(runner)
        values = figures(tones, pairs, model)
        values["cpu_s"] = runner.cpu_s
        bad = [name for name, value in values.items() if not np.isfinite(value)]
        if bad:
            raise ResultError(f"not finite: {', '.join(bad)}")
    except (ResultError, RunError, OSError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    RESULTS.mkdir(parents=True, exist_ok=True)
    results.write_text(json.dumps({"corner": corner, "figures": values, "tone": tones, "two_tone": pairs},
                                  indent=1) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


# summary of the corners

COLUMNS = (("corner", None), ("P1dB transistors (dBm)", "ip1db_transistor_dbm"),
           ("P1dB model (dBm)", "ip1db_model_dbm"), ("P1dB model less transistors (dB)", "ip1db_error_db"),
           ("IIP3 transistors (dBm)", "iip3_transistor_dbm"), ("IIP3 model (dBm)", "iip3_model_dbm"),
           ("IIP3 model less transistors (dB)", "iip3_error_db"))


def summary(corners):
    """Table of the corners' results files; a corner without its file fails."""
    rows = []
    for corner in corners:
        path = RESULTS / f"{corner}.json"
        try:
            values = json.loads(path.read_text())["figures"]
            rows.append([corner] + [float(values[key]) for _, key in COLUMNS[1:]])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ResultError(f"{path}: no sweep result ({error})") from None
    with open(RESULTS / "results.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow([key or "corner" for _, key in COLUMNS])
        writer.writerows([[row[0]] + [f"{value:.3f}" for value in row[1:]] for row in rows])
    widths = [max(len(title), 9) for title, _ in COLUMNS]
    lines = ["  ".join(title.rjust(width) for (title, _), width in zip(COLUMNS, widths))]
    for row in rows:
        cells = [row[0]] + [f"{value:.2f}" for value in row[1:]]
        lines.append("  ".join(cell.rjust(width) for cell, width in zip(cells, widths)))
    return "\n".join(lines)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        try:
            print(summary(sys.argv[2:]))
        except ResultError as error:
            print(f"sweep: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
