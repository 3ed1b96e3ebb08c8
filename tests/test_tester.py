"""Known-answer tests of the tester procedure."""

import math

import numpy as np
import pytest

from prism_tap.tester import COUPLING_RATIO, ReadingError, bessel_argument, infer_gain_db

# Physical constants typed here, apart from the module under test
BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19

LOAD_DROP_V = 0.73  # R * Id0, 4.8 kohm at about 150 uA
NAMES = ("vcc", "temp_c", "pin_dbm", "det_off_v", "dm_off_v", "det_on_v", "dm_on_v")


def detector_readings(gain_db, temp_c, pin_dbm=-35.0, vcc=2.0, det_scale=1.0, dm_scale=1.0):
    """Test-pin readings of ideal exponential devices for a known gain."""
    vt = BOLTZMANN * (temp_c + 273.15) / ELECTRON_CHARGE
    pout_w = 1e-3 * 10.0 ** ((pin_dbm + gain_db) / 10.0)
    v_out = math.sqrt(2.0 * 50.0 * pout_w)
    u = COUPLING_RATIO * v_out / vt
    det_drop = LOAD_DROP_V * det_scale
    dm_drop = LOAD_DROP_V * dm_scale
    return {
        "vcc": vcc,
        "temp_c": temp_c,
        "pin_dbm": pin_dbm,
        "det_off_v": vcc - det_drop,
        "dm_off_v": vcc - dm_drop,
        "det_on_v": vcc - det_drop * np.i0(u),
        "dm_on_v": vcc - dm_drop,
    }


# Synthetic detector
@pytest.mark.parametrize("temp_c", [27.0, 85.0])
@pytest.mark.parametrize("gain_db", [19.0, 12.0])
def test_known_gain(gain_db, temp_c):
    readings = detector_readings(gain_db, temp_c)
    assert infer_gain_db(**readings) == pytest.approx(gain_db, abs=0.01)


def test_hand_computed_gain():
    # I0(1) = 1.266065878, VT(27 C) = 25.8649 mV, v_out = 173.555 mV, P_out = -5.2112 dBm
    readings = {"vcc": 2.0, "temp_c": 27.0, "pin_dbm": -35.0,
                "det_off_v": 1.5, "dm_off_v": 1.6, "det_on_v": 2.0 - 0.5 * 1.266065878, "dm_on_v": 1.6}
    assert infer_gain_db(**readings) == pytest.approx(29.7888, abs=0.001)


def test_text_readings():
    readings = detector_readings(19.0, 27.0)
    text = {name: f" {float(value)!r} " for name, value in readings.items()}
    assert infer_gain_db(**text) == pytest.approx(19.0, abs=0.01)


def test_other_input_power():
    readings = detector_readings(15.0, -40.0, pin_dbm=-30.0, vcc=1.9)
    assert infer_gain_db(**readings) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("u", [0.1001, 0.3, 1.0, 2.9999])
def test_bessel_argument(u):
    assert bessel_argument(np.i0(u)) == pytest.approx(u, rel=1e-8)


# Pair mismatch, both orders
@pytest.mark.parametrize("rho", [0.8, 1.25])
@pytest.mark.parametrize("side", ["det", "dm"])
def test_pair_mismatch(rho, side):
    matched = infer_gain_db(**detector_readings(19.0, 27.0))
    scale = {f"{side}_scale": rho}
    mismatched = infer_gain_db(**detector_readings(19.0, 27.0, **scale))
    assert mismatched == pytest.approx(matched, abs=0.05)
    assert mismatched == pytest.approx(19.0, abs=0.01)


# Rejected readings
def test_det_dm_swapped():
    readings = detector_readings(19.0, 27.0, dm_scale=1.1)
    swapped = dict(readings, det_off_v=readings["dm_off_v"], dm_off_v=readings["det_off_v"],
                   det_on_v=readings["dm_on_v"], dm_on_v=readings["det_on_v"])
    with pytest.raises(ReadingError, match="swapped"):
        infer_gain_db(**swapped)


def test_rf_on_dummy():
    readings = detector_readings(19.0, 27.0)
    wrong = dict(readings, det_on_v=readings["det_off_v"], dm_on_v=readings["det_on_v"])
    with pytest.raises(ReadingError, match="swapped"):
        infer_gain_db(**wrong)


@pytest.mark.parametrize("value", ["1.2.3", "", None, float("nan"), float("inf"), "abc", True])
@pytest.mark.parametrize("name", NAMES)
def test_garbled_reading(name, value):
    readings = dict(detector_readings(19.0, 27.0), **{name: value})
    with pytest.raises(ReadingError, match=name):
        infer_gain_db(**readings)


@pytest.mark.parametrize("name", NAMES)
def test_missing_reading(name):
    readings = detector_readings(19.0, 27.0)
    del readings[name]
    with pytest.raises(ReadingError, match=f"{name}: missing"):
        infer_gain_db(**readings)


@pytest.mark.parametrize("name", ["det_off_v", "dm_off_v", "det_on_v", "dm_on_v"])
@pytest.mark.parametrize("value", [0.01, 1.99, 0.0, 2.0, -0.1, 2.2])
def test_reading_at_rail(name, value):
    readings = dict(detector_readings(19.0, 27.0, vcc=2.0), **{name: value})
    with pytest.raises(ReadingError, match=name):
        infer_gain_db(**readings)


@pytest.mark.parametrize("name, value", [("vcc", 1.4), ("vcc", 2.6), ("temp_c", -60.0), ("temp_c", 130.0)])
def test_condition_out_of_range(name, value):
    readings = dict(detector_readings(19.0, 27.0), **{name: value})
    with pytest.raises(ReadingError, match=name):
        infer_gain_db(**readings)


def test_rf_off():
    readings = detector_readings(19.0, 27.0)
    off = dict(readings, det_on_v=readings["det_off_v"], dm_on_v=readings["dm_off_v"])
    with pytest.raises(ReadingError, match="not seen"):
        infer_gain_db(**off)


def test_tone_too_small():
    # -2 dB gives u near 0.07 at 27 C, below the smallest u the procedure accepts
    with pytest.raises(ReadingError, match="not seen"):
        infer_gain_db(**detector_readings(-2.0, 27.0))


def test_beyond_square_law():
    # u = 3.5
    readings = {"vcc": 2.5, "temp_c": 27.0, "pin_dbm": -35.0,
                "det_off_v": 2.4, "dm_off_v": 2.4, "det_on_v": 2.5 - 0.1 * np.i0(3.5), "dm_on_v": 2.4}
    with pytest.raises(ReadingError, match="square-law"):
        infer_gain_db(**readings)
