import argparse
import math
import os
import re
import sys

import numpy as np

from kasplen import tone

LEVEL_PATTERN = re.compile(r"^tone_(m?)(\d+)(?:p(\d+))?\.dat$")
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


def parse_level(filename):
    """Return the level in dBm of a name like tone_m22p5.dat (m for minus, p for the point)."""
    match = LEVEL_PATTERN.match(os.path.basename(filename))
    if not match:
        raise ValueError(f"{filename}: name is not tone_<level>.dat (e.g. tone_m22p5.dat)")
    value = float(match.group(2) + ("." + match.group(3) if match.group(3) else ""))
    return -value if match.group(1) else value


def tone_files(paths):
    """Return sorted (level, token, path) tuples, a directory giving its tone_*.dat files."""
    files = []
    for path in paths:
        if os.path.isdir(path):
            files += [os.path.join(path, name) for name in sorted(os.listdir(path))
                      if name.startswith("tone_") and name.endswith(".dat")]
        elif os.path.isfile(path):
            files.append(path)
        else:
            raise ValueError(f"{path}: no such file or directory")

    found = []
    for file in files:
        token = os.path.basename(file)[len("tone_"):-len(".dat")]
        found.append((parse_level(file), token, file))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasplen.compression",
                                     description="Print the input P1dB of a p1db run.")
    parser.add_argument("paths", nargs="+",
                        help="run directory or tone_<level>.dat files (tone_m22p5.dat is -22.5 dBm)")
    parser.add_argument("--frequency", type=float, default=1e9, help="tone frequency in Hz (1e9)")
    parser.add_argument("--periods", type=int, default=4, help="whole periods fitted (4)")
    parser.add_argument("--input", default="v(rfin)")
    parser.add_argument("--output", default="v(rfout)")
    args = parser.parse_args(argv)

    try:
        files = tone_files(args.paths)
        if len(files) < 3:
            raise ValueError(f"{len(files)} tone file(s) found, need at least 3 levels")
        gains = [tone.gain_db(file, args.frequency, args.periods, args.input, args.output)
                 for _, _, file in files]
    except (OSError, ValueError) as error:
        print(f"kasplen.compression: error: {error}", file=sys.stderr)
        return 1

    # The gains are printed even when no P1dB is found, because they show how far the sweep fell short.
    for (_, token, _), gain in zip(files, gains):
        print(f"gain_at_{token}_db = {gain:.6g}")
    print(f"ss_gain_db = {gains[0]:.6g}")
    try:
        p1db, change, expansion = ip1db([level for level, _, _ in files], gains)
    except ValueError as error:
        print(f"kasplen.compression: error: {error}", file=sys.stderr)
        return 1

    print(f"ip1db_dbm = {p1db:.6g}")
    print(f"gain_change_at_p1db_db = {change:g}")
    print(f"expansion_db = {expansion:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
