import numpy as np
import pytest

from helpers import figures_of, run_cli, tone_grid, write_wrdata
from kasplen.compression import ip1db, level_dbm, steps, token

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


# LEVELS

@pytest.mark.parametrize("level, name", [(-35, "m35"), (-22.5, "m22p5"), (-8, "m8"), (0, "0"), (2.25, "2p25"),
                                         (5, "5")])
def test_token(level, name):
    assert token(level) == name


def test_level_of_a_source():
    # 0.2 V peak EMF into 50 ohm is 0.1 mW available, -10 dBm; twice the EMF is 6.02 dB more
    assert level_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert level_dbm(0.4) == pytest.approx(-10 + 20 * np.log10(2), abs=1e-9)


def test_steps_keep_flat_parts_only():
    t = np.arange(0, 100) * 1.0
    envelope = np.concatenate([np.full(30, 1.0), np.linspace(1.2, 1.8, 5), np.full(40, 2.0), np.full(25, 3.0)])
    found = steps(t, envelope, 10)
    assert found == [(0, 29), (35, 74), (75, 99)]
    assert steps(t, envelope, 30) == [(35, 74)]


# COMMAND LINE ON SYNTHETIC STAIRCASES

def make_staircase(path, gains_by_level, frequency=1e9, hold=12e-9, settle=0.0, seed=0):
    """Write a stepped tone whose output to input fundamental ratio is the given gain at the end of
    each step. With settle, the gain starts 3 dB high and decays with that time constant."""
    w = 2 * np.pi * frequency
    times, envelopes, inputs, outputs = [], [], [], []
    start = 0.0
    for i, (level, gain) in enumerate(gains_by_level.items()):
        t = start + tone_grid(frequency, int(round(hold * frequency)), seed=seed + i)[1:]
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        a_in = emf / 2
        excess = 3 * np.exp(-(t - start) / settle) if settle else 0
        a_out = a_in * 10 ** ((gain + excess) / 20)
        times.append(t)
        envelopes.append(np.full(len(t), emf))
        inputs.append(a_in * np.sin(w * t))
        outputs.append(0.9 + a_out * np.sin(w * t + 2.5) + 0.2 * a_out * np.cos(2 * w * t))
        start = t[-1]
    write_wrdata(path, ["time", "v(env)", "v(rfin)", "v(rfout)"],
                 [np.concatenate(column) for column in (times, envelopes, inputs, outputs)])
    return path


def test_cli_compression(tmp_path):
    # deviations 0, 0, -0.1, -0.5, -1.5 put P1dB at -15 + 0.5 / 1.0 * 5 = -12.5
    run = make_staircase(tmp_path / "p1db.dat", {-40: 13, -30: 13, -22.5: 12.9, -15: 12.5, -10: 11.5})
    result = run_cli("compression", run)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-12.5, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == -1
    assert values["expansion_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["gain_at_m22p5_db"] == pytest.approx(12.9, abs=1e-3)
    assert values["gain_at_m40_db"] == pytest.approx(13.0, abs=1e-3)
    assert "p1db_reached" not in result.stdout and result.stderr == ""


def test_cli_expansion_in_any_order(tmp_path):
    # deviations 0, 0.4, 1.2 cross +1 at -25 + 0.6 / 0.8 * 5 = -21.25, with the steps falling
    run = make_staircase(tmp_path / "p1db.dat", {-20: 11.2, -25: 10.4, -30: 10})
    result = run_cli("compression", run)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-21.25, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == 1
    assert values["expansion_db"] == pytest.approx(0.4, abs=1e-3)


def test_cli_crossing_above_the_old_sweep(tmp_path):
    # deviations -0.5 at -6 and -1.1 at -4 dBm put P1dB at -6 + 0.5 / 0.6 * 2, after a 0.3 dB rise
    gains = {-35: 13, -25: 13.03, -16: 13.15, -12: 13.3, -10: 13.2, -8: 12.9, -6: 12.5, -4: 11.9,
             -2: 11.0, 0: 9.8, 2: 8.3, 4: 6.5, 5: 5.5}
    result = run_cli("compression", make_staircase(tmp_path / "p1db.dat", gains))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-6 + 0.5 / 0.6 * 2, abs=1e-3)
    assert values["gain_change_at_p1db_db"] == -1
    assert values["expansion_db"] == pytest.approx(0.3, abs=1e-3)
    assert values["ss_gain_db"] == pytest.approx(13.0, abs=1e-3)
    for level, token in [(-8, "m8"), (-2, "m2"), (0, "0"), (2, "2"), (5, "5")]:
        assert values[f"gain_at_{token}_db"] == pytest.approx(gains[level], abs=1e-3)


