import functools
import math
import re
import shutil
from pathlib import Path

import pytest

from scripts.measure import MeasureError
from scripts.measure import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
HEADER = CASES / "header.spice"



def needs(tool):
    """A test that needs a tool fails where the tool is missing, rather than being skipped."""
    def mark(test):
        @functools.wraps(test)
        def checked(*args, **kwargs):
            assert shutil.which(tool), f"{tool} is not on PATH"
            return test(*args, **kwargs)
        return checked
    return mark


needs_ngspice = needs("ngspice")
needs_openvaf = needs("openvaf")

BLOCK_FIGURES = {
    "iqo_ua": 270.0, "vbias_v": 0.36, "gm1_us": 650.0, "r1_mohm": 0.87, "csum_pf": 0.13, "cout_gp_pf": 0.5,
    "gm1_low_us": 630.0, "gm1_high_us": 750.0, "cf_pf": 0.07, "gf_us": 0.0, "ccn_pf": 3.2, "rzn_kohm": 0.2, "hcn_ratio": 0.98,
    "ccp_pf": 3.1, "rzp_kohm": 1.5, "hcp_ratio": 0.93, "gm2_ms": 7.2, "r2_kohm": 4.4, "cout_out_pf": 3.5,
    "i1max_rise_ua": 70.0, "i1max_fall_ua": 66.0, "iq_ua": 522.0, "swing_low_mv": 13.0, "swing_high_mv": 12.0,
    "offset_mid_mv": 0.34,
}
WIRES = {"GP": 40e-15, "OUT": 40e-15}
MILLER_FIGURES = ["ccn_pf", "rzn_kohm", "hcn_ratio", "ccp_pf", "rzp_kohm", "hcp_ratio"]


# PRINTED FIGURES

def test_printed_reads_each_name():
    log = "Doing analysis\ngm1_us = 6.45e+02\nrise_peak_a         =  7.0e-05 from=  1.0e-06 to=  2.0e-06\n"
    assert model.printed(log, ["gm1_us", "rise_peak_a"], "deck") == {"gm1_us": 645.0, "rise_peak_a": 7e-5}


def test_printed_refuses_a_missing_figure():
    with pytest.raises(MeasureError, match="cc_pf"):
        model.printed("gm1_us = 6.45e+02\n", ["gm1_us", "cc_pf"], "deck")


def test_printed_refuses_a_garbled_value():
    with pytest.raises(MeasureError):
        model.printed("gm1_us = 6.4x5e+02\n", ["gm1_us"], "deck")


def test_printed_refuses_a_figure_printed_twice():
    with pytest.raises(MeasureError, match="twice"):
        model.printed("gm1_us = 645\ngm1_us = 650\n", ["gm1_us"], "deck")


# UGF ERROR

def test_ugf_error_takes_the_transistors_as_reference():
    assert model.ugf_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.ugf_error_pct(10.0, 11.0) == pytest.approx(100 / 11)


def test_ugf_error_is_positive_for_a_low_model():
    assert model.ugf_error_pct(8.0, 10.0) == pytest.approx(20.0)


def test_ugf_error_refuses_a_missing_crossing():
    with pytest.raises(MeasureError):
        model.ugf_error_pct(0.0, 10.0)
    with pytest.raises(MeasureError):
        model.ugf_error_pct(10.0, -1.0)


# PARAMETERS

def test_parameters_convert_units_and_add_the_wire_loads():
    values = model.parameters(BLOCK_FIGURES, WIRES, 1.2)
    assert values["gm1"] == pytest.approx(650e-6)
    assert values["r1"] == pytest.approx(0.87e6)
    assert values["ccn"] == pytest.approx(3.2e-12)
    assert values["hcn"] == pytest.approx(0.98)
    assert values["rzn"] == pytest.approx(200)
    assert values["ccp"] == pytest.approx(3.1e-12)
    assert values["hcp"] == pytest.approx(0.93)
    assert values["rzp"] == pytest.approx(1500)
    assert values["c1"] == pytest.approx(0.63e-12 + 40e-15)
    assert values["c2"] == pytest.approx(3.5e-12 + 40e-15)
    assert values["vos"] == pytest.approx(0.34e-3)
    assert values["swing_high"] == pytest.approx(12e-3)
    assert values["rbias"] == pytest.approx(36e3)
    assert (values["level_low"], values["level_high"]) == pytest.approx((0.2, 1.0))


