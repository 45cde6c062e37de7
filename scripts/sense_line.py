"""Prints the datasheet's sense-line table from a signoff sim run of the ac bench over rline and cload."""
import re
import sys
from pathlib import Path

from scripts.measure import MeasureError, number, read_text

MARGIN = 55.0  # deg, the phase_margin_sense_line row
FOLDER = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d_\d+c)_cload_(?P<cload>[\d.]+)p_rline_(?P<rline>[\d.]+)$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def phase_margin(folder):
    """pm_deg as scripts.measure.ac printed it into the run's post.log."""
    found = [number(match[2], f"{folder}, pm_deg") for line in read_text(folder / "post.log").splitlines()
             if (match := PRINTED.match(line)) and match[1] == "pm_deg"]
    if len(found) != 1:
        raise MeasureError(f"{folder / 'post.log'} holds {len(found)} pm_deg lines, not one")
    return found[0]


def read_runs(root):
    """{(rline in Ohm, cload in pF): {corner: phase margin in deg}} from every run folder."""
    folders = sorted(path for path in (Path(root) / "spec" / "ac").glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"no run folder of the ac bench under {root}")
    grid = {}
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match:
            raise MeasureError(f"run folder {folder.name} names no corner, cload and rline")
        point = (float(match["rline"]), float(match["cload"]))
        grid.setdefault(point, {})[match["corner"]] = phase_margin(folder)
    corners = {tuple(sorted(margins)) for margins in grid.values()}
    if len(corners) != 1:
        raise MeasureError("the runs do not cover every point at the same corners")
    return grid, list(corners.pop())


def largest(grid, corners):
    """For each rline, the largest cload whose margin holds MARGIN at every corner, with all smaller ones too."""
    result = {}
    for rline in sorted({rline for rline, _ in grid}):
        loads = sorted(cload for line, cload in grid if line == rline)
        held = None
        for cload in loads:
            if min(grid[(rline, cload)][corner] for corner in corners) < MARGIN:
                break
            held = cload
        result[rline] = held
    return result


def table(grid, corners):
    best = largest(grid, corners)
    lines = ["| Sense line (Ohm) | Largest far-end capacitance (pF) | " + " | ".join(f"Phase margin at {corner} (deg)" for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for rline, cload in best.items():
        if cload is None:
            lines.append(f"| {rline:g} | none of the runs | " + " | ".join("" for _ in corners) + " |")
        else:
            lines.append(f"| {rline:g} | {cload:g} | " + " | ".join(f"{grid[(rline, cload)][corner]:.1f}" for corner in corners) + " |")
    lines += ["", "| Sense line (Ohm) | Far-end capacitance (pF) | " + " | ".join(corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for rline, cload in sorted(grid):
        lines.append(f"| {rline:g} | {cload:g} | " + " | ".join(f"{grid[(rline, cload)][corner]:.1f}" for corner in corners) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: python3 -m scripts.sense_line RUN_FOLDER")
        print(table(*read_runs(sys.argv[1])))
    except MeasureError as error:
        print(f"sense_line: {error}", file=sys.stderr)
        sys.exit(1)
