"""Production tester procedure: gain from the detector readings at the test pin."""

import math

import numpy as np

# Design constants
# Effective coupling from rf_out to an ideal square-law junction, that is the cap divider's
# ratio times what Qd's emitter resistance and base input leave of it. It is the
# effective_coupling that the infer testbench printed at tt, nominal, on the drawn and
# extracted core of commit bfbf75c, before the floorplan (signoff sim signoff/prism_tap.toml
# infer --corner tt).
COUPLING_RATIO = 0.14903
LOAD_OHMS = 50.0

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
KELVIN_OFFSET = 273.15

# Acceptance limits
VCC_RANGE_V = (1.5, 2.5)
TEMP_RANGE_C = (-55.0, 125.0)
RAIL_MARGIN_V = 0.020
RATIO_TOLERANCE = 1e-3
U_MIN = 0.1
U_MAX = 3.0

SOLVE_RELATIVE = 1e-9
SOLVE_ITERATIONS = 200

VOLTAGE_NAMES = ("det_off_v", "dm_off_v", "det_on_v", "dm_on_v")


class ReadingError(ValueError):
    """A tester reading that the procedure cannot use."""

    def __init__(self, name, reason):
        super().__init__(f"{name}: {reason}")
        self.name = name
        self.reason = reason


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN_OFFSET) / ELECTRON_CHARGE


def _number(name, value):
    if value is None:
        raise ReadingError(name, "missing")
    if isinstance(value, bool):
        raise ReadingError(name, f"not a number ({value!r})")
    if isinstance(value, str):
        try:
            number = float(value.strip())
        except ValueError:
            raise ReadingError(name, f"not a number ({value!r})") from None
    elif isinstance(value, (int, float, np.integer, np.floating)):
        number = float(value)
    else:
        raise ReadingError(name, f"not a number ({value!r})")
    if not math.isfinite(number):
        raise ReadingError(name, f"not finite ({value!r})")
    return number


def _check_range(name, value, low, high, unit):
    if not low <= value <= high:
        raise ReadingError(name, f"{value:g} {unit} outside {low:g} to {high:g} {unit}")


def bessel_argument(ratio):
    """Solve I0(u) = ratio for u within the detector's square-law range."""
    if ratio < 1.0 - RATIO_TOLERANCE:
        raise ReadingError(
            "ratio", f"{ratio:.6f} is below 1, so det and dm are swapped or the tone reaches the dummy")
    if ratio < np.i0(U_MIN):
        raise ReadingError("ratio", f"{ratio:.6f} is too close to 1, so the tone is not seen (u < {U_MIN:g})")
    if ratio > np.i0(U_MAX):
        raise ReadingError("ratio", f"{ratio:.6f} is beyond the square-law range (u > {U_MAX:g})")

    u, converged = i0_inverse(ratio, U_MIN, U_MAX, SOLVE_ITERATIONS, SOLVE_RELATIVE)
    if not converged:
        raise ReadingError("ratio", f"{ratio:.6f} did not converge in {SOLVE_ITERATIONS} steps")
    return u


def i0_inverse(ratio, low, high, steps, relative=0.0):
    """u in [low, high] with I0(u) = ratio, and whether the bracket closed to relative of u.

    Bisection, because I0 rises monotonically for u > 0. With relative at 0 every step is taken.
    """
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if np.i0(middle) < ratio:
            low = middle
        else:
            high = middle
        if high - low <= relative * high:
            return 0.5 * (low + high), True
    return 0.5 * (low + high), False


def infer_gain_db(*, vcc=None, temp_c=None, pin_dbm=None,
                  det_off_v=None, dm_off_v=None, det_on_v=None, dm_on_v=None):
    """Gain in dB from the four test-pin readings, vcc, die temperature and input power.

    A reading may be a number or its text. Any reading left out, garbled or out of
    range raises ReadingError.
    """
    vcc = _number("vcc", vcc)
    temp_c = _number("temp_c", temp_c)
    pin_dbm = _number("pin_dbm", pin_dbm)
    readings = {}
    for name, value in zip(VOLTAGE_NAMES, (det_off_v, dm_off_v, det_on_v, dm_on_v)):
        readings[name] = _number(name, value)

    _check_range("vcc", vcc, *VCC_RANGE_V, "V")
    _check_range("temp_c", temp_c, *TEMP_RANGE_C, "C")
    for name, value in readings.items():
        _check_range(name, value, 0.0, vcc, "V")
        if value < RAIL_MARGIN_V or vcc - value < RAIL_MARGIN_V:
            raise ReadingError(name, f"{value:g} V is within {RAIL_MARGIN_V * 1e3:g} mV of a rail")

    # Load drops, whose ratio cancels the loads, Id0 and the pair mismatch
    drop = {name: vcc - value for name, value in readings.items()}
    ratio = (drop["det_on_v"] / drop["dm_on_v"]) / (drop["det_off_v"] / drop["dm_off_v"])

    u = bessel_argument(ratio)
    v_base = u * thermal_voltage(temp_c)
    v_out = v_base / COUPLING_RATIO
    pout_w = v_out ** 2 / (2.0 * LOAD_OHMS)
    return 10.0 * math.log10(pout_w / 1e-3) - pin_dbm
