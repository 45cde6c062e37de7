from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQUENCY = 1e5  # Hz
MID = 0.6  # V


def analysis(signal, thd_pct, magnitude, phase, frequency=FREQUENCY, first=None):
    """One ngspice fourier block, harmonic 2 sized to give thd_pct."""
    row = first if first is not None else f" 1       {frequency:g}      {magnitude:g}    {phase:g}    1           0"
    second = magnitude * thd_pct / 100
    return "\n".join([
        f"Fourier analysis for {signal}:",
        f"  No. Harmonics: 3, THD: {thd_pct:g} %, Gridsize: 1000, Interpolation Degree: 1",
        "",
        "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
        "-------- ---------   ---------   -----       ---------   -----------",
        f" 0       0           {MID:g}         0           0           0",
        row,
        f" 2       {2 * frequency:g}      {second:g}    {phase:g}    {thd_pct / 100:g}    0",
        "",
    ])


def log(blocks):
    return "\n".join(["", "Circuit: * jonbuf model distortion of a sine at mid-supply in unity gain", "",
                      "No. of Data Rows : 8017", *blocks, "Note: Simulation executed from .control section", ""])


def case(name, blocks):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log(blocks))


# Worst THD in the first period, amplitude and phase from the last
case("sine_lag", [
    analysis("v(out)", 0.5, 0.35, -95), analysis("v(src)", 1e-10, 0.4, -90),
    analysis("v(out)", 0.1, 0.38, -100), analysis("v(src)", 1e-10, 0.4, -90),
])
case("sine_lead", [
    analysis("v(out)", 0.1, 0.42, -80), analysis("v(src)", 1e-10, 0.4, -90),
])
case("sine_wrapped", [
    analysis("v(out)", 0.1, 0.38, 175), analysis("v(src)", 1e-10, 0.4, -175),
])
case("sine_no_source", [
    analysis("v(out)", 0.1, 0.38, -100),
])
case("sine_unpaired", [
    analysis("v(out)", 0.1, 0.38, -100), analysis("v(src)", 1e-10, 0.4, -90),
    analysis("v(out)", 0.1, 0.38, -100),
])
case("sine_other_frequency", [
    analysis("v(out)", 0.1, 0.38, -100), analysis("v(src)", 1e-10, 0.4, -90, frequency=2e5),
])
case("sine_garbled", [
    analysis("v(out)", 0.1, 0.38, -100, first=" 1       100000      nan    -100    1           0"),
    analysis("v(src)", 1e-10, 0.4, -90),
])
case("sine_no_fundamental", [
    analysis("v(out)", 0.1, 0.38, -100, first=""), analysis("v(src)", 1e-10, 0.4, -90),
])
