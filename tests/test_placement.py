import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "placement.py"
CASES = ROOT / "tests" / "cases" / "placement"
sys.path.insert(0, str(ROOT / "scripts"))

import placement  # noqa: E402


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, result.stdout


def judged(case):
    cell, units = placement.read_units(CASES / f"{case}.json")
    return placement.judge(cell, units, placement.read_schematic(cell, ROOT / "cells"))


def failures(findings):
    return [message for passed, message in findings if not passed]


# COMMON CENTROID

@pytest.mark.parametrize("case", ["input_abba", "sum_abba"])
def test_abba_passes(case):
    code, output = run(CASES / f"{case}.json")
    assert code == 0, output
    assert "FAIL" not in output
    assert output.splitlines()[-1] == "placement: pass"


def test_abba_centroids_are_reported():
    assert judged("input_abba") == [
        (True, "XMP1 and XMP2 share a centroid: XMP1 at (21.000, 63.900), XMP2 at (21.000, 63.900)"),
        (True, "XMN1 and XMN2 share a centroid: XMN1 at (21.000, 29.300), XMN2 at (21.000, 29.300)"),
    ]


def test_aabb_fails_on_both_input_pairs():
    code, output = run(CASES / "input_aabb.json")
    assert code == 1
    assert "FAIL XMP1 and XMP2 centroids lie 6.120 um apart" in output
    assert "FAIL XMN1 and XMN2 centroids lie 8.120 um apart" in output
    assert output.splitlines()[-1] == "placement: fail"


def test_aabb_fails_on_the_summing_mirror():
    assert failures(judged("sum_aabb")) == [
        "XMNS1 and XMNS2 centroids lie 9.360 um apart: XMNS1 at (18.820, 8.000), XMNS2 at (28.180, 8.000)"]


def shifted(device, dx, dy):
    cell, units = placement.read_units(CASES / "input_abba.json")
    return [(name, x + dx, y + dy) if name.startswith(device) else (name, x, y) for name, x, y in units]


@pytest.mark.parametrize("dx, dy, passes", [(0.08, 0, True), (0.12, 0, False), (0, -0.08, True), (0, -0.12, False),
                                             (0.06, 0.06, True), (0.08, 0.08, False)])
def test_centroid_tolerance(dx, dy, passes):
    schematic = placement.read_schematic("jonbuf_input", ROOT / "cells")
    findings = placement.centroid_findings(("XMP1", "XMP2"), shifted("XMP2", dx, dy), schematic)
    assert [passed for passed, message in findings] == [passes]


def test_spread_is_measured_in_either_order():
    schematic = {"XMAA", "XMAB", "XMBA", "XMBB"}
    units = [("XMAA", 0.0, 0.0), ("XMAB", 2.0, 0.0), ("XMBA", 1.0, 3.0), ("XMBB", 1.0, 3.0)]
    for group in [("XMA", "XMB"), ("XMB", "XMA")]:
        [(passed, message)] = placement.centroid_findings(group, units, schematic)
        assert not passed
        assert "lie 3.000 um apart" in message


# MISSING, DOUBLED, UNTAGGED AND FOREIGN UNITS

@pytest.mark.parametrize("case, message", [
    ("input_missing_unit", "XMP2 lacks XMP2D"),
    ("input_doubled_unit", "XMN1A is placed 2 times"),
    ("input_doubled_unit", "XMN1 has 5 units, the schematic 4"),
    ("input_untagged_unit", "1 untagged MOS unit at (18.970, 35.700)"),
    ("input_untagged_unit", "XMN2 lacks XMN2C"),
])
def test_unit_fault_fails(case, message):
    assert message in failures(judged(case))
    code, output = run(CASES / f"{case}.json")
    assert code == 1
    assert f"FAIL {message}" in output


def test_unit_outside_the_schematic_fails():
    cell, units = placement.read_units(CASES / "input_abba.json")
    schematic = placement.read_schematic(cell, ROOT / "cells")
    findings = placement.judge(cell, units + [("XMP1E", 30.0, 54.75)], schematic)
    assert "XMP1E is not an instance in the schematic of jonbuf_input" in failures(findings)
    assert "XMP1 has 5 units, the schematic 4" in failures(findings)


def test_dummies_may_repeat():
    cell, units = placement.read_units(CASES / "sum_abba.json")
    schematic = placement.read_schematic(cell, ROOT / "cells")
    findings = placement.judge(cell, units + [("dummy", 13.0, 8.0), ("dummy", 34.0, 8.0)], schematic)
    assert failures(findings) == []


# REPLICA ROWS

def test_replica_inside_the_row_passes():
    findings = judged("out_replica_inside")
    assert failures(findings) == []
    assert [message for passed, message in findings] == [
        "XMPRA at (9.000, 201.600) sits between XMPO units",
        "XMPRB at (17.000, 201.600) sits between XMPO units",
        "XMPRC at (19.000, 201.600) sits between XMPO units",
        "XMNRA at (16.000, 11.500) sits between XMNO units",
    ]
    code, output = run(CASES / "out_replica_inside.json")
    assert code == 0, output


