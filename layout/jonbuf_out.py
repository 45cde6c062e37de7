import os
import sys

import pya

KITS = {"ihp-sg13g2": ("SG13_dev", "sg13g2")}  # kit folder: PCell library, technology


def stop(message):
    sys.stderr.write(f"jonbuf_out.py: {message}\n")
    sys.exit(1)


# KIT

kit = globals().get("kit", "ihp-sg13g2")
output = globals().get("output", "build/gds/jonbuf_out.gds")
if kit not in KITS:
    stop(f"unknown kit '{kit}', known: {', '.join(KITS)}")
pdk_root = os.environ.get("PDK_ROOT", "")
if not pdk_root or not os.path.isdir(os.path.join(pdk_root, kit, "libs.tech", "klayout")):
    stop(f"no kit {kit} under PDK_ROOT='{pdk_root}'")
library, technology = KITS[kit]
if pya.Library.library_by_name(library) is None:
    stop(f"PCell library {library} is not loaded; set KLAYOUT_PATH=$PDK_ROOT/{kit}/libs.tech/klayout")

# DEVICE SIZES
# Total width and length in um, and fingers. A unit row repeats its unit, and
# an output row repeats one finger of its output device.

SIZES = {
    "MPO": ("pmos", 5, 0.3, 1),      # one finger of XMPO, also a unit of XMPR and a dummy beside it
    "MNO": ("nmos", 1.5, 0.26, 1),   # one finger of XMNO, also a unit of XMNR and a dummy beside it
    "NUNIT": ("nmos", 12, 3, 1),     # IB/8 unit
    "PUNIT": ("pmos", 10, 1, 1),     # IB/8 unit
    "NCASC": ("nmos", 2, 1, 1),
    "PCASC": ("pmos", 2, 0.5, 1),
    "MCP": ("pmos", 20, 0.5, 2),
    "MIP": ("pmos", 4, 0.5, 1),
    "MBN2": ("pmos", 5.6, 1, 1),
    "MGF": ("pmos", 0.5, 1, 1),
    "MRD": ("pmos", 66.6, 1, 9),
    "MX": ("pmos", 10, 2, 2),
    "MKN": ("pmos", 12, 0.5, 1),
    "MCN": ("nmos", 16, 0.5, 2),
    "MIN": ("nmos", 1, 0.3, 1),
    "MBP2": ("nmos", 1.2, 2, 1),
    "MRA": ("nmos", 14.4, 2, 3),
    "MKP": ("nmos", 1, 0.5, 1),
    "MCD": ("pmos", 100, 10, 10),    # one of the six rows of XMCD
}
OUTPUT_GROUPS = (7, 7, 6, 7)  # fingers of XMPOA to XMPOD and of XMNOA to XMNOD, a replica unit between each two
MCD_ROWS = 6      # rows of XMCD, 600 um in all
SEGMENT = 105.0   # rppd unit segment, 1 um wide: RB and RX are two in series, RR four
CAPS = [("XCB", 26, "GP", "GN"), ("XCFP", 21, "YP", "ZP"), ("XCFN", 21, "YN", "ZN")]  # side, top plate, bottom plate

layout = pya.Layout()
layout.technology_name = technology
layout.dbu = 0.001
top = layout.create_cell("jonbuf_out")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0)}.items()}

TRACK = 0.4   # Metal2 track width
PITCH = 0.9   # Metal2 track pitch
SPINE = 0.5   # Metal3 spine width
GAP = 1.0     # space between devices in a row
RIGHT = SEGMENT + 6.0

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


