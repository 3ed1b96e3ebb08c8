"""Compression of the stages at the tone, and of their cascade."""

import math
from dataclasses import dataclass

import numpy as np

from prism_tap.model.networks import Z0, ResultError

CYCLES = 10
ONE_DB = 10 ** (-1 / 20)


# power and amplitude of a 50 ohm source

def emf_of_dbm(available_dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(available_dbm) / 10))


def dbm_of_emf(emf):
    return 10 * np.log10(np.abs(emf) ** 2 / (8 * Z0) / 1e-3)


def dbm_of_peak(volts, load=Z0):
    """Power of a tone of this peak amplitude into a load."""
    return 10 * np.log10(np.abs(volts) ** 2 / (2 * load) / 1e-3)


# fundamental of a transient

def window(time, value, start, stop):
    """Samples from start to stop, with the ends interpolated onto the window's edges.

    Without the interpolated ends a window that is not a whole number of time steps leaks
    the DC level into the fundamental (2 mV out of 0.9 V at b3 with a 0.4 ps step).
    """
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ResultError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the transient")
    inner = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return times, values


def phasor(time, value, frequency, stop, cycles=CYCLES):
    """Complex peak amplitude of the fundamental over whole cycles ending at stop.

    The window's mean comes off first, because on uneven time steps the trapezoid rule leaks
    the DC level into the fundamental.
    """
    start = stop - cycles / frequency
    times, values = window(time, value, start, stop)
    values = values - np.trapezoid(values, times) / (stop - start)
    return 2 * np.trapezoid(values * np.exp(-2j * np.pi * frequency * times), times) / (stop - start)


def window_mean(time, value, frequency, stop, cycles=CYCLES):
    start = stop - cycles / frequency
    times, values = window(time, value, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def settling_db(time, value, frequency):
    """Fundamental over the last cycles against the same number of cycles just before."""
    stop = time[-1]
    late = phasor(time, value, frequency, stop)
    early = phasor(time, value, frequency, stop - CYCLES / frequency)
    return float(20 * np.log10(abs(late) / abs(early)))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ResultError("no values to take the worst of")
    return max(values, key=abs)


# stage fit

@dataclass(frozen=True)
class StageFit:
    """A_out = g1 A (1 + c3 A^2 + c5 A^4 + c7 A^6), A the peak drive at the stage's input.

    This is the describing function of an odd polynomial to seventh order. The coefficients
    are complex, so the form carries AM-PM with AM-AM, and it has no memory beyond the tone.
    Fifth order left 0.1 dB of error at stage 2's knee, just below its 1 dB point.
    """

    g1: complex
    c3: complex
    c5: complex
    c7: complex
    top: float

    @classmethod
    def fit(cls, amplitude, gain):
        """Least squares of gain = A_out/A over the drive levels, through the smallest one.

        The smallest drive is the small-signal reference, and passing through it pins g1.
        """
        amplitude = np.asarray(amplitude, float)
        gain = np.asarray(gain, complex)
        if len(amplitude) < 4 or len(amplitude) != len(gain):
            raise ResultError(f"a stage fit needs four drive levels or more, not {len(amplitude)}")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))) or np.any(amplitude <= 0):
            raise ResultError("a stage's drive or gain is not a finite, positive number")
        if len(set(np.round(amplitude, 12))) != len(amplitude):
            raise ResultError("two drive levels of a stage are equal")

        x = amplitude ** 2
        reference = int(np.argmin(x))
        others = np.arange(len(x)) != reference
        terms = np.column_stack([x[others] ** power - x[reference] ** power for power in (1, 2, 3)])
        (b3, b5, b7), *_ = np.linalg.lstsq(terms, gain[others] - gain[reference], rcond=None)
        g1 = gain[reference] - b3 * x[reference] - b5 * x[reference] ** 2 - b7 * x[reference] ** 3
        return cls(complex(g1), complex(b3 / g1), complex(b5 / g1), complex(b7 / g1), float(amplitude.max()))

    def compression(self, amplitude):
        """The describing function over g1, for drives up to the largest one fitted."""
        amplitude = np.abs(np.asarray(amplitude, float))
        if np.any(amplitude > self.top * (1 + 1e-6)):
            raise ResultError(f"drive {amplitude.max():.4g} V beyond the largest simulated, {self.top:.4g} V")
        x = amplitude ** 2
        return 1 + self.c3 * x + self.c5 * x ** 2 + self.c7 * x ** 3

    def gain(self, amplitude):
        return self.g1 * self.compression(amplitude)

    def residual_db(self, amplitude, gain):
        return 20 * np.log10(np.abs(self.gain(amplitude) / np.asarray(gain, complex)))

    def intercept(self):
        """Input amplitude where the third-order term reaches the first: sqrt|g1/g3|."""
        return 1 / math.sqrt(abs(self.c3))


