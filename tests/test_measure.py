import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.measure import MeasureError, last_exit, read_wave
from scripts.measure import ac, loops, settle, startup, thd

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
LN500 = math.log(500)  # 0.5 V step into a 1 mV band
LN10 = math.log(10)  # into a 10 % band


def run(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"scripts.measure.{module}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# SHARED

def test_last_exit_interpolates_the_final_crossing():
    assert last_exit([0, 1, 2, 3, 4], [1, -1, 1, -1, -1]) == pytest.approx(2.5)


def test_last_exit_is_none_while_still_outside():
    assert last_exit([0, 1, 2], [1, -1, 0.5]) is None


def test_last_exit_refuses_a_record_without_an_event():
    with pytest.raises(MeasureError):
        last_exit([0, 1, 2], [-1, -0.5, -1])


def test_wave_with_a_missing_column_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(out)\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        read_wave(tmp_path / "wave.txt", ["v(out)", "v(src)"])


def test_wave_with_time_going_back_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(out)\n0 1\n2 2\n1 3\n")
    with pytest.raises(MeasureError):
        read_wave(tmp_path / "wave.txt", ["v(out)"])


# AC

def test_ac_worst_at_the_low_end():
    found = ac.measure(CASES / "ac_low_end_worst")
    assert found["gain_db"] == pytest.approx(70.3644)
    assert found["ugf_mhz"] == pytest.approx(9.0)
    assert found["pm_deg"] == pytest.approx(55.0)
    assert found["gain_low_db"] == pytest.approx(62.4265)
    assert found["gain_high_db"] == pytest.approx(69.6358)
    assert found["ugf_low_mhz"] == pytest.approx(9.0)
    assert found["ugf_high_mhz"] == pytest.approx(14.3147)
    assert found["pm_low_deg"] == pytest.approx(80.0)
    assert found["pm_high_deg"] == pytest.approx(55.0)


def test_ac_worst_at_the_high_end():
    found = ac.measure(CASES / "ac_high_end_worst")
    assert found["ugf_mhz"] == pytest.approx(8.5)
    assert found["pm_deg"] == pytest.approx(58.0)
    assert found["pm_low_deg"] == pytest.approx(58.0)
    assert found["ugf_high_mhz"] == pytest.approx(8.5)


def test_ac_worst_inside_the_sweep():
    found = ac.measure(CASES / "ac_inner_worst")
    assert found["gain_db"] == pytest.approx(71.7393)
    assert found["ugf_mhz"] == pytest.approx(2.63224)
    assert found["pm_deg"] == pytest.approx(180 - 101.517)


@pytest.mark.parametrize("case", ["ac_positive_feedback", "ac_no_mid", "ac_garbled", "ac_short_sweep"])
def test_ac_bad_sweep_fails(case):
    with pytest.raises(MeasureError):
        ac.measure(CASES / case)


# The generated cases' expected crossings are those that make_ac_cases.py
# prints, found on the transfer functions themselves; the bench reads them
# from 100 samples a decade.

def test_ac_one_crossing_with_a_known_margin():
    found = ac.measure(CASES / "ac_one_crossing")
    assert found["unity_crossings"] == 1
    assert found["pm_deg"] == pytest.approx(56.6025, abs=0.01)
    assert found["pm_low_deg"] == found["pm_deg"]
    assert found["pm_high_deg"] == pytest.approx(73.1795, abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(7.91831, rel=1e-4)
    assert found["ugf_high_mhz"] == pytest.approx(9.08004, rel=1e-4)
    assert found["gain_db"] == pytest.approx(70.0)


def loop_crossings(case, name):
    wave = read_wave(CASES / case / name, ["loop_db", "loop_deg"])
    return ac.crossings(wave["time"], wave["loop_db"], wave["loop_deg"])


def test_ac_hump_worst_at_the_second_falling_crossing():
    crossings = loop_crossings("ac_hump_second_fall", "ac_loop_mid.txt")
    assert [kind for kind, _, _ in crossings] == ["fall", "rise", "fall"]
    assert [frequency / 1e6 for _, frequency, _ in crossings] == pytest.approx([10.93495, 29.61390, 46.76308], rel=1e-3)
    assert [ac.margin(phase) for _, _, phase in crossings] == pytest.approx([110.9727, 128.3959, 16.3752], abs=0.01)
    found = ac.measure(CASES / "ac_hump_second_fall")
    assert found["unity_crossings"] == 3
    assert found["pm_deg"] == pytest.approx(16.3752, abs=0.01)
    # The unity-gain frequency stays the first crossing, least at the low end.
    assert found["ugf_mhz"] == pytest.approx(7.91831, rel=1e-4)
    assert found["pm_low_deg"] == pytest.approx(56.6025, abs=0.01)


def test_ac_hump_worst_at_the_first_crossing():
    crossings = loop_crossings("ac_hump_first_worst", "ac_loop_2.txt")
    assert [kind for kind, _, _ in crossings] == ["fall", "rise", "fall"]
    # Sampled at 100 points a decade, the crossings at a few hundred MHz are read within 0.05 deg.
    assert [ac.margin(phase) for _, _, phase in crossings] == pytest.approx([75.8892, 173.9607, 138.3692], abs=0.05)
    found = ac.measure(CASES / "ac_hump_first_worst")
    assert found["unity_crossings"] == 3
    assert found["pm_deg"] == pytest.approx(75.8892, abs=0.01)
    assert found["pm_high_deg"] == found["pm_deg"]
    assert found["ugf_high_mhz"] == pytest.approx(4.48989, rel=1e-4)
    assert found["pm_low_deg"] == pytest.approx(83.3014, abs=0.01)


def test_ac_crossings_of_a_sampled_loop():
    frequency = [1, 2, 3, 4, 5, 6]
    gain_db = [10, -10, 0, 10, -30, -10]
    phase_deg = [0, -100, -120, -140, -200, -250]
    assert ac.crossings(frequency, gain_db, phase_deg) == [
        ("fall", 1.5, -50), ("rise", 3.0, -120), ("fall", 4.25, -155)]


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_ac_least_margin_in_either_order(order):
    supply, middle, points = ac.read_steps(CASES / "ac_one_crossing" / "ac_steps.txt")
    plain = [[("fall", point["ugf_hz"], point["phase_ugf_deg"])] for point in [middle, *points]]
    ugf = middle["ugf_hz"]
    if order == "worst first":
        hump = [("fall", ugf, -170.0), ("rise", 3e7, -60.0), ("fall", 5e7, -120.0)]
    else:
        hump = [("fall", ugf, -120.0), ("rise", 3e7, -60.0), ("fall", 5e7, -170.0)]
    found = ac.summary(supply, middle, points, [hump, *plain[1:]])
    assert found["pm_deg"] == pytest.approx(10.0)
    assert found["unity_crossings"] == 3


def test_ac_margin_from_either_side():
    assert ac.margin(-120) == pytest.approx(60)
    assert ac.margin(30) == pytest.approx(150)
    assert ac.margin(-200) == pytest.approx(-20)


def broken_copy(tmp_path, case="ac_hump_second_fall"):
    shutil.copytree(CASES / case, tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_ac_missing_loop_file_fails(tmp_path):
    (broken_copy(tmp_path) / "ac_loop_1.txt").unlink()
    with pytest.raises(MeasureError, match="ac_loop_1.txt"):
        ac.measure(tmp_path)


def test_ac_garbled_loop_file_fails(tmp_path):
    path = broken_copy(tmp_path) / "ac_loop_mid.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ac.measure(tmp_path)


def test_ac_loop_file_without_its_phase_fails(tmp_path):
    path = broken_copy(tmp_path) / "ac_loop_0.txt"
    path.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError, match="loop_deg"):
        ac.measure(tmp_path)


def test_ac_loop_file_for_no_step_line_fails(tmp_path):
    folder = broken_copy(tmp_path)
    shutil.copy(folder / "ac_loop_2.txt", folder / "ac_loop_3.txt")
    with pytest.raises(MeasureError, match="ac_loop_3.txt"):
        ac.measure(folder)


def test_ac_loop_files_swapped_fail(tmp_path):
    folder = broken_copy(tmp_path)
    (folder / "ac_loop_0.txt").rename(folder / "swap.txt")
    (folder / "ac_loop_2.txt").rename(folder / "ac_loop_0.txt")
    (folder / "swap.txt").rename(folder / "ac_loop_2.txt")
    with pytest.raises(MeasureError, match="step line"):
        ac.measure(folder)


def test_ac_loop_cut_off_above_unity_fails(tmp_path):
    # The hump at mid-supply is above 0 dB from 29.6 to 46.8 MHz: a sweep that
    # ends inside it cannot show the last crossing.
    path = broken_copy(tmp_path) / "ac_loop_mid.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 40e6]) + "\n")
    with pytest.raises(MeasureError, match="above 0 dB"):
        ac.measure(tmp_path)


def test_ac_loop_that_never_crosses_fails(tmp_path):
    path = broken_copy(tmp_path) / "ac_loop_mid.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:400]) + "\n")  # up to 10 kHz, all above 0 dB
    with pytest.raises(MeasureError, match="never crosses"):
        ac.measure(tmp_path)


def test_ac_command_prints_the_crossings():
    done = run("ac", CASES / "ac_hump_second_fall")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["unity_crossings"] == 3
    assert found["pm_deg"] == pytest.approx(16.3752, abs=0.01)


# THD

def test_thd_of_one_analysis():
    assert thd.measure(CASES / "thd_single")["thd_db"] == pytest.approx(-60.0)


@pytest.mark.parametrize("case", ["thd_worst_first", "thd_worst_last"])
def test_thd_takes_the_worst_period(case):
    assert thd.measure(CASES / case)["thd_db"] == pytest.approx(20 * math.log10(0.003))


@pytest.mark.parametrize("case", ["thd_nan", "thd_missing", "thd_other_signal"])
def test_thd_bad_log_fails(case):
    with pytest.raises(MeasureError):
        thd.measure(CASES / case)


# SETTLING

def test_settle_exponential_rise_and_fall():
    found = settle.measure(CASES / "settle_exponential")
    assert found["settle_rise_ns"] == pytest.approx(20 * LN500, abs=0.5)
    assert found["settle_fall_ns"] == pytest.approx(30 * LN500, abs=0.5)


def test_settle_doublet_tail_does_not_pass():
    found = settle.measure(CASES / "settle_doublet")
    assert found["settle_rise_ns"] == pytest.approx(1e3 * math.log(3), abs=3)
    assert found["settle_fall_ns"] == pytest.approx(1e3 * math.log(3), abs=3)


def test_settle_final_value_is_not_the_last_sample():
    found = settle.measure(CASES / "settle_slow_tail")
    assert found["settle_rise_ns"] > 4900
    assert found["settle_fall_ns"] > 4900


def test_settle_needs_both_edges():
    with pytest.raises(MeasureError):
        settle.measure(CASES / "settle_one_edge")


def test_settle_swapped_final_values_never_settle(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    (tmp_path / "settle_final.txt").write_text("final_high 0.35\nfinal_low 0.85\nfinal_top 1.0\n")
    found = settle.measure(tmp_path)
    assert found["settle_rise_ns"] > 4900


def test_settle_without_final_values_fails(tmp_path):
    shutil.copy(CASES / "settle_exponential" / "settle_wave.txt", tmp_path)
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def test_excursion_is_zero_for_a_monotonic_approach():
    found = settle.measure(CASES / "settle_exponential")
    assert found["excursion_rise_mv"] == pytest.approx(0, abs=1e-6)
    assert found["excursion_fall_mv"] == pytest.approx(0, abs=1e-6)
    assert found["excursion_top_mv"] == pytest.approx(0, abs=1e-6)


def test_excursion_takes_the_fall_back_beyond_a_smaller_overshoot():
    found = settle.measure(CASES / "settle_ringing")
    assert found["excursion_rise_mv"] == pytest.approx(50, abs=0.1)
    assert found["excursion_fall_mv"] == pytest.approx(0, abs=1e-6)


def test_excursion_sees_an_early_peak_short_of_the_final_value():
    found = settle.measure(CASES / "settle_ringing")
    assert found["excursion_top_mv"] == pytest.approx(84, abs=0.1)


def test_excursion_takes_an_overshoot_that_never_turns_back():
    found = settle.measure(CASES / "settle_held_beyond")
    assert found["excursion_rise_mv"] == pytest.approx(5, abs=0.05)
    assert found["excursion_fall_mv"] == pytest.approx(7, abs=0.05)


def test_excursion_counts_no_fall_back_before_the_output_is_near_its_final_value():
    # The fall back of the early peak starts 8 mV short of the final value,
    # inside the 5 % band; moved 20 mV further out it is no longer counted.
    wave = [(time * 1e9, out) for time, out in zip(*_top_columns(CASES / "settle_ringing"))]
    moved = [(time, out - 0.02 if 1001 <= time <= 1040 else out) for time, out in wave]
    times = [time * 1e-9 for time, _ in moved]
    outs = [out for _, out in moved]
    assert settle.excursion(times, outs, 1e-6, times[-1], 1.0, 0.8) == pytest.approx(0, abs=1e-6)


def test_excursion_without_the_step_to_the_top_fails(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    (tmp_path / "settle_top_wave.txt").unlink()
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def test_excursion_without_the_top_final_value_fails(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    (tmp_path / "settle_final.txt").write_text("final_high 0.85\nfinal_low 0.35\n")
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def test_excursion_of_an_output_that_never_nears_its_final_value_fails(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    (tmp_path / "settle_final.txt").write_text("final_high 0.85\nfinal_low 0.35\nfinal_top 1.1\n")
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def test_excursion_of_a_top_wave_without_its_step_fails(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    wave = tmp_path / "settle_top_wave.txt"
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join([lines[0]] + [" ".join(line.split()[:2] + ["8.0e-01"]) for line in lines[1:]]) + "\n")
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def _top_columns(folder):
    wave = read_wave(folder / "settle_top_wave.txt", ["v(out)"])
    return wave["time"], wave["v(out)"]


def test_settle_truncated_wave_fails(tmp_path):
    shutil.copytree(CASES / "settle_exponential", tmp_path, dirs_exist_ok=True)
    wave = tmp_path / "settle_wave.txt"
    wave.write_text(wave.read_text()[:-40])
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


# START-UP

# startup_us is the 1 us ramp case that the start_up row describes, whichever
# case is slowest; the slow and late-bias cases have rows of their own.

def test_startup_us_is_the_ramp_case_when_it_is_the_slowest():
    found = startup.measure(CASES / "startup_ramp_worst")
    assert found["startup_ramp_us"] == pytest.approx(0.2 * LN500, abs=0.01)
    assert found["startup_late_bias_us"] == pytest.approx(0.3 * LN10, abs=0.01)
    assert found["startup_us"] == found["startup_ramp_us"]


def test_startup_us_is_the_ramp_case_when_late_bias_is_slower():
    found = startup.measure(CASES / "startup_late_worst")
    assert found["startup_ramp_us"] == pytest.approx(0.3 * LN10, abs=0.01)
    assert found["startup_late_bias_us"] == pytest.approx(0.4 * LN500, abs=0.01)
    assert found["startup_us"] == found["startup_ramp_us"]
    assert found["startup_us"] < found["startup_late_bias_us"]


def test_startup_input_follows_the_supply_ramp(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # The deck's own supply and input lines, on their own: the input is zero
    # until the supply passes 0.2 V and then 0.2 V below it.
    deck = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    lines = [line for line in deck if line.split() and line.split()[0].upper() in ("VDD", "BIN", ".PARAM")]
    assert any(line.upper().startswith("BIN SRC") for line in lines)
    (tmp_path / "deck.sp").write_text("* input against supply\n.param vdd=1.2\n" + "\n".join(lines) + "\nRSRC src 0 1meg\n"
                                      ".control\nset wr_singlescale\nset wr_vecnames\ntran 1n 1.5u 0 1n\n"
                                      "wrdata wave.txt v(vdd) v(src)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    wave = read_wave(tmp_path / "wave.txt", ["v(vdd)", "v(src)"])
    assert max(wave["v(vdd)"]) == pytest.approx(1.2)
    for supply, source in zip(wave["v(vdd)"], wave["v(src)"]):
        assert source == pytest.approx(max(supply - 0.2, 0.0), abs=1e-6)


def test_startup_without_the_ramp_case_fails(tmp_path):
    shutil.copytree(CASES / "startup_late_worst", tmp_path, dirs_exist_ok=True)
    (tmp_path / "startup_cases.txt").write_text("reference 8e-4\nlate_bias 7e-6\n")
    with pytest.raises(MeasureError, match="ramp"):
        startup.measure(tmp_path)


def test_startup_waits_for_the_supply_current():
    found = startup.measure(CASES / "startup_current_last")
    assert found["startup_us"] == pytest.approx(1.0 * LN10, abs=0.01)


def test_startup_in_band_before_the_ramp_ends(tmp_path):
    # startup_early holds the slow case alone; the ramp case that every listing
    # needs comes from startup_ramp_worst, with the same reference current.
    shutil.copytree(CASES / "startup_early", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "startup_ramp_worst" / "startup_ramp.txt", tmp_path)
    with (tmp_path / "startup_cases.txt").open("a") as listing:
        listing.write("ramp 1e-06\n")
    found = startup.measure(tmp_path)
    assert found["startup_slow_us"] == 0
    assert found["startup_us"] == found["startup_ramp_us"] == pytest.approx(0.2 * LN500, abs=0.01)


def test_startup_not_reached_reports_the_whole_record():
    assert startup.measure(CASES / "startup_never")["startup_us"] == pytest.approx(2.0)


def test_startup_missing_case_file_fails(tmp_path):
    shutil.copytree(CASES / "startup_ramp_worst", tmp_path, dirs_exist_ok=True)
    (tmp_path / "startup_late_bias.txt").unlink()
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)


def test_startup_garbled_reference_fails(tmp_path):
    shutil.copytree(CASES / "startup_ramp_worst", tmp_path, dirs_exist_ok=True)
    (tmp_path / "startup_cases.txt").write_text("reference 8e-4 9e-4\nramp 1e-6\n")
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)


# COMMAND LINE

def test_command_prints_figures():
    done = run("settle", CASES / "settle_exponential")
    assert done.returncode == 0
    assert figures(done.stdout)["settle_rise_ns"] == pytest.approx(20 * LN500, abs=0.5)


def test_command_on_bad_input_exits_non_zero_and_prints_no_figure():
    done = run("ac", CASES / "ac_garbled")
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_without_a_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "scripts.measure.thd"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# LOOPS

DAMPING_HALF = 100 * math.exp(-math.pi / math.sqrt(3))  # 16.30 %
DAMPING_08 = 100 * math.exp(-math.pi * 0.8 / 0.6)  # 1.52 %


def test_loops_rising_and_falling_overshoot():
    found = loops.measure(CASES / "loops_two_dampings")
    assert found["first_overshoot_pct"] == pytest.approx(DAMPING_HALF, abs=0.05)
    assert found["second_overshoot_pct"] == pytest.approx(DAMPING_08, abs=0.05)
    assert found["first_change_uv"] == pytest.approx(2000, rel=1e-3)
    assert found["second_change_uv"] == pytest.approx(-1000, rel=1e-3)


def test_loops_swapped_directions_swap_the_figures():
    found = loops.measure(CASES / "loops_two_dampings_swapped")
    assert found["first_overshoot_pct"] == pytest.approx(DAMPING_08, abs=0.05)
    assert found["second_overshoot_pct"] == pytest.approx(DAMPING_HALF, abs=0.05)


def test_loops_step_without_response_fails():
    with pytest.raises(MeasureError):
        loops.measure(CASES / "loops_no_response")


def test_loops_garbled_step_list_fails():
    with pytest.raises(MeasureError):
        loops.measure(CASES / "loops_garbled")


def test_loops_missing_wave_fails(tmp_path):
    shutil.copy(CASES / "loops_two_dampings" / "loops_steps.txt", tmp_path)
    result = run("loops", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
