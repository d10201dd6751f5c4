import argparse
import csv
import math
import os
import re
import subprocess
import sys

from kasplen import tone

# Each half gets half the source's power through the 1:2 balun, so a product ratio taken at the
# source before the balun reads 3 dB over the half's own IIP2.
SPLIT_DB = 10 * math.log10(2)

RUN_NAMES = ["imbalance_db", "imbalance_deg", "drive_db_2g0", "drive_db_2g05", "drive_db_2g1",
             "drive_deg_2g0", "drive_deg_2g05", "drive_deg_2g1"]
POST_NAMES = ["iip2_low_dbm", "iip2_high_dbm", "halfp_iip2_low_dbm", "halfp_iip2_high_dbm",
              "halfn_iip2_low_dbm", "halfn_iip2_high_dbm"]
HALF_NAMES = ["iip2_low_dbm", "iip2_high_dbm"]
COLUMNS = ["imbalance_db", "imbalance_deg", "drive_db", "drive_deg", "drive_deg_2g0", "drive_deg_2g1",
           "iip2_low_dbm", "closed_low_dbm", "drive_low_dbm", "iip2_high_dbm", "closed_high_dbm",
           "drive_high_dbm", "half_low_dbm", "half_high_dbm", "halfp_low_dbm", "halfn_low_dbm",
           "halfp_high_dbm", "halfn_high_dbm"]
# The drive is read to the table's 1e-4 dB and degree, which puts the 1e-11 of numerical imbalance
# in the balanced run at zero.
DRIVE_DIGITS = 4


def amplitude_error(imbalance_db):
    """e of an amplitude imbalance in dB: the sides are driven with 1 + e/2 and 1 - e/2."""
    if not math.isfinite(imbalance_db):
        raise ValueError(f"amplitude imbalance {imbalance_db} dB is not finite")
    ratio = 10 ** (imbalance_db / 20)
    return 2 * (ratio - 1) / (ratio + 1)


def first_order(error, phase1, phase2=None):
    """(low, high): the product-to-tone ratio at the differential output over a half's at the same
    drive, for the difference and the sum product, to first order in the imbalance.

    error is e, and phase1 and phase2 the phase imbalance in radians at the lower and upper tone
    (both phase1 when phase2 is None).
    """
    phase2 = phase1 if phase2 is None else phase2
    if not all(map(math.isfinite, (error, phase1, phase2))):
        raise ValueError("non-finite imbalance")
    return abs(complex(error, (phase2 - phase1) / 2)), abs(complex(error, (phase1 + phase2) / 2))


def differential_iip2(half_dbm, ratio):
    """IIP2 of the differential macro from a half's own IIP2 and a ratio of first_order."""
    if ratio < 0 or not math.isfinite(half_dbm):
        raise ValueError("half's IIP2 must be finite and the ratio 0 or more")
    return math.inf if ratio == 0 else half_dbm + SPLIT_DB - 20 * math.log10(ratio)


def closed_form(half_dbm, imbalance_db, imbalance_deg):
    """(low, high) IIP2 in dBm of the differential macro behind a balun with this imbalance, the
    phase the same at both tones, from a half's own IIP2 at each product."""
    low, high = first_order(amplitude_error(imbalance_db), math.radians(imbalance_deg))
    return differential_iip2(half_dbm[0], low), differential_iip2(half_dbm[1], high)


def allowance(limit_dbm, halves_dbm, half_dbm):
    """Largest first-order ratio of first_order (e for the difference product, |e + j phi| for the
    sum product) that a balun may add before the differential IIP2 falls to limit_dbm, with its
    product in phase with the halves' own (halves_dbm, from mismatch). 0 where the halves alone are
    at or under the limit."""
    if not all(map(math.isfinite, (limit_dbm, half_dbm))) or math.isnan(halves_dbm):
        raise ValueError("limit and half's IIP2 must be finite")
    room = 10 ** (-limit_dbm / 20) - 10 ** (-halves_dbm / 20)
    return max(0.0, room) / 10 ** (-(half_dbm + SPLIT_DB) / 20)


def imbalance_db(error):
    """Amplitude imbalance in dB of an e, the inverse of amplitude_error."""
    if not math.isfinite(error) or abs(error) >= 2:
        raise ValueError(f"e = {error} is not an amplitude error")
    return 20 * math.log10((1 + error / 2) / (1 - error / 2))


# RUN FOLDERS

