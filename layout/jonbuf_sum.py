import os
import sys

import pya

KITS = {"ihp-sg13g2": ("SG13_dev", "sg13g2")}  # kit folder: PCell library, technology

# UNIT SIZES
# One unit of each row: PCell, width and length in um, fingers.
UNITS = {
    "mirror": ("nmos", 9, 3, 1),        # XMNS1, XMNS2
    "ncascode": ("nmos", 192, 1, 16),   # XMNC1, XMNC2
    "pcascode": ("pmos", 136, 1, 8),    # XMPC1, XMPC2
    "copy": ("pmos", 20, 1, 2),         # XMPK, XMPK1, XMPK2, XMPJ1, XMPJ2
    "fold": ("pmos", 20, 1, 2),         # XMPS1, XMPS2
}


def stop(message):
    sys.stderr.write(f"jonbuf_sum.py: {message}\n")
    sys.exit(1)


# KIT

kit = globals().get("kit", "ihp-sg13g2")
output = globals().get("output", "build/gds/jonbuf_sum.gds")
if kit not in KITS:
    stop(f"unknown kit '{kit}', known: {', '.join(KITS)}")
pdk_root = os.environ.get("PDK_ROOT", "")
if not pdk_root or not os.path.isdir(os.path.join(pdk_root, kit, "libs.tech", "klayout")):
    stop(f"no kit {kit} under PDK_ROOT='{pdk_root}'")
library, technology = KITS[kit]
if pya.Library.library_by_name(library) is None:
    stop(f"PCell library {library} is not loaded; set KLAYOUT_PATH=$PDK_ROOT/{kit}/libs.tech/klayout")

layout = pya.Layout()
layout.technology_name = technology
layout.dbu = 0.001
top = layout.create_cell("jonbuf_sum")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0)}.items()}

TRACK = 0.4   # Metal2 track width
PITCH = 0.9   # Metal2 track pitch
SPINE = 0.5   # Metal3 spine width
GAP = 1.0     # space between units in a row

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, library, params)
        if cells[key] is None:
            stop(f"PCell {name} not found in {library}")
    return cells[key]


# Everything is placed on a 10 nm grid, so that the PCells' half sizes stay on
# the deck's 5 nm grid.
def snap(value):
    return round(value / 0.01) * 0.01


