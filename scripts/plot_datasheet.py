"""Writes the datasheet's curves in doc/plots/ from the runs of make datasheet."""
import sys
from pathlib import Path

from scripts.measure import MeasureError, read_labelled, read_wave

CORNER = "tt_1v20_27c"
SIDES = {"low": "0.2 V", "mid": "mid-supply", "high": "VDD - 0.2 V"}
SUPPLY_RANGE = (1.14, 1.26)  # V
TEMPERATURE_RANGE = (0.0, 105.0)  # C
RANGE_TOLERANCE = 1e-3

# Edges and ramp of benches/datasheet/step.sp, track.sp and supply_step.sp
EDGES = {"rising": 1e-6, "falling": 6e-6}  # s
EDGE_WINDOW = (-50e-9, 450e-9)  # s about each edge
RAMP = (5e-6, 55e-6)  # s
SUPPLY_EDGES = {"up": 2e-6, "down": 7e-6}  # s
SUPPLY_WINDOW = (-100e-9, 900e-9)  # s about each edge
LEVEL_RAMP = (5e-6, 105e-6)  # s, input from 0 V to VDD in iq_level.sp

SIZE = (6, 4)  # inches at 100 dpi
DPI = 100


# RUN FOLDERS

def corner_folder(root, bench):
    folder = Path(root) / bench / "spec" / bench / CORNER
    if not folder.is_dir():
        raise MeasureError(f"no run of {bench} at {CORNER} in {folder}")
    return folder


def sweep_folders(root, run, bench):
    folders = sorted((Path(root) / run / "spec" / bench).glob(f"{CORNER}_*"))
    if not folders:
        raise MeasureError(f"no swept run of {bench} in {Path(root) / run}")
    return folders


# READERS

def read_window(wave, columns, start, stop):
    """The samples of the named columns between start and stop on the wave's scale."""
    picked = [index for index, time in enumerate(wave["time"]) if start <= time <= stop]
    if len(picked) < 3:
        raise MeasureError(f"the record holds {len(picked)} samples between {start:g} and {stop:g}")
    return {name: [wave[name][index] for index in picked] for name in ["time", *columns]}


def read_loop(folder):
    curves = {}
    for side in SIDES:
        curves[side] = read_wave(folder / f"loop_{side}.txt", ["loop_db", "loop_deg"])
    return curves


def read_steps(folder):
    wave = read_wave(folder / "step_wave.txt", ["v(out)", "v(src)"])
    steps = {}
    for kind, edge in EDGES.items():
        steps[kind] = read_window(wave, ["v(out)", "v(src)"], edge + EDGE_WINDOW[0], edge + EDGE_WINDOW[1])
    return steps


def read_spectrum(folder):
    spectrum = read_wave(folder / "thd_spectrum.txt", ["harmonic", "spectrum_dbc"])
    fundamental = [level for harmonic, level in zip(spectrum["harmonic"], spectrum["spectrum_dbc"]) if harmonic == 1]
    if fundamental != [0]:
        raise MeasureError(f"{folder / 'thd_spectrum.txt'} has no 0 dBc bin at the first harmonic")
    return spectrum


def read_tracking(folder):
    wave = read_wave(folder / "track_error.txt", ["v(src)", "error_v"])
    return read_window(wave, ["v(src)", "error_v"], *RAMP)


def read_sweep(folders, key, span):
    """(key, iq_ua) of every run, sorted on key, which must reach both ends of span."""
    points = []
    for folder in folders:
        values = read_labelled(folder / "iq_point.txt")
        try:
            points.append((values[key][0], values["iq_ua"][0]))
        except KeyError as missing:
            raise MeasureError(f"{folder / 'iq_point.txt'} has no {missing}") from None
    points.sort()
    if len(points) < 3:
        raise MeasureError(f"the sweep of {key} has {len(points)} points, fewer than 3")
    if abs(points[0][0] - span[0]) > RANGE_TOLERANCE or abs(points[-1][0] - span[1]) > RANGE_TOLERANCE:
        raise MeasureError(f"the sweep of {key} runs from {points[0][0]:g} to {points[-1][0]:g}, not {span[0]:g} to {span[1]:g}")
    return points


def read_psrr(folder):
    return read_wave(folder / "psrr.txt", ["psrr_db"])


def read_supply_step(folder):
    wave = read_wave(folder / "supply_step_wave.txt", ["v(vdd)", "v(out)"])
    steps = {}
    for kind, edge in SUPPLY_EDGES.items():
        steps[kind] = read_window(wave, ["v(vdd)", "v(out)"], edge + SUPPLY_WINDOW[0], edge + SUPPLY_WINDOW[1])
    return steps


def read_noise(folder):
    return read_wave(folder / "noise.txt", ["input_nv"])


def read_iq_level(folder):
    """Supply current on the input ramp, which must run from 0 V to at least the lowest supply."""
    wave = read_wave(folder / "iq_level.txt", ["v(src)", "supply_ua"])
    ramp = read_window(wave, ["v(src)", "supply_ua"], *LEVEL_RAMP)
    first, last = ramp["v(src)"][0], ramp["v(src)"][-1]
    if abs(first) > RANGE_TOLERANCE or last < SUPPLY_RANGE[0] - RANGE_TOLERANCE:
        raise MeasureError(f"the input ramp of {folder / 'iq_level.txt'} runs from {first:g} to {last:g} V, not 0 V to VDD")
    return ramp