def test_drawn_output_rows_pass():
    # The positions of the drawn jonbuf_out: four finger groups per output
    # device, a replica unit between each two.
    findings = judged("out_replica_groups")
    assert failures(findings) == []
    assert sum("sits between" in message for passed, message in findings) == 6


def test_replica_beside_the_row_fails():
    assert failures(judged("out_replica_beside")) == ["XMNRA at (16.000, 17.500) is in no row of XMNO"]


def test_replica_at_the_row_end_fails():
    assert failures(judged("out_replica_row_end")) == ["XMPRA at (24.150, 201.600) has no XMPO unit on its right",
                                                       "XMNRA at (25.050, 11.500) has no XMNO unit on its right"]


def test_replica_at_the_left_end_fails():
    units = [("XMPOA", 10.0, 5.0), ("XMPOB", 20.0, 5.0), ("XMPR", 4.0, 5.0)]
    assert failures(placement.replica_findings("XMPR", "XMPO", units)) == [
        "XMPR at (4.000, 5.000) has no XMPO unit on its left"]


@pytest.mark.parametrize("dy, passes", [(0.08, True), (-0.08, True), (0.12, False), (-0.12, False)])
def test_row_tolerance(dy, passes):
    units = [("XMPOA", 10.0, 5.0), ("XMPR", 15.0, 5.0 + dy), ("XMPOB", 20.0, 5.0)]
    [(passed, message)] = placement.replica_findings("XMPR", "XMPO", units)
    assert passed == passes


def test_replica_between_units_of_another_device_fails():
    units = [("XMNOA", 10.0, 5.0), ("XMPR", 15.0, 5.0), ("XMNOB", 20.0, 5.0), ("XMPO", 40.0, 5.0)]
    assert failures(placement.replica_findings("XMPR", "XMPO", units)) == [
        "XMPR at (15.000, 5.000) has no XMPO unit on its left"]


def test_output_without_replica_fails_loudly():
    code, output = run(CASES / "out_output_without_replica.json")
    assert code == 1
    assert "FAIL XMPO is tagged but XMPR is not, so the replica cannot be judged" in output


def test_untagged_output_stage_is_reported_as_not_run():
    code, output = run(CASES / "out_untagged.json")
    assert code == 0, output
    assert "replica placement not run, because jonbuf_out carries no tags yet" in output


def test_partly_tagged_output_stage_fails():
    cell, units = placement.read_units(CASES / "out_replica_inside.json")
    units[0] = (None, *units[0][1:])
    schematic = placement.read_schematic(cell, ROOT / "cells")
    assert "1 untagged MOS unit at (5.000, 11.500)" in failures(placement.judge(cell, units, schematic))


# INPUTS THAT CANNOT BE JUDGED

@pytest.mark.parametrize("case, message", [
    ("garbled", "FAIL not JSON"),
    ("bad_unit", "FAIL unit 0 is not [name, x, y]"),
    ("absent", "FAIL unreadable"),
])
def test_unreadable_units_file_fails(case, message):
    code, output = run(CASES / f"{case}.json")
    assert code == 1
    assert message in output
    assert output.splitlines()[-1] == "placement: fail"


@pytest.mark.parametrize("text", ['[]', '{"cell": "jonbuf_sum"}', '{"cell": 3, "units": []}',
                                  '{"cell": "jonbuf_sum", "units": [["XMNS1A", 1.0]]}',
                                  '{"cell": "jonbuf_sum", "units": [["XMNS1A", true, 1.0]]}',
                                  '{"cell": "jonbuf_sum", "units": [["XMNS1A", NaN, 1.0]]}',
                                  '{"cell": "jonbuf_sum", "units": [[7, 1.0, 1.0]]}'])
def test_malformed_units_are_refused(tmp_path, text):
    path = tmp_path / "units.json"
    path.write_text(text)
    with pytest.raises(placement.PlacementError):
        placement.read_units(path)


def test_cell_without_rules_fails():
    assert placement.judge("jonbuf_bias", [("XMNB", 0.0, 0.0)], {"XMNB"}) == [
        (False, "no placement rules for cell jonbuf_bias")]


def test_missing_schematic_fails(tmp_path):
    code, output = run("--cells", tmp_path, CASES / "sum_abba.json")
    assert code == 1
    assert "FAIL no schematic" in output


def test_schematic_without_the_subcircuit_fails(tmp_path):
    (tmp_path / "jonbuf_sum.spice").write_text("* jonbuf_sum\n.subckt other A B\nXM1 A B B B sg13_lv_nmos\n.ends\n")
    with pytest.raises(placement.PlacementError, match="no subcircuit jonbuf_sum"):
        placement.read_schematic("jonbuf_sum", tmp_path)


# GDS

def device_cell(layout, name, width, height):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    cell.shapes(layout.layer(5, 0)).insert(db.DBox(width / 2 - 0.5, -0.2, width / 2 + 0.5, height + 0.2))
    return cell


