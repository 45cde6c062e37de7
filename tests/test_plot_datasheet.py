import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import plot_datasheet
from scripts.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "datasheet" / "run"
CORNER = "tt_1v20_27c"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def corner(run, bench):
    return run / bench / "spec" / bench / CORNER


def iq_point(run, sweep, name):
    return run / f"datasheet_iq_{sweep}" / "spec" / "datasheet_iq" / name / "iq_point.txt"


# READING EVERY RUN

def test_every_curve_is_read():
    curves = plot_datasheet.read_all(RUN)
    assert list(curves["loop"]) == ["low", "mid", "high"]
    assert curves["loop"]["mid"]["loop_db"][0] == pytest.approx(75)
    assert curves["loop"]["low"]["loop_db"][0] == pytest.approx(71)
    assert curves["psrr"]["psrr_db"][0] == pytest.approx(69.3)
    assert curves["psrr_gp"]["psrr_db"][0] == pytest.approx(63.3)
    assert curves["noise"]["input_nv"][3] == pytest.approx(16.9)


def test_step_windows_hold_their_own_edge():
    steps = plot_datasheet.read_all(RUN)["step"]
    assert steps["rising"]["v(src)"][0] == pytest.approx(0.35)
    assert steps["rising"]["v(src)"][-1] == pytest.approx(0.85)
    assert steps["falling"]["v(src)"][0] == pytest.approx(0.85)
    assert steps["falling"]["v(src)"][-1] == pytest.approx(0.35)


def test_supply_step_windows_hold_their_own_edge():
    steps = plot_datasheet.read_all(RUN)["supply_step"]
    assert steps["up"]["v(vdd)"][0] == pytest.approx(1.2)
    assert steps["up"]["v(vdd)"][-1] == pytest.approx(1.25)
    assert steps["down"]["v(vdd)"][0] == pytest.approx(1.25)
    assert max(steps["up"]["v(out)"]) == pytest.approx(0.617)
    assert min(steps["down"]["v(out)"]) == pytest.approx(0.584)


def test_tracking_keeps_only_the_ramp():
    track = plot_datasheet.read_all(RUN)["track"]
    assert track["time"] == pytest.approx([5e-6, 20e-6, 40e-6, 55e-6])
    assert track["error_v"][1] == pytest.approx(2.3e-4)


def test_level_curve_keeps_only_the_ramp():
    level = plot_datasheet.read_all(RUN)["iq_level"]
    assert level["time"] == pytest.approx([5e-6, 30e-6, 55e-6, 80e-6, 105e-6])
    assert level["v(src)"] == pytest.approx([0, 0.3, 0.6, 0.9, 1.2])
    assert level["supply_ua"][3] == pytest.approx(683.0)


def test_sweeps_are_sorted_on_their_own_axis():
    # The folder of 105 C sorts before that of 27 C by name.
    curves = plot_datasheet.read_all(RUN)
    assert curves["iq_temperature"] == [(0, 534.9), (27, 532.3), (105, 533.7)]
    assert curves["iq_supply"] == [(1.14, 529.8), (1.2, 532.3), (1.26, 539.1)]


# RUNS THAT CANNOT BE PLOTTED

@pytest.mark.parametrize("bench, name", [
    ("datasheet_loop", "loop_high.txt"),
    ("datasheet_step", "step_wave.txt"),
    ("datasheet_thd", "thd_spectrum.txt"),
    ("datasheet_track", "track_error.txt"),
    ("datasheet_psrr", "psrr.txt"),
    ("datasheet_psrr_gp", "psrr.txt"),
    ("datasheet_supply_step", "supply_step_wave.txt"),
    ("datasheet_noise", "noise.txt"),
    ("datasheet_iq_level", "iq_level.txt"),
])
def test_missing_curve_fails(run, bench, name):
    (corner(run, bench) / name).unlink()
    with pytest.raises(MeasureError):
        plot_datasheet.read_all(run)


