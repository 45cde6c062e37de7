import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "review"
sys.path.insert(0, str(ROOT / "scripts"))

import review  # noqa: E402
from review import ReviewError  # noqa: E402


@pytest.fixture(scope="module")
def demo():
    return review.flatten(review.read_subckts([CASES / "demo.spice"]), cell="demo")


# NETLIST

def test_demo_devices_and_hierarchy(demo):
    found = [(device.path, device.block, device.model, device.drain, device.gate, device.source, device.bulk) for device in demo.devices]
    assert found == [
        ("x1.xpair.xm1", "demo_pair", "sg13_lv_nmos", "mid", "inn", "xpair.tail", "vss"),
        ("x1.xpair.xm2", "demo_pair", "sg13_lv_nmos", "xpair.mid", "inp", "xpair.tail", "vss"),
        ("x1.xpair.xmt", "demo_pair", "sg13_lv_nmos", "xpair.tail", "xpair.bias", "vss", "vss"),
        ("x1.xpair.xml1", "demo_pair", "sg13_lv_pmos", "xpair.mid", "xpair.mid", "vdd", "vdd"),
        ("x1.xpair.xml2", "demo_pair", "sg13_lv_pmos", "mid", "xpair.mid", "vdd", "vdd"),
        ("x1.xout.xmp", "demo_out", "sg13_lv_pmos", "out", "mid", "vdd", "vdd"),
        ("x1.xout.xmn", "demo_out", "sg13_lv_nmos", "out", "xout.bias", "vss", "vss"),
        ("x1.xout.xmf", "demo_out", "sg13_lv_pmos", "vss", "out", "xout.fs", "xout.fs"),
    ]


def test_demo_passives(demo):
    assert [(mim.path, mim.plus, mim.minus, mim.width, mim.length) for mim in demo.mims] == [
        ("x1.xout.xc", "out", "xout.cr", pytest.approx(10.0), pytest.approx(20.0)),
    ]
    assert [(resistor.path, resistor.plus, resistor.minus) for resistor in demo.resistors] == [
        ("x1.xpair.xr1", "xpair.bias", "vdd"),
        ("x1.xout.xrc", "xout.cr", "mid"),
    ]
    assert [(capacitor.plus, capacitor.farads) for capacitor in demo.capacitors] == [
        ("xpair.tail", pytest.approx(10e-15)),
        ("xout.fs", pytest.approx(5e-15)),
    ]


def test_vector_names_follow_the_kit_subcircuit(demo):
    assert demo.device("x1.xout.xmp").vector("ids") == "@n.x1.xout.xmp.nsg13_lv_pmos[ids]"
    assert demo.device("x1.xpair.xm1").vector("gm") == "@n.x1.xpair.xm1.nsg13_lv_nmos[gm]"
    assert demo.device("x1.xout.xmp").label == "MP"


def test_input_devices_by_gate_net(demo):
    assert [device.path for device in review.input_devices(demo, ("inn",))] == ["x1.xpair.xm1"]
    assert [device.path for device in review.input_devices(demo)] == ["x1.xpair.xm1", "x1.xpair.xm2"]


def test_design_cells_sit_under_the_five_blocks():
    netlist, _ = review.read_design()
    blocks = {device.path.split(".")[1] for device in netlist.devices}
    assert blocks == {"xbias", "xinput", "xsum", "xout"}
    assert netlist.device("x1.xout.xmpo").pmos
    assert {mim.path.split(".")[1] for mim in netlist.mims} == {"xcomp"}


