from pathlib import Path

import numpy as np
import pytest
import skrf

from prism_tap.model import networks
from prism_tap.model.networks import BOLTZMANN, T0, Z0, ResultError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.array([55e9, 60e9, 65e9])


# two-ports built from ABCD matrices, converted here and not by skrf

def series(z):
    return np.array([[1, z], [0, 1]], complex)


def shunt(y):
    return np.array([[1, 0], [y, 1]], complex)


def s_of_abcd(abcd):
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / Z0 - c * Z0 + d) / denominator]])


def network_of(abcd_at):
    s = np.array([s_of_abcd(abcd_at(f)) for f in FREQUENCY])
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=Z0)


def first_abcd(f):
    omega = 2 * np.pi * f
    return series(12 + 1j * omega * 150e-12) @ shunt(1j * omega * 40e-15 + 1 / 800)


def second_abcd(f):
    omega = 2 * np.pi * f
    return shunt(1 / 35 + 1j * omega * 90e-15) @ series(1 / (1j * omega * 70e-15) + 3)


def test_cascade_matches_abcd_product():
    model = networks.cascade(network_of(first_abcd), network_of(second_abcd))
    for index, f in enumerate(FREQUENCY):
        expected = s_of_abcd(first_abcd(f) @ second_abcd(f))
        assert np.allclose(model.s[index], expected, rtol=1e-9, atol=1e-12)
    reverse = networks.cascade(network_of(second_abcd), network_of(first_abcd))
    assert not np.allclose(model.s[:, 1, 0], reverse.s[:, 1, 0])


def test_voltage_transfer_and_input_impedance():
    network = network_of(first_abcd)
    load = 20 - 35j
    for index, f in enumerate(FREQUENCY):
        (a, b), (c, d) = first_abcd(f)
        assert networks.voltage_transfer(network, load)[index] == pytest.approx(1 / (a + b / load), rel=1e-9)
        assert networks.input_impedance(network, load)[index] == pytest.approx((a * load + b) / (c * load + d), rel=1e-9)


def test_output_impedance():
    network = network_of(first_abcd)
    source = 30 + 10j
    for index, f in enumerate(FREQUENCY):
        (a, b), (c, d) = first_abcd(f)
        # looking back into port 2 with the source at port 1: (D Zs + B) / (C Zs + A)
        expected = (d * source + b) / (c * source + a)
        assert networks.output_impedance(network, source)[index] == pytest.approx(expected, rel=1e-9)
        assert networks.output_impedance(network)[index] != pytest.approx(expected, rel=1e-3)


# noise

def matched(gain, frequency):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = gain
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def test_noise_cascade_follows_friis():
    # matched stages, so G1 is the available gain; Yopt = 1/50 puts F at Fmin
    frequency = np.array([58e9, 60e9, 62e9])
    f1, f2, gain1 = 10 ** 0.33, 10 ** 0.45, 10 ** 0.8
    first = networks.with_noise(matched(np.sqrt(gain1) * np.exp(0.7j), frequency), frequency,
                                np.full(3, f1), np.full(3, 35.0), np.full(3, 1 / Z0))
    second = networks.with_noise(matched(2.5 * np.exp(-1.2j), frequency), frequency,
                                 np.full(3, f2), np.full(3, 20.0), np.full(3, 1 / Z0))
    _, nf = networks.nf_db(networks.cascade(first, second))
    assert 10 ** (nf / 10) == pytest.approx(f1 + (f2 - 1) / gain1, rel=1e-9)

    _, nf_reverse = networks.nf_db(networks.cascade(second, first))
    assert 10 ** (nf_reverse / 10) == pytest.approx(f2 + (f1 - 1) / 2.5 ** 2, rel=1e-9)


def test_noise_cascade_refuses_half_noisy_stages():
    frequency = np.array([59e9, 60e9, 61e9])
    noisy = networks.with_noise(matched(3, frequency), frequency, [2.0] * 3, [30.0] * 3, [1 / Z0] * 3)
    with pytest.raises(ResultError):
        networks.cascade(noisy, matched(3, frequency))


def test_lane_fit_recovers_noise_parameters():
    fmin, rn, y_opt = 10 ** 0.31, 27.5, 0.0152 - 0.0061j
    ys = networks.source_admittance(60e9, np.array([50, 25, 100, 50, 50]), np.array([0, 0, 0, 132.6e-12, 0]),
                                    np.array([1e-9, 1e-9, 1e-9, 1e-9, 53.05e-15]), 1e-6)
    factors = fmin + rn / ys.real * np.abs(ys - y_opt) ** 2
    fit = networks.lane_fit(ys, factors)
    assert fit[0] == pytest.approx(fmin, rel=1e-9)
    assert fit[1] == pytest.approx(rn, rel=1e-9)
    assert fit[2] == pytest.approx(y_opt, rel=1e-9)

    # skrf's noise figure of the fitted parameters at the 50 ohm point
    frequency = np.array([59e9, 60e9, 61e9])
    network = networks.with_noise(matched(3, frequency), frequency, [fit[0]] * 3, [fit[1]] * 3, [fit[2]] * 3)
    _, nf = networks.nf_db(network, 50.0)
    assert 10 ** (nf / 10) == pytest.approx(fmin + rn * Z0 * abs(1 / Z0 - y_opt) ** 2, rel=1e-9)


