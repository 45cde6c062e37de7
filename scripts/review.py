#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Keep numpy's BLAS on one thread, because the runs share the machine with other jobs.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells"
TOP = "jonbuf"
LEAVES = ("jonbuf_bias", "jonbuf_input", "jonbuf_sum", "jonbuf_comp", "jonbuf_out")
LIMITS = REPO / "signoff" / "jonbuf.limits.toml"
WORK = REPO / "build" / "review"
RESULTS = REPO / "doc" / "review"
KIT = "ihp-sg13g2"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL = "cap_cmim"
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
QUANTITIES = (
    "ids", "vgs", "vds", "vdss", "vth", "gm", "gmb",
    "cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs",
)

# BENCH
BIAS_CURRENT = "10u"
SOURCE_RESISTANCE = "1k"
LOAD_RESISTANCE = "2k"
LOAD_CAPACITANCE = 20e-12
EDGE = 0.2  # V, input levels kept from each rail
MARGIN = 0.050  # V, VDS - VDSsat flag
SWEEP_STEP = 0.01
SWEEP_ROW = 0.05  # V, row spacing of the recorded sweep table
TRAN_STEP = 10e-9
TRAN_STOP = 20e-6
TRAN_WINDOW = 5e-6
AC_POINTS = 50  # per decade, 1 Hz to 1 GHz
CHUNK = 24  # vectors per save or wrdata line
TIMEOUT = 600

# An op that needs gmin stepping is normal here. Only the last fallbacks, or an
# error, mean the solution is not a true operating point.
FAILURE = re.compile(
    r"source stepping failed|transient op|no convergence|timestep too small|"
    r"singular matrix|iteration limit|\berror\b",
    re.IGNORECASE,
)

OP_RECORDS = (
    ("ss_1v14_0c", "mid"),
    ("ff_1v26_105c", "mid"),
    ("ss_1v14_0c", "low"),
    ("ss_1v14_0c", "high"),
    ("tt_1v20_27c", "mid"),
)
SWEEP_RECORDS = ("ss_1v14_0c", "tt_1v20_27c", "ff_1v26_105c")
POLE_RECORDS = ("tt_1v20_27c", "ss_1v14_105c")
LEVELS = ("low", "mid", "high")


class ReviewError(RuntimeError):
    pass


# NETLIST

