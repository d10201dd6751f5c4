import numpy as np
import pytest

from helpers import figures_of, run_cli, tone_grid, write_wrdata
from kasplen.compression import ip1db, parse_level

LEVELS = [-40, -30, -20, -10, 0]


# IP1DB

def test_compression_crossing():
    # deviations 0, 0, -0.2, -0.6, -2.0 cross -1 at -10 + 0.4 / 1.4 * 10
    p1db, change, expansion = ip1db(LEVELS, [13, 13, 12.8, 12.4, 11.0])
    assert p1db == pytest.approx(-10 + 0.4 / 1.4 * 10, abs=1e-12)
    assert change == -1.0 and expansion == 0.0


def test_expansion_crossing():
    # deviations 0, 0.2, 0.5, 1.5, -1 cross +1 at -20 + 0.5 / 1.0 * 10 = -15
    p1db, change, expansion = ip1db(LEVELS, [13, 13.2, 13.5, 14.5, 12])
    assert p1db == pytest.approx(-15.0, abs=1e-12)
    assert change == 1.0 and expansion == pytest.approx(0.5, abs=1e-12)


def test_expansion_first_then_compression():
    # +1 is crossed at -25 and -1 only later, and the lower crossing counts
    p1db, change, expansion = ip1db(LEVELS, [13, 13.5, 14.5, 11, 10])
    assert p1db == pytest.approx(-25.0, abs=1e-12) and change == 1.0
    assert expansion == pytest.approx(0.5, abs=1e-12)


def test_compression_first_then_expansion():
    # deviations 0, -0.3, -1.7 cross -1 at -30 + 0.7 / 1.4 * 10 = -25, and the later +2 is ignored
    p1db, change, expansion = ip1db(LEVELS, [13, 12.7, 11.3, 15, 16])
    assert p1db == pytest.approx(-25.0, abs=1e-12) and change == -1.0
    assert expansion == 0.0


def test_swing_across_within_one_step():
    # from +0.8 to -1.6 in one step, -1 is crossed at -20 + 1.8 / 2.4 * 10 = -12.5
    p1db, change, expansion = ip1db(LEVELS, [13, 13.4, 13.8, 11.4, 11])
    assert p1db == pytest.approx(-12.5, abs=1e-12) and change == -1.0
    assert expansion == pytest.approx(0.8, abs=1e-12)


def test_small_signal_gain_is_lowest_level_and_unsorted_input():
    # the lowest level (-40 dBm, gain 10) is the reference, not the first entry
    levels = [-10, -40, 0, -20, -30]
    gains = [10.6, 10.0, 8.0, 10.2, 10.1]
    p1db, change, expansion = ip1db(levels, gains)
    # deviations 0, 0.1, 0.2, 0.6, -2.0 from -40 to 0 dBm cross -1 at -10 + 1.6 / 2.6 * 10
    assert p1db == pytest.approx(-10 + 1.6 / 2.6 * 10, abs=1e-12) and change == -1.0
    assert expansion == pytest.approx(0.6, abs=1e-12)


def test_exactly_one_db_at_a_level():
    p1db, change, expansion = ip1db(LEVELS, [13, 13, 12.5, 12, 10])
    assert p1db == pytest.approx(-10.0, abs=1e-12) and change == -1.0


def test_no_crossing_raises():
    with pytest.raises(ValueError, match=r"no 1 dB gain change up to \+0 dBm \(largest change \+0\.9 dB\)"):
        ip1db(LEVELS, [13, 13.3, 13.9, 13.2, 12.1])
    with pytest.raises(ValueError, match=r"no 1 dB gain change up to -5 dBm \(largest change -0\.8 dB\)"):
        ip1db([-30, -20, -5], [13, 12.5, 12.2])


def test_crossing_above_the_old_sweep():
    # The gain rises 0.3 dB by -12 dBm and falls after -10 dBm. Deviations -0.5 at -6 and -1.1 at
    # -4 dBm cross -1 at -6 + 0.5 / 0.6 * 2.
    levels = [-35, -30, -25, -20, -16, -12, -10, -8, -6, -4, -2, 0, 2, 4, 5]
    gains = [13, 13.01, 13.03, 13.08, 13.15, 13.3, 13.2, 12.9, 12.5, 11.9, 11.0, 9.8, 8.3, 6.5, 5.5]
    p1db, change, expansion = ip1db(levels, gains)
    assert p1db == pytest.approx(-6 + 0.5 / 0.6 * 2, abs=1e-12)
    assert change == -1.0 and expansion == pytest.approx(0.3, abs=1e-12)

    # the same table with the gain expanding instead
    mirrored = [26 - gain for gain in gains]
    p1db, change, expansion = ip1db(levels, mirrored)
    assert p1db == pytest.approx(-6 + 0.5 / 0.6 * 2, abs=1e-12)
    assert change == 1.0 and expansion == pytest.approx(0.5, abs=1e-12)


