import argparse
import re
import sys
from dataclasses import dataclass

PORTS = ("RFIN", "RFOUT", "IBIAS", "TRIM2", "TRIM1", "TRIM0", "PD", "VDD", "VSS")
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rsil": 3, "rhigh": 3, "cap_cmim": 2}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rsil", "rhigh")

# Magic's own ideal resistors: ties between ports, lost labels, floating metal, untied substrate
WIRE_RESISTOR = re.compile(r"r(w|tie|label|float)\d+|rsubstrate", re.I)


def _rules():
    """{(model, gate, channel nets): group}; gate is None for a resistor or capacitor."""
    rules = {
        ("sg13_lv_nmos", "RFIN", ("X", "VSS")): "m1",
        ("sg13_lv_nmos", "RFIN", ("OUT", "VSS")): "m2",
        ("sg13_lv_nmos", "G3", ("VDD", "OUT")): "m3",
        ("sg13_lv_pmos", "VBP", ("X", "VDD")): "load",
        ("sg13_lv_pmos", "VB", ("OUT", "VDD")): "bleed",
        ("sg13_lv_pmos", "DREF", ("DREF", "VDD")): "reference",
        ("sg13_lv_pmos", "VB", ("OUT", "SB3")): "bleed",
        ("sg13_lv_pmos", "PDI", ("SB3", "VDD")): "bleed_switch",
        ("sg13_lv_nmos", "PD", ("PDB", "VSS")): "power_down",
        ("sg13_lv_pmos", "PD", ("PDB", "VDD")): "power_down",
        ("sg13_lv_nmos", "PDB", ("DREF", "IBIAS")): "power_down",
        ("sg13_lv_pmos", "PDB", ("DREF", "VDD")): "power_down",
        ("sg13_lv_nmos", "PDI", ("IBIAS", "VSS")): "power_down",
        ("sg13_lv_nmos", "PDB", ("PDI", "VSS")): "power_down",
        ("sg13_lv_pmos", "PDB", ("PDI", "VDD")): "power_down",
        ("rsil", None, ("X", "RFIN")): "rf",
        ("rsil", None, ("OUT", "RFOUT")): "ro",
        ("rhigh", None, ("PDB", "G3")): "rb",
        ("rhigh", None, ("OUT", "VB")): "rvb",
        ("rhigh", None, ("DREF", "VBP")): "reference",
        ("cap_cmim", None, ("X", "G3")): "cc",
        ("cap_cmim", None, ("VDD", "VBP")): "cv",
        ("cap_cmim", None, ("RFIN", "VB")): "cvb",
    }
    for bit in range(3):
        pin, inverted, gate, source = f"TRIM{bit}", f"T{bit}B", f"G{bit}", f"SB{bit}"
        nand, stack = f"W{bit}", f"N{bit}"
        rules |= {
            ("sg13_lv_pmos", gate, ("X", "VDD")): "load",
            ("sg13_lv_pmos", "VB", ("OUT", source)): "bleed",
            ("sg13_lv_pmos", nand, (source, "VDD")): "bleed_switch",
            ("sg13_lv_nmos", pin, (inverted, "VSS")): "reference",
            ("sg13_lv_pmos", pin, (inverted, "VDD")): "reference",
            ("sg13_lv_nmos", pin, ("VBP", gate)): "reference",
            ("sg13_lv_pmos", inverted, ("VBP", gate)): "reference",
            ("sg13_lv_pmos", pin, (gate, "VDD")): "reference",
            ("sg13_lv_nmos", pin, (nand, stack)): "power_down",
            ("sg13_lv_nmos", "PDB", (stack, "VSS")): "power_down",
            ("sg13_lv_pmos", pin, (nand, "VDD")): "power_down",
            ("sg13_lv_pmos", "PDB", (nand, "VDD")): "power_down",
        }
    return {(model, gate, frozenset(nets)): group for (model, gate, nets), group in rules.items()}


RULES = _rules()
REQUIRED = ("m1", "m2", "m3", "load", "bleed", "bleed_switch", "reference", "power_down",
            "rf", "ro", "rb", "rvb", "cc", "cv", "cvb")
OPTIONAL = ("wiring", "dummy")