def test_missing_run_fails(run):
    shutil.rmtree(run / "datasheet_noise")
    with pytest.raises(MeasureError, match="datasheet_noise"):
        plot_datasheet.read_all(run)


def test_missing_sweep_fails(run):
    shutil.rmtree(run / "datasheet_iq_temp")
    with pytest.raises(MeasureError, match="datasheet_iq_temp"):
        plot_datasheet.read_all(run)


def test_garbled_value_fails(run):
    path = corner(run, "datasheet_psrr") / "psrr.txt"
    path.write_text(path.read_text().replace("6.7000000000e+00", "nan"))
    with pytest.raises(MeasureError):
        plot_datasheet.read_all(run)


def test_truncated_row_fails(run):
    path = corner(run, "datasheet_loop") / "loop_low.txt"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasureError):
        plot_datasheet.read_all(run)


def test_empty_curve_fails(run):
    path = corner(run, "datasheet_noise") / "noise.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        plot_datasheet.read_all(run)


def test_spectrum_without_its_fundamental_fails(run):
    path = corner(run, "datasheet_thd") / "thd_spectrum.txt"
    path.write_text(path.read_text().replace(" 1.0000000000e+00  0.0000000000e+00", " 1.0000000000e+00 -3.0000000000e+00"))
    with pytest.raises(MeasureError, match="first harmonic"):
        plot_datasheet.read_all(run)


def test_step_record_without_the_falling_edge_fails(run):
    path = corner(run, "datasheet_step") / "step_wave.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:8]))
    with pytest.raises(MeasureError):
        plot_datasheet.read_all(run)


@pytest.mark.parametrize("sweep, name, old, new", [
    ("supply", "tt_1v20_27c_vdd_1.26", "supply_v 1.26", "supply_v 1.23"),
    ("temp", "tt_1v20_27c_temp_0.0", "temp_c 0", "temp_c 27.5"),
])
def test_sweep_short_of_its_range_fails(run, sweep, name, old, new):
    path = iq_point(run, sweep, name)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasureError, match="not"):
        plot_datasheet.read_all(run)


@pytest.mark.parametrize("old, new", [
    ("  1.0500000000e-04  1.2000000000e+00", "  1.0500000000e-04  9.0000000000e-01"),
    ("  5.0000000000e-06  0.0000000000e+00", "  5.0000000000e-06  3.0000000000e-01"),
])
def test_level_ramp_short_of_its_range_fails(run, old, new):
    path = corner(run, "datasheet_iq_level") / "iq_level.txt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasureError, match="not 0 V to VDD"):
        plot_datasheet.read_all(run)


def test_level_plot_is_written(tmp_path):
    curve = plot_datasheet.read_iq_level(corner(RUN, "datasheet_iq_level"))
    plot_datasheet.plot_iq_level(curve, tmp_path / "plots")
    assert (tmp_path / "plots" / "supply_current_level.png").stat().st_size > 0


def test_sweep_of_two_points_fails(run):
    shutil.rmtree(iq_point(run, "supply", "tt_1v20_27c_vdd_1.2").parent)
    with pytest.raises(MeasureError, match="fewer than 3"):
        plot_datasheet.read_all(run)


def test_sweep_point_without_its_current_fails(run):
    path = iq_point(run, "supply", "tt_1v20_27c_vdd_1.2")
    path.write_text("supply_v 1.2\ntemp_c 27\n")
    with pytest.raises(MeasureError, match="iq_ua"):
        plot_datasheet.read_all(run)


def test_command_writes_no_plot_from_a_broken_run(run, tmp_path):
    (corner(run, "datasheet_psrr") / "psrr.txt").unlink()
    output = tmp_path / "plots"
    result = subprocess.run([sys.executable, "-m", "scripts.plot_datasheet", str(run), str(output)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "psrr.txt" in result.stderr
    assert not output.exists()
