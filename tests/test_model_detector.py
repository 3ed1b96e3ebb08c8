import numpy as np
import pytest

from prism_tap.model import detector
from prism_tap.model.networks import ResultError
from prism_tap.tester import thermal_voltage


def readings(u, vcc, det_load, dm_load, det_current, dm_current):
    """det and dm at rest and under a tone, for loads and currents that differ between the pair."""
    rest = {"vcc": vcc[0], "det": vcc[0] - det_load * det_current, "dm": vcc[0] - dm_load * dm_current}
    tone = {"vcc": vcc[1], "det": vcc[1] - det_load * det_current * np.i0(u), "dm": vcc[1] - dm_load * dm_current}
    return rest, tone


def test_readout_ratio_cancels_loads_currents_and_supply():
    rest, tone = readings(1.3, (2.000, 1.996), 9.1e3, 8.4e3, 21e-6, 23e-6)
    assert detector.readout_ratio(rest, tone) == pytest.approx(np.i0(1.3), rel=1e-12)


@pytest.mark.parametrize("change", [{"det": np.nan}, {"dm": 2.1}, {"vcc": 0.5}])
def test_readout_ratio_refuses_bad_readings(change):
    rest, tone = readings(0.8, (2.0, 2.0), 9e3, 9e3, 20e-6, 20e-6)
    with pytest.raises(ResultError):
        detector.readout_ratio(rest, {**tone, **change})


def test_swapped_det_and_dm_fail():
    rest, tone = readings(0.8, (2.0, 2.0), 9e3, 9e3, 20e-6, 20e-6)
    swapped = {"vcc": tone["vcc"], "det": tone["dm"], "dm": tone["det"]}
    with pytest.raises(ResultError):
        detector.inverse_i0(detector.readout_ratio(rest, swapped))


def test_inverse_i0():
    for u in (0.05, 0.7, 2.4, 6.0):
        assert detector.inverse_i0(np.i0(u)) == pytest.approx(u, rel=1e-9)
    assert detector.inverse_i0(1.0) == pytest.approx(0.0, abs=1e-6)
    for ratio in (0.98, np.nan, np.i0(25.0)):
        with pytest.raises(ResultError):
            detector.inverse_i0(ratio)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_fit_recovers_a_known_law(temp_c):
    ideality = 1.36
    v_base = np.array([0.0101, 0.0436])
    ratio = np.i0(v_base / (ideality * thermal_voltage(temp_c)))
    assert detector.fit_ideality(v_base, ratio, temp_c) == pytest.approx(ideality, rel=1e-9)
    assert detector.law(v_base, ideality, temp_c) == pytest.approx(ratio, rel=1e-12)

    # the same readings taken as if at another temperature give another n, so VT is not ignored
    assert detector.fit_ideality(v_base, ratio, temp_c + 60) < ideality


def test_base_amplitude_inverts_the_law():
    ratio = detector.law(0.0436, 1.31, 85.0)
    assert detector.base_amplitude(ratio, 1.31, 85.0) == pytest.approx(0.0436, rel=1e-9)
    assert detector.base_amplitude(ratio, 1.31 * 1.1, 85.0) == pytest.approx(0.0436 * 1.1, rel=1e-9)


def test_fit_refuses_bad_points():
    with pytest.raises(ResultError):
        detector.fit_ideality([], [], 27.0)
    with pytest.raises(ResultError):
        detector.fit_ideality([0.01, 0.04], [1.02], 27.0)
    with pytest.raises(ResultError):
        detector.fit_ideality([0.01, np.nan], [1.02, 1.4], 27.0)
    with pytest.raises(ResultError):
        detector.fit_ideality([0.01], [1.0], 27.0)


def test_transfer_curves():
    curves = detector.transfer([0.05, 0.22], [0.0101, 0.0436], [1.0226, 1.4186], 1.36, 27.0, points=5)
    assert curves["measured"]["ratio"] == [1.0226, 1.4186]
    assert curves["law"]["base_v"][-1] == pytest.approx(0.0436)
    assert curves["law"]["ratio"][0] == pytest.approx(1.0)
    assert curves["law"]["ratio"][-1] == pytest.approx(np.i0(0.0436 / (1.36 * thermal_voltage(27.0))))
