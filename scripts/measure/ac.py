from . import MeasureError, main, read_text, read_wave, number, run_folder

SWEEP_START = 0.2  # V
SWEEP_MARGIN = 0.2  # V below the supply at the top of the sweep
TOLERANCE = 1e-3  # V, on the levels the deck reports
COLUMNS = ("level", "out", "gain_db", "phase_low_deg", "ugf_hz", "phase_ugf_deg")
LOOP_COLUMNS = ["loop_db", "loop_deg"]
# The step lines carry six significant digits, the loop files ten.
MATCH_REL = 1e-4  # of the first crossing's frequency
MATCH_DEG = 0.01  # deg, of its phase and of the low-frequency phase
MATCH_DB = 0.01  # dB, of the low-frequency gain


def read_steps(path):
    """The supply and the sweep points of the ac deck, as (supply, mid point, [points])."""
    supply, middle, points = None, [], []
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "supply" and len(words) == 2 and supply is None:
            supply = number(words[1], "supply")
        elif words[0] in ("mid", "step") and len(words) == 1 + len(COLUMNS):
            point = dict(zip(COLUMNS, (number(word, f"{path}, {name}") for word, name in zip(words[1:], COLUMNS))))
            (middle if words[0] == "mid" else points).append(point)
        else:
            raise MeasureError(f"{path}: garbled line '{line}'")
    if supply is None or len(middle) != 1 or len(points) < 2:
        raise MeasureError(f"{path} needs a supply line, one mid line and two or more step lines")
    return supply, middle[0], points


def loop_names(count):
    """The loop-gain files of the mid point and of count step points, in the order of the step lines."""
    return ["ac_loop_mid.txt"] + [f"ac_loop_{index}.txt" for index in range(count)]


def crossings(frequency, gain_db, phase_deg):
    """Every 0 dB crossing of a sampled loop gain, as [(kind, Hz, phase in deg)], kind 'fall' or 'rise'.

    Frequency and phase are interpolated linearly in frequency between the two
    samples on either side, as ngspice meas does. A sample at exactly 0 dB counts
    as below unity."""
    found = []
    for index in range(len(frequency) - 1):
        before, after = gain_db[index], gain_db[index + 1]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        found.append(("fall" if before > 0 else "rise",
                      frequency[index] + share * (frequency[index + 1] - frequency[index]),
                      phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])))
    return found


def margin(phase_deg):
    """Phase margin at a crossing: how far the continuous phase of the loop gain stays from -180 deg, or
    from +180 deg where a hump brings phase lead.

    The phase starts within 90 deg of zero (check), so a crossing whose phase has passed -180 deg
    (or +180 deg) has a negative margin."""
    return 180 - abs(phase_deg)


def loop_crossings(path, point):
    """The crossings of one point's loop-gain file, checked against the point's step line."""
    wave = read_wave(path, LOOP_COLUMNS)
    frequency, gain_db, phase_deg = wave["time"], wave["loop_db"], wave["loop_deg"]
    where = f"{path.name} ({point['level']:g} V)"
    if abs(gain_db[0] - point["gain_db"]) > MATCH_DB or abs(phase_deg[0] - point["phase_low_deg"]) > MATCH_DEG:
        raise MeasureError(f"{where} starts at {gain_db[0]:g} dB and {phase_deg[0]:g} deg, but its step line says "
                           f"{point['gain_db']:g} dB and {point['phase_low_deg']:g} deg")
    found = crossings(frequency, gain_db, phase_deg)
    if not found:
        raise MeasureError(f"the loop gain in {where} never crosses 0 dB")
    if gain_db[-1] > 0:
        raise MeasureError(f"the loop gain in {where} is above 0 dB at {frequency[-1]:g} Hz, the end of the sweep")
    kind, ugf, phase = found[0]
    if kind != "fall":
        raise MeasureError(f"the loop gain in {where} first crosses 0 dB rising")
    if abs(ugf - point["ugf_hz"]) > MATCH_REL * point["ugf_hz"] or abs(phase - point["phase_ugf_deg"]) > MATCH_DEG:
        raise MeasureError(f"{where} first crosses 0 dB at {ugf:g} Hz and {phase:g} deg, but its step line says "
                           f"{point['ugf_hz']:g} Hz and {point['phase_ugf_deg']:g} deg")
    return found


def read_loops(folder, middle, points):
    """The crossings of every point, mid point first, from the loop-gain files beside ac_steps.txt."""
    names = loop_names(len(points))
    if extra := sorted({path.name for path in folder.glob("ac_loop_*.txt")} - set(names)):
        raise MeasureError(f"{folder} holds loop-gain files for no step line: {', '.join(extra)}")
    return [loop_crossings(folder / name, point) for name, point in zip(names, [middle, *points])]


def check(supply, middle, points):
    levels = [point["level"] for point in points]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the sweep levels do not rise")
    for name, got, wanted in (("first step", levels[0], SWEEP_START), ("last step", levels[-1], supply - SWEEP_MARGIN),
                              ("mid point", middle["level"], supply / 2)):
        if abs(got - wanted) > TOLERANCE:
            raise MeasureError(f"the {name} is at {got:g} V, not {wanted:g} V")
    for point in [middle, *points]:
        if abs(point["phase_low_deg"]) >= 90:
            raise MeasureError(f"the loop gain at {point['level']:g} V starts at {point['phase_low_deg']:g} deg, so the feedback is not negative")
        if point["ugf_hz"] <= 0:
            raise MeasureError(f"the unity-gain frequency at {point['level']:g} V is {point['ugf_hz']:g} Hz")


def summary(supply, middle, points, loops):
    """The bench's figures from the step lines and the crossings of each point (mid point first)."""
    check(supply, middle, points)
    if len(loops) != 1 + len(points) or not all(loops):
        raise MeasureError("every point needs its crossings")
    every = [middle, *points]
    low, high = 1, len(points)  # the first and last step among the loops

    def least(found):
        return min(margin(phase) for _, _, phase in found)

    return {
        "gain_db": middle["gain_db"],
        "ugf_mhz": min(found[0][1] for found in loops) / 1e6,
        "pm_deg": min(least(found) for found in loops),
        "gain_low_db": every[low]["gain_db"],
        "gain_high_db": every[high]["gain_db"],
        "ugf_low_mhz": loops[low][0][1] / 1e6,
        "ugf_high_mhz": loops[high][0][1] / 1e6,
        "pm_low_deg": least(loops[low]),
        "pm_high_deg": least(loops[high]),
        "unity_crossings": max(len(found) for found in loops),  # the most 0 dB crossings at one level
    }


def measure(folder):
    supply, middle, points = read_steps(folder / "ac_steps.txt")
    check(supply, middle, points)
    return summary(supply, middle, points, read_loops(folder, middle, points))


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
