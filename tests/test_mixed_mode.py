import numpy as np
import pytest
import skrf

from helpers import case, figures_of, run_cli, write_wrdata
from kasplen import mixed_mode, sparams


def write_four_port(path, network):
    names, columns = ["frequency"], [network.f]
    for row in range(4):
        for column in range(4):
            names += [f"S_{row + 1}_{column + 1}"] * 2
            columns += [network.s[:, row, column].real, network.s[:, row, column].imag]
    write_wrdata(path, names, columns)


def halves(half, coupling=0.0):
    """Two copies of a 2-port as the P and N halves, ports RFINP, RFINN, RFOUTP, RFOUTN."""
    s = np.zeros((len(half.f), 4, 4), complex)
    for inner, outer in ((0, 2), (1, 3)):
        s[:, inner, inner], s[:, inner, outer] = half.s[:, 0, 0], half.s[:, 0, 1]
        s[:, outer, inner], s[:, outer, outer] = half.s[:, 1, 0], half.s[:, 1, 1]
    s[:, 0, 1] = s[:, 1, 0] = coupling
    return skrf.Network(frequency=half.frequency, s=s, z0=50)


# KNOWN ANSWERS

def test_equal_halves_give_the_half(tmp_path):
    # Without coupling, Sdd and Scc of two equal halves are the half's own S with 50-ohm ports.
    half = sparams.read(case("active.s2p"))
    path = tmp_path / "sparams.dat"
    write_four_port(path, halves(half))
    values = mixed_mode.figures(mixed_mode.read(path))
    expected = sparams.figures(half)
    assert values["sdd11_max_db"] == pytest.approx(expected["s11_max_db"], abs=1e-6)
    assert values["sdd11_max_2g5_db"] == pytest.approx(expected["s11_max_2g5_db"], abs=1e-6)
    for mode in ("dd", "cc"):
        assert values[f"k_{mode}_min"] == pytest.approx(expected["k_min"], rel=1e-6)
        assert values[f"mu_{mode}_min"] == pytest.approx(expected["mu_min"], rel=1e-6)


def test_input_coupling_splits_the_modes(tmp_path):
    # With S12 = S21 = c between the inputs, Sdd11 = S11 - c and Scc11 = S11 + c.
    half = sparams.read(case("active.s2p"))
    path = tmp_path / "sparams.dat"
    write_four_port(path, halves(half, coupling=0.05))
    mixed = mixed_mode.read(path)
    mixed.se2gmm(p=2)
    assert mixed.s[:, 0, 0] == pytest.approx(half.s[:, 0, 0] - 0.05, abs=1e-9)
    assert mixed.s[:, 2, 2] == pytest.approx(half.s[:, 0, 0] + 0.05, abs=1e-9)


def test_cli_prints_the_figures(tmp_path):
    path = tmp_path / "sparams.dat"
    write_four_port(path, halves(sparams.read(case("active.s2p"))))
    result = run_cli("mixed_mode", path)
    assert result.returncode == 0, result.stderr
    assert set(figures_of(result.stdout)) == {"sdd11_max_db", "sdd11_max_2g5_db", "k_dd_min", "mu_dd_min",
                                             "k_cc_min", "mu_cc_min"}


# FILES THAT MUST FAIL

def test_missing_file_fails(tmp_path):
    result = run_cli("mixed_mode", tmp_path / "none.dat")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "sparams.dat"
    write_four_port(path, halves(sparams.read(case("active.s2p"))))
    lines = path.read_text().splitlines()
    variants = {
        "short_row": lines[:3] + [" ".join(lines[3].split()[:-1])] + lines[4:],
        "text": lines[:3] + [lines[3].replace(lines[3].split()[5], "nan?")] + lines[4:],
        "header": [lines[0].replace("S_2_1", "S_2_9")] + lines[1:],
        "one_row": lines[:2],
        "empty": [],
    }
    for name, text in variants.items():
        path.write_text("\n".join(text) + "\n")
        result = run_cli("mixed_mode", path)
        assert result.returncode != 0, name
        assert "error" in result.stderr, name
