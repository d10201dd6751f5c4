import os
import re
import sys
from collections import Counter, defaultdict

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "kasplen.gds")
LEF = os.path.splitext(GDS)[0] + ".lef"
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TECH_LEF = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LAYER_MAP = os.path.join(PDK, "libs.tech", "klayout", "tech", "sg13g2.map")

# DEVICES
# Instance: kit cell, w (um), l (um), fingers, nets. MOS nets are drain, gate and source, a
# resistor's are its ends from left to right and a capacitor's are its top and bottom plates. A
# resistor with more than one finger is drawn as that many pieces in series.
DEVICES = {
    "M1": ("nmos", 102, 0.13, 30, "X RFIN VSS"),
    "M2": ("nmos", 184, 0.13, 40, "OUT RFIN VSS"),
    "M3": ("nmos", 38, 0.13, 19, "VDD G3 OUT"),
    "MI0N": ("nmos", 0.5, 0.13, 1, "T0B TRIM0 VSS"),
    "MS0N": ("nmos", 8, 0.13, 4, "VBP TRIM0 G0"),
    "MI1N": ("nmos", 0.5, 0.13, 1, "T1B TRIM1 VSS"),
    "MS1N": ("nmos", 8, 0.13, 4, "VBP TRIM1 G1"),
    "MI2N": ("nmos", 0.5, 0.13, 1, "T2B TRIM2 VSS"),
    "MS2N": ("nmos", 8, 0.13, 4, "VBP TRIM2 G2"),
    "MI0P": ("pmos", 1, 0.13, 1, "T0B TRIM0 VDD"),
    "MS0P": ("pmos", 8, 0.13, 4, "VBP T0B G0"),
    "MU0": ("pmos", 0.5, 0.13, 1, "G0 TRIM0 VDD"),
    "MI1P": ("pmos", 1, 0.13, 1, "T1B TRIM1 VDD"),
    "MS1P": ("pmos", 8, 0.13, 4, "VBP T1B G1"),
    "MU1": ("pmos", 0.5, 0.13, 1, "G1 TRIM1 VDD"),
    "MI2P": ("pmos", 1, 0.13, 1, "T2B TRIM2 VDD"),
    "MS2P": ("pmos", 8, 0.13, 4, "VBP T2B G2"),
    "MU2": ("pmos", 0.5, 0.13, 1, "G2 TRIM2 VDD"),
    "ML0": ("pmos", 80.4, 0.22, 24, "X VBP VDD"),
    "ML1": ("pmos", 10.05, 0.22, 3, "X G0 VDD"),
    "ML2": ("pmos", 20.1, 0.22, 6, "X G1 VDD"),
    "ML4": ("pmos", 40.2, 0.22, 12, "X G2 VDD"),
    "MPREF": ("pmos", 3.35, 0.22, 1, "DREF DREF VDD"),
    "MB0": ("pmos", 26, 0.13, 13, "OUT VB SB3"),
    "MB1": ("pmos", 14, 0.13, 7, "OUT VB SB0"),
    "MB2": ("pmos", 28, 0.13, 14, "OUT VB SB1"),
    "MB4": ("pmos", 56, 0.13, 28, "OUT VB SB2"),
    "MW0": ("pmos", 46.46, 0.13, 23, "SB0 W0 VDD"),
    "MW1": ("pmos", 92.92, 0.13, 23, "SB1 W1 VDD"),
    "MW2": ("pmos", 185.84, 0.13, 46, "SB2 W2 VDD"),
    "MW3": ("pmos", 177.76, 0.13, 44, "SB3 PDI VDD"),
    "MIPN": ("nmos", 0.5, 0.13, 1, "PDB PD VSS"),
    "MIPP": ("pmos", 1, 0.13, 1, "PDB PD VDD"),
    "MIIN": ("nmos", 0.5, 0.13, 1, "PDI PDB VSS"),
    "MIIP": ("pmos", 1, 0.13, 1, "PDI PDB VDD"),
    "MSR": ("nmos", 41.4, 0.13, 9, "DREF PDB IBIAS"),
    "MUR": ("pmos", 0.5, 0.13, 1, "DREF PDB VDD"),
    "MDI": ("nmos", 0.5, 0.13, 1, "IBIAS PDI VSS"),
    "RF": ("rsil", 1, 20.1, 1, "RFIN X"),
    "RO": ("rsil", 4, 3, 1, "OUT RFOUT"),
    "RV": ("rhigh", 0.5, 15, 1, "VBP DREF"),
    "RB": ("rhigh", 0.5, 33.7, 1, "PDB G3"),
    "RVB": ("rhigh", 0.5, 34, 1, "OUT VB"),
    "CVB": ("cmim", 35, 35, 1, "RFIN VB"),
    "CC": ("cmim", 36, 36, 1, "X G3"),
    "CV": ("cmim", 36, 36, 1, "VDD VBP"),
}