@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    path: str
    block: str
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def pmos(self):
        return self.model.endswith("pmos")

    @property
    def label(self):
        return self.name[1:].upper() if self.name.startswith("x") else self.name.upper()

    def vector(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclass(frozen=True)
class Capacitor:
    path: str
    plus: str
    minus: str
    farads: float


@dataclass(frozen=True)
class Mim:
    path: str
    plus: str
    minus: str
    width: float  # um
    length: float  # um


@dataclass(frozen=True)
class Resistor:
    path: str
    plus: str
    minus: str


@dataclass
class Netlist:
    devices: list
    capacitors: list
    mims: list
    resistors: list

    def device(self, path):
        for device in self.devices:
            if device.path == path:
                return device
        raise ReviewError(f"device {path} is not in the netlist")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ReviewError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReviewError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subckts(paths):
    subckts = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ReviewError(f"{path}: cannot read netlist ({error.strerror})") from None
        current = None
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise ReviewError(f"{path}: .subckt {tokens[1]} opens inside {current.name}")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = Subckt(tokens[1], ports)
            elif tokens[0] == ".ends":
                if current is None:
                    raise ReviewError(f"{path}: .ends without .subckt")
                subckts[current.name] = current
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current.elements.append(tokens)
        if current is not None:
            raise ReviewError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def split_instance(tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key] = value
    if len(positional) < 2:
        raise ReviewError(f"instance line '{' '.join(tokens)}' has no nodes")
    return positional[:-1], positional[-1], params


def flatten(subckts, cell=TOP, prefix="x1"):
    if cell not in subckts:
        raise ReviewError(f"cell {cell} is not defined")
    netlist = Netlist([], [], [], [])
    top = subckts[cell]
    _flatten(subckts, top, prefix, "", {port: port for port in top.ports}, cell, netlist, [cell])
    return netlist


def _flatten(subckts, subckt, path, scope, ports, block, netlist, stack):
    def net(name):
        if name in ports:
            return ports[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{scope}.{name}" if scope else name

    for tokens in subckt.elements:
        name = tokens[0]
        where = f"{path}.{name}"
        if name.startswith("x"):
            nodes, model, params = split_instance(tokens)
            if model in subckts:
                child = subckts[model]
                if model in stack:
                    raise ReviewError(f"cell {model} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise ReviewError(f"{where}: {len(nodes)} nodes for the {len(child.ports)} ports of {model}")
                mapping = dict(zip(child.ports, (net(node) for node in nodes)))
                inner = f"{scope}.{name}" if scope else name
                _flatten(subckts, child, where, inner, mapping, model, netlist, stack + [model])
            elif model in MOS_MODELS:
                if len(nodes) != 4:
                    raise ReviewError(f"{where}: {model} needs four nodes, found {len(nodes)}")
                drain, gate, source, bulk = (net(node) for node in nodes)
                netlist.devices.append(Device(where, block, name, model, drain, gate, source, bulk))
            elif model == MIM_MODEL:
                if len(nodes) != 2 or "w" not in params or "l" not in params:
                    raise ReviewError(f"{where}: {MIM_MODEL} needs two nodes and w, l")
                width, length = (spice_number(params[key]) * 1e6 for key in ("w", "l"))
                netlist.mims.append(Mim(where, net(nodes[0]), net(nodes[1]), width, length))
            elif model in RESISTOR_MODELS:
                if len(nodes) < 2:
                    raise ReviewError(f"{where}: {model} needs two nodes")
                netlist.resistors.append(Resistor(where, net(nodes[0]), net(nodes[1])))
        elif name.startswith("c"):
            if len(tokens) < 4:
                raise ReviewError(f"{where}: capacitor line is incomplete")
            value = tokens[3].split("=", 1)[-1]
            netlist.capacitors.append(Capacitor(where, net(tokens[1]), net(tokens[2]), spice_number(value)))


def read_design(folder=CELLS):
    paths = [Path(folder) / f"{cell}.spice" for cell in (*LEAVES, TOP)]
    netlist = flatten(read_subckts(paths))
    if not netlist.devices:
        raise ReviewError(f"no MOS devices found under {folder}")
    return netlist, paths


def netlist_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:12]


# KIT AND CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def libraries(self):
        return f"mos_{self.process}, res_{self.res}, cap_{self.cap}"


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"{path}: cannot read corners ({error})") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(
                entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                entry.get("res", "typ"), entry.get("cap", "typ"),
            )
        except KeyError as error:
            raise ReviewError(f"{path}: corner {entry.get('name', '?')} has no {error}") from None
    if not corners:
        raise ReviewError(f"{path}: no [[corner]] entries")
    return corners


def find_kit(pdk_root):
    ngspice = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    needed = [ngspice / ".spiceinit"] + [ngspice / "models" / name for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "capacitors_mod.lib")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise ReviewError(f"kit '{KIT}' is incomplete under {pdk_root}: missing {', '.join(missing)}")
    return ngspice


def arithmetic(text):
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise ReviewError(f"'{text}' is not a plain number expression")
    return float(eval(text, {"__builtins__": {}}, {}))


def mim_density(ngspice, cap):
    corners = (ngspice / "models" / "cornerCAP.lib").read_text(errors="replace")
    section = re.search(rf"^\.lib\s+cap_{cap}\s*$(.*?)^\.endl", corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not section:
        raise ReviewError(f"cornerCAP.lib has no section cap_{cap}")
    area = re.search(r"\.param\s+cap_carea\s*=\s*([^\n]+)", section.group(1), re.IGNORECASE)
    model = (ngspice / "models" / "capacitors_mod.lib").read_text(errors="replace")
    sidewall = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", model, re.IGNORECASE)
    if not area or not sidewall:
        raise ReviewError("cannot read the MIM area and sidewall capacitance from the kit")
    perimeter = re.search(r"\bCJSW\s*=\s*(\S+)", sidewall.group(1), re.IGNORECASE)
    if not perimeter:
        raise ReviewError("cmim_core has no CJSW")
    # the kit passes w and l to cmim_core in um, so CJ is per um2 and CJSW per um
    return arithmetic(area.group(1).strip()), spice_number(perimeter.group(1))


def mim_capacitance(mim, density):
    area, sidewall = density
    return area * mim.width * mim.length + sidewall * 2 * (mim.width + mim.length)


def input_level(text, vdd):
    keyword = {"low": EDGE, "mid": vdd / 2, "high": vdd - EDGE}
    if text in keyword:
        return text, keyword[text]
    try:
        value = float(text)
    except ValueError:
        raise ReviewError(f"input level '{text}' is not low, mid, high or a voltage") from None
    if not 0.0 <= value <= vdd:
        raise ReviewError(f"input level {value} V is outside 0 to {vdd} V")
    return f"{value:.3f}".replace(".", "v"), value


def level_name(label, value):
    if label == "low":
        return f"{EDGE:g} V"
    if label == "mid":
        return f"mid-supply ({value:.3f} V)"
    if label == "high":
        return f"VDD - {EDGE:g} V ({value:.3f} V)"
    return f"{value:.3f} V"


# DECKS

def deck(title, corner, ngspice, paths, bench, control):
    models = ngspice / "models"
    lines = [
        f"* {title}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4 method=gear",
        *(f".include {path}" for path in paths),
        "",
        *bench,
        "",
        ".control",
        "set num_threads=1",
        "option numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench(corner, vin, broken=False):
    lines = [
        f"vdd vdd 0 {corner.vdd:g}",
        f"vmid mid 0 {corner.vdd / 2:g}",
        f"vin in 0 dc {vin:g}",
        f"ib vdd ib {BIAS_CURRENT}",
        f"rs in inp {SOURCE_RESISTANCE}",
        f"rl out mid {LOAD_RESISTANCE}",
        f"cl out 0 {LOAD_CAPACITANCE:g}",
    ]
    if broken:
        # The 1 GH inductor closes the loop for DC only, and the 1 F capacitor
        # drives INN from the AC source above a few microhertz.
        lines += [
            f"x1 vdd 0 ib inp inn out {TOP}",
            "lb out inn 1g",
            "cb acs inn 1",
            "vac acs 0 dc 0 ac 1",
        ]
    else:
        lines.append(f"x1 vdd 0 ib inp out out {TOP}")
    return lines


def chunks(vectors):
    return [vectors[start:start + CHUNK] for start in range(0, len(vectors), CHUNK)]


def save_lines(vectors):
    return ["delete all", *(f"save {' '.join(group)}" for group in chunks(vectors))]


def write_lines(stem, vectors):
    return [f"wrdata {stem}_{index}.dat {' '.join(group)}" for index, group in enumerate(chunks(vectors))]


def device_vectors(devices):
    return [device.vector(quantity) for device in devices for quantity in QUANTITIES]


NODE_VECTORS = ["v(out)", "v(inp)", "i(vdd)"]


# NGSPICE

def run_ngspice(folder, text, ngspice, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    shutil.copy(ngspice / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)

    # The shell's PDK names another kit, and the kit's .spiceinit loads its OSDI models through it.
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except FileNotFoundError:
        raise ReviewError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReviewError(f"ngspice ran over {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit code {result.returncode}"
        raise ReviewError(f"ngspice failed in {folder}: {detail}")
    version = re.search(r"\bngspice-(\d[\w.]*)", log)
    return f"ngspice-{version.group(1)}" if version else "ngspice"


def read_wrdata(path, vectors, points=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ReviewError(f"{path}: ngspice wrote no output") from None
    if not lines:
        raise ReviewError(f"{path}: empty ngspice output")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in vectors]:
        raise ReviewError(f"{path}: the header does not name the vectors asked for")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(vectors) + 1:
            raise ReviewError(f"{path}:{number}: {len(fields)} fields, expected {len(vectors) + 1}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise ReviewError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ReviewError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if not rows:
        raise ReviewError(f"{path}: no data rows")
    if points is not None and len(rows) != points:
        raise ReviewError(f"{path}: {len(rows)} points, expected {points}")
    return np.array(rows)


def read_chunks(folder, stem, vectors, points=None):
    columns = {}
    scale = None
    for index, group in enumerate(chunks(vectors)):
        data = read_wrdata(folder / f"{stem}_{index}.dat", group, points)
        if scale is None:
            scale = data[:, 0]
        elif len(data) != len(scale):
            raise ReviewError(f"{folder}: {stem} files differ in length")
        for column, name in enumerate(group, start=1):
            columns[name] = data[:, column]
    return scale, columns


def read_point(folder, stem, vectors):
    _, columns = read_chunks(folder, stem, vectors, points=1)
    return {name: float(values[0]) for name, values in columns.items()}


# OPERATING POINT

def device_values(device, point):
    try:
        return {quantity: point[device.vector(quantity)] for quantity in QUANTITIES}
    except KeyError as error:
        raise ReviewError(f"no operating-point value {error} for {device.path}") from None


def saturation_margin(pmos, vds, vdss):
    return abs(vds) - abs(vdss) if pmos else vds - vdss


def flagged(rows, limit=MARGIN):
    return [row["device"] for row in rows if row["margin"] < limit]


def gate_capacitance(values):
    # PSP's cgg leaves out the overlap
    return values["cgg"] + values["cgsol"] + values["cgdol"]


def device_row(device, values):
    magnitude = abs if device.pmos else (lambda value: value)
    ids = magnitude(values["ids"])
    return {
        "device": device,
        "ids": ids,
        "vgs": magnitude(values["vgs"]),
        "vth": magnitude(values["vth"]),
        "vds": magnitude(values["vds"]),
        "vdss": magnitude(values["vdss"]),
        "margin": saturation_margin(device.pmos, values["vds"], values["vdss"]),
        "gm_id": values["gm"] / ids if ids > 0 else math.nan,
        "cgg": gate_capacitance(values),
    }


def input_devices(netlist, nets=("inp", "inn")):
    devices = [device for device in netlist.devices if device.gate in nets]
    if not devices:
        raise ReviewError(f"no device has its gate on {', '.join(nets)}")
    return devices


def pair(netlist, pmos):
    devices = [device for device in input_devices(netlist) if device.pmos == pmos]
    if sorted(device.gate for device in devices) != ["inn", "inp"]:
        raise ReviewError(f"the {'P' if pmos else 'N'} input pair is not one device on INP and one on INN")
    return devices


def terminal_capacitance(device, values, nets):
    terminals = device.terminals()
    total = 0.0
    if terminals["g"] in nets:
        total += gate_capacitance(values)
    if terminals["d"] in nets:
        total += values["cdd"] + values["cgdol"] + (values["cjd"] if terminals["b"] not in nets else 0.0)
    if terminals["s"] in nets:
        total += values["css"] + values["cgsol"] + (values["cjs"] if terminals["b"] not in nets else 0.0)
    if terminals["b"] in nets:
        total += (values["cjd"] if terminals["d"] not in nets else 0.0) + (values["cjs"] if terminals["s"] not in nets else 0.0)
    return total


def node_capacitance(netlist, point, nets):
    # Every other node is taken as AC ground, so Miller multiplication is left out.
    nets = set(nets)
    total = 0.0
    for device in netlist.devices:
        if nets & set(device.terminals().values()):
            total += terminal_capacitance(device, device_values(device, point), nets)
    for capacitor in netlist.capacitors:
        if (capacitor.plus in nets) != (capacitor.minus in nets):
            total += capacitor.farads
    return total


# RESULT FILES

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def provenance(context, command, version, corner=None):
    models = (f"({corner.libraries()}) at {corner.temp:g} C and VDD = {corner.vdd:g} V" if corner
              else "at the five corners of signoff/jonbuf.limits.toml")
    return (
        f"Made by `python3 scripts/review.py {command}` from the schematic netlists in cells/ "
        f"(SHA-256 of the six files {context.digest}) with the kit's ngspice models {models}, {version}."
    )


def write_result(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path.relative_to(REPO) if path.is_relative_to(REPO) else path}")


def number(value, digits):
    return "n/a" if not math.isfinite(value) else f"{round(value, digits) + 0.0:.{digits}f}"


BENCH_TEXT = (
    "The testbench sources 10 uA into IBIAS, drives INP from a DC source through 1 kOhm, "
    "ties INN to OUT and loads OUT with 2 kOhm to VDD/2 in parallel with 20 pF."
)


# RUNS

@dataclass
class Context:
    corners: dict
    ngspice: Path
    pdk_root: str
    netlist: Netlist
    paths: list
    work: Path
    results: Path
    digest: str
    written: list = field(default_factory=list)

    def corner(self, name):
        if name not in self.corners:
            raise ReviewError(f"corner '{name}' is not in {LIMITS.name} (known: {', '.join(self.corners)})")
        return self.corners[name]

    def record(self, path, shows, command):
        self.written.append((path, shows, command))


def run_op(context, corner_name, level):
    corner = context.corner(corner_name)
    label, vin = input_level(level, corner.vdd)
    netlist = context.netlist
    vectors = NODE_VECTORS + device_vectors(netlist.devices)
    folder = context.work / f"op_{corner.name}_{label}"
    control = [*save_lines(vectors), "op", *write_lines("op", vectors)]
    text = deck(f"jonbuf review, operating point, {corner.name}, input {vin:g} V", corner, context.ngspice, context.paths, bench(corner, vin), control)
    version = run_ngspice(folder, text, context.ngspice, context.pdk_root)
    point = read_point(folder, "op", vectors)

    rows = [device_row(device, device_values(device, point)) for device in netlist.devices]
    low = flagged(rows)
    command = f"op --corner {corner.name} --vin {level}"
    lines = [
        f"# Operating point at {corner.name}, input at {level_name(label, vin)}",
        "",
        provenance(context, command, version, corner),
        BENCH_TEXT,
        "",
        "PMOS voltages are magnitudes, and Cgg includes the overlap capacitance.",
        f"Devices with VDS - VDSsat under {MARGIN * 1e3:.0f} mV are marked LOW.",
        "",
        *markdown_table(
            ("Block", "Device", "ID (uA)", "VGS (V)", "VT (V)", "abs VDS (V)", "VDSsat (V)", "VDS - VDSsat (mV)", "gm/ID (1/V)", "Cgg (fF)", "Flag"),
            [(
                row["device"].block, row["device"].label, number(row["ids"] * 1e6, 2), number(row["vgs"], 3), number(row["vth"], 3),
                number(row["vds"], 3), number(row["vdss"], 3), number(row["margin"] * 1e3, 0),
                number(row["gm_id"], 1), number(row["cgg"] * 1e15, 1), "LOW" if row["device"] in low else "",
            ) for row in rows],
        ),
        "",
        "## Summary",
        "",
    ]
    supply = -point["i(vdd)"]
    offset = (point["v(out)"] - point["v(inp)"]) * 1e3
    summary = [
        ("Supply current, bias included (uA)", number(supply * 1e6, 1)),
        ("OUT - INP (mV)", number(offset, 2)),
        (f"Devices under {MARGIN * 1e3:.0f} mV", ", ".join(f"{device.block} {device.label}" for device in low) or "none"),
    ]
    for net in ("inn", "inp"):
        devices = input_devices(netlist, (net,))
        total = sum(gate_capacitance(device_values(device, point)) for device in devices)
        names = ", ".join(device.label for device in devices)
        summary.append((f"Gate capacitance on {net.upper()}, {names} (fF)", number(total * 1e15, 1)))
    lines += markdown_table(("Figure", "Value"), summary)
    path = context.results / f"op_{corner.name}_{label}.md"
    write_result(path, lines)
    context.record(path, f"every device's operating point at {corner.name} with the input at {level_name(label, vin)}, with the input gate capacitance", command)
    margins = ", ".join(f"{row['device'].block} {row['device'].label} {row['margin'] * 1e3:.0f} mV" for row in rows if row["device"] in low)
    print(f"  supply {supply * 1e6:.1f} uA, OUT - INP {offset:.2f} mV, under {MARGIN * 1e3:.0f} mV: {margins or 'none'}")


def window_average(time_axis, values, start, stop):
    if time_axis[0] > start or time_axis[-1] < stop * (1 - 1e-6):
        raise ReviewError(f"transient covers {time_axis[0]:g} to {time_axis[-1]:g} s, not the window {start:g} to {stop:g} s")
    inside = (time_axis > start) & (time_axis < stop)
    times = np.concatenate(([start], time_axis[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time_axis, values)], values[inside], [np.interp(stop, time_axis, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def run_iq(context):
    netlist = context.netlist
    outputs = [netlist.device("x1.xout.xmpo"), netlist.device("x1.xout.xmno")]
    currents = [device.vector("ids") for device in outputs]
    vectors = NODE_VECTORS + currents
    rows = []
    version = "ngspice"
    for corner in context.corners.values():
        vin = corner.vdd / 2
        folder = context.work / f"iq_{corner.name}"
        control = [
            *save_lines(vectors), "op", *write_lines("op", vectors),
            *save_lines(["i(vdd)", *currents]), f"tran {TRAN_STEP:g} {TRAN_STOP:g}", *write_lines("tran", ["i(vdd)", *currents]),
        ]
        text = deck(f"jonbuf review, supply current, {corner.name}", corner, context.ngspice, context.paths, bench(corner, vin), control)
        version = run_ngspice(folder, text, context.ngspice, context.pdk_root)
        point = read_point(folder, "op", vectors)
        time_axis, columns = read_chunks(folder, "tran", ["i(vdd)", *currents])
        start = TRAN_STOP - TRAN_WINDOW
        averages = {name: window_average(time_axis, values, start, TRAN_STOP) for name, values in columns.items()}
        rows.append((
            corner.name, f"{corner.vdd:g}",
            number(-averages["i(vdd)"] * 1e6, 1), number(-point["i(vdd)"] * 1e6, 1),
            number(abs(averages[currents[0]]) * 1e6, 1), number(abs(point[currents[0]]) * 1e6, 1),
            number(abs(averages[currents[1]]) * 1e6, 1), number(abs(point[currents[1]]) * 1e6, 1),
            number((point["v(out)"] - point["v(inp)"]) * 1e3, 2),
        ))
        print(f"  {corner.name}: supply {-averages['i(vdd)'] * 1e6:.1f} uA, MPO {abs(averages[currents[0]]) * 1e6:.1f} uA, "
              f"MNO {abs(averages[currents[1]]) * 1e6:.1f} uA")

    command = "iq"
    lines = [
        "# Supply current and output-stage current at every corner",
        "",
        provenance(context, command, version),
        BENCH_TEXT + " The input is at VDD/2.",
        "",
        f"Each transient figure is the average over the last {TRAN_WINDOW * 1e6:g} us of a {TRAN_STOP * 1e6:g} us transient "
        "that starts from the operating point, and the operating-point figure is given beside it. "
        "The supply current includes the 10 uA bias current.",
        "",
        *markdown_table(
            ("Corner", "VDD (V)", "Supply, tran (uA)", "Supply, op (uA)", "MPO, tran (uA)", "MPO, op (uA)",
             "MNO, tran (uA)", "MNO, op (uA)", "OUT - INP, op (mV)"),
            rows,
        ),
    ]
    path = context.results / "iq.md"
    write_result(path, lines)
    context.record(path, "supply current and MPO, MNO currents at mid-supply at every corner, from a transient and from the operating point", command)


def gm_dip(vin, gm, low, high, tolerance=1e-6):
    vin = np.asarray(vin, dtype=float)
    gm = np.asarray(gm, dtype=float)
    inside = (vin >= low - tolerance) & (vin <= high + tolerance)
    if np.count_nonzero(inside) < 2:
        raise ReviewError(f"fewer than two sweep points between {low:g} and {high:g} V")
    window_vin, window_gm = vin[inside], gm[inside]
    index = int(np.argmin(window_gm))
    mean = float(np.mean(window_gm))
    if mean <= 0:
        raise ReviewError("mean gm over the window is not positive")
    return {
        "minimum": float(window_gm[index]),
        "location": float(window_vin[index]),
        "mean": mean,
        "dip": 1.0 - float(window_gm[index]) / mean,
    }


def run_sweep(context, corner_name):
    corner = context.corner(corner_name)
    netlist = context.netlist
    ppair, npair = pair(netlist, True), pair(netlist, False)
    gms = [device.vector("gm") for device in ppair + npair]
    vectors = ["v(out)", "v(inp)", *gms]
    points = round(corner.vdd / SWEEP_STEP) + 1
    folder = context.work / f"sweep_{corner.name}"
    control = [*save_lines(vectors), f"dc vin 0 {corner.vdd:g} {SWEEP_STEP:g}", *write_lines("sweep", vectors)]
    text = deck(f"jonbuf review, input sweep, {corner.name}", corner, context.ngspice, context.paths, bench(corner, corner.vdd / 2), control)
    version = run_ngspice(folder, text, context.ngspice, context.pdk_root)
    vin, columns = read_chunks(folder, "sweep", vectors, points)
    if abs(vin[0]) > 1e-6 or abs(vin[-1] - corner.vdd) > 1e-6:
        raise ReviewError(f"{folder}: sweep runs from {vin[0]:g} to {vin[-1]:g} V, not 0 to {corner.vdd:g} V")

    gm_p = (columns[gms[0]] + columns[gms[1]]) / 2
    gm_n = (columns[gms[2]] + columns[gms[3]]) / 2
    total = gm_p + gm_n
    error = (columns["v(out)"] - columns["v(inp)"]) * 1e3
    low, high = EDGE, corner.vdd - EDGE
    dip = gm_dip(vin, total, low, high)
    inside = (vin >= low - 1e-6) & (vin <= high + 1e-6)
    worst = int(np.argmax(np.abs(error[inside])))

    with open(folder / "sweep.csv", "w") as handle:
        handle.write("vin_V,gm_p_uS,gm_n_uS,gm_total_uS,out_minus_inp_mV\n")
        for row in zip(vin, gm_p, gm_n, total, error):
            handle.write(f"{row[0]:.3f},{row[1] * 1e6:.3f},{row[2] * 1e6:.3f},{row[3] * 1e6:.3f},{row[4]:.4f}\n")

    command = f"sweep --corner {corner.name}"
    recorded = [index for index, value in enumerate(vin)
                if abs(value / SWEEP_ROW - round(value / SWEEP_ROW)) < 1e-6 or index == len(vin) - 1]
    lines = [
        f"# Input sweep at {corner.name}",
        "",
        provenance(context, command, version, corner),
        BENCH_TEXT,
        "",
        f"The input runs from 0 V to VDD in {SWEEP_STEP * 1e3:g} mV steps. The gm of a pair is half the sum of its two "
        f"devices' gm ({' and '.join(device.label for device in ppair)}, {' and '.join(device.label for device in npair)}), which is the transconductance of the pair. "
        f"The summary is taken over every step from {low:g} V to {high:g} V, "
        f"and the table below shows every {SWEEP_ROW * 1e3:g} mV.",
        "",
        "## Summary",
        "",
        *markdown_table(("Figure", "Value"), [
            (f"Minimum total gm, {low:g} to {high:g} V (uS)", number(dip["minimum"] * 1e6, 1)),
            ("Input at the minimum (V)", f"{dip['location']:.2f}"),
            ("Mean total gm over the range (uS)", number(dip["mean"] * 1e6, 1)),
            ("Dip below the mean (%)", number(dip["dip"] * 100, 1)),
            ("Largest abs(OUT - INP) over the range (mV)", number(abs(error[inside][worst]), 2)),
            ("Input at the largest error (V)", f"{vin[inside][worst]:.2f}"),
        ]),
        "",
        "## Sweep",
        "",
        *markdown_table(
            ("INP (V)", "gm P pair (uS)", "gm N pair (uS)", "gm total (uS)", "OUT - INP (mV)"),
            [(f"{vin[index]:.2f}", number(gm_p[index] * 1e6, 1), number(gm_n[index] * 1e6, 1),
              number(total[index] * 1e6, 1), number(error[index], 2)) for index in recorded],
        ),
    ]
    path = context.results / f"sweep_{corner.name}.md"
    write_result(path, lines)
    context.record(path, f"gm of each input pair and OUT - INP from 0 V to VDD at {corner.name}, with the gm dip", command)
    print(f"  min total gm {dip['minimum'] * 1e6:.1f} uS at {dip['location']:.2f} V, mean {dip['mean'] * 1e6:.1f} uS, "
          f"dip {dip['dip'] * 100:.1f} %, largest error {abs(error[inside][worst]):.2f} mV")


def crossing(frequency, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    after = int(below[0])
    before = after - 1
    fraction = math.log(magnitude[before] / level) / math.log(magnitude[before] / magnitude[after])
    return before, fraction, math.exp(math.log(frequency[before]) + fraction * math.log(frequency[after] / frequency[before]))


def loop_figures(frequency, real, imag):
    gain = real + 1j * imag
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ReviewError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, below one")
    unity = crossing(frequency, magnitude, 1.0)
    if unity is None:
        raise ReviewError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    before, fraction, ugf = unity
    half = crossing(frequency, magnitude, magnitude[0] / math.sqrt(2))
    return {
        "a0_db": 20 * math.log10(magnitude[0]),
        "ugf": ugf,
        "pm": 180.0 + phase[before] + fraction * (phase[before + 1] - phase[before]),
        "corner": half[2] if half else math.nan,
    }


def source_conductance(device, values):
    # conductance looking into the source, with the body effect unless the well sits on the source
    return values["gm"] + (values["gmb"] if device.bulk != device.source else 0.0)


def miller_on(netlist, net, density):
    total = 0.0
    for mim in netlist.mims:
        plates = {mim.plus, mim.minus}
        if "out" not in plates:
            continue
        other = (plates - {"out"}).pop()
        through = any({resistor.plus, resistor.minus} == {other, net} for resistor in netlist.resistors)
        if other == net or through:
            total += mim_capacitance(mim, density)
    if total == 0:
        raise ReviewError(f"no Miller capacitor from OUT reaches {net.upper()}")
    return total


def diode_stack(upper, upper_values, lower_values):
    upper_gm = source_conductance(upper, upper_values)
    return upper_values["gm"] * lower_values["gm"] / (lower_values["gm"] + upper_gm)


def pole(name, source, conductance, capacitance):
    return (name, source, conductance, capacitance, conductance / (2 * math.pi * capacitance))


def pole_table(context, point, a0_db, density):
    netlist = context.netlist

    def value(path):
        return device_values(netlist.device(path), point)

    def follower(path, net):
        device = netlist.device(path)
        if device.source != net:
            raise ReviewError(f"{path} has its source on {device.source}, not on {net}")
        return device, source_conductance(device, value(path))

    # UGF AND DOMINANT POLE
    gm_input = sum(value(device.path)["gm"] for device in pair(netlist, True) + pair(netlist, False)) / 2
    miller = sum(mim_capacitance(mim, density) for mim in netlist.mims)
    if miller <= 0:
        raise ReviewError("no MIM capacitor found in the netlist")
    estimate = pole("UGF estimate", "gm of one device, P pair + N pair", gm_input, miller)
    ugf = estimate[4]
    rows = [estimate, ("Dominant pole", "UGF estimate / A0", math.nan, math.nan, ugf / 10 ** (a0_db / 20))]

    # OUTPUT, FOLD AND MIRROR NODES
    output = value("x1.xout.xmpo")["gm"] + value("x1.xout.xmno")["gm"]
    rows.append(pole("Output pole, OUT", "gm(MPO) + gm(MNO)", output, LOAD_CAPACITANCE + node_capacitance(netlist, point, ["out", "inn"])))
    for net, path in (("dna", "x1.xsum.xmpc1"), ("dnb", "x1.xsum.xmpc2"), ("dpa", "x1.xsum.xmnc1"), ("dpb", "x1.xsum.xmnc2")):
        device, conductance = follower(path, net)
        rows.append(pole(f"Fold node {net.upper()}", f"source of {device.label}", conductance, node_capacitance(netlist, point, [net])))
    rows.append(pole("Mirror node XL", "gm(MNS1)", value("x1.xsum.xmns1")["gm"], node_capacitance(netlist, point, ["xsum.xl"])))

    # BATTERY
    # The battery holds GP - GN, so its own pole is that of the difference mode, with half
    # the sum of the two followers' conductances over the series of the GP and GN capacitances.
    # The Miller capacitors load this mode only as far as OUT stands still, so the pole is
    # given without them and with them.
    upper, upper_conductance = follower("x1.xout.xmbp", "gp")
    lower, lower_conductance = follower("x1.xout.xmbn", "gn")
    conductance = (upper_conductance + lower_conductance) / 2
    sides = {net: node_capacitance(netlist, point, [net]) for net in ("gp", "gn")}
    for title, extra in (("", dict.fromkeys(sides, 0.0)), (", Miller to ground", {net: miller_on(netlist, net, density) for net in sides})):
        first, second = (sides[net] + extra[net] for net in ("gp", "gn"))
        rows.append(pole(f"Battery GP - GN{title}", f"sources of {upper.label} and {lower.label}", conductance, first * second / (first + second)))
    for net, top, bottom in (("vbn", "x1.xout.xmbnr", "x1.xout.xmnor"), ("vbp", "x1.xout.xmbpr", "x1.xout.xmpor")):
        device = netlist.device(top)
        conductance = diode_stack(device, value(top), value(bottom))
        rows.append(pole(f"Replica node {net.upper()}", f"diodes {device.label} over {netlist.device(bottom).label}", conductance, node_capacitance(netlist, point, [net])))
    return ugf, miller, rows


def run_poles(context, corner_name, levels):
    corner = context.corner(corner_name)
    netlist = context.netlist
    ngspice = context.ngspice
    density = mim_density(ngspice, corner.cap)
    settings = [input_level(level, corner.vdd) for level in levels]
    vectors = NODE_VECTORS + device_vectors(netlist.devices)
    folder = context.work / f"poles_{corner.name}"
    control = []
    for index, (_, vin) in enumerate(settings):
        control += [
            f"alter vin dc={vin:g}",
            *save_lines(vectors), "op", *write_lines(f"op{index}", vectors),
            *save_lines(["v(out)", "v(inn)"]), f"ac dec {AC_POINTS} 1 1g",
            "let loop_real = real(-v(out)/v(inn))",
            "let loop_imag = imag(-v(out)/v(inn))",
            f"wrdata ac{index}.dat loop_real loop_imag",
        ]
    text = deck(f"jonbuf review, poles and loop gain, {corner.name}", corner, ngspice, context.paths, bench(corner, settings[0][1], broken=True), control)
    version = run_ngspice(folder, text, ngspice, context.pdk_root)

    command = f"poles --corner {corner.name} --vin {' '.join(levels)}"
    summary = []
    sections = []
    for index, (label, vin) in enumerate(settings):
        point = read_point(folder, f"op{index}", vectors)
        data = read_wrdata(folder / f"ac{index}.dat", ["loop_real", "loop_imag"], 9 * AC_POINTS + 1)
        loop = loop_figures(data[:, 0], data[:, 1], data[:, 2])
        ugf, miller, rows = pole_table(context, point, loop["a0_db"], density)
        others = [row for row in rows[2:] if not row[0].startswith("Output")]
        nearest = min(others, key=lambda row: row[4])
        summary.append((
            level_name(label, vin), number(loop["a0_db"], 1), number(loop["corner"] / 1e3, 2),
            number(ugf / 1e6, 2), number(loop["ugf"] / 1e6, 2), number(loop["pm"], 1),
            number(rows[2][4] / ugf, 2), f"{nearest[0]}, {nearest[4] / ugf:.1f}",
        ))
        sections += [
            f"## Input at {level_name(label, vin)}",
            "",
            f"The loop gain is {loop['a0_db']:.1f} dB at 1 Hz, crosses unity at {loop['ugf'] / 1e6:.2f} MHz "
            f"with {loop['pm']:.1f} deg of phase margin, and OUT - INP is {(point['v(out)'] - point['v(inp)']) * 1e3:.2f} mV.",
            "",
            *markdown_table(
                ("Pole", "Conductance", "g (uS)", "C (fF)", "f (MHz)", "f / UGF estimate"),
                [(name, source, number(conductance * 1e6, 1), number(capacitance * 1e15, 1),
                  f"{frequency / 1e6:.3g}", f"{frequency / ugf:.3g}") for name, source, conductance, capacitance, frequency in rows],
            ),
            "",
        ]
        print(f"  {level_name(label, vin)}: A0 {loop['a0_db']:.1f} dB, UGF est {ugf / 1e6:.2f} MHz, "
              f"UGF {loop['ugf'] / 1e6:.2f} MHz, PM {loop['pm']:.1f} deg, p2/UGF {rows[2][4] / ugf:.2f}, "
              f"nearest other {nearest[0]} {nearest[4] / ugf:.1f}")

    lines = [
        f"# Poles and loop gain at {corner.name}",
        "",
        provenance(context, command, version, corner),
        "The testbench is that of the other runs, except that the loop is broken at INN by 1 GH from OUT "
        "and INN is driven through 1 F from the AC source, so the loop gain is -v(OUT)/v(INN).",
        "",
        f"The UGF estimate is the input gm over the Miller capacitance of {miller * 1e12:.2f} pF "
        f"({len(netlist.mims)} MIM capacitors at {density[0] * 1e15:.3g} fF/um2 from cap_{corner.cap}). "
        "Every other pole is a conductance from the operating point over the node capacitance, "
        "which is the sum of the wire-load estimates and the PSP capacitances of the devices on the node "
        "(gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs, junctions left out where the well "
        "sits on that terminal), with every other node taken as AC ground. "
        "The output node also carries the 20 pF load and the INN gates.",
        "",
        "## Summary",
        "",
        *markdown_table(
            ("Input", "A0 (dB)", "-3 dB, AC (kHz)", "UGF estimate (MHz)", "UGF, AC (MHz)", "PM, AC (deg)",
             "Output pole / UGF estimate", "Nearest other pole / UGF estimate"),
            summary,
        ),
        "",
        *sections,
    ]
    path = context.results / f"poles_{corner.name}.md"
    write_result(path, lines)
    context.record(path, f"pole positions from the operating point and the loop gain's UGF and phase margin at {corner.name}, at each input level", command)


def write_index(context):
    lines = [
        "# Design-review runs",
        "",
        "These results are simulations of the jonbuf schematic in cells/ with the SG13G2 ngspice models, "
        "at the corners of signoff/jonbuf.limits.toml. They are design runs and not sign-off gates. "
        "Each run builds its own deck under build/review/ and runs one ngspice process on one thread.",
        "",
        "The testbench sources 10 uA into IBIAS, drives INP through 1 kOhm and loads OUT with 2 kOhm to VDD/2 "
        "in parallel with 20 pF. INN is tied to OUT, except in the AC run, where the loop is broken at INN. "
        "Every file below is made again by `make review`, which runs `python3 scripts/review.py all`.",
        "",
        *markdown_table(("File", "Shows", "Command"), [
            (f"[{path.name}]({path.name})", shows[0].upper() + shows[1:], f"`python3 scripts/review.py {command}`")
            for path, shows, command in context.written
        ]),
        "",
        "## Reading the results",
        "",
        f"- PMOS voltages are magnitudes, and a device is marked LOW when VDS - VDSsat is under {MARGIN * 1e3:.0f} mV. "
        "A diode-connected device that carries almost no current (the N tail mirror with the input low) "
        "is marked too, with no harm to the circuit.",
        "- Cgg is PSP's cgg plus both overlap capacitances, as in the gm/ID tables.",
        f"- The gm dip is how far the minimum total gm from {EDGE:g} V to VDD - {EDGE:g} V lies below the mean over the same range.",
        "- A pole ratio is the pole's frequency over the UGF estimate from the input gm and the Miller capacitance.",
        "- A run whose operating point fails, or whose ngspice output is missing a value, stops with an error "
        "and writes no result file.",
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
    write_result(context.results / "README.md", lines)


# MAIN

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="jonbuf design-review runs with ngspice")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--work", type=Path, default=WORK, help="run folder (default build/review)")
    parser.add_argument("--results", type=Path, default=RESULTS, help="result folder (default doc/review)")
    commands = parser.add_subparsers(dest="command", required=True)

    op = commands.add_parser("op", help="operating point of every MOS device")
    op.add_argument("--corner", required=True)
    op.add_argument("--vin", default="mid", help="low, mid, high or a voltage (default mid)")

    commands.add_parser("iq", help="supply and output-stage current at every corner")

    sweep = commands.add_parser("sweep", help="input pair gm from 0 V to VDD")
    sweep.add_argument("--corner", required=True)

    poles = commands.add_parser("poles", help="pole table and loop gain")
    poles.add_argument("--corner", required=True)
    poles.add_argument("--vin", nargs="+", default=list(LEVELS), help="levels: low, mid, high or voltages (default all three)")

    commands.add_parser("all", help="every recorded run and the index")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    start = time.monotonic()

    # The cells can change while a long run is going, so every deck includes one copy taken here.
    snapshot = args.work / "cells"
    snapshot.mkdir(parents=True, exist_ok=True)
    for cell in (*LEAVES, TOP):
        source = CELLS / f"{cell}.spice"
        if not source.is_file():
            raise ReviewError(f"{source} does not exist")
        shutil.copy(source, snapshot / source.name)
    netlist, paths = read_design(snapshot)
    context = Context(read_corners(), find_kit(args.pdk_root), args.pdk_root, netlist, paths, args.work, args.results, netlist_digest(paths))

    if args.command == "op":
        run_op(context, args.corner, args.vin)
    elif args.command == "iq":
        run_iq(context)
    elif args.command == "sweep":
        run_sweep(context, args.corner)
    elif args.command == "poles":
        run_poles(context, args.corner, args.vin)
    else:
        for corner, level in OP_RECORDS:
            print(f"op {corner} {level}")
            run_op(context, corner, level)
        print("iq")
        run_iq(context)
        for corner in SWEEP_RECORDS:
            print(f"sweep {corner}")
            run_sweep(context, corner)
        for corner in POLE_RECORDS:
            print(f"poles {corner}")
            run_poles(context, corner, list(LEVELS))
        write_index(context)
    print(f"{args.command} done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReviewError as error:
        print(f"review: error: {error}", file=sys.stderr)
        sys.exit(1)
