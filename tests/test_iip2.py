import math

import numpy as np
import pytest

from helpers import run_cli, tone_grid, write_wrdata
from kasplen.iip2 import figures, iip2_dbm, second_order
from kasplen.model import source_peak

F1, F2 = 2.0e9, 2.1e9
W1, W2 = 2 * np.pi * F1, 2 * np.pi * F2


def two_tone(level_dbm, a1, a2, a3=0.0, periods=3, seed=1):
    """v(rfin) and v(rfout) = 0.6 + a1 x + a2 x^2 + a3 x^3, with x the two tones at a matched input."""
    t = tone_grid(F2 - F1, periods, per_period=3000, seed=seed)
    size = source_peak(level_dbm) / 2
    x = size * (np.cos(W1 * t + 0.3) + np.cos(W2 * t - 1.1))
    return t, x, 0.6 + a1 * x + a2 * x ** 2 + a3 * x ** 3


def closed_form(a1, a2):
    # Each tone of amplitude A gives a1 A at its own frequency and a2 A^2 at both products, so they
    # meet at A = a1 / a2, the peak of a tone of (a1 / a2)^2 / (2 * 50 ohm) at the matched input.
    return 10 * math.log10((a1 / a2) ** 2 / (2 * 50) / 1e-3)


def source(t, level_dbm):
    """EMF of the two tones at the source, each of level_dbm available from 50 ohm."""
    return source_peak(level_dbm) * (np.cos(W1 * t + 0.3) + np.cos(W2 * t - 1.1))


def write_two_tone(path, t, x, y, level_dbm=-30):
    write_wrdata(path, ["time", "v(src)", "v(rfin)", "v(rfout)"], [t, source(t, level_dbm), x, y])
    return path


def informational(stdout):
    lines = [line.split() for line in stdout.splitlines()]
    return {fields[0]: float(fields[-1]) for fields in lines if fields}


# KNOWN ANSWERS

@pytest.mark.parametrize("level", [-40, -30, -20])
def test_polynomial_closed_form(level):
    # A cubic term adds no second-order product. It compresses the tones by 0.01 dB at -20 dBm.
    t, x, y = two_tone(level, 4.0, 0.4, a3=-2.0)
    first, second, low, high = second_order(t, y, F1, F2, 1)
    expected = closed_form(4.0, 0.4)
    assert expected == pytest.approx(30.0, abs=1e-12)
    assert iip2_dbm(level, (first, second), low) == pytest.approx(expected, abs=0.02)
    assert iip2_dbm(level, (first, second), high) == pytest.approx(expected, abs=0.02)


def test_products_amplitudes():
    t, x, y = two_tone(-30, 4.0, -0.4)
    size = source_peak(-30) / 2
    first, second, low, high = second_order(t, y, F1, F2, 2)
    assert first == pytest.approx(4.0 * size * np.exp(0.3j), rel=1e-3)
    assert second == pytest.approx(4.0 * size * np.exp(-1.1j), rel=1e-3)
    assert low == pytest.approx(-0.4 * size ** 2 * np.exp(-1.4j), rel=1e-3)
    assert high == pytest.approx(-0.4 * size ** 2 * np.exp(-0.8j), rel=1e-3)


def test_window_is_the_last_periods():
    # the second-order term is five times larger before the last period of the spacing
    t, x, y = two_tone(-30, 4.0, 0.4)
    y = np.where(t < t[-1] - 10e-9, y + 1.6 * x ** 2, y)
    low, high = figures_of_columns(t, y, periods=1)
    assert low == pytest.approx(closed_form(4.0, 0.4), abs=0.02)
    assert high == pytest.approx(closed_form(4.0, 0.4), abs=0.02)


def figures_of_columns(t, y, periods):
    first, second, low, high = second_order(t, y, F1, F2, periods)
    return iip2_dbm(-30, (first, second), low), iip2_dbm(-30, (first, second), high)


def run_iip2(path, level=-30):
    return run_cli("iip2", path, "--level", level)


def test_worse_product_is_printed(tmp_path):
    # a product at 4.1 GHz that is 6 dB larger lowers only the upper figure, and only it is judged
    t, x, y = two_tone(-30, 4.0, 0.4)
    size = source_peak(-30) / 2
    y = y + 0.4 * size ** 2 * np.cos((W1 + W2) * t - 0.8)
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t, x, y))
    assert result.returncode == 0, result.stderr
    found = informational(result.stdout)
    assert found["iip2_low_dbm"] == pytest.approx(30.0, abs=0.02)
    assert found["iip2_high_dbm"] == pytest.approx(30.0 - 20 * math.log10(2), abs=0.02)
    judged = [line for line in result.stdout.splitlines() if " = " in line]
    assert judged == [f"iip2_dbm = {found['iip2_high_dbm']:.6g}"]