def read_all(root):
    return {
        "loop": read_loop(corner_folder(root, "datasheet_loop")),
        "step": read_steps(corner_folder(root, "datasheet_step")),
        "thd": read_spectrum(corner_folder(root, "datasheet_thd")),
        "track": read_tracking(corner_folder(root, "datasheet_track")),
        "iq_supply": read_sweep(sweep_folders(root, "datasheet_iq_supply", "datasheet_iq"), "supply_v", SUPPLY_RANGE),
        "iq_temperature": read_sweep(sweep_folders(root, "datasheet_iq_temp", "datasheet_iq"), "temp_c",
                                     TEMPERATURE_RANGE),
        "psrr": read_psrr(corner_folder(root, "datasheet_psrr")),
        "psrr_gp": read_psrr(corner_folder(root, "datasheet_psrr_gp")),
        "supply_step": read_supply_step(corner_folder(root, "datasheet_supply_step")),
        "noise": read_noise(corner_folder(root, "datasheet_noise")),
        "iq_level": read_iq_level(corner_folder(root, "datasheet_iq_level")),
    }


# PLOTS

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(rows=1, columns=1, **options):
    return pyplot().subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(shown, path):
    for axis in shown.axes:
        axis.grid(True, which="both", linewidth=0.3)
    shown.tight_layout()
    shown.savefig(path, metadata={"Description": "written by scripts/plot_datasheet.py (make datasheet)"})
    pyplot().close(shown)


def plot_iq_level(curve, output):
    output.mkdir(parents=True, exist_ok=True)
    shown, axis = figure()
    axis.plot(curve["v(src)"], curve["supply_ua"])
    axis.set_xlabel("input (V), no load, at 1.2 V and 27 C")
    axis.set_ylabel("supply current (uA)")
    save(shown, output / "supply_current_level.png")


def plot_all(curves, output):
    output.mkdir(parents=True, exist_ok=True)

    # LOOP GAIN
    shown, (magnitude, phase) = figure(2, 1, sharex=True)
    for side, label in SIDES.items():
        curve = curves["loop"][side]
        magnitude.semilogx(curve["time"], curve["loop_db"], label=f"input at {label}")
        phase.semilogx(curve["time"], curve["loop_deg"])
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 90)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 10)
    phase.set_yticks(range(-270, 1, 90))
    phase.set_xlabel("frequency (Hz)")
    save(shown, output / "loop_gain.png")

    # STEP RESPONSE
    shown, axes = figure(1, 2, sharey=True)
    for axis, (kind, step) in zip(axes, curves["step"].items()):
        since = [1e9 * (time - EDGES[kind]) for time in step["time"]]
        axis.plot(since, step["v(src)"], color="grey", linewidth=0.8, label="source")
        axis.plot(since, step["v(out)"], label="OUT")
        axis.set_title(f"{kind} 0.5 V step", fontsize=10)
        axis.set_xlabel("time after the edge (ns)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=8)
    save(shown, output / "step_response.png")

    # THD SPECTRUM
    shown, axis = figure()
    spectrum = [(harmonic, level) for harmonic, level in zip(curves["thd"]["harmonic"], curves["thd"]["spectrum_dbc"])
                if 0 < harmonic <= 11]
    harmonics, levels = zip(*spectrum)
    axis.vlines(harmonics, -160, levels, linewidth=1.5)
    axis.set_xlim(0, 11)
    axis.set_ylim(-160, 10)
    axis.set_xticks(range(1, 11))
    axis.set_xlabel("harmonic of 100 kHz")
    axis.set_ylabel("level (dBc)")
    save(shown, output / "thd_spectrum.png")

    # TRACKING ERROR
    shown, axis = figure()
    axis.plot(curves["track"]["v(src)"], [1e3 * error for error in curves["track"]["error_v"]])
    axis.set_xlabel("input (V)")
    axis.set_ylabel("OUT - input (mV)")
    save(shown, output / "tracking_error.png")

    # QUIESCENT CURRENT
    shown, (supply, temperature) = figure(1, 2, sharey=True)
    supply.plot(*zip(*curves["iq_supply"]), "o-")
    supply.set_xlabel("supply (V), at 27 C")
    supply.set_ylabel("supply current (uA)")
    temperature.plot(*zip(*curves["iq_temperature"]), "o-")
    temperature.set_xlabel("temperature (C), at 1.2 V")
    save(shown, output / "quiescent_current.png")

    # PSRR
    shown, axis = figure()
    axis.semilogx(curves["psrr"]["time"], curves["psrr"]["psrr_db"], label="Miller capacitor split into DPB and DNB")
    axis.semilogx(curves["psrr_gp"]["time"], curves["psrr_gp"]["psrr_db"], "--", label="Miller capacitor on GP")
    axis.legend()
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    save(shown, output / "psrr.png")

    # SUPPLY STEP
    shown, axes = figure(2, 2, sharex=True, sharey="row")
    for column, (kind, step) in enumerate(curves["supply_step"].items()):
        since = [1e9 * (time - SUPPLY_EDGES[kind]) for time in step["time"]]
        axes[0][column].plot(since, step["v(vdd)"])
        axes[0][column].set_title(f"supply 50 mV {kind}", fontsize=10)
        axes[1][column].plot(since, step["v(out)"])
        axes[1][column].set_xlabel("time after the edge (ns)")
    axes[0][0].set_ylabel("VDD (V)")
    axes[1][0].set_ylabel("OUT (V)")
    save(shown, output / "supply_step.png")

    # NOISE
    shown, axis = figure()
    axis.loglog(curves["noise"]["time"], curves["noise"]["input_nv"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    save(shown, output / "noise.png")

    # SUPPLY CURRENT AGAINST INPUT LEVEL
    plot_iq_level(curves["iq_level"], output)


def main(root, output):
    plot_all(read_all(root), output)


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except (MeasureError, IndexError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
