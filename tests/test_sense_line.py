import pytest

from scripts import sense_line
from scripts.measure import MeasureError

FF, SS = "ff_1v26_0c", "ss_1v14_0c"


def write_runs(root, margins):
    """margins: {(rline, cload in pF, corner): pm_deg or None for a run without post.log}."""
    for (rline, cload, corner), margin in margins.items():
        folder = root / "spec" / "ac" / f"{corner}_cload_{cload:g}p_rline_{rline:.1f}"
        folder.mkdir(parents=True)
        if margin is not None:
            (folder / "post.log").write_text(f"gain_db = 7.5e+01\npm_deg = {margin:.6e}\nugf_mhz = 1.8e+01\n")
    return root


def grid(rline, rows):
    return {(rline, cload, corner): margin for cload, by_corner in rows.items() for corner, margin in by_corner.items()}


def test_largest_capacitance_that_holds_the_margin(tmp_path):
    root = write_runs(tmp_path, grid(150, {10: {FF: 70, SS: 75}, 20: {FF: 60, SS: 65}, 40: {FF: 50, SS: 58}}))
    runs, corners = sense_line.read_runs(root)
    assert corners == [FF, SS]
    assert sense_line.largest(runs, corners) == {150: 20}
    assert "| 150 | 20 | 60.0 | 65.0 |" in sense_line.table(runs, corners)


@pytest.mark.parametrize("low_first", [FF, SS])
def test_the_worse_corner_decides_in_either_order(tmp_path, low_first):
    other = SS if low_first == FF else FF
    root = write_runs(tmp_path, grid(300, {10: {low_first: 56, other: 80}, 20: {low_first: 54.9, other: 80}}))
    assert sense_line.largest(*sense_line.read_runs(root)) == {300: 10}


def test_a_capacitance_above_a_failing_one_does_not_count(tmp_path):
    root = write_runs(tmp_path, grid(500, {10: {FF: 60, SS: 60}, 20: {FF: 50, SS: 60}, 40: {FF: 60, SS: 60}}))
    assert sense_line.largest(*sense_line.read_runs(root)) == {500: 10}


def test_no_capacitance_that_holds_is_said(tmp_path):
    root = write_runs(tmp_path, grid(500, {10: {FF: 40, SS: 60}}))
    runs, corners = sense_line.read_runs(root)
    assert sense_line.largest(runs, corners) == {500: None}
    assert "| 500 | none of the runs |" in sense_line.table(runs, corners)


def test_a_run_without_its_figures_fails(tmp_path):
    root = write_runs(tmp_path, grid(150, {10: {FF: 70, SS: None}}))
    with pytest.raises(MeasureError):
        sense_line.read_runs(root)


def test_a_garbled_margin_fails(tmp_path):
    root = write_runs(tmp_path, grid(150, {10: {FF: 70, SS: 70}}))
    (root / "spec" / "ac" / f"{SS}_cload_10p_rline_150.0" / "post.log").write_text("pm_deg = nan\n")
    with pytest.raises(MeasureError):
        sense_line.read_runs(root)


def test_a_point_missing_a_corner_fails(tmp_path):
    root = write_runs(tmp_path, grid(150, {10: {FF: 70, SS: 70}, 20: {FF: 60}}))
    with pytest.raises(MeasureError):
        sense_line.read_runs(root)


def test_a_folder_without_its_parameters_fails(tmp_path):
    root = write_runs(tmp_path, grid(150, {10: {FF: 70, SS: 70}}))
    (root / "spec" / "ac" / f"{FF}_rline_150.0").mkdir()
    with pytest.raises(MeasureError):
        sense_line.read_runs(root)


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        sense_line.read_runs(tmp_path)
