from . import MeasureError, main, read_text, read_wave, run_folder, number

SETTLED_SHARE = 0.1  # last share of each hold that gives the final value
SMALLEST_CHANGE = 1e-6  # V, below this a step has drawn no response


def mean(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(picked) < 3:
        raise MeasureError(f"only {len(picked)} samples between {start:g} s and {stop:g} s")
    return sum(picked) / len(picked)


def overshoot(times, values, step, stop, before_start):
    """Per cent excursion beyond the final value, for a response that starts at step and holds to stop."""
    hold = stop - step
    before = mean(times, values, before_start, step)
    after = mean(times, values, stop - SETTLED_SHARE * hold, stop)
    change = after - before
    if abs(change) < SMALLEST_CHANGE:
        raise MeasureError(f"the step at {step:g} s moves its node by {change:g} V, so it drew no response")
    window = [value for time, value in zip(times, values) if step <= time <= stop]
    beyond = max(window) - after if change > 0 else after - min(window)
    return 100 * beyond / abs(change), change


def read_steps(path):
    """Lines 'name step_time vector' in the order of the steps."""
    steps = []
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or any(name == words[0] for name, _, _ in steps):
            raise MeasureError(f"{path}: garbled line '{line}'")
        steps.append((words[0], number(words[1], f"{path}, {words[0]}"), words[2]))
    if not steps:
        raise MeasureError(f"{path} lists no step")
    if any(later <= earlier for (_, earlier, _), (_, later, _) in zip(steps, steps[1:])):
        raise MeasureError(f"{path}: the steps are not in time order")
    return steps


def measure(folder):
    steps = read_steps(folder / "loops_steps.txt")
    wave = read_wave(folder / "loops_wave.txt", sorted({vector for _, _, vector in steps}))
    times = wave["time"]
    starts = [time for _, time, _ in steps]
    stops = starts[1:] + [times[-1]]
    figures = {}
    for (name, step, vector), stop, previous in zip(steps, stops, [times[0]] + starts):
        if step <= times[0] or stop <= step:
            raise MeasureError(f"the {name} step at {step:g} s is outside the record")
        before_start = max(previous, step - SETTLED_SHARE * (stop - step))
        figures[f"{name}_overshoot_pct"], change = overshoot(times, wave[vector], step, stop, before_start)
        figures[f"{name}_change_uv"] = change * 1e6
    return figures


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
