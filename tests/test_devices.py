import os

import pytest

from helpers import ROOT, case, run_cli
from kasplen.devices import Device, noise_lines, noise_vector, op_lines, read_groups, read_subcircuit

SCHEMATIC = os.path.join(ROOT, "circuits", "kasplen.sp")
EXTRACTED = case("kasplen_extracted.spice")


def names(devices):
    return sorted(device.name for device in devices)


def edited(tmp_path, drop=(), add=()):
    """A copy of the extraction case without the lines that start with drop, and with add before .ends."""
    with open(EXTRACTED) as file:
        lines = [line for line in file if not line.startswith(tuple(drop))]
    end = next(n for n, line in enumerate(lines) if line.startswith(".ends"))
    lines[end:end] = [line + "\n" for line in add]
    path = tmp_path / "edited.spice"
    path.write_text("".join(lines))
    return str(path)


# EXTRACTION

def test_extraction_fingers_and_swapped_terminals():
    groups = read_groups(EXTRACTED)
    assert names(groups["m1"]) == ["X0", "X1", "X2"]
    assert names(groups["m2"]) == ["X3", "X4"]
    assert names(groups["m3"]) == ["X5", "X6"]
    assert names(groups["load"]) == ["X10", "X11", "X7", "X8", "X9"]
    assert names(groups["bleed"]) == ["X29", "X30", "X31", "X32", "X33"]
    assert names(groups["bleed_switch"]) == ["X34", "X35", "X36", "X60", "X61"]


def test_extraction_reference_holds_mirror_filter_and_trim():
    groups = read_groups(EXTRACTED)
    assert names(groups["reference"]) == sorted(f"X{n}" for n in range(12, 29))


def test_extraction_power_down_holds_switches_and_gates():
    groups = read_groups(EXTRACTED)
    assert names(groups["power_down"]) == sorted(f"X{n}" for n in range(62, 82))


def test_extraction_passives_wiring_and_dummy():
    groups = read_groups(EXTRACTED)
    assert [names(groups[group]) for group in ("rf", "ro", "rb", "rvb", "cc", "cv", "cvb")] == [
        ["X37"], ["X38"], ["X39"], ["X40"], ["X41"], ["X42"], ["X43"]]
    assert names(groups["wiring"]) == ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4", "Cw5", "Cw6", "Rfloat0"]
    assert names(groups["dummy"]) == ["X44"]


def test_continuation_line_joined():
    devices = {device.name: device for device in read_subcircuit(EXTRACTED)}
    assert devices["X40"].nets == ("OUT", "VB", "VSS")
    assert devices["X40"].model == "rhigh"


def test_lower_case_names_read(tmp_path):
    path = tmp_path / "lower.spice"
    path.write_text(open(EXTRACTED).read().lower())
    groups = read_groups(str(path))
    assert names(groups["m1"]) == ["x0", "x1", "x2"]
    assert names(groups["rf"]) == ["x37"]


def test_resistor_drawn_in_series_segments(tmp_path):
    # Magic writes a bent rhigh as segments joined by nets that only they touch
    path = edited(tmp_path, drop=["X40 ", "+ w=0.5u l=68u"],
                  add=["X40 VB net_36_41_46_64 VSS rhigh w=0.5u l=34u b=0",
                       "X45 net_36_41_46_64 OUT VSS rhigh w=0.5u l=34u b=0",
                       "Cw7 net_36_41_46_64 VSS 0.4f"])
    groups = read_groups(path)
    assert names(groups["rvb"]) == ["X40", "X45"]


def test_series_joint_touched_by_another_device_fails(tmp_path):
    path = edited(tmp_path, drop=["X40 ", "+ w=0.5u l=68u"],
                  add=["X40 VB MID VSS rhigh w=0.5u l=34u b=0",
                       "X45 MID OUT VSS rhigh w=0.5u l=34u b=0",
                       "X46 VDD MID VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1"])
    with pytest.raises(ValueError, match="X40.*X45.*X46"):
        read_groups(path)


# SCHEMATIC

def test_schematic_groups():
    groups = read_groups(SCHEMATIC)
    assert names(groups["m1"]) == ["XM1"]
    assert names(groups["m2"]) == ["XM2"]
    assert names(groups["m3"]) == ["XM3"]
    assert names(groups["load"]) == ["XML0", "XML1", "XML2", "XML4"]
    assert names(groups["bleed"]) == ["XMB0", "XMB1", "XMB2", "XMB4"]
    assert names(groups["bleed_switch"]) == ["XMW0", "XMW1", "XMW2", "XMW3"]
    assert names(groups["power_down"]) == sorted(["XMIPN", "XMIPP", "XMIIN", "XMIIP", "XMSR", "XMUR", "XMDI"] + [
        f"XM{kind}{bit}{half}" for bit in range(3) for kind in "NP" for half in "AB"])
    assert [names(groups[group]) for group in ("rf", "ro", "rb", "rvb", "cc", "cv", "cvb")] == [
        ["XRF"], ["XRO"], ["XRB"], ["XRVB"], ["XCC"], ["XCV"], ["XCVB"]]
    assert groups["dummy"] == []


def test_schematic_reference():
    reference = names(read_groups(SCHEMATIC)["reference"])
    trim = [f"XM{kind}{bit}{side}" for bit in range(3) for kind, side in
            (("I", "N"), ("I", "P"), ("S", "N"), ("S", "P"), ("U", ""))]
    assert reference == sorted(["XMPREF", "XRV"] + trim)


# FAULTS

