import math

import numpy as np
import pytest

from kasplen import model

FREQUENCY = np.logspace(8, 9.7, 35)  # 20 a decade, through 1 GHz


def response(gain, pole1, pole2, frequency=FREQUENCY):
    return gain * model.two_poles(frequency, pole1, pole2)


# GAIN
@pytest.mark.parametrize("pole1, pole2", [(6e9, 30e9), (30e9, 6e9), (8e9, 9e9)])
def test_gain_fit_finds_known_poles_in_either_order(pole1, pole2):
    gain, low, high = model.fit_gain(FREQUENCY, response(-4.5, pole1, pole2))
    assert gain == pytest.approx(-4.5, rel=1e-6)
    assert (low, high) == pytest.approx(sorted([pole1, pole2]), rel=1e-4)


def test_gain_fit_keeps_a_non_inverting_sign():
    gain, _, _ = model.fit_gain(FREQUENCY, response(3.0, 5e9, 20e9))
    assert gain == pytest.approx(3.0, rel=1e-6)


def test_gain_fit_leaves_out_one_gigahertz():
    # a 3 dB bump at 1 GHz alone is left out, and the fit still finds the true response
    h = response(-4.5, 6e9, 30e9)
    bumped = h.copy()
    bumped[20] *= 10 ** (3 / 20)
    gain, pole1, pole2 = model.fit_gain(FREQUENCY, bumped)
    assert gain == pytest.approx(-4.5, rel=1e-6)
    assert (pole1, pole2) == pytest.approx((6e9, 30e9), rel=1e-4)
    kept, _, _ = model.fit_gain(FREQUENCY, bumped, leave_out=5e9)
    assert abs(kept) > 4.5 * 1.005


def test_gain_fit_is_least_squares_over_the_band():
    # a ripple that two poles cannot follow leaves the gain between the ripple's extremes
    h = response(-4.5, 6e9, 30e9) * (1 + 0.05 * np.sin(np.log(FREQUENCY)))
    gain, _, _ = model.fit_gain(FREQUENCY, h)
    assert 4.5 * 0.95 < abs(gain) < 4.5 * 1.05


@pytest.mark.parametrize("frequency, h", [
    (FREQUENCY[:3], response(-4, 6e9, 30e9, FREQUENCY[:3])),
    (FREQUENCY[::-1], response(-4, 6e9, 30e9)),
    (FREQUENCY, np.zeros(len(FREQUENCY))),
    (FREQUENCY, np.full(len(FREQUENCY), np.nan)),
    (FREQUENCY[:-1], response(-4, 6e9, 30e9)),
    (np.array([0.6e9, 0.995e9, 1e9, 1.005e9, 1.2e9]), response(-4, 6e9, 30e9, [0.6e9, 0.995e9, 1e9, 1.005e9, 1.2e9])),
])
def test_gain_fit_refuses_bad_input(frequency, h):
    with pytest.raises(ValueError):
        model.fit_gain(frequency, h)


# INPUT
def test_input_fit_finds_r_and_c():
    y = 1 / 45.0 + 2j * math.pi * FREQUENCY * 600e-15
    rin, cin = model.fit_input(FREQUENCY, y)
    assert rin == pytest.approx(45.0)
    assert cin == pytest.approx(600e-15)


def test_input_fit_refuses_an_active_input():
    with pytest.raises(ValueError):
        model.fit_input(FREQUENCY, -1 / 45.0 + 2j * math.pi * FREQUENCY * 600e-15)


# NOISE
@pytest.mark.parametrize("en, inoise", [(0.4e-9, 10e-12), (0.9e-9, 2e-12)])
def test_noise_fit_finds_known_sources(en, inoise):
    points = [1e9, 5e9]
    nf = model.noise_figure_db(points, en, inoise, 40.0, 700e-15)
    found = model.fit_noise(points, nf, 40.0, 700e-15)
    assert found == pytest.approx((en, inoise), rel=1e-6)


