"""The model bench: block benches at one corner, the Verilog-A model set from them, and its UGF against the transistors'."""
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import MeasureError, main, number, read_text, run_folder

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "models" / "jonbuf.va"
CORE = ROOT / "cells" / "jonbuf.spice"
BIAS_CURRENT = 10e-6  # A, the benches' IBIAS
LEVEL_MARGIN = 0.2  # V, the input levels of gm1_low and gm1_high from each rail
KNEE = 2e-3  # V, width of the model's rail limits (doc/failures/model-rail-knee.md)
GLIMIT = 1.0  # S, conductance beyond a rail limit

# Each deck and the figures that it must print
DECKS = {
    "blocks_ac": ("benches/model/blocks_ac.sp",
                  ["iqo_ua", "vbias_v", "gm1_us", "gm1_low_us", "gm1_high_us", "r1_mohm", "csum_pf", "cout_gp_pf", "cf_pf", "gf_us",
                   "ccn_pf", "rzn_kohm", "hcn_ratio", "ccp_pf", "rzp_kohm", "hcp_ratio", "gm2_ms", "r2_kohm", "cout_out_pf"]),
    "blocks_slew": ("benches/model/blocks_slew.sp", ["i1max_rise_ua", "i1max_fall_ua"]),
    "swing": ("benches/model/swing.sp", ["iq_ua", "swing_low_mv", "swing_high_mv"]),
    "offset": ("benches/offset.sp", ["offset_mid_mv"]),
    "loop": ("benches/model/loop.sp", ["ugf_mhz", "pm_deg", "gain_db"]),
}
MODEL_DECK = ("benches/model/model_ac.sp", ["defaulted", "ugf_mhz", "pm_deg", "gain_db"])
CARD_MODEL = "jonbuf_model"  # the card's model name, which the decks instantiate

FAILED = re.compile(r"(?im)^.*(\berror\b|failed!|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"is not available or has zero length|unrecognized parameter|out of bounds).*$")
OUT_OF_BOUNDS = re.compile(r"(?i)parameter (\w+) is out of bounds")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# READING

def printed(text, names, what):
    """The figures of names that an ngspice log prints as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{what} prints {match[1]} twice")
            found[match[1]] = number(match[2].rstrip(","), f"{what}, {match[1]}")
    if absent := [name for name in names if name not in found]:
        raise MeasureError(f"{what} does not print {', '.join(absent)}")
    return found


def wire_loads(text):
    """The core's estimated wire capacitances on GP and OUT, in F."""
    loads = {}
    for net, value in re.findall(r"(?im)^CW\d+\s+(GP|OUT)\s+VSS\s+(\S+)\s*$", text):
        if net.upper() in loads:
            raise MeasureError(f"the core has two wire loads on {net}")
        loads[net.upper()] = number(re.sub(r"(?i)f$", "e-15", value), f"wire load on {net}")
    if set(loads) != {"GP", "OUT"}:
        raise MeasureError("the core has no wire load on GP or OUT")
    return loads


# MODEL PARAMETERS

def parameters(figures, wires, supply):
    """The model's parameters, in SI units, from the block figures."""
    positive = ["iqo_ua", "vbias_v", "gm1_us", "gm1_low_us", "gm1_high_us", "r1_mohm", "ccn_pf", "hcn_ratio", "ccp_pf", "hcp_ratio", "gm2_ms",
                "r2_kohm", "i1max_rise_ua", "i1max_fall_ua", "iq_ua", "swing_low_mv", "swing_high_mv"]
    if wrong := [name for name in positive if figures[name] <= 0]:
        raise MeasureError(f"the block benches give {', '.join(f'{name} = {figures[name]:g}' for name in wrong)}")
    return {
        "vos": 1e-3 * figures["offset_mid_mv"],
        "gm1": 1e-6 * figures["gm1_us"],
        "gm1_low": 1e-6 * figures["gm1_low_us"],
        "gm1_high": 1e-6 * figures["gm1_high_us"],
        "level_low": LEVEL_MARGIN,
        "level_high": supply - LEVEL_MARGIN,
        "i1max_rise": 1e-6 * figures["i1max_rise_ua"],
        "i1max_fall": 1e-6 * figures["i1max_fall_ua"],
        "r1": 1e6 * figures["r1_mohm"],
        "c1": 1e-12 * (figures["csum_pf"] + figures["cout_gp_pf"]) + wires["GP"],
        "ccn": 1e-12 * figures["ccn_pf"],
        "rzn": max(0.0, 1e3 * figures["rzn_kohm"]),
        "hcn": figures["hcn_ratio"],
        "ccp": 1e-12 * figures["ccp_pf"],
        "rzp": max(0.0, 1e3 * figures["rzp_kohm"]),
        "hcp": figures["hcp_ratio"],
        "cf": max(0.0, 1e-12 * figures["cf_pf"]),
        "gf": 1e-6 * figures["gf_us"],
        "gm2": 1e-3 * figures["gm2_ms"],
        "r2": 1e3 * figures["r2_kohm"],
        "c2": max(0.0, 1e-12 * figures["cout_out_pf"]) + wires["OUT"],
        "swing_low": 1e-3 * figures["swing_low_mv"],
        "swing_high": 1e-3 * figures["swing_high_mv"],
        "knee": KNEE,
        "glimit": GLIMIT,
        "iq": 1e-6 * figures["iq_ua"],
        "iqo": 1e-6 * figures["iqo_ua"],
        "rbias": figures["vbias_v"] / BIAS_CURRENT,
    }


