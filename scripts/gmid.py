#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lookup import (  # noqa: E402
    COLUMNS, END_MARK, GENERATED, REPO, TableError, load_table, lookup,
    table_name, temp_label, threshold,
)

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.26, 0.5, 1.0, 2.0, 5.0, 10.0)
CONDITIONS = "tt:27,tt:105,ss:0"
SUMMARY_GM_ID = (10.0, 15.0, 20.0)
CORNER_LIB = "cornerMOSlv.lib"
VGS_MAX = 1.2
VGS_BELOW = 0.2  # V, fit-only sweep below zero
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

# model outputs, in wrdata order
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")


class GmidError(RuntimeError):
    pass


# KIT AND CONDITIONS

def find_kit(pdk_root, kit):
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise GmidError(f"kit '{kit}' not found: {root} does not exist")
    ngspice = root / "libs.tech" / "ngspice"
    needed = [ngspice / ".spiceinit", ngspice / "models" / CORNER_LIB]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise GmidError(f"kit '{kit}' has no ngspice MOS models: missing {', '.join(missing)}")
    return ngspice


def kit_corners(ngspice):
    text = (ngspice / "models" / CORNER_LIB).read_text(errors="replace")
    names = re.findall(r"^\s*\.lib\s+mos_(\w+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE)
    return sorted({name.lower() for name in names if not name.lower().endswith(("_mismatch", "_stat"))})


def parse_conditions(text, corners):
    conditions = []
    for item in text.split(","):
        corner, separator, temp = item.strip().partition(":")
        if not separator:
            raise GmidError(f"condition '{item}' must be CORNER:TEMP, for example tt:27")
        if corner not in corners:
            raise GmidError(f"corner '{corner}' is not in {CORNER_LIB} (known: {', '.join(corners)})")
        try:
            value = float(temp)
        except ValueError:
            raise GmidError(f"temperature '{temp}' of condition '{item}' is not a number") from None
        if not -55.0 <= value <= 175.0:
            raise GmidError(f"temperature {value} C of condition '{item}' is out of range")
        conditions.append((corner, value))
    return conditions


# DECK

def node(device, index):
    inner = "nsg13_lv_nmos" if device.endswith("nmos") else "nsg13_lv_pmos"
    return f"@n.x{index}.{inner}"


def write_deck(folder, device, corner, temp, lengths, width, vds, step):
    # PMOS: source and bulk at ground, drain and gate driven negative
    sign = 1.0 if device.endswith("nmos") else -1.0
    first = -round(VGS_BELOW / step)
    last = round(VGS_MAX / step)
    vectors = [f"{node(device, index)}[{name}]" for index in range(len(lengths)) for name in QUANTITIES]
    lines = [
        f"* gm/ID sweep {device} {corner} {temp:g} C",
        f".lib {CORNER_LIB} mos_{corner}",
        f".option temp={temp:g}",
        f"vd d 0 {sign * vds:g}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"X{index} d g 0 0 {device} w={width:g}u l={length:g}u ng=1")
    lines += [
        ".control",
        "set num_threads=1",
        "option numdgt=10",
        f"save {' '.join(vectors)}",
        f"dc vg {sign * first * step:.6g} {sign * last * step:.6g} {sign * step:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.dat {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "sweep.cir").write_text("\n".join(lines) + "\n")
    return vectors, last - first + 1


def run_ngspice(folder, ngspice, kit, pdk_root):
    shutil.copy(ngspice / ".spiceinit", folder / ".spiceinit")
    output = folder / "sweep.dat"
    if output.exists():
        output.unlink()
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=kit, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.cir"], cwd=folder, env=env,
            capture_output=True, text=True, timeout=600,
        )
    except FileNotFoundError:
        raise GmidError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise GmidError(f"ngspice failed in {folder}: {detail}")
    if not output.is_file():
        raise GmidError(f"ngspice wrote no {output}")
    return output


def parse_wrdata(path, vectors, points):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise GmidError(f"{path}: empty ngspice output")
    header = lines[0].split()
    if header[1:] != vectors:
        raise GmidError(f"{path}: unexpected vector names in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(vectors) + 1:
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(vectors) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) != points:
        raise GmidError(f"{path}: {len(rows)} sweep points, expected {points}")
    return np.array(rows)


# TABLE

def specific_current(vgs, id_w, gm_id):
    # EKV: gm*n*UT/ID = 2/(1 + sqrt(1 + 4 IC)), so gm/ID falls to half of its
    # weak-inversion peak 1/(n UT) exactly at IC = 2.
    peak = int(np.argmax(gm_id))
    half = gm_id[peak] / 2.0
    above = np.nonzero(gm_id[peak:] <= half)[0]
    if len(above) == 0:
        raise GmidError("sweep ends before gm/ID falls to half of its peak, cannot estimate I_spec")
    after = peak + int(above[0])
    before = after - 1
    fraction = (gm_id[before] - half) / (gm_id[before] - gm_id[after])
    log_id = math.log(id_w[before]) + fraction * (math.log(id_w[after]) - math.log(id_w[before]))
    return math.exp(log_id) / 2.0, float(np.interp(fraction, [0, 1], [vgs[before], vgs[after]]))


def build_rows(device, corner, temp, lengths, width, data):
    # The sweep starts below VGS = 0 because hot long devices are not yet in
    # deep weak inversion at zero, which would lower the gm/ID peak that the
    # I_spec estimate rests on. Only rows from VGS = 0 go into the table.
    sign = 1.0 if device.endswith("nmos") else -1.0
    vgs = sign * data[:, 0]
    table = np.nonzero(vgs > -1e-9)[0]
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    rows = []
    notes = []
    for index, length in enumerate(lengths):
        block = data[:, 1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]
        ids, gm, gds, cgg, cgsol, cgdol, vth, vdss = block.T

        # PSP gives PMOS currents, conductances and voltages as magnitudes
        if ids[-1] <= 0 or gm[-1] <= 0 or (vth <= 0).any():
            raise GmidError(f"{device} L={length:g} um: unexpected sign in the model output")
        if (ids <= 0).any() or (gds <= 0).any():
            raise GmidError(f"{device} L={length:g} um: drain current or gds not positive over the sweep")

        # PSP's cgg leaves out the overlap, which belongs in fT and in the load
        gate = cgg + cgsol + cgdol
        id_w = ids / width
        gm_id = gm / ids
        ispec_w, vgs_half = specific_current(vgs, id_w, gm_id)
        slope = 1.0 / (thermal * gm_id.max())
        notes.append(
            f"# I_spec L_um={length:g} n={slope:.4f} I_spec_W_A_per_um={ispec_w:.6e} "
            f"VGS_at_IC2_V={vgs_half:.4f} muCox_A_per_V2={ispec_w * length / (2 * slope * thermal ** 2):.6e}"
        )
        for point in table:
            rows.append((
                device, corner, f"{temp:g}", f"{length:g}", f"{round(vgs[point], 9) + 0.0:.6f}",
                f"{id_w[point]:.6e}", f"{gm_id[point]:.6e}", f"{gm[point] / gds[point]:.6e}",
                f"{gm[point] / (2 * math.pi * gate[point]):.6e}", f"{gate[point] / width:.6e}",
                f"{vdss[point]:.6e}", f"{vth[point]:.6e}", f"{id_w[point] / ispec_w:.6e}",
            ))
    return rows, notes


def write_table(path, rows, notes, device, corner, temp, width, vds, step):
    polarity = "VSG, |VDS|, |VDSsat| and |VT|, all positive" if device.endswith("pmos") else "VGS, VDS, VDSsat and VT as usual"
    lines = [
        GENERATED,
        f"# kit models {CORNER_LIB} mos_{corner}, {temp:g} C, schematic level, W = {width:g} um, ng = 1",
        f"# bias |VDS| = {vds:g} V, VSB = 0, VGS 0 to {VGS_MAX:g} V in {step:g} V steps; {polarity}",
        "# VDSsat is the model's vdss (PSP), VT the model's vth at the bias of the row",
        "# Cgg includes the overlap (cgg + cgsol + cgdol), fT = gm / (2 pi Cgg)",
        "# IC = ID / I_spec, I_spec = ID at gm/ID = half its peak divided by 2 (EKV)",
        *notes,
        ",".join(COLUMNS),
        *(",".join(row) for row in rows),
        f"{END_MARK}{len(rows)}",
    ]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


# SUMMARY

def write_summary(path, tables, folder):
    lines = [
        "# gm/ID summary",
        "",
        "Generated by scripts/gmid.py from the tables in this folder. Do not edit.",
        "VT is the model's vth where it equals VGS. VGS is in V and ID/W in uA/um,",
        "at gm/ID = 10, 15 and 20 /V. PMOS voltages are magnitudes.",
        "",
        "| device | corner | temp (C) | L (um) | VT (V) | VGS @10 | ID/W @10 | VGS @15 | ID/W @15 | VGS @20 | ID/W @20 |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for table in tables:
        for length in table.lengths:
            cells = [table.device, table.corner, f"{table.temp:g}", f"{length:g}", f"{threshold(table.curve(length)):.3f}"]
            for target in SUMMARY_GM_ID:
                try:
                    point = lookup(table.device, table.corner, table.temp, length, gm_id=target, folder=folder)
                    cells += [f"{point['vgs']:.3f}", f"{point['id_w'] * 1e6:.4g}"]
                except ValueError:
                    cells += ["n/a", "n/a"]
            lines.append("| " + " | ".join(cells) + " |")
    path.write_text("\n".join(lines) + "\n")


# MAIN

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 core MOSFETs from ngspice")
    parser.add_argument("--conditions", default=CONDITIONS, help=f"CORNER:TEMP list (default {CONDITIONS})")
    parser.add_argument("--devices", default=",".join(DEVICES), help="device list")
    parser.add_argument("--lengths", default=",".join(f"{length:g}" for length in LENGTHS), help="lengths in um")
    parser.add_argument("--width", type=float, default=10.0, help="width in um (default 10)")
    parser.add_argument("--vds", type=float, default=0.6, help="|VDS| in V (default 0.6)")
    parser.add_argument("--step", type=float, default=0.002, help="VGS step in V (default 0.002)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit name under PDK_ROOT (default ihp-sg13g2)")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--out", type=Path, default=REPO / "build" / "gmid" / "tables", help="table folder")
    parser.add_argument("--work", type=Path, default=REPO / "build" / "gmid" / "runs", help="run folder")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    ngspice = find_kit(args.pdk_root, args.kit)
    conditions = parse_conditions(args.conditions, kit_corners(ngspice))
    devices = [name.strip() for name in args.devices.split(",")]
    unknown = [name for name in devices if name not in DEVICES]
    if unknown:
        raise GmidError(f"unknown device {', '.join(unknown)} (known: {', '.join(DEVICES)})")
    try:
        lengths = [float(value) for value in args.lengths.split(",")]
    except ValueError:
        raise GmidError(f"lengths '{args.lengths}' are not a list of numbers") from None
    if not all(0.13 <= length <= 10.0 for length in lengths):
        raise GmidError("lengths must lie within the model range 0.13 to 10 um")
    if not 0.15 <= args.width <= 10.0:
        raise GmidError("width must lie within the model range 0.15 to 10 um")
    if not 0.0 < args.step <= 0.1 or not math.isclose(VGS_BELOW / args.step, round(VGS_BELOW / args.step), abs_tol=1e-6):
        raise GmidError(f"step must divide {VGS_BELOW:g} V")

    args.out.mkdir(parents=True, exist_ok=True)
    tables = []
    start = time.monotonic()
    for corner, temp in conditions:
        for device in devices:
            folder = args.work / f"{device}_{corner}_{temp_label(temp)}"
            folder.mkdir(parents=True, exist_ok=True)
            vectors, points = write_deck(folder, device, corner, temp, lengths, args.width, args.vds, args.step)
            output = run_ngspice(folder, ngspice, args.kit, args.pdk_root)
            data = parse_wrdata(output, vectors, points)
            rows, notes = build_rows(device, corner, temp, lengths, args.width, data)
            path = args.out / table_name(device, corner, temp)
            write_table(path, rows, notes, device, corner, temp, args.width, args.vds, args.step)
            tables.append(load_table(path))
            print(f"wrote {path} ({len(rows)} rows)")

    write_summary(args.out / "summary.md", tables, args.out)
    print(f"wrote {args.out / 'summary.md'} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GmidError, TableError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        sys.exit(1)