@pytest.mark.parametrize("nf", [[0.0, 3.0], [3.0], [float("nan"), 3.0]])
def test_noise_fit_refuses_bad_figures(nf):
    with pytest.raises(ValueError):
        model.fit_noise([1e9, 5e9][:len(nf)], nf, 40.0, 700e-15)


# THIRD ORDER
def two_tone_amplitudes(k, frequency, spacing=50e6, amplitude=0.02, gain=-4.0, pole=8e9):
    """Input and output phasors of v - k v^3 (k complex at each product) ahead of one pole."""
    f = np.array([frequency, frequency + spacing, frequency - spacing, frequency + 2 * spacing])
    h = gain / (1 + 1j * f / pole)
    a1, a2 = amplitude, amplitude * np.exp(0.7j)
    k_low, k_high = k(f[2]), k(f[3])
    vin = [a1, a2, 0, 0]
    vout = [h[0] * a1, h[1] * a2, -0.75 * k_low * h[2] * a1 * a1 * np.conj(a2),
            -0.75 * k_high * h[3] * a2 * a2 * np.conj(a1)]
    return vin, vout, f


@pytest.mark.parametrize("k", [3.0, -5.0 + 2.0j])
def test_products_find_a_known_coefficient(k):
    vin, vout, f = two_tone_amplitudes(lambda _: k, 2.4e9)
    (low, k_low), (high, k_high) = model.products(vin, vout, f)
    assert (low, high) == pytest.approx((2.35e9, 2.5e9))
    # the pole's slope over 50 MHz is interpolated, so the answer is close but not exact
    assert k_low == pytest.approx(k, rel=2e-3) and k_high == pytest.approx(k, rel=2e-3)


def test_products_sign_follows_compression():
    # a compressing cubic (k > 0) gives a product in antiphase with the linear response
    vin, vout, f = two_tone_amplitudes(lambda _: 2.0, 1e9)
    (_, k_low), _ = model.products(vin, vout, f)
    assert k_low.real > 0


@pytest.mark.parametrize("vin, frequencies", [
    ([0, 0.02, 0, 0], [1e9, 1.05e9, 0.95e9, 1.1e9]),
    ([0.02, 0.02, 0, 0], [1e9, 1.05e9, 0.9e9, 1.1e9]),
    ([0.02, float("nan"), 0, 0], [1e9, 1.05e9, 0.95e9, 1.1e9]),
])
def test_products_refuse_bad_input(vin, frequencies):
    with pytest.raises(ValueError):
        model.products(vin, [0.1, 0.1, 1e-5, 1e-5], frequencies)


@pytest.mark.parametrize("k3, k3d, pole3", [(3.8, -16.2, 1.7e9), (-0.3, -33.0, 1.9e9), (8.0, 2.0, 6e9)])
def test_third_order_fit_finds_known_terms(k3, k3d, pole3):
    f = np.array([0.95e9, 1.1e9, 3.95e9, 4.1e9])
    k = model.third_order(f, k3, k3d, pole3)
    found = model.fit_third_order(f, k)
    assert found == pytest.approx((k3, k3d, pole3), rel=1e-4)


def test_third_order_fit_predicts_between_its_points():
    f = np.array([0.95e9, 1.1e9, 3.95e9, 4.1e9])
    terms = model.fit_third_order(f, model.third_order(f, 3.8, -16.2, 1.7e9))
    assert model.third_order(2.35e9, *terms) == pytest.approx(model.third_order(2.35e9, 3.8, -16.2, 1.7e9),
                                                              rel=1e-4)


@pytest.mark.parametrize("f, k", [([1e9, 1e9], [1.0, 2.0]), ([1e9, 4e9], [1.0, np.nan]), ([-1e9, 4e9], [1.0, 2.0])])
def test_third_order_fit_refuses_bad_input(f, k):
    with pytest.raises(ValueError):
        model.fit_third_order(f, k)


