import math

import pytest

from helpers import case, figures_of, run_cli
from kasplen.trim import pick_code, read_gain_table, trim_code


def table(values):
    return dict(enumerate(values))


def test_best_code_first():
    assert pick_code(table([13.1, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0, 20.0])) == 0


def test_best_code_last():
    assert pick_code(table([6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 12.9])) == 7


def test_nearest_not_lowest_from_below_or_above():
    # 12.6 is 0.4 below and 13.3 is 0.3 above, and the nearest wins on either side
    assert pick_code(table([10, 11, 12.6, 13.3, 14, 15, 16, 17])) == 3
    assert pick_code(table([10, 11, 12.8, 13.3, 14, 15, 16, 17])) == 2


def test_non_monotonic_table():
    gains = table([10.0, 16.0, 11.0, 13.2, 9.0, 12.7, 15.0, 14.0])
    assert pick_code(gains) == 3
    gains[5] = 12.9
    assert pick_code(gains) == 5


def test_tie_goes_to_lower_code_either_order():
    assert pick_code(table([0, 0, 12.5, 0, 0, 13.5, 0, 0])) == 2
    assert pick_code(table([0, 0, 13.5, 0, 0, 12.5, 0, 0])) == 2
    # equal within 1e-9 dB is still a tie
    assert pick_code(table([0, 0, 13.0 + 4e-10, 0, 0, 13.0 - 1e-10, 0, 0])) == 2
    # but a real difference is not
    assert pick_code(table([0, 0, 13.0 + 1e-6, 0, 0, 13.0 - 1e-7, 0, 0])) == 5


def test_target_argument():
    gains = table([10.0, 16.0, 11.0, 13.2, 9.0, 12.7, 15.0, 14.0])
    assert pick_code(gains, target=9.2) == 4
    assert pick_code(gains, target=15.9) == 1


@pytest.mark.parametrize("gains", [
    {c: 13.0 for c in range(7)},                          # missing 7
    {c: 13.0 for c in range(9)},                          # extra 8
    {**{c: 13.0 for c in range(8)}, -1: 13.0},            # extra -1
    {**{c: 13.0 for c in range(7)}, 7.0: 13.0},           # float code
    {**{c: 13.0 for c in range(7)}, "7": 13.0},           # string code
    {**{c: 13.0 for c in range(8)}, 3: math.nan},         # nan gain
    {**{c: 13.0 for c in range(8)}, 6: math.inf},         # inf gain
    {**{c: 13.0 for c in range(8)}, 6: "x"},              # not a number
])
def test_bad_tables_raise(gains):
    with pytest.raises(ValueError):
        pick_code(gains)


def test_read_gain_table_with_comments_and_blanks():
    gains = read_gain_table(case("gains_good.txt"))
    assert gains == {100.0: {0: 10.0, 1: 16.0, 2: 11.0, 3: 13.2, 4: 9.0, 5: 12.7, 6: 15.0, 7: 14.0}}


# TWO OPERATING POINTS
# The same part picks code 5 at the full current and code 7 at the low-power current, whichever
# current is asked for first.
@pytest.mark.parametrize("order", [(100, 33), (33, 100)])
def test_each_current_picks_from_its_own_gains(order):
    tables = read_gain_table(case("gains_two_currents.txt"))
    assert sorted(tables) == [33.0, 100.0]
    picks = {current: trim_code(tables, current) for current in order}
    assert picks == {100: 5, 33: 7}


def test_low_power_pick_below_the_top_code():
    tables = read_gain_table(case("gains_two_currents.txt"))
    tables[33.0] |= {6: 12.95, 7: 13.44}
    assert trim_code(tables, 33) == 6
    assert trim_code(tables, 100) == 5


def test_low_power_table_that_runs_out_takes_the_top_code():
    tables = read_gain_table(case("gains_runs_out.txt"))
    assert trim_code(tables, 33) == 7


@pytest.mark.parametrize("current", [50, 0, -33, math.nan, math.inf])
def test_current_without_gains_is_refused(current):
    tables = read_gain_table(case("gains_two_currents.txt"))
    with pytest.raises(ValueError):
        trim_code(tables, current)


def test_code_missing_at_one_current_is_refused():
    tables = read_gain_table(case("gains_two_currents.txt"))
    del tables[33.0][3]
    assert trim_code(tables, 100) == 5
    with pytest.raises(ValueError):
        trim_code(tables, 33)


@pytest.mark.parametrize("name, line", [
    ("gains_fields.txt", 4), ("gains_number.txt", 4), ("gains_duplicate.txt", 5), ("gains_current.txt", 4)])
def test_read_gain_table_names_bad_line(name, line):
    with pytest.raises(ValueError, match=f":{line}:"):
        read_gain_table(case(name))


def test_read_gain_table_missing_file():
    with pytest.raises(OSError):
        read_gain_table(case("no_such_table.txt"))


def test_cli_picks_code():
    result = run_cli("trim", case("gains_good.txt"), "--iref-ua", "100")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"code": 3, "gain_db": 13.2}
    assert result.stdout.splitlines() == ["code = 3", "gain_db = 13.2"]


@pytest.mark.parametrize("current, code, gain", [("100", 5, 13.037), ("33", 7, 12.868)])
def test_cli_picks_code_at_each_current(current, code, gain):
    result = run_cli("trim", case("gains_two_currents.txt"), "--iref-ua", current)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"code": code, "gain_db": gain}


@pytest.mark.parametrize("name", ["gains_fields.txt", "gains_number.txt", "gains_duplicate.txt",
                                  "gains_missing.txt", "gains_current.txt", "no_such_table.txt"])
def test_cli_fails_on_bad_input(name):
    result = run_cli("trim", case(name), "--iref-ua", "100")
    assert result.returncode != 0
    assert "error" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("arguments", [[], ["--iref-ua", "50"], ["--iref-ua", "x"]])
def test_cli_fails_without_gains_at_the_current(arguments):
    result = run_cli("trim", case("gains_good.txt"), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
