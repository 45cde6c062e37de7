import math
import re

from . import MeasureError, main, number, read_text, run_folder

HEADING = re.compile(r"^Fourier analysis for (\S+):\s*$")
SUMMARY = re.compile(r"^\s*No\. Harmonics: *\d+, THD: *(\S+) %")


def analyses(log, signal):
    """(lines, index of the heading) of every fourier analysis of signal in an ngspice log."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        heading = HEADING.match(line)
        if heading and heading[1].lower() == signal.lower():
            yield lines, index


def distortions(log, signal="v(out)"):
    """The THD in percent of every fourier analysis of signal in an ngspice log."""
    found = []
    for lines, index in analyses(log, signal):
        summary = SUMMARY.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not summary:
            raise MeasureError(f"the fourier analysis of {signal} has no THD line after it")
        found.append(number(summary[1], f"THD of {signal}"))
    if not found:
        raise MeasureError(f"the log holds no fourier analysis of {signal}")
    if min(found) <= 0:
        raise MeasureError(f"a THD of {min(found)} % is no measurement")
    return found


def measure(folder):
    worst = max(distortions(read_text(folder / "run.log")))
    return {"thd_db": 20 * math.log10(worst / 100)}


if __name__ == "__main__":
    main(lambda: measure(run_folder()))
