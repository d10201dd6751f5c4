import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
T0 = 290.0

# The fitted view between the 50-ohm source at src and the mixer load, for an ngspice deck that
# names its .model kasplen_fit and loads the OSDI file.
VIEW_INSTANCE = """rs{suffix} src{suffix} blk{suffix} 50
cblk{suffix} blk{suffix} rfin{suffix} 1n
vpd{suffix} pd{suffix} 0 0
nkasplen{suffix} rfin{suffix} rfout{suffix} pd{suffix} vdd 0 {model}
cmix{suffix} rfout{suffix} 0 250f
rmix{suffix} rfout{suffix} 0 2k
"""
VIEW_CONTROL = """.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
VIEW_FIXTURE = VIEW_INSTANCE.format(suffix="", model="kasplen_fit") + VIEW_CONTROL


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
def fit_gain(frequency, response, leave_out=1e9):
    """Return (gain, pole1, pole2) with gain * two_poles(f) fitted to the complex response.

    Gain and poles come from one least-squares fit of log-magnitude and phase over the points
    given, less any point within 1% of leave_out, where the fit is judged. pole1 <= pole2.
    """
    f, = _vectors(frequency)
    h, = _vectors(response, complex_ok=True)
    if len(f) != len(h):
        raise ValueError("frequencies and response differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(np.abs(h) == 0):
        raise ValueError("zero response")
    kept = np.abs(f / leave_out - 1) > 0.01
    f, h = f[kept], h[kept]
    if len(f) < 4:
        raise ValueError("need 4 points or more")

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
    return sign * math.exp(fit.x[0]), pole1, pole2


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


# THIRD ORDER
def products(vin, vout, frequencies):
    """Third-order coefficients of a two-tone run, referred to the input.

    vin and vout hold the complex amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1. Each product
    gives the complex k of v - k v^3 that would make it in front of the linear response, which
    is interpolated to the product from the two tones. Returns [(2 f1 - f2, k), (2 f2 - f1, k)].
    """
    f1, f2, low, high = (float(value) for value in frequencies)
    a1, a2 = (complex(value) for value in vin[:2])
    b1, b2, product_low, product_high = (complex(value) for value in vout[:4])
    values = [f1, f2, low, high, a1, a2, b1, b2, product_low, product_high]
    if not all(np.isfinite(values)):
        raise ValueError("non-finite amplitude or frequency")
    if f1 <= 0 or f2 <= f1 or not (math.isclose(low, 2 * f1 - f2) and math.isclose(high, 2 * f2 - f1)):
        raise ValueError("frequencies must be f1 < f2, 2 f1 - f2 and 2 f2 - f1")
    if 0 in (a1, a2, b1, b2):
        raise ValueError("a tone is missing")
    h1, h2 = b1 / a1, b2 / a2
    slope = (h2 - h1) / (f2 - f1)
    h_low, h_high = h1 + slope * (low - f1), h2 + slope * (high - f2)
    return [(float(low), complex(-product_low / (0.75 * h_low * a1 * a1 * np.conj(a2)))),
            (float(high), complex(-product_high / (0.75 * h_high * a2 * a2 * np.conj(a1))))]


def third_order(frequency, k3, k3d, pole3):
    """Coefficient at a product frequency of an instantaneous cubic and one behind a pole."""
    f = np.asarray(frequency, dtype=float)
    return k3 + k3d / (1 + 1j * f / pole3)


def fit_third_order(frequency, coefficient, lowest=0.1e9, highest=100e9):
    """Return (k3, k3d, pole3) fitted to complex coefficients at two or more frequencies.

    For each pole on a grid from lowest to highest the two real terms are a linear least-squares
    fit, and the best pole is then refined between its neighbours.
    """
    f, = _vectors(frequency)
    k, = _vectors(coefficient, complex_ok=True)
    if len(f) != len(k):
        raise ValueError("frequencies and coefficients differ in length")
    if len(set(np.round(f, 3).tolist())) < 2:
        raise ValueError("need products at two frequencies or more")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")

    def terms(pole):
        basis = np.column_stack([np.ones_like(f), 1 / (1 + 1j * f / pole)])
        matrix = np.vstack([basis.real, basis.imag])
        target = np.concatenate([k.real, k.imag])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return solution, float(np.sum((matrix @ solution - target) ** 2))

    grid = np.logspace(math.log10(lowest), math.log10(highest), 241)
    errors = [terms(pole)[1] for pole in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    refined = optimize.minimize_scalar(lambda x: terms(math.exp(x))[1], bounds=(math.log(low), math.log(high)),
                                       method="bounded", options={"xatol": 1e-6})
    pole = math.exp(refined.x) if refined.fun <= errors[best] else grid[best]
    (k3, k3d), _ = terms(pole)
    return float(k3), float(k3d), pole


# SECOND ORDER
def second_order_coefficients(vin, vout, response):
    """Second-order coefficients of a two-tone run, referred to the input.

    vin holds the complex input amplitudes at f1 and f2, vout the output amplitudes at f2 - f1 and
    f1 + f2, and response the linear response at f2 - f1 and f1 + f2. Each product gives the complex
    k of v + k v^2 that would make it in front of that response. Returns (k at f2 - f1, k at f1 + f2).
    """
    a1, a2 = (complex(value) for value in vin)
    low, high = (complex(value) for value in vout)
    h_low, h_high = (complex(value) for value in response)
    values = [a1, a2, low, high, h_low, h_high]
    if not all(np.isfinite(values)):
        raise ValueError("non-finite amplitude or response")
    if 0 in (a1, a2):
        raise ValueError("a tone is missing")
    if 0 in (h_low, h_high):
        raise ValueError("zero linear response")
    return low / (h_low * a2 * np.conj(a1)), high / (h_high * a1 * a2)


def second_order(tone1, tone2, k2, k2d, square_pole, lag_pole):
    """Coefficients (at tone2 - tone1, at tone1 + tone2) of k2 w + k2d u^2, with w the square of
    the input through one pole at square_pole and u the input through one pole at lag_pole."""
    f1, f2 = np.asarray(tone1, dtype=float), np.asarray(tone2, dtype=float)
    lag1, lag2 = 1 / (1 + 1j * f1 / lag_pole), 1 / (1 + 1j * f2 / lag_pole)
    low = k2 / (1 + 1j * (f2 - f1) / square_pole) + k2d * lag2 * np.conj(lag1)
    high = k2 / (1 + 1j * (f1 + f2) / square_pole) + k2d * lag1 * lag2
    return low, high


def fit_second_order(tone1, tone2, low, high, lowest=0.1e9, highest=100e9):
    """Return (k2, k2d, square_pole, lag_pole) fitted to the complex coefficients of two or more
    tone pairs.

    low and high hold the coefficients at tone2 - tone1 and tone1 + tone2. Each is weighted by its
    own size, so that the products count alike in dB. For each pair of poles on a grid from lowest
    to highest the two real terms are a linear least-squares fit, and the best pair is then refined.
    """
    f1, f2 = _vectors(tone1, tone2)
    k_low, k_high = _vectors(low, high, complex_ok=True)
    if len(f1) != len(k_low):
        raise ValueError("tones and coefficients differ in length")
    if np.any(f1 <= 0) or np.any(f2 <= f1):
        raise ValueError("tones must be 0 < tone1 < tone2")
    if len(set(np.round(f1, 3).tolist())) < 2:
        raise ValueError("need two tone pairs or more")
    k = np.concatenate([k_low, k_high])
    if np.any(k == 0):
        raise ValueError("a product is missing")

    def stacked(values):
        values = np.concatenate(values) / np.abs(k)
        return np.concatenate([values.real, values.imag])

    target = stacked([k_low, k_high])

    def terms(square_pole, lag_pole):
        matrix = np.column_stack([stacked(second_order(f1, f2, 1.0, 0.0, square_pole, lag_pole)),
                                  stacked(second_order(f1, f2, 0.0, 1.0, square_pole, lag_pole))])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return solution, float(np.sum((matrix @ solution - target) ** 2))

    # grid, with the normal equations of every pair of poles at once
    grid = np.logspace(math.log10(lowest), math.log10(highest), 121)
    squares = np.array([stacked(second_order(f1, f2, 1.0, 0.0, pole, 1.0)) for pole in grid])
    lags = np.array([stacked(second_order(f1, f2, 0.0, 1.0, 1.0, pole)) for pole in grid])
    ss, gg, sg = np.sum(squares ** 2, axis=1)[:, None], np.sum(lags ** 2, axis=1)[None, :], squares @ lags.T
    sy, gy = (squares @ target)[:, None], (lags @ target)[None, :]
    determinant = ss * gg - sg ** 2
    # Where the two terms are nearly alike, one of them alone is fitted.
    alike = determinant <= 1e-9 * ss * gg
    explained = np.where(alike, np.maximum(sy ** 2 / ss, gy ** 2 / gg),
                         (gg * sy ** 2 - 2 * sg * sy * gy + ss * gy ** 2) / np.where(alike, 1.0, determinant))
    errors = float(target @ target) - explained
    best = np.unravel_index(int(np.argmin(errors)), errors.shape)
    bounds = np.log([lowest, highest])

    def refined_error(x):
        return terms(*np.exp(np.clip(x, *bounds)))[1]

    start = np.log([grid[best[0]], grid[best[1]]])
    refined = optimize.minimize(refined_error, start, method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-14})
    poles = np.exp(np.clip(refined.x, *bounds)) if refined.fun <= errors[best] else np.exp(start)
    (k2, k2d), _ = terms(*poles)
    return float(k2), float(k2d), float(poles[0]), float(poles[1])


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


def two_tone_iip3_dbm(level_dbm, vout):
    """Mean input IP3 of the lower and upper products, from the output amplitudes at f1, f2,
    2 f1 - f2 and 2 f2 - f1 of a two-tone run at level_dbm a tone."""
    first, second, low, high = (abs(complex(value)) for value in vout)
    return (iip3_dbm(level_dbm, first, low) + iip3_dbm(level_dbm, second, high)) / 2
