import sys

from . import MeasureError, last_exit, main, read_labelled, read_wave, run_folder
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
        window = [index for index, time in enumerate(times) if start <= time <= end]
        if len(window) < 3:
            raise MeasureError(f"the window after the {rail} rail holds {len(window)} samples")
        span = [times[index] for index in window]
        settled = last_exit(span, [abs(out[index] - final) - BAND for index in window])
        if settled is None:
            # Still outside the band when the hold ends, so the hold is a lower bound.
            print(f"rail: OUT is not within {BAND * 1e3:g} mV of {final:.6g} V by the end of the hold after the {rail} rail",
                  file=sys.stderr)
            settled = span[-1]
        result[rail] = settled - start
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
