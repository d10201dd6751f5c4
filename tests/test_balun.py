import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from helpers import ROOT, case, run_cli
from kasplen import balun
from kasplen.iip2 import TONES, second_order, iip2_dbm
from kasplen.model import source_peak
from kasplen.tone import read_wrdata

LEVEL = -20

DECK = """Imbalanced balun test
.include {halves}
vdd vdd 0 dc 1.2
xdut rfinp rfinn rfoutp rfoutn ibias trim2 trim1 trim0 pd vdd 0 kasplen_diff
.include {root}/benches/diff/balun_imbalance.inc
.param imbalance_db={amplitude} imbalance_deg={phase} half_a1={a1} half_a2={a2} tone_dbm={level}
.control
ac lin 3 2e9 2.1e9
{drives}.endc
.include {root}/benches/two_tone.inc
.end
"""


def drive_lines():
    lines = []
    for side in ("p", "n"):
        for index in (0, 2):
            for part in ("real", "imag"):
                name = f"drive_{side}{index}_{part}"
                lines.append(f"let {name} = {part}(v(rfin{side})[{index}])\necho \"{name} = $&{name}\"\n")
    return "".join(lines)


def simulate(tmp_path, amplitude, phase, a1=-4.0, a2=4.0):
    """(drives, figures): each side's complex drive per volt of EMF at both tones from the AC run,
    and the difference and sum products' IIP2 read from the two-tone."""
    folder = tmp_path / f"run_{amplitude}_{phase}_{a2}"
    folder.mkdir()
    deck = DECK.format(halves=case("halves_square.sp"), root=ROOT, amplitude=amplitude, phase=phase,
                       a1=a1, a2=a2, level=LEVEL, drives=drive_lines())
    (folder / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), result.stdout
    found = {name: float(value) for name, value in re.findall(r"^(drive_\w+) = (\S+)$", result.stdout, re.M)}
    assert len(found) == 8, result.stdout
    drives = {side: [complex(found[f"drive_{side}{index}_real"], found[f"drive_{side}{index}_imag"])
                     for index in (0, 2)] for side in ("p", "n")}

    # Each product is read on its own, because the reader refuses a record in which either is absent.
    names, data = read_wrdata(folder / "iip2.dat")
    first, second, low, high = second_order(data[:, 0], data[:, names.index("v(rfout)")], *TONES, 1)
    return drives, (iip2_dbm(LEVEL, (first, second), low), iip2_dbm(LEVEL, (first, second), high))


def exact(drives, a1=-4.0, a2=4.0, sign=-1):
    """IIP2 of both products of halves a1 x + a2 x^2 driven with these phasors, at LEVEL. The
    differential output takes the N half's products with this sign (-1, as the circuit does)."""
    (p1, p2), (n1, n2) = drives["p"], drives["n"]
    emf = source_peak(LEVEL)
    tones = abs(a1) * math.sqrt(abs(p1 - n1) * abs(p2 - n2)) * emf
    low = abs(a2 * (p1.conjugate() * p2 + sign * n1.conjugate() * n2)) * emf ** 2
    high = abs(a2 * (p1 * p2 + sign * n1 * n2)) * emf ** 2
    return LEVEL + 20 * math.log10(tones / low), LEVEL + 20 * math.log10(tones / high)


def half_iip2(a1=-4.0, a2=4.0):
    """A half's own IIP2: the tone and the product of a1 x + a2 x^2 meet at x = a1 / a2."""
    return 10 * math.log10((a1 / a2) ** 2 / (2 * 50) / 1e-3)


# CLOSED FORM

def test_review_examples():
    # the design review's figures for a half of +6 dBm
    assert balun.amplitude_error(0.1) == pytest.approx(0.0115, abs=1e-4)
    assert balun.closed_form((6, 6), 0.1, 0)[0] == pytest.approx(47.79, abs=0.01)
    assert balun.closed_form((6, 6), 1.0, 0)[0] == pytest.approx(27.80, abs=0.01)
    assert balun.closed_form((6, 6), 0, 2)[1] == pytest.approx(38.15, abs=0.01)
    assert balun.closed_form((6, 6), 0, 2)[0] == math.inf


def test_amplitude_error_of_ratio():
    # e = 2 (r - 1) / (r + 1), so that (1 + e/2) / (1 - e/2) = r, not e = r - 1
    error = balun.amplitude_error(1.0)
    assert (1 + error / 2) / (1 - error / 2) == pytest.approx(10 ** (1 / 20), rel=1e-12)
    assert balun.amplitude_error(-1.0) == pytest.approx(-error, rel=1e-12)


