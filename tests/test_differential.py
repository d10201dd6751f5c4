import math
import re
import subprocess

import pytest

from helpers import ROOT, case

DECK = """Differential bench test
.include {halves}
.option temp=16.85
vdd vdd 0 dc 1.2
vmeter vdd vdd_macro dc 0 ac 0
xdut rfinp rfinn rfoutp rfoutn ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen_diff
vs src 0 dc 0 ac 1
.include {root}/benches/diff/balun.inc
.include {root}/benches/{measure}
.end
"""


def run(tmp_path, halves, measure):
    deck = tmp_path / "test.sp"
    deck.write_text(DECK.format(halves=case(halves), root=ROOT, measure=measure))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), result.stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_noise_figure_of_resistive_halves(tmp_path):
    # Each half a 50-ohm resistor at 290 K: the balun's 100-ohm port is matched, so the halves add
    # the source's own noise, 3.0103 dB. The 10 uH primary shunts the source by 6.3 kohm at
    # 0.1 GHz, where the figure reads 3.0114 dB.
    figures = run(tmp_path, "halves_resistors.sp", "noise_figure.inc")
    for name in ("nf_1g_db", "nf_2g4_db"):
        assert figures[name] == pytest.approx(10 * math.log10(2), abs=1e-4), name
    for name in ("nf_max_db", "nf_max_2g5_db"):
        assert figures[name] == pytest.approx(10 * math.log10(2), abs=2e-3), name


def test_conversion_of_two_percent_mismatch(tmp_path):
    # Gains of 4.59 and 4.5: a common mode gives 0.09 differential against 4.545, -34.07 dB, and
    # the supply gains of 0.11 and 0.10 give 0.01 differential, -40 dB.
    figures = run(tmp_path, "halves_mismatch.sp", "diff/balance.inc")
    assert figures["conversion_db"] == pytest.approx(20 * math.log10(0.09 / 4.545), abs=0.01)
    assert figures["conversion_db"] == pytest.approx(-34.0, abs=0.1)
    assert figures["balance_gain_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-3)
    assert figures["balance_phase_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["supply_db"] == pytest.approx(-40, abs=0.01)
