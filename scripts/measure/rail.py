from . import MeasureError, main, read_labelled, read_wave, run_folder, time_in_band
from .settle import BAND, edges

# Edges of the input clipped at its last level, in order, for a visit to each rail
VISITS = {"low": ["fall", "rise"], "high": ["rise", "fall"]}


def releases(times, source):
    """{rail: start time of the edge that leaves it} and the start times of every edge.

    The source must start and end at the same level, visit each rail once and return
    to that level. Clipping the source at its last level leaves a two-level signal
    for each rail, whose edges the settling bench already finds."""
    level = source[-1]
    clipped = {"low": [min(value, level) for value in source], "high": [max(value, level) for value in source]}
    found, starts = {}, []
    for rail, signal in clipped.items():
        rail_edges = edges(times, signal)
        if [kind for _, kind in rail_edges] != VISITS[rail]:
            raise MeasureError(f"the input has the edges {[kind for _, kind in rail_edges]} about the {rail} rail, "
                               f"not {' and then '.join(VISITS[rail])}")
        found[rail] = rail_edges[1][0]
        starts += [start for start, _ in rail_edges]
    return found, sorted(starts)


def recovery(times, out, source, final):
    """Seconds from the start of each return from a rail until out stays within BAND of final."""
    found, starts = releases(times, source)
    result = {}
    for rail, start in found.items():
        end = min([later for later in starts if later > start], default=times[-1])
        result[rail] = time_in_band(times, out, start, end, final, BAND, f"rail, the return from the {rail} rail")
    return result


def measure(folder):
    values = read_labelled(folder / "rail_final.txt")
    try:
        (final,) = values["final"]
    except (KeyError, ValueError):
        raise MeasureError(f"{folder / 'rail_final.txt'} needs one final value") from None
    wave = read_wave(folder / "rail_wave.txt", ["v(out)", "v(src)"])
    times = recovery(wave["time"], wave["v(out)"], wave["v(src)"], final)
    return {"rail_low_recovery_ns": times["low"] * 1e9, "rail_high_recovery_ns": times["high"] * 1e9}


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
