import cmath
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
HAND_WRITTEN = ["ac_low_end_worst", "ac_high_end_worst", "ac_inner_worst"]
SUPPLY = 1.2  # V, the generated cases
LEVELS = {"mid": 0.6, "low": 0.2, "inner": 0.6, "high": 1.0}  # V; the steps are low, inner, high


def log_grid(per_decade, decades=9):
    return [10 ** (index / per_decade) for index in range(per_decade * decades + 1)]


def write_loop(path, rows):
    lines = [" frequency loop_db loop_deg"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_names(count):
    return ["ac_loop_mid.txt"] + [f"ac_loop_{index}.txt" for index in range(count)]


# LOOP FILES OF THE HAND-WRITTEN CASES

def hand_written_loop(gain_db, phase_low, ugf, phase_ugf):
    """Straight in log frequency from (1 Hz, gain_db, phase_low) to (ugf, 0 dB, phase_ugf), then -40 dB a decade."""
    frequencies = sorted({frequency for frequency in log_grid(20) if abs(frequency / ugf - 1) > 1e-3} | {ugf})
    rows = []
    for frequency in frequencies:
        if frequency <= ugf:
            share = math.log10(frequency) / math.log10(ugf)
            rows.append((frequency, gain_db * (1 - share), phase_low + share * (phase_ugf - phase_low)))
        else:
            decades = math.log10(frequency / ugf)
            rows.append((frequency, -40 * decades, phase_ugf - 30 * decades))
    return rows


def hand_written(name):
    folder = HERE / name
    points = [line.split() for line in (folder / "ac_steps.txt").read_text().splitlines() if line.split()[0] in ("mid", "step")]
    if len(points) < 3 or points[0][0] != "mid" or any(len(words) != 7 for words in points):
        raise SystemExit(f"{name}/ac_steps.txt is not a mid line followed by step lines")
    for path, words in zip(loop_names(len(points) - 1), points):
        _, _, _, gain_db, phase_low, ugf, phase_ugf = words
        write_loop(folder / path, hand_written_loop(float(gain_db), float(phase_low), float(ugf), float(phase_ugf)))


# GENERATED CASES

def transfer(gain_db, poles, zeros=(), hump=None):
    """A loop gain as a function of frequency, giving (complex value, continuous phase in degrees).

    gain_db at DC, real poles and zeros in Hz, and hump = (natural, q_zeros, q_poles)
    for a factor (s^2/w^2 + s/(q_zeros w) + 1) / (s^2/w^2 + s/(q_poles w) + 1), a
    peak of q_poles/q_zeros at natural. The phase is summed term by term, so it is
    continuous."""
    gain = 10 ** (gain_db / 20)

    def loop(frequency):
        value, phase = complex(gain), 0.0
        for pole in poles:
            value /= 1 + 1j * frequency / pole
            phase -= math.atan2(frequency, pole)
        for zero in zeros:
            value *= 1 + 1j * frequency / zero
            phase += math.atan2(frequency, zero)
        if hump:
            natural, q_zeros, q_poles = hump
            x = frequency / natural
            value *= complex(1 - x * x, x / q_zeros) / complex(1 - x * x, x / q_poles)
            phase += math.atan2(x / q_zeros, 1 - x * x) - math.atan2(x / q_poles, 1 - x * x)
        return value, math.degrees(phase)
    return loop


def sampled(loop, per_decade=100):
    rows = []
    for frequency in log_grid(per_decade):
        value, phase = loop(frequency)
        rows.append((frequency, 20 * math.log10(abs(value)), phase))
    return rows


def meas_crossings(rows):
    """The 0 dB crossings of sampled rows as ngspice meas finds them: linear in frequency."""
    found = []
    for (f0, g0, p0), (f1, g1, p1) in zip(rows, rows[1:]):
        if (g0 > 0) != (g1 > 0):
            share = g0 / (g0 - g1)
            found.append(("fall" if g0 > 0 else "rise", f0 + share * (f1 - f0), p0 + share * (p1 - p0)))
    return found


def exact_crossings(loop, rows):
    """The 0 dB crossings of the transfer function itself, by bisection between the samples."""
    found = []
    for (f0, g0, _), (f1, g1, _) in zip(rows, rows[1:]):
        if (g0 > 0) == (g1 > 0):
            continue
        low, high = f0, f1
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (abs(loop(middle)[0]) > 1) == (g0 > 0):
                low = middle
            else:
                high = middle
        frequency = math.sqrt(low * high)
        found.append(("fall" if g0 > 0 else "rise", frequency, 180 - abs(loop(frequency)[1])))
    return found


def generated(name, loops):
    """loops: {point: transfer function} for mid, low, inner and high."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    lines = [f"supply {SUPPLY:g}"]
    for path, point in zip(loop_names(3), ["mid", "low", "inner", "high"]):
        rows = sampled(loops[point])
        write_loop(folder / path, rows)
        first = meas_crossings(rows)[0]
        level = LEVELS[point]
        lines.append(f"{'mid' if point == 'mid' else 'step'} {level:g} {level + 0.0003:g} {rows[0][1]:.6g} {rows[0][2]:.6g} "
                     f"{first[1]:.6g} {first[2]:.6g}")
        exact = ", ".join(f"{kind} {frequency / 1e6:.5f} MHz margin {pm:.4f} deg" for kind, frequency, pm in exact_crossings(loops[point], rows))
        print(f"{name} {point}: {exact}")
    (folder / "ac_steps.txt").write_text("\n".join(lines) + "\n")


def main():
    for name in HAND_WRITTEN:
        hand_written(name)

    # Two poles, 70 dB; the second pole lowest at the low end, so the margin is least there.
    plain = {point: transfer(70, [3e3, second]) for point, second in
             (("mid", 20e6), ("low", 12e6), ("inner", 20e6), ("high", 30e6))}
    generated("ac_one_crossing", plain)

    # At mid-supply a resonance at 40 MHz lifts the loop gain back above 0 dB
    # past the unity-gain frequency: it falls, rises and falls again, and its
    # least margin is at the second falling crossing, below every other point's.
    generated("ac_hump_second_fall", plain | {"mid": transfer(70, [3e3, 100e6], hump=(40e6, 0.5, 5))})

    # At the high end a lag doublet (2 MHz, 12 MHz) lowers the margin at the first
    # crossing, and a double zero at 15 MHz lifts the loop gain back above 0 dB
    # with phase lead until the poles at 300 and 450 MHz bring it down again.
    # There the least margin is at the first crossing, and it is below every
    # other point's.
    wide = {point: transfer(70, [3e3, second]) for point, second in
            (("mid", 100e6), ("low", 80e6), ("inner", 100e6), ("high", 100e6))}
    generated("ac_hump_first_worst", wide | {"high": transfer(70, [3e3, 2e6, 300e6, 450e6, 450e6], zeros=[12e6, 15e6, 15e6])})


if __name__ == "__main__":
    main()