# NAND gates of the trimmed bleed switches, low only while the bit is set and PD is low
for bit in range(3):
    DEVICES |= {
        f"MN{bit}A": ("nmos", 1, 0.13, 1, f"W{bit} TRIM{bit} N{bit}"),
        f"MN{bit}B": ("nmos", 1, 0.13, 1, f"N{bit} PDB VSS"),
        f"MP{bit}A": ("pmos", 0.5, 0.13, 1, f"W{bit} TRIM{bit} VDD"),
        f"MP{bit}B": ("pmos", 0.5, 0.13, 1, f"W{bit} PDB VDD"),
    }

# The mirror dummies take the finger and length of the device that they flank, with every
# terminal on its rail, and are split over both ends of the row.
DUMMIES = {"DN": ("M2", 4, "VSS"), "DP": ("ML0", 4, "VDD")}
for name, (like, count, net) in DUMMIES.items():
    kind, w, l, ng, _ = DEVICES[like]
    DEVICES[name] = (kind, round(w / ng, 2) * count, l, count, f"{net} {net} {net}")

# FLOORPLAN
# Rows from the bottom, each with its rail (the source net that runs in Metal1 to its tap ring)
# and the order of its segments. A device named n times is split into n near-equal segments, and
# "|" leaves a wider gap (2 um, or the width that follows it). The gaps of the input row keep its
# trim groups under those of the load row and Rf within 0.2 um of where it was, and RV ends over
# the reference switch to keep DREF short.
ROWS = [
    ("VDD", "MW0 MW1 MW2 |11 MB1 MB2 MB4 MB0 MW3"),
    ("VSS", "MI0N MS0N MN0B MN0A |1.49 MI1N MS1N MN1B MN1A |1.49 MI2N MS2N MN2B MN2A |1.24 "
            "MIPN MDI MIIN MSR |0.34 RF |1.8 DN M2 M1 M2 M1 M2 M1 M2 DN | M3 | RO |1 RVB"),
    ("VDD", "MI0P MS0P MU0 MP0A MP0B MI1P MS1P MU1 MP1A MP1B MI2P MS2P MU2 MP2A MP2B MIPP MIIP MUR |31.67 "
            "DP ML0 ML4 ML0 ML2 ML0 ML1 MPREF ML1 ML0 ML2 ML0 ML4 ML0 DP"),
    (None, "|15.22 RV |28.12 RB"),
]

# Metal3 tracks below, between and above the rows, as levels from the bottom. The row below a
# channel takes the lowest level of a net and the row above it the highest, so a net may hold two
# levels to keep the stubs of the two rows apart.
CHANNELS = [
    ["PDI", "SB0", "SB1", "SB2 SB3"],
    ["VB VBP", "W0 W1 W2 PDI", "N0 N1 N2 IBIAS OUT"],
    ["TRIM0 TRIM1 TRIM2 RFIN RFOUT", "T0B T1B T2B W0 W1 W2 DREF G3", "G0 G1 G2 PD PDI", "PDB X VDD"],
    ["T0B T1B T2B PD", "TRIM0 TRIM1 TRIM2", "G0", "G1", "G2", "VBP", "DREF", "G3 PDB"],
    ["VDD"],
]
WIDTH = {"X": 0.8, "OUT": 2.0, "RFIN": 0.6, "VDD": 1.6,
         "SB0": 0.5, "SB1": 0.5, "SB2": 0.5, "SB3": 1.0}  # Metal3 tracks; others 0.4

# The load and bleed drain straps are each bridged into one strap along their row. The X and OUT
# stubs of the input row run on across the channel to that strap, so the rows meet without a
# long track, and only the stub nearest the other pins of the net also lands on the track.
BRIDGED = {(2, "X"), (0, "OUT")}
THROUGH = {(1, "X"): 2, (1, "OUT"): 0}  # row and net: row of the bridged strap

# Segments placed against the top of their row, so that their drains reach the channel above
# directly and the joined bars line up
RAISED = {"M1", "MB0", "MB1", "MB2", "MB4"}

# The input and bleed gates are joined by their Metal1 bars along the row, so only the first
# segment takes a stub and no RFIN track runs over the X stubs.
JOINED = {(1, "RFIN"), (0, "VB")}

# MW3 takes one gate stub, at its left end, where PDI comes up from its track below the bleed row.
# A PDI track over the whole switch would run along VB and OUT in the channel above.
SINGLE_STUB = {"MW3"}

STRAPPED = (0, 1)  # rows whose rail gets a Metal5 strap

CAPS = {"CVB": 8.0, "CC": 62.0, "CV": 112.0}  # left edges, far enough apart to keep X and RFIN apart
TABS = {"CVB": (0.95, 0.5), "CC": (0.1, 0.95), "CV": (0.25, 0.75)}  # top and bottom plate tabs along each

