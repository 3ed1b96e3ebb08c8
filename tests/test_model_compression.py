import numpy as np
import pytest

from prism_tap.model import compression
from prism_tap.model.compression import Cascade, StageFit
from prism_tap.model.networks import ResultError

TONE = 60e9
ONE_DB_BELOW_IP3 = 10 * np.log10(1 - 10 ** (-1 / 20))


def time_grid(stop=1.0e-9):
    # 0.4 ps steps as the benches take them, a tenth of them cut in two, so that window
    # edges fall between samples
    rng = np.random.default_rng(7)
    steps = []
    for cut in rng.random(int(stop / 0.4e-12)) < 0.1:
        steps += [0.2e-12, 0.2e-12] if cut else [0.4e-12]
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_power_and_amplitude_of_a_50_ohm_source():
    # the -22 dBm tone of the compress bench, sqrt(8*50*10**(-2.2-3))
    assert compression.emf_of_dbm(-22) == pytest.approx(np.sqrt(8 * 50 * 10 ** (-5.2)), rel=1e-12)
    assert compression.dbm_of_emf(compression.emf_of_dbm(-13.4)) == pytest.approx(-13.4)
    assert compression.dbm_of_peak(1.0) == pytest.approx(10.0)


def test_phasor_mean_and_settling():
    time = time_grid()
    omega = 2 * np.pi * TONE
    wave = 0.92 + 0.0831 * np.cos(omega * time - 0.6) + 0.02 * np.cos(2 * omega * time + 1.0)
    stop = time[-1] - 0.1e-12
    assert compression.phasor(time, wave, TONE, stop) == pytest.approx(0.0831 * np.exp(-0.6j), rel=1e-3)
    assert compression.window_mean(time, wave, TONE, stop) == pytest.approx(0.92, abs=1e-5)
    assert compression.settling_db(time, wave, TONE) == pytest.approx(0.0, abs=1e-3)

    # an amplitude that still rises by 1% each ten cycles
    rising = np.cos(omega * time) * (1 + 0.01 * time * TONE / 10)
    late = 1 + 0.01 * (time[-1] * TONE / 10 - 0.5)
    early = late - 0.01
    assert compression.settling_db(time, rising, TONE) == pytest.approx(20 * np.log10(late / early), abs=1e-3)


def test_window_outside_the_transient_fails():
    time = time_grid(0.1e-9)
    with pytest.raises(ResultError):
        compression.phasor(time, np.cos(2 * np.pi * TONE * time), TONE, time[-1])


@pytest.mark.parametrize("values, expected", [([0.001, -0.004, 0.002], -0.004), ([0.002, -0.004, 0.001], -0.004),
                                              ([-0.003, 0.005], 0.005), ([0.005, -0.003], 0.005)])
def test_worst_in_both_orders(values, expected):
    assert compression.worst(values) == expected


def cubic_stage_points(a1, a3, amplitudes, phase=0.0):
    """Describing function of y = a1 v + a3 v^3, taken from a waveform like the benches' runs."""
    time = time_grid()
    omega = 2 * np.pi * TONE
    gains = []
    for amplitude in amplitudes:
        drive = amplitude * np.cos(omega * time)
        out = a1 * drive + a3 * drive ** 3
        in_phasor = compression.phasor(time, drive, TONE, time[-1])
        out_phasor = compression.phasor(time, out, TONE, time[-1])
        gains.append(out_phasor / in_phasor * np.exp(1j * phase))
    return np.asarray(amplitudes), np.array(gains)


def test_fit_recovers_a_cubic_describing_function():
    amplitudes, gains = cubic_stage_points(2.0, -30.0, [0.01, 0.05, 0.08, 0.11, 0.14], phase=0.4)
    fit = StageFit.fit(amplitudes, gains)
    assert fit.g1 == pytest.approx(2.0 * np.exp(0.4j), rel=1e-3)
    assert fit.c3 == pytest.approx(0.75 * -30.0 / 2.0, rel=1e-3)
    assert abs(fit.c5) < 0.1 and abs(fit.c7) < 1.0
    assert fit.intercept() == pytest.approx(np.sqrt(4 * 2.0 / (3 * 30.0)), rel=1e-3)


def test_fit_recovers_a_seventh_order_polynomial():
    g1, c3, c5, c7 = 2.1 * np.exp(2.1j), -2.0 - 0.5j, -18.0 + 4.0j, 60.0 - 9.0j
    amplitudes = np.array([0.014, 0.11, 0.15, 0.21, 0.30, 0.26])
    x = amplitudes ** 2
    fit = StageFit.fit(amplitudes, g1 * (1 + c3 * x + c5 * x ** 2 + c7 * x ** 3))
    assert (fit.g1, fit.c3, fit.c5, fit.c7) == pytest.approx((g1, c3, c5, c7), rel=1e-8)
    assert np.max(np.abs(fit.residual_db(amplitudes, fit.gain(amplitudes)))) < 1e-9
    with pytest.raises(ResultError):
        fit.compression(0.31)


