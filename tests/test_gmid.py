import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import gmid  # noqa: E402
from gmid_lookup import TableError, load_table, lookup, table_name, threshold  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
LENGTH = 1.0
STEP = 0.02


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPTS / "gmid.py"), *arguments],
        capture_output=True, text=True, timeout=120,
    )


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid")
    result = run_script(
        "--lengths", f"{LENGTH:g}", "--step", f"{STEP:g}", "--conditions", "tt:27,tt:105",
        "--out", str(root / "tables"), "--work", str(root / "runs"),
    )
    assert result.returncode == 0, result.stderr
    return root / "tables"


def curve(folder, device, temp):
    return load_table(folder / table_name(device, "tt", temp)).curve(LENGTH)


# ARGUMENT ERRORS

def test_unknown_kit_stops():
    result = run_script("--kit", "nokit")
    assert result.returncode != 0
    assert "kit 'nokit' not found" in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_corner_stops():
    result = run_script("--conditions", "tt:27,xx:27")
    assert result.returncode != 0
    assert "corner 'xx'" in result.stderr
    assert "Traceback" not in result.stderr


def test_malformed_condition_stops():
    result = run_script("--conditions", "tt")
    assert result.returncode != 0
    assert "CORNER:TEMP" in result.stderr


# NGSPICE OUTPUT

