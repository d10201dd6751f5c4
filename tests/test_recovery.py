import math

import numpy as np
import pytest

from helpers import figures_of, run_cli, tone_grid, write_wrdata
from kasplen.recovery import burst, recovery_time

F0 = 1e9
NS = 1e-9
GAIN_DB = 13.0
TONE_EMF = math.sqrt(0.4 * 1e-4)          # -40 dBm available
BURST_EMF = math.sqrt(0.4)                # 0 dBm available


# RECOVERY TIME

def test_step_is_interpolated_between_window_centres():
    # windows of 10 ns, -2 dB up to the one centred at 295 ns and 0 from 305 ns: -0.5 at 302.5 ns
    centres = (np.arange(100) + 0.5) * 10 * NS
    deviations = np.where(centres < 300 * NS, -2.0, 0.0)
    recovery, worst = recovery_time(centres, deviations, 1000 * NS)
    assert recovery == pytest.approx(302.5 * NS, rel=1e-12)
    assert worst == -2.0


def test_overshoot_and_late_exit():
    # +0.9 dB at 15 ns, in the band, then out again to -0.7 dB at 45 ns: the last exit counts,
    # and -0.7 to -0.2 crosses -0.5 at 45 + 0.2 / 0.5 * 10 ns
    centres = (np.arange(100) + 0.5) * 10 * NS
    deviations = np.zeros(100)
    deviations[1], deviations[4], deviations[5] = 0.9, -0.7, -0.2
    recovery, worst = recovery_time(centres, deviations, 1000 * NS)
    assert recovery == pytest.approx(49 * NS, rel=1e-12)
    assert worst == 0.9


def test_never_out_of_the_band_is_zero():
    centres = (np.arange(60) + 0.5) * 10 * NS
    recovery, worst = recovery_time(centres, np.full(60, -0.3), 600 * NS)
    assert recovery == 0.0 and worst == -0.3


def test_exactly_on_the_band_edge_is_inside():
    centres = (np.arange(60) + 0.5) * 10 * NS
    recovery, _ = recovery_time(centres, np.full(60, -0.5), 600 * NS)
    assert recovery == 0.0


def test_last_window_outside_raises():
    centres = (np.arange(100) + 0.5) * 10 * NS
    deviations = np.zeros(100)
    deviations[-1] = -0.6
    with pytest.raises(ValueError, match="never recovers"):
        recovery_time(centres, deviations, 1000 * NS)


def test_band_held_too_short_raises():
    # in the band from 602.5 ns, so the record must run to 1205 ns
    centres = (np.arange(120) + 0.5) * 10 * NS
    deviations = np.where(centres < 600 * NS, -2.0, 0.0)
    with pytest.raises(ValueError, match="does not show"):
        recovery_time(centres, deviations, 1200 * NS)
    assert recovery_time(centres, deviations, 1210 * NS)[0] == pytest.approx(602.5 * NS)

    # a run that never leaves the band must still show the hold time
    with pytest.raises(ValueError, match="does not show"):
        recovery_time(centres[:40], np.zeros(40), 400 * NS)


@pytest.mark.parametrize("centres, deviations", [
    ([], []),
    ([5e-9, 15e-9], [0.0]),
    ([5e-9, 15e-9], [0.0, np.nan]),
])
def test_bad_tables_raise(centres, deviations):
    with pytest.raises(ValueError):
        recovery_time(centres, deviations, 1e-6)


# BURST EDGES

def test_burst_edges_are_the_zero_samples_outside():
    t = np.arange(10.0)
    assert burst(t, [0, 0, 0, 1, 2, 2, 1, 0, 0, 0]) == (2.0, 7.0)


