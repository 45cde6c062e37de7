"""Writes doc/plots/settle_tail.png from a run of the settle bench (make plots)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from scripts.measure import MeasureError, read_labelled, read_wave  # noqa: E402
from scripts.measure.settle import edges  # noqa: E402


def main(folder, output, tau_ns):
    finals = read_labelled(folder / "settle_final.txt")
    wave = read_wave(folder / "settle_wave.txt", ["v(out)", "v(src)"])
    times, out = wave["time"], wave["v(out)"]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (start, kind), final in zip(edges(times, wave["v(src)"]), (finals["final_high"][0], finals["final_low"][0])):
        span = [(time - start, abs(value - final)) for time, value in zip(times, out) if 0 < time - start <= 800e-9]
        axis.semilogy([1e9 * since for since, _ in span], [1e3 * max(error, 1e-7) for _, error in span], label=f"{kind}")
    reference = [(since, 0.1 * 2.718 ** (-(since - 200) / tau_ns)) for since in range(200, 801, 20)]
    axis.semilogy(*zip(*reference), "k--", label=f"{tau_ns:g} ns exponential")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("time after the input edge (ns)")
    axis.set_ylabel("|OUT - final value| (mV)")
    axis.set_ylim(1e-4, 300)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), float(sys.argv[3]))
    except (MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"plot_settle_tail: {error}", file=sys.stderr)
        sys.exit(1)
