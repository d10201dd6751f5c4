import sys

import numpy as np
import skrf

from kasplen.sparams import S11_BAND, S11_LOW_BAND, STABILITY_BAND, _band, cli, stability

# Ports 1 to 4 of the bench are RFINP, RFINN, RFOUTP and RFOUTN, so se2gmm(p=2) pairs the inputs
# into differential port 1 and the outputs into port 2, and orders the result d1, d2, c1, c2.
NAMES = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]


def read(path):
    """Read the bench's wrdata of the 16 complex S-parameters into a 4-port skrf.Network."""
    with open(path) as file:
        lines = [(n, line.split()) for n, line in enumerate(file, 1)]
    lines = [(n, fields) for n, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header: frequency, then each name twice (real and imaginary part)
    header = lines[0][1]
    expected = ["frequency"] + [name for name in NAMES for _ in range(2)]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise ValueError(f"{path}:{lines[0][0]}: header is not frequency and S_1_1 to S_4_4 as re, im pairs")

    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{n}: {len(fields)} columns, header has {len(expected)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{n}: unparsable number in {fields}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies are not strictly increasing")

    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(f), 4, 4)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


def figures(network):
    """Sdd11 over the band and the stability of Sdd and Scc, from a single-ended 4-port."""
    if network.nports != 4:
        raise ValueError(f"not a 4-port ({network.nports} ports)")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    f = np.asarray(mixed.f, dtype=float)
    dd, cc = mixed.s[:, 0:2, 0:2], mixed.s[:, 2:4, 2:4]

    values = {}
    for name, band in (("sdd11_max_db", S11_BAND), ("sdd11_max_2g5_db", S11_LOW_BAND)):
        with np.errstate(divide="ignore"):
            values[name] = float(np.max(20 * np.log10(np.abs(_band(f, dd, *band, "Sdd11")[:, 0, 0]))))
    k_dd, mu_dd = stability(_band(f, dd, *STABILITY_BAND, "stability"))
    k_cc, mu_cc = stability(_band(f, cc, *STABILITY_BAND, "stability"))
    values |= {"k_dd_min": float(np.min(k_dd)), "mu_dd_min": float(np.min(mu_dd)),
               "k_cc_min": float(np.min(k_cc)), "mu_cc_min": float(np.min(mu_cc))}
    return values


def main(argv=None):
    return cli("mixed_mode", "SPARAMS.dat", read, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
