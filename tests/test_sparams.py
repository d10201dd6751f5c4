import math

import numpy as np
import pytest
import skrf

from helpers import case, figures_of, run_cli
from kasplen.sparams import figures, read, stability


def network(f, s):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = np.broadcast_to(s, (len(f), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f, float), unit="hz"), s=s, z0=50)


def s_from_y(y, z0=50.0):
    """Return S = (I - z0 Y)(I + z0 Y)^-1 for equal real reference impedances."""
    y = z0 * np.asarray(y, dtype=float)
    return (np.eye(2) - y) @ np.linalg.inv(np.eye(2) + y)


WIDE = [1e7, 1e8, 1e9, 5e9, 2e10]


# ANALYTIC TWO-PORTS

def test_matched_6db_pad():
    # S11 = S22 = 0 and S21 = S12 = 1/2 give Delta = -1/4, K = (1 + 1/16) / (1/2) = 17/8, mu = 1 / (1/4) = 4
    values = figures(network(WIDE, [[0, 0.5], [0.5, 0]]))
    assert values["k_min"] == pytest.approx(17 / 8, rel=1e-12)
    assert values["mu_min"] == pytest.approx(4.0, rel=1e-12)
    assert values["s11_max_db"] == -math.inf


def test_unmatched_pi_pad_by_hand():
    # pi pad with R1 = 100 shunt at port 1, R2 = 50 series, R3 = 200 shunt at port 2, z0 = 50
    #   Zin = 100 || (50 + 200 || 50) = 900/19, so S11 = -1/37
    #   Zout = 200 || (50 + 100 || 50) = 1000/17, so S22 = 3/37
    #   S21 = S12 = 16/37, Delta = -7/37, K = 1408/512 = 2.75
    #   mu = (1368/1369) / (104/1369 + 256/1369) = 3.8, and with the ports swapped mu' = 1360/272 = 5
    s = s_from_y([[1 / 100 + 1 / 50, -1 / 50], [-1 / 50, 1 / 200 + 1 / 50]])
    assert s == pytest.approx(np.array([[-1, 16], [16, 3]]) / 37, abs=1e-12)
    two_port = network(WIDE, s)
    values = figures(two_port)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(1 / 37), abs=1e-9)
    assert values["k_min"] == pytest.approx(2.75, rel=1e-12)
    assert values["mu_min"] == pytest.approx(3.8, rel=1e-12)
    swapped = figures(two_port.flipped())
    assert swapped["mu_min"] == pytest.approx(5.0, rel=1e-12)
    assert swapped["k_min"] == pytest.approx(2.75, rel=1e-12)
    assert swapped["s11_max_db"] == pytest.approx(20 * math.log10(3 / 37), abs=1e-9)


def test_active_complex_network_by_hand():
    # S11 = 0.5j, S12 = 0.1, S21 = 5, S22 = 0.4
    #   Delta = -0.5 + 0.2j, |Delta|^2 = 0.29, K = (1 - 0.25 - 0.16 + 0.29) / (2 * 0.5) = 0.88
    #   S22 - conj(S11) Delta = 0.4 - (-0.5j)(-0.5 + 0.2j) = 0.3 - 0.25j, mu = 0.75 / (sqrt(0.1525) + 0.5)
    #   S11 - conj(S22) Delta = 0.5j - 0.4(-0.5 + 0.2j) = 0.2 + 0.42j, mu' = 0.84 / (sqrt(0.2164) + 0.5)
    s = [[0.5j, 0.1], [5.0, 0.4]]
    values = figures(network(WIDE, s))
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-12)
    assert values["k_min"] == pytest.approx(0.88, rel=1e-12)
    assert values["mu_min"] == pytest.approx(0.75 / (math.sqrt(0.1525) + 0.5), rel=1e-12)
    k, mu = stability(np.array([[[0.4, 5.0], [0.1, 0.5j]]]))   # ports swapped by hand
    assert mu[0] == pytest.approx(0.84 / (math.sqrt(0.2164) + 0.5), rel=1e-12)
    assert k[0] == pytest.approx(0.88, rel=1e-12)


def test_potentially_unstable_gives_k_below_one():
    # S11 = S22 = 0.9, S21 = 3, S12 = 0.2
    #   Delta = 0.81 - 0.6 = 0.21, K = (1 - 0.81 - 0.81 + 0.0441) / 1.2 = -0.5759 / 1.2
    #   mu = 0.19 / (|0.9 - 0.9 * 0.21| + 0.6) = 0.19 / 1.311
    values = figures(network(WIDE, [[0.9, 0.2], [3.0, 0.9]]))
    assert values["k_min"] == pytest.approx(-0.5759 / 1.2, rel=1e-12)
    assert values["mu_min"] == pytest.approx(0.19 / 1.311, rel=1e-12)


# BAND SELECTION

# The worst point is placed first, last and inside each band, with worse points just outside.
F = [5e6, 1e7, 5e7, 1e8, 1e9, 3e9, 5e9, 6e9, 1e10, 2e10, 2.5e10]


