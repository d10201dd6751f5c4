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


def test_gain_fit_matches_at_one_gigahertz_when_the_poles_cannot_fit_exactly():
    h = response(-4.5, 6e9, 30e9) * (1 + 0.05 * np.sin(np.log(FREQUENCY)))
    gain, pole1, pole2 = model.fit_gain(FREQUENCY, h)
    target = abs(h[20])
    assert abs(gain * model.two_poles(1e9, pole1, pole2)) == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("frequency, h", [
    (FREQUENCY[:3], response(-4, 6e9, 30e9, FREQUENCY[:3])),
    (FREQUENCY[::-1], response(-4, 6e9, 30e9)),
    (FREQUENCY, np.zeros(len(FREQUENCY))),
    (FREQUENCY, np.full(len(FREQUENCY), np.nan)),
    (FREQUENCY[:-1], response(-4, 6e9, 30e9)),
    (np.logspace(9.5, 10, 10), response(-4, 6e9, 30e9, np.logspace(9.5, 10, 10))),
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


# CUBIC TERM
@pytest.mark.parametrize("k3", [2.0, -2.5])
def test_cubic_fit_finds_a_known_term(k3):
    amplitudes = np.array([0.01, 0.02, 0.04, 0.08])
    gains = 4.5 * (1 - 0.75 * k3 * amplitudes ** 2)
    found, small = model.fit_cubic(amplitudes, gains)
    assert found == pytest.approx(k3, rel=1e-9)
    assert small == pytest.approx(4.5)


def test_cubic_fit_refuses_one_level():
    with pytest.raises(ValueError):
        model.fit_cubic([0.02, 0.02], [4.5, 4.5])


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
