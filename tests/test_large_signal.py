import json
from pathlib import Path

import numpy as np
import pytest

from prism_tap import large_signal, sweep_bench
from prism_tap.model.compression import Cascade, StageFit, dbm_of_emf, emf_of_dbm
from prism_tap.model.networks import ResultError

CASES = Path(__file__).parent / "cases"
TONE = 60e9
LOW, HIGH = 59.5e9, 60.5e9

# A memoryless cubic y = g (e + k e^3) of the source EMF e into 50 ohm. Its IIP3 is -10 dBm
# available (EMF 0.2 V peak, where 3/4 |k| A^2 = 1), and its input P1dB 9.64 dB lower.
GAIN = 4.0
IIP3_DBM = -10.0
CUBIC = -4 / (3 * float(emf_of_dbm(IIP3_DBM)) ** 2)
P1DB_DBM = IIP3_DBM + 10 * np.log10(1 - 10 ** (-1 / 20))


def time_grid(stop):
    # 0.4 ps steps with a tenth of them cut in two, as ngspice takes them
    rng = np.random.default_rng(11)
    steps = np.where(rng.random(int(stop / 0.4e-12) + 10) < 0.1, 0.2e-12, 0.4e-12)
    steps = np.repeat(steps, np.where(steps < 0.3e-12, 2, 1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 1e-18]


def cubic(emf, sign=1.0):
    return GAIN * (emf + sign * CUBIC * emf ** 3)


def single_tone_outputs(levels, sign=1.0, gain=GAIN):
    time = time_grid(0.5e-9)
    outputs = []
    for level in levels:
        emf = emf_of_dbm(level) * np.cos(2 * np.pi * TONE * time)
        wave = gain / GAIN * cubic(emf, sign) + 0.9
        outputs.append(large_signal.tone_amplitudes(time, wave, (TONE, 2 * TONE, 3 * TONE), time[-1], 10 / TONE)[0])
    return outputs


def two_tone_output(level):
    time = time_grid(2.2e-9)
    amplitude = emf_of_dbm(level)
    emf = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 0.7))
    return large_signal.tone_amplitudes(time, cubic(emf), large_signal.two_tone_frequencies(LOW, HIGH),
                                        time[-1], 2e-9)


def test_tone_amplitudes_on_uneven_steps():
    time = time_grid(2.2e-9)
    frequencies = large_signal.two_tone_frequencies(LOW, HIGH)
    expected = {LOW: 0.3 * np.exp(0.4j), HIGH: 0.28 * np.exp(-1.1j), 2 * LOW - HIGH: 3e-4 * np.exp(2.0j),
                2 * HIGH - LOW: 2e-4, 2 * LOW: 0.05j, HIGH - LOW: 0.01}
    wave = 0.7 + sum(np.real(value * np.exp(2j * np.pi * frequency * time)) for frequency, value in expected.items())
    found = dict(zip(frequencies, large_signal.tone_amplitudes(time, wave, frequencies, time[-1], 2e-9)))
    for frequency, value in expected.items():
        assert found[frequency] == pytest.approx(value, abs=1e-7), frequency
    assert abs(found[3 * LOW - 2 * HIGH]) < 1e-7


def test_tone_amplitudes_refuse_a_window_outside_the_transient():
    time = time_grid(1e-9)
    with pytest.raises(ResultError):
        large_signal.tone_amplitudes(time, np.cos(2 * np.pi * TONE * time), (TONE,), 1.5e-9, 0.2e-9)
    with pytest.raises(ResultError):
        large_signal.tone_amplitudes(time, np.cos(2 * np.pi * TONE * time), (TONE,), 1e-9, 1.2e-9)


def test_tone_amplitudes_refuse_a_value_that_is_not_finite():
    time = time_grid(0.5e-9)
    wave = np.cos(2 * np.pi * TONE * time)
    wave[40] = np.nan
    with pytest.raises(ResultError):
        large_signal.tone_amplitudes(time, wave, (TONE,), time[-1], 0.2e-9)


def test_p1db_of_a_cubic():
    levels = sweep_bench.TONE_DBM
    gains = large_signal.gains_db(levels, single_tone_outputs(levels))
    # 4 times the EMF into 50 ohm is 64 times the available power
    assert gains[0] == pytest.approx(10 * np.log10(64), abs=0.02)
    assert large_signal.p1db_dbm(levels, gains) == pytest.approx(P1DB_DBM, abs=0.03)


def test_gain_of_a_known_tone():
    # 1 V peak into 50 ohm is 10 dBm, from -20 dBm available
    assert large_signal.gains_db([-20.0], [1.0 + 0j])[0] == pytest.approx(30.0)


def test_p1db_does_not_move_with_the_gain():
    levels = sweep_bench.TONE_DBM
    high = large_signal.gains_db(levels, single_tone_outputs(levels, gain=8 * GAIN))
    assert large_signal.p1db_dbm(levels, high) == pytest.approx(P1DB_DBM, abs=0.03)