# Metal4 jumpers join a net's tracks in the channels named by index. An anchor is a segment
# (x from its left edge), a capacitor plate (CC.0 top, CC.1 bottom) or a side of the tap rings.
JUMPERS = [
    ("TRIM0", "MI0N", 0.0, [2, 3]), ("T0B", "MS0N", 0.0, [2, 3]), ("G0", "MS0N", 1.0, [2, 3]),
    ("TRIM1", "MI1N", 0.0, [2, 3]), ("T1B", "MS1N", 0.0, [2, 3]), ("G1", "MS1N", 1.0, [2, 3]),
    ("TRIM2", "MI2N", 0.0, [2, 3]), ("T2B", "MS2N", 0.0, [2, 3]), ("G2", "MS2N", 1.0, [2, 3]),
    ("W0", "MN0A", 1.6, [1, 2]), ("W1", "MN1A", 1.6, [1, 2]), ("W2", "MN2A", 3.95, [1, 2]),
    ("VBP", "MS0N", 2.0, [1, 3]),  # well away from the VB jumper
    ("PD", "MIPN", 0.0, [2, 3]), ("PDB", "MDI", 0.46, [2, 3]), ("DREF", "MSR", 2.245, [2, 3]),
    ("PDI", "MSR", 5.5, [0, 2]), ("PDI", "MW3", 0.0, [0, 1]),  # under the bleed row, clear of VB
    ("RFIN", "CVB.0", 0, [2]), ("VB", "CVB.1", 0, [1]),
    ("X", "CC.0", 0, [2]), ("G3", "CC.1", 0, [2, 3]),
    ("VDD", "CV.0", 0, [4]), ("VBP", "CV.1", 0, [3]),
    ("VDD", "left", 0, []), ("VDD", "right", 0, [2, 4]),
]

# Ports in the order of the subcircuit, each labelled on its track in a channel or on its ring
PORTS = [("RFIN", 2), ("RFOUT", 2), ("IBIAS", 1), ("TRIM2", 2), ("TRIM1", 2), ("TRIM0", 2), ("PD", 2),
         ("VDD", "ring"), ("VSS", "ring")]

