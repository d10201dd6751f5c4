import math

import numpy as np
import pytest

from helpers import case, figures_of, run_cli, tone_grid, write_wrdata
from kasplen.tone import fundamental, gain_db, read_wrdata

F0 = 1e9
W0 = 2 * np.pi * F0


# FUNDAMENTAL

def test_pure_tone_on_non_uniform_grid():
    # exact apart from the interpolated first point of the window
    t = tone_grid(F0, 6)
    v = 0.3 + 0.7 * np.cos(W0 * t + 0.4)
    a = fundamental(t, v, F0, 4)
    assert abs(a) == pytest.approx(0.7, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.4, abs=1e-6)


def test_sine_phase_sign():
    # sin(w t) = Re(-j exp(j w t)), and a delay of 100 ps is a phase of -0.2 pi
    t = tone_grid(F0, 6)
    assert fundamental(t, np.sin(W0 * t), F0, 4) == pytest.approx(-1j, abs=1e-6)
    a = fundamental(t, 2 * np.cos(W0 * (t - 100e-12)), F0, 4)
    assert a == pytest.approx(2 * np.exp(-0.2j * np.pi), abs=1e-6)


def test_phase_is_referred_to_time_zero():
    # in a record of 5.3 periods the window starts at 1.3 periods, but the phase is that at t = 0
    t = np.linspace(0, 5.3 / F0, 1061)
    a = fundamental(t, 0.7 * np.cos(W0 * t + 0.4), F0, 4)
    assert a == pytest.approx(0.7 * np.exp(0.4j), abs=1e-6)


def test_harmonics_and_offset_rejected():
    t = tone_grid(F0, 8, per_period=200)
    v = (0.5 + 1.0 * np.cos(W0 * t - 1.0) + 0.3 * np.cos(2 * W0 * t + 0.2)
         + 0.2 * np.sin(3 * W0 * t) + 0.1 * np.cos(0.5 * W0 * t))
    a = fundamental(t, v, F0, 4)
    # the f/2 term also has whole cycles in 4 periods, so no term leaks into the fundamental
    assert a == pytest.approx(np.exp(-1j), abs=2e-3)


def test_uses_the_last_periods_only():
    # The amplitude is 5 for the first 1.5 periods and 1 after, so the last 4 periods see only 1
    # and all 6 see (1.5 * 5 + 4.5 * 1) / 6 = 2 (both stretches are whole half periods).
    t = tone_grid(F0, 6, per_period=400)
    v = np.where(t < 1.5 / F0, 5.0, 1.0) * np.cos(W0 * t)
    assert fundamental(t, v, F0, 4) == pytest.approx(1.0, abs=1e-6)
    assert fundamental(t, v, F0, 6) == pytest.approx(2.0, abs=5e-3)


def test_frequency_is_used():
    t = tone_grid(F0, 12)
    v = np.cos(W0 * t) + 0.5 * np.cos(3 * W0 * t)
    assert abs(fundamental(t, v, F0, 4)) == pytest.approx(1.0, abs=2e-3)
    assert abs(fundamental(t, v, 3 * F0, 12)) == pytest.approx(0.5, abs=2e-3)


def test_trend_removes_a_moving_baseline():
    # A ramp of 0.5 V/us leaks 0.5e6 / (pi f) = 0.16 mV into the sine term, 1.6% of 10 mV, unless
    # the baseline is fitted with a slope. A baseline that settles with 100 ns (the DC block) leaves
    # 2.4e-7 with the slope alone and 2.5e-8 with the square term as well.
    t = tone_grid(F0, 10, per_period=200)
    ramp = 0.65 - 0.5e6 * t
    assert abs(fundamental(t, ramp + 0.01 * np.sin(W0 * t), F0, 10)) == pytest.approx(0.01 * 1.016, rel=2e-3)
    assert fundamental(t, ramp + 0.01 * np.sin(W0 * t), F0, 10, trend=1) == pytest.approx(-0.01j, abs=1e-7)
    curve = 0.65 - 0.05 * np.exp(-t / 100e-9) + 0.01 * np.sin(W0 * t)
    assert abs(fundamental(t, curve, F0, 10, trend=1) + 0.01j) > 1e-7
    assert fundamental(t, curve, F0, 10, trend=2) == pytest.approx(-0.01j, abs=5e-8)
    with pytest.raises(ValueError, match="trend"):
        fundamental(t, ramp, F0, 10, trend=-1)


def test_too_short_record_raises():
    t = tone_grid(F0, 3)
    with pytest.raises(ValueError, match="periods"):
        fundamental(t, np.cos(W0 * t), F0, 4)