def test_broken_netlists_raise(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(ReviewError, match="no .ends"):
        review.read_subckts([path])
    path.write_text(".subckt short A B\nXM1 A B 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ReviewError, match="four nodes"):
        review.flatten(review.read_subckts([path]), cell="short")
    with pytest.raises(ReviewError, match="not defined"):
        review.flatten(review.read_subckts([path]), cell="missing")


@pytest.mark.parametrize("text, value", [("40f", 40e-15), ("1.5u", 1.5e-6), ("10meg", 10e6), ("2k", 2e3), ("3.6e-6", 3.6e-6), ("20pF", 20e-12)])
def test_spice_numbers(text, value):
    assert review.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_text():
    with pytest.raises(ReviewError):
        review.spice_number("wide")


# SATURATION MARGIN FLAG

def row(name, pmos, vds, vdss):
    return {"device": name, "margin": review.saturation_margin(pmos, vds, vdss)}


@pytest.mark.parametrize("pmos, vds, vdss, margin", [
    (False, 0.30, 0.20, 0.10),
    (False, 0.10, 0.20, -0.10),
    (True, -0.22, -0.20, 0.02),
    (True, -0.40, -0.10, 0.30),
    (True, 0.40, 0.10, 0.30),
    (True, -0.15, -0.25, -0.10),
])
def test_margin_uses_magnitudes_for_pmos(pmos, vds, vdss, margin):
    assert review.saturation_margin(pmos, vds, vdss) == pytest.approx(margin)


def test_flag_picks_devices_under_50_mv():
    rows = [
        row("n_deep", False, 0.30, 0.20),
        row("n_triode", False, 0.10, 0.20),
        row("n_just_under", False, 0.249, 0.20),
        row("n_just_over", False, 0.251, 0.20),
        row("p_low", True, -0.22, -0.20),
        row("p_deep", True, -0.40, -0.10),
        row("p_triode", True, -0.15, -0.25),
        row("p_magnitudes", True, 0.23, 0.20),
    ]
    assert review.flagged(rows) == ["n_triode", "n_just_under", "p_low", "p_triode", "p_magnitudes"]


# GM DIP

VIN = 0.01 * np.arange(121)


def test_dip_of_a_v_shaped_curve():
    gm = 500e-6 + 1e-3 * np.abs(VIN - 0.7)
    gm[VIN < 0.15] = 1e-6  # outside the window, must be ignored
    gm[VIN > 1.05] = 1e-6
    summary = review.gm_dip(VIN, gm, 0.2, 1.0)
    mean = 500e-6 + 1e-3 * (12.75 + 4.65) / 81
    assert summary["minimum"] == pytest.approx(500e-6)
    assert summary["location"] == pytest.approx(0.7)
    assert summary["mean"] == pytest.approx(mean)
    assert summary["dip"] == pytest.approx(1 - 500e-6 / mean)


def test_dip_minimum_at_the_lower_edge():
    gm = 100e-6 + 500e-6 * VIN
    summary = review.gm_dip(VIN, gm, 0.2, 1.0)
    assert summary["location"] == pytest.approx(0.2)
    assert summary["minimum"] == pytest.approx(200e-6)
    assert summary["mean"] == pytest.approx(400e-6)


def test_dip_minimum_at_the_upper_edge():
    gm = 700e-6 - 500e-6 * VIN
    summary = review.gm_dip(VIN, gm, 0.2, 1.0)
    assert summary["location"] == pytest.approx(1.0)
    assert summary["minimum"] == pytest.approx(200e-6)
    assert summary["dip"] == pytest.approx(1 - 200e-6 / 400e-6)


def test_dip_needs_points_in_the_window():
    with pytest.raises(ReviewError, match="fewer than two"):
        review.gm_dip(VIN, np.ones_like(VIN), 1.5, 2.0)


# NGSPICE OUTPUT

OP_VECTORS = ["v(out)", "v(inp)", "i(vdd)", "@n.x1.xout.xmp.nsg13_lv_pmos[ids]"]


def test_wrdata_reads(tmp_path):
    data = review.read_wrdata(CASES / "op.dat", OP_VECTORS, points=1)
    assert data.shape == (1, 5)
    assert data[0, 4] == pytest.approx(2.3012822015e-04)


def damaged(tmp_path, edit):
    path = tmp_path / "op_0.dat"
    path.write_text(edit((CASES / "op.dat").read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "empty"),
    (lambda text: text.splitlines()[0] + "\n", "no data rows"),
    (lambda text: text.replace("6.0000000000e-01", "6.00000.0e-01"), "cannot parse"),
    (lambda text: text.replace("-5.2494402813e-04", "nan"), "not finite"),
    (lambda text: text.replace("2.3012822015e-04", ""), "fields"),
    (lambda text: text.replace("[ids]", "[gm]"), "header"),
    (lambda text: text[: len(text) - 30], "fields|cannot parse"),
    (lambda text: text + text.splitlines()[1] + "\n", "points"),
])
def test_garbled_wrdata_raises(tmp_path, edit, message):
    path = damaged(tmp_path, edit)
    with pytest.raises(ReviewError, match=message):
        review.read_wrdata(path, OP_VECTORS, points=1)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(ReviewError, match="no output"):
        review.read_wrdata(tmp_path / "op_0.dat", OP_VECTORS)
    with pytest.raises(ReviewError, match="no output"):
        review.read_point(tmp_path, "op", OP_VECTORS)


def test_missing_device_value_raises(demo):
    with pytest.raises(ReviewError, match="no operating-point value"):
        review.device_values(demo.device("x1.xout.xmp"), {"v(out)": 0.6})


def test_failure_lines_of_the_log():
    for line in ("Warning: source stepping failed", "Note: Transient op started",
                 "Error: no such vector @n.x1.xout.xmp.nsg13_lv_pmos[nosuch]", "doAnalyses: TRAN:  Timestep too small"):
        assert review.FAILURE.search(line), line
    for line in ("Warning: Dynamic gmin stepping failed", "Note: Dynamic gmin stepping completed",
                 "OSDI(debug) n.x1.xcomp.xrn.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"):
        assert not review.FAILURE.search(line), line


# NODE CAPACITANCE

def values_for(demo, scale):
    point = {}
    for index, device in enumerate(demo.devices):
        for position, quantity in enumerate(review.QUANTITIES):
            point[device.vector(quantity)] = scale * (index + 1) * (position + 1)
    return point


def test_node_capacitance_sums_terminals_and_wire_loads(demo):
    point = values_for(demo, 1e-15)
    value = lambda path, quantity: point[demo.device(path).vector(quantity)]

    tail = sum(value(path, "css") + value(path, "cgsol") + value(path, "cjs") for path in ("x1.xpair.xm1", "x1.xpair.xm2"))
    tail += value("x1.xpair.xmt", "cdd") + value("x1.xpair.xmt", "cgdol") + value("x1.xpair.xmt", "cjd") + 10e-15
    assert review.node_capacitance(demo, point, ["xpair.tail"]) == pytest.approx(tail)

    # well on the source: no source junction, and the drain junction counts on the well
    follower = "x1.xout.xmf"
    well = value(follower, "css") + value(follower, "cgsol") + value(follower, "cjd") + 5e-15
    assert review.node_capacitance(demo, point, ["xout.fs"]) == pytest.approx(well)


def test_miller_capacitance_through_the_nulling_resistor(demo):
    density = (1.5e-15, 40e-18)
    expected = 1.5e-15 * 200 + 40e-18 * 60
    assert review.miller_on(demo, "mid", density) == pytest.approx(expected)
    with pytest.raises(ReviewError, match="no Miller capacitor"):
        review.miller_on(demo, "xpair.tail", density)


# KIT, CORNERS AND LEVELS

def test_corners_come_from_the_limits_file():
    corners = review.read_corners()
    assert list(corners) == ["tt_1v20_27c", "ss_1v14_0c", "ss_1v14_105c", "ff_1v26_0c", "ff_1v26_105c"]
    assert corners["tt_1v20_27c"].libraries() == "mos_tt, res_typ, cap_typ"
    assert corners["ss_1v14_105c"].libraries() == "mos_ss, res_wcs, cap_wcs"
    assert corners["ff_1v26_0c"].vdd == pytest.approx(1.26)


def test_missing_kit_stops(tmp_path):
    with pytest.raises(ReviewError, match="kit 'ihp-sg13g2' is incomplete"):
        review.find_kit(tmp_path / "nokit")


def test_mim_density_per_corner(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "cornerCAP.lib").write_text(
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
        ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n"
    )
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=3.6E-6 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    assert review.mim_density(tmp_path, "typ") == pytest.approx((1.5e-15, 40e-18))
    assert review.mim_density(tmp_path, "bcs") == pytest.approx((1.35e-15, 40e-18))
    with pytest.raises(ReviewError, match="cap_wcs"):
        review.mim_density(tmp_path, "wcs")


@pytest.mark.parametrize("text, label, value", [
    ("low", "low", 0.2), ("mid", "mid", 0.57), ("high", "high", 0.94), ("0.35", "0v350", 0.35),
])
def test_input_levels(text, label, value):
    assert review.input_level(text, 1.14) == (label, pytest.approx(value))


@pytest.mark.parametrize("text", ["top", "1.5", "-0.1"])
def test_bad_input_levels(text):
    with pytest.raises(ReviewError):
        review.input_level(text, 1.14)


# AC AND TRANSIENT READING

def test_loop_figures_of_two_poles():
    frequency = np.logspace(0, 9, 9 * 200 + 1)
    s = 1j * frequency
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 20e6))
    figures = review.loop_figures(frequency, gain.real, gain.imag)

    fine = np.logspace(6, 8, 200001)
    magnitude = np.abs(1e4 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / 20e6)))
    ugf = fine[np.argmin(np.abs(magnitude - 1))]
    margin = 180 - math.degrees(math.atan(ugf / 1e3) + math.atan(ugf / 20e6))
    assert figures["a0_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["ugf"] == pytest.approx(ugf, rel=1e-3)
    assert figures["pm"] == pytest.approx(margin, abs=0.05)
    assert figures["corner"] == pytest.approx(1e3, rel=1e-3)


def test_loop_gain_that_never_crosses_raises():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ReviewError, match="stays above one"):
        review.loop_figures(frequency, np.full(31, 100.0), np.zeros(31))


def test_window_average():
    time_axis = np.array([0.0, 10e-6, 14e-6, 16e-6, 18e-6, 20e-6])
    values = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    # linear from 1 at 14 us to 3 at 16 us, so 2 at 15 us
    expected = ((2.0 + 3.0) / 2 * 1e-6 + 3.0 * 4e-6) / 5e-6
    assert review.window_average(time_axis, values, 15e-6, 20e-6) == pytest.approx(expected)
    with pytest.raises(ReviewError, match="window"):
        review.window_average(time_axis[:-2], values[:-2], 15e-6, 20e-6)
