import math
import sys
from pathlib import Path

# The sampling and the file format are those of the measurement cases.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from make_cases import times, write  # noqa: E402

HERE = Path(__file__).resolve().parent
BASE = 1.2  # V, supply before its step
SUPPLY_STEP = 0.05
SUPPLY_EDGE = 10e-9
UP_AT, DOWN_AT, SUPPLY_END = 2e-6, 5e-6, 8e-6
MID, TOP = 0.6, 1.2  # V, input levels
RAIL_EDGE = 1e-9
RAIL_END = 9.5e-6


def ramp(time, start, edge):
    return min(1.0, max(0.0, (time - start) / edge))


def supply_case(name, up, down, finals=(0.60002, 0.6), end=SUPPLY_END):
    """up and down are (kick, time constant) of OUT about its final value after each supply edge."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    marks = [UP_AT, UP_AT + SUPPLY_EDGE, DOWN_AT, DOWN_AT + SUPPLY_EDGE]
    rows = []
    for time in times(end, [mark for mark in marks if mark < end]):
        supply = BASE + SUPPLY_STEP * (ramp(time, UP_AT, SUPPLY_EDGE) - ramp(time, DOWN_AT, SUPPLY_EDGE))
        if time <= UP_AT:
            out = finals[1]
        elif time <= DOWN_AT:
            out = finals[0] + up[0] * math.exp(-(time - UP_AT) / up[1])
        else:
            out = finals[1] + down[0] * math.exp(-(time - DOWN_AT) / down[1])
        rows.append((time, out, supply))
    write(folder / "supply_step_wave.txt", ["time", "v(out)", "v(vdd)"], rows)
    (folder / "supply_step_final.txt").write_text(f"final_high {finals[0]}\nfinal_low {finals[1]}\n")


def rail_case(name, visits, final=0.6005, end=RAIL_END):
    """visits: [(rail level, time it is reached, time it is left, time constant of the return)]."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    marks = sorted(mark for level, reach, leave, _ in visits for mark in (reach, reach + RAIL_EDGE, leave, leave + RAIL_EDGE))
    rows = []
    for time in times(end, marks):
        source, out = MID, final
        for level, reach, leave, tau in visits:
            source += (level - MID) * (ramp(time, reach, RAIL_EDGE) - ramp(time, leave, RAIL_EDGE))
            if reach < time <= leave:
                out = level
            elif time > leave:
                out += (level - final) * math.exp(-(time - leave) / tau)
        rows.append((time, out, source))
    write(folder / "rail_wave.txt", ["time", "v(out)", "v(src)"], rows)
    (folder / "rail_final.txt").write_text(f"final {final}\n")


def main():
    # A 20 mV kick of 40 ns settles into 1 mV in 40 ns * ln 20, and a -15 mV
    # kick of 60 ns in 60 ns * ln 15.
    supply_case("supply_two_kicks", up=(20e-3, 40e-9), down=(-15e-3, 60e-9))

    # A 0.5 mV kick never leaves the band.
    supply_case("supply_quiet_down", up=(20e-3, 40e-9), down=(-0.5e-3, 60e-9))

    # A 3 mV tail of 10 us is still 2.2 mV off at the end of the hold.
    supply_case("supply_slow_tail", up=(3e-3, 10e-6), down=(-15e-3, 60e-9))

    supply_case("supply_one_edge", up=(20e-3, 40e-9), down=(-15e-3, 60e-9), end=4e-6)

    # The return from 0 V settles into 1 mV in 50 ns * ln 600.5, and that
    # from 1.2 V in 30 ns * ln 599.5. The second case visits the rails the
    # other way round.
    rail_case("rail_low_first", [(0.0, 0.5e-6, 2.5e-6, 50e-9), (TOP, 5e-6, 7e-6, 30e-9)])
    rail_case("rail_high_first", [(TOP, 0.5e-6, 2.5e-6, 30e-9), (0.0, 5e-6, 7e-6, 50e-9)])

    # A return of 2 us from 1.2 V is still outside the band when the record ends.
    rail_case("rail_high_unsettled", [(0.0, 0.5e-6, 2.5e-6, 50e-9), (TOP, 5e-6, 7e-6, 2e-6)])

    rail_case("rail_low_only", [(0.0, 0.5e-6, 2.5e-6, 50e-9)])


if __name__ == "__main__":
    main()
