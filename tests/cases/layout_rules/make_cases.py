"""Generates the GDS cases of tests/test_layout_rules.py into the folder given on the command line."""
import random
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


# SHAPES (layer, x1, y1, x2, y2 in um)

def tie(x, y):
    return [("Activ", x, y, x + 2, y + 2), ("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2)]


def base():
    return tie(0, 0) + [("Activ", 0, 17, 2, 19), ("Metal1", 0, -6, 2, -5)]


def pair(layer, width, length, space, run=None, x=0.0, y=0.0):
    offset = length - (length if run is None else run)
    second = x + width + space
    return [(layer, x, y, x + width, y + length),
            (layer, second, y + offset, second + width, y + offset + length)]


# PASSING GEOMETRY
PASSING = {
    "metal1_rule": pair("Metal1", 0.5, 2, 0.22, y=30),
    "metal1_narrow": pair("Metal1", 0.25, 2, 0.20, x=10, y=30),
    "metal1_short_run": pair("Metal1", 0.5, 3, 0.20, run=0.8, x=20, y=30),
    "metal3_rule": pair("Metal3", 0.5, 2, 0.24, y=40),
    "metal3_narrow": pair("Metal3", 0.35, 2, 0.22, x=10, y=40),
    "metal2_medium": pair("Metal2", 6, 12, 0.5, x=30, y=50),
    "metal2_wide_short_run": pair("Metal2", 12, 12, 0.5, run=8, x=50, y=50),
    "metal2_wide_rule": pair("Metal2", 12, 12, 0.6, y=50),
    "topmetal2_rule": pair("TopMetal2", 6, 60, 5.0, y=100),
    "topmetal2_short_run": pair("TopMetal2", 6, 60, 4.0, run=40, x=40, y=100),
}
WELL_DEVICES = [("NWell", 40, -5, 80, 20), ("Activ", 60, 0, 62, 2)] + tie(45, 0)

# FAILING GEOMETRY
FAILING = {
    "latchup_far": [("Activ", 27, 0, 29, 2)],
    "latchup_partial": [("Activ", 7, 0, 37, 1)],
    "metal1_close": pair("Metal1", 0.5, 2, 0.20, y=30),
    "metal3_close": pair("Metal3", 0.5, 2, 0.22, y=40),
    "metal2_wide_close": pair("Metal2", 12, 12, 0.5, y=50),
    "topmetal2_close": pair("TopMetal2", 6, 60, 4.0, y=100),
}


def cases():
    layouts = {"clean": base() + WELL_DEVICES + sum(PASSING.values(), [])}
    layouts.update({name: base() + shapes for name, shapes in PASSING.items()})
    layouts.update({name: base() + shapes for name, shapes in FAILING.items()})
    layouts["latchup_well_tie"] = [("NWell", -5, -5, 5, 5), ("Activ", 12, 0, 14, 2), ("Metal1", 0, -8, 2, -7)] + tie(0, 0)
    layouts["no_activ"] = PASSING["metal1_rule"]
    layouts["no_metal"] = base()[:-1]
    return layouts


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, x1, y1, x2, y2 in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    for name, shapes in cases().items():
        write(folder / f"{name}.gds", {"case": shapes})
    write(folder / "two_tops.gds", {"first": base(), "second": base()})

    # Broken files
    (folder / "garbled.gds").write_bytes(random.Random(7).randbytes(4096))
    whole = (folder / "clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])


if __name__ == "__main__":
    main()