def test_expansion_above_p1db_not_counted():
    # deviations 0, 0.3, -0.5, -1.5, +0.8 put P1dB at -20 + 0.5 * 10 = -15, below the +0.8
    p1db, change, expansion = ip1db(LEVELS, [13, 13.3, 12.5, 11.5, 13.8])
    assert p1db == pytest.approx(-15.0, abs=1e-12) and change == -1.0
    assert expansion == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("levels, gains", [
    ([-40, -30, -30, -10], [13, 13, 13, 12]),      # duplicate level
    ([-40], [13]),                                 # one level
    ([-40, -30, -20], [13, 13]),                   # lengths differ
    ([-40, -30, -20], [13, np.nan, 12]),           # non-finite gain
    ([-40, np.inf, -20], [13, 13, 12]),            # non-finite level
])
def test_bad_tables_raise(levels, gains):
    with pytest.raises(ValueError):
        ip1db(levels, gains)


# LEVEL NAMES

@pytest.mark.parametrize("name, level", [
    ("tone_m35.dat", -35.0), ("tone_m22p5.dat", -22.5), ("tone_m10.dat", -10.0),
    ("tone_m8.dat", -8.0), ("tone_0.dat", 0.0), ("tone_2.dat", 2.0), ("tone_5.dat", 5.0),
    ("tone_2p25.dat", 2.25), ("run/tone_m0p5.dat", -0.5)])
def test_parse_level(name, level):
    assert parse_level(name) == level


@pytest.mark.parametrize("name", ["tone_x.dat", "tone_m.dat", "tone_-10.dat", "tone_m10p.dat",
                                  "tone_m10.txt", "tone_m10.5.dat", "tonem10.dat"])
def test_parse_bad_level(name):
    with pytest.raises(ValueError):
        parse_level(name)


# COMMAND LINE ON SYNTHETIC TONE FILES

def level_token(level):
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "") + text


def make_run(directory, gains_by_level, frequency=1e9, seed=0):
    """Write tone_<level>.dat files whose output to input fundamental ratio is the given gain."""
    directory.mkdir(exist_ok=True)
    w = 2 * np.pi * frequency
    for i, (level, gain) in enumerate(gains_by_level.items()):
        t = tone_grid(frequency, 8, seed=seed + i)
        a_in = np.sqrt(2 * 50 * 10 ** ((level - 30) / 10)) / 2     # any scale works, only the ratio is read
        a_out = a_in * 10 ** (gain / 20)
        vin = a_in * np.sin(w * t)
        vout = 0.9 + a_out * np.sin(w * t + 2.5) + 0.2 * a_out * np.cos(2 * w * t)
        write_wrdata(directory / f"tone_{level_token(level)}.dat",
                     ["time", "v(rfin)", "v(rfout)"], [t, vin, vout])
    return directory


