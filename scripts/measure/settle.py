from . import MeasureError, main, read_labelled, read_wave, run_folder, time_in_band

BAND = 1e-3  # V, either side of the final value
EDGE_SHARE = 0.01  # share of the step that marks the start of an input edge
NEAR_SHARE = 0.05  # share of the step from the final value where the fall-back count starts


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


def excursion(times, out, start, end, final, initial):
    """Volts that out moves the wrong way on its way from initial to final, over start to end.

    The larger of the overshoot beyond final and the largest fall back from the
    furthest point reached so far, counted once out is within NEAR_SHARE of the
    step from final. Both are zero for a monotonic approach."""
    direction = 1 if final > initial else -1
    step = abs(final - initial)
    window = [index for index, time in enumerate(times) if start <= time <= end]
    if len(window) < 3:
        raise MeasureError(f"the window of the step to {final:.6g} V holds {len(window)} samples")
    ahead = [direction * (out[index] - final) for index in window]
    overshoot = max(0.0, max(ahead))
    near = [position for position, value in enumerate(ahead) if value >= -NEAR_SHARE * step]
    if not near:
        raise MeasureError(f"out never comes within {NEAR_SHARE:.0%} of the step to {final:.6g} V")
    furthest, fall_back = ahead[0], 0.0
    for position, value in enumerate(ahead):
        furthest = max(furthest, value)
        if position >= near[0]:
            fall_back = max(fall_back, furthest - value)
    return max(overshoot, fall_back)


def finals_of(path, labels):
    finals = read_labelled(path)
    try:
        return [value for label in labels for (value,) in [finals[label]]]
    except (KeyError, ValueError):
        raise MeasureError(f"{path} needs one value each of {', '.join(labels)}") from None


def steps(folder):
    """Settling and excursion of the rise and the fall about mid-supply."""
    final_high, final_low = finals_of(folder / "settle_final.txt", ["final_high", "final_low"])
    wave = read_wave(folder / "settle_wave.txt", ["v(out)", "v(src)"])
    times = settling(wave["time"], wave["v(out)"], wave["v(src)"], final_high, final_low)
    (rise, _), (fall, _) = edges(wave["time"], wave["v(src)"])
    return {"settle_rise_ns": times["rise"] * 1e9, "settle_fall_ns": times["fall"] * 1e9,
            "excursion_rise_mv": 1e3 * excursion(wave["time"], wave["v(out)"], rise, fall, final_high, final_low),
            "excursion_fall_mv": 1e3 * excursion(wave["time"], wave["v(out)"], fall, wave["time"][-1], final_low, final_high)}


def top_step(folder):
    """Excursion of the step that ends at VDD - 0.2 V, from the level that OUT holds before it."""
    (final_top,) = finals_of(folder / "settle_final.txt", ["final_top"])
    wave = read_wave(folder / "settle_top_wave.txt", ["v(out)", "v(src)"])
    found = edges(wave["time"], wave["v(src)"])
    if [kind for _, kind in found] != ["rise"]:
        raise MeasureError(f"the step to the top has the edges {[kind for _, kind in found]}, not one rise")
    start = found[0][0]
    initial = wave["v(out)"][max(index for index, time in enumerate(wave["time"]) if time <= start)]
    return 1e3 * excursion(wave["time"], wave["v(out)"], start, wave["time"][-1], final_top, initial)


def measure(folder):
    return steps(folder) | {"excursion_top_mv": top_step(folder)}


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
