import math
import sys

import numpy as np

from kasplen import tone

THRESHOLD_DB = 1.0


def ip1db(levels_dbm, gains_db):
    """Return (p1db_dbm, change_db, expansion_db) against the gain at the lowest level.

    change_db is -1 when the gain falls by 1 dB and +1 when it rises by 1 dB, and expansion_db is
    the largest rise below the P1dB. A table in which the gain never moves by 1 dB raises ValueError.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise ValueError("levels and gains must be 1-D of equal length")
    if len(levels) < 2:
        raise ValueError("need at least 2 levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("non-finite level or gain")

    # sort by level
    order = np.argsort(levels, kind="stable")
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"duplicate levels in {sorted(levels_dbm)}")

    # A 1 dB rise counts as well as a 1 dB fall, to avoid missing gain expansion.
    deviation = gains - gains[0]
    crossed = np.nonzero(np.abs(deviation) >= THRESHOLD_DB - 1e-12)[0]
    if len(crossed) == 0:
        largest = deviation[np.argmax(np.abs(deviation))]
        raise ValueError(f"no {THRESHOLD_DB:g} dB gain change up to {levels[-1]:+g} dBm "
                         f"(largest change {largest:+.3g} dB), so the sweep must go higher")

    # interpolate the crossing
    i = crossed[0]
    edge = math.copysign(THRESHOLD_DB, deviation[i])
    fraction = (edge - deviation[i - 1]) / (deviation[i] - deviation[i - 1])
    p1db = levels[i - 1] + fraction * (levels[i] - levels[i - 1])
    return float(p1db), float(edge), float(max(0.0, deviation[:i].max()))


def level_dbm(peak, source=50.0):
    """Available power in dBm of a source with this EMF peak."""
    return 10 * math.log10(peak * peak / (8 * source * 1e-3))


def token(level):
    """Name of a level in a figure: m22p5 for -22.5 dBm, 5 for +5 dBm."""
    return ("m" if level < 0 else "") + f"{abs(level):.4g}".replace(".", "p")


def steps(time, envelope, shortest):
    """Return (first, last) row of each flat step of the envelope that lasts shortest or more."""
    t = np.asarray(time, dtype=float)
    e = np.asarray(envelope, dtype=float)
    change = np.abs(np.diff(e)) > 1e-9 * np.maximum(np.abs(e[1:]), 1e-12)
    edges = np.concatenate([[0], np.nonzero(change)[0] + 1, [len(e)]])
    found = []
    for first, end in zip(edges[:-1], edges[1:]):
        last = end - 1
        if t[last] - t[first] >= shortest and e[first] > 0:
            found.append((int(first), int(last)))
    return found


def staircase(path, frequency, periods, envelope="v(env)", input="v(rfin)", output="v(rfout)"):
    """Return (level_dbm, gain_db) of each step of a tone whose source amplitude is stepped.

    The envelope is the source's EMF peak. Each step's gain is fitted over its last whole
    periods, where the bias nodes have had the whole step to settle.
    """
    names, data = tone.read_wrdata(path)
    t = data[:, 0]
    columns = [tone.column(names, data, name, path) for name in (envelope, input, output)]
    table = []
    for first, last in steps(t, columns[0], periods / frequency):
        window = slice(first, last + 1)
        vin = tone.fundamental(t[window], columns[1][window], frequency, periods)
        vout = tone.fundamental(t[window], columns[2][window], frequency, periods)
        if abs(vin) == 0 or abs(vout) == 0:
            raise ValueError(f"{path}: no tone at {frequency:g} Hz in the step ending at {t[last]:g} s")
        table.append((round(level_dbm(columns[0][first]), 6) + 0.0, 20 * math.log10(abs(vout) / abs(vin))))
    levels = [round(level, 3) for level, _ in table]
    if len(set(levels)) != len(levels):
        raise ValueError(f"{path}: a level is repeated among {levels}")
    return table


def main(argv=None):
    args = tone.parser("compression", "Print the input P1dB of a p1db run.",
                       "wrdata file of the stepped tone, with its source envelope", 8,
                       "whole periods fitted at the end of each step", "EMF peak of the source").parse_args(argv)

    try:
        table = staircase(args.file, args.frequency, args.periods, args.envelope, args.input, args.output)
        if len(table) < 3:
            raise ValueError(f"{len(table)} step(s) found, need at least 3 levels")
    except (OSError, ValueError) as error:
        return tone.failed("compression", error)

    # The gains are printed even when no P1dB is found, because they show how far the sweep fell short.
    table.sort()
    for level, gain in table:
        print(f"gain_at_{token(level)}_db = {gain:.6g}")
    print(f"ss_gain_db = {table[0][1]:.6g}")
    try:
        p1db, change, expansion = ip1db([level for level, _ in table], [gain for _, gain in table])
    except ValueError as error:
        return tone.failed("compression", error)

    print(f"ip1db_dbm = {p1db:.6g}")
    print(f"gain_change_at_p1db_db = {change:g}")
    print(f"expansion_db = {expansion:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
