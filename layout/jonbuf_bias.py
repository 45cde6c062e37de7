import os
import sys

import pya

KITS = {"ihp-sg13g2": ("SG13_dev", "sg13g2")}  # kit folder: PCell library, technology

# SIZES
# Each letter of a row pattern draws one unit of its device. The schematic
# names the units of a mirror device by letter (XMNBA, XMNBB).
MOS = {  # PCell, unit w, l, ng (um)
    "XMNB": ("nmos", 3.0, 2.0, 1),    # two units
    "XMN1": ("nmos", 3.0, 2.0, 1),    # two units
    "XMN2": ("nmos", 3.0, 2.0, 1),    # two units
    "XMN3": ("nmos", 3.0, 2.0, 1),    # one unit
    "XMN5": ("nmos", 3.0, 2.0, 1),    # one unit
    "DN": ("nmos", 3.0, 2.0, 1),
    "XMNCR": ("nmos", 8.0, 0.5, 1),
    "XMPF": ("pmos", 9.33, 1.0, 1),   # three units
    "XMP4": ("pmos", 9.33, 1.0, 1),   # one unit
    "DP": ("pmos", 9.33, 1.0, 1),
    "XMPT": ("pmos", 30.0, 0.5, 2),
    "XMPW": ("pmos", 15.0, 0.5, 1),
    "XMPCR": ("pmos", 8.5, 0.5, 1),
    "XMFL": ("pmos", 0.15, 20.0, 1),
}
LETTERED = {"XMNB", "XMN1", "XMN2", "XMN3", "XMN5", "XMPF", "XMP4"}
DUMMIES = {"DN", "DP"}

# XRNC is three equal segments in series, as the schematic lists it, so that
# no bar is taller than XRPC.
RESISTORS = [  # name, w, l (um), upper net, lower net; left to right
    ("XRPC", 1.0, 116.0, "VDD", "PCASS"),
    ("XRNCC", 1.0, 95.0, "NCTAP2", "VSS"),
    ("XRNCB", 1.0, 95.0, "NCTAP2", "NCTAP1"),
    ("XRNCA", 1.0, 95.0, "NCASS", "NCTAP1"),
    ("XRW", 1.0, 88.0, "VSWA", "VSW"),
]


def stop(message):
    sys.stderr.write(f"jonbuf_bias.py: {message}\n")
    sys.exit(1)


# KIT

kit = globals().get("kit", "ihp-sg13g2")
output = globals().get("output", "build/gds/jonbuf_bias.gds")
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
top = layout.create_cell("jonbuf_bias")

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


tracks = []  # (net, y, right end), Metal2 from the net's spine
stubs = []   # (net, y), Metal1 from a resistor to the net's spine
placed = {}  # device: units placed so far


def track(net, y, right):
    tracks.append((net, y, right))


# MOS ROW
# Units are placed left to right with their active areas bottom-aligned. Every
# strip runs down in Metal1 to the track of its net below the row, and gates
# are strapped in poly above their unit and climb in Metal1 to tracks above the
# tallest unit. Short units then need no room for tracks inside the active area.

def mos_row(y, pattern, roles, strip_nets, gate_nets, centre):
    units = []
    for letter in pattern:
        device, gate, source, drain = roles[letter]
        kind, w, l, ng = MOS[device]
        units.append((pcell(kind, w=f"{w:.3f}u", l=f"{l}u", ng=ng), gate, source, drain))
    active = [cell.dbbox_per_layer(LAYERS["Activ"]) for cell, *nets in units]
    width = sum(box.width() for box in active) + GAP * (len(units) - 1)
    height = max(box.height() for box in active)
    y += 0.8 + PITCH * (len(strip_nets) - 1)
    strip_y = {net: y - 0.8 - PITCH * i for i, net in enumerate(strip_nets)}
    gate_y = {net: y + height + 1.0 + PITCH * i for i, net in enumerate(gate_nets)}

    x = centre - width / 2
    for letter, (cell, gate, source, drain), box in zip(pattern, units, active):
        tag(place(cell, x, y), roles[letter][0])
        strips = sorted({(left, right, bottom) for left, right, bottom, upper in spans(cell, "Metal1")})
        for index, (left, right, bottom) in enumerate(strips):
            net = source if index % 2 == 0 else drain
            rect("Metal1", x + left, strip_y[net], x + right, y + bottom + 0.05)
            via(x + (left + right) / 2, strip_y[net], "Metal1", "Metal2")
        poly = spans(cell, "GatPoly")
        # Some gate ends lie on the 5 nm grid, so the strap starts 10 nm lower
        # and still overlaps them after snapping.
        strap_bottom = y + poly[0][3] - 0.01
        rect("GatPoly", x + poly[0][0], strap_bottom, x + poly[-1][1], strap_bottom + 0.3)
        middle = x + (poly[0][0] + poly[-1][1]) / 2
        via(middle, strap_bottom + 0.15, "GatPoly", "Metal1", columns=2, rows=1)
        rect("Metal1", middle - 0.15, strap_bottom + 0.05, middle + 0.15, gate_y[gate] + 0.35)
        via(middle, gate_y[gate], "Metal1", "Metal2")
        x += box.width() + GAP

    for net, track_y in list(strip_y.items()) + list(gate_y.items()):
        track(net, track_y, centre + width / 2 + 0.5)
    return y + height + 1.0 + PITCH * (len(gate_nets) - 1) + 0.2


