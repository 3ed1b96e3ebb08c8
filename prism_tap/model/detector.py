"""Detector transfer: the ratio readout against the amplitude at the detector's base."""

import numpy as np

from prism_tap.model.networks import ResultError
from prism_tap.tester import i0_inverse, thermal_voltage

INVERSE_STEPS = 200
U_LIMIT = 20.0


def readout_ratio(rest, tone):
    """I0(u) as the tester forms it, from the vcc, det and dm readings at rest and under the tone."""
    values = np.array([reading[key] for reading in (rest, tone) for key in ("vcc", "det", "dm")], float)
    if not np.all(np.isfinite(values)):
        raise ResultError("a detector reading is not finite")
    drops = {}
    for state, reading in (("rest", rest), ("tone", tone)):
        for key in ("det", "dm"):
            drops[state, key] = reading["vcc"] - reading[key]
    if min(drops.values()) <= 0:
        raise ResultError("a detector reading is at or above vcc")
    return (drops["tone", "det"] / drops["tone", "dm"]) / (drops["rest", "det"] / drops["rest", "dm"])


def law(v_base, ideality, temp_c):
    """Mean collector current over its value at rest: I0(v/(n VT))."""
    return np.i0(np.asarray(v_base, float) / (ideality * thermal_voltage(temp_c)))


def inverse_i0(ratio):
    """u >= 0 with I0(u) = ratio, by bisection."""
    if not np.isfinite(ratio) or ratio < 1:
        raise ResultError(f"detector ratio {ratio!r} is below 1, so det and dm are swapped or not read")
    if np.i0(U_LIMIT) < ratio:
        raise ResultError(f"detector ratio {ratio:g} is beyond I0({U_LIMIT:g})")
    return i0_inverse(ratio, 0.0, U_LIMIT, INVERSE_STEPS)[0]


def base_amplitude(ratio, ideality, temp_c):
    """The base amplitude that the law gives for a ratio, n VT I0^-1(ratio)."""
    return ideality * thermal_voltage(temp_c) * inverse_i0(ratio)


def fit_ideality(v_base, ratio, temp_c):
    """n of v = n VT u over the points, by least squares through the origin, u = I0^-1(ratio)."""
    v_base = np.asarray(v_base, float)
    ratio = np.asarray(ratio, float)
    if len(v_base) < 1 or len(v_base) != len(ratio):
        raise ResultError("the detector fit needs as many ratios as base amplitudes, one or more")
    if not np.all(np.isfinite(v_base)) or np.any(v_base <= 0):
        raise ResultError("a detector base amplitude is not a finite, positive number")
    if np.any(ratio == 1):
        raise ResultError("a detector ratio is exactly 1, so the tone was not seen")
    u = np.array([inverse_i0(value) for value in ratio])
    return float(np.sum(v_base * u) / (thermal_voltage(temp_c) * np.sum(u ** 2)))


def transfer(v_out, v_base, ratio, ideality, temp_c, points=41):
    """Datasheet curves: the measured points and the fitted law against the base amplitude."""
    v_out = np.asarray(v_out, float)
    v_base = np.asarray(v_base, float)
    axis = np.linspace(0, v_base.max(), points)
    return {
        "temp_c": temp_c,
        "ideality": ideality,
        "measured": {
            "out_v": v_out.tolist(),
            "base_v": v_base.tolist(),
            "ratio": np.asarray(ratio, float).tolist(),
        },
        "law": {"base_v": axis.tolist(), "ratio": law(axis, ideality, temp_c).tolist()},
    }
