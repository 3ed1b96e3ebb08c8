"""The model bench: block simulations of the core at the corner, then the scikit-rf model."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from prism_tap import large_signal
from prism_tap.model import compression, detector, networks
from prism_tap.ngspice import RunError, Runner
from prism_tap.model.networks import ResultError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SHARED = [ROOT / "benches" / "supplies.inc", ROOT / "benches" / "testpin.inc"]
SPLIT = DECKS / "split.inc"

TONE_HZ = 60e9
BAND_HZ = (57e9, 64e9)

# Source impedances of the noise runs, R and X in ohm at the tone. The reactances are ideal L
# and C sized at the tone, so the Lane fit is only well conditioned in a band around it (the
# noise decks sweep 50 to 70 GHz): far below, both fall towards the 50 ohm source.
NOISE_SOURCES = ((50, 0), (25, 0), (100, 0), (50, 50), (50, -50))
NO_CAPACITOR_F = 1e-9
RETURN_H = 1e-6

# Drive levels, as the output power that the linear cascade would give. Stage 1 is driven at
# the input levels that reach them, and stage 2 with the drive EMFs of the linear cascade at
# those levels, so both fits cover the same compression at every corner (-35 to -13 dBm in at
# tt). Four levels fix the four coefficients of each stage's fit, and a fifth would put the
# slow_cold run past its 3 CPU minutes.
LINEAR_OUTPUT_DBM = (-16.0, -3.0, 3.0, 6.0)
CURVE_DBM = (-40.0, -10.0)
CURVE_STEP_DB = 0.5

# Two tones 1 GHz apart, each at the available power of the transistor sweep's lowest
# two-tone level. The least-squares fit separates products 1 GHz apart over 1 ns, which read
# within 3% of a 2 ns window on longer runs, so the runs stop at 1.5 ns.
TWO_TONE_HZ = (59.5e9, 60.5e9)
TWO_TONE_DBM = -34.0
TWO_TONE_WINDOW_S = 1e-9

# Probes of the tone runs. The detector's are named as in the extracted core.
STAGE1_NODES = ("v(src)", "v(rf_in)", "v(b3_is)", "v(gnd_s2)")
STAGE2_NODES = ("v(src)", "v(b3_is)", "v(b3)", "v(gnd_s2)", "v_out", "v(vcc)", "v(xdut.xcore.x4_bd)",
                "v(xdut.core_gnd_dc)", "v(xdut.xcore.det)", "v(xdut.xcore.dm)")
READOUT = {"vcc": "v(vcc)", "det": "v(xdut.xcore.det)", "dm": "v(xdut.xcore.dm)"}
DETECTOR_NODES = ("det", "dm", "x4_bd")

# The detector law is fitted where the tester works (-35 dBm in, about -16 dBm out at tt),
# and checked one level up, where it starts to leave the square law
DETECTOR_FIT_DBM = -16.0
DETECTOR_CHECK_DBM = -3.0

def block_run(runner, name, body, output, split=True, parameters=None):
    """One deck of benches/model, with the split fixture unless it is the whole amplifier."""
    return runner.run(name, DECKS / body, output, extra=[SPLIT] if split else [], parameters=parameters)


def check_nodes(netlist, names):
    """The probed nodes of the extracted core, as its subcircuit names them."""
    match = re.search(r"^\.subckt\s+tap_core\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise RunError("the netlist has no tap_core subcircuit")
    missing = [name for name in names if not re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", match.group(1))]
    if missing:
        raise RunError(f"tap_core has no node {', '.join(missing)}")


# block simulations

def sparameters(runner):
    blocks = {}
    for name, body, split in (("stage1", "stage1_sp.sp", True), ("stage2", "stage2_sp.sp", True),
                              ("amp", "amp_sp.sp", False)):
        data = block_run(runner, f"{name}_sp", body, "sparams.txt", split=split)
        blocks[name] = networks.read_sparameters(data, name=name)
    grid = blocks["amp"].f
    for network in blocks.values():
        if not np.array_equal(network.f, grid):
            raise ResultError(f"{network.name}: its frequencies differ from the whole amplifier's")
        networks.at(network, TONE_HZ)
    return blocks


def series_elements(impedance, prefix):
    """Series R, and L or C for the reactance at the tone; 1 nF stands for no capacitor."""
    impedance = complex(impedance)
    if not (np.isfinite(impedance.real) and np.isfinite(impedance.imag)) or impedance.real <= 0:
        raise ResultError(f"{prefix}: {impedance:.4g} ohm has no positive, finite resistance")
    omega = 2 * np.pi * TONE_HZ
    inductance = impedance.imag / omega if impedance.imag > 0 else 0.0
    capacitance = 1 / (omega * -impedance.imag) if impedance.imag < 0 else NO_CAPACITOR_F
    return {f"{prefix}_r": impedance.real, f"{prefix}_l": inductance, f"{prefix}_c": capacitance}


def noise_source(resistance, reactance):
    return series_elements(complex(resistance, reactance), "source")


def noise_factors(runner, name, body, split, sources):
    frequency, factors, admittances = None, [], []
    for index, (resistance, reactance) in enumerate(sources):
        parameters = noise_source(resistance, reactance)
        data = block_run(runner, f"{name}_noise{index}", body, "noise.txt", split=split, parameters=parameters)
        table = networks.read_table(data, ("inoise_spectrum",))
        if frequency is None:
            frequency = table["frequency"]
        elif not np.array_equal(frequency, table["frequency"]):
            raise ResultError(f"{data}: its frequencies differ from the first noise run's")
        factors.append(networks.noise_factor(table["inoise_spectrum"], resistance))
        admittances.append(networks.source_admittance(
            frequency, resistance, parameters["source_l"], parameters["source_c"], RETURN_H))
    return frequency, np.array(factors), np.array(admittances)


def noise_parameters(runner, name, body):
    frequency, factors, admittances = noise_factors(runner, name, body, True, NOISE_SOURCES)
    fits = [networks.lane_fit(admittances[:, index], factors[:, index]) for index in range(len(frequency))]
    fmin, rn, y_opt = (np.array(values) for values in zip(*fits))
    residual = 10 * np.log10(networks.noise_factor_of(fmin, rn, y_opt, admittances) / factors)
    return frequency, fmin, rn, y_opt, float(np.max(np.abs(residual)))


def read_tone(data, names):
    table = networks.read_table(data, names)
    if table["time"][-1] < 2 * compression.CYCLES / TONE_HZ:
        raise ResultError(f"{data}: the transient is shorter than {2 * compression.CYCLES} cycles")
    return table


def fundamental(table, wave):
    time = table["time"]
    return compression.phasor(time, wave, TONE_HZ, time[-1])


def stage1_tones(runner, levels, load):
    points = []
    for index, level in enumerate(levels):
        parameters = {"drive_v": float(compression.emf_of_dbm(level)), "tone_hz": TONE_HZ,
                      **series_elements(load, "load")}
        data = block_run(runner, f"stage1_tone{index}", "stage1_tone.sp", "tone.txt", parameters=parameters)
        table = read_tone(data, STAGE1_NODES)
        out_wave = table["v(b3_is)"] - table["v(gnd_s2)"]
        emf = fundamental(table, table["v(src)"])
        out = fundamental(table, out_wave)
        points.append({
            "level_dbm": level, "emf_v": abs(emf), "in_v": abs(fundamental(table, table["v(rf_in)"])),
            "out_v": abs(out), "gain": out / emf,
            "settle_db": compression.settling_db(table["time"], out_wave, TONE_HZ),
        })
    return points


def readout(table, stop):
    """Mean supply, det and dm over the cycles ending at stop."""
    return {key: compression.window_mean(table["time"], table[column], TONE_HZ, stop)
            for key, column in READOUT.items()}


def stage2_tones(runner, levels, drives):
    points = []
    for index, (level, drive) in enumerate(zip(levels, drives)):
        data = block_run(runner, f"stage2_tone{index}", "stage2_tone.sp", "tone.txt",
                          parameters={"drive_v": drive, "tone_hz": TONE_HZ})
        table = read_tone(data, STAGE2_NODES)
        ground = table["v(gnd_s2)"]
        b3 = fundamental(table, table["v(b3)"] - ground)
        out = fundamental(table, table["v_out"])
        base = fundamental(table, table["v(xdut.xcore.x4_bd)"] - table["v(xdut.core_gnd_dc)"])

        # the readings at rest are the operating point at t = 0, where the tone starts
        stop = table["time"][-1]
        rest = {key: table[column][0] for key, column in READOUT.items()}
        ratio = detector.readout_ratio(rest, readout(table, stop))
        ratio_early = detector.readout_ratio(rest, readout(table, stop - compression.CYCLES / TONE_HZ))

        emf = fundamental(table, table["v(src)"] - table["v(b3_is)"])
        points.append({
            "level_dbm": level, "emf_v": abs(emf), "in_v": abs(b3), "out_v": abs(out), "gain": out / emf,
            "settle_db": compression.settling_db(table["time"], table["v_out"], TONE_HZ),
            "base_v": abs(base), "ratio": ratio, "ratio_settle_pct": 100 * (ratio - ratio_early) / (ratio - 1),
        })
    return points


def two_tone_products(runner, stage2_input, source_to_drive):
    """Each stage's third-order coefficients (lower, upper) from one two-tone run."""
    frequencies = large_signal.two_tone_frequencies(*TWO_TONE_HZ)
    emf = float(compression.emf_of_dbm(TWO_TONE_DBM))
    runs = (("stage1", emf, series_elements(stage2_input, "load"), ("v(src)", "v(b3_is)", "v(gnd_s2)")),
            ("stage2", abs(source_to_drive) * emf, {}, ("v(src)", "v(b3_is)", "v_out")))
    products = {}
    for name, drive, load, nodes in runs:
        parameters = {"drive_v": drive, "tone1_hz": TWO_TONE_HZ[0], "tone2_hz": TWO_TONE_HZ[1], **load}
        data = block_run(runner, f"{name}_two_tone", f"{name}_two_tone.sp", "tone.txt", parameters=parameters)
        table = networks.read_table(data, nodes)
        time = table["time"]
        if name == "stage1":
            drive_wave, output_wave = table["v(src)"], table["v(b3_is)"] - table["v(gnd_s2)"]
        else:
            drive_wave, output_wave = table["v(src)"] - table["v(b3_is)"], table["v_out"]
        amplitudes = [large_signal.tone_amplitudes(time, wave, frequencies, time[-1], TWO_TONE_WINDOW_S)
                      for wave in (drive_wave, output_wave)]
        products[name] = large_signal.third_order_coefficients(amplitudes[0][:2], amplitudes[1][:4])
    return products


