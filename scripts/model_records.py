import argparse
import json
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scripts.measure import MeasureError, read_text, settle
from scripts.measure.model import simulate
from scripts.measure.records import sine, worst

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jonbuf.limits.toml"
DOCUMENT = ROOT / "doc" / "model_records.md"
DECKS = {"thd": "benches/records/thd.sp", "settle": "benches/records/settle.sp"}
CARD = "jonbuf_model.spice"
OSDI = "jonbuf.osdi"
WORKERS = 2
IGNORED = re.compile(r"unrecognized parameter \((\w+)\)")

FREQUENCIES = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6)  # Hz
AMPLITUDES = (0.2, 0.4, 0.8, 1.0)  # Vpp
CENTRES = {"0.35 V": lambda vdd: 0.35, "mid-supply": lambda vdd: vdd / 2, "0.85 V": lambda vdd: 0.85}
STEPS = [(step, centre) for centre in CENTRES for step in (0.1, 0.2, 0.5)] + [(0.8, "mid-supply")]  # V

# SPECIFICATION POINTS
THD_POINT = (100e3, 0.8)
THD_LIMIT_DB = -55.0
SETTLE_POINT = (0.5, "mid-supply")
SETTLE_LIMIT_NS = 300.0
HOLD_NS = 5000.0  # each edge's hold in the settle deck

# TRANSISTOR FIGURES
# From signoff run -j 6 signoff/jonbuf.toml, every leaf extracted, worst over
# the five corners of signoff/jonbuf.limits.toml.
TRANSISTOR_RUN = "signoff run -j 6 signoff/jonbuf.toml"
TRANSISTOR_THD = {"typical": -67.2, "worst": -66.1, "where": "ss_1v14_105c"}  # dB
TRANSISTOR_SETTLE = {"typical": 114.0, "worst": 136.0, "where": "ss_1v14_105c"}  # ns


# RUNS

def supplies(corners):
    """The supply of each corner, from the specification's corner table."""
    table = {corner["name"]: corner["vdd"] for corner in tomllib.loads(read_text(LIMITS))["corner"]}
    if unknown := [corner for corner in corners if corner not in table]:
        raise MeasureError(f"{LIMITS.name} has no corner {', '.join(unknown)}")
    return {corner: float(table[corner]) for corner in corners}


def model_folder(out, corner):
    return out / "spec" / "model" / corner / "model_ac"


def plan(corner, vdd):
    """Every record run at one corner, as (folder name, deck kind, deck parameters, description)."""
    runs = []
    for frequency in FREQUENCIES:
        for amplitude in AMPLITUDES:
            runs.append((f"thd_{frequency / 1e3:g}khz_{amplitude:g}vpp", "thd",
                         {"vdd": vdd, "freq": frequency, "amplitude": amplitude},
                         {"frequency": frequency, "amplitude": amplitude}))
    for step, centre in STEPS:
        low = CENTRES[centre](vdd) - step / 2
        runs.append((f"settle_{step:g}v_at_{centre.replace(' V', 'v').replace('-', '_')}", "settle",
                     {"vdd": vdd, "low": low, "step": step},
                     {"step": step, "centre": centre, "low": low, "high": low + step}))
    return runs


