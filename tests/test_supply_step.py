import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.measure import MeasureError, supply_step

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "recovery"
HOLD_NS = 3000  # from one supply edge to the next


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "scripts.measure.supply_step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_each_edge_has_its_own_settling():
    found = supply_step.measure(CASES / "supply_two_kicks")
    assert found["supply_up_settle_ns"] == pytest.approx(40 * math.log(20), abs=0.5)
    assert found["supply_down_settle_ns"] == pytest.approx(60 * math.log(15), abs=0.5)


def test_output_that_stays_in_band_settles_at_once():
    found = supply_step.measure(CASES / "supply_quiet_down")
    assert found["supply_down_settle_ns"] == 0
    assert found["supply_up_settle_ns"] == pytest.approx(40 * math.log(20), abs=0.5)


def test_final_value_is_not_the_last_sample():
    found = supply_step.measure(CASES / "supply_slow_tail")
    assert found["supply_up_settle_ns"] == pytest.approx(HOLD_NS, abs=1)
    assert found["supply_down_settle_ns"] == pytest.approx(60 * math.log(15), abs=0.5)


def test_swapped_final_values_never_settle(tmp_path):
    shutil.copytree(CASES / "supply_two_kicks", tmp_path, dirs_exist_ok=True)
    (tmp_path / "supply_step_final.txt").write_text("final_high 0.6\nfinal_low 0.605\n")
    found = supply_step.measure(tmp_path)
    assert found["supply_down_settle_ns"] > HOLD_NS - 1


def test_record_with_one_edge_fails():
    with pytest.raises(MeasureError, match="edges"):
        supply_step.measure(CASES / "supply_one_edge")


def test_missing_final_value_fails(tmp_path):
    shutil.copy(CASES / "supply_two_kicks" / "supply_step_wave.txt", tmp_path)
    (tmp_path / "supply_step_final.txt").write_text("final_high 0.60002\n")
    with pytest.raises(MeasureError, match="final_low"):
        supply_step.measure(tmp_path)


def test_garbled_final_value_fails(tmp_path):
    shutil.copytree(CASES / "supply_two_kicks", tmp_path, dirs_exist_ok=True)
    (tmp_path / "supply_step_final.txt").write_text("final_high 0.60002\nfinal_low nan\n")
    with pytest.raises(MeasureError):
        supply_step.measure(tmp_path)


def test_truncated_wave_fails(tmp_path):
    shutil.copytree(CASES / "supply_two_kicks", tmp_path, dirs_exist_ok=True)
    wave = tmp_path / "supply_step_wave.txt"
    wave.write_text(wave.read_text()[:-40])
    with pytest.raises(MeasureError):
        supply_step.measure(tmp_path)


def test_command_prints_figures():
    done = run(CASES / "supply_two_kicks")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["supply_up_settle_ns"]) == pytest.approx(40 * math.log(20), abs=0.5)
    assert float(figures["supply_down_settle_ns"]) == pytest.approx(60 * math.log(15), abs=0.5)


def test_command_without_its_wave_fails(tmp_path):
    shutil.copy(CASES / "supply_two_kicks" / "supply_step_final.txt", tmp_path)
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