# cascade of the two stages

@dataclass(frozen=True)
class Cascade:
    """Stage 1 against the source EMF, then stage 2 against its drive EMF.

    Stage 2's drive is stage 1's open-circuit voltage at the interstage, behind stage 1's
    output impedance. source_to_drive and drive_to_out are the linear voltage transfers of the
    S-parameter cascade at the tone, so the small-signal gain is the cascade's S21 and the
    stage fits give the compression alone.
    """

    stage1: StageFit
    stage2: StageFit
    source_to_drive: complex
    drive_to_out: complex

    def drive(self, emf):
        emf = np.asarray(emf, float)
        return self.source_to_drive * emf * self.stage1.compression(emf)

    def output(self, emf):
        drive = self.drive(emf)
        return self.drive_to_out * drive * self.stage2.compression(np.abs(drive))

    def compression(self, emf):
        """Cascade gain over its small-signal value, complex."""
        emf = np.asarray(emf, float)
        return self.output(emf) / (self.source_to_drive * self.drive_to_out * emf)

    def stage_drops_db(self, emf):
        """Gain drop of each stage in dB at this drive."""
        first = -20 * np.log10(np.abs(self.stage1.compression(emf)))
        second = -20 * np.log10(np.abs(self.stage2.compression(np.abs(self.drive(emf)))))
        return float(first), float(second)

    def limiting_stage(self, available_dbm):
        """The stage that takes the larger share of the gain drop at this level."""
        first, second = self.stage_drops_db(emf_of_dbm(available_dbm))
        return 1 if first > second else 2

    def gain_drop_db(self, available_dbm):
        return float(-20 * np.log10(abs(self.compression(emf_of_dbm(available_dbm)))))

    def am_pm_deg(self, available_dbm):
        return float(np.degrees(np.angle(self.compression(emf_of_dbm(available_dbm)))))

    def output_dbm(self, available_dbm):
        return dbm_of_peak(self.output(emf_of_dbm(available_dbm)))

    def top_emf(self):
        """Largest EMF that keeps both stages within their simulated drives."""
        low, high = 0.0, self.stage1.top
        if abs(self.drive(high)) <= self.stage2.top:
            return high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if abs(self.drive(middle)) <= self.stage2.top:
                low = middle
            else:
                high = middle
        return low

    def ip1db_dbm(self, steps=2000):
        """Available input power at which the gain falls 1 dB below its small-signal value."""
        top = self.top_emf()
        emf = np.linspace(top / steps, top, steps)
        drop = np.abs(self.compression(emf)) - ONE_DB
        below = np.nonzero(drop <= 0)[0]
        if len(below) == 0:
            raise ResultError(f"the gain does not fall 1 dB up to {dbm_of_emf(top):.2f} dBm, the largest drive simulated")
        if below[0] == 0:
            raise ResultError("the gain is 1 dB down at the smallest drive")
        low, high = emf[below[0] - 1], emf[below[0]]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if abs(self.compression(middle)) > ONE_DB:
                low = middle
            else:
                high = middle
        return float(dbm_of_emf(0.5 * (low + high)))

    def third_order(self):
        """c3 of the cascade against the source EMF: stage 1's, plus stage 2's seen through its drive."""
        return self.stage1.c3 + self.stage2.c3 * abs(self.source_to_drive) ** 2

    def iip3_dbm(self):
        """IIP3 from the single-tone c3 of the stages."""
        return float(dbm_of_emf(1 / math.sqrt(abs(self.third_order()))))

    def two_tone_iip3_dbm(self, stage1_products, stage2_products):
        """IIP3 of each side from the stages' two-tone coefficients, and the lower of the two.

        Each stage's products are its third-order coefficients (lower, upper) against its own
        drive, which add through the drive as the single-tone c3 do.
        """
        sides = []
        for first, second in zip(stage1_products, stage2_products, strict=True):
            total = complex(first) + complex(second) * abs(self.source_to_drive) ** 2
            if not np.isfinite(total) or total == 0:
                raise ResultError("the two-tone third-order coefficient of the cascade is zero or not finite")
            sides.append(float(dbm_of_emf(1 / math.sqrt(abs(total)))))
        return min(sides), tuple(sides)