def test_p1db_of_an_expanding_stage_fails():
    levels = sweep_bench.TONE_DBM
    gains = large_signal.gains_db(levels, single_tone_outputs(levels, sign=-1.0))
    with pytest.raises(ResultError):
        large_signal.p1db_dbm(levels, gains)


def test_p1db_below_the_sweep_fails():
    levels = [level - 10 for level in sweep_bench.TONE_DBM]
    gains = large_signal.gains_db(levels, single_tone_outputs(levels))
    with pytest.raises(ResultError):
        large_signal.p1db_dbm(levels, gains)
    with pytest.raises(ResultError):
        large_signal.p1db_dbm([-40.0, -15.0, -14.0, -13.0], [20.0, 18.5, 18.0, 17.0])


@pytest.mark.parametrize("levels, gains", [
    ([-40.0, -20.0, -18.0], [20.0, 19.6, 18.9]),
    ([-40.0, -20.0, -18.0, -16.0], [20.0, np.nan, 18.9, 18.0]),
    ([-40.0, -18.0, -20.0, -16.0], [20.0, 18.9, 19.6, 18.0]),
    ([-40.0, -20.0, -18.0, -16.0], [20.0, 19.6, 18.9]),
])
def test_p1db_refuses_a_missing_or_garbled_sweep(levels, gains):
    with pytest.raises(ResultError):
        large_signal.p1db_dbm(levels, gains)


@pytest.mark.parametrize("outputs", [[1.0, 0.0], [1.0, np.nan], [1.0]])
def test_gains_refuse_a_missing_output(outputs):
    with pytest.raises(ResultError):
        large_signal.gains_db([-40.0, -20.0], outputs)


@pytest.mark.parametrize("level", [-34.0, -28.0])
def test_iip3_of_a_cubic(level):
    iip3, sides = large_signal.iip3_dbm(level, two_tone_output(level)[:4])
    # the fundamental itself falls by 9/4 |k| A^2, so the intercept reads 0.05 dB low at -34 dBm
    # and 0.2 dB low at -28 dBm
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.25)
    assert sides[0] == pytest.approx(sides[1], abs=1e-6)


def test_iip3_slope_of_a_cubic():
    levels = sweep_bench.TWO_TONE_DBM
    products = [np.mean(20 * np.log10(np.abs(two_tone_output(level)[2:4]))) for level in levels]
    assert large_signal.product_slope(levels, products) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("lower, upper, worst", [(1e-3, 2e-3, "upper"), (2e-3, 1e-3, "lower")])
def test_iip3_takes_the_worse_side_in_both_orders(lower, upper, worst):
    iip3, sides = large_signal.iip3_dbm(-30.0, [0.1, 0.1, lower, upper])
    assert sides[0] == pytest.approx(-30.0 + 10 * np.log10(0.1 / lower))
    assert sides[1] == pytest.approx(-30.0 + 10 * np.log10(0.1 / upper))
    assert iip3 == min(sides) == sides[0 if worst == "lower" else 1]


@pytest.mark.parametrize("output", [[0.1, 0.1, 1e-3], [0.1, 0.1, 0.0, 1e-3], [0.1, np.nan, 1e-3, 1e-3]])
def test_iip3_refuses_a_missing_product(output):
    with pytest.raises(ResultError):
        large_signal.iip3_dbm(-30.0, output)


def test_short_or_garbled_sweep_runs_fail():
    with pytest.raises(ResultError):
        sweep_bench.read_run(CASES / "sweep_tone_short.txt", 5e-9)
    with pytest.raises(ResultError):
        sweep_bench.read_run(CASES / "sweep_tone_garbled.txt", 0.1e-9)
    with pytest.raises(ResultError):
        sweep_bench.read_run(CASES / "sweep_tone_missing.txt", 5e-9)


def fake_points(model_p1db, model_iip3):
    levels = sweep_bench.TONE_DBM
    tones = [{"level_dbm": level, "out_v": abs(out), "settle_db": 0.001 * index}
             for index, (level, out) in enumerate(zip(levels, single_tone_outputs(levels)))]
    pairs = []
    for level in sweep_bench.TWO_TONE_DBM:
        output = two_tone_output(level)[:4]
        iip3, sides = large_signal.iip3_dbm(level, output)
        pairs.append({"level_dbm": level, "output_dbm": (10 * np.log10(np.abs(output) ** 2 / 100 / 1e-3)).tolist(),
                      "iip3_dbm": iip3, "iip3_sides_dbm": list(sides), "settle_db": -0.002})
    model = {"ip1db_dbm": model_p1db, "iip3_dbm": model_iip3, "iip3_lower_dbm": model_iip3 + 0.2,
             "iip3_upper_dbm": model_iip3, "iip3_single_tone_dbm": model_iip3 + 0.5, "gain_drop_22_db": 0.3,
             "s21_error_db": 0.1, "cpu_s": 100.0}
    return tones, pairs, model