# SECOND ORDER
def square_record(k2, k2d, square_pole, lag_pole, tone1=2.0e9, tone2=2.1e9, gain=-4.0):
    """Input amplitudes at the tones and output amplitudes at their difference and sum of
    gain * (x + k2 w + k2d u^2), with w the square of the input x through one pole and u the input
    through another, from a sampled record."""
    t = np.linspace(0, 20e-9, 20001)  # two whole periods of the spacing
    a1, a2 = 0.01 * np.exp(0.4j), 0.012 * np.exp(-1.3j)

    def lag(frequency, pole):
        return 1 / (1 + 1j * frequency / pole)

    def wave(*components):
        return sum(np.real(size * np.exp(2j * math.pi * frequency * t)) for size, frequency in components)

    x = wave((a1, tone1), (a2, tone2))
    u = wave((a1 * lag(tone1, lag_pole), tone1), (a2 * lag(tone2, lag_pole), tone2))
    # the square of x written out, each of its lines through the pole
    square = [((abs(a1) ** 2 + abs(a2) ** 2) / 2, 0.0), (a2 * np.conj(a1), tone2 - tone1), (a1 * a2, tone1 + tone2),
              (a1 * a1 / 2, 2 * tone1), (a2 * a2 / 2, 2 * tone2)]
    w = wave(*[(size * lag(frequency, square_pole), frequency) for size, frequency in square])
    y = gain * (x + k2 * w + k2d * u ** 2)
    frequencies = [tone1, tone2, tone2 - tone1, tone1 + tone2]
    vin, vout = model.tones(t, x, frequencies, 10e-9), model.tones(t, y, frequencies, 10e-9)
    return vin[:2], vout[2:]


@pytest.mark.parametrize("k2", [0.8, -2.5])
def test_second_order_coefficients_of_a_known_square(k2):
    vin, vout = square_record(k2, 0.0, 1e15, 1e15)
    low, high = model.second_order_coefficients(vin, vout, [-4.0, -4.0])
    assert low == pytest.approx(k2, rel=1e-4)
    assert high == pytest.approx(k2, rel=1e-4)


def test_second_order_coefficients_keep_each_product_at_its_frequency():
    # unequal coefficients and responses at the two products, so that a swap is seen
    a1, a2 = 0.01 * np.exp(0.4j), 0.012 * np.exp(-1.3j)
    response = [-4.0 + 0.1j, -2.0 - 3.0j]
    vout = [response[0] * (1.5 - 0.2j) * a2 * np.conj(a1), response[1] * (-0.5 + 2.0j) * a1 * a2]
    low, high = model.second_order_coefficients([a1, a2], vout, response)
    assert low == pytest.approx(1.5 - 0.2j, rel=1e-12)
    assert high == pytest.approx(-0.5 + 2.0j, rel=1e-12)


def test_second_order_terms_follow_both_lags():
    # the terms of the view, against the products of a record made with the same two squares
    vin, vout = square_record(2.3, -4.4, 12e9, 6.5e9)
    measured = model.second_order_coefficients(vin, vout, [-4.0, -4.0])
    expected = model.second_order(2.0e9, 2.1e9, 2.3, -4.4, 12e9, 6.5e9)
    assert measured == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("vin, vout, response", [
    ([0, 0.01], [1e-4, 1e-4], [-4, -4]),
    ([0.01, float("nan")], [1e-4, 1e-4], [-4, -4]),
    ([0.01, 0.01], [1e-4, 1e-4], [0, -4]),
])
def test_second_order_coefficients_refuse_bad_input(vin, vout, response):
    with pytest.raises(ValueError):
        model.second_order_coefficients(vin, vout, response)


FIT_TONE1, FIT_TONE2 = np.array([1e9, 4e9]), np.array([1.05e9, 4.05e9])


@pytest.mark.parametrize("terms", [(2.3, -4.4, 12e9, 6.5e9), (3.5, -5.2, 9.4e9, 6.6e9), (-0.5, 3.0, 2e9, 1.5e9)])
def test_second_order_fit_finds_known_terms(terms):
    low, high = model.second_order(FIT_TONE1, FIT_TONE2, *terms)
    found = model.fit_second_order(FIT_TONE1, FIT_TONE2, low, high)
    assert found == pytest.approx(terms, rel=1e-4)


