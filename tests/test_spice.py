import pytest

from kasplen import spice


def test_figures_read_each_line(tmp_path):
    found = spice.figures("op", tmp_path, "m1_ma = 3.5\nnoise 1\nm1_ms = 30\n", ["m1_ma", "m1_ms"])
    assert found == {"m1_ma": 3.5, "m1_ms": 30.0}


@pytest.mark.parametrize("stdout", ["m1_ma = 3.5\nm1_ma = 3.6\n", "m1_ma = 3.5\n", "m1_ma = 3.5\nm1_ms = nan\n"])
def test_figures_refuse_repeated_missing_or_not_finite(tmp_path, stdout):
    with pytest.raises(SystemExit):
        spice.figures("op", tmp_path, stdout, ["m1_ma", "m1_ms"])


def test_run_fails_on_an_error_line(tmp_path):
    with pytest.raises(SystemExit):
        spice.run("broken", str(tmp_path), "broken deck\nx1 a b nosuchcell\n.end\n")


@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("100U", 100e-6), ("1.2meg", 1.2e6), ("2.5e-5", 2.5e-5),
                                         (" 7 ", 7.0), ("3m", 3e-3), (".5n", 0.5e-9)])
def test_number_reads_scale_letters(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "50uA", "50 u", "5x", "1e", "nan"])
def test_number_refuses_other_text(text):
    with pytest.raises(ValueError):
        spice.number(text)


def test_reference_line_follows_the_row(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert spice.reference_line() == ""
    monkeypatch.setenv("SIGNOFF_IREF", "50u")
    assert spice.reference_line() == ".param iref=50u"