def test_first_order_products():
    # the difference product sees only e and the change of phase between the tones
    assert balun.first_order(0.02, 0.03) == pytest.approx((0.02, math.hypot(0.02, 0.03)), rel=1e-12)
    assert balun.first_order(0.0, 0.1, 0.12) == pytest.approx((0.01, 0.11), rel=1e-12)
    assert balun.first_order(0.03, 0.0) == balun.first_order(-0.03, 0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_imbalance(value):
    with pytest.raises(ValueError, match="finite"):
        balun.amplitude_error(value)
    with pytest.raises(ValueError, match="finite"):
        balun.first_order(0.01, value)


# IDEAL HALVES BEHIND THE BALUN

def test_balun_drives(tmp_path):
    # Into its 50-ohm halves the balun is 1:2 with the stated imbalance. The phase lags by 0.976 and
    # 1.025 times the stated one at the tones, and the amplitude moves by 0.0024 dB with it.
    drives, _ = simulate(tmp_path, 1.0, 10.0)
    ratios = [-p / n for p, n in zip(drives["p"], drives["n"])]
    for ratio in ratios:
        assert 20 * math.log10(abs(ratio)) == pytest.approx(1.0, abs=0.003)
    phases = [-math.degrees(np.angle(ratio)) for ratio in ratios]
    assert phases[0] == pytest.approx(9.756, abs=0.002)
    assert phases[1] == pytest.approx(10.249, abs=0.002)

    # The windings' load on the primary rises with e^2, so the drives are (1 +- e/2) times a
    # voltage 0.17% under the balanced one at 1 dB.
    error = balun.amplitude_error(1.0)
    turns = [(1 + error / 2) / math.sqrt(2), (1 - error / 2) / math.sqrt(2)]
    load = 50 / sum(turn ** 2 for turn in turns)
    for side, turn in zip(("p", "n"), turns):
        assert abs(drives[side][0]) == pytest.approx(turn * load / (50 + load), rel=1e-3)


@pytest.mark.parametrize("amplitude, phase", [(0.1, 0), (0.1, 1), (0.3, 3), (1, 0), (0, 10), (1, 10)])
def test_two_tone_reads_exact_products(tmp_path, amplitude, phase):
    drives, (low, high) = simulate(tmp_path, amplitude, phase)
    expected = exact(drives)
    assert low == pytest.approx(expected[0], abs=0.1)
    assert high == pytest.approx(expected[1], abs=0.1)


def test_closed_form_is_first_order(tmp_path):
    # At 0.1 dB and 1 degree the closed form and the exact products agree within 0.03 dB. At 1 dB
    # and 10 degrees it reads 0.045 dB high on the difference product (0.006 dB of it from the
    # phase that changes between the tones) and 0.024 dB low on the sum product.
    half = (half_iip2(), half_iip2())
    drives, _ = simulate(tmp_path, 0.1, 1)
    for closed, expected in zip(balun.closed_form(half, 0.1, 1), exact(drives)):
        assert closed == pytest.approx(expected, abs=0.1)

    drives, _ = simulate(tmp_path, 1, 10)
    departure = [closed - expected for closed, expected in zip(balun.closed_form(half, 1, 10), exact(drives))]
    assert departure == pytest.approx([0.045, -0.024], abs=0.005)


def test_amplitude_and_phase_not_swapped(tmp_path):
    # 0.3 dB alone and 1.98 degrees alone give e = phi, so the same sum product. Only the amplitude
    # imbalance reaches the difference product, which the phase alone leaves 32 dB lower, from
    # the change of phase between the tones.
    error = balun.amplitude_error(0.3)
    _, (low_amplitude, high_amplitude) = simulate(tmp_path, 0.3, 0)
    _, (low_phase, high_phase) = simulate(tmp_path, 0, math.degrees(error))
    assert high_phase == pytest.approx(high_amplitude, abs=0.05)
    assert low_amplitude == pytest.approx(high_amplitude, abs=0.02)
    assert low_phase > low_amplitude + 30
    expected = half_iip2() + 10 * math.log10(2) - 20 * math.log10(error)
    assert low_amplitude == pytest.approx(expected, abs=0.05)


def test_sign_of_the_square_law(tmp_path):
    # A product of either sign cancels between the halves alike. Products that added instead, from
    # a slip of sign, would read a half's own IIP2 + 3 dB, 24 dB or more under the figures read.
    _, positive = simulate(tmp_path, 0.3, 3, a2=4.0)
    drives, negative = simulate(tmp_path, 0.3, 3, a2=-4.0)
    assert negative == pytest.approx(positive, abs=0.01)
    assert negative == pytest.approx(exact(drives, a2=-4.0), abs=0.1)
    added = exact(drives, a2=-4.0, sign=1)
    assert added == pytest.approx([half_iip2() + 10 * math.log10(2)] * 2, abs=0.1)
    assert min(negative) > max(added) + 20


# TABLE OF THE TRANSISTOR RUNS

def copy_runs(tmp_path):
    run = tmp_path / "iip2_balun"
    shutil.copytree(case("balun_runs"), run)
    shutil.copytree(case("balun_half"), tmp_path / "iip2_half")
    return run


def collect(tmp_path, run):
    return run_cli("balun", run, "--half", tmp_path / "iip2_half", "--out", tmp_path / "balun.csv")


def expected_iip2(half, amplitude_db, phase_deg):
    error = balun.amplitude_error(amplitude_db)
    return half + 10 * math.log10(2) - 20 * math.log10(abs(complex(error, math.radians(phase_deg))))


def test_table_of_runs(tmp_path):
    # The half's own bench gives 5.0 and 6.5 dBm, and the balanced run's halves 6.0 and 7.0 dBm
    # after the 3 dB of the split. The drive is 1.7 dB with 13.5 and 14.5 degrees at the tones.
    result = collect(tmp_path, copy_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    header, rows = balun.read_table(tmp_path / "balun.csv")
    assert header.startswith("generated by python3 -m kasplen.balun from ")
    assert [(row["imbalance_db"], row["imbalance_deg"]) for row in rows] == [(0, 0), (1, 10)]
    balanced, imbalanced = rows
    for name in ("closed_low_dbm", "closed_high_dbm", "drive_low_dbm", "drive_high_dbm"):
        assert balanced[name] == math.inf
    assert imbalanced["closed_low_dbm"] == pytest.approx(expected_iip2(5.0, 1, 0), abs=1e-3)
    assert imbalanced["closed_high_dbm"] == pytest.approx(expected_iip2(6.5, 1, 10), abs=1e-3)
    assert imbalanced["drive_low_dbm"] == pytest.approx(expected_iip2(6.0, 1.7, 0.5), abs=1e-3)
    assert imbalanced["drive_high_dbm"] == pytest.approx(expected_iip2(7.0, 1.7, 14), abs=1e-3)
    assert imbalanced["iip2_high_dbm"] == pytest.approx(20.3668)
    assert (imbalanced["half_low_dbm"], imbalanced["half_high_dbm"]) == (5.0, 6.5)


@pytest.mark.parametrize("file, old, new", [
    ("post.log", "iip2_high_dbm 20.3668", "iip2_high_dbm 20.36x8"),
    ("post.log", "halfn_iip2_low_dbm 21.8501\n", ""),
    ("run.log", "drive_deg_2g1 = 14.5\n", "drive_deg_2g1 = nan\n"),
    ("run.log", "imbalance_deg = 10\n", "imbalance_deg = 10\nimbalance_deg = 3\n"),
])
def test_garbled_run(tmp_path, file, old, new):
    run = copy_runs(tmp_path)
    path = run / "tt_imbalance_db_1.0_imbalance_deg_10.0" / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    result = collect(tmp_path, run)
    assert result.returncode != 0 and "kasplen.balun: error" in result.stderr
    assert not os.path.exists(tmp_path / "balun.csv")


def test_missing_runs(tmp_path):
    run = copy_runs(tmp_path)
    assert collect(tmp_path, tmp_path / "none").returncode != 0

    shutil.copytree(tmp_path / "iip2_half" / "tt_tone_dbm_-23.0103", tmp_path / "iip2_half" / "tt_tone_dbm_-30.0")
    result = collect(tmp_path, run)
    assert result.returncode != 0 and "2 runs of the half" in result.stderr
    shutil.rmtree(tmp_path / "iip2_half" / "tt_tone_dbm_-30.0")

    shutil.rmtree(run / "tt_imbalance_db_0.0_imbalance_deg_0.0")
    result = collect(tmp_path, run)
    assert result.returncode != 0 and "without imbalance" in result.stderr

    os.remove(run / "tt_imbalance_db_1.0_imbalance_deg_10.0" / "post.log")
    result = collect(tmp_path, run)
    assert result.returncode != 0 and "post.log" in result.stderr


def test_garbled_table(tmp_path):
    path = tmp_path / "balun.csv"
    assert collect(tmp_path, copy_runs(tmp_path)).returncode == 0
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="first line"):
        balun.read_table(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(",", ",,", 1)]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        balun.read_table(path)


# ALLOWANCE

def test_allowance_of_balanced_halves():
    # halves with no product of their own leave the whole limit to the balun: a half of +6 dBm
    # and +40 dBm allow e = 10^(-(40 - 9.01)/20), 0.245 dB, or 1.61 degrees on the sum product
    ratio = balun.allowance(40, math.inf, 6)
    assert ratio == pytest.approx(10 ** (-(40 - 6 - 10 * math.log10(2)) / 20), rel=1e-9)
    assert balun.imbalance_db(ratio) == pytest.approx(0.245, abs=0.001)
    assert math.degrees(ratio) == pytest.approx(1.61, abs=0.01)
    assert balun.amplitude_error(balun.imbalance_db(ratio)) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("halves, share", [(46.0, 1 - 10 ** (-6 / 20)), (40.92, 1 - 10 ** (-0.92 / 20))])
def test_allowance_takes_the_halves_product_in_phase(halves, share):
    # the balun gets only what the halves leave, in amplitude, not in power
    assert balun.allowance(40, halves, 6) == pytest.approx(share * balun.allowance(40, math.inf, 6), rel=1e-9)


def test_no_allowance_under_the_limit():
    for halves in (40.0, 38.04, -10.0):
        assert balun.allowance(40, halves, 6) == 0.0
    with pytest.raises(ValueError):
        balun.allowance(40, float("nan"), 6)
    with pytest.raises(ValueError):
        balun.imbalance_db(2.5)
