from . import MeasureError, main, number, read_text, run_folder

SWEEP_START = 0.2  # V
SWEEP_MARGIN = 0.2  # V below the supply at the top of the sweep
TOLERANCE = 1e-3  # V, on the levels the deck reports
COLUMNS = ("level", "out", "gain_db", "phase_low_deg", "ugf_hz", "phase_ugf_deg")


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


def summary(supply, middle, points):
    check(supply, middle, points)
    every = [middle, *points]
    low, high = points[0], points[-1]

    def margin(point):
        return 180 + point["phase_ugf_deg"]

    return {
        "gain_db": middle["gain_db"],
        "ugf_mhz": min(point["ugf_hz"] for point in every) / 1e6,
        "pm_deg": min(margin(point) for point in every),
        "gain_low_db": low["gain_db"],
        "gain_high_db": high["gain_db"],
        "ugf_low_mhz": low["ugf_hz"] / 1e6,
        "ugf_high_mhz": high["ugf_hz"] / 1e6,
        "pm_low_deg": margin(low),
        "pm_high_deg": margin(high),
    }


def measure(folder):
    return summary(*read_steps(folder / "ac_steps.txt"))


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