def test_lane_fit_needs_four_sources_and_a_physical_answer():
    ys = np.array([0.02, 0.04, 0.01], complex)
    with pytest.raises(ResultError):
        networks.lane_fit(ys, [2.0, 2.2, 2.4])
    ys = np.array([0.02, 0.04, 0.01, 0.01 - 0.01j, 0.01 + 0.01j])
    with pytest.raises(ResultError):
        networks.lane_fit(ys, [2.0, 1.5, 2.4, 0.9, 3.0])


def test_noise_factor_of_input_noise():
    # a noiseless amplifier: inoise is the source resistor's own noise, so F = 1
    inoise = np.sqrt(4 * BOLTZMANN * T0 * 25.0)
    assert networks.noise_factor(inoise, 25.0) == pytest.approx(1.0)
    assert networks.noise_factor(np.sqrt(2) * inoise, 25.0) == pytest.approx(2.0)


# figures over the band, each way round

def gain_network(s11_db, s21_db, frequency):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 1] = 1e-3
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_in_both_orders(order):
    frequency = np.array([50e9, 57e9, 60e9, 64e9, 70e9])
    s11 = np.array([-3.0, -9.0, -14.0, -7.5, -2.0])[::order]
    s21 = np.array([25.0, 18.0, 19.5, 16.5, 30.0])[::order]
    network = gain_network(s11, s21, frequency)
    assert networks.s11_max_db(network, 57e9, 64e9) == pytest.approx(-7.5)
    assert networks.ripple_db(network, 57e9, 64e9) == pytest.approx(3.0)
    assert networks.s21_db(network, 60e9) == pytest.approx(19.5)


def test_rollett_of_a_matched_isolated_stage():
    network = gain_network([-80.0] * 3, [10.0] * 3, FREQUENCY)
    network.s[:, 1, 1] = 0
    k, delta = networks.rollett(network)
    assert np.allclose(delta, np.abs(network.s[:, 0, 1] * network.s[:, 1, 0]))
    assert np.all(k > 1)


def test_at_needs_an_exact_point():
    network = gain_network([-10.0] * 3, [10.0] * 3, FREQUENCY)
    assert networks.at(network, 60e9) == 1
    with pytest.raises(ResultError):
        networks.at(network, 61e9)


# block results as ngspice writes them

def test_read_sparameters():
    network = networks.read_sparameters(CASES / "model_sparams_good.txt")
    assert network.f.tolist() == [59.5e9, 60e9, 60.5e9]
    assert network.s[1, 1, 0] == pytest.approx(4.61 - 5.72j)
    assert network.s[1, 0, 1] == pytest.approx(0.004 - 0.003j)
    assert network.s[2, 1, 1] == pytest.approx(0.27 - 0.16j)


@pytest.mark.parametrize("name", ["model_sparams_missing.txt", "model_sparams_truncated.txt",
                                  "model_sparams_nan.txt", "model_sparams_columns.txt"])
def test_read_sparameters_refuses_a_bad_result(name):
    with pytest.raises(ResultError):
        networks.read_sparameters(CASES / name)


def test_read_table_refuses_a_header_alone_and_a_falling_scale(tmp_path):
    lines = (CASES / "model_sparams_good.txt").read_text().splitlines(keepends=True)
    alone = tmp_path / "alone.txt"
    alone.write_text(lines[0])
    with pytest.raises(ResultError):
        networks.read_sparameters(alone)
    falling = tmp_path / "falling.txt"
    falling.write_text(lines[0] + lines[2] + lines[1] + lines[3])
    with pytest.raises(ResultError):
        networks.read_sparameters(falling)


def test_touchstone_round_trip_keeps_the_noise(tmp_path):
    network = networks.read_sparameters(CASES / "model_sparams_good.txt")
    noisy = networks.with_noise(network, network.f, [1.8, 1.9, 2.0], [30.0, 31.0, 32.0], [0.015 + 0.002j] * 3)
    networks.write_touchstone(noisy, tmp_path / "stage.s2p")
    back = networks.read_touchstone(tmp_path / "stage.s2p")
    assert np.allclose(back.s, network.s)
    assert np.allclose(networks.nf_db(back)[1], networks.nf_db(noisy)[1])


def test_read_touchstone_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# GHz S RI R 50\n60 0.1 0.2 nan\n")
    with pytest.raises(ResultError):
        networks.read_touchstone(path)
    with pytest.raises(ResultError):
        networks.read_touchstone(tmp_path / "absent.s2p")
