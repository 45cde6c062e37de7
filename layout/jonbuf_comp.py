import os
import sys

import pya

KITS = {"ihp-sg13g2": ("SG13_dev", "sg13g2")}  # kit folder: PCell library, technology

# SIZES
MILLER = 46.2      # XCCN and XCCP side, 3.2 pF each
FILTER = 44.7      # XCF side, 3 pF
RZN = (2.0, 1.3)   # XRZN width, length: 200 Ohm
RZP = (1.0, 5.5)   # XRZP width, length: 1.5 kOhm
RF = (0.5, 96.0)   # XRFA to XRFD width, length: 50 kOhm each
RF_PITCH = 1.5     # filter segment pitch
GAP = 8.0          # between the Miller capacitors' bottom plates
PLATE = 0.6        # Metal5 bottom plate beyond the MIM


def stop(message):
    sys.stderr.write(f"jonbuf_comp.py: {message}\n")
    sys.exit(1)


# KIT

kit = globals().get("kit", "ihp-sg13g2")
output = globals().get("output", "build/gds/jonbuf_comp.gds")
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
top = layout.create_cell("jonbuf_comp")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Metal1": (8, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}.items()}


def pcell(name, **params):
    cell = layout.create_cell(name, library, params)
    if cell is None:
        stop(f"PCell {name} not found in {library}")
    return cell


def snap(value):
    return round(value / 0.01) * 0.01


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(x, y, bottom, upper, columns=2, rows=2, top_columns=1, top_rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                vt1_columns=top_columns, vt1_rows=top_rows), x, y)


def port(net, x, y):
    rect("Metal3", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    rect("Metal3.pin", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    top.shapes(LAYERS["Metal3.text"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


def resistor(w, l, x, y):
    place(pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), x, y)
    return y - 0.28, y + l + 0.28  # lower and upper contact centres


# CAPACITORS
# One column, bottom to top: XCCP, the gap with the nulling resistors, XCCN,
# XCF. The Miller capacitors' top plates (TopMetal1) are OUT and their bottom
# plates (Metal5) CZN and CZP, so the plates' capacitance to the substrate
# loads the resistor ends, not the output. XCF keeps PCASF on its top plate,
# and its bottom plate on VSS carries the substrate capacitance.

gap_bottom = MILLER + PLATE
gap_top = gap_bottom + GAP
xccn_y = gap_top + PLATE
xcf_y = xccn_y + MILLER + 2 * PLATE + 1.0
place(pcell("cmim", w=f"{MILLER}u", l=f"{MILLER}u"), 0.0, 0.0)
place(pcell("cmim", w=f"{MILLER}u", l=f"{MILLER}u"), 0.0, xccn_y)
place(pcell("cmim", w=f"{FILTER}u", l=f"{FILTER}u"), 0.0, xcf_y)

# OUTPUT
# A TopMetal1 strap crosses the gap from plate to plate, with the OUT pin
# halfway.

out_x, out_y = MILLER / 2, (gap_bottom + gap_top) / 2
rect("TopMetal1", out_x - 2.0, MILLER - 1.0, out_x + 2.0, xccn_y + 1.0)
via(out_x, out_y, "Metal3", "TopMetal1", top_columns=2, top_rows=2)
port("OUT", out_x, out_y)

# NULLING RESISTORS
# XRZN hangs below XCCN and XRZP stands on XCCP, each reaching its bottom plate
# through a Metal5 tab, with DPB and DNB pinned on the far contacts.

rzn_x = 0.0
czn_y = gap_top - 1.0
dpb_y, _ = resistor(*RZN, rzn_x, czn_y - 0.28 - RZN[1])
via(rzn_x + RZN[0] / 2, czn_y, "Metal1", "Metal5")
rect("Metal5", rzn_x + 0.5, czn_y, rzn_x + RZN[0] - 0.5, xccn_y)
via(rzn_x + RZN[0] / 2, dpb_y, "Metal1", "Metal3")
port("DPB", rzn_x + RZN[0] / 2, dpb_y)

rzp_x = rzn_x + RZN[0] + 2.0
czp_y, dnb_y = resistor(*RZP, rzp_x, gap_bottom + 1.08)
via(rzp_x + RZP[0] / 2, czp_y, "Metal1", "Metal5")
rect("Metal5", rzp_x + 0.15, MILLER, rzp_x + RZP[0] - 0.15, czp_y)
via(rzp_x + RZP[0] / 2, dnb_y, "Metal1", "Metal3")
port("DNB", rzp_x + RZP[0] / 2, dnb_y)

# SUBSTRATE TIE
# One ptap1 strip runs the height of the column between the capacitors and the
# filter, on VSS. XCF's bottom plate reaches it through a Metal5 tab.

tie_x = -2.6
tie_top = xcf_y + FILTER
place(pcell("ptap1", w="1u", l=f"{tie_top:.2f}u"), tie_x, 0.0)
via(tie_x + 0.5, xcf_y + FILTER / 2, "Metal1", "Metal5")
rect("Metal5", tie_x + 0.5, xcf_y + FILTER / 2 - 0.4, 0.0, xcf_y + FILTER / 2 + 0.4)
via(tie_x + 0.5, gap_bottom + 1.5, "Metal1", "Metal3")
port("VSS", tie_x + 0.5, gap_bottom + 1.5)

# GATE FILTER
# XRFA to XRFD stand left of the tie, XRFA outermost, joined at alternate ends
# in Metal1. Their tops are level with XCF's, so PCAS leaves from the outer
# segment and PCASF climbs beside XCF to its top plate.

rf_w, rf_l = RF
rf_y = tie_top - rf_l
rf_x = [tie_x - 1.0 - rf_w - RF_PITCH * (3 - index) for index in range(4)]
for x in rf_x:
    lower, upper = resistor(rf_w, rf_l, x, rf_y)
for first, second, contact in [(0, 1, lower), (1, 2, upper), (2, 3, lower)]:
    rect("Metal1", rf_x[first] + 0.02, contact - 0.15, rf_x[second] + rf_w - 0.02, contact + 0.15)

via(rf_x[0] + rf_w / 2, upper, "Metal1", "Metal3")
port("PCAS", rf_x[0] + rf_w / 2, upper)

pcasf_x = rf_x[3] + rf_w / 2
via(pcasf_x, upper, "Metal1", "TopMetal1", top_columns=2, top_rows=2)
rect("TopMetal1", pcasf_x, upper - 1.0, 2.0, upper + 1.0)
port("PCASF", pcasf_x, upper)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"jonbuf_comp.py: wrote {output}")
