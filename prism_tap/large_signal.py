"""Input P1dB and IIP3 of the whole amplifier from its tone transients."""

import numpy as np

from prism_tap.model.compression import dbm_of_peak
from prism_tap.model.networks import ResultError

ONE_DB = 1.0

# Mixing products fitted beside the tones: the envelope, the fifth-order products and the
# harmonics up to the third, so that none of them leaks into the third-order products
ORDERS = (2, 3)


def tone_amplitudes(time, value, frequencies, stop, span):
    """Complex peak amplitudes A of value = mean + sum Re(A exp(j 2 pi f t)) over the window.

    A least-squares fit rather than a DFT, so the window need not hold a whole number of
    cycles of every frequency (1 ns holds 59.5 cycles of the lower tone).
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    frequencies = [float(frequency) for frequency in frequencies]
    start = stop - span
    if len(time) != len(value) or len(time) < 2:
        raise ResultError("a transient needs matching time and value columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ResultError("a transient holds a value that is not finite")
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span or span <= 0:
        raise ResultError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the transient")
    if any(frequency <= 0 for frequency in frequencies) or len(set(frequencies)) != len(frequencies):
        raise ResultError("the fitted frequencies must be positive and distinct")

    inside = (time >= start) & (time <= stop)
    t = time[inside]
    columns = [np.ones_like(t)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * t
        columns += [np.cos(phase), -np.sin(phase)]
    terms = np.column_stack(columns)
    if len(t) < 4 * terms.shape[1]:
        raise ResultError(f"{len(t)} samples in the window are too few for {len(frequencies)} frequencies")

    # weights of the trapezoid rule, so that a stretch of short steps counts for its time only
    weights = np.empty_like(t)
    weights[1:-1] = (t[2:] - t[:-2]) / 2
    weights[0] = (t[1] - t[0]) / 2
    weights[-1] = (t[-1] - t[-2]) / 2
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(terms * root[:, None], value[inside] * root, rcond=None)
    return solution[1::2] + 1j * solution[2::2]


def two_tone_frequencies(low, high):
    """The two tones and their third-order products, then the other products the fit takes in."""
    spacing = high - low
    if not 0 < spacing < low:
        raise ResultError("the two tones must be positive and the upper one above the lower")
    main = [low, high, 2 * low - high, 2 * high - low]
    envelope = [spacing, 2 * spacing]
    fifth = [3 * low - 2 * high, 3 * high - 2 * low]
    harmonics = [order * low + shift * spacing for order in ORDERS for shift in range(-1, order + 2)]
    return main + envelope + fifth + harmonics


def third_order_coefficients(drive, output):
    """Third-order coefficient c of each product of a two-tone run, lower then upper.

    drive holds the complex drive amplitudes X1 and X2 at the two tones, and output the
    output's Y1, Y2 and its products at 2 f1 - f2 and 2 f2 - f1. c is the product over the
    tone beside it, over the drive amplitude squared, with the phase that the stage's linear
    transfer gives each tone taken off (c_lower = Y_lower Y2 / (|X2|^2 Y1^2)). A memoryless
    y = g (x + k x^3) gives c = 3 k / 4 on both sides, the c3 of its single-tone describing
    function.
    """
    drive = np.asarray(drive, complex)
    output = np.asarray(output, complex)
    if len(drive) != 2 or len(output) != 4:
        raise ResultError(f"a two-tone stage needs 2 drive and 4 output amplitudes, not {len(drive)} and {len(output)}")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))) or np.any(np.abs(drive) <= 0) \
            or np.any(np.abs(output) <= 0):
        raise ResultError("a two-tone amplitude is missing or not a finite, nonzero number")
    lower = output[2] * output[1] / (abs(drive[1]) ** 2 * output[0] ** 2)
    upper = output[3] * output[0] / (abs(drive[0]) ** 2 * output[1] ** 2)
    return complex(lower), complex(upper)


def gains_db(levels_dbm, output_v):
    """Transducer gain at each available input level from the output's peak amplitude in 50 ohm."""
    levels = np.asarray(levels_dbm, float)
    output = np.abs(np.asarray(output_v, complex))
    if len(levels) != len(output):
        raise ResultError(f"{len(levels)} input levels against {len(output)} outputs")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(output))) or np.any(output <= 0):
        raise ResultError("an input level or output amplitude is missing or not a finite, positive number")
    return dbm_of_peak(output) - levels


def p1db_dbm(levels_dbm, gain_db):
    """Available input power where the gain falls 1 dB below its value at the lowest level.

    The lowest level is the small-signal reference and must lie far below the rest. The
    crossing is taken on the cubic through the two levels on either side of it (fewer at the
    ends of the sweep), which follows the bend of the gain curve that a straight line cuts.
    """
    levels = np.asarray(levels_dbm, float)
    gain = np.asarray(gain_db, float)
    if len(levels) < 4 or len(levels) != len(gain):
        raise ResultError(f"P1dB needs four levels or more with a gain each, not {len(levels)} and {len(gain)}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gain))):
        raise ResultError("a level or gain of the sweep is missing or not finite")
    if np.any(np.diff(levels) <= 0):
        raise ResultError("the levels of the sweep must rise")

    drop = gain[0] - gain
    above = np.nonzero(drop >= ONE_DB)[0]
    if len(above) == 0:
        raise ResultError(f"the gain falls {drop.max():.3f} dB at most, not 1 dB, up to {levels[-1]:g} dBm")
    crossing = int(above[0])
    if crossing == 1:
        raise ResultError(f"the gain is already 1 dB down at {levels[1]:g} dBm, the first level above the reference")

    first = max(1, crossing - 2)
    last = min(len(levels), crossing + 2)
    x, y = levels[first:last], drop[first:last]
    polynomial = np.polynomial.Polynomial.fit(x, y, len(x) - 1)
    low, high = levels[crossing - 1], levels[crossing]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if polynomial(middle) < ONE_DB:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high))


def iip3_dbm(level_dbm, output):
    """Input intercept from one two-tone run: the level plus half the tone-to-product ratio.

    output holds the complex output amplitudes at the lower tone, the upper tone, the lower
    product and the upper product. Each product is held against the tone beside it, and the
    lower intercept of the two sides is returned with both.
    """
    output = np.abs(np.asarray(output, complex))
    if len(output) != 4 or not np.all(np.isfinite(output)) or np.any(output <= 0) or not np.isfinite(level_dbm):
        raise ResultError("a two-tone run needs a finite level and four positive output amplitudes")
    power = dbm_of_peak(output)
    sides = (level_dbm + (power[0] - power[2]) / 2, level_dbm + (power[1] - power[3]) / 2)
    return float(min(sides)), tuple(float(side) for side in sides)


def product_slope(levels_dbm, product_dbm):
    """Rise of the third-order products in dB per dB of input between the two-tone levels."""
    levels = np.asarray(levels_dbm, float)
    product = np.asarray(product_dbm, float)
    if len(levels) < 2 or len(levels) != len(product) or np.any(np.diff(levels) <= 0):
        raise ResultError("the product slope needs two rising levels or more, with a product each")
    return float(np.polynomial.Polynomial.fit(levels, product, 1).convert().coef[1])