def mirror_gds(path, order="ABBA", tags=True, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("jonbuf_sum")
    unit = device_cell(layout, "nmos$1", 4.0, 12.0)
    dummy = device_cell(layout, "nmos$2", 1.0, 12.0)
    tie = layout.create_cell("ptap1")
    tie.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 30, 1))
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(0, -2)))
    count = {"A": 0, "B": 0}
    for index, letter in enumerate(order):
        instance = top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(2.0 + 5.0 * index, 1.0)))
        if tags:
            instance.set_property(1, f"XMNS{'1' if letter == 'A' else '2'}{'AB'[count[letter]]}")
        count[letter] += 1
    for x in (0.0, 22.0):
        top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(x, 1.0))).set_property(1, "dummy")
    if extra:
        extra(layout, top, unit)
    layout.write(str(path))
    return path


def test_gds_units_are_read_at_their_active_centres(tmp_path):
    cell, units = placement.read_gds(mirror_gds(tmp_path / "mirror.gds"))
    assert cell == "jonbuf_sum"
    assert sorted(units) == [("XMNS1A", 4.0, 7.0), ("XMNS1B", 19.0, 7.0), ("XMNS2A", 9.0, 7.0),
                             ("XMNS2B", 14.0, 7.0), ("dummy", 0.5, 7.0), ("dummy", 22.5, 7.0)]


def test_gds_abba_passes_and_aabb_fails(tmp_path):
    code, output = run(mirror_gds(tmp_path / "abba.gds"))
    assert code == 0, output
    assert "XMNS1 and XMNS2 share a centroid: XMNS1 at (11.500, 7.000), XMNS2 at (11.500, 7.000)" in output
    code, output = run(mirror_gds(tmp_path / "aabb.gds", order="AABB"))
    assert code == 1
    assert "FAIL XMNS1 and XMNS2 centroids lie 10.000 um apart" in output


def test_gds_without_tags_fails(tmp_path):
    code, output = run(mirror_gds(tmp_path / "untagged.gds", tags=False))
    assert code == 1
    assert "FAIL 4 untagged MOS units" in output
    assert "FAIL XMNS1 lacks XMNS1A, XMNS1B" in output


def test_gds_units_in_a_rotated_subcell_are_found(tmp_path):
    def nested(layout, top, unit):
        group = layout.create_cell("pair")
        group.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, 0))).set_property(1, "XMNC1")
        top.insert(db.DCellInstArray(group.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(50.0, 0))))

    cell, units = placement.read_gds(mirror_gds(tmp_path / "nested.gds", extra=nested))
    assert ("XMNC1", 44.0, 2.0) in units


def test_gds_doubled_unit_fails(tmp_path):
    def doubled(layout, top, unit):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(30.0, 1.0))).set_property(1, "XMNS2B")

    code, output = run(mirror_gds(tmp_path / "doubled.gds", extra=doubled))
    assert code == 1
    assert "FAIL XMNS2B is placed 2 times" in output


def test_every_file_is_judged(tmp_path):
    code, output = run(tmp_path / "absent.gds", mirror_gds(tmp_path / "abba.gds"))
    assert code == 1
    assert f"{tmp_path / 'absent.gds'}: FAIL no such file" in output
    assert f"{tmp_path / 'abba.gds'}: XMNS1 and XMNS2 share a centroid" in output


@pytest.mark.parametrize("content, message", [
    (b"", "not a GDS stream"),
    (b"garbled text, no stream", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02", "unreadable GDS"),
])
def test_unreadable_gds_fails(tmp_path, content, message):
    path = tmp_path / "broken.gds"
    path.write_bytes(content)
    code, output = run(path)
    assert code == 1
    assert f"FAIL {message}" in output


def test_gds_with_two_top_cells_fails(tmp_path):
    def second_top(layout, top, unit):
        layout.create_cell("loose").shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))

    code, output = run(mirror_gds(tmp_path / "two.gds", extra=second_top))
    assert code == 1
    assert "FAIL 2 top cells" in output


# BUILT LAYOUT
# The layout script is built from a copy, as drawn and with the P pair planted AABB.

def build(script, folder):
    output = folder / "jonbuf_input.gds"
    environment = dict(os.environ, TMPDIR=str(folder),
                       KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-rd", "kit=ihp-sg13g2", "-rd", f"output={output}", "-r", str(script)],
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return output


@pytest.mark.parametrize("planted", [False, True], ids=["drawn", "aabb"])
def test_built_input_pairs(tmp_path, planted):
    script = tmp_path / "jonbuf_input.py"
    shutil.copy(ROOT / "layout" / "jonbuf_input.py", script)
    if planted:
        patch = subprocess.run(["patch", str(script), str(CASES / "input_pair_aabb.patch")],
                               capture_output=True, text=True)
        assert patch.returncode == 0, patch.stdout + patch.stderr
    code, output = run(build(script, tmp_path))
    assert "jonbuf_input, 45 MOS units, 45 tagged" in output
    assert "XMN1 and XMN2 share a centroid" in output
    if planted:
        assert code == 1
        assert "FAIL XMP1 and XMP2 centroids lie 6.120 um apart" in output
    else:
        assert code == 0, output
        assert "XMP1 and XMP2 share a centroid: XMP1 at (21.000, 63.900), XMP2 at (21.000, 63.900)" in output