@pytest.mark.parametrize("envelope, message", [
    ([0, 0, 0, 0, 0, 0], "no burst"),
    ([0, 1, 0, 0, 1, 0], "more than one burst"),
    ([1, 1, 0, 0, 0, 0], "first sample"),
    ([0, 0, 0, 1, 1, 1], "last sample"),
])
def test_bad_envelopes_raise(envelope, message):
    with pytest.raises(ValueError, match=message):
        burst(np.arange(6.0), envelope)


# COMMAND LINE ON SYNTHETIC RUNS

def make_run(path, deviation, start=100 * NS, length=500 * NS, after=1200 * NS, moving_dc=False,
             before=None, seed=0):
    """Write a tone with a 2 ns-edged burst on it, in the layout of benches/recovery.sp.

    deviation(x) is the gain change in dB at x seconds after the burst's end, and before(t) the
    one before the burst. The gain is 8 dB during the burst. With moving_dc the DC levels of both
    nodes recover after the burst, as the DC block and the bias nodes do."""
    rise = 2 * NS
    end = start + 2 * rise + length
    t = tone_grid(F0, int(round((end + after) * F0)), per_period=16, seed=seed)
    envelope = np.interp(t, [start, start + rise, start + rise + length, end], [0, BURST_EMF, BURST_EMF, 0])
    x = t - end
    change = np.where(x > 0, deviation(np.maximum(x, 0)), 0.0)
    if before:
        change = np.where(t < start, before(t), change)
    gain = np.where(envelope > 0, 8.0, GAIN_DB + change)
    a_in = (TONE_EMF + envelope) / 2
    a_out = a_in * 10 ** (gain / 20)
    dc_in, dc_out = 0.65, 0.41
    if moving_dc:
        dc_in = dc_in - np.where(x > 0, 0.05 * np.exp(-np.maximum(x, 0) / (100 * NS)), 0.0)
        dc_out = dc_out - np.where(x > 0, 0.03 * np.exp(-np.maximum(x, 0) / (200 * NS)), 0.0)
    w = 2 * np.pi * F0
    vin = dc_in + a_in * np.sin(w * t)
    vout = dc_out + a_out * np.sin(w * t + 2.5) + 0.1 * a_out * np.cos(2 * w * t)
    write_wrdata(path, ["time", "v(env)", "v(rfin)", "v(rfout)"], [t, envelope, vin, vout])
    return path


def plain_figures(stdout):
    """The 'name value' lines, which signoff does not read."""
    return {line.split()[0]: float(line.split()[1]) for line in stdout.splitlines() if len(line.split()) == 2}


def step(height, at):
    return lambda x: np.where(x < at, height, 0.0)


