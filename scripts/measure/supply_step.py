import sys

from . import MeasureError, main, read_labelled, read_wave, run_folder, time_in_band
from .settle import BAND, edges

DIRECTIONS = {"rise": "up", "fall": "down"}


def settling(times, out, supply, final_high, final_low):
    """Seconds from the start of each supply edge until out stays within BAND of its final value."""
    found = edges(times, supply)
    if [kind for _, kind in found] != ["rise", "fall"]:
        raise MeasureError(f"the supply has the edges {[kind for _, kind in found]}, not one rise and then one fall")
    ends = [found[1][0], times[-1]]
    result = {}
    for (start, kind), end, final in zip(found, ends, (final_high, final_low)):
        direction = DIRECTIONS[kind]
        window = [index for index, time in enumerate(times) if start <= time <= end]
        if len(window) < 3:
            raise MeasureError(f"the window after the {direction} edge holds {len(window)} samples")
        span = [times[index] for index in window]
        excess = [abs(out[index] - final) - BAND for index in window]
        if max(excess) <= 0:
            # The edge is in the record, so an output that never leaves the band has settled at once.
            print(f"supply_step: OUT stays within {BAND * 1e3:g} mV of {final:.6g} V after the {direction} edge",
                  file=sys.stderr)
            result[direction] = 0.0
            continue
        result[direction] = time_in_band(times, out, start, end, final, BAND, f"supply_step, the {direction} edge")
    return result


def measure(folder):
    finals = read_labelled(folder / "supply_step_final.txt")
    try:
        (final_high,), (final_low,) = finals["final_high"], finals["final_low"]
    except (KeyError, ValueError):
        raise MeasureError(f"{folder / 'supply_step_final.txt'} needs one final_high and one final_low value") from None
    wave = read_wave(folder / "supply_step_wave.txt", ["v(out)", "v(vdd)"])
    times = settling(wave["time"], wave["v(out)"], wave["v(vdd)"], final_high, final_low)
    return {"supply_up_settle_ns": times["up"] * 1e9, "supply_down_settle_ns": times["down"] * 1e9}


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