def place(cell, x, y, rotation=0):
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(x, y, bottom, upper, columns=1, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def spans(cell, layer):
    boxes = {(box.left, box.right, box.bottom, box.top)
             for box in (shape.dbbox() for shape in cell.each_shape(LAYERS[layer]))}
    return sorted(boxes)


def unique(nets):
    return list(dict.fromkeys(nets))


# ROUTING RECORD
# Every Metal2 track runs from its net's Metal3 spine, left of the block, to
# its right end.

tracks = []  # (net, y, right end)
placed = []  # (instance, (gate, source, drain)) of every MOS unit


def track(net, y, right):
    tracks.append((net, y, right))


# MOS ROW
# Devices sit left to right on one baseline. Source and drain strips run down
# in Metal1 to one track a net below the row, and each gate strap climbs in
# Metal1 to its gate track above the tallest device. Items are (size, gate,
# source, drain), with a count of the size's fingers as a fifth entry where a
# device repeats them, or a float, which is extra space.

def row(y, items):
    units, x = [], 0.0
    for item in items:
        if isinstance(item, float):
            x += item
            continue
        size, gate, source, drain, *count = item
        device, w, l, fingers = SIZES[size]
        repeat = count[0] if count else 1
        w, fingers = w * repeat, fingers * repeat
        cell = pcell(device, w=f"{w:.3f}u", l=f"{l}u", ng=fingers)
        width = cell.dbbox_per_layer(LAYERS["Activ"]).width()
        strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        units.append((cell, x, width, w / fingers, (gate, source, drain), strips))
        x += width + GAP
    low = {net: y + PITCH * index for index, net in enumerate(unique(n for u in units for n in u[5]))}
    base = max(low.values()) + 1.0
    height = max(unit[3] for unit in units)
    high = {net: base + height + 1.2 + PITCH * index for index, net in enumerate(unique(u[4][0] for u in units))}

    end = x - GAP
    for cell, x, width, finger, roles, strips in units:
        gate = roles[0]
        placed.append((place(cell, x, base), roles))
        edges = sorted({(left, right) for left, right, bottom, upper in spans(cell, "Metal1")})
        if len(edges) != len(strips):
            stop(f"{cell.name} has {len(edges)} strips, expected {len(strips)}")
        for (left, right), net in zip(edges, strips):
            rect("Metal1", x + left, low[net] - 0.2, x + right, base + 0.1)
            via(x + (left + right) / 2, low[net], "Metal1", "Metal2", rows=1)
        poly = spans(cell, "GatPoly")
        strap = base + finger + 0.18
        rect("GatPoly", x + poly[0][0], strap, x + poly[-1][1], strap + 0.3)
        middle = x + (poly[0][0] + poly[-1][1]) / 2
        via(middle, strap + 0.15, "GatPoly", "Metal1", rows=1)
        rect("Metal1", middle - 0.15, strap + 0.05, middle + 0.15, high[gate] + 0.35)
        via(middle, high[gate], "Metal1", "Metal2")

    right = end + 0.5
    for net, track_y in list(low.items()) + list(high.items()):
        track(net, track_y, right)
    extents = [(x, x + width) for cell, x, width, *rest in units]
    sequence.append(("row", right))
    return max(high.values()) + 0.8, extents, low


# UNIT ROW
# Letters name the devices of one unit size; "d" is a dummy on the rail.

def unit_row(y, size, pattern, roles, rail):
    roles = dict(roles, d=(rail, rail, rail))
    return row(y, [(size, *roles[letter]) for letter in pattern])[0]


def mirrored(edge, half, centre, other_edge):
    return "d" + edge + half + centre + half[::-1] + other_edge + "d"


# TIE STRIP
# Ties are 1 um tall, because the nBuLay that ntap1 draws must be 1 um wide
# (NBL.a). One Metal2 track sits on the tie with a via every 2 um. A tie
# between rows is drawn at the end, as wide as the wider of its neighbours.

sequence = []  # ("row", right end), ("tie", y, kind, net) or ("edge",), bottom to top


def tie(y, kind, net):
    sequence.append(("tie", y, kind, net))
    return y + 1.0


def strip(y, kind, net, left, right, routed=True):
    place(pcell(kind, w=f"{right - left:.2f}u", l="1u"), left, y)
    if routed:
        for step in range(int((right - left - 1.0) / 2.0) + 1):
            via(left + 0.7 + 2.0 * step, y + 0.5, "Metal1", "Metal2", columns=2, rows=1)
        track(net, y + 0.5, right)
    return y + 1.0


# OUTPUT ROWS
# Each output device is a row of groups of its own finger, and a replica unit
# of that finger sits between each two groups with a dummy on either side of
# it. Dummies of the same finger close the row's ends. The groups of 7, 7, 6
# and 7 fingers put the three units' centroid within 0.25 um of the device's.

def output_row(y, size, gate, source, drain, replica, rail, extra=()):
    dummy = (size, rail, rail, rail)
    items = [dummy]
    for index, fingers in enumerate(OUTPUT_GROUPS):
        if index:
            items += [dummy, (size, *replica), dummy]
        items.append((size, gate, source, drain, fingers))
    return row(y, items + [dummy, *extra])


# OUTPUT NMOS
# MNO and its replica units sit in an isolated p-well (the kit's isolbox) tied
# to VSSO, because the substrate is one net with VSS and would short VSSO to
# it. The replicas' sources reach VSS on their own track. The box's n-ring is
# tied to VDDO.

RING = 1.05        # isolbox well width
RING_METAL = 0.54  # centre line of its Metal1 ring, out from the well's inner edge
y = tie(0.0, "ptap1", "VSS") + 2.0
inner = y + RING
mno_top, extents = output_row(inner + 3.0, "MNO", "GN", "VSSO", "OUT", ("B", "VSS", "D"), "VSSO")[:2]
left, right = extents[0][0] - 1.5, extents[-1][1] + 1.5
strip(inner + 1.0, "ptap1", "VSSO", left + 1.0, right - 1.0)
box_height = mno_top + 0.5 - inner
place(pcell("isolbox", l=f"{right - left + 2 * RING:.2f}u", w=f"{box_height + 2 * RING:.2f}u",
            cont_ring="O", diode_layer="nil"), left, inner)
via(left - RING_METAL, inner - RING_METAL, "Metal1", "Metal2", rows=1)
track("VDDO", inner - RING_METAL, left - RING_METAL)
y = tie(inner + box_height + RING + 2.0, "ptap1", "VSS") + 1.5

# NMOS ROWS

y = row(y, [("MCN", "ZN", "SN", "GN"), ("MIN", "YN", "VSS", "ZN"), ("MBP2", "NBIAS", "VSS", "ZP"),
            ("MRA", "NBIAS", "VSS", "A"), ("MKP", "PQ", "ZP", "VDD")])[0]
y = tie(y, "ptap1", "VSS") + 1.5
NCASCODES = {"b": ("GNB", "BP1", "YP"), "f": ("GNB", "SN", "YN"), "g": ("GNB", "GS", "GNB"),
             "n": ("GNB", "RNS", "B"), "q": ("GNB", "RQS", "PQ")}
y = unit_row(y, "NCASC", mirrored("", "nqnq", "bfg", ""), NCASCODES, "VSS")
y = tie(y, "ptap1", "VSS") + 1.5

# The IB sinks and their NB diode share one row of 12 um units, mirrored about
# the centre, with the follower bias and the hold unit at the ends.
NUNITS = {"S": ("NB", "VSS", "SN"), "Y": ("NB", "VSS", "NB"), "N": ("NB", "VSS", "RNS"),
          "Q": ("NB", "VSS", "RQS"), "B": ("NB", "VSS", "BP1"), "G": ("GS", "VSS", "GS")}
y = unit_row(y, "NUNIT", mirrored("G", "SYNQSYSNQS", "S", "B"), NUNITS, "VSS")
y = tie(y, "ptap1", "VSS") + 1.5

# RESISTOR ARRAY
# Horizontal rppd segments: RX's two at the ends, RB's two interleaved with
# RR's four between them, all on one centroid, and a dummy on VSS at each end.
# Left ends carry the terminals and RR's lower link, right ends the upper
# links in Metal2 columns.

PATTERN = "dXRBRRBRXd"
TERMINALS = {1: "VDD", 2: "A", 3: "GP", 6: "GN", 7: "B", 8: "XS"}
LINKS = [(2, 4, 1.0), (5, 7, 1.0), (3, 6, 2.0), (1, 8, 3.0)]  # segments joined at their right ends, column offset
segment = pcell("rppd", w="1u", l=f"{SEGMENT}u")
pads = []
for index in range(len(PATTERN)):
    transform = place(segment, 1.0, y + 2.0 * index + 1.0, rotation=3).dcplx_trans
    pads.append(sorted((shape.dbbox().transformed(transform) for shape in segment.each_shape(LAYERS["Metal1"])),
                       key=lambda box: box.left))
for index, net in TERMINALS.items():
    pad = pads[index][0]
    via(pad.center().x, pad.center().y, "Metal1", "Metal2", rows=2)
    track(net, pad.center().y, pad.center().x)
rect("Metal1", pads[4][0].left, pads[4][0].bottom, pads[5][0].right, pads[5][0].top)
for first, second, offset in LINKS:
    column = pads[first][1].right + offset
    for index in (first, second):
        pad = pads[index][1]
        rect("Metal1", pad.left, pad.center().y - 0.2, column + 0.2, pad.center().y + 0.2)
        via(column, pad.center().y, "Metal1", "Metal2", rows=1)
    rect("Metal2", column - 0.2, pads[first][1].center().y, column + 0.2, pads[second][1].center().y)
upper = y + 2.0 * len(PATTERN) + 0.5
sequence.append(("row", RIGHT))
for pad in pads[0]:
    rect("Metal1", pad.left, y - 1.6, pad.right, pad.top)
for pad in pads[-1]:
    rect("Metal1", pad.left, pad.bottom, pad.right, upper + 0.5)
y = tie(upper, "ptap1", "VSS") + 1.5

# PMOS ROWS
# One n-well on VDD. XMCD is drawn as six rows of ten 10 um fingers at the
# bottom. The IB sources and their PQ diode share one row of 10 um units,
# mirrored about the centre as the sinks are.

well_bottom = y
y = tie(y + 1.0, "ntap1", "VDD") + 1.5
first = len(sequence)
for _ in range(MCD_ROWS):
    y = row(y, [("MCD", "D", "VDD", "VDD")])[0]
    y = tie(y, "ntap1", "VDD") + 1.5
PUNITS = {"S": ("PQ", "VDD", "SP"), "Q": ("PQ", "VDD", "RQD"), "R": ("PQ", "VDD", "RPS"),
          "N": ("PQ", "VDD", "BN1"), "G": ("PQ", "VDD", "GIS")}
y = unit_row(y, "PUNIT", mirrored("N", "SQRSSRQS", "S", "G"), PUNITS, "VDD")
y = tie(y, "ntap1", "VDD") + 1.5
PCASCODES = {"p": ("PCAS", "SP", "YP"), "b": ("PCAS", "BN1", "YN"), "g": ("PCAS", "GIS", "GNB"),
             "q": ("PCAS", "RQD", "PQ"), "r": ("PCAS", "RPS", "A")}
y = unit_row(y, "PCASC", mirrored("", "qrqr", "pbg", ""), PCASCODES, "VDD")
y = tie(y, "ntap1", "VDD") + 1.5
y = row(y, [("MCP", "ZP", "SP", "GP"), ("MIP", "YP", "VDD", "ZP"), ("MBN2", "PBIAS", "VDD", "ZN"),
            ("MGF", "PBIAS", "VDD", "GNB"), ("MRD", "PBIAS", "VDD", "D"), ("MX", "D", "XS", "NB")])[0]
y = tie(y, "ntap1", "VDD")
pmos_right = max(entry[1] for entry in sequence[first:] if entry[0] == "row")
sequence.append(("edge",))
rect("NWell", -2.0, well_bottom, pmos_right + 1.5, y + 1.0)

# OUTPUT PMOS
# MPO and its replica units share one n-well on VDDO, and the replicas'
# sources reach VDD on their own track. The ZN clamp XMKN sits beside it in a
# well of its own on ZN, whose tie shares the tie row's height and reaches its
# track in Metal1, because a second tie track there would cross MPO's.

well_bottom = y + 3.0
start = well_bottom + 1.0
tie_top = start + 1.0 + 1.5
mpo_top, extents, low = output_row(tie_top, "MPO", "GP", "VDDO", "OUT", ("A", "VDD", "A"), "VDDO",
                                   extra=[4.0, ("MKN", "GS", "ZN", "VSS")])
(mpo_left, mpo_right), (mkn_left, mkn_right) = (extents[0][0], extents[-2][1]), extents[-1]
strip(start, "ntap1", "VDDO", mpo_left - 0.5, mpo_right + 0.5)
strip(mpo_top, "ntap1", "VDDO", mpo_left - 0.5, mpo_right + 0.5)
strip(start, "ntap1", "ZN", mkn_left - 0.5, mkn_right + 1.5, routed=False)
rect("Metal1", mkn_right + 0.3, start + 0.5, mkn_right + 0.7, low["ZN"] + 0.2)
via(mkn_right + 0.5, low["ZN"], "Metal1", "Metal2", rows=1)
rect("NWell", mpo_left - 1.5, well_bottom, mpo_right + 1.5, mpo_top + 2.0)
rect("NWell", mkn_left - 1.5, well_bottom, mkn_right + 2.5, mpo_top)
y = mpo_top + 4.0

# MIM CAPACITORS
# Each plate comes down in its own metal to a via stack on a track below the
# capacitors: the bottom plate in Metal5, the top plate in TopMetal1.

levels = {net: y + PITCH * index for index, net in enumerate(net for cap in CAPS for net in cap[2:])}
y = max(levels.values()) + 3.0
x = 0.0
for name, side, top_plate, bottom_plate in CAPS:
    place(pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    rect("Metal5", x + 1.0, levels[bottom_plate] - 0.4, x + 3.0, y)
    via(x + 2.0, levels[bottom_plate], "Metal2", "Metal5", columns=2, rows=2)
    track(bottom_plate, levels[bottom_plate], x + 2.0)
    rect("TopMetal1", x + side - 4.0, levels[top_plate] - 1.0, x + side - 2.0, y + 1.0)
    via(x + side - 3.0, levels[top_plate], "Metal2", "TopMetal1", columns=2, rows=2)
    track(top_plate, levels[top_plate], x + side - 3.0)
    x += side + 5.0

# TIES BETWEEN ROWS

rights = [entry[1] if entry[0] == "row" else 0.0 for entry in sequence]
for index, entry in enumerate(sequence):
    if entry[0] == "tie":
        strip(*entry[1:], -1.0, max(rights[max(index - 1, 0):index + 2]) + 0.5)

# SPINES AND PORTS
# One Metal3 spine a net, left of the block, labelled at its top end.

PORTS = ["VDD", "VSS", "VDDO", "VSSO", "GP", "OUT", "NBIAS", "PBIAS", "PCAS"]
PROBES = ["D", "NB", "SP", "SN", "YP", "YN"]  # inner nets the loop benches step and read, labelled without pins
nets = unique([net for net, track_y, right in tracks])
LEFT = -4.0
for index, net in enumerate(nets):
    x = LEFT - 1.0 * index
    heights = [track_y for name, track_y, right in tracks if name == net]
    for track_y in heights:
        via(x, track_y, "Metal2", "Metal3", columns=2, rows=2)
    bottom, upper = min(heights) - 0.35, max(heights) + 0.35
    rect("Metal3", x - SPINE / 2, bottom, x + SPINE / 2, upper)
    if net in PORTS:
        rect("Metal3.pin", x - SPINE / 2, max(bottom, upper - 1.0), x + SPINE / 2, upper)
    if net in PORTS or net in PROBES:
        top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x, upper - 0.5)))
