import re
import sys

from . import MeasureError, last_exit, main, read_labelled, read_wave, run_folder

BAND = 1e-3  # V, output against input
CURRENT_SHARE = 0.10  # of the operating-point supply current
RAMP = "ramp"  # the case of the start_up row: supply and bias together in 1 us


def startup_time(times, out, inp, current, reference, ramp_end):
    """Seconds after ramp_end until out stays within BAND of inp and current within CURRENT_SHARE of reference."""
    if reference <= 0:
        raise MeasureError(f"the operating-point supply current is {reference} A")
    if times[-1] <= ramp_end:
        raise MeasureError(f"the record ends at {times[-1]:g} s, before its ramp ends at {ramp_end:g} s")
    excess = [max(abs(output - level) / BAND, abs(drawn - reference) / (CURRENT_SHARE * reference)) - 1
              for output, level, drawn in zip(out, inp, current)]
    started = last_exit(times, excess)
    if started is None:
        # Still out of band at the end of the record, which is then a lower bound.
        print(f"startup: not started {times[-1] - ramp_end:g} s after the ramp", file=sys.stderr)
        started = times[-1]
    # A case already in band when its ramp ends has taken no time after the ramp.
    return max(0.0, started - ramp_end)


def measure(folder):
    cases = read_labelled(folder / "startup_cases.txt")
    try:
        (reference,) = cases.pop("reference")
    except (KeyError, ValueError):
        raise MeasureError(f"{folder / 'startup_cases.txt'} needs one reference current") from None
    if not cases:
        raise MeasureError(f"{folder / 'startup_cases.txt'} lists no case")
    figures = {}
    for name, values in cases.items():
        if not re.fullmatch(r"[a-z]\w*", name) or len(values) != 1:
            raise MeasureError(f"case '{name}' needs a plain name and one ramp end time")
        wave = read_wave(folder / f"startup_{name}.txt", ["v(out)", "v(inp)", "supply_current"])
        seconds = startup_time(wave["time"], wave["v(out)"], wave["v(inp)"], wave["supply_current"], reference, values[0])
        figures[f"startup_{name}_us"] = seconds * 1e6
    # The start_up row is the 1 us ramp of supply and bias together; the other
    # cases have rows of their own.
    if RAMP not in cases:
        raise MeasureError(f"{folder / 'startup_cases.txt'} lists no case {RAMP}, the 1 us ramp that startup_us reports")
    return {"startup_us": figures[f"startup_{RAMP}_us"]} | figures


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
