import argparse
import math
import sys

import numpy as np

MIN_POINTS_PER_PERIOD = 8


def read_wrdata(path):
    """Return (names, data) with data[i, j] the value of names[j] at row i."""
    with open(path) as file:
        lines = [(n, line.split()) for n, line in enumerate(file, 1)]
    lines = [(n, fields) for n, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0].lower() != "time":
        raise ValueError(f"{path}:{lines[0][0]}: header must start with 'time', got {names[0]!r}"
                         " (write with 'set wr_vecnames')")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise ValueError(f"{path}: repeated vector names {names} (write with 'set wr_singlescale')")

    # rows
    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{n}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{n}: unparsable number in {fields}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{n}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")
    return names, np.array(rows)


def fundamental(time, values, frequency, periods, trend=0):
    """Return A in v(t) ~ c + Re(A exp(j w t)), fitted over the last `periods` whole periods.

    With trend = n the baseline c is a polynomial of degree n over the window, for a record whose
    DC level still moves. A ramp that is left out of the fit leaks into the sine term.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and values must be 1-D of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite time or value")
    if frequency <= 0 or periods <= 0 or not math.isfinite(frequency):
        raise ValueError("frequency and periods must be positive")
    if trend < 0:
        raise ValueError("trend must be 0 or more")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not non-decreasing")

    # fit window
    period = 1.0 / frequency
    t0 = t[-1] - periods * period
    if t0 < t[0] - 1e-9 * period:
        raise ValueError(f"record spans {(t[-1] - t[0]) / period:.3g} periods, fewer than {periods}")
    t0 = max(t0, t[0])
    inside = t > t0
    count = int(inside.sum())
    if count < MIN_POINTS_PER_PERIOD * periods:
        raise ValueError(f"{count} points in {periods} periods, fewer than "
                         f"{MIN_POINTS_PER_PERIOD} per period")
    window_t = np.concatenate([[t0], t[inside]])
    window_v = np.concatenate([[np.interp(t0, t, v)], v[inside]])

    # Weight each sample by its trapezoid share, because the ngspice time step is not uniform.
    dt = np.diff(window_t)
    weight = np.zeros_like(window_t)
    weight[:-1] += dt / 2
    weight[1:] += dt / 2

    # weighted least squares
    x = 2 * np.pi * frequency * (window_t - t0)   # phase from t0 for conditioning
    span = x / (2 * np.pi * periods) - 0.5
    basis = np.column_stack([np.cos(x), np.sin(x)] + [span ** power for power in range(trend + 1)])
    root_weight = np.sqrt(weight)
    (a, b, *_), *_ = np.linalg.lstsq(basis * root_weight[:, None], window_v * root_weight, rcond=None)
    return complex(a, -b) * np.exp(-2j * np.pi * frequency * t0)


def column(names, data, name, path):
    lowered = [item.lower() for item in names]
    if name.lower() not in lowered:
        raise ValueError(f"{path}: no vector {name!r} (have {names})")
    return data[:, lowered.index(name.lower())]


def gain_db(path, frequency, periods, input="v(rfin)", output="v(rfout)"):
    """Return 20 log10 |V_out(f) / V_in(f)| of a wrdata file."""
    names, data = read_wrdata(path)
    t = data[:, 0]
    vin = fundamental(t, column(names, data, input, path), frequency, periods)
    vout = fundamental(t, column(names, data, output, path), frequency, periods)
    if abs(vin) == 0:
        raise ValueError(f"{path}: no input tone at {frequency:g} Hz")
    if abs(vout) == 0:
        raise ValueError(f"{path}: no output tone at {frequency:g} Hz")
    return 20 * math.log10(abs(vout) / abs(vin))


def parser(module, description, file, periods, periods_help, envelope=None):
    """Command line of a tone reader. envelope is the help of --envelope, for a file that has one."""
    parser = argparse.ArgumentParser(prog=f"python3 -m kasplen.{module}", description=description)
    parser.add_argument("file", help=file)
    parser.add_argument("--frequency", type=float, default=1e9, help="tone frequency in Hz (1e9)")
    parser.add_argument("--periods", type=int, default=periods, help=f"{periods_help} ({periods})")
    if envelope:
        parser.add_argument("--envelope", default="v(env)", help=envelope)
    parser.add_argument("--input", default="v(rfin)")
    parser.add_argument("--output", default="v(rfout)")
    return parser


def failed(module, error):
    """Report a reader's error on stderr and return the exit code."""
    print(f"kasplen.{module}: error: {error}", file=sys.stderr)
    return 1


def main(argv=None):
    args = parser("tone", "Print the gain of a tone file.",
                  "ngspice wrdata file (set wr_singlescale and wr_vecnames)", 4, "whole periods fitted").parse_args(argv)

    try:
        gain = gain_db(args.file, args.frequency, args.periods, args.input, args.output)
    except (OSError, ValueError) as error:
        return failed("tone", error)

    print(f"gain_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