def test_parameters_refuse_a_negative_output_resistance():
    with pytest.raises(MeasureError, match="r2_kohm"):
        model.parameters(BLOCK_FIGURES | {"r2_kohm": -3.9}, WIRES, 1.2)


@pytest.mark.parametrize("name", ["ccn_pf", "hcn_ratio", "ccp_pf", "hcp_ratio"])
def test_parameters_refuse_a_miller_branch_of_the_wrong_sign(name):
    with pytest.raises(MeasureError, match=name):
        model.parameters(BLOCK_FIGURES | {name: -BLOCK_FIGURES[name]}, WIRES, 1.2)


@pytest.mark.parametrize("name", MILLER_FIGURES)
def test_blocks_log_lacking_a_miller_figure_fails(name):
    names = model.DECKS["blocks_ac"][1]
    log = "".join(f"{other} = 1.0\n" for other in names if other != name)
    with pytest.raises(MeasureError, match=rf"does not print {name}\b"):
        model.printed(log, names, "the blocks_ac deck")


@pytest.mark.parametrize("name", MILLER_FIGURES)
def test_blocks_log_with_a_garbled_miller_figure_fails(name):
    names = model.DECKS["blocks_ac"][1]
    log = "".join(f"{other} = {'nan' if other == name else '1.0'}\n" for other in names)
    with pytest.raises(MeasureError, match=name):
        model.printed(log, names, "the blocks_ac deck")


def test_series_resistors_below_zero_are_taken_as_zero():
    values = model.parameters(BLOCK_FIGURES | {"rzn_kohm": -1e-4, "rzp_kohm": -2e-4}, WIRES, 1.2)
    assert (values["rzn"], values["rzp"]) == (0.0, 0.0)


def test_wire_loads_read_the_core():
    text = "XCOMP VSS OUT GP jonbuf_comp\nCW1 GP VSS 40f\nCW2 OUT VSS 50f\nCW3 DPA VSS 20f\n"
    assert model.wire_loads(text) == {"GP": pytest.approx(40e-15), "OUT": pytest.approx(50e-15)}


def test_wire_loads_refuse_a_core_without_them():
    with pytest.raises(MeasureError):
        model.wire_loads("CW1 GP VSS 40f\n")


def test_deck_without_a_title_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x\n")
    with pytest.raises(MeasureError, match="title"):
        model.with_includes(deck, ["header.spice"])


# CORE WITH AMMETERS

def instances(text, subckt):
    body = re.search(rf"(?ims)^\.subckt {subckt}\b.*?^\.ends", text)[0]
    return {line.split()[0].upper(): line.split()[1:] for line in body.splitlines() if re.match(r"(?i)^[xc]", line)}


def test_probed_core_equals_the_core():
    core = instances((ROOT / "cells" / "jonbuf.spice").read_text(), "jonbuf_core")
    probed = instances((ROOT / "benches" / "model" / "core_probed.sp").read_text(), "jonbuf_core_probed")
    renamed = {"GP_SUM": "GP", "DPB_COMP": "DPB", "DNB_COMP": "DNB", "GP_OUT": "GP", "OUT_COMP": "OUT", "OUT_OUT": "OUT", "VDDO": "VDD"}
    probed = {name: [renamed.get(node.upper(), node.upper()) for node in nodes] for name, nodes in probed.items()}
    core = {name: [node.upper() for node in nodes] for name, nodes in core.items()}
    # The core's VSSO pin is VSS in the top cell.
    core = {name: ["VSS" if node == "VSSO" else ("VDD" if node == "VDDO" else node) for node in nodes]
            for name, nodes in core.items()}
    assert probed == core


def test_psrr_core_with_the_miller_capacitor_on_gp_differs_in_the_compensation_alone():
    core = instances((ROOT / "cells" / "jonbuf.spice").read_text(), "jonbuf_core")
    variant = instances((ROOT / "benches" / "datasheet" / "psrr_gp.sp").read_text(), "jonbuf_core_gp")
    core = {name: ["VSS" if node == "VSSO" else ("VDD" if node == "VDDO" else node) for node in nodes] for name, nodes in core.items()}
    assert core.pop("XCOMP") == ["VSS", "OUT", "DPB", "DNB", "PCAS", "PCASF", "jonbuf_comp"]
    assert core.pop("CW14") == ["PCASF", "VSS", "40f"]
    core["XSUM"] = ["PCAS" if node == "PCASF" else node for node in core["XSUM"]]
    assert variant.pop("XCC") == ["OUT", "CZ", "cap_cmim", "w=62u", "l=62u"]
    assert variant.pop("XRZ") == ["CZ", "GP", "VSS", "rppd", "w=2u", "l=0.5u"]
    assert variant == core


