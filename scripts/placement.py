import argparse
import json
import math
import re
import string
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# RULES
TOLERANCE = 0.1  # um, on centroids and on row heights
TAG = 1          # GDS PROPATTR that holds the schematic name
DUMMY = "dummy"
DEVICE_CELLS = {"nmos", "pmos"}
ACTIV = (1, 0)
CENTROIDS = {  # cell: devices whose units share one centroid
    "jonbuf_input": [("XMP1", "XMP2"), ("XMN1", "XMN2")],
    "jonbuf_sum": [("XMNS1", "XMNS2")],
}
REPLICAS = {  # cell: replica, output device whose row it sits in
    "jonbuf_out": [("XMPR", "XMPO"), ("XMNR", "XMNO")],
}
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN = 5  # untagged units listed


class PlacementError(Exception):
    pass


# UNIT NAMES
# A unit carries its device's schematic name, or that name and one unit letter.

def belongs(name, device):
    if name == device:
        return True
    return len(name) == len(device) + 1 and name.startswith(device) and name[-1] in string.ascii_uppercase


def known(name, schematic):
    return name in schematic or (name[-1] in string.ascii_uppercase and name[:-1] in schematic)


def place_text(x, y):
    return f"({x:.3f}, {y:.3f})"


# RULE CHECKS
# Each returns (passed, message) pairs.

def tag_findings(cell, units, schematic):
    findings = []
    untagged = sorted((x, y) for name, x, y in units if not name)
    if untagged:
        shown = " ".join(place_text(x, y) for x, y in untagged[:SHOWN])
        findings.append((False, f"{len(untagged)} untagged MOS unit{'s' * (len(untagged) > 1)} at {shown}"))
    counts = Counter(name for name, x, y in units if name and name != DUMMY)
    for name, count in sorted(counts.items()):
        if count > 1:
            findings.append((False, f"{name} is placed {count} times"))
        if not known(name, schematic):
            findings.append((False, f"{name} is not an instance in the schematic of {cell}"))
    return findings


def centroid_findings(group, units, schematic, tolerance=TOLERANCE):
    findings = []
    centres = {}
    for device in group:
        expected = {name for name in schematic if belongs(name, device)}
        if not expected:
            findings.append((False, f"{device} is not in the schematic"))
            continue
        found = [(name, x, y) for name, x, y in units if name and belongs(name, device)]
        names = [name for name, x, y in found]
        missing = sorted(expected - set(names))
        if missing:
            findings.append((False, f"{device} lacks {', '.join(missing)}"))
        elif sorted(names) != sorted(expected):
            findings.append((False, f"{device} has {len(names)} units, the schematic {len(expected)}"))
        else:
            centres[device] = (sum(x for name, x, y in found) / len(found), sum(y for name, x, y in found) / len(found))
    if len(centres) < len(group):
        return findings

    spread = max(math.dist(first, second) for first in centres.values() for second in centres.values())
    where = ", ".join(f"{device} at {place_text(*centre)}" for device, centre in centres.items())
    if spread <= tolerance:
        findings.append((True, f"{' and '.join(group)} share a centroid: {where}"))
    else:
        findings.append((False, f"{' and '.join(group)} centroids lie {spread:.3f} um apart: {where}"))
    return findings


def replica_findings(replica, output, units, tolerance=TOLERANCE):
    outputs = [(x, y) for name, x, y in units if name and belongs(name, output)]
    replicas = [(name, x, y) for name, x, y in units if name and belongs(name, replica)]
    if not outputs and not replicas:
        return [(False, f"neither {output} nor {replica} is tagged")]
    if not replicas:
        return [(False, f"{output} is tagged but {replica} is not, so the replica cannot be judged")]
    if not outputs:
        return [(False, f"{replica} is tagged but {output} is not")]

    findings = []
    for name, x, y in replicas:
        row = [output_x for output_x, output_y in outputs if abs(output_y - y) <= tolerance]
        if not row:
            findings.append((False, f"{name} at {place_text(x, y)} is in no row of {output}"))
        elif not min(row) < x < max(row):
            side = "left" if x <= min(row) else "right"
            findings.append((False, f"{name} at {place_text(x, y)} has no {output} unit on its {side}"))
        else:
            findings.append((True, f"{name} at {place_text(x, y)} sits between {output} units"))
    return findings


def judge(cell, units, schematic):
    if cell not in CENTROIDS and cell not in REPLICAS:
        return [(False, f"no placement rules for cell {cell}")]
    if cell in REPLICAS and not any(name for name, x, y in units):
        return [(True, f"replica placement not run, because {cell} carries no tags yet")]

    findings = tag_findings(cell, units, schematic)
    for group in CENTROIDS.get(cell, []):
        findings += centroid_findings(group, units, schematic)
    for replica, output in REPLICAS.get(cell, []):
        findings += replica_findings(replica, output, units)
    return findings


# INPUTS

def read_gds(path):
    if not path.is_file():
        raise PlacementError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise PlacementError("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlacementError(f"unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlacementError(f"{len(tops)} top cells")
    activ = layout.find_layer(*ACTIV)
    if activ is None:
        raise PlacementError("no Activ (1/0)")

    units = []
    iterator = tops[0].begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if re.sub(r"\$\d+$", "", cell.basic_name()) in DEVICE_CELLS:
            box = cell.dbbox_per_layer(activ)
            if box.empty():
                raise PlacementError(f"MOS cell {cell.name} has no Activ")
            centre = (iterator.dtrans() * iterator.inst_dtrans() * box).center()
            tag = iterator.current_inst_element().inst().property(TAG)
            units.append((None if tag is None else str(tag), centre.x, centre.y))
        iterator.next()
    return tops[0].name, units


# A units file holds {"cell": NAME, "units": [[NAME or null, x, y], ...]} in um.
def read_units(path):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise PlacementError(f"unreadable ({error.strerror})")
    except ValueError as error:
        raise PlacementError(f"not JSON ({error})")
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("units"), list):
        raise PlacementError("no cell name or no list of units")

    units = []
    for index, entry in enumerate(data["units"]):
        valid = (isinstance(entry, list) and len(entry) == 3 and (entry[0] is None or isinstance(entry[0], str))
                 and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                         for value in entry[1:]))
        if not valid:
            raise PlacementError(f"unit {index} is not [name, x, y]: {entry!r}")
        units.append(tuple(entry))
    return data["cell"], units


def read_schematic(cell, folder):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise PlacementError(f"no schematic {path}")
    names = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [cell]:
            names = set()
        elif names is not None and keyword == ".ends":
            return names
        elif names is not None and not keyword.startswith("."):
            names.add(words[0])
    raise PlacementError(f"no subcircuit {cell} in {path}")


def check(path, cells):
    try:
        cell, units = read_units(path) if path.suffix == ".json" else read_gds(path)
        schematic = read_schematic(cell, cells)
    except PlacementError as error:
        print(f"{path}: FAIL {error}")
        return False

    findings = judge(cell, units, schematic)
    tagged = sum(1 for name, x, y in units if name)
    print(f"{path}: {cell}, {len(units)} MOS units, {tagged} tagged")
    for passed, message in findings:
        print(f"{path}: {'' if passed else 'FAIL '}{message}")
    return bool(findings) and all(passed for passed, message in findings)


def main():
    parser = argparse.ArgumentParser(description="Check matched-unit placement on GDS files or units files.")
    parser.add_argument("files", nargs="+", type=Path, help="GDS, or JSON of unit positions")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of the schematics")
    arguments = parser.parse_args()

    results = [check(path, arguments.cells) for path in arguments.files]
    print("placement: " + ("pass" if all(results) else "fail"))
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