def place(cell, x, y):
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(x, y, bottom, upper, columns=1, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def spans(cell, layer):
    boxes = {(box.left, box.right, box.bottom, box.top)
             for box in (shape.dbbox() for shape in cell.each_shape(LAYERS[layer]))}
    return sorted(boxes)


# ROUTING RECORD
# Every Metal2 track runs from its net's Metal3 spine, left of the array, to the
# right end of its row.

tracks = []  # (net, y, right end)
placed = []  # (instance, roles) of every MOS unit


def track(net, y, right):
    tracks.append((net, y, right))


# MOS ROW
# Units are placed left to right. Strips alternate source and drain, and each
# one drops a via on the track of its net inside the active area. Gates are
# strapped in poly above the active area and climb in Metal1 to their track.

def mos_row(y, device, w, l, ng, pattern, roles, strip_nets, gate_nets):
    finger = w / ng
    units = []
    for letter in pattern:
        count = ng if letter != "d" else 1  # dummies are one finger of the same size
        units.append((letter, pcell(device, w=f"{finger * count:.3f}u", l=f"{l}u", ng=count)))
    active = [cell.dbbox_per_layer(LAYERS["Activ"]) for letter, cell in units]
    width = sum(box.width() for box in active) + GAP * (len(units) - 1)
    if width > RIGHT - LEFT:
        stop(f"row {pattern} is {width:.2f} um wide, the array {RIGHT - LEFT:.2f} um")
    height = finger
    strip_y = {net: y + height * (i + 1) / (len(strip_nets) + 1) for i, net in enumerate(strip_nets)}
    gate_y = {net: y + height + 1.0 + PITCH * i for i, net in enumerate(gate_nets)}

    x = CENTRE - width / 2
    for (letter, cell), box in zip(units, active):
        gate, source, drain = roles[letter]
        placed.append((place(cell, x, y), roles[letter]))
        strips = sorted({(left, right) for left, right, bottom, upper in spans(cell, "Metal1")})
        for index, (left, right) in enumerate(strips):
            via(x + (left + right) / 2, strip_y[source if index % 2 == 0 else drain], "Metal1", "Metal2")
        poly = spans(cell, "GatPoly")
        strap_bottom = y + height + 0.18
        rect("GatPoly", x + poly[0][0], strap_bottom, x + poly[-1][1], strap_bottom + 0.3)
        middle = x + (poly[0][0] + poly[-1][1]) / 2
        via(middle, strap_bottom + 0.15, "GatPoly", "Metal1", columns=2, rows=1)
        rect("Metal1", middle - 0.15, strap_bottom + 0.05, middle + 0.15, gate_y[gate] + 0.35)
        via(middle, gate_y[gate], "Metal1", "Metal2")
        x += box.width() + GAP

    for net, track_y in list(strip_y.items()) + list(gate_y.items()):
        track(net, track_y, CENTRE + width / 2 + 0.5)
    return y + height + 1.0 + PITCH * (len(gate_nets) - 1) + 0.2


# TIE STRIP
# Ties are 1 um tall, because the nBuLay that ntap1 draws must be 1 um wide
# (NBL.a). One Metal2 track sits on the tie with a via every 2 um.

def tie(y, kind, net):
    cell = pcell(kind, w=f"{RIGHT - LEFT:.2f}u", l="1u")
    place(cell, LEFT, y)
    for step in range(int((RIGHT - LEFT - 1.0) / 2.0) + 1):
        via(LEFT + 0.7 + 2.0 * step, y + 0.5, "Metal1", "Metal2", columns=2, rows=1)
    track(net, y + 0.5, RIGHT)
    return y + 1.0


CENTRE = 29.0
LEFT, RIGHT = CENTRE - 29.0, CENTRE + 29.0

# N SIDE
# The summing mirror is ABBA in single-finger units and the cascodes sit side
# by side in the row above it. Ties below, between and above the rows keep
# every N+ area well within 20 um of the substrate tie (LU.b).

MIRROR = {"A": ("XL", "VSS", "DPA"), "B": ("XL", "VSS", "DPB"), "d": ("VSS", "VSS", "VSS")}
NCASCODE = {"A": ("NCAS", "DPA", "XL"), "B": ("NCAS", "DPB", "GP"), "d": ("VSS", "VSS", "VSS")}

y = tie(0.0, "ptap1", "VSS") + 1.0
y = mos_row(y, *UNITS["mirror"], "dABBAd", MIRROR, ["VSS", "DPA", "DPB"], ["XL", "VSS"])
y = tie(y + 0.8, "ptap1", "VSS") + 1.0
y = mos_row(y, *UNITS["ncascode"], "dABd", NCASCODE, ["DPA", "XL", "GP", "DPB", "VSS"], ["NCAS", "VSS"])
y = tie(y + 0.8, "ptap1", "VSS")

# P SIDE
# Every PMOS, the cascodes too, has its body at VDD, so one n-well holds them
# all. XMPK sits at the centre of the copy row, which sets the width of the
# array. Every XMPK1 unit faces an XMPK2 unit across it, and XMPJ1 faces
# XMPJ2. The five XMPK1 units sit at -5, -3, -2, +4 and +6 unit places from
# XMPK, so XMPK1 and XMPK2 share its centroid, and XMPJ1 and XMPJ2 take the
# places beside it. The fold sources are interdigitated ABBA in two-finger
# units, five to a device.

PCASCODE = {"A": ("PCAS", "DNA", "XL"), "B": ("PCAS", "DNB", "GP"), "d": ("VDD", "VDD", "VDD")}
COPY = {"K": ("ISW", "VDD", "ISW"), "A": ("ISW", "VDD", "DNA"), "B": ("ISW", "VDD", "DNB"),
        "C": ("ISW", "VDD", "DPA"), "D": ("ISW", "VDD", "DPB"), "d": ("VDD", "VDD", "VDD")}
FOLD = {"A": ("PFOLD", "VDD", "DNA"), "B": ("PFOLD", "VDD", "DNB"), "d": ("VDD", "VDD", "VDD")}

well_bottom = y + 1.5
y = tie(well_bottom + 1.0, "ntap1", "VDD") + 1.0
y = mos_row(y, *UNITS["pcascode"], "dABd", PCASCODE, ["DNA", "XL", "GP", "DNB", "VDD"], ["PCAS", "VDD"])
y = tie(y + 0.8, "ntap1", "VDD") + 1.0
y = mos_row(y, *UNITS["copy"], "dBABAACKDBBABAd", COPY, ["VDD", "ISW", "DNA", "DNB", "DPA", "DPB"], ["ISW", "VDD"])
y = tie(y + 0.8, "ntap1", "VDD") + 1.0
y = mos_row(y, *UNITS["fold"], "dABBAABBAABd", FOLD, ["VDD", "DNA", "DNB"], ["PFOLD", "VDD"])
y = tie(y + 0.8, "ntap1", "VDD")
rect("NWell", LEFT - 1.0, well_bottom, RIGHT + 1.0, y + 1.0)

# SPINES AND PORTS
# One Metal3 spine a net, left of the array, labelled at its top end.

NETS = ["VSS", "DPA", "DPB", "XL", "GP", "NCAS", "DNA", "DNB", "PCAS", "ISW", "PFOLD", "VDD"]
PORTS = {"VDD", "VSS", "PFOLD", "PCAS", "NCAS", "DPA", "DPB", "DNA", "DNB", "GP", "ISW"}
for index, net in enumerate(NETS):
    x = LEFT - 2.0 - 1.0 * index
    levels = [track_y for name, track_y, right in tracks if name == net]
    if not levels:
        stop(f"net {net} has no track")
    for track_y in levels:
        via(x, track_y, "Metal2", "Metal3", columns=2, rows=2)
    bottom, upper = min(levels) - 0.35, max(levels) + 0.35
    rect("Metal3", x - SPINE / 2, bottom, x + SPINE / 2, upper)
    if net in PORTS:
        rect("Metal3.pin", x - SPINE / 2, max(bottom, upper - 1.0), x + SPINE / 2, upper)
        top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x, upper - 0.5)))