def test_too_few_points_per_period_raises():
    t = np.linspace(0, 6 / F0, 6 * 5 + 1)
    with pytest.raises(ValueError, match="per period"):
        fundamental(t, np.cos(W0 * t), F0, 4)
    t = np.linspace(0, 6 / F0, 6 * 8 + 1)          # 8 a period is enough
    assert fundamental(t, np.cos(W0 * t), F0, 4) == pytest.approx(1.0, abs=1e-6)


# FILES WRITTEN BY NGSPICE

def test_read_ngspice_wrdata():
    # tests/cases/divider.cir, run by ngspice 45
    names, data = read_wrdata(case("divider.dat"))
    assert names == ["time", "v(rfin)", "v(rfout)"]
    assert data.shape == (258, 3)
    assert data[0, 0] == 0.0 and data[-1, 0] == pytest.approx(5e-9, rel=1e-12)
    assert data[1] == pytest.approx([2e-13, 1.25663673e-04, 2.50326042e-07], rel=1e-8)


def test_gain_of_ngspice_divider():
    # H = 1 / (2 + j w R C), R = 1 kohm, C = 0.1 pF
    h = 1 / (2 + 1j * W0 * 1e3 * 0.1e-12)
    gain = gain_db(case("divider.dat"), F0, 4)
    assert gain == pytest.approx(20 * math.log10(abs(h)), abs=5e-3)
    names, data = read_wrdata(case("divider.dat"))
    vin = fundamental(data[:, 0], data[:, 1], F0, 4)
    vout = fundamental(data[:, 0], data[:, 2], F0, 4)
    assert vin == pytest.approx(-0.1j, abs=1e-4)             # sin(0 0.1 1e9)
    assert np.angle(vout / vin) == pytest.approx(np.angle(h), abs=2e-3)


def test_gain_names_case_insensitive_and_direction():
    gain = gain_db(case("divider.dat"), F0, 4)
    assert gain_db(case("divider.dat"), F0, 4, input="V(RFIN)", output="V(RfOut)") == gain
    assert gain_db(case("divider.dat"), F0, 4, input="v(rfout)", output="v(rfin)") == pytest.approx(-gain)


def test_gain_unknown_vector_raises():
    with pytest.raises(ValueError, match="v\\(out\\)"):
        gain_db(case("divider.dat"), F0, 4, output="v(out)")


def test_gain_synthetic_file(tmp_path):
    t = tone_grid(F0, 8)
    path = tmp_path / "tone.dat"
    write_wrdata(path, ["time", "v(rfin)", "v(rfout)"],
                 [t, 0.01 * np.cos(W0 * t), 0.05 * np.cos(W0 * t + 2.0) + 0.01 * np.cos(2 * W0 * t)])
    assert gain_db(path, F0, 4) == pytest.approx(20 * math.log10(5), abs=1e-3)


def test_cli(tmp_path):
    result = run_cli("tone", case("divider.dat"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["gain_db"] == pytest.approx(gain_db(case("divider.dat"), F0, 4), abs=1e-5)
    assert run_cli("tone", tmp_path / "none.dat").returncode != 0


# BAD FILES

GOOD = [" time            v(rfin)         v(rfout)       ",
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 ",
        " 1.00000000e-13  6.28318489e-05  6.15998519e-07 ",
        " 2.00000000e-13  1.25663673e-04  1.83591691e-06 "]


def write(tmp_path, lines):
    path = tmp_path / "t.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_small_file(tmp_path):
    names, data = read_wrdata(write(tmp_path, GOOD + [""]))
    assert names == ["time", "v(rfin)", "v(rfout)"] and data.shape == (3, 3)
    assert data[2, 2] == 1.83591691e-06


@pytest.mark.parametrize("lines, match", [
    (GOOD[:2] + [" 1.00000000e-13  6.28318489e-05"] + GOOD[3:], "columns"),          # missing column
    (GOOD[:2] + [GOOD[2] + " 1.0"] + GOOD[3:], "columns"),                           # extra column
    (GOOD[:2] + [" 1.00000000e-13  6.2831x489e-05  6.15998519e-07"] + GOOD[3:], "unparsable"),
    (GOOD[:2] + [" 1.00000000e-13  nan  6.15998519e-07"] + GOOD[3:], "non-finite"),
    (GOOD[:2] + [" 1.00000000e-13  inf  6.15998519e-07"] + GOOD[3:], "non-finite"),
    (GOOD[:2], "fewer than 2"),                                                      # one row
    ([], "empty"),
    (GOOD[1:], "time"),                                                              # no header
    ([" time  v(rfin)  time  v(rfout)", " 0 0 0 0", " 1 1 1 1"], "wr_singlescale"),  # no singlescale
    (GOOD + [GOOD[0]] + GOOD[1:], "unparsable"),                                     # two blocks
])
def test_garbled_wrdata_raises(tmp_path, lines, match):
    with pytest.raises(ValueError, match=match):
        read_wrdata(write(tmp_path, lines))


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.dat")