def test_unknown_device_fails(tmp_path):
    path = edited(tmp_path, add=["X99 X VB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"])
    with pytest.raises(ValueError, match="X99"):
        read_groups(path)


def test_swapped_gate_fails(tmp_path):
    # M1 with its gate and drain exchanged is no longer M1
    path = edited(tmp_path, drop=["X2 "], add=["X2 RFIN X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1"])
    with pytest.raises(ValueError, match="X2"):
        read_groups(path)


def test_ideal_resistor_of_the_design_fails(tmp_path):
    path = edited(tmp_path, add=["R5 X RFIN 159"])
    with pytest.raises(ValueError, match="R5"):
        read_groups(path)


@pytest.mark.parametrize("drop, group", [
    (["X38 "], "ro"), (["X37 "], "rf"), (["X34 ", "X35 ", "X36 ", "X60 ", "X61 "], "bleed_switch"),
    ([f"X{n} " for n in range(62, 82)], "power_down")])
def test_empty_group_fails(tmp_path, drop, group):
    with pytest.raises(ValueError, match=f"no device in group.*{group}"):
        read_groups(edited(tmp_path, drop=drop))


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="no .ends"):
        read_groups(case("kasplen_truncated.spice"))


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_groups(case("no_such_netlist.spice"))


@pytest.mark.parametrize("old, new, message", [
    (".subckt kasplen", ".subckt other", "no .subckt kasplen"),
    (" VDD VSS\n", " VDD\n", "expected RFIN"),
    ("RFIN RFOUT IBIAS", "RFOUT RFIN IBIAS", "expected RFIN"),
    ("X5 VDD G3 OUT VSS", "X5 VDD G3 OUT", "3 terminals"),
    ("X6 OUT", "M6 OUT", "unknown element M6"),
    ("Cw0 RFIN VSS 21.3f", ".include other.spice", "unexpected .include"),
    ("Cw1 X VSS", "Cw0 X VSS", "Cw0 is defined twice"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = open(EXTRACTED).read()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_groups(str(path))


def test_subcircuit_defined_twice_fails(tmp_path):
    text = open(EXTRACTED).read()
    path = tmp_path / "twice.spice"
    path.write_text(text + text)
    with pytest.raises(ValueError, match="defined 2 times"):
        read_groups(str(path))


# NGSPICE NAMES

@pytest.mark.parametrize("device, vector", [
    (Device("XM1", "sg13_lv_nmos", ("X", "RFIN", "VSS", "VSS"), 1), "onoise_n.xdut.xm1.nsg13_lv_nmos"),
    (Device("X12", "sg13_lv_pmos", ("DREF", "DREF", "VDD", "VDD"), 1), "onoise_n.xdut.x12.nsg13_lv_pmos"),
    (Device("XRF", "rsil", ("X", "RFIN", "VSS"), 1), "onoise_n.xdut.xrf.nr1"),
    (Device("XCC", "cap_cmim", ("X", "G3"), 1), "onoise_r.xdut.xcc.r1"),
    (Device("Rfloat0", "", ("A", "0"), 1), "onoise_r.xdut.rfloat0"),
    (Device("Cw0", "", ("RFIN", "VSS"), 1), None),
])
def test_noise_vector_names(device, vector):
    assert noise_vector(device) == vector


def test_noise_lines_take_every_noisy_device_once():
    groups = read_groups(EXTRACTED)
    lines, terms = noise_lines(groups, extra={"ref": ["onoise_n.xmout.nsg13_lv_nmos"], "mixer": ["onoise_rmix"]})
    used = [line.rsplit(" ", 1)[-1].removesuffix("^2") for line in lines]
    noisy = [noise_vector(device) for members in groups.values() for device in members if noise_vector(device)]
    assert sorted(used) == sorted(noisy + ["onoise_n.xmout.nsg13_lv_nmos", "onoise_rmix"])
    assert "let power_bleed = power_bleed + onoise_n.xdut.x40.nr1^2" in lines
    assert "let power_ro = onoise_n.xdut.x38.nr1^2" in lines
    assert terms == ["m1", "load", "rf", "m2", "m3", "bleed", "ref", "ro", "rb", "bleed_switch", "mim",
                     "wiring", "dummy", "mixer"]


def test_noise_lines_leave_out_a_noiseless_term():
    # the schematic's wiring is capacitors only
    _, terms = noise_lines(read_groups(SCHEMATIC))
    assert "wiring" not in terms and "dummy" not in terms and "m1" in terms


def test_op_lines_sum_every_finger():
    lines = op_lines(read_groups(EXTRACTED))
    assert lines[:3] == ["let op_m1_ids = @n.xdut.x0.nsg13_lv_nmos[ids]",
                         "let op_m1_ids = op_m1_ids + @n.xdut.x1.nsg13_lv_nmos[ids]",
                         "let op_m1_ids = op_m1_ids + @n.xdut.x2.nsg13_lv_nmos[ids]"]
    assert "let op_bleed_gm = op_bleed_gm + @n.xdut.x33.nsg13_lv_pmos[gm]" in lines


# COMMAND LINE

def test_cli_lists_groups():
    result = run_cli("devices", EXTRACTED)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: int(line.split()[1]) for line in result.stdout.splitlines()}
    assert rows["m1"] == 3 and rows["reference"] == 17 and rows["wiring"] == 8


@pytest.mark.parametrize("name", ["kasplen_truncated.spice", "no_such_netlist.spice"])
def test_cli_fails_on_bad_input(name):
    result = run_cli("devices", case(name))
    assert result.returncode != 0
    assert "error" in result.stderr and result.stdout == ""
