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
