# ----------------------------------------------------------------
# test_agreement.py  known-answer tests of the agreement bench
# ----------------------------------------------------------------

import importlib.util
import math
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "agreement.py"
specification = importlib.util.spec_from_file_location("agreement_bench", SCRIPT)
agreement = importlib.util.module_from_spec(specification)
specification.loader.exec_module(agreement)

TERMS = {"base": 1.5e-12, "code0": 0.16e-12, "code1": 0.32e-12, "code2": 0.64e-12, "code3": 1.28e-12,
         "code4": 2.56e-12, "sar": 0.08e-12, "step": 0.3e-12, "test": 4e-12}
CLEAN = {"ready": 1.0, "fault": 0.0, "range_flag": 0.0, "code": 15.0, "count": 64.0}


# ---------------------------------------------------------------- frac_error
@pytest.mark.parametrize("first, second", [(4.05e-12, 4.047e-12), (4.047e-12, 4.05e-12)])
def test_either_order_gives_the_same_fraction(first, second):
    assert agreement.fraction_error(first, second, TERMS["step"]) == pytest.approx(0.01, rel=1e-9)


def test_equal_readings_agree():
    assert agreement.fraction_error(4.05e-12, 4.05e-12, TERMS["step"]) == 0


@pytest.mark.parametrize("step", [0.0, -0.3e-12, math.nan])
def test_fraction_needs_a_step(step):
    with pytest.raises(agreement.AgreementError):
        agreement.fraction_error(4.05e-12, 4.047e-12, step)


# ---------------------------------------------------------------- transistor result
def test_clean_result_gives_code_and_count():
    assert agreement.transistor_result(CLEAN) == (15, 64)


@pytest.mark.parametrize("change", [{"fault": 1.0}, {"range_flag": 1.0}, {"ready": 0.0}])
def test_flagged_or_unfinished_result_fails(change):
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_result({**CLEAN, **change})


@pytest.mark.parametrize("name", sorted(CLEAN))
def test_missing_result_fails(name):
    values = {key: value for key, value in CLEAN.items() if key != name}
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_result(values)


# ---------------------------------------------------------------- input
def test_sensor_sits_at_half_a_step():
    assert agreement.sensor_value(TERMS) == pytest.approx(1.5e-12 + 15 * 0.16e-12 + 0.15e-12, rel=1e-12)


def test_residue_outside_the_window_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.sensor_value({**TERMS, "step": 0.5e-12})


# ---------------------------------------------------------------- decks
def test_core_loses_its_includes():
    text = "* core\n.include ring_pair.sp\n.include phase_detector.sp\n.subckt riccap_core a b\n.ends riccap_core\n"
    assert agreement.core_netlist(text).splitlines() == ["* core", ".subckt riccap_core a b", ".ends riccap_core"]
    with pytest.raises(agreement.AgreementError):
        agreement.core_netlist("* core\n.include ring_pair.sp\n")


def test_conversion_deck_takes_corner_and_input():
    text = (pathlib.Path(__file__).resolve().parent.parent / agreement.CONVERSION_DECK).read_text()
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.6"}
    deck = agreement.conversion_deck(text, environment, 4.05e-12, "project").splitlines()
    assert ".param csense = 4.05e-12" in deck and ".param vdd = 1.6" in deck
    assert ".param test_mode = 0" in deck and ".param shorted = 0" in deck
    start = deck.index(".include header.spice")
    assert deck[start:start + 4] == [".include header.spice", ".include cells.spice",
                                     f".include {agreement.STANDARD_CELLS}", ".include riccap_core.sp"]
    assert not any(line.lstrip().lower().startswith(".lib") for line in deck)
    assert any("project/build/rtl/riccap_cosim.vvp" in line for line in deck)
