import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP = 0.5
LOW, HIGH = 0.35, 0.85
RISE_AT, FALL_AT, END = 1e-6, 6e-6, 11e-6
TOP_STEP = 0.2
TOP_LOW, TOP_HIGH = 0.8, 1.0
TOP_AT, TOP_END = 1e-6, 4e-6
EDGE = 1e-9
REFERENCE = 8e-4  # A
INPUT = 1.0  # V


def times(end, marks):
    """1 ns steps for 400 ns after each mark, 5 ns for the next 1.6 us, 50 ns elsewhere."""
    found, time = [], 0.0
    while time < end:
        found.append(time)
        since = min((time - mark for mark in marks if time >= mark - 1e-15), default=math.inf)
        time += 1e-9 if since < 400e-9 else 5e-9 if since < 2e-6 else 50e-9
        nxt = min((mark for mark in marks if mark > found[-1] + 1e-15), default=math.inf)
        if time > nxt:
            time = nxt
    return found + [end]


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step_input(time):
    def edge(start):
        return min(1.0, max(0.0, (time - start) / EDGE))
    return LOW + STEP * (edge(RISE_AT) - edge(FALL_AT))


def tailed(since, tail):
    """A 20 ns settling with a 3 mV tail of time constant tail, starting from the old level."""
    fast = math.exp(-since / 20e-9)
    return STEP * fast + 3e-3 * (math.exp(-since / tail) - fast)


def clean_top(since):
    return TOP_STEP * math.exp(-since / 20e-9)


def settle_case(name, response, finals=(HIGH, LOW, TOP_HIGH), end=END, top=clean_top):
    """response(seconds since the edge, 'rise' or 'fall') is the distance from the final value,
    and top(seconds since the edge) that of the step to the top."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = []
    for time in times(end, [RISE_AT, FALL_AT]):
        if time < RISE_AT:
            out = LOW
        elif time < FALL_AT:
            out = HIGH - response(time - RISE_AT, "rise")
        else:
            out = LOW + response(time - FALL_AT, "fall")
        rows.append((time, out, step_input(time)))
    write(folder / "settle_wave.txt", ["time", "v(out)", "v(src)"], rows)
    rows = []
    for time in times(TOP_END, [TOP_AT]):
        edge = min(1.0, max(0.0, (time - TOP_AT) / EDGE))
        out = TOP_LOW if time < TOP_AT else TOP_HIGH - top(time - TOP_AT)
        rows.append((time, out, TOP_LOW + TOP_STEP * edge))
    write(folder / "settle_top_wave.txt", ["time", "v(out)", "v(src)"], rows)
    (folder / "settle_final.txt").write_text(f"final_high {finals[0]}\nfinal_low {finals[1]}\nfinal_top {finals[2]}\n")


def through(points, since):
    """Distance from the final value, linear between (seconds, distance) points, then 20 ns back to zero."""
    for (start, before), (stop, after) in zip(points, points[1:]):
        if since <= stop:
            return before + (after - before) * (since - start) / (stop - start)
    last_time, last = points[-1]
    return last * math.exp(-(since - last_time) / 20e-9)


def ringing(since, kind):
    """The rise overshoots by 20 mV at 50 ns and falls to 30 mV short at 60 ns; the fall is clean."""
    if kind == "fall":
        return STEP * math.exp(-since / 20e-9)
    return through([(0, STEP), (50e-9, -20e-3), (60e-9, 30e-3)], since)


def early_peak(since):
    """The step to the top stops 8 mV short at 20 ns and falls back to 92 mV short at 30 ns."""
    return through([(0, TOP_STEP), (20e-9, 8e-3), (30e-9, 92e-3)], since)


def held_beyond(since, kind):
    """The rise ends 5 mV above its final value and the fall 7 mV below, both without turning back."""
    if kind == "rise":
        return (STEP + 5e-3) * math.exp(-since / 20e-9) - 5e-3
    return (STEP + 12e-3) * math.exp(-since / 20e-9) - 7e-3


def startup_case(time, start, tau_out, tau_current):
    """(time, out, inp, supply current) that settle exponentially from start."""
    if time < start:
        return time, 0.0, INPUT, 0.0
    since = time - start
    return time, INPUT - 0.5 * math.exp(-since / tau_out), INPUT, REFERENCE * (1 - math.exp(-since / tau_current))


def startup_set(name, cases):
    """cases: {case: (start, ramp end, record end, tau of the output, tau of the current)}."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    listing = [f"reference {REFERENCE}"]
    for case, (start, ramp_end, end, tau_out, tau_current) in cases.items():
        rows = [startup_case(time, start, tau_out, tau_current) for time in times(end, [start, ramp_end])]
        write(folder / f"startup_{case}.txt", ["time", "v(out)", "v(inp)", "supply_current"], rows)
        listing.append(f"{case} {ramp_end}")
    (folder / "startup_cases.txt").write_text("\n".join(listing) + "\n")


