import argparse
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
LATCHUP_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 256
SPACING_RULES = [  # name, layer, width above, run above, space (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN = 5


class LayoutError(Exception):
    pass


def load(path, top):
    if not path.is_file():
        raise LayoutError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError("not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS ({error})")

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, name one with --top")
    return layout, tops[0]


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def centres(region, dbu):
    points = []
    for polygon in list(region.each())[:SHOWN]:
        centre = polygon.bbox().center()
        points.append(f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    return points


def latchup(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError("no Activ (1/0), so LU.b cannot be judged")

    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    psd = flat(layout, cell, PSD)
    nplus = activ.not_(psd + flat(layout, cell, NSD_BLOCK)).not_(wells)
    ties = activ.and_(psd).not_(wells)

    # Vertices lie on the 20 um circle, so the reach falls short by at most 1.5 nm and is never too long.
    radius = round(LATCHUP_REACH / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    # Any part beyond the reach counts, whereas the kit's deck passes an N+ shape that merely touches it.
    beyond = nplus.not_(ties.minkowski_sum(circle))
    offenders = nplus.interacting(beyond)
    note = "no N+ Activ outside NWell" if nplus.is_empty() else ""
    return offenders.count(), centres(beyond, dbu), note


def spacing(layout, cell, layer, width, run, space):
    dbu = layout.dbu
    metal = flat(layout, cell, METALS[layer])
    if metal.is_empty():
        return 0, [], f"no {layer}"

    source = metal.not_(flat(layout, cell, IND)) if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)

    # Shielding is off because a line's own edge lies on its wide part and hides the pair. The kit's deck keeps
    # shielding on and so misses two wide lines that are too close.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                   round(run / dbu) + 1, None, False)
    markers = pairs.polygons().merged()
    return markers.count(), centres(markers, dbu), ""


def report(name, rule, count, points, note):
    line = f"{name}: {rule} {count} violation{'' if count == 1 else 's'}"
    if points:
        line += " at " + " ".join(points)
    if note:
        line += f" ({note})"
    print(line)


def check(path, top):
    name = str(path)
    try:
        layout, cell = load(path, top)
    except LayoutError as error:
        print(f"{name}: FAIL {error}")
        return False

    passed = True
    try:
        count, points, note = latchup(layout, cell)
        report(name, "LU.b", count, points, note)
        passed = count == 0
    except LayoutError as error:
        print(f"{name}: LU.b not measured, {error}")
        passed = False

    if all(flat(layout, cell, spec).is_empty() for spec in METALS.values()):
        print(f"{name}: wide-metal spacing not measured, no Metal1 to TopMetal2 shapes")
        return False
    for rule, layer, width, run, space in SPACING_RULES:
        count, points, note = spacing(layout, cell, layer, width, run, space)
        report(name, rule, count, points, note)
        passed = passed and count == 0
    return passed


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--top", help="top cell, when the file has more than one")
    arguments = parser.parse_args()

    results = [check(path, arguments.top) for path in arguments.gds]
    print("layout rules: " + ("pass" if all(results) else "fail"))
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
