"""Stage networks of the amplifier model: S-parameters, noise parameters and their cascade."""

import math

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
SPARAMETER_NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


class ResultError(ValueError):
    """A block result that is missing, truncated or garbled."""


# ngspice wrdata tables

def read_table(path, names):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) as a dict of arrays.

    The first header word is the scale. A complex vector has two columns under its name,
    and comes back complex.
    """
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise ResultError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ResultError(f"{path}: {max(len(lines) - 1, 0)} rows")
    header, rows = lines[0], lines[1:]

    widths = {}
    for word in header[1:]:
        widths[word] = widths.get(word, 0) + 1
    missing = [name for name in names if name not in widths]
    if missing:
        raise ResultError(f"{path}: no column for {', '.join(missing)}")
    if any(len(row) != len(header) for row in rows):
        bad = next(index for index, row in enumerate(rows) if len(row) != len(header))
        raise ResultError(f"{path}: row {bad + 1} has {len(rows[bad])} columns, the header {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ResultError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ResultError(f"{path}: a value is not finite")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ResultError(f"{path}: {header[0]} does not rise")
    columns = {header[0]: scale}
    position = 1
    for word in dict.fromkeys(header[1:]):
        width = widths[word]
        block = data[:, position:position + width]
        columns[word] = block[:, 0] + 1j * block[:, 1] if width == 2 else block[:, 0]
        position += width
    return columns


def read_sparameters(path, name=None):
    """Two-port S-parameters in 50 ohm from an ngspice .sp table."""
    table = read_table(path, SPARAMETER_NAMES)
    if any(np.isrealobj(table[key]) for key in SPARAMETER_NAMES):
        raise ResultError(f"{path}: S-parameters are not complex")
    frequency = table["frequency"]
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = table["S_1_1"]
    s[:, 1, 0] = table["S_2_1"]
    s[:, 0, 1] = table["S_1_2"]
    s[:, 1, 1] = table["S_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def read_touchstone(path):
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ResultError(f"{path}: {error}") from None
    if network.nports != 2 or not np.all(np.isfinite(network.s)):
        raise ResultError(f"{path}: not a finite two-port")
    return network


def write_touchstone(network, path):
    network.write_touchstone(str(path))


# noise of one source impedance

def source_admittance(frequency, resistance, inductance, capacitance, return_inductance):
    """Admittance of the noise source: R, L and C in series, an L to ground for DC."""
    omega = 2 * np.pi * np.asarray(frequency)
    series = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return 1 / series + 1 / (1j * omega * return_inductance)


def noise_factor(inoise, resistance):
    """F from ngspice's input noise, which is referred to the source EMF in series with Zs."""
    return np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * resistance)


def lane_fit(admittances, factors):
    """Fmin, Rn and Yopt of F(Ys) = Fmin + (Rn/Gs)|Ys - Yopt|^2 at one frequency.

    Lane's linear form F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs is solved by least squares,
    with Rn = B, Bopt = -D/2B, Gopt = sqrt(C/B - Bopt^2) and Fmin = A + 2 Rn Gopt.
    """
    ys = np.asarray(admittances, complex)
    factors = np.asarray(factors, float)
    if len(ys) < 4 or len(ys) != len(factors):
        raise ResultError(f"noise fit needs four source impedances or more, not {len(ys)}")
    gs, bs = ys.real, ys.imag
    terms = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    (a, b, c, d), *_ = np.linalg.lstsq(terms, factors, rcond=None)

    rn = b
    b_opt = -d / (2 * b)
    g_opt_squared = c / b - b_opt ** 2
    if rn <= 0 or g_opt_squared <= 0:
        raise ResultError(f"noise fit has no physical solution (Rn {rn:g} ohm, Gopt^2 {g_opt_squared:g})")
    g_opt = math.sqrt(g_opt_squared)
    return a + 2 * rn * g_opt, rn, g_opt + 1j * b_opt


def noise_factor_of(fmin, rn, y_opt, ys):
    ys = np.asarray(ys, complex)
    return fmin + rn / ys.real * np.abs(ys - y_opt) ** 2


def with_noise(network, noise_frequency, fmin, rn, y_opt):
    """A copy of the network with its noise parameters on noise_frequency (Hz)."""
    noisy = network.copy()
    z_opt = 1 / np.asarray(y_opt)
    gamma_opt = (z_opt - Z0) / (z_opt + Z0)
    noisy.set_noise_a(skrf.Frequency.from_f(noise_frequency, unit="hz"),
                      nfmin_db=10 * np.log10(fmin), gamma_opt=gamma_opt, rn=np.asarray(rn))
    return noisy


def noise_band(network):
    """The network on its noise frequencies alone, where noise figures are defined."""
    return network.interpolate(network.noise_freq)


# cascade and figures

def cascade(first, second):
    """S-parameters of the cascade, and its noise where both stages have theirs."""
    if first.noisy != second.noisy:
        raise ResultError("both stages need noise parameters, or neither")
    if first.noisy and not np.array_equal(first.noise_freq.f, second.noise_freq.f):
        raise ResultError("the stages have their noise on different frequencies")
    return first ** second


def at(network, frequency):
    """Index of an exact frequency point."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e-6 * frequency:
        raise ResultError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    return index


def db20(value):
    return 20 * np.log10(np.abs(value))


def input_impedance(network, load=Z0):
    s = network.s
    gamma_load = (load - Z0) / (load + Z0)
    gamma = s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * gamma_load / (1 - s[:, 1, 1] * gamma_load)
    return Z0 * (1 + gamma) / (1 - gamma)


def output_impedance(network, source=Z0):
    s = network.s
    gamma_source = (source - Z0) / (source + Z0)
    gamma = s[:, 1, 1] + s[:, 0, 1] * s[:, 1, 0] * gamma_source / (1 - s[:, 0, 0] * gamma_source)
    return Z0 * (1 + gamma) / (1 - gamma)


def voltage_transfer(network, load=Z0):
    """V2/V1 of a two-port into a load, from its ABCD matrix: 1/(A + B/ZL)."""
    abcd = network.a
    return 1 / (abcd[:, 0, 0] + abcd[:, 0, 1] / load)


def band(network, low, high):
    return (network.f >= low - 1e-6 * low) & (network.f <= high + 1e-6 * high)


def s21_db(network, frequency):
    return float(db20(network.s[at(network, frequency), 1, 0]))


def ripple_db(network, low, high):
    gain = db20(network.s[band(network, low, high), 1, 0])
    return float(gain.max() - gain.min())


def s11_max_db(network, low, high):
    return float(db20(network.s[band(network, low, high), 0, 0]).max())


def rollett(network):
    """Rollett K and |Delta| against frequency."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta ** 2) / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, delta


def nf_db(network, source=Z0):
    """Noise figure in dB on the network's noise frequencies, for a source impedance."""
    banded = noise_band(network)
    return banded.f, 10 * np.log10(np.real(banded.nf(source)))