@pytest.mark.parametrize("amplitudes, gains", [
    ([0.01, 0.05, 0.1], [2, 1.9, 1.7]),
    ([0.01, 0.05, 0.05, 0.1], [2, 1.9, 1.9, 1.7]),
    ([0.01, 0.05, 0.08, 0.1], [2, np.nan, 1.8, 1.7]),
    ([0.0, 0.05, 0.08, 0.1], [2, 1.9, 1.8, 1.7]),
])
def test_fit_refuses_too_few_or_bad_points(amplitudes, gains):
    with pytest.raises(ResultError):
        StageFit.fit(amplitudes, gains)


def linear_stage(top=10.0):
    return StageFit(1.0 + 0j, 0j, 0j, 0j, top)


def cubic_stage(c3, top):
    return StageFit(1.0 + 0j, complex(c3), 0j, 0j, top)


def test_p1db_and_iip3_of_a_cubic_first_stage():
    # IIP3 at -10 dBm available: EMF^2 = 8 * 50 * 1e-4, so |c3| = 1/EMF^2 = 25 per V^2
    cascade = Cascade(cubic_stage(-25.0, 0.2), linear_stage(), 0.3 - 0.2j, 2.0 + 1.0j)
    assert cascade.iip3_dbm() == pytest.approx(-10.0, abs=0.2)
    assert cascade.ip1db_dbm() == pytest.approx(-10.0 + ONE_DB_BELOW_IP3, abs=0.2)
    assert cascade.iip3_dbm() - cascade.ip1db_dbm() == pytest.approx(9.64, abs=0.01)


def test_p1db_and_iip3_of_a_cubic_second_stage_seen_through_b3():
    # stage 2's c3 acts on the b3 voltage, 3 times the EMF, so its IIP3 moves 9.54 dB down
    cascade = Cascade(linear_stage(), cubic_stage(-25.0, 5.0), 3.0 + 0j, 1.5 - 0.5j)
    assert cascade.iip3_dbm() == pytest.approx(-10.0 - 20 * np.log10(3.0), abs=0.2)
    assert cascade.ip1db_dbm() == pytest.approx(-10.0 - 20 * np.log10(3.0) + ONE_DB_BELOW_IP3, abs=0.2)


def test_third_order_terms_add_as_complex_numbers():
    cascade = Cascade(cubic_stage(-10.0 + 2.0j, 0.5), cubic_stage(-1.0 - 1.0j, 5.0), 2.0j, 1.0)
    assert cascade.third_order() == pytest.approx(-10.0 + 2.0j + 4.0 * (-1.0 - 1.0j))
    assert cascade.iip3_dbm() == pytest.approx(compression.dbm_of_emf(1 / np.sqrt(abs(-14.0 - 2.0j))))


def test_gain_drop_and_am_pm_at_a_level():
    c3 = -10.0 * np.exp(0.3j)
    cascade = Cascade(cubic_stage(c3, 1.0), linear_stage(), 1.0, 1.0)
    emf = compression.emf_of_dbm(-22.0)
    expected = 1 + c3 * emf ** 2
    assert cascade.gain_drop_db(-22.0) == pytest.approx(-20 * np.log10(abs(expected)), rel=1e-9)
    assert cascade.am_pm_deg(-22.0) == pytest.approx(np.degrees(np.angle(expected)), rel=1e-9)
    assert cascade.output_dbm(-22.0) == pytest.approx(compression.dbm_of_peak(emf * abs(expected)), rel=1e-9)


@pytest.mark.parametrize("first, second, limiting", [(-25.0, -1.0, 1), (-1.0, -25.0, 2)])
def test_limiting_stage_in_both_orders(first, second, limiting):
    cascade = Cascade(cubic_stage(first, 0.3), cubic_stage(second, 0.3), 1.0, 1.0)
    drops = cascade.stage_drops_db(compression.emf_of_dbm(cascade.ip1db_dbm()))
    assert sum(drops) == pytest.approx(1.0, abs=0.01)
    assert cascade.limiting_stage(cascade.ip1db_dbm()) == limiting


def test_p1db_beyond_the_simulated_drive_fails():
    cascade = Cascade(cubic_stage(-25.0, 0.05), linear_stage(), 1.0, 1.0)
    with pytest.raises(ResultError):
        cascade.ip1db_dbm()


def test_top_drive_keeps_stage_2_within_its_fit():
    cascade = Cascade(linear_stage(1.0), cubic_stage(-1.0, 0.6), 2.0, 1.0)
    assert cascade.top_emf() == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(ResultError):
        cascade.output(0.31)
