from . import MeasureError, main, read_labelled, read_wave, run_folder, time_in_band

BAND = 1e-3  # V, either side of the final value
EDGE_SHARE = 0.01  # share of the step that marks the start of an input edge


def edges(times, signal):
    """(start time, 'rise' or 'fall') of each step of a two-level input."""
    low, high = min(signal), max(signal)
    step = high - low
    if step <= 0:
        raise MeasureError("the input never steps")
    middle = (low + high) / 2
    found = []
    for index in range(1, len(signal)):
        rising = signal[index - 1] < middle <= signal[index]
        falling = signal[index - 1] >= middle > signal[index]
        if not (rising or falling):
            continue
        old = low if rising else high
        start = index
        while start > 0 and abs(signal[start - 1] - old) > EDGE_SHARE * step:
            start -= 1
        if start == 0:
            raise MeasureError("the input moves from its first sample, so the edge has no start")
        before, after = abs(signal[start - 1] - old), abs(signal[start] - old)
        share = (EDGE_SHARE * step - before) / (after - before)
        found.append((times[start - 1] + share * (times[start] - times[start - 1]), "rise" if rising else "fall"))
    return found


def settling(times, out, src, final_high, final_low):
    """Seconds from each input edge until out stays within BAND of its final value."""
    found = edges(times, src)
    if [kind for _, kind in found] != ["rise", "fall"]:
        raise MeasureError(f"the input has the edges {[kind for _, kind in found]}, not one rise and then one fall")
    ends = [found[1][0], times[-1]]
    result = {}
    for (start, kind), end, final in zip(found, ends, (final_high, final_low)):
        result[kind] = time_in_band(times, out, start, end, final, BAND, f"settle, the {kind}")
    return result


def measure(folder):
    finals = read_labelled(folder / "settle_final.txt")
    try:
        (final_high,), (final_low,) = finals["final_high"], finals["final_low"]
    except (KeyError, ValueError):
        raise MeasureError(f"{folder / 'settle_final.txt'} needs one final_high and one final_low value") from None
    wave = read_wave(folder / "settle_wave.txt", ["v(out)", "v(src)"])
    times = settling(wave["time"], wave["v(out)"], wave["v(src)"], final_high, final_low)
    return {"settle_rise_ns": times["rise"] * 1e9, "settle_fall_ns": times["fall"] * 1e9}


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
