import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_labelled(path):
    """Lines 'label value ...' as {label: [values]}, each label once."""
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2 or words[0] in found:
            raise MeasureError(f"{path}: garbled line '{line}'")
        found[words[0]] = [number(word, f"{path}, {words[0]}") for word in words[1:]]
    return found


def read_wave(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = lines[0]
    if absent := [name for name in columns if name not in header]:
        raise MeasureError(f"{path} has no column {', '.join(absent)} (only {' '.join(header)})")
    table = {name: [] for name in header}
    for row, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {row}: {len(words)} values for {len(header)} columns")
        for name, word in zip(header, words):
            table[name].append(number(word, f"{path}, line {row}"))
    times = table[header[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": times} | {name: table[name] for name in columns}


def last_exit(times, excess):
    """The time after which excess stays at or below zero, interpolated between samples.

    Returns None while excess is still above zero at the last sample. A record that is
    never above zero is refused, because then the event under test is not in it."""
    outside = [index for index, value in enumerate(excess) if value > 0]
    if not outside:
        raise MeasureError("the signal never leaves its band, so the record holds no event")
    last = outside[-1]
    if last == len(excess) - 1:
        return None
    before, after = excess[last], excess[last + 1]
    share = before / (before - after)
    return times[last] + share * (times[last + 1] - times[last])


def time_in_band(times, out, start, end, final, band, what):
    """Seconds from start until out stays within band of final, over the samples from start to end.

    Still outside the band at end, the figure is end - start, a lower bound, and
    a line on stderr names what (the bench and its event) says so."""
    window = [index for index, time in enumerate(times) if start <= time <= end]
    if len(window) < 3:
        raise MeasureError(f"the window of {what} holds {len(window)} samples")
    span = [times[index] for index in window]
    settled = last_exit(span, [abs(out[index] - final) - band for index in window])
    if settled is None:
        print(f"{what}: not within {band * 1e3:g} mV of {final:.6g} V by the end of its hold", file=sys.stderr)
        settled = span[-1]
    return settled - start


def main(measure):
    """Run measure(), print its figures in order, and exit 1 on any fault, printing nothing."""
    try:
        figures = measure()
        lines = []
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
            lines.append(f"{name} = {value:.6e}")
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
