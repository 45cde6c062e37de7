import math

from . import MeasureError, number, read_text, thd
from .thd import HEADING


# FOURIER FUNDAMENTAL

def fundamentals(log, signal):
    """(frequency, magnitude, phase in deg) of harmonic 1 in every fourier analysis of signal in an ngspice log."""
    found = []
    for lines, index in thd.analyses(log, signal):
        row = None
        for later in lines[index + 1:]:
            if HEADING.match(later):
                break
            words = later.split()
            if len(words) == 6 and words[0] == "1":
                row = words
                break
        if row is None:
            raise MeasureError(f"a fourier analysis of {signal} has no row for harmonic 1")
        frequency, magnitude, phase = (number(word, f"harmonic 1 of {signal}") for word in row[1:4])
        if frequency <= 0 or magnitude <= 0:
            raise MeasureError(f"harmonic 1 of {signal} is {magnitude:g} at {frequency:g} Hz")
        found.append((frequency, magnitude, phase))
    if not found:
        raise MeasureError(f"the log holds no fourier analysis of {signal}")
    return found


def wrapped(degrees):
    """An angle in (-180, 180] deg."""
    turned = math.fmod(degrees, 360.0)
    if turned > 180:
        turned -= 360
    elif turned <= -180:
        turned += 360
    return turned


def response(log, output="v(out)", source="v(src)"):
    """Amplitude error in percent and phase lag in deg of output against source, from the last fourier analysis.

    A positive lag means that the output is behind the source."""
    outputs, sources = fundamentals(log, output), fundamentals(log, source)
    if len(outputs) != len(sources):
        raise MeasureError(f"the log holds {len(outputs)} fourier analyses of {output} and {len(sources)} of {source}")
    (out_frequency, out_magnitude, out_phase), (src_frequency, src_magnitude, src_phase) = outputs[-1], sources[-1]
    if not math.isclose(out_frequency, src_frequency, rel_tol=1e-6):
        raise MeasureError(f"{output} is analysed at {out_frequency:g} Hz and {source} at {src_frequency:g} Hz")
    return {
        "amplitude_error_pct": 100 * (out_magnitude / src_magnitude - 1),
        "phase_lag_deg": wrapped(src_phase - out_phase),
    }


def sine(folder):
    """THD of the worst period, and the amplitude error and phase lag, of a sine record's run.log."""
    return thd.measure(folder) | response(read_text(folder / "run.log"))


# WORST OF A SET

def worst(figures):
    """(label, value) of the largest value of {label: value}."""
    if not figures:
        raise MeasureError("there is no figure to take the worst of")
    for label, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{label} is {value}, not a figure")
    label = max(figures, key=figures.get)
    return label, figures[label]
