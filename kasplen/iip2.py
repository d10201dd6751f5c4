import argparse
import math
import sys

import numpy as np

from kasplen import compression, model, tone

TONES = (2.0e9, 2.1e9)
PERIODS = 1             # whole periods of the spacing in the window
# A product more than 140 dB under the tones is taken as absent, so that a record without one fails
# instead of printing an IIP2 some 140 dB over the level. The differential floor without mismatch
# came to 120.4 dB under the tones at tt at -25 dBm a tone in a 20 ns run.
LEAST_PRODUCT = 1e-7
# The level given to the reader must agree with the source EMF in the record.
LEVEL_TOLERANCE_DB = 0.05


def second_order(time, values, tone1, tone2, periods):
    """Complex amplitudes at tone1, tone2, tone2 - tone1 and tone1 + tone2 over the last whole
    periods of the spacing."""
    t = np.asarray(time, dtype=float)
    if not 0 < tone1 < tone2:
        raise ValueError("tones must be 0 < tone1 < tone2")
    if periods < 1:
        raise ValueError("periods must be 1 or more")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not non-decreasing")

    # window
    window = periods / (tone2 - tone1)
    start = t[-1] - window
    if start < t[0] - 1e-6 * window:
        raise ValueError(f"record of {(t[-1] - t[0]) * 1e9:.4g} ns, shorter than the {window * 1e9:.4g} ns window")
    count = int(np.sum(t >= start))
    needed = tone.MIN_POINTS_PER_PERIOD * (tone1 + tone2) * window
    if count < needed:
        raise ValueError(f"{count} points in the window, fewer than {tone.MIN_POINTS_PER_PERIOD} "
                         "a period of the sum product")

    # The baseline is fitted as a constant. A curved one is not orthogonal to the difference product
    # over a single period of the spacing, and read its IIP2 0.17 dB higher at tt.
    frequencies = [tone1, tone2, tone2 - tone1, tone1 + tone2]
    return model.tones(t, values, frequencies, start)


def iip2_dbm(level_dbm, fundamentals, product):
    """Input IP2 from one level and the output amplitudes of the two tones and one product.

    IIP2 = P_in + P_out(tone) - P_out(product), with P_in the available power of one tone and the
    tone's output power the mean in dB of the two tones, both powers taken on the same node.
    """
    first, second = (abs(complex(value)) for value in fundamentals)
    size = abs(complex(product))
    if not all(math.isfinite(value) for value in (level_dbm, first, second, size)):
        raise ValueError("non-finite level or amplitude")
    if first == 0 or second == 0:
        raise ValueError("a tone is missing at the output")
    tones = math.sqrt(first * second)
    if size <= LEAST_PRODUCT * tones:
        raise ValueError(f"no second-order product: {size:.3g} V against tones of {tones:.3g} V")
    return level_dbm + 20 * math.log10(tones / size)


def source_level_dbm(time, emf, tones, periods):
    """Available power in dBm of each tone of a 50-ohm source, from its EMF record."""
    first, second, _, _ = second_order(time, emf, *tones, periods)
    return compression.level_dbm(abs(first)), compression.level_dbm(abs(second))


def figures(path, level_dbm, tones=TONES, periods=PERIODS, output="v(rfout)", source="v(src)"):
    """Return (low, high), the IIP2 of the difference and of the sum product in a wrdata file.

    level_dbm is the available power of each tone, and the record's source EMF must agree with it.
    """
    names, data = tone.read_wrdata(path)
    values = tone.column(names, data, output, path)
    emf = tone.column(names, data, source, path)
    try:
        if not math.isfinite(level_dbm):
            raise ValueError(f"level {level_dbm} dBm is not finite")
        found = source_level_dbm(data[:, 0], emf, tones, periods)
        if max(abs(level - level_dbm) for level in found) > LEVEL_TOLERANCE_DB:
            raise ValueError(f"the source's tones are {found[0]:.3f} and {found[1]:.3f} dBm, "
                             f"not the {level_dbm:g} dBm given")
        first, second, low, high = second_order(data[:, 0], values, *tones, periods)
        return iip2_dbm(level_dbm, (first, second), low), iip2_dbm(level_dbm, (first, second), high)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasplen.iip2",
                                     description="Print the input IP2 of a two-tone file.")
    parser.add_argument("file", help="ngspice wrdata file (set wr_singlescale and wr_vecnames)")
    parser.add_argument("--level", type=float, required=True, help="available power of each tone in dBm")
    parser.add_argument("--tones", type=float, nargs=2, default=TONES, metavar=("F1", "F2"),
                        help="tone frequencies in Hz (2e9 2.1e9)")
    parser.add_argument("--periods", type=int, default=PERIODS, help=f"whole periods of the spacing fitted ({PERIODS})")
    parser.add_argument("--output", default="v(rfout)")
    parser.add_argument("--source", default="v(src)", help="EMF of the 50-ohm source")
    args = parser.parse_args(argv)

    try:
        low, high = figures(args.file, args.level, args.tones, args.periods, args.output, args.source)
    except (OSError, ValueError) as error:
        return tone.failed("iip2", error)

    # Only the worse product is printed with an equals sign, because signoff judges every such line.
    print(f"iip2_low_dbm {low:.6g}")
    print(f"iip2_high_dbm {high:.6g}")
    print(f"iip2_dbm = {min(low, high):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
