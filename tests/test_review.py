from pathlib import Path

import pytest

from scripts import review
from scripts.measure import MeasureError, read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"
OUT = "tests/cases/review/run"
SWEEP = ("gm_total_us", "out_minus_inp_mv")


def rows(name):
    return [review.device_row(device) for device in review.read_devices(CASES / name)]


def sweep(name):
    table = read_wave(CASES / name, SWEEP)
    return table["time"], table["gm_total_us"], table["out_minus_inp_mv"]


# OPERATING POINT

def test_known_devices():
    found = {row["label"]: row for row in rows("devices_known.txt")}
    assert list(found) == ["XSUM.XMNS1", "XSUM.XMPC1", "XOUT.XMPO"]
    assert found["XSUM.XMNS1"]["type"] == "NMOS"
    assert found["XSUM.XMNS1"]["margin_mv"] == pytest.approx(70)
    assert found["XSUM.XMNS1"]["gm_id"] == pytest.approx(8.8)
    assert found["XSUM.XMPC1"]["type"] == "PMOS"
    assert found["XSUM.XMPC1"]["margin_mv"] == pytest.approx(180)
    assert found["XSUM.XMPC1"]["gm_id"] == pytest.approx(17.5)


def test_pmos_printed_with_negative_signs_reads_as_magnitudes():
    row = {row["label"]: row for row in rows("devices_known.txt")}["XOUT.XMPO"]
    assert row["ids"] == pytest.approx(250e-6)
    assert row["vgs"] == pytest.approx(0.46)
    assert row["vds"] == pytest.approx(0.57)
    assert row["margin_mv"] == pytest.approx(460)
    assert row["gm_id"] == pytest.approx(17.2)


@pytest.mark.parametrize("case", ["devices_worst_first.txt", "devices_worst_last.txt"])
def test_smallest_margin_in_either_order(case):
    found = rows(case)
    worst = review.smallest_margin(found)
    assert (worst["label"], worst["margin_mv"]) == ("XSUM.XMPK2", pytest.approx(33))
    assert [row["label"] for row in review.low_margins(found)] == ["XSUM.XMPK2", "XINPUT.XMPT"]


def test_capacitor_is_not_the_smallest_margin():
    found = rows("devices_capacitor.txt")
    assert review.is_capacitor({row["label"]: row for row in found}["XOUT.XMCD"])
    worst = review.smallest_margin(found)
    assert (worst["label"], worst["margin_mv"]) == ("XSUM.XMPK2", pytest.approx(33))
    assert [row["label"] for row in review.low_margins(found)] == ["XSUM.XMPK2", "XINPUT.XMPT"]


@pytest.mark.parametrize("case", ["devices_garbled.txt", "devices_missing.txt", "devices_unknown.txt",
                                  "devices_none.txt", "devices_absent.txt"])
def test_bad_device_listing_fails(case):
    with pytest.raises(MeasureError):
        review.read_devices(CASES / case)


# PRINTED FIGURES

def test_figures_skip_measure_lines():
    found = review.read_figures(CASES / "log_known.txt")
    assert found == {"vin": pytest.approx(0.6), "supply_v": 1.2, "supply_ua": pytest.approx(524.4279),
                     "out_minus_inp_mv": pytest.approx(0.23068), "cinn_ff": pytest.approx(310.16)}
    with pytest.raises(MeasureError):
        review.figure(found, "supply_avg", "log_known.txt")


@pytest.mark.parametrize("case", ["log_twice.txt", "log_transient.txt", "log_complex.txt"])
def test_bad_log_fails(case):
    with pytest.raises(MeasureError):
        review.read_figures(CASES / case)


# INPUT SWEEP