for net, track_y, right in tracks:
    x = LEFT - 2.0 - 1.0 * NETS.index(net)
    rect("Metal2", x - 0.35, track_y - TRACK / 2, right, track_y + TRACK / 2)

# DEVICE TAGS
# Every MOS instance carries its schematic name in GDS property 1, which LVS
# ignores and scripts/placement.py reads. The name follows from the unit's
# gate, source and drain, and the units of a split device take the schematic's
# unit letters in placement order. A unit whose nets match no device is left
# untagged, so the placement check refuses it.

DEVICES = {  # gate, source, drain: schematic device
    ("XL", "VSS", "DPA"): "XMNS1",
    ("XL", "VSS", "DPB"): "XMNS2",
    ("NCAS", "DPA", "XL"): "XMNC1",
    ("NCAS", "DPB", "GP"): "XMNC2",
    ("PCAS", "DNA", "XL"): "XMPC1",
    ("PCAS", "DNB", "GP"): "XMPC2",
    ("ISW", "VDD", "ISW"): "XMPK",
    ("ISW", "VDD", "DNA"): "XMPK1",
    ("ISW", "VDD", "DNB"): "XMPK2",
    ("ISW", "VDD", "DPA"): "XMPJ1",
    ("ISW", "VDD", "DPB"): "XMPJ2",
    ("PFOLD", "VDD", "DNA"): "XMPS1",
    ("PFOLD", "VDD", "DNB"): "XMPS2",
    ("VSS", "VSS", "VSS"): "dummy",
    ("VDD", "VDD", "VDD"): "dummy",
}

tagged = [(instance, DEVICES.get(roles)) for instance, roles in placed]
for device in dict.fromkeys(name for instance, name in tagged if name):
    units = [instance for instance, name in tagged if name == device]
    split = len(units) > 1 and device != "dummy"
    for index, instance in enumerate(units):
        instance.set_property(1, device + chr(ord("A") + index) if split else device)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"jonbuf_sum.py: wrote {output}")