def test_level_is_given_and_checked(tmp_path):
    # the reader is told the level, and a record whose source holds another level fails
    t, x, y = two_tone(-20, 4.0, 0.4)
    path = write_two_tone(tmp_path / "iip2.dat", t, x, y, level_dbm=-20)
    assert informational(run_iip2(path, -20).stdout)["iip2_dbm"] == pytest.approx(30.0, abs=0.02)
    for wrong in (-30, -17, -20.2):
        result = run_iip2(path, wrong)
        assert result.returncode != 0 and "iip2_dbm" not in result.stdout, wrong
        assert "not the" in result.stderr
    result = run_cli("iip2", path)
    assert result.returncode != 0 and "iip2_dbm" not in result.stdout


def test_missing_source(tmp_path):
    t, x, y = two_tone(-30, 4.0, 0.4)
    path = tmp_path / "iip2.dat"
    write_wrdata(path, ["time", "v(rfin)", "v(rfout)"], [t, x, y])
    result = run_iip2(path)
    assert result.returncode != 0 and "v(src)" in result.stderr


# FAILURES

def test_missing_file(tmp_path):
    result = run_iip2(tmp_path / "none.dat")
    assert result.returncode != 0 and "iip2_dbm" not in result.stdout


@pytest.mark.parametrize("lines", [
    [],
    [" time v(rfin) v(rfout)", " 0 0 0.6"],
    [" time v(rfin) v(rfout)", " 0 0 0.6", " 1e-12 0.001 0.6x"],
    [" time v(rfin) v(rfout)", " 0 0 0.6", " 1e-12 0.001"],
])
def test_garbled_file(tmp_path, lines):
    path = tmp_path / "iip2.dat"
    path.write_text("\n".join(lines) + "\n")
    result = run_iip2(path)
    assert result.returncode != 0 and "iip2_dbm" not in result.stdout


def test_short_record(tmp_path):
    # 9 ns of data cannot hold one period of the 100 MHz spacing
    t, x, y = two_tone(-30, 4.0, 0.4)
    keep = t < 9e-9
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t[keep], x[keep], y[keep]))
    assert result.returncode != 0 and "shorter than" in result.stderr


def test_sparse_record(tmp_path):
    t = np.linspace(0, 20e-9, 201)                  # 10 ps, under 8 points a period at 4.1 GHz
    x = np.cos(W1 * t) + np.cos(W2 * t)
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t, x, 0.6 + x + 0.1 * x ** 2))
    assert result.returncode != 0 and "points" in result.stderr


def test_no_product(tmp_path):
    t, x, y = two_tone(-30, 4.0, 0.0, a3=-2.0)
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t, x, y))
    assert result.returncode != 0 and "no second-order product" in result.stderr


def test_no_tone(tmp_path):
    t, x, y = two_tone(-30, 4.0, 0.4)
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t, x, 0 * y))
    assert result.returncode != 0 and "iip2_dbm" not in result.stdout


def test_non_finite_value(tmp_path):
    t, x, y = two_tone(-30, 4.0, 0.4)
    y[len(y) // 2] = np.nan
    result = run_iip2(write_two_tone(tmp_path / "iip2.dat", t, x, y))
    assert result.returncode != 0 and "non-finite" in result.stderr


def test_missing_output_vector(tmp_path):
    t, x, y = two_tone(-30, 4.0, 0.4)
    path = tmp_path / "iip2.dat"
    write_wrdata(path, ["time", "v(src)", "v(rfin)", "v(out)"], [t, source(t, -30), x, y])
    result = run_iip2(path)
    assert result.returncode != 0 and "v(rfout)" in result.stderr
    assert figures(path, -30, output="v(out)")[0] == pytest.approx(30.0, abs=0.02)


def test_non_finite_level_and_missing_tones():
    with pytest.raises(ValueError, match="non-finite"):
        iip2_dbm(float("nan"), (1.0, 1.0), 1e-3)
    with pytest.raises(ValueError, match="tone is missing"):
        iip2_dbm(-30, (0.0, 1.0), 1e-3)
