# ----------------------------------------------------------------------------
# test_reading.py  reading from code, count and corner MIM values
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reading  # noqa: E402

CA, DW = 2e-15, 0.15
UNIT = 8.794

NETLIST = f"""
* ring_pair
.subckt branch1 ref bit en_b vdd vss
xsw ref bit plate vdd vss switch
xu0 plate vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
.ends branch1
.subckt branch2 ref bit en_b vdd vss
xu0 plate vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xu1 plate vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
.ends branch2
.subckt switch a bit b vdd vss
.ends switch
.subckt cap_dac ref code0 code1 code2 code3 code4 sar step en_b vdd vss
xbase ref vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xbit0 ref code0 en_b vdd vss branch1
xbit1 ref code1 en_b vdd vss branch2
xbit2 ref code2 en_b vdd vss branch2
xbit3 ref code3 en_b vdd vss branch2
xbit4 ref code4 en_b vdd vss branch1
xoffset ref sar en_b vdd vss branch1
xstep ref step en_b vdd vss branch2
.ends cap_dac
.subckt ring_pair sensor code0 code1 code2 code3 code4 sar step en_b vdd vss
xdac ref code0 code1 code2 code3 code4 sar step en_b vdd vss cap_dac
xtest_cap plate vss sky130_fd_pr__cap_mim_m3_1 w=44.57
+ l=44.57
.ends ring_pair
"""


def unit():
    return CA * (UNIT + DW) ** 2


def test_kit_parameters_are_read_with_corner_factor():
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n"
    ca, dw = reading.parse_cap_parameters(text)
    assert ca == pytest.approx(2.23e-15)
    assert dw == pytest.approx(0.245)


