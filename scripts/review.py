import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from scripts.measure import MeasureError, number, read_text, read_wave

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "review"
KINDS = ("op", "iq", "sweep", "poles")
EDGE = 0.2  # V, input levels kept from each rail
CAPACITOR_VDS = 1e-6  # V
CAPACITOR_IDS = 1e-12  # A
MARGIN_MV = 50.0  # VDS - VDSsat flag
ROW_STEP = 0.05  # V, spacing of the printed sweep rows
LEVEL_TOLERANCE = 1e-3  # V
QUANTITIES = ("ids", "vgs", "vds", "vdss", "vth", "gm", "gds")
NETS = (("dna", "Fold node DNA", "gm + gmb of XSUM.XMPC1"),
        ("dnb", "Fold node DNB", "gm + gmb of XSUM.XMPC2"),
        ("dpa", "Fold node DPA", "gm + gmb of XSUM.XMNC1"),
        ("dpb", "Fold node DPB", "gm + gmb of XSUM.XMNC2"),
        ("xl", "Mirror node XL", "gm of XSUM.XMNS1"))


# SIGNOFF SIM COMMAND

class CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"the signoff sim command does not parse: {message}")


@dataclass
class Command:
    text: str
    kind: str
    bench: str
    out: Path
    corners: list
    at: list


def read_command(text):
    words = shlex.split(text)
    if words[:2] != ["signoff", "sim"]:
        raise MeasureError(f"'{text}' is not a signoff sim command")
    parser = CommandParser(prog="signoff sim", add_help=False)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner")
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--out")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j")
    parser.add_argument("-D", action="append", default=[])
    parser.add_argument("--samples")
    parser.add_argument("--seed")
    args = parser.parse_args(words[2:])

    if len(args.benches) != 1 or not args.benches[0].startswith("review_"):
        raise MeasureError(f"'{text}' must run exactly one review bench")
    kind = args.benches[0].removeprefix("review_")
    if kind not in KINDS:
        raise MeasureError(f"review_{kind} is not a review bench ({', '.join(KINDS)})")
    if not args.schematic:
        raise MeasureError(f"'{text}' needs --schematic, because the results name devices of the schematic")
    if not args.out:
        raise MeasureError(f"'{text}' needs --out, so that its run folders are known")
    if args.at and not args.corner:
        raise MeasureError(f"'{text}' sets --at, so it must name its corners with --corner")
    corners = args.corner.split(",") if args.corner else []
    return Command(text, kind, args.benches[0], Path(args.out), corners, args.at)


# RUN FOLDERS

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def read_figures(path):
    """Every 'name = number' line that the deck printed, each name once."""
    found = {}
    for line in read_text(path).splitlines():
        if "transient op" in line.lower():
            raise MeasureError(f"{path}: the operating point fell back to a transient")
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        found[name] = number(value, f"{path}, {name}")
    return found


