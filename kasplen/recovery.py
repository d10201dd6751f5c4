import math
import sys

import numpy as np

from kasplen import tone

BAND_DB = 0.5
BEFORE_PERIODS = 50
SETTLED_DB = 0.05       # largest drift of the gain over the periods before the burst
HOLD_S = 0.5e-6         # shortest stay in the band that counts as recovered
TREND = 2               # the DC block and the bias nodes move the baseline of every window after the burst


def burst(time, envelope):
    """Return (start, end) of the one burst in the envelope.

    start is the last sample before the envelope leaves zero and end is the first sample at which it
    is back at zero, so that neither the reading before nor the one after sees the burst's edges.
    """
    size = np.abs(np.asarray(envelope, dtype=float))
    peak = size.max()
    if not peak > 0:
        raise ValueError("no burst: the envelope is zero throughout")
    on = size > 1e-6 * peak
    rows = np.nonzero(on)[0]
    first, last = rows[0], rows[-1]
    if not on[first:last + 1].all():
        raise ValueError("the envelope returns to zero and rises again, so the record holds more than one burst")
    if first == 0:
        raise ValueError("the burst is already on at the first sample")
    if last == len(size) - 1:
        raise ValueError("the burst is still on at the last sample")
    return float(time[first - 1]), float(time[last + 1])


def window_gain(time, vin, vout, stop, frequency, periods):
    """Gain in dB over the whole periods that end at the first sample at or after stop."""
    last = int(np.searchsorted(time, stop * (1 - 1e-12)))
    if last >= len(time):
        raise ValueError(f"the record ends at {time[-1]:g} s, before the window ending at {stop:g} s")
    first = max(int(np.searchsorted(time, time[last] - periods / frequency, side="right")) - 1, 0)
    window = slice(first, last + 1)
    a_in = tone.fundamental(time[window], vin[window], frequency, periods, TREND)
    a_out = tone.fundamental(time[window], vout[window], frequency, periods, TREND)
    if abs(a_in) == 0 or abs(a_out) == 0:
        raise ValueError(f"no tone at {frequency:g} Hz in the window ending at {stop:g} s")
    return 20 * math.log10(abs(a_out) / abs(a_in))


def recovery_time(centres, deviations, record, band=BAND_DB, hold=HOLD_S):
    """Return (recovery, worst) from the deviations of the gain read in windows after the burst.

    centres are the windows' mid times from the burst's end, and record is the time from the burst's
    end to the end of the last window. The recovery is where the deviation is interpolated to enter
    the band for the last time, 0 when no window lies outside it. After that the gain must stay in
    the band for as long as it took to get there, and at least for hold.
    """
    times = np.asarray(centres, dtype=float)
    offsets = np.asarray(deviations, dtype=float)
    if times.ndim != 1 or times.shape != offsets.shape or len(times) == 0:
        raise ValueError("centres and deviations must be 1-D of equal length >= 1")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
        raise ValueError("non-finite centre or deviation")
    worst = float(offsets[np.argmax(np.abs(offsets))])

    # last window outside the band
    outside = np.nonzero(np.abs(offsets) > band)[0]
    if len(outside) == 0:
        recovery = 0.0
    else:
        i = outside[-1]
        if i == len(offsets) - 1:
            raise ValueError(f"the gain never recovers: it is {offsets[i]:+.3g} dB off at "
                             f"{times[i] * 1e6:.4g} us after the burst, the last reading")
        edge = math.copysign(band, offsets[i])
        fraction = (edge - offsets[i]) / (offsets[i + 1] - offsets[i])
        recovery = float(times[i] + fraction * (times[i + 1] - times[i]))

    # in the band for long enough
    needed = max(recovery, hold)
    if record - recovery < needed:
        raise ValueError(f"the record ends {(record - recovery) * 1e6:.3g} us after the gain enters the "
                         f"{band:g} dB band at {recovery * 1e6:.4g} us, so it does not show {needed * 1e6:.3g} us "
                         "in the band")
    return recovery, worst


def overload(file, frequency, periods, envelope="v(env)", input="v(rfin)", output="v(rfout)"):
    """Return the figures of a recovery run: the gain before the burst, its drift there, the
    burst's end, the worst deviation after the burst and the recovery time."""
    names, data = tone.read_wrdata(file)
    columns = [tone.column(names, data, name, file) for name in (envelope, input, output)]
    try:
        return figures(data[:, 0], *columns, frequency, periods)
    except ValueError as error:
        raise ValueError(f"{file}: {error}") from None


def figures(time, envelope, vin, vout, frequency, periods):
    """As overload, from the columns of a run."""
    t = np.asarray(time, dtype=float)
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    start, end = burst(t, envelope)
    period = 1 / frequency

    # gain before the burst
    if start - t[0] < BEFORE_PERIODS * period:
        raise ValueError(f"the burst starts {(start - t[0]) * 1e9:.3g} ns into the record, "
                         f"before {BEFORE_PERIODS} periods of the tone")
    before = window_gain(t, vin, vout, start, frequency, BEFORE_PERIODS)
    halves = [window_gain(t, vin, vout, start - shift * period, frequency, BEFORE_PERIODS // 2)
              for shift in (BEFORE_PERIODS // 2, 0)]
    drift = halves[1] - halves[0]
    if abs(drift) > SETTLED_DB:
        raise ValueError(f"the gain moves by {drift:+.3g} dB over the {BEFORE_PERIODS} periods "
                         "before the burst, so the tone has not settled")

    # windows after the burst
    length = periods * period
    count = int((t[-1] - end) / length * (1 + 1e-9))
    if count < 2:
        raise ValueError(f"the record ends {(t[-1] - end) * 1e9:.3g} ns after the burst")
    centres = (np.arange(count) + 0.5) * length
    gains = [window_gain(t, vin, vout, end + (k + 1) * length, frequency, periods) for k in range(count)]
    recovery, worst = recovery_time(centres, np.array(gains) - before, count * length)
    return {"gain_before_db": before, "gain_drift_before_db": drift, "burst_end_us": end * 1e6,
            "worst_deviation_db": worst, "recovery_us": recovery * 1e6}


def main(argv=None):
    args = tone.parser("recovery", "Print the overload recovery time of a recovery run.",
                       "wrdata file of the tone and burst, with the burst's envelope", 10,
                       "whole periods in each window after the burst", "EMF peak of the burst").parse_args(argv)

    try:
        found = overload(**vars(args))
    except (OSError, ValueError) as error:
        return tone.failed("recovery", error)

    # Only the recovery time is printed with an equals sign, because signoff judges every such line.
    recovery = found.pop("recovery_us")
    for name, value in found.items():
        print(f"{name} {value:.6g}")
    print(f"recovery_us = {recovery:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