def test_figures_hold_the_model_against_the_transistors():
    values = sweep_bench.figures(*fake_points(P1DB_DBM + 0.4, IIP3_DBM - 0.7))
    assert values["ip1db_transistor_dbm"] == pytest.approx(P1DB_DBM, abs=0.03)
    assert values["ip1db_error_db"] == pytest.approx(0.4, abs=0.03)
    assert values["iip3_error_db"] == pytest.approx(-0.7, abs=0.25)
    assert values["product_slope"] == pytest.approx(3.0, abs=0.02)
    assert values["tone_settle_db"] == pytest.approx(0.008)


def test_summary_of_the_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep_bench, "RESULTS", tmp_path)
    values = sweep_bench.figures(*fake_points(-17.5, -8.0))
    (tmp_path / "tt.json").write_text(json.dumps({"corner": "tt", "figures": values}))
    table = sweep_bench.summary(["tt"])
    assert "tt" in table.splitlines()[1] and f"{values['ip1db_transistor_dbm']:.2f}" in table
    assert (tmp_path / "results.csv").read_text().splitlines()[0].startswith("corner,ip1db_transistor_dbm")
    with pytest.raises(ResultError):
        sweep_bench.summary(["tt", "fast_cold"])
    (tmp_path / "fast_cold.json").write_text('{"corner": "fast_cold", "figures": {"ip1db_transistor_dbm": "x"}}')
    with pytest.raises(ResultError):
        sweep_bench.summary(["fast_cold"])


def two_tone_stage(level, sign=1.0, delay=0.0):
    """Drive and output amplitudes of the cubic, delayed by its output, under two tones."""
    time = time_grid(2.2e-9)
    amplitude = emf_of_dbm(level)
    frequencies = large_signal.two_tone_frequencies(LOW, HIGH)

    def drive(t):
        return amplitude * (np.cos(2 * np.pi * LOW * t + 0.3) + np.cos(2 * np.pi * HIGH * t - 1.2))

    drive_amplitudes = large_signal.tone_amplitudes(time, drive(time), frequencies, time[-1], 2e-9)
    output_amplitudes = large_signal.tone_amplitudes(time, cubic(drive(time - delay), sign), frequencies,
                                                     time[-1], 2e-9)
    return drive_amplitudes[:2], output_amplitudes[:4]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_third_order_coefficients_of_a_cubic(sign):
    # at -44 dBm the fundamentals' own compression is 0.1% of the product
    for delay in (0.0, 3.1e-12):
        lower, upper = large_signal.third_order_coefficients(*two_tone_stage(-44.0, sign, delay))
        assert lower == pytest.approx(0.75 * sign * CUBIC, rel=3e-3)
        assert upper == pytest.approx(0.75 * sign * CUBIC, rel=3e-3)


@pytest.mark.parametrize("drive, output", [
    ([0.1, 0.1], [1.0, 1.0, 1e-3]),
    ([0.1, 0.0], [1.0, 1.0, 1e-3, 1e-3]),
    ([0.1, 0.1], [1.0, 1.0, np.nan, 1e-3]),
])
def test_third_order_coefficients_refuse_a_missing_amplitude(drive, output):
    with pytest.raises(ResultError):
        large_signal.third_order_coefficients(drive, output)


def linear_fit():
    return StageFit(1.0 + 0j, 0j, 0j, 0j, 10.0)


@pytest.mark.parametrize("first, second, worst", [((-10, -12), (-1, -0.5), 0), ((-12, -10), (-0.5, -1), 1)])
def test_two_tone_iip3_of_the_cascade_in_both_orders(first, second, worst):
    cascade = Cascade(linear_fit(), linear_fit(), 3.0 - 0j, 2.0)
    iip3, sides = cascade.two_tone_iip3_dbm(first, second)
    expected = [dbm_of_emf(1 / np.sqrt(abs(a + 9 * b))) for a, b in zip(first, second)]
    assert sides == pytest.approx(expected, abs=1e-9)
    assert iip3 == sides[worst] == min(sides)


def test_two_tone_iip3_of_one_cubic_stage():
    # the cubic alone as stage 1 gives its own -10 dBm
    lower, upper = large_signal.third_order_coefficients(*two_tone_stage(-44.0))
    cascade = Cascade(linear_fit(), linear_fit(), 1.0, 1.0)
    iip3, _ = cascade.two_tone_iip3_dbm((lower, upper), (0.0, 0.0))
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.02)


def test_two_tone_iip3_refuses_a_missing_side():
    cascade = Cascade(linear_fit(), linear_fit(), 1.0, 1.0)
    with pytest.raises(ValueError):
        cascade.two_tone_iip3_dbm((-10.0,), (-1.0, -2.0))
    with pytest.raises(ResultError):
        cascade.two_tone_iip3_dbm((0.0, -10.0), (0.0, -1.0))