def second_order(since, damping, period=1e-6):
    """Unit step response of a second-order loop with the given damping and natural period."""
    if since <= 0:
        return 0.0
    omega = 2 * math.pi / period
    damped = omega * math.sqrt(1 - damping**2)
    return 1 - math.exp(-damping * omega * since) * (math.cos(damped * since)
                                                    + damping * omega / damped * math.sin(damped * since))


def loops_case(name, responses, lines=None):
    """responses: [(name, vector, step time, start level, change, damping)], one after another."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    vectors = sorted({vector for _, vector, *_ in responses})
    rows = []
    for time in [index * 20e-9 for index in range(int(40e-6 / 20e-9) + 1)]:
        row = [time]
        for vector in vectors:
            level = None
            for _, own, step, start, change, damping in responses:
                if own == vector:
                    level = (start if level is None else level) + change * second_order(time - step, damping)
            row.append(level)
        rows.append(row)
    write(folder / "loops_wave.txt", ["time"] + vectors, rows)
    listing = lines or [f"{name} {step} {vector}" for name, vector, step, *_ in responses]
    (folder / "loops_steps.txt").write_text("\n".join(listing) + "\n")


def main():
    # Rise with a 20 ns and fall with a 30 ns time constant.
    settle_case("settle_exponential", lambda since, kind: STEP * math.exp(-since / (20e-9 if kind == "rise" else 30e-9)))

    # A 3 mV tail of 1 us stays outside 1 mV until 1 us * ln 3.
    settle_case("settle_doublet", lambda since, _: tailed(since, 1e-6))

    # A 3 mV tail of 10 us is still 1.8 mV off at the end of each hold, so only
    # the operating point shows that it never settles.
    settle_case("settle_slow_tail", lambda since, _: tailed(since, 10e-6))

    settle_case("settle_one_edge", lambda since, _: STEP * math.exp(-since / 20e-9), end=5e-6)

    # The rise's excursion is its 50 mV fall back, larger than its 20 mV
    # overshoot, and the step to the top turns back 84 mV short of its final value.
    settle_case("settle_ringing", ringing, top=early_peak)

    # Each edge stops beyond its final value without turning back, so the
    # excursion is the overshoot alone: 5 mV on the rise, 7 mV on the fall.
    settle_case("settle_held_beyond", held_beyond)

    startup_set("startup_ramp_worst", {"ramp": (1e-6, 1e-6, 11e-6, 200e-9, 300e-9),
                                       "late_bias": (7e-6, 7e-6, 17e-6, 100e-9, 300e-9)})
    startup_set("startup_late_worst", {"ramp": (1e-6, 1e-6, 11e-6, 100e-9, 300e-9),
                                       "late_bias": (7e-6, 7e-6, 17e-6, 400e-9, 300e-9)})
    startup_set("startup_current_last", {"ramp": (1e-6, 1e-6, 11e-6, 100e-9, 1e-6)})
    startup_set("startup_never", {"ramp": (1e-6, 1e-6, 3e-6, 1e-6, 300e-9)})

    # Settled 0.7 us after it starts, long before its ramp ends at 5 us.
    startup_set("startup_early", {"slow": (0.0, 5e-6, 8e-6, 100e-9, 300e-9)})

    # Damping 0.5 overshoots by exp(-pi/sqrt(3)) = 16.30 %, and 0.8 by 1.52 %.
    # The first response rises and the second falls.
    loops_case("loops_two_dampings", [("first", "v(a)", 10e-6, 0.5, 2e-3, 0.5),
                                      ("second", "v(b)", 20e-6, 0.3, -1e-3, 0.8)])
    loops_case("loops_two_dampings_swapped", [("first", "v(a)", 10e-6, 0.5, -2e-3, 0.8),
                                              ("second", "v(b)", 20e-6, 0.3, 1e-3, 0.5)])
    loops_case("loops_no_response", [("first", "v(a)", 10e-6, 0.5, 1e-7, 0.5)])
    loops_case("loops_garbled", [("first", "v(a)", 10e-6, 0.5, 2e-3, 0.5)], lines=["first 10e-6"])


if __name__ == "__main__":
    main()