# DEVICE TAGS
# Every MOS instance carries its schematic name in GDS property 1, which LVS
# ignores and scripts/placement.py reads.

def tag(instance, device):
    count = placed.setdefault(device, 0)
    placed[device] = count + 1
    if device in DUMMIES:
        name = "dummy"
    elif device in LETTERED:
        name = device + chr(ord("A") + count)
    else:
        name = device
    instance.set_property(1, name)


# TIE STRIP
# Ties are 1 um tall, because the nBuLay that ntap1 draws must be 1 um wide
# (NBL.a). One Metal2 track sits on the tie with a via every 2 um.

def tie(y, kind, net, left, right):
    cell = pcell(kind, w=f"{right - left:.2f}u", l="1u")
    place(cell, left, y)
    for step in range(int((right - left - 1.0) / 2.0) + 1):
        via(left + 0.7 + 2.0 * step, y + 0.5, "Metal1", "Metal2", columns=2, rows=1)
    track(net, y + 0.5, right)
    return y + 1.0


CENTRE = 0.0
LEFT, RIGHT = CENTRE - 19.0, CENTRE + 19.0

# NMOS MIRRORS
# One row of equal units between dummies. XMN1 and XMN2 are two units each,
# placed symmetrically about the centre, and share the centroid of XMNB. The
# single units of XMN3 and XMN5 take the two middle places, half a unit pitch
# from it.

MIRROR = {"B": ("XMNB", "IBIAS", "VSS", "IBIAS"), "1": ("XMN1", "IBIAS", "VSS", "PTAIL"),
          "2": ("XMN2", "IBIAS", "VSS", "PFOLD"), "3": ("XMN3", "IBIAS", "VSS", "PCAS"),
          "5": ("XMN5", "IBIAS", "VSS", "VSW"), "d": ("DN", "VSS", "VSS", "VSS")}
NCASCODE = {"C": ("XMNCR", "NCAS", "NCASS", "NCAS")}

y = tie(0.0, "ptap1", "VSS", LEFT, RIGHT)
y = mos_row(y + 0.9, "d12B35B21d", MIRROR, ["VSS", "IBIAS", "PTAIL", "PFOLD", "PCAS", "VSW"],
            ["IBIAS", "VSS"], CENTRE)
y = tie(y + 0.8, "ptap1", "VSS", LEFT, RIGHT)
y = mos_row(y + 0.9, "C", NCASCODE, ["NCASS", "NCAS"], ["NCAS"], CENTRE)
y = tie(y + 0.8, "ptap1", "VSS", LEFT, RIGHT)

# PMOS WELL
# XMP4 sits between two units of XMPF, inside dummies. The replicas XMPT,
# XMPW and XMPCR keep the finger of the devices they copy in the other blocks.

PMIRROR = {"F": ("XMPF", "PFOLD", "VDD", "PFOLD"), "4": ("XMP4", "PFOLD", "VDD", "NCAS"),
           "d": ("DP", "VDD", "VDD", "VDD")}
REPLICAS = {"T": ("XMPT", "PTAIL", "VDD", "PTAIL"), "W": ("XMPW", "VSWA", "VDD", "VSWA"),
            "C": ("XMPCR", "PCAS", "PCASS", "PCAS"), "L": ("XMFL", "VSS", "VDD", "IBIAS")}