def run_record(place, kind, model, parameters):
    """Run one record deck in place on the model compiled in the folder model, and measure it."""
    for name in (CARD, OSDI):
        if not (model / name).is_file():
            raise MeasureError(f"the model bench left no {model / name}")
    place.mkdir(parents=True, exist_ok=True)
    for name in (CARD, OSDI):
        shutil.copy(model / name, place / name)
    (place / "record.spice").write_text(".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()) + "\n")
    simulate(place.name, read_text(ROOT / DECKS[kind]), place.parent, [])

    # ngspice only warns about a card entry that the compiled model lacks.
    if ignored := IGNORED.findall(read_text(place / "run.log")):
        raise MeasureError(f"the compiled model ignores the card's {', '.join(sorted(set(ignored)))}")
    return sine(place) if kind == "thd" else settle.steps(place)


def run_corner(out, corner, vdd, pool):
    model = model_folder(out / "model", corner)
    missing = [name for name in (CARD, OSDI) if not (model / name).is_file()]
    if missing:
        return {"vdd": vdd, "failure": f"the model bench left no {' or '.join(missing)} in {os.path.relpath(model, ROOT)}"}, []

    def one(entry):
        name, kind, parameters, description = entry
        record = {"corner": corner, "kind": kind, "name": name} | description
        try:
            record["figures"] = run_record(out / corner / name, kind, model, parameters)
        except MeasureError as error:
            record["failure"] = str(error)
        return record

    return {"vdd": vdd}, list(pool.map(one, plan(corner, vdd)))


# DOCUMENT

def thd_point(records, corner):
    frequency, amplitude = THD_POINT
    return find(records, corner, "thd", frequency=frequency, amplitude=amplitude)


def settle_point(records, corner):
    step, centre = SETTLE_POINT
    return find(records, corner, "settle", step=step, centre=centre)


def find(records, corner, kind, **keys):
    for record in records:
        if record["corner"] == corner and record["kind"] == kind and all(record[key] == value for key, value in keys.items()):
            return record
    return None


def hertz(value):
    return f"{value / 1e6:g} MHz" if value >= 1e6 else f"{value / 1e3:g} kHz"


def nanoseconds(value):
    if value >= HOLD_NS - 1:
        return f"not settled in {HOLD_NS / 1e3:g} us"
    return f"{value:.0f} ns"


def settle_figures(record):
    return {"rise": record["figures"]["settle_rise_ns"], "fall": record["figures"]["settle_fall_ns"]}


def describe_step(record):
    about = "about" if record["centre"] == "mid-supply" and record["step"] == 0.8 else "at"
    return f"{record['step']:g} V step {about} {record['centre']}"


def misses(corners, records, model_status):
    found = []
    if model_status != 0:
        found.append(f"The model bench exited with status {model_status} (its output is in build/records/model.log).")
    for corner, state in corners.items():
        if "failure" in state:
            found.append(f"No record ran at {corner}, because {state['failure']}.")
    for record in records:
        if "failure" in record:
            found.append(f"The run {record['corner']}/{record['name']} failed: {record['failure']}")
    for corner in corners:
        if (record := thd_point(records, corner)) and "figures" in record:
            if (value := record["figures"]["thd_db"]) > THD_LIMIT_DB:
                found.append(f"THD of 0.8 Vpp at 100 kHz at {corner} is {value:.1f} dB, above the specification's {THD_LIMIT_DB:g} dB.")
        if (record := settle_point(records, corner)) and "figures" in record:
            for edge, value in settle_figures(record).items():
                if value > SETTLE_LIMIT_NS:
                    found.append(f"The {edge} of the 0.5 V step at mid-supply at {corner} takes {nanoseconds(value)}, "
                                 f"beyond the specification's {SETTLE_LIMIT_NS:g} ns.")
    return found


def cell(record, render):
    if record is None:
        return "not run"
    if "failure" in record:
        return "failed"
    return render(record["figures"])


def comparison(corners, records):
    typical = "tt_1v20_27c"
    rows = ["| Record | Specification | Model, tt_1v20_27c | Transistors, tt_1v20_27c | Model, worst | Transistors, worst |",
            "|---|---|---|---|---|---|"]

    thds = {corner: record["figures"]["thd_db"] for corner in corners
            if (record := thd_point(records, corner)) and "figures" in record}
    model_typical = f"{thds[typical]:.1f} dB" if typical in thds else "not run"
    model_worst = "not run"
    if thds:
        where, value = worst(thds)
        model_worst = f"{value:.1f} dB at {where}"
    rows.append(f"| THD, 0.8 Vpp at 100 kHz | at most {THD_LIMIT_DB:g} dB | {model_typical} | {TRANSISTOR_THD['typical']:g} dB | "
                f"{model_worst} | {TRANSISTOR_THD['worst']:g} dB at {TRANSISTOR_THD['where']} |")

    times = {}
    for corner in corners:
        if (record := settle_point(records, corner)) and "figures" in record:
            for edge, value in settle_figures(record).items():
                times[f"{corner}, {edge}"] = value
    typical_times = {label: value for label, value in times.items() if label.startswith(typical)}
    model_typical = "not run"
    if typical_times:
        model_typical = nanoseconds(worst(typical_times)[1])
    model_worst = "not run"
    if times:
        where, value = worst(times)
        model_worst = f"{nanoseconds(value)} at {where}"
    rows.append(f"| Settling of the 0.5 V step at mid-supply, slower edge | at most {SETTLE_LIMIT_NS:g} ns | {model_typical} | "
                f"{TRANSISTOR_SETTLE['typical']:g} ns | {model_worst} | {TRANSISTOR_SETTLE['worst']:g} ns at {TRANSISTOR_SETTLE['where']} |")
    return rows


def distortion_tables(corner, records):
    lines = [f"### {corner}", "",
             f"THD in dB, from the model card of {corner}:", "",
             "| Frequency | " + " | ".join(f"{amplitude:g} Vpp" for amplitude in AMPLITUDES) + " |",
             "|---|" + "---|" * len(AMPLITUDES)]
    for frequency in FREQUENCIES:
        cells = [cell(find(records, corner, "thd", frequency=frequency, amplitude=amplitude),
                      lambda figures: f"{figures['thd_db']:.1f}") for amplitude in AMPLITUDES]
        lines.append(f"| {hertz(frequency)} | " + " | ".join(cells) + " |")

    edges = (AMPLITUDES[0], AMPLITUDES[-1])
    lines += ["", f"Amplitude error and phase lag of the output against the source, from the model card of {corner}:", "",
              "| Frequency | " + " | ".join(f"Error, {amplitude:g} Vpp | Lag, {amplitude:g} Vpp" for amplitude in edges) + " |",
              "|---|" + "---|---|" * len(edges)]
    for frequency in FREQUENCIES:
        cells = []
        for amplitude in edges:
            record = find(records, corner, "thd", frequency=frequency, amplitude=amplitude)
            cells.append(cell(record, lambda figures: f"{figures['amplitude_error_pct']:.3f} %"))
            cells.append(cell(record, lambda figures: f"{figures['phase_lag_deg']:.2f} deg"))
        lines.append(f"| {hertz(frequency)} | " + " | ".join(cells) + " |")
    return lines + [""]


def settling_table(corner, records):
    lines = [f"### {corner}", "",
             f"Settling into 1 mV of the final value, from the model card of {corner}:", "",
             "| Step | From | To | Rise | Fall |", "|---|---|---|---|---|"]
    times = {}
    for step, centre in STEPS:
        record = find(records, corner, "settle", step=step, centre=centre)
        name = describe_step(record) if record else f"{step:g} V step at {centre}"
        if record is None or "failure" in record:
            state = cell(record, str)
            lines.append(f"| {name} | | | {state} | {state} |")
            continue
        figures = settle_figures(record)
        for edge, value in figures.items():
            times[f"{name}, {edge}"] = value
        lines.append(f"| {name} | {record['low']:.3f} V | {record['high']:.3f} V | "
                     f"{nanoseconds(figures['rise'])} | {nanoseconds(figures['fall'])} |")
    if times:
        where, value = worst(times)
        lines += ["", f"The worst at {corner} is {nanoseconds(value)}, the {where}."]
    return lines + [""], times


def document(command, corners, records, model_status, seconds):
    found = misses(corners, records, model_status)
    lines = [
        "Generated by `make model-records` (scripts/model_records.py). Do not edit.",
        "",
        "# Records on the Verilog-A model",
        "",
        "Every record in this note is a simulation of the Verilog-A model models/jonbuf.va, not of the transistors, "
        "and only the comparison with the transistors quotes figures of theirs. "
        "The model's parameters come from the block benches at each corner, run on the extracted layouts of the leaf blocks by",
        "",
        "```",
        command,
        "```",
        "",
        "which writes the model card jonbuf_model.spice and compiles the model with OpenVAF into jonbuf.osdi. "
        "Each record is then one plain `ngspice -b deck.sp` of a deck in benches/records/ on the card of its corner, "
        "in a folder of its own under build/records/CORNER/. "
        "The decks hold the stated source (1 kOhm) and load (2 kOhm to mid-supply in parallel with 20 pF) in unity gain, "
        "and run with the sign-off configuration's rshunt=1e10, reltol=1e-4 and gear integration, "
        "on KLU, because SPARSE mis-solves the model in some benches. "
        "The records are not sign-off rows and gate nothing.",
        "",
        f"`make model-records` took {seconds:.0f} s of wall time on 2 cores, from the model bench to this note, with build/gds up to date.",
        "",
        "## What the model leaves out",
        "",
        "The model is a two-stage macromodel with these parts:",
        "",
        "- input offset",
        "- first-stage gm1, which follows the input level through three measured points, with a current limit, into GP with its output resistance and capacitance",
        "- split Miller capacitor, each half with its nulling resistor into the source of a summing-stage cascode (DPB and DNB), carried into GP",
        "- output stage gm2 with its output resistance",
        "- rail limits",
        "- class-AB supply current",
        "",
        "Its distortion therefore comes from gm1's change with the input level, the first stage's current limit and the rail limits. "
        "gm2 and the output resistance are fixed, so the THD below is no full estimate of the transistors' THD. "
        "The model draws no input current and has no input capacitance, so the 1 kOhm source drops nothing in these records. "
        "Its temperature and process enter only through the card of each corner.",
        "",
        "The rail limits are soft. "
        "Their conductance across OUT falls by a factor of e for every knee (2 mV, written on the card by the model bench) inside each swing limit, "
        "from 1 S beyond it, so they load OUT only within about 20 mV of a swing limit. "
        "A record that takes OUT there settles more slowly and distorts more than one at mid-supply. "
        "The first records were made with a 10 mV knee, which loaded OUT far inside the limits (doc/failures/model-rail-knee.md).",
        "",
        "## Comparison with the transistors",
        "",
        f"The transistor figures are the thd and settling rows of `{TRANSISTOR_RUN}`, with every leaf extracted, "
        "and their worst is over the five corners of signoff/jonbuf.limits.toml. "
        f"The model's worst is over the {len(corners)} corners of this note ({', '.join(corners)}).",
        "",
        *comparison(corners, records),
        "",
        "## Misses",
        "",
    ]
    if found:
        lines += ["These records miss the specification's figure or did not run. They are kept as they are.", ""]
        lines += [f"- {item}" for item in found]
    else:
        lines.append(f"No record misses the specification's figures (THD at most {THD_LIMIT_DB:g} dB for 0.8 Vpp at 100 kHz, "
                     f"settling within {SETTLE_LIMIT_NS:g} ns for the 0.5 V step at mid-supply), and every run finished.")

    lines += [
        "",
        "## Distortion",
        "",
        "A sine centred at mid-supply drives the source for eight periods. "
        "ngspice's fourier (grid of 1000 points, 10 harmonics) reads each of the five periods after the first three, "
        "and the THD in the tables is the worst of the five. "
        "The amplitude error and phase lag compare the fundamental of OUT with that of the source in the last period, "
        "and a positive lag means that OUT is behind. "
        "The deck is benches/records/thd.sp, and its runs are the folders thd_FREQUENCYkhz_AMPLITUDEvpp. "
        "A THD far below -100 dB shows only that the model is linear at that point.",
        "",
    ]
    for corner in corners:
        lines += distortion_tables(corner, records)

    lines += [
        "## Settling",
        "",
        "Each step rises at 1 us and falls at 6 us with 1 ns edges. "
        "The settling time runs from the start of each input edge until OUT stays within 1 mV of its final value, "
        "which is the operating point at the stepped level. "
        "The deck is benches/records/settle.sp, measured by scripts/measure/settle.py, and its runs are the folders settle_STEPv_at_CENTRE.",
        "",
    ]
    everything = {}
    for corner in corners:
        table, times = settling_table(corner, records)
        lines += table
        everything |= {f"{corner}, {label}": value for label, value in times.items()}
    if everything:
        where, value = worst(everything)
        lines += [f"The worst over every step and corner is {nanoseconds(value)}, at {where}.", ""]
        beyond = [f"- {label}: {nanoseconds(value)}" for label, value in everything.items() if value > SETTLE_LIMIT_NS]
        if beyond:
            lines += [f"These edges take longer than {SETTLE_LIMIT_NS:g} ns. The specification judges only the 0.5 V step "
                      "at mid-supply (see Misses), so the others are recorded and not judged:", "", *beyond, ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# COMMAND

def main():
    parser = argparse.ArgumentParser(description="Run the record decks on the model and write doc/model_records.md.")
    parser.add_argument("out", type=Path, help="records folder; the model bench's run is its model/ folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--model-command", required=True, help="the signoff sim command that made the model")
    parser.add_argument("--model-status", type=int, required=True)
    parser.add_argument("--started", type=float, required=True, help="start of the target, in seconds since the epoch")
    args = parser.parse_args()

    corner_names = args.corners.split(",")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        table = supplies(corner_names)
    except MeasureError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    corners, records = {}, []
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner in corner_names:
            corners[corner], found = run_corner(out, corner, table[corner], pool)
            records += found
    (out / "records.json").write_text(json.dumps({"corners": corners, "records": records}, indent=1) + "\n")

    seconds = time.time() - args.started
    DOCUMENT.write_text(document(args.model_command, corners, records, args.model_status, seconds))
    found = misses(corners, records, args.model_status)
    for item in found:
        print(f"model records: {item}")
    print(f"model records: {len(records)} runs, {len(found)} misses, {DOCUMENT.relative_to(ROOT)} written in {seconds:.0f} s")
    failed = args.model_status != 0 or any("failure" in entry for entry in [*corners.values(), *records])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