# NOISE TERMS AND OPERATING-POINT SUMS
NOISE_TERMS = {
    "m1": ("m1",), "load": ("load",), "rf": ("rf",), "m2": ("m2",), "m3": ("m3",),
    "bleed": ("bleed", "rvb"), "ref": ("reference", "power_down"), "ro": ("ro",), "rb": ("rb",),
    "bleed_switch": ("bleed_switch",), "mim": ("cc", "cv", "cvb"),
    "wiring": ("wiring",), "dummy": ("dummy",),
}
OP_SUMS = ("m1", "m2", "m3", "load", "bleed")


@dataclass(frozen=True)
class Device:
    name: str
    model: str  # a kit model in lower case, or "" for an ideal R or C
    nets: tuple
    line: int


def _logical_lines(path):
    """(first line number, text) of each card, with continuations joined and comments dropped."""
    cards = []
    with open(path) as file:
        for n, raw in enumerate(file, 1):
            text = re.split(r"\s\$|;", raw.rstrip("\r\n"), maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not cards:
                    raise ValueError(f"{path}:{n}: continuation with no card before it")
                cards[-1][1] += " " + text[1:]
            else:
                cards.append([n, text])
    return [(n, re.sub(r"\s*=\s*", "=", text)) for n, text in cards]


def read_subcircuit(path, name="kasplen"):
    """Return the devices of .subckt NAME, whose ports must be PORTS in that order."""
    cards = _logical_lines(path)
    starts = [index for index, (_, text) in enumerate(cards)
              if text.split()[0].lower() == ".subckt" and len(text.split()) > 1
              and text.split()[1].lower() == name.lower()]
    if not starts:
        raise ValueError(f"{path}: no .subckt {name}")
    if len(starts) > 1:
        raise ValueError(f"{path}: .subckt {name} is defined {len(starts)} times")

    first, header = cards[starts[0]]
    ports = tuple(word.upper() for word in header.split()[2:] if "=" not in word)
    if ports != PORTS:
        raise ValueError(f"{path}:{first}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    devices, seen = [], set()
    for n, text in cards[starts[0] + 1:]:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            return devices
        if keyword.startswith("."):
            raise ValueError(f"{path}:{n}: unexpected {words[0]} inside .subckt {name}")
        if words[0].lower() in seen:
            raise ValueError(f"{path}:{n}: {words[0]} is defined twice")
        seen.add(words[0].lower())
        devices.append(_device(path, n, words))
    raise ValueError(f"{path}: .subckt {name} has no .ends")


def _device(path, n, words):
    letter = words[0][0].upper()
    if letter == "X":
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) < 2:
            raise ValueError(f"{path}:{n}: instance {words[0]} has no terminals or model")
        *nets, model = fields
        model = model.lower()
        if model in TERMINALS and len(nets) != TERMINALS[model]:
            raise ValueError(f"{path}:{n}: {words[0]} has {len(nets)} terminals, {model} takes {TERMINALS[model]}")
    elif letter in "RC":
        if len(words) < 4:
            raise ValueError(f"{path}:{n}: {words[0]} needs two nodes and a value")
        nets, model = words[1:3], ""
    else:
        raise ValueError(f"{path}:{n}: unknown element {words[0]}")
    return Device(words[0], model, tuple(net.upper() for net in nets), n)


def _terminals(device):
    """The nets that tie a device into the circuit: a MOS bulk and a resistor's body are left out."""
    if not device.model:
        return ()
    return device.nets[:3] if device.model in MOS else device.nets[:2]


def series_ends(devices):
    """{resistor name: (end, end)} for each chain of like resistors in series.

    A layout may draw one resistor as segments in series, whose joints are nets that no other
    device touches. Each segment is then judged by the two ends of its chain."""
    touches = {}
    for device in devices:
        for net in _terminals(device):
            touches.setdefault(net, []).append(device)
    joints = {net for net, around in touches.items()
              if net not in PORTS and len(around) == 2
              and all(device.model in RESISTORS for device in around)
              and around[0].model == around[1].model and around[0] is not around[1]}

    ends = {}
    for device in devices:
        if device.model not in RESISTORS or device.name in ends:
            continue
        chain, outer, queue = [], [], [device]
        while queue:
            member = queue.pop()
            if member in chain:
                continue
            chain.append(member)
            for net in _terminals(member):
                if net in joints:
                    queue += [other for other in touches[net] if other not in chain]
                else:
                    outer.append(net)
        if len(outer) == 2:
            ends |= {member.name: tuple(outer) for member in chain}
    return ends


def group_of(device, ends=None):
    """The group of one device, or None where no rule knows it. ends is from series_ends."""
    if not device.model:
        if device.name[0] in "Cc" or WIRE_RESISTOR.fullmatch(device.name):
            return "wiring"
        return None
    if device.model in MOS:
        drain, gate, source, _ = device.nets
        if drain == gate == source:
            return "dummy"
        return RULES.get((device.model, gate, frozenset((drain, source))))
    if device.model in TERMINALS:
        nets = (ends or {}).get(device.name, device.nets[:2])
        return RULES.get((device.model, None, frozenset(nets)))
    return None


def classify(devices, path="netlist"):
    """{group: [devices]}. Raises ValueError on any device that no rule knows, or an empty group."""
    groups = {group: [] for group in REQUIRED + OPTIONAL}
    unknown = []
    ends = series_ends(devices)
    for device in devices:
        group = group_of(device, ends)
        if group is None:
            unknown.append(device)
        else:
            groups[group].append(device)
    if unknown:
        listed = "; ".join(f"line {d.line}: {d.name} {' '.join(d.nets)} {d.model}" for d in unknown[:5])
        raise ValueError(f"{path}: {len(unknown)} device(s) in no group: {listed}")
    empty = [group for group in REQUIRED if not groups[group]]
    if empty:
        raise ValueError(f"{path}: no device in group(s) {', '.join(empty)}")
    return groups


def read_groups(path, name="kasplen"):
    return classify(read_subcircuit(path, name), path)


def noise_vector(device, instance="xdut"):
    """The ngspice name of a device's output noise density, or None for a noiseless one."""
    path = f"{instance}.{device.name}".lower()
    if device.model in MOS:
        return f"onoise_n.{path}.n{device.model}"
    if device.model in RESISTORS:
        return f"onoise_n.{path}.nr1"
    if device.model == "cap_cmim":
        return f"onoise_r.{path}.r1"
    if device.name[0] in "Rr":
        return f"onoise_r.{path}"
    return None


def noise_lines(groups, instance="xdut", extra=None):
    """ngspice lines that set power_TERM, the output noise power of each term, and the terms set.

    extra maps a term to noise vectors of the bench's own devices. A term whose devices are all
    noiseless is left out."""
    vectors = {term: [noise_vector(device, instance) for group in members for device in groups[group]]
               for term, members in NOISE_TERMS.items()}
    for term, more in (extra or {}).items():
        vectors[term] = vectors.get(term, []) + list(more)
    lines, terms = [], []
    for term, names in vectors.items():
        names = [name for name in names if name]
        if not names:
            continue
        lines.append(f"let power_{term} = {names[0]}^2")
        lines += [f"let power_{term} = power_{term} + {name}^2" for name in names[1:]]
        terms.append(term)
    return lines, terms


def op_lines(groups, instance="xdut"):
    """ngspice lines that set op_GROUP_ids and op_GROUP_gm, summed over the group's devices."""
    lines = []
    for group in OP_SUMS:
        for parameter in ("ids", "gm"):
            names = [f"@n.{instance}.{device.name}.n{device.model}[{parameter}]".lower()
                     for device in groups[group]]
            lines.append(f"let op_{group}_{parameter} = {names[0]}")
            lines += [f"let op_{group}_{parameter} = op_{group}_{parameter} + {name}" for name in names[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasplen.devices",
                                     description="Group the devices of the kasplen subcircuit by model and nets.")
    parser.add_argument("netlist", help="SPICE file holding .subckt kasplen (schematic or extracted)")
    args = parser.parse_args(argv)

    try:
        groups = read_groups(args.netlist)
    except (OSError, ValueError) as error:
        print(f"kasplen.devices: error: {error}", file=sys.stderr)
        return 1

    for group, devices in groups.items():
        names = " ".join(device.name for device in devices[:8]) + (" ..." if len(devices) > 8 else "")
        print(f"{group:<13s} {len(devices):4d}  {names}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