def test_cli_no_crossing_fails(tmp_path):
    run = make_staircase(tmp_path / "p1db.dat", {-35: 13, -20: 13.4, -10: 13.9, 0: 12.8, 5: 12.2})
    result = run_cli("compression", run)
    assert result.returncode != 0
    assert "no 1 dB gain change up to +5 dBm (largest change +0.9 dB)" in result.stderr
    values = figures_of(result.stdout)
    assert "ip1db_dbm" not in values and "expansion_db" not in values
    assert values["gain_at_5_db"] == pytest.approx(12.2, abs=1e-3)
    assert values["gain_at_0_db"] == pytest.approx(12.8, abs=1e-3)


def test_cli_frequency_option(tmp_path):
    run = make_staircase(tmp_path / "p1db.dat", {-40: 13, -30: 13, -20: 12.6, -10: 11.6}, frequency=2e9)
    result = run_cli("compression", run, "--frequency", "2e9")
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ip1db_dbm"] == pytest.approx(-14.0, abs=3e-3)
    assert values["gain_at_m20_db"] == pytest.approx(12.6, abs=1e-3)

    # the default 1 GHz must not give the same answer
    default = run_cli("compression", run)
    assert default.returncode != 0 or figures_of(default.stdout)["ip1db_dbm"] != pytest.approx(-14.0, abs=0.1)


def test_cli_reads_the_settled_end_of_each_step(tmp_path):
    # each step starts 3 dB high and settles with 1 ns, so the last 8 ns of a 30 ns step read the
    # settled gain, while the whole step would not
    gains = {-40: 13, -30: 13, -20: 12.6, -10: 11.6}
    run = make_staircase(tmp_path / "p1db.dat", gains, hold=30e-9, settle=1e-9)
    values = figures_of(run_cli("compression", run).stdout)
    assert values["gain_at_m20_db"] == pytest.approx(12.6, abs=1e-3)
    whole = figures_of(run_cli("compression", run, "--periods", "29").stdout)
    assert whole["gain_at_m20_db"] > 12.6 + 0.02


def test_cli_fails_on_bad_runs(tmp_path):
    run = make_staircase(tmp_path / "good.dat", {-40: 13, -30: 13, -20: 11.8})
    assert run_cli("compression", run).returncode == 0

    # fewer than 3 levels
    two = make_staircase(tmp_path / "two.dat", {-40: 13, -30: 11.8})
    result = run_cli("compression", two)
    assert result.returncode != 0 and "3 levels" in result.stderr

    # a missing file
    assert run_cli("compression", tmp_path / "nowhere.dat").returncode != 0

    # a garbled file
    bad = make_staircase(tmp_path / "bad.dat", {-40: 13, -30: 13, -20: 11.8})
    bad.write_text(bad.read_text().replace("e-", "x-", 1))
    result = run_cli("compression", bad)
    assert result.returncode != 0 and "bad.dat" in result.stderr and result.stdout == ""

    # a file without the envelope or the output vector
    t = tone_grid(1e9, 8)
    for name, names in [("noenv.dat", ["time", "v(rfin)", "v(rfout)"]), ("noout.dat", ["time", "v(env)", "v(rfin)"])]:
        write_wrdata(tmp_path / name, names, [t, np.ones_like(t), np.sin(2e9 * np.pi * t)])
        result = run_cli("compression", tmp_path / name)
        assert result.returncode != 0 and ("v(env)" in result.stderr or "v(rfout)" in result.stderr)

    # one level twice
    gains = {-40: 13, -30: 13, -20: 11.8}
    first = make_staircase(tmp_path / "a.dat", gains)
    lines = first.read_text().splitlines()
    last_time = float(lines[-1].split()[0])
    repeat = [" ".join([f"{float(line.split()[0]) + last_time:15.8e}"] + line.split()[1:]) for line in lines[1:]]
    first.write_text("\n".join(lines + repeat) + "\n")
    result = run_cli("compression", first)
    assert result.returncode != 0 and "repeated" in result.stderr