@pytest.mark.parametrize("case, location", [("sweep_dip_early.txt", 0.3), ("sweep_dip_late.txt", 0.9)])
def test_gm_dip_in_either_order(case, location):
    vin, gm, _ = sweep(case)
    dip = review.gm_dip(vin, gm, 0.2, 1.0)
    assert dip["minimum"] == pytest.approx(80)
    assert dip["location"] == pytest.approx(location)
    assert dip["mean"] == pytest.approx(100)
    assert dip["dip"] == pytest.approx(0.2)


@pytest.mark.parametrize("case, location", [("sweep_dip_early.txt", 0.3), ("sweep_dip_late.txt", 0.9)])
def test_largest_error_keeps_its_sign(case, location):
    vin, _, error = sweep(case)
    assert review.largest_error(vin, error, 0.2, 1.0) == (pytest.approx(location), pytest.approx(-0.7))


def test_sweep_without_points_in_the_window_fails():
    vin, gm, _ = sweep("sweep_dip_early.txt")
    with pytest.raises(MeasureError):
        review.gm_dip(vin, gm, 0.42, 0.48)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        read_wave(CASES / "sweep_garbled.txt", SWEEP)


# COMMANDS AND RESULT FILES

@pytest.mark.parametrize("command", [
    f"signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --out {OUT}",
    f"signoff sim signoff/jonbuf.toml review_op review_iq --schematic --out {OUT}",
    f"signoff sim signoff/jonbuf.toml ac --schematic --corner tt_1v20_27c --out {OUT}",
    f"signoff sim signoff/jonbuf.toml review_op --schematic --at level=0 --out {OUT}",
    f"signoff sim signoff/jonbuf.toml review_op --schematic --corner tt_1v20_27c",
    f"signoff sim signoff/jonbuf.toml review_op --schematic --corner tt_1v20_27c --out {OUT} --fast",
    f"signoff run signoff/jonbuf.toml --out {OUT}",
])
def test_unusable_command_fails(command):
    with pytest.raises(MeasureError):
        review.read_command(command)


def test_op_result_names_its_command(tmp_path):
    command = f"signoff sim signoff/jonbuf.toml review_op --corner tt_1v20_27c --at level=0.5 --out {OUT} --schematic -j 2"
    assert review.main(["--results", str(tmp_path), "report", command]) == 0
    text = (tmp_path / "op_tt_1v20_27c_mid.md").read_text()
    assert text.startswith("# Operating point at tt_1v20_27c, input at mid-supply (0.600 V)\n")
    assert f"Made by `{command}` on the schematic netlists" in text
    assert "| XSUM.XMPK2 | PMOS | 20.00 | 0.500 | 0.400 | 0.166 | 0.133 | 33 | 300.0 | 2.00 | 15.0 | LOW |" in text
    assert text.index("XINPUT.XMPT") < text.index("XSUM.XMNC1") < text.index("XSUM.XMPK2")
    assert "| Smallest VDS - VDSsat (mV) | 33 (XSUM.XMPK2) |" in text


def test_sweep_result_and_index(tmp_path):
    command = f"signoff sim signoff/jonbuf.toml review_sweep --corner tt_1v20_27c --out {OUT} --schematic -j 2"
    assert review.main(["--results", str(tmp_path), "report", command]) == 0
    text = (tmp_path / "sweep_tt_1v20_27c.md").read_text()
    assert "| Dip below the mean (%) | 20.0 |" in text
    assert "| Input at the smallest total gm (V) | 0.90 |" in text
    assert review.main(["--results", str(tmp_path), "index"]) == 0
    assert f"| [sweep_tt_1v20_27c.md](sweep_tt_1v20_27c.md) | Input sweep at tt_1v20_27c | `{command}` |" in (tmp_path / "README.md").read_text()


def test_missing_run_writes_nothing(tmp_path):
    command = "signoff sim signoff/jonbuf.toml review_poles --corner tt_1v20_27c --out tests/cases/review/run --schematic"
    assert review.main(["--results", str(tmp_path), "report", command]) == 1
    assert review.main(["--results", str(tmp_path), "index"]) == 1
    assert not list(tmp_path.iterdir())
