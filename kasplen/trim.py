import argparse
import math
import numbers
import sys

CODES = tuple(range(8))
TIE_DB = 1e-9


def _check_table(gains):
    for code in gains:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise ValueError(f"code {code!r} is not an integer")
    missing = sorted(set(CODES) - set(gains))
    extra = sorted(set(gains) - set(CODES))
    if missing:
        raise ValueError(f"missing code(s) {missing}")
    if extra:
        raise ValueError(f"code(s) {extra} outside 0..7")

    table = {}
    for code in CODES:
        try:
            gain = float(gains[code])
        except (TypeError, ValueError):
            raise ValueError(f"gain of code {code} is not a number: {gains[code]!r}") from None
        if not math.isfinite(gain):
            raise ValueError(f"gain of code {code} is not finite: {gain}")
        table[code] = gain
    return table


def pick_code(gains, target=13.0):
    """Return the code whose gain is nearest the target, the lower code on a tie."""
    table = _check_table(gains)
    target = float(target)
    if not math.isfinite(target):
        raise ValueError(f"target is not finite: {target}")

    best, best_distance = None, math.inf
    for code in CODES:
        distance = abs(table[code] - target)
        if distance < best_distance - TIE_DB:
            best, best_distance = code, distance
    return best


def trim_code(tables, iref_ua, target=13.0):
    """Return the code for the operating point set by the reference current iref_ua, from the
    gains measured at that current; tables maps each current in uA to its code table."""
    iref_ua = float(iref_ua)
    if not math.isfinite(iref_ua) or iref_ua <= 0:
        raise ValueError(f"reference current is not a positive number: {iref_ua}")
    if iref_ua not in tables:
        measured = ", ".join(f"{current:g}" for current in sorted(tables)) or "none"
        raise ValueError(f"no gains measured at {iref_ua:g} uA (measured at: {measured})")
    return pick_code(tables[iref_ua], target)


def read_gain_table(path):
    """Read 'iref_ua code gain_db' lines into {iref_ua: {code: gain_db}}, naming the line of any error."""
    tables = {}
    with open(path) as file:
        for n, line in enumerate(file, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            where = f"{path}:{n}: {line.rstrip()!r}"
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{where}: expected 'iref_ua code gain_db', got {len(fields)} field(s)")
            try:
                current = float(fields[0])
            except ValueError:
                raise ValueError(f"{where}: reference current is not a number") from None
            if not math.isfinite(current) or current <= 0:
                raise ValueError(f"{where}: reference current is not a positive number")
            try:
                code = int(fields[1])
            except ValueError:
                raise ValueError(f"{where}: code is not an integer") from None
            try:
                gain = float(fields[2])
            except ValueError:
                raise ValueError(f"{where}: gain is not a number") from None
            if not math.isfinite(gain):
                raise ValueError(f"{where}: gain is not finite")
            table = tables.setdefault(current, {})
            if code in table:
                raise ValueError(f"{where}: duplicate code {code} at {current:g} uA")
            table[code] = gain
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasplen.trim",
                                     description="Pick the trim code whose 1 GHz gain is nearest the target, "
                                                 "for the operating point of one reference current.")
    parser.add_argument("table", help="gain table file, one 'iref_ua code gain_db' line per measurement")
    parser.add_argument("--iref-ua", type=float, required=True,
                        help="reference current of the operating point to trim, in uA")
    parser.add_argument("--target", type=float, default=13.0, help="target gain in dB (13)")
    args = parser.parse_args(argv)

    try:
        tables = read_gain_table(args.table)
        code = trim_code(tables, args.iref_ua, args.target)
    except (OSError, ValueError) as error:
        print(f"kasplen.trim: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"gain_db = {tables[float(args.iref_ua)][code]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