# DECKS ON KNOWN CIRCUITS

@needs_ngspice
def test_block_algebra_recovers_a_linear_core(tmp_path):
    deck = (ROOT / "benches" / "model" / "blocks_ac.sp").read_text()
    deck = deck.replace(".include benches/model/core_probed.sp", f'.include "{CASES / "linear_core.sp"}"')
    assert str(CASES) in deck
    source = tmp_path / "blocks_ac.sp"
    source.write_text(deck)
    names = model.DECKS["blocks_ac"][1]
    found = model.simulate("blocks_ac", model.with_includes(source, [HEADER]), tmp_path, names)
    expected = {"gm1_us": 650, "gm1_low_us": 650, "gm1_high_us": 650, "r1_mohm": 1 / (1 + 0.01), "csum_pf": 0.13, "cout_gp_pf": 0.5, "cf_pf": 0.07,
                "gf_us": 0.02, "ccn_pf": 3.2, "rzn_kohm": 0.2, "hcn_ratio": 1.15e-3 * 833.33, "ccp_pf": 2.4, "rzp_kohm": 1.5,
                "hcp_ratio": 0.6e-3 * 1.5e3, "gm2_ms": 7, "r2_kohm": 4.4, "cout_out_pf": 3}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


# ccn and ccp must be positive, so a branch left out takes 1 aF.
@needs_ngspice
@needs_openvaf
@pytest.mark.parametrize("miller", [
    {"ccn": 10e-12, "hcn": 1.0, "ccp": 1e-18, "hcp": 1.0},
    {"ccn": 1e-18, "hcn": 1.0, "ccp": 10e-12, "hcp": 0.5},
    {"ccn": 6e-12, "hcn": 0.5, "ccp": 4e-12, "hcp": 1.0},
], ids=["dpb", "dnb_half_share", "split"])
def test_one_pole_model_crosses_at_gm1_over_the_carried_miller_capacitance(miller, tmp_path):
    values = model.parameters(BLOCK_FIGURES, WIRES, 1.2) | miller | {
        "gm1": 100e-6, "gm1_low": 100e-6, "gm1_high": 100e-6, "r1": 1e6, "rzn": 0.0, "rzp": 0.0,
        "c1": 0.0, "c2": 0.0, "cf": 0.0, "gf": 0.0,
        "gm2": 1.0, "r2": 1e3}
    carried = miller["hcn"] * miller["ccn"] + miller["hcp"] * miller["ccp"]
    found = model.run_model(tmp_path, HEADER, model.model_card(values))
    assert found["defaulted"] == 0
    assert found["ugf_mhz"] == pytest.approx(100e-6 / (2 * math.pi * carried) / 1e6, rel=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(100e-6 * 1e6 * 1.0 * (1e3 * 2e3 / 3e3)), abs=0.1)
    assert 85 < found["pm_deg"] <= 90.5