def test_kit_parameters_missing_fail():
    with pytest.raises(reading.ReadingError):
        reading.parse_cap_parameters(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(reading.ReadingError):
        reading.kit_cap_parameters("nominal", "/nonexistent")


def test_unit_mim_is_160_ff():
    assert reading.mim_capacitance(UNIT, UNIT, CA, DW) == pytest.approx(160e-15, rel=1e-3)


def test_terms_follow_the_branch_controls():
    terms = reading.dac_terms(NETLIST, CA, DW)
    assert terms["code0"] == pytest.approx(unit())
    assert terms["code1"] == pytest.approx(2 * unit())
    assert terms["code4"] == pytest.approx(unit())
    assert terms["step"] == pytest.approx(2 * unit())
    assert terms["base"] == pytest.approx(CA * (27.24 + DW) ** 2)
    assert terms["test"] == pytest.approx(CA * (44.57 + DW) ** 2)


def test_reading_weighs_bits_in_order():
    terms = {"base": 1.5e-12, "code0": 1e-15, "code1": 2e-15, "code2": 4e-15, "code3": 8e-15, "code4": 16e-15, "step": 300e-15}
    assert reading.reading(1, 0, terms) == pytest.approx(1.501e-12)
    assert reading.reading(16, 0, terms) == pytest.approx(1.516e-12)
    assert reading.reading(0, 64, terms) == pytest.approx(1.65e-12)
    assert reading.reading(0, 128, terms) == pytest.approx(1.8e-12)
    with pytest.raises(reading.ReadingError):
        reading.reading(32, 0, terms)
    with pytest.raises(reading.ReadingError):
        reading.reading(0, 129, terms)


def test_error_sign_and_power():
    terms = reading.dac_terms(NETLIST, CA, DW)
    values = {"ready": 1, "fault": 0, "range_flag": 0, "code": 0, "count": 0, "t_start": 1e-4, "t_ready": 5.1e-3,
              "charge_c": 5e-9, "supply_v": 1.8, "test_mode": 0, "csense": terms["base"] - 10e-15}
    found = reading.figures(values, terms, 0.25)
    assert found["error_ff"] == pytest.approx(10)
    assert found["time_ms"] == pytest.approx(5.0)
    assert found["power_uw"] == pytest.approx(1.8 * 5e-9 / 10e-3 * 1e6 + 0.25)


def test_test_mode_error_against_test_capacitor():
    terms = reading.dac_terms(NETLIST, CA, DW)
    values = {"ready": 1, "fault": 0, "range_flag": 0, "code": 31, "count": 128, "t_start": 0, "t_ready": 1e-3,
              "charge_c": 0, "supply_v": 1.8, "test_mode": 1}
    found = reading.figures(values, terms, 0)
    expected = terms["base"] + 8 * unit() + terms["step"]
    assert found["test_error_pct"] == pytest.approx(100 * (expected - terms["test"]) / terms["test"])
    assert "error_ff" not in found


@pytest.mark.parametrize("flag, level", [("ready", 0), ("fault", 1), ("range_flag", 1)])
def test_no_figure_with_a_flag_alone(flag, level):
    terms = reading.dac_terms(NETLIST, CA, DW)
    values = {"ready": 1, "fault": 0, "range_flag": 0, "code": 15, "count": 43, "t_start": 0, "t_ready": 3e-3,
              "charge_c": 1e-9, "supply_v": 1.8, "test_mode": 0, "csense": 4e-12}
    assert "error_ff" in reading.figures(values, terms, 0)
    values[flag] = level
    assert reading.figures(values, terms, 0) == {}
    values["test_mode"] = 1
    assert reading.figures(values, terms, 0) == {}


@pytest.mark.parametrize("ready, fault, range_flag, count, below, above", [
    (1, 0, 1, 0, 1, 0),
    (1, 0, 1, 128, 0, 1),
    (1, 1, 0, 0, 1, 1),
    (1, 0, 0, 0, 0, 0),
    (1, 0, 0, 128, 0, 0),
    (1, 0, 1, 64, 0, 0),
    (0, 1, 1, 0, 0, 0),
])
def test_span_flags_need_the_right_end(ready, fault, range_flag, count, below, above):
    values = {"ready": ready, "fault": fault, "range_flag": range_flag, "count": count}
    assert reading.span_flags(values) == {"flag_below": below, "flag_above": above}


def test_branch_on_two_controls_fails():
    text = NETLIST.replace("xbit0 ref code0 en_b", "xbit0 ref code0 sar")
    with pytest.raises(reading.ReadingError):
        reading.dac_terms(text, CA, DW)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(reading.ReadingError):
        reading.main(["reading.py", str(tmp_path)])
    (tmp_path / "run.log").write_text("code = 3\ncount = garbled\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(reading.ReadingError):
        reading.main(["reading.py", str(tmp_path)])
    with pytest.raises(reading.ReadingError):
        reading.dac_terms(".subckt other a b\n.ends\n", CA, DW)


def test_units_outside_their_branch_are_found_by_plate():
    text = f"""
.subckt cap_dac_branch common plate bit en_b vdd vss units=1
.ends cap_dac_branch
.subckt cap_dac ref code0 code1 code2 code3 code4 sar step en_b vdd vss
xbase ref vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xbranch0 ref plate0 code0 en_b vdd vss cap_dac_branch units=1
xu0 plate0 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xbranch1 ref plate1 code1 en_b vdd vss cap_dac_branch units=2
xu1a plate1 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xu1b plate1 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xbranch2 ref plate2 code2 en_b vdd vss cap_dac_branch units=1
xu2 plate2 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xbranch3 ref plate3 code3 en_b vdd vss cap_dac_branch units=1
xu3 plate3 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xbranch4 ref plate4 code4 en_b vdd vss cap_dac_branch units=1
xu4 plate4 vss sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT}
xbranch_sar ref plate_sar sar en_b vdd vss cap_dac_branch units=1
xoffset plate_sar vss sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xbranch_step ref plate_step step en_b vdd vss cap_dac_branch units=1
xstep plate_step vss sky130_fd_pr__cap_mim_m3_1 w=12.095 l=12.095
.ends cap_dac
.subckt ring_pair sensor
xdac ref code0 code1 code2 code3 code4 sar step en_b vdd vss cap_dac
xtest_cap plate vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends ring_pair
"""
    terms = reading.dac_terms(text, CA, DW)
    assert terms["code1"] == pytest.approx(2 * unit())
    assert terms["code0"] == pytest.approx(unit())
    assert terms["step"] == pytest.approx(CA * (12.095 + DW) ** 2)
    assert terms["sar"] == pytest.approx(CA * (6.175 + DW) ** 2)
    assert terms["base"] == pytest.approx(CA * (27.24 + DW) ** 2)
    stray = text.replace("xu3 plate3 vss", "xu3 plate9 vss")
    with pytest.raises(reading.ReadingError):
        reading.dac_terms(stray, CA, DW)


def test_split_test_capacitor_sums_its_units():
    circuits = Path(__file__).resolve().parents[1] / "circuits"
    text = "\n".join((circuits / name).read_text() for name in ("cco.sp", "cap_dac.sp", "ring_pair.sp"))
    terms = reading.dac_terms(text, CA, DW)
    assert terms["test"] == pytest.approx(4 * CA * (22.21 + DW) ** 2)
    assert terms["test"] == pytest.approx(CA * (44.57 + DW) ** 2, rel=1e-4)
    assert terms["code4"] == pytest.approx(16 * CA * (8.795 + DW) ** 2)


# ---------------------------------------------------------------- valley count
def frame_vcd(bits, extra_lines=""):
    """A dump of one delta-sigma pass: en rises, then each valley samples the next bit."""
    lines = ["$timescale 100ns $end", "$scope module top $end",
             "$var wire 1 ! en $end", "$var wire 1 $ ring_clk $end", "$var wire 1 # pd_q $end",
             "$var wire 5 % code $end", "$upscope $end", "$enddefinitions $end", "#0", "0!", "1$", "0#",
             "b00000 %", "#10", "1!"]
    tick = 20
    for bit in bits:
        lines += [f"#{tick}", f"{bit}#", f"#{tick + 5}", "0$", f"#{tick + 10}", "1$"]
        tick += 20
    return "\n".join(lines) + "\n" + extra_lines


def test_valley_ones_skips_the_start_decisions():
    bits = [1] * 8 + [1, 0, 0] * 42 + [1, 1] + [1] * 4
    changes = reading.vcd_changes(frame_vcd(bits), ("en", "ring_clk", "pd_q"))
    assert reading.valley_ones(changes) == 44


def test_valley_ones_takes_the_level_before_the_edge():
    bits = [0] * 8 + [1] * 128
    changes = reading.vcd_changes(frame_vcd(bits), ("en", "ring_clk", "pd_q"))
    assert reading.valley_ones(changes) == 128
    flipped = reading.vcd_changes(frame_vcd([1 - bit for bit in bits]), ("en", "ring_clk", "pd_q"))
    assert reading.valley_ones(flipped) == 0


def test_short_pass_fails():
    changes = reading.vcd_changes(frame_vcd([1] * 100), ("en", "ring_clk", "pd_q"))
    with pytest.raises(reading.ReadingError):
        reading.valley_ones(changes)


def test_missing_signal_and_garbled_dump_fail():
    with pytest.raises(reading.ReadingError):
        reading.vcd_changes(frame_vcd([1] * 136), ("en", "ring_clk", "pd_q", "fire"))
    with pytest.raises(reading.ReadingError):
        reading.vcd_changes(frame_vcd([1] * 136, "#12x\n"), ("en", "ring_clk", "pd_q"))
    with pytest.raises(reading.ReadingError):
        reading.vcd_changes(frame_vcd([1] * 136, "?!\n"), ("en", "ring_clk", "pd_q"))
