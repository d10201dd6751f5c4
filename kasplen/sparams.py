import sys

import numpy as np
import skrf

S11_BAND = (0.1e9, 5e9)           # Hz, for s11_max_db
S11_LOW_BAND = (0.1e9, 2.5e9)     # Hz, for s11_max_2g5_db, the band of the low-power point
STABILITY_BAND = (10e6, 20e9)     # Hz, for k_min and mu_min
COVER_TOLERANCE = 0.01            # data may start or stop within 1 % of a band edge
EDGE_TOLERANCE = 1e-6             # relative, a point this close to an edge is in the band


def read(path):
    """Read a 2-port Touchstone file with skrf after checking its data lines."""
    with open(path) as file:
        lines = file.readlines()

    # data lines
    frequencies = []
    for n, line in enumerate(lines, 1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#") or text.startswith("["):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise ValueError(f"{path}:{n}: expected 9 numbers on a 2-port data line, got {len(fields)}")
        frequencies.append(fields[0])
    if not frequencies:
        raise ValueError(f"{path}: no data lines")

    network = skrf.Network(str(path))
    if network.nports != 2:
        raise ValueError(f"{path}: not a 2-port ({network.nports} ports)")

    # Compare the point counts, because skrf silently stops where the frequency falls
    # (it takes the rest for noise data).
    if len(network.f) != len(frequencies):
        raise ValueError(f"{path}: {len(frequencies)} data lines but {len(network.f)} frequencies read"
                         " (frequencies not increasing?)")
    return network


def _band(f, s, low, high, label):
    if f[0] > low * (1 + COVER_TOLERANCE) or f[-1] < high * (1 - COVER_TOLERANCE):
        raise ValueError(f"data {f[0]:.4g}..{f[-1]:.4g} Hz do not cover the {label} band "
                         f"{low:.4g}..{high:.4g} Hz")
    inside = (f >= low * (1 - EDGE_TOLERANCE)) & (f <= high * (1 + EDGE_TOLERANCE))
    if inside.sum() < 2:
        raise ValueError(f"fewer than 2 points in the {label} band {low:.4g}..{high:.4g} Hz")

    # A band edge between two points is interpolated, so that a grid that misses 5 GHz
    # cannot hide a figure that is worst at the edge.
    band = [s[inside]]
    for edge in (low, high):
        on_grid = np.any(np.abs(f - edge) <= edge * EDGE_TOLERANCE)
        if f[0] < edge < f[-1] and not on_grid:
            edge_s = np.empty((1, 2, 2), complex)
            for row in range(2):
                for column in range(2):
                    edge_s[0, row, column] = (np.interp(edge, f, s[:, row, column].real)
                                              + 1j * np.interp(edge, f, s[:, row, column].imag))
            band.append(edge_s)
    return np.concatenate(band)


def stability(s):
    """Rollett K and Edwards-Sinsky mu (port 1 as input) of S-matrices s[..., 2, 2]."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
        mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + loop)
    return k, mu


def figures(network):
    """Return s11_max_db, s11_max_2g5_db, k_min and mu_min of a 2-port skrf.Network, each over its band."""
    f = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"not a 2-port: S has shape {s.shape}")
    if len(f) < 2 or len(f) != len(s):
        raise ValueError("fewer than 2 frequency points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("non-finite frequency or S-parameter values")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies are not strictly increasing")

    worst_s11 = {}
    for name, band in (("s11_max_db", S11_BAND), ("s11_max_2g5_db", S11_LOW_BAND)):
        with np.errstate(divide="ignore"):
            worst_s11[name] = float(np.max(20 * np.log10(np.abs(_band(f, s, *band, "S11")[:, 0, 0]))))
    k, mu = stability(_band(f, s, *STABILITY_BAND, "stability"))
    return worst_s11 | {"k_min": float(np.min(k)), "mu_min": float(np.min(mu))}


def cli(module, usage, read_file, figures_of, argv=None):
    """Print the figures of one file as 'name = value' lines; exit 1 on a file that can't be read."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print(f"usage: python3 -m kasplen.{module} {usage}", file=sys.stderr)
        return 2

    try:
        values = figures_of(read_file(argv[0]))
    except Exception as error:  # skrf raises many exception types on a garbled file
        print(f"kasplen.{module}: error: {argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return cli("sparams", "FILE.s2p", read, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
