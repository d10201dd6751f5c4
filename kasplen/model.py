import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
T0 = 290.0

# The fitted view between the 50-ohm source at src and the mixer load, for an ngspice deck that
# names its .model kasplen_fit and loads the OSDI file.
VIEW_FIXTURE = """rs src blk 50
cblk blk rfin 1n
nkasplen rfin rfout vdd 0 kasplen_fit
cmix rfout 0 250f
rmix rfout 0 2k
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def source_peak(level_dbm, source=50.0):
    """EMF peak of a source with this available power."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (level_dbm / 10))


def _vectors(*arrays, complex_ok=False):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=complex if complex_ok else float)
        if values.ndim != 1 or len(values) != len(np.asarray(arrays[0])):
            raise ValueError("inputs must be 1-D and of equal length")
        if not np.all(np.isfinite(values)):
            raise ValueError("non-finite input")
        out.append(values)
    return out


def read_table(path, count, least=2):
    """Columns of an ngspice wrdata file with a header line, count columns and least rows or more."""
    with open(path) as f:
        header = f.readline().split()
        try:
            rows = np.loadtxt(f, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if len(header) != count or rows.ndim != 2 or rows.shape[1] != count or len(rows) < least:
        raise ValueError(f"{path}: expected {count} columns and {least} rows or more")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite value")
    return rows.T


def two_poles(frequency, pole1, pole2):
    """Response of the two real poles alone, one at DC."""
    f = np.asarray(frequency, dtype=float)
    return 1.0 / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


# GAIN
def fit_gain(frequency, response, at=1e9):
    """Return (gain, pole1, pole2) with gain * two_poles(f) fitted to the complex response.

    The poles come from a least-squares fit of log-magnitude and phase, and gain is then set so
    that the model equals the response at `at`, a point of the sweep, in magnitude.
    pole1 <= pole2.
    """
    f, = _vectors(frequency)
    h, = _vectors(response, complex_ok=True)
    if len(f) < 4:
        raise ValueError("need 4 points or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.any(np.isclose(f, at, rtol=1e-9, atol=0)):
        raise ValueError(f"{at:g} Hz is not a point of the sweep")
    if np.any(np.abs(h) == 0):
        raise ValueError("zero response")

    sign = -1.0 if h[0].real < 0 else 1.0
    target = np.log(h * sign)
    target = target.real + 1j * np.unwrap(target.imag)

    def residual(x):
        gain, pole1, pole2 = math.exp(x[0]), math.exp(x[1]), math.exp(x[2])
        error = np.log(gain * two_poles(f, pole1, pole2)) - target
        return np.concatenate([error.real, error.imag])

    start = [math.log(abs(h[0])), math.log(f[-1] * 2), math.log(f[-1] * 6)]
    fit = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ValueError(f"gain fit failed: {fit.message}")
    pole1, pole2 = sorted(math.exp(x) for x in fit.x[1:])

    level = abs(h[np.isclose(f, at, rtol=1e-9, atol=0)][0])
    gain = sign * level / abs(two_poles(at, pole1, pole2))
    return gain, pole1, pole2


# INPUT
def fit_input(frequency, admittance):
    """Return (rin, cin) of a parallel R and C fitted to the admittance by least squares."""
    f, = _vectors(frequency)
    y, = _vectors(admittance, complex_ok=True)
    if len(f) < 2:
        raise ValueError("need 2 points or more")
    conductance = float(np.mean(y.real))
    omega = 2 * math.pi * f
    capacitance = float(np.sum(y.imag * omega) / np.sum(omega * omega))
    if conductance <= 0 or capacitance < 0:
        raise ValueError(f"not a passive input: G = {conductance:g} S, C = {capacitance:g} F")
    return 1.0 / conductance, capacitance


# NOISE
def noise_weights(frequency, rin, cin, source=50.0):
    """Noise factor per V^2/Hz of en and per A^2/Hz of in, for the source and the fitted input."""
    f = np.asarray(frequency, dtype=float)
    zin = 1.0 / (1.0 / rin + 2j * math.pi * f * cin)
    divider = np.abs(zin / (source + zin)) ** 2
    parallel = np.abs(source * zin / (source + zin)) ** 2
    source_noise = 4 * BOLTZMANN * T0 * source * divider
    return 1.0 / source_noise, parallel / source_noise


def fit_noise(frequency, noise_figure_db, rin, cin, source=50.0):
    """Return (en, in), white and uncorrelated, that give the noise figures at the frequencies."""
    f, nf = _vectors(frequency, noise_figure_db)
    if len(f) < 2:
        raise ValueError("need 2 frequencies or more")
    excess = 10 ** (nf / 10) - 1
    if np.any(excess <= 0):
        raise ValueError("a noise figure of 0 dB or less")
    voltage, current = noise_weights(f, rin, cin, source)
    # fitted on relative error, so each frequency counts alike
    matrix = np.column_stack([voltage / excess, current / excess])
    powers, _ = optimize.nnls(matrix, np.ones(len(f)))
    if not np.any(powers > 0):
        raise ValueError("noise fit gave no noise")
    return math.sqrt(powers[0]), math.sqrt(powers[1])


def noise_figure_db(frequency, en, inoise, rin, cin, source=50.0):
    voltage, current = noise_weights(frequency, rin, cin, source)
    return 10 * np.log10(1 + voltage * en ** 2 + current * inoise ** 2)


# CUBIC TERM
def fit_cubic(amplitudes, gains):
    """Return (k3, small-signal gain) in v - k3 v^3 from the fundamental gain at each amplitude.

    The fundamental of a tone of amplitude A through g (v - k3 v^3) has the gain
    g (1 - 0.75 k3 A^2), a straight line in A^2.
    """
    a, g = _vectors(amplitudes, gains)
    if len(a) < 2:
        raise ValueError("need 2 levels or more")
    if np.any(a <= 0) or len(set(a.tolist())) < 2:
        raise ValueError("amplitudes must be positive and not all equal")
    x = 0.75 * a ** 2
    slope, intercept = np.polyfit(x, g, 1)
    if intercept == 0:
        raise ValueError("zero small-signal gain")
    return float(-slope / intercept), float(intercept)


def tones(time, values, frequencies, start):
    """Complex amplitude of each frequency in values after start, by weighted least squares."""
    t, v = _vectors(time, values)
    inside = t >= start
    if inside.sum() < 8 * len(frequencies):
        raise ValueError("too few points after the start")
    t, v = t[inside], v[inside]
    step = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    columns = [np.ones_like(t)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns) * np.sqrt(weight)[:, None]
    solution, *_ = np.linalg.lstsq(basis, v * np.sqrt(weight), rcond=None)
    return [complex(solution[1 + 2 * n], -solution[2 + 2 * n]) for n in range(len(frequencies))]


def iip3_dbm(level_dbm, fundamental, intermod):
    """Input IP3 from one two-tone level and the output amplitudes of a tone and its IM3."""
    if fundamental <= 0 or intermod <= 0:
        raise ValueError("tone and intermodulation amplitudes must be positive")
    return level_dbm + 10 * math.log10(fundamental / intermod)