well_bottom = y + 1.5
y = tie(well_bottom + 1.0, "ntap1", "VDD", LEFT, RIGHT)
y = mos_row(y + 0.9, "dF4FFd", PMIRROR, ["VDD", "PFOLD", "NCAS"], ["PFOLD", "VDD"], CENTRE)
y = tie(y + 0.8, "ntap1", "VDD", LEFT, RIGHT)
y = mos_row(y + 0.9, "TWCL", REPLICAS, ["VDD", "PTAIL", "VSWA", "PCASS", "PCAS", "IBIAS"],
            ["PTAIL", "VSWA", "PCAS", "VSS"], CENTRE)
y = tie(y + 0.8, "ntap1", "VDD", LEFT, RIGHT)
rect("NWell", LEFT - 1.0, well_bottom, RIGHT + 1.0, y + 1.0)

# SPINES
# One Metal3 spine a net, left of the array. The nets that reach a resistor
# come last, so only their own tracks pass where the resistor stubs land.

NETS = ["VSS", "IBIAS", "PTAIL", "PFOLD", "PCAS", "NCAS", "VDD", "NCASS", "PCASS", "VSW", "VSWA"]
PORTS = {"VDD", "VSS", "IBIAS", "PTAIL", "PFOLD", "PCAS", "NCAS", "VSW"}


def spine_x(net):
    return LEFT - 2.0 - 1.0 * NETS.index(net)


# RESISTORS
# The bars stand in a row left of the spines, bottom-aligned, none taller than
# a bar on its left. Upper ends reach their spines in Metal1 straight across,
# and lower ends drop to their own level first, the leftmost resistor lowest.
# Neighbouring segments of XRNC are joined in Metal1 at their contacts.

column = spine_x(NETS[-1]) - 2.5 - 3.0 * (len(RESISTORS) - 1)
bottom = 1.0
dropped = [index for index, resistor in enumerate(RESISTORS) if resistor[4] in NETS]
for index, (name, w, l, upper_net, lower_net) in enumerate(RESISTORS):
    x = column + 3.0 * index
    place(pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), x, bottom)
    upper_y = bottom + l + 0.28
    if upper_net in NETS:
        rect("Metal1", x + 0.02, upper_y - 0.2, spine_x(upper_net) + 0.3, upper_y + 0.2)
        stubs.append((upper_net, upper_y))
    if lower_net in NETS:
        lower_y = bottom - 1.3 - 0.9 * (len(dropped) - 1 - dropped.index(index))
        rect("Metal1", x + 0.02, lower_y - 0.2, x + w - 0.02, bottom - 0.13)
        rect("Metal1", x + 0.02, lower_y - 0.2, spine_x(lower_net) + 0.3, lower_y + 0.2)
        stubs.append((lower_net, lower_y))

for index, (left, right) in enumerate(zip(RESISTORS, RESISTORS[1:])):
    x = column + 3.0 * index
    if left[3] == right[3] and left[3] not in NETS:
        if left[2] != right[2]:
            stop(f"{left[0]} and {right[0]} share an upper net but differ in length")
        rect("Metal1", x + 0.02, bottom + left[2] + 0.13, x + 3.0 + right[1] - 0.02, bottom + left[2] + 0.43)
    if left[4] == right[4] and left[4] not in NETS:
        rect("Metal1", x + 0.02, bottom - 0.43, x + 3.0 + right[1] - 0.02, bottom - 0.13)

for net, stub_y in stubs:
    for other, track_y, right in tracks:
        if (other == net or spine_x(other) < spine_x(net) + 1.0) and abs(track_y - stub_y) < PITCH:
            stop(f"the stub of {net} at y={stub_y:.2f} meets a track of {other} at y={track_y:.2f}")
    via(spine_x(net), stub_y, "Metal1", "Metal3", columns=2, rows=2)

# PORTS

for net in NETS:
    x = spine_x(net)
    levels = [track_y for name, track_y, right in tracks if name == net]
    if not levels:
        stop(f"net {net} has no track")
    for track_y in levels:
        via(x, track_y, "Metal2", "Metal3", columns=2, rows=2)
    levels += [stub_y for name, stub_y in stubs if name == net]
    lower, upper = min(levels) - 0.35, max(levels) + 0.35
    rect("Metal3", x - SPINE / 2, lower, x + SPINE / 2, upper)
    if net in PORTS:
        rect("Metal3.pin", x - SPINE / 2, max(lower, upper - 1.0), x + SPINE / 2, upper)
        top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x, upper - 0.5)))
for net, track_y, right in tracks:
    rect("Metal2", spine_x(net) - 0.35, track_y - TRACK / 2, right, track_y + TRACK / 2)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"jonbuf_bias.py: wrote {output}")