def test_cli_step(tmp_path):
    # -2 dB for the first 300 ns after the burst, so the gain recovers within a 10 ns window of it
    result = run_cli("recovery", make_run(tmp_path / "recovery.dat", step(-2.0, 300 * NS)))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert list(values) == ["recovery_us"]
    assert values["recovery_us"] == pytest.approx(0.300, abs=0.010)
    others = plain_figures(result.stdout)
    assert others["gain_before_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert others["worst_deviation_db"] == pytest.approx(-2.0, abs=0.03)
    assert others["burst_end_us"] == pytest.approx(0.604, abs=1e-4)


def test_cli_exponential_recovery(tmp_path):
    # -3 dB decaying with 100 ns reaches -0.5 dB at 100 ns * ln 6
    run = make_run(tmp_path / "recovery.dat", lambda x: -3.0 * np.exp(-x / (100 * NS)))
    result = run_cli("recovery", run)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["recovery_us"] == pytest.approx(0.1 * math.log(6), abs=0.005)


def test_cli_moving_dc_is_not_a_gain_change(tmp_path):
    # RFIN recovers 50 mV with 100 ns and RFOUT 30 mV with 200 ns while the gain stays put
    run = make_run(tmp_path / "recovery.dat", lambda x: 0.0 * x, moving_dc=True)
    result = run_cli("recovery", run)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["recovery_us"] == 0.0
    # a fit without the drift terms reads up to 0.33 dB here
    assert abs(plain_figures(result.stdout)["worst_deviation_db"]) < 0.05


def test_cli_step_with_moving_dc(tmp_path):
    run = make_run(tmp_path / "recovery.dat", step(-1.5, 400 * NS), moving_dc=True)
    result = run_cli("recovery", run)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["recovery_us"] == pytest.approx(0.400, abs=0.010)


def fails(result, message):
    return (result.returncode != 0 and message in result.stderr
            and "recovery_us" not in figures_of(result.stdout))


def test_cli_never_recovers(tmp_path):
    run = make_run(tmp_path / "recovery.dat", lambda x: -3.0 + 0.0 * x)
    assert fails(run_cli("recovery", run), "never recovers")

    # a slow recovery that is still 0.7 dB off at the end of the record
    run = make_run(tmp_path / "slow.dat", lambda x: -3.0 * np.exp(-x / (800 * NS)))
    assert fails(run_cli("recovery", run), "never recovers")


def test_cli_too_short_after_the_burst(tmp_path):
    # in the band from 0.7 us, with 0.5 us of record after that
    run = make_run(tmp_path / "recovery.dat", step(-2.0, 700 * NS))
    assert fails(run_cli("recovery", run), "does not show")
    run = make_run(tmp_path / "end.dat", step(-2.0, 100 * NS), after=15 * NS)
    assert fails(run_cli("recovery", run), "after the burst")


def test_cli_burst_faults(tmp_path):
    # no burst
    run = make_run(tmp_path / "none.dat", step(-2.0, 300 * NS))
    lines = run.read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:1] + ["0"] + line.split()[2:]) for line in lines[1:]]
    run.write_text("\n".join(flat) + "\n")
    assert fails(run_cli("recovery", run), "no burst")

    # the burst still on at the end of the record
    run = make_run(tmp_path / "on.dat", step(-2.0, 300 * NS))
    lines = run.read_text().splitlines()
    run.write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    assert fails(run_cli("recovery", run), "still on at the last sample")

    # too little tone before the burst
    run = make_run(tmp_path / "early.dat", step(-2.0, 300 * NS), start=30 * NS)
    assert fails(run_cli("recovery", run), "before 50 periods")


def test_cli_unsettled_tone_before_the_burst(tmp_path):
    # the gain still falls by 0.2 dB over the 50 ns before the burst
    run = make_run(tmp_path / "recovery.dat", step(-2.0, 300 * NS), before=lambda t: 0.4 - 4e6 * t)
    assert fails(run_cli("recovery", run), "not settled")


def test_cli_bad_files(tmp_path):
    good = make_run(tmp_path / "good.dat", step(-2.0, 300 * NS))
    text = good.read_text()

    # garbled number
    bad = tmp_path / "bad.dat"
    bad.write_text(text.replace("e-", "x-", 5))
    result = run_cli("recovery", bad)
    assert fails(result, "bad.dat") and result.stdout == ""

    # a non-finite value
    lines = text.splitlines()
    fields = lines[500].split()
    fields[3] = "nan"
    lines[500] = " ".join(fields)
    bad.write_text("\n".join(lines) + "\n")
    assert fails(run_cli("recovery", bad), "non-finite")

    # a header and one row
    bad.write_text("\n".join(text.splitlines()[:2]) + "\n")
    assert fails(run_cli("recovery", bad), "fewer than 2 data rows")

    # a short row, an empty file, a missing file, no envelope
    lines = text.splitlines()
    lines[700] = " ".join(lines[700].split()[:3])
    bad.write_text("\n".join(lines) + "\n")
    assert fails(run_cli("recovery", bad), "columns")
    bad.write_text("")
    assert fails(run_cli("recovery", bad), "empty")
    assert fails(run_cli("recovery", tmp_path / "nowhere.dat"), "nowhere.dat")
    assert fails(run_cli("recovery", good, "--envelope", "v(burst)"), "v(burst)")
