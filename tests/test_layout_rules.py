import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402

SCRIPT = ROOT / "scripts" / "layout_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "layout_rules" / "make_cases.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]
COUNT = re.compile(r"^(\S+): (\S+) (\d+) violations?\b")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, result.stdout


def counts(output):
    found = {}
    for line in output.splitlines():
        match = COUNT.match(line)
        if match:
            found[match[2]] = int(match[3])
    return found


def expect(only=None, count=1):
    table = dict.fromkeys(RULES, 0)
    if only:
        table[only] = count
    return table


# PASSING LAYOUTS

@pytest.mark.parametrize("case", ["clean", "metal1_rule", "metal1_narrow", "metal1_short_run", "metal3_rule",
                                  "metal3_narrow", "metal2_wide_rule", "metal2_medium", "metal2_wide_short_run",
                                  "topmetal2_rule", "topmetal2_short_run"])
def test_layout_within_the_rules_passes(cases, case):
    code, output = run(cases / f"{case}.gds")
    assert code == 0, output
    assert counts(output) == expect()
    assert output.splitlines()[-1] == "layout rules: pass"


# VIOLATIONS

@pytest.mark.parametrize("case, rule", [
    ("latchup_far", "LU.b"),
    ("latchup_partial", "LU.b"),
    ("latchup_well_tie", "LU.b"),
    ("metal1_close", "M1.e"),
    ("metal3_close", "M3.e"),
    ("metal2_wide_close", "M2.f"),
    ("topmetal2_close", "TM2.bR"),
])
def test_violation_is_caught_by_its_rule(cases, case, rule):
    code, output = run(cases / f"{case}.gds")
    assert code == 1, output
    assert counts(output) == expect(rule)
    assert output.splitlines()[-1] == "layout rules: fail"


def test_partial_violation_is_located_beyond_the_reach(cases):
    code, output = run(cases / "latchup_partial.gds")
    location = re.search(r"LU\.b 1 violation at \(([-\d.]+), ([-\d.]+)\)", output)
    # The strip runs from 5 to 35 um beside the tie, so the uncovered part spans 20 to 35 um.
    assert float(location[1]) == pytest.approx(29.5, abs=0.01)
    assert float(location[2]) == pytest.approx(0.5, abs=0.01)


def test_every_file_is_judged(cases):
    code, output = run(cases / "clean.gds", cases / "metal1_close.gds")
    assert code == 1
    assert f"{cases / 'clean.gds'}: LU.b 0 violations" in output
    assert f"{cases / 'metal1_close.gds'}: M1.e 1 violation at" in output


# INPUTS THAT CANNOT BE JUDGED

@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("garbled", "not a GDS stream"),
    ("truncated", "unreadable GDS"),
    ("two_tops", "2 top cells"),
    ("no_activ", "LU.b not measured"),
    ("no_metal", "wide-metal spacing not measured"),
])
def test_layout_that_cannot_be_judged_fails(cases, case, message):
    code, output = run(cases / f"{case}.gds")
    assert code == 1, output
    assert message in output
    assert output.splitlines()[-1] == "layout rules: fail"


def test_named_top_cell_is_judged(cases):
    code, output = run("--top", "second", cases / "two_tops.gds")
    assert code == 0, output
    assert counts(output) == expect()


def test_unknown_top_cell_fails(cases):
    code, output = run("--top", "third", cases / "two_tops.gds")
    assert code == 1
    assert "no cell named third" in output


# RULE VALUES
# Each wide-metal rule is measured on line pairs built here from the kit's own
# values, so a changed width, run or space in SPACING_RULES fails at least one
# case. The lines are 20 nm off each threshold.

KIT_RULES = {  # rule: layer, width above, run above, space (um)
    "M1.e": ("Metal1", 0.3, 1.0, 0.22),
    "M1.f": ("Metal1", 10.0, 10.0, 0.6),
    **{f"M{n}.e": (f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)},
    **{f"M{n}.f": (f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)},
    "TM2.bR": ("TopMetal2", 5.0, 50.0, 5.0),
}
MARGIN = 0.02


# Two vertical lines, their facing edges space apart, side by side over run.
def flagged(layer, first, second, space, run, length):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    shapes = cell.shapes(layout.layer(*layout_rules.METALS[layer]))
    shapes.insert(db.DBox(0, 0, first, length))
    offset = length - run
    shapes.insert(db.DBox(first + space, offset, first + space + second, offset + length))
    return {rule: layout_rules.spacing(layout, cell, rule_layer, width, rule_run, rule_space)[0]
            for rule, rule_layer, width, rule_run, rule_space in layout_rules.SPACING_RULES}


def only(rule=None):
    table = dict.fromkeys(KIT_RULES, 0)
    if rule:
        table[rule] = 1
    return table


def test_every_wide_metal_rule_is_measured():
    assert [rule for rule, *values in layout_rules.SPACING_RULES] == list(KIT_RULES)


@pytest.mark.parametrize("rule", KIT_RULES)
def test_wide_lines_inside_the_space_are_flagged(rule):
    layer, width, run, space = KIT_RULES[rule]
    wide = width + MARGIN
    assert flagged(layer, wide, wide, space - MARGIN, run + MARGIN, run + MARGIN) == only(rule)


@pytest.mark.parametrize("rule", KIT_RULES)
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_left", "wide_right"])
def test_one_wide_line_is_enough(rule, wide_first):
    layer, width, run, space = KIT_RULES[rule]
    wide, narrow = width + MARGIN, min(width, 0.3) - MARGIN
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    assert flagged(layer, first, second, space - MARGIN, run + MARGIN, run + MARGIN) == only(rule)


@pytest.mark.parametrize("rule", KIT_RULES)
def test_wide_lines_at_the_space_pass(rule):
    layer, width, run, space = KIT_RULES[rule]
    wide = width + MARGIN
    assert flagged(layer, wide, wide, space, run + MARGIN, run + MARGIN) == only()


@pytest.mark.parametrize("rule", KIT_RULES)
@pytest.mark.parametrize("below", [MARGIN, 0], ids=["under", "at"])
def test_lines_not_wider_than_the_threshold_pass(rule, below):
    layer, width, run, space = KIT_RULES[rule]
    narrow = width - below
    assert flagged(layer, narrow, narrow, space - MARGIN, run + MARGIN, run + MARGIN) == only()


@pytest.mark.parametrize("rule", KIT_RULES)
@pytest.mark.parametrize("below", [MARGIN, 0], ids=["under", "at"])
def test_runs_not_longer_than_the_threshold_pass(rule, below):
    layer, width, run, space = KIT_RULES[rule]
    wide = width + MARGIN
    assert flagged(layer, wide, wide, space - MARGIN, run - below, run + 1.0) == only()