for net, track_y, right in tracks:
    x = LEFT - 1.0 * nets.index(net)
    rect("Metal2", x - 0.35, track_y - TRACK / 2, right, track_y + TRACK / 2)
missing = [port for port in PORTS + PROBES if port not in nets]
if missing:
    stop(f"ports without a track: {', '.join(missing)}")

# DEVICE TAGS
# Every MOS instance carries its schematic name in GDS property 1, which LVS
# ignores and scripts/placement.py reads. The name follows from the unit's
# gate, source and drain. Units of one family take its numbers (#) in placement
# order, and the units of one split device its letters. A unit with one net on
# all three is a dummy.

DEVICES = {  # gate, source, drain: schematic device
    ("GP", "VDDO", "OUT"): "XMPO", ("A", "VDD", "A"): "XMPR",
    ("GN", "VSSO", "OUT"): "XMNO", ("B", "VSS", "D"): "XMNR",
    ("ZN", "SN", "GN"): "XMCN", ("YN", "VSS", "ZN"): "XMIN", ("NBIAS", "VSS", "ZP"): "XMBP2",
    ("NBIAS", "VSS", "A"): "XMRA", ("PQ", "ZP", "VDD"): "XMKP",
    ("GNB", "BP1", "YP"): "XMBP1C", ("GNB", "SN", "YN"): "XMFN", ("GNB", "GS", "GNB"): "XMGB",
    ("GNB", "RNS", "B"): "XMRNC#", ("GNB", "RQS", "PQ"): "XMRQN#",
    ("NB", "VSS", "SN"): "XMSN#", ("NB", "VSS", "NB"): "XMY#", ("NB", "VSS", "RNS"): "XMRN#",
    ("NB", "VSS", "RQS"): "XMRQ#", ("NB", "VSS", "BP1"): "XMBP1", ("GS", "VSS", "GS"): "XMGS",
    ("D", "VDD", "VDD"): "XMCD",
    ("PQ", "VDD", "SP"): "XMSP#", ("PQ", "VDD", "RQD"): "XMRQB#", ("PQ", "VDD", "RPS"): "XMRP#",
    ("PQ", "VDD", "BN1"): "XMBN1", ("PQ", "VDD", "GIS"): "XMGI",
    ("PCAS", "SP", "YP"): "XMFP", ("PCAS", "BN1", "YN"): "XMBN1C", ("PCAS", "GIS", "GNB"): "XMGIC",
    ("PCAS", "RQD", "PQ"): "XMRQC#", ("PCAS", "RPS", "A"): "XMRPC#",
    ("ZP", "SP", "GP"): "XMCP", ("YP", "VDD", "ZP"): "XMIP", ("PBIAS", "VDD", "ZN"): "XMBN2",
    ("PBIAS", "VDD", "GNB"): "XMGF", ("PBIAS", "VDD", "D"): "XMRD", ("D", "XS", "NB"): "XMX",
    ("GS", "ZN", "VSS"): "XMKN",
}

for roles in unique(roles for instance, roles in placed):
    units = [instance for instance, unit_roles in placed if unit_roles == roles]
    device = "dummy" if len(set(roles)) == 1 else DEVICES.get(roles)
    if device is None:
        stop(f"no schematic device has gate, source and drain {', '.join(roles)}")
    for index, instance in enumerate(units):
        if device.endswith("#"):
            name = device[:-1] + str(index + 1)
        elif len(units) > 1 and device != "dummy":
            name = device + chr(ord("A") + index)
        else:
            name = device
        instance.set_property(1, name)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"jonbuf_out.py: wrote {output}")