# the model

def interstage(blocks):
    """Stage 1's output impedance and stage 2's input impedance at the tone, each against 50 ohm."""
    index = networks.at(blocks["stage1"], TONE_HZ)
    return (complex(networks.output_impedance(blocks["stage1"])[index]),
            complex(networks.input_impedance(blocks["stage2"])[index]))


def linear_cascade(blocks):
    """The model's S-parameters, and its linear voltage transfers at the tone.

    source_to_drive runs from the source EMF to stage 1's open-circuit voltage at the
    interstage, which drives stage 2 through stage 1's output impedance, and drive_to_out from
    there to rf_out into 50 ohm.
    """
    index = networks.at(blocks["stage1"], TONE_HZ)
    model = networks.cascade(blocks["stage1"], blocks["stage2"])
    stage1_output, stage2_input = interstage(blocks)
    source_to_b3 = (1 + model.s[index, 0, 0]) / 2 * networks.voltage_transfer(blocks["stage1"], stage2_input)[index]
    b3_to_out = networks.voltage_transfer(blocks["stage2"])[index]
    divider = stage2_input / (stage1_output + stage2_input)
    return model, complex(source_to_b3 / divider), complex(b3_to_out * divider)


def drive_levels(blocks):
    """Input levels in dBm, and stage 2's drive EMFs that the linear cascade gives at each."""
    model, source_to_drive, _ = linear_cascade(blocks)
    levels = [level - networks.s21_db(model, TONE_HZ) for level in LINEAR_OUTPUT_DBM]
    return levels, (abs(source_to_drive) * compression.emf_of_dbm(np.array(levels))).tolist()


