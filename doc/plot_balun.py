import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kasplen import balun  # noqa: E402


def series(rows, fixed, value, x, y):
    chosen = sorted((row for row in rows if row[fixed] == value), key=lambda row: row[x])
    return [row[x] for row in chosen], [row[y] for row in chosen]


def draw(rows, path, title):
    half = rows[0]["half_low_dbm"], rows[0]["half_high_dbm"]
    amplitudes = sorted({row["imbalance_db"] for row in rows})
    phases = sorted({row["imbalance_deg"] for row in rows})
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.8), dpi=80)

    # difference product against the amplitude imbalance
    for colour, phase in zip(colours, phases):
        x, y = series(rows, "imbalance_deg", phase, "imbalance_db", "iip2_low_dbm")
        axes[0].plot(x, y, "o-", color=colour, label=f"{phase:g} deg, transistors")
    sweep = np.linspace(0.02, max(amplitudes), 200)
    axes[0].plot(sweep, [balun.closed_form(half, amplitude, 0)[0] for amplitude in sweep], "k--",
                 label="closed form, any phase")
    axes[0].set_xscale("symlog", linthresh=0.1)
    axes[0].set_xlabel("amplitude imbalance (dB)")
    axes[0].set_title(f"0.1 GHz product, half's own IIP2 {half[0]:+.2f} dBm", fontsize=9)

    # sum product against the phase imbalance
    sweep = np.linspace(0, max(phases), 200)
    for colour, amplitude in zip(colours, amplitudes):
        x, y = series(rows, "imbalance_db", amplitude, "imbalance_deg", "iip2_high_dbm")
        axes[1].plot(x, y, "o-", color=colour, label=f"{amplitude:g} dB, transistors")
        closed = [balun.closed_form(half, amplitude, phase)[1] for phase in sweep]
        axes[1].plot(sweep, closed, "--", color=colour, label=f"{amplitude:g} dB, closed form")
    axes[1].set_xscale("symlog", linthresh=1)
    axes[1].set_xlabel("phase imbalance at 2.05 GHz (degrees)")
    axes[1].set_title(f"4.1 GHz product, half's own IIP2 {half[1]:+.2f} dBm", fontsize=9)

    for axis in axes:
        axis.set_ylim(15, 95)
        axis.set_ylabel("differential IIP2 (dBm)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6, ncol=2)
    figure.suptitle(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the differential IIP2 against the balun's imbalance.")
    parser.add_argument("table", help="table written by python3 -m kasplen.balun")
    parser.add_argument("--out", default="doc/img/balun.png")
    args = parser.parse_args()

    try:
        header, rows = balun.read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_balun: error: {error}", file=sys.stderr)
        return 1
    draw(rows, args.out, "Kasplen differential at tt behind an imbalanced balun, two tones of -25 dBm\n"
                         f"doc/plot_balun.py from {args.table}, {header}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