def test_failed_ngspice_run_raises(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ngspice = gmid.find_kit(pdk_root, "ihp-sg13g2")
    vectors, _ = gmid.write_deck(tmp_path, NMOS, "tt", 27.0, [LENGTH], 10.0, 0.6, 0.1)
    deck = tmp_path / "sweep.cir"
    deck.write_text(deck.read_text().replace("mos_tt", "mos_missing"))
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.run_ngspice(tmp_path, ngspice, "ihp-sg13g2", pdk_root)


def test_unparsed_wrdata_line_raises(tmp_path):
    vectors = ["@n.x0.nsg13_lv_nmos[ids]", "@n.x0.nsg13_lv_nmos[gm]"]
    output = tmp_path / "sweep.dat"
    output.write_text(" v-sweep " + " ".join(vectors) + "\n 0.0 1e-9 3e-8\n 0.1 2e-9 nonsense\n")
    with pytest.raises(gmid.GmidError, match="cannot parse"):
        gmid.parse_wrdata(output, vectors, 2)
    output.write_text(" v-sweep " + " ".join(vectors) + "\n 0.0 1e-9 3e-8\n")
    with pytest.raises(gmid.GmidError, match="sweep points"):
        gmid.parse_wrdata(output, vectors, 2)
    output.write_text("")
    with pytest.raises(gmid.GmidError, match="empty"):
        gmid.parse_wrdata(output, vectors, 2)


# PHYSICAL VALUES

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_weak_inversion_slope(tables, device):
    peaks = {}
    for temp in (27, 105):
        data = curve(tables, device, temp)
        vt = threshold(data)
        weak = data["VGS_V"] < vt - 0.1
        assert weak.any()
        peaks[temp] = data["gm_ID_per_V"][weak].max()
    assert 20.0 < peaks[27] < 35.0
    assert 0.70 < peaks[105] / peaks[27] < 0.88


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("temp", [27, 105])
def test_curve_shape(tables, device, temp):
    data = curve(tables, device, temp)
    vt = threshold(data)
    assert np.all(np.diff(data["ID_W_A_per_um"]) > 0)
    assert np.all(np.diff(data["IC"]) > 0)

    strong = data["VGS_V"] > vt + 0.2
    assert np.all(np.diff(data["gm_ID_per_V"][strong]) < 0)

    # square law gives gm/ID * (VGS - VT) = 2, velocity saturation lowers it
    band = (data["VGS_V"] > vt + 0.3) & (data["VGS_V"] < vt + 0.5)
    product = data["gm_ID_per_V"][band] * (data["VGS_V"][band] - data["VT_V"][band])
    assert np.all((product > 1.2) & (product < 2.2))

    assert data["IC"][data["VGS_V"] < vt - 0.1].max() < 0.1
    assert data["IC"][-1] > 10.0


# Known answers at L = 1 um, tt, 27 C, VGS = 0.6 V, from the kit's PSP models.
# fT was checked against the model's own fug, which includes the overlap.
KNOWN = {
    NMOS: {"VT_V": 0.220, "ID_W_A_per_um": 24.49e-6, "fT_Hz": 2.285e9, "Cgg_W_F_per_um": 8.80e-15, "VDSsat_V": 0.319},
    PMOS: {"VT_V": 0.353, "ID_W_A_per_um": 2.559e-6, "fT_Hz": 0.3475e9, "Cgg_W_F_per_um": 8.76e-15, "VDSsat_V": 0.231},
}


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_known_answers(tables, device):
    data = curve(tables, device, 27)
    row = int(np.argmin(np.abs(data["VGS_V"] - 0.6)))
    assert data["VGS_V"][row] == pytest.approx(0.6)
    for name, value in KNOWN[device].items():
        assert data[name][row] == pytest.approx(value, rel=0.1), name
    assert threshold(data) == pytest.approx(KNOWN[device]["VT_V"], abs=0.02)


# LOOKUP

def test_lookup_hits_a_row_exactly(tables):
    data = curve(tables, NMOS, 27)
    row = int(np.argmin(np.abs(data["VGS_V"] - 0.6)))
    point = lookup(NMOS, "tt", 27, LENGTH, gm_id=data["gm_ID_per_V"][row], folder=tables)
    assert point["vgs"] == pytest.approx(data["VGS_V"][row], rel=1e-9)
    assert point["id_w"] == pytest.approx(data["ID_W_A_per_um"][row], rel=1e-9)
    assert point["vdsat"] == pytest.approx(data["VDSsat_V"][row], rel=1e-9)
    assert point["ft"] == pytest.approx(data["fT_Hz"][row], rel=1e-9)
    assert point["gm_gds"] == pytest.approx(data["gm_gds"][row], rel=1e-9)
    assert point["cgg_w"] == pytest.approx(data["Cgg_W_F_per_um"][row], rel=1e-9)

    middle = 0.5 * (data["gm_ID_per_V"][row] + data["gm_ID_per_V"][row + 1])
    point = lookup(NMOS, "tt", 27, LENGTH, gm_id=middle, folder=tables)
    assert data["VGS_V"][row] < point["vgs"] < data["VGS_V"][row + 1]

    point = lookup(PMOS, "tt", 27, LENGTH, vgs=0.6, folder=tables)
    assert point["id_w"] == pytest.approx(curve(tables, PMOS, 27)["ID_W_A_per_um"][row], rel=1e-9)


def test_lookup_rejects_out_of_range(tables):
    with pytest.raises(ValueError, match="outside"):
        lookup(NMOS, "tt", 27, LENGTH, gm_id=60.0, folder=tables)
    with pytest.raises(ValueError, match="outside"):
        lookup(NMOS, "tt", 27, 20.0, gm_id=10.0, folder=tables)


# DAMAGED TABLES

@pytest.fixture
def damaged(tables, tmp_path):
    path = tmp_path / table_name(NMOS, "tt", 27)
    shutil.copy(tables / path.name, path)
    return path


def test_intact_copy_loads(damaged):
    assert len(load_table(damaged).data["VGS_V"]) == round(1.2 / STEP) + 1


def test_garbled_value_fails(damaged):
    lines = damaged.read_text().splitlines()
    fields = lines[-5].split(",")
    fields[6] = "1.2.3"
    lines[-5] = ",".join(fields)
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="not a number"):
        load_table(damaged)


def test_truncated_mid_line_fails(damaged):
    text = damaged.read_text()
    damaged.write_text(text[: len(text) // 2])
    with pytest.raises(TableError):
        load_table(damaged)


def test_truncated_at_line_end_fails(damaged):
    lines = damaged.read_text().splitlines()
    damaged.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(TableError, match="truncated"):
        load_table(damaged)


def test_missing_notice_fails(damaged):
    lines = damaged.read_text().splitlines()
    damaged.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(TableError, match="generator notice"):
        load_table(damaged)