def build(blocks, stage1_points, stage2_points):
    """The cascade, with stage 1 against the source EMF and stage 2 against its drive EMF.

    Stage 1 is loaded by stage 2's linear input impedance at the tone. Stage 2 is driven in
    series with the interstage, behind stage 1's own output impedance, so its base pulls its
    drive down under a large tone and moves vb3 as it does in the amplifier. A fit against
    v(b3) from a 50 ohm source left both out.
    """
    model, source_to_drive, drive_to_out = linear_cascade(blocks)
    stage1 = compression.StageFit.fit([p["emf_v"] for p in stage1_points], [p["gain"] for p in stage1_points])
    stage2 = compression.StageFit.fit([p["emf_v"] for p in stage2_points], [p["gain"] for p in stage2_points])
    return model, compression.Cascade(stage1, stage2, source_to_drive, drive_to_out)


def figures(blocks, noise, stage1_points, stage2_points, products, temp_c):
    model, cascade = build(blocks, stage1_points, stage2_points)
    amp = blocks["amp"]

    # small signal
    s21_model = networks.s21_db(model, TONE_HZ)
    s21_amp = networks.s21_db(amp, TONE_HZ)
    k, delta = networks.rollett(model)
    noise_hz, nf_model = networks.nf_db(model)
    nf_index = int(np.argmin(np.abs(noise_hz - TONE_HZ)))
    if abs(noise_hz[nf_index] - TONE_HZ) > 1e-6 * TONE_HZ:
        raise ResultError("the noise frequencies have no point at the tone")
    values = {
        "s21_model_60g_db": s21_model,
        "s21_transistor_60g_db": s21_amp,
        "s21_error_signed_db": s21_model - s21_amp,
        "s21_error_db": abs(s21_model - s21_amp),
        "ripple_model_db": networks.ripple_db(model, *BAND_HZ),
        "s11_model_max_db": networks.s11_max_db(model, *BAND_HZ),
        "k_model_min": float(k.min()),
        "delta_model_max": float(delta.max()),
        "nf_model_60g_db": float(nf_model[nf_index]),
        "nf_transistor_60g_db": float(noise["amp_nf_db"][nf_index]),
        "stage1_s21_60g_db": networks.s21_db(blocks["stage1"], TONE_HZ),
        "stage2_s21_60g_db": networks.s21_db(blocks["stage2"], TONE_HZ),
    }

    # compression
    ip1db = cascade.ip1db_dbm()
    iip3, iip3_sides = cascade.two_tone_iip3_dbm(products["stage1"], products["stage2"])
    drops = cascade.stage_drops_db(compression.emf_of_dbm(ip1db))
    # The tones' own small-signal gain against the S-parameters. Gear at 0.4 ps reads stage 1
    # about 0.07 dB high, and the fits are taken relative to it, so only compression enters.
    stage1_output, stage2_input = interstage(blocks)
    divider = stage2_input / (stage1_output + stage2_input)
    tone_against_sp = [
        networks.db20(cascade.stage1.g1 / (cascade.source_to_drive * divider)),
        networks.db20(cascade.stage2.g1 / cascade.drive_to_out),
    ]
    values.update({
        "ip1db_dbm": ip1db,
        "iip3_dbm": iip3,
        "iip3_lower_dbm": iip3_sides[0],
        "iip3_upper_dbm": iip3_sides[1],
        "iip3_single_tone_dbm": cascade.iip3_dbm(),
        "gain_drop_22_db": cascade.gain_drop_db(-22.0),
        "am_pm_22_deg": cascade.am_pm_deg(-22.0),
        "p1db_stage1_drop_db": drops[0],
        "p1db_stage2_drop_db": drops[1],
        "p1db_stage": cascade.limiting_stage(ip1db),
        "tone_against_sp_db": float(compression.worst(tone_against_sp)),
        "settle_db": compression.worst(p["settle_db"] for p in stage1_points + stage2_points),
    })

    # detector
    fitted = [p for p, output in zip(stage2_points, LINEAR_OUTPUT_DBM) if output <= DETECTOR_FIT_DBM]
    ideality = detector.fit_ideality([p["base_v"] for p in fitted], [p["ratio"] for p in fitted], temp_c)
    lowest = min(stage2_points, key=lambda p: p["level_dbm"])
    coupling = lowest["base_v"] / lowest["out_v"]
    check = stage2_points[LINEAR_OUTPUT_DBM.index(DETECTOR_CHECK_DBM)]
    law_base = detector.base_amplitude(check["ratio"], ideality, temp_c)
    values.update({
        "coupling_ratio": coupling,
        "detector_ideality": ideality,
        "effective_coupling": coupling / ideality,
        "detector_law_error_db": float(networks.db20(law_base / check["base_v"])),
        "detector_settle_pct": compression.worst(p["ratio_settle_pct"] for p in stage2_points),
    })

    curves = datasheet(model, amp, noise_hz, nf_model, noise["amp_nf_db"], cascade, stage1_points,
                       stage2_points, ideality, temp_c)
    return values, curves