def read_values(path, names, pattern):
    """{name: value} of the lines of a log that give each of names exactly once."""
    with open(path) as file:
        text = file.read()
    values = {}
    for name in names:
        found = re.findall(pattern.format(re.escape(name)), text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is given {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def read_point(folder):
    """The figures of one run of the iip2_balun bench: its run.log and the post's post.log."""
    values = read_values(os.path.join(folder, "run.log"), RUN_NAMES, r"^{} = (\S*)\s*$")
    values |= read_values(os.path.join(folder, "post.log"), POST_NAMES, r"^{}\s+(\S*)\s*$")
    return values


def point_folders(run):
    folders = sorted(os.path.join(run, name) for name in os.listdir(run)
                     if os.path.isdir(os.path.join(run, name)))
    if not folders:
        raise ValueError(f"{run}: no run folders")
    return folders


def read_half(run):
    """The half's own IIP2 (low, high) from the one run of the iip2_half bench."""
    folders = point_folders(run)
    if len(folders) != 1:
        raise ValueError(f"{run}: {len(folders)} runs of the half, not one")
    values = read_values(os.path.join(folders[0], "post.log"), HALF_NAMES, r"^{}\s+(\S*)\s*$")
    return values["iip2_low_dbm"], values["iip2_high_dbm"]


def table(folders, half):
    """The rows of the table, with two closed forms beside the transistor figures.

    closed_* is the design review's form: the half's own IIP2 from its own bench at the same drive,
    and the balun's imbalance into 50 ohm with one phase at both tones. drive_* takes the drive that
    the halves had instead, at each tone, and the half's figure from the balanced run's own outputs,
    less the 3 dB of the split.
    """
    points = sorted((read_point(folder) for folder in folders),
                    key=lambda point: (point["imbalance_db"], point["imbalance_deg"]))
    balanced = [point for point in points if point["imbalance_db"] == 0 and point["imbalance_deg"] == 0]
    if len(balanced) != 1:
        raise ValueError(f"{len(balanced)} runs without imbalance, and the half's figure in the bench needs one")
    bench = [(balanced[0][f"halfp_iip2_{product}_dbm"] + balanced[0][f"halfn_iip2_{product}_dbm"]) / 2 - SPLIT_DB
             for product in ("low", "high")]

    rows = []
    for point in points:
        drive = {name: round(point[name], DRIVE_DIGITS) for name in RUN_NAMES if name.startswith("drive")}
        errors = [amplitude_error(drive[f"drive_db_{name}"]) for name in ("2g0", "2g1")]
        low, high = first_order(sum(errors) / 2, math.radians(drive["drive_deg_2g0"]),
                                math.radians(drive["drive_deg_2g1"]))
        closed = closed_form(half, point["imbalance_db"], point["imbalance_deg"])
        rows.append({
            "imbalance_db": point["imbalance_db"], "imbalance_deg": point["imbalance_deg"],
            "drive_db": drive["drive_db_2g05"], "drive_deg": drive["drive_deg_2g05"],
            "drive_deg_2g0": drive["drive_deg_2g0"], "drive_deg_2g1": drive["drive_deg_2g1"],
            "iip2_low_dbm": point["iip2_low_dbm"], "closed_low_dbm": closed[0],
            "drive_low_dbm": differential_iip2(bench[0], low),
            "iip2_high_dbm": point["iip2_high_dbm"], "closed_high_dbm": closed[1],
            "drive_high_dbm": differential_iip2(bench[1], high),
            "half_low_dbm": half[0], "half_high_dbm": half[1],
            "halfp_low_dbm": point["halfp_iip2_low_dbm"], "halfn_low_dbm": point["halfn_iip2_low_dbm"],
            "halfp_high_dbm": point["halfp_iip2_high_dbm"], "halfn_high_dbm": point["halfn_iip2_high_dbm"],
        })
    return bench, rows


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise ValueError(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def write_table(path, header, rows):
    with open(path, "w", newline="") as file:
        file.write(f"# {header}\n")
        writer = csv.DictWriter(file, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.4f}" if math.isfinite(value) else "inf" for name, value in row.items()})


def read_table(path):
    """(header, rows) of a table that write_table wrote."""
    with open(path) as file:
        header = file.readline()
        if not header.startswith("# "):
            raise ValueError(f"{path}: the first line must say what generated the table")
        reader = csv.DictReader(file)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for line, row in enumerate(reader, 3):
            try:
                rows.append({name: float(row[name]) for name in COLUMNS})
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: a value is missing or not a number") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return header[2:].strip(), rows


def markdown(bench, rows):
    half = rows[0]["half_low_dbm"], rows[0]["half_high_dbm"]
    lines = [f"half's own IIP2: {half[0]:+.2f} dBm (0.1 GHz), {half[1]:+.2f} dBm (4.1 GHz) on its own bench, "
             f"{bench[0]:+.2f} and {bench[1]:+.2f} dBm in the balanced differential bench", "",
             "| amplitude (dB) | phase (deg) | drive (dB, deg) | 0.1 GHz | closed form | at the drive "
             "| 4.1 GHz | closed form | at the drive |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        figures = [f"{row[name]:+.1f}" for name in ("iip2_low_dbm", "closed_low_dbm", "drive_low_dbm",
                                                    "iip2_high_dbm", "closed_high_dbm", "drive_high_dbm")]
        lines.append(f"| {row['imbalance_db']:g} | {row['imbalance_deg']:g} | {row['drive_db']:.2f}, "
                     f"{row['drive_deg']:.2f} | " + " | ".join(figures) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasplen.balun",
                                     description="Collect the IIP2 behind an imbalanced balun from signoff's run folders.")
    parser.add_argument("run", help="the folder of the iip2_balun runs, build/signoff/NAME/spec/iip2_balun")
    parser.add_argument("--half", required=True, help="the folder of the iip2_half run, build/signoff/NAME/spec/iip2_half")
    parser.add_argument("--out", required=True, help="table to write (CSV)")
    parser.add_argument("--label", default="signoff sim signoff/kasplen_diff_long.toml iip2_balun iip2_half",
                        help="the runs, for the table's first line")
    args = parser.parse_args(argv)

    try:
        bench, rows = table(point_folders(args.run), read_half(args.half))
        header = f"generated by python3 -m kasplen.balun from {args.label}, commit {commit()}"
        write_table(args.out, header, rows)
    except (OSError, ValueError) as error:
        return tone.failed("balun", error)
    print(markdown(bench, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