def figure(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: the deck printed no {name}")
    return figures[name]


@dataclass
class Run:
    folder: Path
    corner: str
    figures: dict


def corner_of(name, corners):
    if not corners:
        return name
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise MeasureError(f"run folder {name} belongs to none of the corners {', '.join(corners)}")
    return max(matches, key=len)


def read_runs(command):
    base = command.out if command.out.is_absolute() else ROOT / command.out
    folders = sorted(path for path in (base / "spec" / command.bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{base} holds no run of {command.bench}")
    return [Run(folder, corner_of(folder.name, command.corners), read_figures(folder / "run.log")) for folder in folders]


def level_label(vin, supply):
    """File suffix and words for an input level."""
    for label, level, words in (("low", EDGE, f"{EDGE:g} V"),
                                ("mid", supply / 2, f"mid-supply ({supply / 2:.3f} V)"),
                                ("high", supply - EDGE, f"VDD - {EDGE:g} V ({supply - EDGE:.3f} V)")):
        if abs(vin - level) < LEVEL_TOLERANCE:
            return label, words
    return f"{vin:.3f}".replace(".", "v"), f"{vin:.3f} V"


def supply_suffix(command, supply):
    if any(setting.startswith("vdd=") for setting in command.at):
        return "_" + f"{supply:.2f}".replace(".", "v")
    return ""


# OPERATING POINT

@dataclass
class Device:
    name: str
    model: str
    values: dict

    @property
    def pmos(self):
        return "pmos" in self.model.split(":")[-1].lower()

    @property
    def label(self):
        # n.x1.xout.xmpo.nsg13_lv_pmos is XOUT.XMPO: the device letter, the bench's X1
        # and the kit's own device inside its subcircuit are left out.
        parts = self.name.split(".")
        return ".".join(parts[2:-1]).upper() if len(parts) > 3 else self.name.upper()


def is_mos(model):
    kind = model.split(":")[-1].lower()
    return ("nmos" in kind) != ("pmos" in kind)


def read_devices(path):
    """MOS devices from ngspice's 'show' listing (set altshow)."""
    devices = []
    name = model = None
    values = {}

    def close():
        if name is None:
            return
        if model is None:
            raise MeasureError(f"{path}: {name} has no model line")
        if is_mos(model):
            missing = [quantity for quantity in QUANTITIES if quantity not in values]
            if missing:
                raise MeasureError(f"{path}: {name} has no {', '.join(missing)}")
            devices.append(Device(name, model, {quantity: number(values[quantity], f"{path}, {name} {quantity}")
                                                 for quantity in QUANTITIES}))

    for row, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and line.endswith(":") and not line.startswith(" "):
            close()
            name, model, values = words[0][:-1], None, {}
        elif name is not None and len(words) == 3 and words[:2] == ["model", "="]:
            model = words[2]
        elif name is not None and model is not None and len(words) == 2:
            values[words[0]] = words[1]
        else:
            raise MeasureError(f"{path}, line {row}: cannot read '{line.strip()}'")
    close()
    if not devices:
        raise MeasureError(f"{path} lists no MOS device")
    return devices


def device_row(device):
    values = device.values
    magnitude = abs if device.pmos else (lambda value: value)
    ids = magnitude(values["ids"])
    vds = magnitude(values["vds"])
    vdss = magnitude(values["vdss"])
    return {
        "label": device.label,
        "type": "PMOS" if device.pmos else "NMOS",
        "ids": ids,
        "vgs": magnitude(values["vgs"]),
        "vth": magnitude(values["vth"]),
        "vds": vds,
        "vdss": vdss,
        "margin_mv": 1e3 * (vds - vdss),
        "gm": values["gm"],
        "gds": values["gds"],
        "gm_id": values["gm"] / ids if ids > 0 else math.nan,
    }


def is_capacitor(row):
    """A device whose drain and source sit together and which carries no current (XMCD, dummies)."""
    return abs(row["vds"]) < CAPACITOR_VDS and abs(row["ids"]) < CAPACITOR_IDS


def smallest_margin(rows):
    return min((row for row in rows if not is_capacitor(row)), key=lambda row: row["margin_mv"])


def low_margins(rows, limit=MARGIN_MV):
    return sorted((row for row in rows if row["margin_mv"] < limit and not is_capacitor(row)),
                  key=lambda row: row["margin_mv"])


# INPUT SWEEP

def window(vin, values, low, high):
    pairs = [(level, value) for level, value in zip(vin, values) if low - 1e-6 <= level <= high + 1e-6]
    if len(pairs) < 2:
        raise MeasureError(f"fewer than two sweep points from {low:g} V to {high:g} V")
    return pairs


def gm_dip(vin, gm, low, high):
    """How far the smallest total gm in the window lies below the window's mean."""
    pairs = window(vin, gm, low, high)
    location, minimum = min(pairs, key=lambda pair: pair[1])
    mean = sum(value for _, value in pairs) / len(pairs)
    if mean <= 0:
        raise MeasureError("the mean gm over the window is not positive")
    return {"minimum": minimum, "location": location, "mean": mean, "dip": 1 - minimum / mean}


def largest_error(vin, error, low, high):
    return max(window(vin, error, low, high), key=lambda pair: abs(pair[1]))


# RESULT FILES

def fixed(value, digits):
    return "n/a" if not math.isfinite(value) else f"{round(value, digits) + 0.0:.{digits}f}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def provenance(command, runs, where):
    if len(runs) == 1:
        folders = f"the run folder is {relative(runs[0].folder)}"
    else:
        folders = f"the run folders are under {relative(runs[0].folder.parent)}"
    return (f"Made by `{command.text}` on the schematic netlists with the kit's models, {where}. "
            f"The deck is benches/review/{command.kind}.sp, and {folders}.")


def add_result(files, name, lines):
    if name in files:
        raise MeasureError(f"two runs would both write {name}")
    files[name] = lines


def write_results(results, files):
    results.mkdir(parents=True, exist_ok=True)
    for name, lines in files.items():
        path = results / name
        path.write_text("\n".join(lines).rstrip() + "\n")
        print(f"wrote {relative(path)}")


def report_op(command, runs):
    files = {}
    for run in runs:
        where = relative(run.folder)
        supply = figure(run.figures, "supply_v", where)
        vin = figure(run.figures, "vin", where)
        label, level = level_label(vin, supply)
        name = f"op_{run.corner}_{label}{supply_suffix(command, supply)}.md"

        rows = sorted((device_row(device) for device in read_devices(run.folder / "devices.txt")), key=lambda row: row["label"])
        low = low_margins(rows)
        worst = smallest_margin(rows)
        lines = [
            f"# Operating point at {run.corner}, input at {level}",
            "",
            provenance(command, [run], f"at {run.corner} with VDD = {supply:g} V"),
            "",
            "Every MOS device that ngspice holds is listed, sorted by instance. "
            f"PMOS values are magnitudes, and a device with VDS - VDSsat under {MARGIN_MV:.0f} mV is marked LOW.",
            "",
            *markdown_table(
                ("Device", "Type", "ID (uA)", "VGS (V)", "VT (V)", "VDS (V)", "VDSsat (V)", "VDS - VDSsat (mV)",
                 "gm (uS)", "gds (uS)", "gm/ID (1/V)", "Flag"),
                [(row["label"], row["type"], fixed(row["ids"] * 1e6, 2), fixed(row["vgs"], 3), fixed(row["vth"], 3),
                  fixed(row["vds"], 3), fixed(row["vdss"], 3), fixed(row["margin_mv"], 0), fixed(row["gm"] * 1e6, 1),
                  fixed(row["gds"] * 1e6, 2), fixed(row["gm_id"], 1), "LOW" if row in low else "capacitor" if is_capacitor(row) else "") for row in rows],
            ),
            "",
            "## Summary",
            "",
            *markdown_table(("Figure", "Value"), [
                ("MOS devices", len(rows)),
                ("Supply current, bias included (uA)", fixed(figure(run.figures, "supply_ua", where), 1)),
                ("OUT - INP (mV)", fixed(figure(run.figures, "out_minus_inp_mv", where), 2)),
                ("Input capacitance on INN at 100 kHz (fF)", fixed(figure(run.figures, "cinn_ff", where), 1)),
                ("Smallest VDS - VDSsat (mV)", f"{fixed(worst['margin_mv'], 0)} ({worst['label']})"),
                (f"Devices under {MARGIN_MV:.0f} mV", ", ".join(f"{row['label']} {fixed(row['margin_mv'], 0)}" for row in low) or "none"),
            ]),
        ]
        add_result(files, name, lines)
        print(f"  {run.corner} {label}: smallest margin {worst['margin_mv']:.0f} mV ({worst['label']}), {len(low)} LOW")
    return files


def report_iq(command, runs):
    rows = []
    for run in runs:
        where = relative(run.folder)
        supply = figure(run.figures, "supply_v", where)
        _, level = level_label(figure(run.figures, "vin", where), supply)
        rows.append((run.corner, f"{supply:g}", level, *(fixed(figure(run.figures, name, where), digits) for name, digits in
                     (("supply_ua", 1), ("mpo_ua", 1), ("mno_ua", 1), ("out_minus_inp_mv", 2)))))
    lines = [
        "# Supply current and output-stage current",
        "",
        provenance(command, runs, "at " + ", ".join(sorted({run.corner for run in runs}))),
        "",
        "Each figure is the average from 5 us to 10 us of a transient that starts from the operating point. "
        "The supply current includes the 10 uA bias current.",
        "",
        *markdown_table(("Corner", "VDD (V)", "Input", "Supply (uA)", "XOUT.XMPO (uA)", "XOUT.XMNO (uA)", "OUT - INP (mV)"), rows),
    ]
    return {"iq.md": lines}


def report_sweep(command, runs):
    files = {}
    for run in runs:
        where = relative(run.folder)
        supply = figure(run.figures, "supply_v", where)
        columns = ("gm_p_us", "gm_n_us", "gm_total_us", "out_minus_inp_mv")
        table = read_wave(run.folder / "sweep.txt", columns)
        vin = table["time"]
        if len(vin) != round(figure(run.figures, "points", where)):
            raise MeasureError(f"{where}: sweep.txt holds {len(vin)} points, the deck counted another number")
        if abs(vin[0]) > 1e-6 or abs(vin[-1] - supply) > 1e-6:
            raise MeasureError(f"{where}: the sweep runs from {vin[0]:g} V to {vin[-1]:g} V, not 0 V to {supply:g} V")

        low, high = EDGE, supply - EDGE
        dip = gm_dip(vin, table["gm_total_us"], low, high)
        error_at, error = largest_error(vin, table["out_minus_inp_mv"], low, high)
        shown = [index for index, level in enumerate(vin)
                 if abs(level / ROW_STEP - round(level / ROW_STEP)) < 1e-6 or index == len(vin) - 1]
        lines = [
            f"# Input sweep at {run.corner}",
            "",
            provenance(command, [run], f"at {run.corner} with VDD = {supply:g} V"),
            "",
            "The input runs from 0 V to VDD in 10 mV steps. The gm of a pair is half the sum of its two devices' gm "
            "(XINPUT.XMP1 and XINPUT.XMP2, XINPUT.XMN1 and XINPUT.XMN2). "
            f"The summary covers every step from {low:g} V to {high:g} V, and the table shows every {ROW_STEP * 1e3:g} mV.",
            "",
            "## Summary",
            "",
            *markdown_table(("Figure", "Value"), [
                (f"Smallest total gm, {low:g} to {high:g} V (uS)", fixed(dip["minimum"], 1)),
                ("Input at the smallest total gm (V)", f"{dip['location']:.2f}"),
                ("Mean total gm over the range (uS)", fixed(dip["mean"], 1)),
                ("Dip below the mean (%)", fixed(dip["dip"] * 100, 1)),
                ("Largest abs(OUT - INP) over the range (mV)", fixed(abs(error), 2)),
                ("Input at the largest error (V)", f"{error_at:.2f}"),
            ]),
            "",
            "## Sweep",
            "",
            *markdown_table(("INP (V)", "gm P pair (uS)", "gm N pair (uS)", "gm total (uS)", "OUT - INP (mV)"),
                            [(f"{vin[index]:.2f}", *(fixed(table[name][index], digits) for name, digits in zip(columns, (1, 1, 1, 2))))
                             for index in shown]),
        ]
        add_result(files, f"sweep_{run.corner}{supply_suffix(command, supply)}.md", lines)
        print(f"  {run.corner}: gm dip {dip['dip'] * 100:.1f} % at {dip['location']:.2f} V")
    return files


def report_poles(command, runs):
    files = {}
    groups = {}
    for run in runs:
        supply = figure(run.figures, "supply_v", relative(run.folder))
        groups.setdefault(f"poles_{run.corner}{supply_suffix(command, supply)}.md", []).append(run)

    for name, group in groups.items():
        group.sort(key=lambda run: run.figures.get("vin", math.nan))
        summary, sections = [], []
        for run in group:
            where = relative(run.folder)
            supply = figure(run.figures, "supply_v", where)
            _, level = level_label(figure(run.figures, "vin", where), supply)
            loop = [figure(run.figures, key, where) for key in ("a0_db", "ugf_mhz", "pm_deg")]
            summary.append((level, fixed(loop[0], 1), fixed(loop[1], 2), fixed(loop[2], 1)))
            sections += [
                f"## Input at {level}",
                "",
                *markdown_table(("Net", "Conductance", "g (uS)", "C (fF)", "Pole (MHz)", "Pole / UGF"), [
                    (title, source, *(fixed(figure(run.figures, f"{net}_{key}", where), digits) for key, digits in
                                      (("g_us", 1), ("c_ff", 1), ("pole_mhz", 1), ("pole_ratio", 2))))
                    for net, title, source in NETS]),
                "",
            ]
        corner = group[0].corner
        lines = [
            f"# Loop gain and summing-stage poles at {corner}",
            "",
            provenance(command, group, f"at {corner} with VDD = {figure(group[0].figures, 'supply_v', relative(group[0].folder)):g} V"),
            "",
            "The loop is broken at INN by 1 GH from OUT, INN is driven through 1 F, and the loop gain is -v(OUT)/v(INN). "
            "A node's conductance is that of the device looking into it at the operating point. "
            "Its capacitance is the imaginary part of the net's admittance at 1 GHz with INN held, "
            "so every device and wire on the net is counted as the simulator sees it. "
            "Below about 100 MHz the open loop couples back into these nets, and the imaginary part means nothing there.",
            "",
            "## Loop gain",
            "",
            *markdown_table(("Input", "A0 (dB)", "UGF (MHz)", "PM (deg)"), summary),
            "",
            *sections,
        ]
        add_result(files, name, lines)
    return files


REPORTS = {"op": report_op, "iq": report_iq, "sweep": report_sweep, "poles": report_poles}


# INDEX

ORDER = {kind: index for index, kind in enumerate(KINDS)}


def result_entry(path):
    lines = read_text(path).splitlines()
    made = next((re.match(r"Made by `([^`]+)`", line) for line in lines if line.startswith("Made by `")), None)
    if not lines or not lines[0].startswith("# ") or made is None:
        raise MeasureError(f"{path} has no title or no 'Made by' line")
    return lines[0][2:], made.group(1)


def write_index(results):
    paths = sorted((path for path in results.glob("*.md") if path.name != "README.md"),
                   key=lambda path: (ORDER.get(path.stem.split("_")[0], len(ORDER)), path.name))
    if not paths:
        raise MeasureError(f"{relative(results)} holds no result file")
    rows = []
    for path in paths:
        title, command = result_entry(path)
        rows.append((f"[{path.name}]({path.name})", title, f"`{command}`"))
    lines = [
        "# Design-review runs",
        "",
        "These results are simulations of the jonbuf schematic in cells/ with the SG13G2 ngspice models, "
        "at the corners of signoff/jonbuf.limits.toml. They are design runs and not sign-off gates.",
        "",
        "Each run is a plain ngspice deck in benches/review/, registered as a bench of signoff/jonbuf.toml "
        "(review_op, review_iq, review_sweep, review_poles) and run by `signoff sim` with --schematic. "
        "No [[spec]] row uses these benches, so `signoff run` leaves them out and notes their names. "
        "scripts/review.py reads what the decks printed and writes the files below. "
        "`make review` runs every command in the table and remakes this folder.",
        "",
        "The testbench sources 10 uA into IBIAS, drives INP through 1 kOhm and loads OUT with 2 kOhm to VDD/2 "
        "in parallel with 20 pF. INN is tied to OUT, except in review_op and review_poles, where the loop is broken "
        "at INN by an inductor that closes it for DC. The deck parameter level places the input at 0.2 V (0), "
        "mid-supply (0.5) or VDD - 0.2 V (1), and `--at vdd=1.14,1.26` moves the supply at any corner.",
        "",
        "review_op takes its devices from ngspice's own listing (`show all`), so a device added to the cells "
        "appears with no change to the deck. The other decks name devices and nets: review_iq the output devices "
        "XOUT.XMPO and XOUT.XMNO, review_sweep the input pairs of jonbuf_input, and review_poles the cascodes, "
        "the mirror and the fold nodes of jonbuf_sum. They must follow any renaming there.",
        "",
        *markdown_table(("File", "Shows", "Command"), rows),
        "",
        "## Reading the results",
        "",
        f"- PMOS voltages and currents are magnitudes, and a device is marked LOW when VDS - VDSsat is under {MARGIN_MV:.0f} mV. "
        "A diode-connected device that carries almost no current (the N tail mirror with the input low) "
        "is marked too, with no harm to the circuit.",
        "- The input capacitance on INN is measured with the loop broken and INP held through 1 kOhm, "
        "so the gate-source capacitance of the pair is partly bootstrapped by its tail node.",
        f"- The gm dip is how far the smallest total gm from {EDGE:g} V to VDD - {EDGE:g} V lies below the mean over the same range.",
        "- A pole ratio is the node pole over the measured UGF of the loop gain at the same input level.",
        "- A run whose ngspice output is missing a value, or whose operating point fell back to a transient, "
        "stops with an error and writes no result file.",
        "",
        "## Budgets",
        "",
        "The runs are read against the design budgets, which are tighter than the specification's limits:",
        "",
        "- gate capacitance on INN under 1 pF,",
        "- gm dip through the hand-over 15 % or less,",
        "- output pole at 3.5 times the UGF, every other pole at 10 times the UGF or more,",
        "- phase margin of 62 deg at 0.2 V, mid-supply and VDD - 0.2 V (limit 55 deg),",
        "- supply current 470 uA at tt_1v20_27c (limit 600 uA) with an output-stage Iq near 270 uA.",
    ]
    write_results(results, {"README.md": lines})


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="jonbuf design-review results from signoff sim runs")
    parser.add_argument("--results", type=Path, default=RESULTS, help="result folder (default doc/review)")
    commands = parser.add_subparsers(dest="action", required=True)
    report = commands.add_parser("report", help="write the results of one signoff sim run of a review bench")
    report.add_argument("command", help="the signoff sim command that made the run, as one string")
    commands.add_parser("index", help="write README.md from the result files")
    args = parser.parse_args(argv)

    try:
        if args.action == "report":
            command = read_command(args.command)
            write_results(args.results, REPORTS[command.kind](command, read_runs(command)))
        else:
            write_index(args.results)
    except MeasureError as error:
        print(f"review: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