# MODEL CARD

def model_parameters(source=MODEL):
    """The parameters that the Verilog-A model declares, in their order there.

    Each is an entry that the card must give: the model has no usable default."""
    names = re.findall(r"(?m)^\s*parameter\s+(?:real|integer)\s+(\w+)", read_text(source))
    if not names:
        raise MeasureError(f"{source} declares no parameter")
    return names


def model_card(values):
    """The card of the values, in the model's order where the model declares them."""
    order = {name: index for index, name in enumerate(model_parameters())}
    names = sorted(values, key=lambda name: order.get(name, len(order)))
    return f".model {CARD_MODEL} jonbuf\n" + "".join(f"+ {name}={values[name]:.6e}\n" for name in names)


def card_entries(text):
    """The entries of a card written by model_card, as {name: value}, each once."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0].split()[:3] != [".model", CARD_MODEL, "jonbuf"]:
        raise MeasureError(f"the card does not start with '.model {CARD_MODEL} jonbuf'")
    entries = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise MeasureError(f"the card has a garbled line '{line}'")
        if match[1] in entries:
            raise MeasureError(f"the card gives {match[1]} twice")
        entries[match[1]] = number(match[2], f"card entry {match[1]}")
    return entries


def check_card(text, source=MODEL):
    """Refuse a card that leaves out a parameter of the model or gives one that the model lacks."""
    entries, declared = card_entries(text), model_parameters(source)
    if missing := [name for name in declared if name not in entries]:
        raise MeasureError(f"the card lacks {', '.join(missing)}, which the model would take at an unusable default")
    if unknown := [name for name in entries if name not in declared]:
        raise MeasureError(f"the card gives {', '.join(unknown)}, which {source.name} does not declare")


def ugf_error_pct(model_mhz, transistors_mhz):
    """The model's UGF error, in percent of the transistors' UGF."""
    if model_mhz <= 0 or transistors_mhz <= 0:
        raise MeasureError(f"a unity-gain frequency is not positive (model {model_mhz:g}, transistors {transistors_mhz:g} MHz)")
    return 100 * abs(model_mhz - transistors_mhz) / transistors_mhz


# RUNS

def with_includes(path, includes):
    """The deck at path with .include lines put after its title line."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path} has no title line")
    return "\n".join([lines[0], *(f'.include "{name}"' for name in includes), *lines[1:]]) + "\n"


def simulate(name, text, folder, names):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    if bounds := sorted(set(OUT_OF_BOUNDS.findall(log))):
        raise MeasureError(f"the {name} deck stopped: the model's {', '.join(bounds)} left out of the card or out of range; "
                           f"see {place / 'run.log'}")
    if done.returncode != 0 or (failure := FAILED.search(log)):
        reason = failure[0].strip() if done.returncode == 0 else f"exit status {done.returncode}"
        raise MeasureError(f"the {name} deck failed ({reason}); see {place / 'run.log'}")
    return printed(log, names, f"the {name} deck")


def compile_model(folder, source=MODEL):
    if not shutil.which("openvaf"):
        raise MeasureError("openvaf is not on PATH")
    target = folder / "model_ac" / "jonbuf.osdi"
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def simulate_model(folder, header):
    """The model deck on the card and the compiled model in folder/model_ac, refused if the model took a default."""
    deck, names = MODEL_DECK
    found = simulate("model_ac", with_includes(ROOT / deck, [header]), folder, names)
    if found["defaulted"] != 0:
        raise MeasureError(f"the compiled model reports {found['defaulted']:g} card entries left at their defaults")
    return found


def run_model(folder, header, card):
    """Check the card against the model, compile the model, and run the model deck on both."""
    check_card(card)
    compile_model(folder)
    (folder / "model_ac" / "jonbuf_model.spice").write_text(card)
    return simulate_model(folder, header)


def measure(folder, header, netlist, supply):
    figures = {}
    for name, (deck, names) in DECKS.items():
        figures[name] = simulate(name, with_includes(ROOT / deck, [header, netlist]), folder, names)
    blocks = figures["blocks_ac"] | figures["blocks_slew"] | figures["swing"] | figures["offset"]
    values = parameters(blocks, wire_loads(read_text(CORE)), supply)

    model = run_model(folder, header, model_card(values))
    transistors = figures["loop"]

    return {
        **{name: blocks[name] for name in DECKS["blocks_ac"][1] + DECKS["blocks_slew"][1] + DECKS["swing"][1]},
        "offset_mv": blocks["offset_mid_mv"],
        "c1_pf": 1e12 * values["c1"],
        "c2_pf": 1e12 * values["c2"],
        "model_gain_db": model["gain_db"],
        "model_pm_deg": model["pm_deg"],
        "model_ugf_mhz": model["ugf_mhz"],
        "transistor_gain_db": transistors["gain_db"],
        "transistor_pm_deg": transistors["pm_deg"],
        "transistor_ugf_mhz": transistors["ugf_mhz"],
        "ugf_error_pct": ugf_error_pct(model["ugf_mhz"], transistors["ugf_mhz"]),
    }


def from_environment():
    folder = run_folder()
    paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    if not all(paths) or not all(Path(path).is_file() for path in paths):
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and cells")
    supply = number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
    return measure(folder, *paths, supply)


if __name__ == "__main__":
    main(from_environment)
