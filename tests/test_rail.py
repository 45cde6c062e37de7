import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.measure import MeasureError, rail

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "recovery"
LOW_NS = 50 * math.log(0.6005 / 1e-3)  # return from 0 V into 1 mV of 0.6005 V
HIGH_NS = 30 * math.log(0.5995 / 1e-3)  # return from 1.2 V


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "scripts.measure.rail"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case", ["rail_low_first", "rail_high_first"])
def test_each_rail_has_its_own_recovery(case):
    found = rail.measure(CASES / case)
    assert found["rail_low_recovery_ns"] == pytest.approx(LOW_NS, abs=0.5)
    assert found["rail_high_recovery_ns"] == pytest.approx(HIGH_NS, abs=0.5)


def test_unsettled_return_reports_its_whole_hold():
    found = rail.measure(CASES / "rail_high_unsettled")
    assert found["rail_high_recovery_ns"] == pytest.approx(2500, abs=1)
    assert found["rail_low_recovery_ns"] == pytest.approx(LOW_NS, abs=0.5)


def test_wrong_final_value_never_settles(tmp_path):
    shutil.copytree(CASES / "rail_low_first", tmp_path, dirs_exist_ok=True)
    (tmp_path / "rail_final.txt").write_text("final 0.62\n")
    found = rail.measure(tmp_path)
    assert found["rail_low_recovery_ns"] == pytest.approx(2500, abs=1)
    assert found["rail_high_recovery_ns"] == pytest.approx(2500, abs=1)


def test_record_without_the_high_rail_fails():
    with pytest.raises(MeasureError, match="never steps"):
        rail.measure(CASES / "rail_low_only")


def test_record_that_starts_at_a_rail_fails(tmp_path):
    shutil.copy(CASES / "rail_low_first" / "rail_final.txt", tmp_path)
    lines = (CASES / "rail_low_first" / "rail_wave.txt").read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) >= 1e-6]
    (tmp_path / "rail_wave.txt").write_text(lines[0] + "".join(kept))
    with pytest.raises(MeasureError, match="not fall and then rise"):
        rail.measure(tmp_path)


def test_missing_final_value_fails(tmp_path):
    shutil.copy(CASES / "rail_low_first" / "rail_wave.txt", tmp_path)
    (tmp_path / "rail_final.txt").write_text("final\n")
    with pytest.raises(MeasureError):
        rail.measure(tmp_path)


def test_truncated_wave_fails(tmp_path):
    shutil.copytree(CASES / "rail_low_first", tmp_path, dirs_exist_ok=True)
    wave = tmp_path / "rail_wave.txt"
    wave.write_text(wave.read_text()[:-40])
    with pytest.raises(MeasureError):
        rail.measure(tmp_path)


def test_command_prints_figures():
    done = run(CASES / "rail_low_first")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["rail_low_recovery_ns"]) == pytest.approx(LOW_NS, abs=0.5)
    assert float(figures["rail_high_recovery_ns"]) == pytest.approx(HIGH_NS, abs=0.5)


def test_command_without_its_final_value_fails(tmp_path):
    shutil.copy(CASES / "rail_low_first" / "rail_wave.txt", tmp_path)
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