def test_second_order_fit_reaches_the_top_of_its_search():
    low, high = model.second_order(FIT_TONE1, FIT_TONE2, 0.6, -3.9, 100e9, 5.4e9)
    found = model.fit_second_order(FIT_TONE1, FIT_TONE2, low, high)
    assert found == pytest.approx((0.6, -3.9, 100e9, 5.4e9), rel=1e-4)


def test_second_order_fit_predicts_between_its_tones():
    known = (2.3, -4.4, 12e9, 6.5e9)
    terms = model.fit_second_order(FIT_TONE1, FIT_TONE2, *model.second_order(FIT_TONE1, FIT_TONE2, *known))
    predicted = model.second_order(2.0e9, 2.1e9, *terms)
    assert predicted == pytest.approx(model.second_order(2.0e9, 2.1e9, *known), rel=1e-4)


@pytest.mark.parametrize("tone1, tone2, low, high", [
    ([1e9, 1e9], [1.05e9, 1.05e9], [-2, -2], [-2, -2]),
    ([1e9, 4e9], [1.05e9, 4.05e9], [-2, np.nan], [-2, -1]),
    ([1e9, 4e9], [1.05e9, 3.9e9], [-2, -1], [-2, -1]),
    ([1e9, 4e9], [1.05e9, 4.05e9], [-2, 0], [-2, -1]),
    ([1e9, 4e9], [1.05e9, 4.05e9], [-2], [-2, -1]),
])
def test_second_order_fit_refuses_bad_input(tone1, tone2, low, high):
    with pytest.raises(ValueError):
        model.fit_second_order(tone1, tone2, low, high)


# TONES
def test_tones_separate_a_tone_and_its_product():
    t = np.arange(0, 120e-9, 5e-12)
    v = 0.3 + 0.1 * np.cos(2 * math.pi * 2.4e9 * t) + 1e-4 * np.sin(2 * math.pi * 2.39e9 * t)
    tone, product = model.tones(t, v, [2.4e9, 2.39e9], 20e-9)
    assert abs(tone) == pytest.approx(0.1, rel=1e-6)
    assert abs(product) == pytest.approx(1e-4, rel=1e-4)


def test_iip3_from_amplitudes():
    assert model.iip3_dbm(-20, 1.0, 1e-3) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.iip3_dbm(-20, 1.0, 0.0)


def test_two_tone_iip3_is_the_mean_of_both_products():
    # 60 dB and 40 dB below the tones give 10 and 0 dBm at -20 dBm a tone, in either order
    assert model.two_tone_iip3_dbm(-20, [1.0, 0.1, 1e-3, 1e-3]) == pytest.approx(5.0)
    assert model.two_tone_iip3_dbm(-20, [0.1, 1.0, 1e-3, 1e-3]) == pytest.approx(5.0)


def test_two_tone_iip3_of_a_known_cubic():
    # v - k v^3 has an input IP3 amplitude of sqrt(4 / (3 k)) at the input
    k, amplitude = 2.0, 0.02
    vin, vout, _ = two_tone_amplitudes(lambda _: k, 1e9, amplitude=amplitude, pole=1e15)
    level_dbm = 10 * np.log10(amplitude ** 2 / 2 / 50 / 1e-3)
    expected = 10 * np.log10((4 / (3 * k)) / 2 / 50 / 1e-3)
    assert model.two_tone_iip3_dbm(level_dbm, vout) == pytest.approx(expected, abs=1e-6)


# TABLES
def test_table_reads_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("frequency a b\n1e8 1 2\n1e9 3 4\n")
    frequency, a, b = model.read_table(str(path), 3)
    assert list(a) == [1, 3]


@pytest.mark.parametrize("text", ["", "frequency a\n1e8 1\n1e9 2\n", "frequency a b\n1e8 1 x\n1e9 3 4\n",
                                  "frequency a b\n1e8 1 2\n", "frequency a b\n1e8 1 nan\n1e9 3 4\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_table(str(path), 3)