def datasheet(model, amp, noise_hz, nf_model, nf_amp, cascade, stage1_points, stage2_points, ideality, temp_c):
    stage1_gain = cascade.stage1.g1
    stage2_gain = cascade.stage2.g1
    top = min(CURVE_DBM[1], float(compression.dbm_of_emf(cascade.top_emf())))
    curve = np.arange(CURVE_DBM[0], top + 1e-9, CURVE_STEP_DB)
    return {
        "sparameters": {
            "frequency_ghz": (model.f / 1e9).tolist(),
            "s21_model_db": networks.db20(model.s[:, 1, 0]).tolist(),
            "s21_transistor_db": networks.db20(amp.s[:, 1, 0]).tolist(),
            "s11_model_db": networks.db20(model.s[:, 0, 0]).tolist(),
            "s11_transistor_db": networks.db20(amp.s[:, 0, 0]).tolist(),
        },
        "noise": {
            "frequency_ghz": (noise_hz / 1e9).tolist(),
            "nf_model_db": np.asarray(nf_model).tolist(),
            "nf_transistor_db": np.asarray(nf_amp).tolist(),
        },
        "compression": {
            "input_dbm": curve.tolist(),
            "top_dbm": top,
            "output_dbm": [float(cascade.output_dbm(level)) for level in curve],
            "gain_drop_db": [cascade.gain_drop_db(level) for level in curve],
            "am_pm_deg": [cascade.am_pm_deg(level) for level in curve],
            "stage1": [{
                "available_dbm": p["level_dbm"], "rf_in_v": p["in_v"], "out_v": p["out_v"],
                "out_dbm": float(compression.dbm_of_peak(p["out_v"])),
                "drop_db": float(-networks.db20(p["gain"] / stage1_gain)),
            } for p in stage1_points],
            "stage2": [{
                "cascade_dbm": p["level_dbm"], "drive_v": p["emf_v"], "b3_v": p["in_v"], "out_v": p["out_v"],
                "out_dbm": float(compression.dbm_of_peak(p["out_v"])),
                "drop_db": float(-networks.db20(p["gain"] / stage2_gain)),
            } for p in stage2_points],
            "form": "A_out = g1 A (1 + c3 A^2 + c5 A^4 + c7 A^6), complex",
            "fits": {
                name: {**{key: [value.real, value.imag] for key, value in
                          (("g1", fit.g1), ("c3", fit.c3), ("c5", fit.c5), ("c7", fit.c7))}, "top_v": fit.top}
                for name, fit in (("stage1_emf", cascade.stage1), ("stage2_drive", cascade.stage2))
            },
        },
        "detector": detector.transfer([p["out_v"] for p in stage2_points], [p["base_v"] for p in stage2_points],
                                      [p["ratio"] for p in stage2_points], ideality, temp_c),
    }


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def simulate(runner, temp_c):
    """Every block run of the model at the corner, then its figures and datasheet curves."""
    folder = runner.folder

    # S-parameters, then the noise parameters of each stage, and the whole amplifier's NF
    blocks = sparameters(runner)
    noise = {}
    for name in ("stage1", "stage2"):
        noise_hz, fmin, rn, y_opt, residual = noise_parameters(runner, name, f"{name}_noise.sp")
        blocks[name] = networks.with_noise(blocks[name], noise_hz, fmin, rn, y_opt)
        noise[f"{name}_residual_db"] = residual
    amp_hz, amp_factor, _ = noise_factors(runner, "amp", "amp_noise.sp", False, NOISE_SOURCES[:1])
    if not np.array_equal(amp_hz, noise_hz):
        raise ResultError("the whole amplifier's noise frequencies differ from the stages'")
    noise["amp_nf_db"] = 10 * np.log10(amp_factor[0])

    # the Touchstone files are the block results that the model reads
    for name, network in blocks.items():
        networks.write_touchstone(network, folder / f"{name}.s2p")
    blocks = {name: networks.read_touchstone(folder / f"{name}.s2p") for name in blocks}

    # tones, each stage against its neighbour
    levels, drives = drive_levels(blocks)
    _, stage2_input = interstage(blocks)
    _, source_to_drive, _ = linear_cascade(blocks)
    stage1_points = stage1_tones(runner, levels, stage2_input)
    stage2_points = stage2_tones(runner, levels, drives)
    products = two_tone_products(runner, stage2_input, source_to_drive)
    values, curves = figures(blocks, noise, stage1_points, stage2_points, products, temp_c)

    values["noise_fit_residual_db"] = max(noise["stage1_residual_db"], noise["stage2_residual_db"])
    values["cpu_s"] = runner.cpu_s
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ResultError(f"not finite: {', '.join(bad)}")
    curves["figures"] = values
    (folder / "model.json").write_text(json.dumps(curves, indent=1) + "\n")
    return values


def main():
    try:
        folder = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER"))
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        temp_c = float(environment_value("SIGNOFF_TEMP"))
        check_nodes(netlist.read_text(), DETECTOR_NODES)
        values = simulate(Runner(folder, header, netlist, includes=SHARED), temp_c)
    except (ResultError, RunError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