def s11_network(s11_by_f):
    s = np.zeros((len(F), 2, 2), complex)
    s[:, 0, 0] = [s11_by_f.get(f, 0.1) for f in F]
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    return network(F, s)


@pytest.mark.parametrize("worst_f", [1e8, 5e9, 1e9])
def test_s11_max_in_band_only(worst_f):
    # |S11| is larger at 50 MHz and 6 GHz, outside 0.1..5 GHz, and must be ignored
    values = figures(s11_network({5e7: 0.9, 6e9: 0.95, worst_f: 0.3}))
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)


# The low-power band ends at 2.5 GHz: a worse point at 5 GHz counts only in the full band, and a
# worse point at 1 GHz counts in both, whichever of the two is worse.
@pytest.mark.parametrize("s11_by_f, full, low", [
    ({5e9: 0.6, 1e9: 0.3}, 0.6, 0.3),
    ({5e9: 0.3, 1e9: 0.6}, 0.6, 0.6),
    ({5e7: 0.9, 1e8: 0.2, 1e9: 0.25}, 0.25, 0.25),
])
def test_s11_max_of_the_low_power_band(s11_by_f, full, low):
    values = figures(s11_network(s11_by_f))
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(full), abs=1e-9)
    assert values["s11_max_2g5_db"] == pytest.approx(20 * math.log10(low), abs=1e-9)


def test_s11_low_band_edge_between_points():
    # |S11| rises from 0.2 at 1 GHz to 0.5 at 3 GHz, so it is 0.425 at the 2.5 GHz edge
    values = figures(s11_network({1e9: 0.2, 3e9: 0.5}))
    assert values["s11_max_2g5_db"] == pytest.approx(20 * math.log10(0.425), abs=1e-9)


@pytest.mark.parametrize("grid", [[1e7, 1e8, 1e9, 4e9, 6e9, 2e10], [1e7, 1e8, 1e9, 4e9, 5e9, 6e9, 2e10]])
def test_s11_band_edge_between_points(grid):
    # |S11| rises from 0.2 at 4 GHz to 0.6 at 6 GHz, so it is 0.4 at the 5 GHz edge on or off the grid
    s11 = {4e9: 0.2, 5e9: 0.4, 6e9: 0.6}
    s = np.zeros((len(grid), 2, 2), complex)
    s[:, 0, 0] = [s11.get(f, 0.1) for f in grid]
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    values = figures(network(grid, s))
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-9)


def loop_network(x_by_f):
    # S11 = S22 = 0, S12 = 1 and S21 = x give K = (1 + x^2) / (2x) and mu = 1 / x
    s = np.zeros((len(F), 2, 2), complex)
    s[:, 0, 1] = 1.0
    s[:, 1, 0] = [x_by_f.get(f, 0.5) for f in F]
    return network(F, s)


@pytest.mark.parametrize("worst_f", [1e7, 2e10, 3e9])
def test_stability_min_in_band_only(worst_f):
    # 5 MHz and 25 GHz are worse but outside 10 MHz..20 GHz
    values = figures(loop_network({5e6: 0.99, 2.5e10: 0.95, worst_f: 0.8}))
    assert values["k_min"] == pytest.approx((1 + 0.64) / 1.6, rel=1e-12)
    assert values["mu_min"] == pytest.approx(1 / 0.8, rel=1e-12)


def test_k_and_mu_minima_at_different_points():
    # S12 = 1 and S21 = 0.5 everywhere give K = 1.25 and mu = 2, except at two points
    #   1 GHz, S22 = 0.7: Delta = -0.5, K = (1 - 0.49 + 0.25) / 1 = 0.76, mu = 1 / (0.7 + 0.5) = 0.8333
    #   3 GHz, S11 = 0.6: Delta = -0.5, K = (1 - 0.36 + 0.25) / 1 = 0.89, mu = 0.64 / (0.3 + 0.5) = 0.8
    s = np.zeros((len(F), 2, 2), complex)
    s[:, 0, 1] = 1.0
    s[:, 1, 0] = 0.5
    s[F.index(1e9), 1, 1] = 0.7
    s[F.index(3e9), 0, 0] = 0.6
    values = figures(network(F, s))
    assert values["k_min"] == pytest.approx(0.76, rel=1e-12)
    assert values["mu_min"] == pytest.approx(0.8, rel=1e-12)


# COVERAGE AND BAD DATA

@pytest.mark.parametrize("f", [
    [2e8, 1e9, 5e9, 2e10],            # starts above 0.1 GHz (and 10 MHz)
    [1e7, 2e7, 1e8, 1e9, 4.9e9],      # stops below 5 GHz
    [1e7, 1e8, 1e9, 5e9, 1e10],       # stops below 20 GHz
    [1.02e7, 1e8, 1e9, 5e9, 2e10],    # starts 2 % above 10 MHz
    [1e7, 5e8, 2e10],                 # only one point in 0.1..5 GHz
    [1e7, 1e8],                       # too few points
])
def test_band_not_covered_raises(f):
    with pytest.raises(ValueError):
        figures(network(f, [[0.1, 0.1], [2, 0.1]]))


