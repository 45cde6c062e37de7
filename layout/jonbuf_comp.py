import os
import sys

import pya

KITS = {"ihp-sg13g2": ("SG13_dev", "sg13g2")}  # kit folder: PCell library, technology

# SIZES
CAP = 62.0         # XCC side, 5.8 pF
RZ_W = 2.0         # XRZ width
RZ_L = 0.5         # XRZ length, 100 Ohm
TIE_L = 3.0        # substrate tie length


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
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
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


# MILLER CAPACITOR
# The top plate (TopMetal1) is OUT and the bottom plate (Metal5) is CZ, so the
# plate's capacitance to the substrate loads the resistor end, not the output.

place(pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), 0.0, 0.0)

out_x, out_y = CAP + 4.0, CAP / 2
rect("TopMetal1", CAP - 2.0, out_y - 2.0, out_x + 1.0, out_y + 2.0)
via(out_x, out_y, "Metal3", "TopMetal1", top_columns=2, top_rows=2)
port("OUT", out_x, out_y)

# NULLING RESISTOR
# XRZ stands left of the capacitor, CZ at its upper contact and DPB at its
# lower one. The bottom plate reaches it through a Metal5 tab.

rz_x, rz_y = -6.0, 4.0
place(pcell("rppd", w=f"{RZ_W}u", l=f"{RZ_L}u", b="0"), rz_x, rz_y)

cz_x, cz_y = -2.0, rz_y + RZ_L + 0.28
rect("Metal5", cz_x - 0.5, cz_y - 0.5, 0.0, cz_y + 0.5)
via(cz_x, cz_y, "Metal1", "Metal5")
rect("Metal1", rz_x, cz_y - 0.4, cz_x + 0.4, cz_y + 0.4)

dpb_x, dpb_y = rz_x + RZ_W / 2, rz_y - 2.5
rect("Metal1", rz_x + 0.02, dpb_y, rz_x + RZ_W - 0.02, rz_y - 0.15)
via(dpb_x, dpb_y, "Metal1", "Metal3")
port("DPB", dpb_x, dpb_y)

# SUBSTRATE TIE
# XRZ's bulk terminal is the substrate, tied to VSS beside it.

tie_x = rz_x - 3.0
place(pcell("ptap1", w="1u", l=f"{TIE_L}u"), tie_x, rz_y)
via(tie_x + 0.5, rz_y + TIE_L / 2, "Metal1", "Metal3")
rect("Metal3", tie_x - 0.3, rz_y + TIE_L / 2, tie_x + 1.3, dpb_y - 0.8)
port("VSS", tie_x + 0.5, dpb_y)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"jonbuf_comp.py: wrote {output}")