def test_cli_compression(tmp_path):
    # deviations 0, 0, -0.1, -0.5, -1.5 put P1dB at -15 + 0.5 / 1.0 * 5 = -12.5
    run = make_run(tmp_path / "run", {-40: 13, -30: 13, -22.5: 12.9, -15: 12.5, -10: 11.5})
    result = run_cli("compression", run)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-12.5, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == -1
    assert values["expansion_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["gain_at_m22p5_db"] == pytest.approx(12.9, abs=1e-3)
    assert values["gain_at_m40_db"] == pytest.approx(13.0, abs=1e-3)
    assert "p1db_reached" not in result.stdout and result.stderr == ""


def test_cli_expansion_and_files(tmp_path):
    # deviations 0, 0.4, 1.2 cross +1 at -25 + 0.6 / 0.8 * 5 = -21.25
    run = make_run(tmp_path / "run", {-30: 10, -25: 10.4, -20: 11.2})
    files = sorted(str(path) for path in run.iterdir())[::-1]
    result = run_cli("compression", *files)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-21.25, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == 1
    assert values["expansion_db"] == pytest.approx(0.4, abs=1e-3)


def test_cli_crossing_above_the_old_sweep(tmp_path):
    # deviations -0.5 at -6 and -1.1 at -4 dBm put P1dB at -6 + 0.5 / 0.6 * 2, after a 0.3 dB rise
    gains = {-35: 13, -25: 13.03, -16: 13.15, -12: 13.3, -10: 13.2, -8: 12.9, -6: 12.5, -4: 11.9,
             -2: 11.0, 0: 9.8, 2: 8.3, 4: 6.5, 5: 5.5}
    result = run_cli("compression", make_run(tmp_path / "run", gains))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-6 + 0.5 / 0.6 * 2, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == -1
    assert values["expansion_db"] == pytest.approx(0.3, abs=1e-3)
    assert values["ss_gain_db"] == pytest.approx(13.0, abs=1e-3)
    for level, token in [(-8, "m8"), (-2, "m2"), (0, "0"), (2, "2"), (5, "5")]:
        assert values[f"gain_at_{token}_db"] == pytest.approx(gains[level], abs=1e-3)


def test_cli_no_crossing_fails(tmp_path):
    run = make_run(tmp_path / "run", {-35: 13, -20: 13.4, -10: 13.9, 0: 12.8, 5: 12.2})
    result = run_cli("compression", run)
    assert result.returncode != 0
    assert "no 1 dB gain change up to +5 dBm (largest change +0.9 dB)" in result.stderr
    values = figures_of(result.stdout)
    assert "ip1db_dbm" not in values and "expansion_db" not in values
    assert values["gain_at_5_db"] == pytest.approx(12.2, abs=1e-3)
    assert values["gain_at_0_db"] == pytest.approx(12.8, abs=1e-3)


def test_cli_frequency_option(tmp_path):
    run = make_run(tmp_path / "run", {-40: 13, -30: 13, -20: 12.6, -10: 11.6}, frequency=2e9)
    result = run_cli("compression", run, "--frequency", "2e9")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-14.0, abs=1e-3)
    assert values["gain_at_m20_db"] == pytest.approx(12.6, abs=1e-3)

    # the default 1 GHz must not give the same answer
    default = run_cli("compression", run)
    assert default.returncode != 0 or figures_of(default.stdout)["ip1db_dbm"] != pytest.approx(-14.0, abs=0.1)


def test_cli_fails_on_bad_runs(tmp_path):
    run = make_run(tmp_path / "run", {-40: 13, -30: 13, -20: 12})
    assert run_cli("compression", run).returncode == 0

    # fewer than 3 levels
    two = make_run(tmp_path / "two", {-40: 13, -30: 13})
    result = run_cli("compression", two)
    assert result.returncode != 0 and "3 levels" in result.stderr

    # empty and missing directories
    (tmp_path / "empty").mkdir()
    assert run_cli("compression", tmp_path / "empty").returncode != 0
    assert run_cli("compression", tmp_path / "nowhere").returncode != 0

    # a garbled tone file
    bad = make_run(tmp_path / "bad", {-40: 13, -30: 13, -20: 12})
    path = bad / "tone_m30.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_cli("compression", bad)
    assert result.returncode != 0 and "tone_m30.dat" in result.stderr and result.stdout == ""

    # a badly named tone file
    odd = make_run(tmp_path / "odd", {-40: 13, -30: 13, -20: 12})
    (odd / "tone_m20.dat").rename(odd / "tone_minus20.dat")
    assert run_cli("compression", odd).returncode != 0

    # a file without the output vector
    no_output = make_run(tmp_path / "nov", {-40: 13, -30: 13, -20: 12})
    t = tone_grid(1e9, 8)
    write_wrdata(no_output / "tone_m20.dat", ["time", "v(rfin)"], [t, np.sin(2e9 * np.pi * t)])
    result = run_cli("compression", no_output)
    assert result.returncode != 0 and "v(rfout)" in result.stderr

    # duplicate level spelled two ways
    duplicate = make_run(tmp_path / "dup", {-40: 13, -30: 13, -20: 12})
    (duplicate / "tone_m30p0.dat").write_text((duplicate / "tone_m30.dat").read_text())
    result = run_cli("compression", duplicate)
    assert result.returncode != 0 and "duplicate" in result.stderr