def test_band_within_one_percent_is_accepted():
    values = figures(network([1.009e7, 1e8, 1e9, 5e9, 1.99e10], [[0.1, 0.0], [0.0, 0.1]]))
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)


def test_non_finite_raises():
    s = np.broadcast_to(np.array([[0.1, 0.1], [2, 0.1]], complex), (5, 2, 2)).copy()
    s[3, 1, 0] = np.nan
    with pytest.raises(ValueError):
        figures(network(WIDE, s))


# FILES WRITTEN BY NGSPICE

def test_read_ngspice_pad():
    # tests/cases/pad.cir, run by ngspice 45 with sp and wrs2p
    two_port = read(case("pad.s2p"))
    assert two_port.f[0] == 1e7 and two_port.f[-1] == 2e10 and len(two_port.f) == 21
    assert np.allclose(two_port.z0, 50)
    assert two_port.s[5] == pytest.approx(np.array([[-1, 16], [16, 3]]) / 37, abs=1e-6)
    values = figures(two_port)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(1 / 37), abs=1e-4)
    assert values["k_min"] == pytest.approx(2.75, rel=1e-5)
    assert values["mu_min"] == pytest.approx(3.8, rel=1e-5)


def test_read_ngspice_active_port_order():
    # tests/cases/active.cir has the Y matrix below (siemens) and S = [[39, 8], [-312, 79]] / 169
    #   S11 = 3/13, S12 = 8/169, S21 = -24/13, S22 = 79/169, K = 57/13
    #   mu = 13/7 with port 1 as input, and mu' = 31/9 with the ports swapped
    y = [[1 / 100 + 1 / 1000, -1 / 1000], [0.04 - 1 / 1000, 1 / 200 + 1 / 1000]]
    s = s_from_y(y)
    assert s == pytest.approx(np.array([[39, 8], [-312, 79]]) / 169, abs=1e-12)
    two_port = read(case("active.s2p"))
    assert two_port.s[0] == pytest.approx(s, abs=1e-6)
    values = figures(two_port)
    assert values["k_min"] == pytest.approx(57 / 13, rel=1e-5)
    assert values["mu_min"] == pytest.approx(13 / 7, rel=1e-5)
    assert figures(two_port.flipped())["mu_min"] == pytest.approx(31 / 9, rel=1e-5)


def test_cli_prints_figures():
    result = run_cli("sparams", case("active.s2p"))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert list(values) == ["s11_max_db", "s11_max_2g5_db", "k_min", "mu_min"]
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(3 / 13), abs=1e-3)
    assert values["s11_max_2g5_db"] == pytest.approx(20 * math.log10(3 / 13), abs=1e-3)
    assert values["k_min"] == pytest.approx(57 / 13, rel=1e-4)
    assert values["mu_min"] == pytest.approx(13 / 7, rel=1e-4)


def garble(tmp_path, name, edit):
    lines = open(case("pad.s2p")).read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda rows: rows[:8] + [" ".join(rows[8].split()[:7])] + rows[9:],              # a row missing two numbers
    lambda rows: rows[:8] + [rows[8] + " 0.1"] + rows[9:],                           # a row with an extra number
    lambda rows: rows[:8] + [rows[8].replace("e-01", "e-O1", 1)] + rows[9:],         # a letter for a digit
    lambda rows: rows[:5],                                                           # no data
    lambda rows: ["hello", "world"],                                                 # not Touchstone
    lambda rows: rows[:8] + [rows[8].replace("4.324324e-01", "nan", 1)] + rows[9:],  # non-finite
    lambda rows: rows[:5] + rows[6:8] + [rows[5]] + rows[8:],                        # frequencies out of order
])
def test_garbled_file_fails(tmp_path, edit):
    path = garble(tmp_path, "bad.s2p", edit)
    with pytest.raises(ValueError):
        figures(read(path))
    result = run_cli("sparams", path)
    assert result.returncode != 0 and "error" in result.stderr and result.stdout == ""


def test_frequencies_out_of_order_rejected_by_reader(tmp_path):
    # skrf alone would silently keep only the rows before the fall in frequency
    path = garble(tmp_path, "order.s2p", lambda rows: rows[:5] + rows[6:8] + [rows[5]] + rows[8:])
    with pytest.raises(ValueError, match="not increasing"):
        read(path)


def test_missing_file_fails(tmp_path):
    result = run_cli("sparams", tmp_path / "none.s2p")
    assert result.returncode != 0 and "error" in result.stderr
    result = run_cli("sparams")
    assert result.returncode != 0


def test_uncovered_file_fails(tmp_path):
    # the pad file cut at 10 GHz no longer covers the stability band
    path = garble(tmp_path, "short.s2p", lambda rows: rows[:16])
    result = run_cli("sparams", path)
    assert result.returncode != 0 and "cover" in result.stderr