@needs_ngspice
def test_failed_deck_is_refused(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text("* broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="failed"):
        model.simulate("broken", model.with_includes(source, [HEADER]), tmp_path, ["x"])


# CARD AGAINST THE MODEL
# The model has no usable default: each parameter defaults to a value outside
# its range, so a card that leaves an entry out must fail the bench, both in
# the bench's own check and in the simulator.

PARAMETERS = model.model_parameters()
UGF_ENTRIES = ["gm1", "ccn", "hcn", "ccp", "hcp", "gm2", "r1", "r2"]  # those that set the loop gain and its crossing


def full_card():
    return model.model_card(model.parameters(BLOCK_FIGURES, WIRES, 1.2))


def without(card, name):
    lines = [line for line in card.splitlines(keepends=True) if not line.startswith(f"+ {name}=")]
    assert len(lines) == len(card.splitlines()) - 1, name
    return "".join(lines)


def test_the_bench_fills_every_model_parameter():
    assert set(model.parameters(BLOCK_FIGURES, WIRES, 1.2)) == set(PARAMETERS)
    assert set(UGF_ENTRIES) <= set(PARAMETERS)


def test_model_counts_every_parameter_it_declares():
    text = model.MODEL.read_text()
    counted = re.findall(r"!\$param_given\((\w+)\)", text)
    assert sorted(counted) == sorted(PARAMETERS)


def test_model_has_no_usable_default():
    declarations = re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)\s*=\s*([^;]*);", model.MODEL.read_text())
    assert [name for name, _ in declarations] == PARAMETERS
    for name, rest in declarations:
        default, _, bounds = rest.partition(" from ")
        assert default.strip() == "`UNSET", name
        assert bounds.startswith(("(0:", "[0:")) or "exclude `UNSET" in bounds, name


def test_card_entries_read_back():
    values = model.parameters(BLOCK_FIGURES, WIRES, 1.2)
    entries = model.card_entries(full_card())
    assert list(entries) == PARAMETERS
    for name, value in values.items():
        assert entries[name] == pytest.approx(value, rel=1e-6), name


def test_full_card_passes_the_check():
    model.check_card(full_card())


def test_stored_records_card_passes_the_check():
    model.check_card((ROOT / "tests" / "cases" / "records" / "jonbuf_model.spice").read_text())


@pytest.mark.parametrize("name", PARAMETERS)
def test_card_lacking_an_entry_fails_the_bench(name, tmp_path):
    with pytest.raises(MeasureError, match=rf"lacks {name}\b"):
        model.run_model(tmp_path, HEADER, without(full_card(), name))
    assert not (tmp_path / "model_ac" / "jonbuf_model.spice").exists()


def test_card_with_an_unknown_entry_fails_the_bench(tmp_path):
    with pytest.raises(MeasureError, match="knees"):
        model.run_model(tmp_path, HEADER, full_card() + "+ knees=2e-3\n")


@pytest.mark.parametrize("card", [
    "+ gm1=1e-3\n",
    ".model jonbuf_model jonbuf\n+ gm1=1e-3\n+ gm1=2e-3\n",
    ".model jonbuf_model jonbuf\n+ gm1 1e-3\n",
    ".model jonbuf_model jonbuf\n+ gm1=fast\n",
])
def test_garbled_card_fails(card):
    with pytest.raises(MeasureError):
        model.card_entries(card)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "ngspice or openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("compiled")
    return model.compile_model(folder)


def model_deck_on(card, osdi, folder):
    """The model deck on a card written as it stands, past the bench's own check of the card."""
    (folder / "model_ac").mkdir(parents=True)
    shutil.copy(osdi, folder / "model_ac" / "jonbuf.osdi")
    (folder / "model_ac" / "jonbuf_model.spice").write_text(card)
    return model.simulate_model(folder, HEADER)


def test_full_card_runs_with_nothing_defaulted(compiled, tmp_path):
    found = model_deck_on(full_card(), compiled, tmp_path)
    assert found["defaulted"] == 0
    assert found["ugf_mhz"] > 0


@pytest.mark.parametrize("name", PARAMETERS)
def test_compiled_model_stops_on_a_card_lacking_an_entry(name, compiled, tmp_path):
    with pytest.raises(MeasureError, match=rf"\b{name}\b.*left out of the card"):
        model_deck_on(without(full_card(), name), compiled, tmp_path)


@needs_ngspice
@needs_openvaf
@pytest.mark.parametrize("name", UGF_ENTRIES)
def test_defaulted_entry_is_refused_even_with_a_usable_default(name, tmp_path):
    # A model copy whose parameter falls back to a typical value again: only the
    # model's own count of defaulted entries can then fail the bench.
    typical = {"gm1": "650e-6", "ccn": "3.2e-12", "hcn": "0.98", "ccp": "3.2e-12", "hcp": "0.93", "gm2": "7e-3", "r1": "0.87e6",
               "r2": "4.4e3"}[name]
    text = model.MODEL.read_text()
    declaration = re.compile(rf"(parameter real {name} = )`UNSET")
    assert declaration.search(text), name
    source = tmp_path / "typical.va"
    source.write_text(declaration.sub(rf"\g<1>{typical}", text))
    osdi = model.compile_model(tmp_path / "build", source)
    with pytest.raises(MeasureError, match="1 card entries left at their defaults"):
        model_deck_on(without(full_card(), name), osdi, tmp_path / "run")