# Direction and use of each labelled port in the LEF abstract, in the order of the subcircuit
PINS = {
    "RFIN": ("INPUT", "ANALOG"), "RFOUT": ("OUTPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
    "TRIM2": ("INPUT", "SIGNAL"), "TRIM1": ("INPUT", "SIGNAL"), "TRIM0": ("INPUT", "SIGNAL"),
    "PD": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

# RULES
GRID = 0.005
GAP, WIDE_GAP, BRIDGE = 0.34, 2.0, 3.0  # between segments; widest gap a strap bridges
BAR_POLY, BAR_METAL = (0.18, 0.48), (0.20, 0.46)  # gate bar above the active area
TAP_GAP, RAIL, TAP_TOP, TAP_SIDE = 0.6, {"VSS": 2.0, "VDD": 2.0}, 0.8, 2.0
MARGIN, LEVEL_GAP = 0.8, 0.35
GATE_STUB = 0.29  # one Via1 with its end caps
STUB, STUB_PITCH = {"X": 1.2, "OUT": 0.8, "VDD": 0.8, "SB3": 0.8, None: 0.5}, 4.0
STRAP = {"X": 0.4, None: 0.6}  # drain and source straps
JUMPER = 0.4
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0), "prBoundary": (189, 0),
}
CUTS = {"Cont": (0.16, 0.20, 0.20), "Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29),
        "Via3": (0.19, 0.22, 0.29), "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42)}
SPACE = {"Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24}  # between nets, checked before writing

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kasplen")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
drawn = defaultdict(list)  # layer: [(shape, net)]


# DRAWING
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(LAYER[layer]).insert(box)
    if net:
        drawn[layer].append((box, net))
    return box


def cuts(layer, x0, y0, x1, y1):
    """A centred array of cuts; one over 3 x 3 takes the wider spacing of large arrays."""
    size, space, array_space = CUTS[layer]
    count = [max(1, int((span - size) / (size + space) + 1e-6) + 1) for span in (x1 - x0, y1 - y0)]
    if min(count) > 3:
        space = array_space
        count = [max(1, int((span - size) / (size + space) + 1e-6) + 1) for span in (x1 - x0, y1 - y0)]
    pitch = size + space
    left = snap((x0 + x1 - count[0] * pitch + space) / 2)
    bottom = snap((y0 + y1 - count[1] * pitch + space) / 2)
    for i in range(count[0]):
        for j in range(count[1]):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def regions(layer):
    nets = defaultdict(pya.Region)
    for shape, net in drawn[layer]:
        nets[net].insert(shape.to_itype(layout.dbu))
    return {net: region.merged() for net, region in nets.items()}


def close_gaps(layer):
    """Bridge gaps under 0.3 um between shapes of one net, which the deck reads as notches."""
    for net, region in regions(layer).items():
        for polygon in (region.sized(150).sized(-150) - region).each():
            shape = polygon.to_dtype(layout.dbu)
            top.shapes(LAYER[layer]).insert(shape)
            drawn[layer].append((shape, net))


def connect(lower, via, box, net):
    """Cuts wherever the lower metal of net lies under box."""
    for polygon in (regions(lower)[net] & pya.Region(box.to_itype(layout.dbu))).each():
        part = polygon.bbox().to_dtype(layout.dbu)
        cuts(via, part.left + 0.01, part.bottom + 0.06, part.right - 0.01, part.top - 0.06)


# PCELLS
def device(kind, params, origin="Activ", rotate=False):
    """A PCell, turned a quarter for a resistor, with its shapes and the box of its origin layer."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    turn = pya.DCplxTrans(1, 90 if rotate else 0, False, 0, 0)
    shapes = {name: [polygon.bbox().to_dtype(layout.dbu)
                     for polygon in pya.Region(cell.begin_shapes_rec(LAYER[name])).transformed(
                         turn.to_itrans(layout.dbu)).merged().each()]
              for name in ("Activ", "Metal1", "MIM")}
    box = pya.DBox()
    for part in shapes[origin]:
        box += part
    return cell, turn, shapes, box


def put(found, x, y):
    """Place a device with the corner of its origin box at (x, y); its shapes, sorted from the left."""
    cell, turn, shapes, origin = found
    move = pya.DCplxTrans(snap(x - origin.left), snap(y - origin.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), move * turn))
    return {name: sorted((box.transformed(move) for box in boxes), key=lambda box: box.left)
            for name, boxes in shapes.items()}


# SEGMENTS
def split(total, parts):
    """Near-equal parts, the larger ones nearest the middle."""
    base, extra = divmod(total, parts)
    order = sorted(range(parts), key=lambda i: abs(i - (parts - 1) / 2))
    return [base + (i in order[:extra]) for i in range(parts)]


def finger(name):
    kind, w, _, ng, _ = DEVICES[name]
    return round(w / ng, 2) if kind in ("nmos", "pmos") else w


def segments(pattern):
    words = pattern.split()
    counts, seen = Counter(words), Counter()
    for word in words:
        if word.startswith("|"):
            yield float(word[1:] or WIDE_GAP)
            continue
        kind, w, l, ng, nets = DEVICES[word]
        nets = nets.split()
        if kind in ("rsil", "rhigh"):
            ends = [nets[0]] + [f"{word}.{n}" for n in range(1, ng)] + [nets[1]]
            for n in range(ng):
                yield dict(name=word, kind=kind, w=w, l=snap(l / ng), nets=ends[n:n + 2])
            continue
        part = split(ng, counts[word])[seen[word]]
        seen[word] += 1
        yield dict(name=word, kind=kind, w=finger(word), l=l, ng=part, nets=dict(zip("dgs", nets)))


# VERTICAL PLAN
def plan():
    """The span of every track level, the active bottom and height of every row, and the top."""
    y, spans, rows = 0.0, [], []
    for index, levels in enumerate(CHANNELS):
        y += MARGIN
        spans.append([])
        for level in levels:
            height = max(WIDTH.get(net, 0.4) for net in level.split())
            spans[-1].append((snap(y), snap(y + height)))
            y += height + LEVEL_GAP
        y += MARGIN - LEVEL_GAP
        if index < len(ROWS):
            rail, pattern = ROWS[index]
            height = max(finger(word) for word in pattern.split() if not word.startswith("|"))
            below = TAP_GAP + RAIL[rail] if rail else MARGIN
            above = BAR_POLY[1] + MARGIN + TAP_TOP if rail else MARGIN
            rows.append((snap(y + below), height))
            y += below + height + above
    return spans, rows, snap(y)


SPANS, ROW_Y, TOP_Y = plan()
stubs = defaultdict(list)  # (channel, level, net): [(x0, x1)]
straps, runs = defaultdict(list), defaultdict(list)  # (row, net) of the bridged nets: [(x0, x1, y0, y1)]
long_stubs = []  # row, net, up, x0, x1, y
placed = {}  # first segment of each device
bars = {}  # (row, gate net) of the joined bars: right end of the last one


# STUBS AND STRAPS
def in_channel(net, channel):
    return [n for n, level in enumerate(CHANNELS[channel]) if net in level.split()]


def stub(row, net, up, x0, x1, y, through=True):
    """Metal2 from y to the track of net in the channel above (up) or below the row."""
    if through and (row, net) in THROUGH:
        long_stubs.append((row, net, up, x0, x1, y))
        return
    channel = row + 1 if up else row
    levels = in_channel(net, channel)
    assert levels, f"{net} has no track in channel {channel}"
    level = min(levels) if up else max(levels)
    y0, y1 = SPANS[channel][level]
    rect("Metal2", x0, y, x1, y1 if up else y0, net)
    stubs[channel, level, net].append((snap(x0), snap(x1)))


def fingers(a, b, net):
    """Narrow stubs spread over a to b: one as wide as its terminal would load the net."""
    width = STUB.get(net, STUB[None])
    if b - a < width * 1.5:
        return [(a, b)]
    count = max(1, round((b - a) / STUB_PITCH))
    step = (b - a) / count
    return [(snap(a + (n + 0.5) * step - width / 2), snap(a + (n + 0.5) * step + width / 2)) for n in range(count)]


def strap(strips, y0, y1, x0, x1, net):
    """Via1 on each strip between y0 and y1, under a Metal2 strap from x0 to x1."""
    for strip in strips:
        middle = (strip.left + strip.right) / 2
        rect("Metal1", middle - 0.105, y0, middle + 0.105, y1)
        cuts("Via1", middle - 0.095, y0 + 0.05, middle + 0.095, y1 - 0.05)
    rect("Metal2", x0, y0, x1, y1, net)


# TRANSISTORS
def mos(row, rail, seg, x, y):
    w, ng, nets = seg["w"], seg["ng"], seg["nets"]
    found = device(seg["kind"], {"w": f"{snap(w * ng):.3f}u", "l": f"{seg['l']}u", "ng": ng})
    up = [t for t in "ds" if nets[t] != rail and in_channel(nets[t], row + 1)]
    if len(up) == 2:  # both ends reach the channel above: the one that also reaches below goes down
        up = [t for t in up if not in_channel(nets[t], row)]
    down = [t for t in "ds" if nets[t] != rail and t not in up]
    assert len(up) < 2, seg["name"]

    # A segment too short for a drain stub between two gate stubs takes its gate stub on a bar
    # that reaches 0.6 um to its left.
    narrow = bool(up) and found[3].width() < 2.2
    shapes = put(found, x + 0.6 * narrow, y)
    x0, x1 = shapes["Activ"][0].left, shapes["Activ"][-1].right
    strips = {"s": shapes["Metal1"][0::2], "d": shapes["Metal1"][1::2]}
    top_y, left = y + w, x0 - 0.6 * narrow

    # gate bar
    rect("GatPoly", left, top_y + BAR_POLY[0], x1, top_y + BAR_POLY[1])
    rect("Metal1", left, top_y + BAR_METAL[0], x1, top_y + BAR_METAL[1])
    cuts("Cont", left + 0.07, top_y + BAR_METAL[0] + 0.05, x1 - 0.07, top_y + BAR_METAL[1] - 0.05)
    via_y = (top_y + BAR_METAL[0] + 0.035, top_y + BAR_METAL[1] - 0.035)
    gate = (row, nets["g"])
    later = gate in JOINED and gate in bars  # a joined bar after the first takes no gate stub
    if later:
        rect("Metal1", bars[gate], top_y + BAR_METAL[0], left, top_y + BAR_METAL[1])
    if gate in JOINED:
        bars[gate] = x1
    if nets["g"] == rail:
        assert not up and not down, f"{seg['name']}: a dummy has every terminal on its rail"
        for strip in shapes["Metal1"]:
            rect("Metal1", strip.left, top_y - 0.01, strip.right, top_y + BAR_METAL[0] + 0.01)
        ends, middle = [], None
    elif seg["name"] in SINGLE_STUB:
        ends, middle = [(left, left + GATE_STUB)], None
    elif not up:
        ends, middle = fingers(left, x1, nets["g"]), None
    elif narrow:
        ends, middle = [(left, left + GATE_STUB)], (x0, x1)
    else:
        ends = [(x0, x0 + GATE_STUB), (x1 - GATE_STUB, x1)][:1 if gate in JOINED else 2]
        middle = (x0 + GATE_STUB + 0.6, x1 - GATE_STUB - 0.6)
    for a, b in [] if later else ends:
        cuts("Via1", a + 0.05, via_y[0], b - 0.05, via_y[1])
        stub(row, nets["g"], True, a, b, via_y[0] - 0.005)

    # rail
    for t in "ds":
        if nets[t] == rail:
            for strip in strips[t]:
                rect("Metal1", strip.left, ROW_Y[row][0] - TAP_GAP - 0.01, strip.right, y + 0.01)

    # drain and source straps
    # A strap on wide fingers keeps to the edge that its stubs leave from, away from the gates.
    both = len(up) + len(down) == 2
    for t in up + down:
        net, rising = nets[t], t in up
        wide = STRAP.get(net, STRAP[None])
        height = wide if w >= 2 * wide else (w / 2 - 0.15 if both else w - 0.04)
        low = top_y - 0.02 - height if rising else y + 0.02
        strap(strips[t], low, low + height, x0, x1, net)
        if (row, net) in BRIDGED:
            straps[row, net].append((x0, x1, low, low + height))
            continue
        for a, b in fingers(*(middle if rising else (x0, x1)), net):
            stub(row, net, rising, a, b, low if rising else low + height)
    return dict(seg, x0=left, x1=x1)


# RESISTORS
def resistor(row, seg, x, y):
    params = {"w": f"{seg['w']}u", "l": f"{seg['l']}u"} | ({"b": 0} if seg["kind"] == "rhigh" else {})
    pads = put(device(seg["kind"], params, "Metal1", rotate=True), x, y)["Metal1"]
    for pad, net in zip(pads, seg["nets"]):
        up = bool(in_channel(net, row + 1))
        cuts("Via1", pad.left + 0.035, pad.bottom + 0.05, pad.right - 0.035, pad.top - 0.05)
        rect("Metal2", pad.left, pad.bottom, pad.right, pad.top, net)
        stub(row, net, up, pad.left, pad.right, pad.bottom if up else pad.top)
    return dict(seg, x0=pads[0].left, x1=pads[-1].right)


# PLACEMENT
row_ends = []
for row, (rail, pattern) in enumerate(ROWS):
    y, height = ROW_Y[row]
    x = TAP_SIDE + 1.0
    for seg in segments(pattern):
        if isinstance(seg, float):
            x += seg - GAP
            continue
        if seg["kind"] in ("rsil", "rhigh"):
            # RO is as wide as its row, so it is lifted 0.1 um to keep its EXTBlock off the rail pSD.
            seg = resistor(row, seg, x, y + max((height - seg["w"]) / 2, 0.1))
        else:
            seg = mos(row, rail, seg, x, y + (height - seg["w"]) * (seg["name"] in RAISED))
        placed.setdefault(seg["name"], seg)
        x = seg["x1"] + GAP
    row_ends.append(x - GAP)

# BRIDGED STRAPS
for (row, net), parts in straps.items():
    runs[row, net].append(list(parts[0]))
    for left, right, y0, y1 in parts[1:]:
        if left - runs[row, net][-1][1] < BRIDGE:
            rect("Metal2", runs[row, net][-1][1], y0, left, y1, net)
            runs[row, net][-1][1] = right
        else:
            runs[row, net].append([left, right, y0, y1])

# THROUGH STUBS
for (row, net), target in THROUGH.items():
    reached = []
    for _, _, up, x0, x1, y in [part for part in long_stubs if part[:2] == (row, net)]:
        run = next((run for run in runs[target, net] if run[0] <= x0 and x1 <= run[1]), None)
        if run is None:
            stub(row, net, up, x0, x1, y, through=False)
            continue
        rect("Metal2", x0, y, x1, run[3] if up else run[2], net)
        reached.append((snap(x0), snap(x1), up, run))
    assert all(any(run is other for *_, other in reached) for run in runs[target, net]), f"a {net} strap floats"
    channel = row + 1 if reached[0][2] else row
    level = (min if reached[0][2] else max)(in_channel(net, channel))
    others = [x for span in stubs[channel, level, net] for x in span]
    nearest = min(reached, key=lambda part: min((abs(part[0] - x) for x in others), default=0))
    stubs[channel, level, net].append(nearest[:2])

RIGHT = snap(max(row_ends) + 1.0 + TAP_SIDE)


# TAP RINGS
def ring(row, rail):
    y, height = ROW_Y[row]
    y0, y1 = y - TAP_GAP - RAIL[rail], y + height + BAR_POLY[1] + MARGIN + TAP_TOP
    sides = [(0, y0, RIGHT, y0 + RAIL[rail]), (0, y1 - TAP_TOP, RIGHT, y1),
             (0, y0, TAP_SIDE, y1), (RIGHT - TAP_SIDE, y0, RIGHT, y1)]
    for n, (a, b, c, d) in enumerate(sides):
        rect("Activ", a, b, c, d)
        rect("Metal1", a, b, c, d, rail)
        inset = TAP_SIDE + 0.2 if n < 2 else 0.07
        cuts("Cont", a + inset, b + 0.07, c - inset, d - 0.07)
        if rail == "VSS":
            rect("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    if rail == "VDD":
        rect("NWell", -0.5, y0 - 0.5, RIGHT + 0.5, y1 + 0.5)
    return y0, y1


RINGS = {row: ring(row, rail) for row, (rail, _) in enumerate(ROWS) if rail}

# CAPACITORS
CAP_Y = snap(TOP_Y + 3.5)
plates = {}
for name, x in CAPS.items():
    _, w, l, _, nets = DEVICES[name]
    put(device("cmim", {"w": f"{w}u", "l": f"{l}u"}, "MIM"), x, CAP_Y)
    plates[name] = (x, w, nets.split())


def tab(name, plate):
    """A plate brought down to Metal4 below its capacitor: the x of the tab and the top of its Metal4.

    The top plate comes down in TopMetal1 to a Metal5 island 0.7 um clear of the bottom plate.
    """
    x0, w, nets = plates[name]
    x = snap(x0 + w * TABS[name][plate])
    if plate == 0:
        rect("TopMetal1", x - 1.0, CAP_Y - 3.2, x + 1.0, CAP_Y + 1.5)
        rect("Metal5", x - 0.6, CAP_Y - 3.1, x + 0.6, CAP_Y - 1.3)
        cuts("TopVia1", x - 0.21, CAP_Y - 2.41, x + 0.21, CAP_Y - 1.99)
        high = CAP_Y - 1.3
    else:
        rect("Metal5", x - 0.6, CAP_Y - 3.1, x + 0.6, CAP_Y - 0.6)
        high = CAP_Y - 1.7
    rect("Metal4", x - 0.6, CAP_Y - 3.1, x + 0.6, high, nets[plate])
    cuts("Via4", x - 0.5, CAP_Y - 3.0, x + 0.5, high - 0.1)
    return x, high


# JUMPERS
jumpers = []  # net, x0, x1, channels, top at a capacitor, anchor
for net, anchor, offset, channels in JUMPERS:
    high = None
    if anchor in ("left", "right"):
        x0 = 0.1 if anchor == "left" else RIGHT - TAP_SIDE + 0.1
        x1 = x0 + TAP_SIDE - 0.2
    elif anchor.split(".")[0] in plates:
        name, plate = anchor.split(".")
        middle, high = tab(name, int(plate))
        x0, x1 = middle - JUMPER / 2, middle + JUMPER / 2
    else:
        x0 = placed[anchor]["x0"] + offset
        x1 = x0 + JUMPER
    jumpers.append((net, snap(x0), snap(x1), channels, high, anchor))
    for channel in channels:
        for level in in_channel(net, channel):
            stubs[channel, level, net].append((snap(x0), snap(x1)))

# TRACKS
close_gaps("Metal2")
tracks = {}
for (channel, level, net), spans in stubs.items():
    y0, y1 = SPANS[channel][level]
    middle, width = (y0 + y1) / 2, WIDTH.get(net, 0.4)
    y0, y1 = middle - width / 2, middle + width / 2
    x0, x1 = min(a for a, _ in spans), max(b for _, b in spans)
    grow = max(0.0, (1.0 - (x1 - x0)) / 2)  # minimum area
    tracks[channel, level, net] = rect("Metal3", x0 - grow, y0, x1 + grow, y1, net)
for (channel, level, net), track in tracks.items():
    connect("Metal2", "Via2", track, net)

for net, x0, x1, channels, high, anchor in jumpers:
    touched = [tracks[c, n, net] for c in channels for n in in_channel(net, c)]
    spans = [(box.bottom, box.top) for box in touched]
    if anchor in ("left", "right"):
        for row, (rail, _) in enumerate(ROWS):
            if rail == net:
                y0, y1 = RINGS[row]
                spans.append((y0, y1))
                for via, upper in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
                    rect(upper, x0, y0 + 0.1, x1, y1 - 0.1, net)
                    cuts(via, x0 + 0.06, y0 + 0.15, x1 - 0.06, y1 - 0.15)
    if high is not None:
        spans.append((high, high))
    rect("Metal4", x0, min(a for a, _ in spans), x1, max(b for _, b in spans), net)
    for box in touched:
        cuts("Via3", x0 + 0.06, box.bottom + 0.06, x1 - 0.06, box.top - 0.06)
close_gaps("Metal3")
close_gaps("Metal4")

# RAIL STRAPS
# The bleed and the NMOS rails carry the M2 current, so Metal5 doubles them, with a stack down to
# the rail wherever no stub or jumper crosses. The load rail is left single to keep X off Metal5.
crossing = pya.Region([shape.to_itype(layout.dbu) for layer in ("Metal2", "Metal4") for shape, _ in drawn[layer]])
for row in STRAPPED:
    rail, (y0, _) = ROWS[row][0], RINGS[row]
    bottom, top_y = y0 + 0.1, y0 + RAIL[rail] - 0.1
    rect("Metal5", 0, y0, RIGHT, y0 + RAIL[rail], rail)
    free = pya.Region(pya.DBox(0, y0, RIGHT, y0 + RAIL[rail]).to_itype(layout.dbu)) - crossing.sized(300)
    for polygon in free.each():
        part = polygon.bbox().to_dtype(layout.dbu)
        for a, b in fingers(part.left, part.right, "VDD") if part.width() > 1.0 else []:
            for via, upper in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
                rect(upper, a, bottom, b, top_y, rail)
                cuts(via, a + 0.06, bottom + 0.06, b - 0.06, top_y - 0.06)

# PORTS
for net, where in PORTS:
    if where == "ring":
        row = next(row for row, (rail, _) in enumerate(ROWS) if rail == net)
        layer = LAYERS["Metal1"][0]
        box = pya.DBox(TAP_SIDE + 1.0, RINGS[row][0], TAP_SIDE + 3.0, RINGS[row][0] + RAIL[net])
    else:
        layer = LAYERS["Metal3"][0]
        box = next(track for (c, _, other), track in tracks.items() if c == where and other == net)
        box = pya.DBox(box.left, box.bottom, box.left + min(2.0, box.width()), box.top)
    top.shapes(layout.layer(layer, 2)).insert(box)
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(net, box.center().x, box.center().y))

# CHECKS
clashes = []
for layer, space in SPACE.items():
    nets = regions(layer)
    names = sorted(nets)
    for n, a in enumerate(names):
        grown = nets[a].sized(int(space / layout.dbu) - 1)
        for b in names[n + 1:]:
            clashes += [f"{layer}: {a} and {b} at {polygon.bbox().to_dtype(layout.dbu)}"
                        for polygon in (grown & nets[b]).each()]
if clashes:
    raise RuntimeError("nets too close:\n" + "\n".join(clashes[:40]))


# ABSTRACT
def kit_metals():
    """{routing layer of the kit's LEF: ([GDS layer and datatype of its metal], those of its labels)}."""
    with open(TECH_LEF) as lef:
        names = re.findall(r"\bLAYER\s+(\S+)\s+TYPE\s+ROUTING\b", lef.read())
    shapes, labels = defaultdict(list), {}
    with open(LAYER_MAP) as mapping:
        for words in (line.split() for line in mapping):
            if len(words) != 4 or not (words[2] + words[3]).isdigit():
                continue
            layer, purposes, number = words[0], words[1].split(","), (int(words[2]), int(words[3]))
            if layer == "NAME" and purposes[0].endswith("/PIN"):
                labels[purposes[0][:-4]] = number
            elif "PIN" in purposes:
                shapes[layer].append(number)
    missing = [name for name in names if not shapes[name] or name not in labels]
    if not names or missing:
        missing = missing or "any routing layer"
        raise RuntimeError(f"the kit's layer map gives no metal or label layer for {missing}")
    return {name: (shapes[name], labels[name]) for name in names}


def metal(numbers):
    region = pya.Region()
    for number in numbers:
        index = layout.find_layer(pya.LayerInfo(*number))
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
    return region.merged()


def lef_shapes(region, indent):
    """RECT for every box of a Manhattan region, POLYGON for what is left."""
    found = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                points = [box.left, box.bottom, box.right, box.top]
                found.append(indent + "RECT " + " ".join(um(value) for value in points) + " ;")
            else:
                points = [value for point in piece.each_point() for value in (point.x, point.y)]
                found.append(indent + "POLYGON " + " ".join(um(value) for value in points) + " ;")
    return found


def um(value):
    return f"{value * layout.dbu:.3f}"


metals = {name: (metal(numbers), label) for name, (numbers, label) in kit_metals().items()}

# Each labelled port is the metal under its label, on the label's own layer, and every other
# piece of metal goes into OBS.
pins = defaultdict(lambda: defaultdict(pya.Region))
for name, (region, label) in metals.items():
    index = layout.find_layer(pya.LayerInfo(*label))
    for shape in top.shapes(index).each() if index is not None else ():
        if not shape.is_text():
            continue
        port = shape.text_string
        if port not in PINS:
            raise RuntimeError(f"the port {port} labelled on {name} has no direction and use in PINS")
        under = region.interacting(pya.Region(shape.bbox().enlarged(1)))
        if under.is_empty():
            raise RuntimeError(f"the label {port} at {shape.dbbox().center()} lies on no {name}")
        pins[port][name] += under

# The GDS cell keeps its own origin, so ORIGIN moves the bounding box to the placement point and
# the shapes below are in the coordinates of the GDS.
outline = top.bbox()
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {top.name}",
         "  CLASS BLOCK ;", f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;", f"  FOREIGN {top.name} 0 0 ;",
         f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;"]
for port in sorted(pins, key=list(PINS).index):
    direction, use = PINS[port]
    lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
    for name, region in pins[port].items():
        lines += [f"      LAYER {name} ;"] + lef_shapes(region.merged(), "        ")
    lines += ["    END", f"  END {port}"]
lines.append("  OBS")
for name, (region, _) in metals.items():
    rest = region - sum((layers[name] for layers in pins.values() if name in layers), pya.Region())
    if not rest.is_empty():
        lines += [f"    LAYER {name} ;"] + lef_shapes(rest, "      ")
lines += ["  END", f"END {top.name}", "", "END LIBRARY"]

# OUTPUT
bounds = top.dbbox()
rect("prBoundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {os.path.relpath(GDS, ROOT)}: {bounds.width():.1f} um x {bounds.height():.1f} um")
with open(LEF, "w") as lef:
    lef.write("\n".join(lines) + "\n")
print(f"wrote {os.path.relpath(LEF, ROOT)}: {len(pins)} pins")
