# ----------------------------------------------------------------
# test_transfer_curve.py  parsing of transfer curve runs
# ----------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "transfer_curve.py"
specification = importlib.util.spec_from_file_location("transfer_curve", SCRIPT)
transfer = importlib.util.module_from_spec(specification)
specification.loader.exec_module(transfer)

LINE = "sensor 2.000000 code 2 count 82 range 0 fault 0 ready_us 1807.349"


# ---------------------------------------------------------------- testbench lines
def test_line():
    assert transfer.parse_line(LINE) == {"sensor_pf": 2.0, "code": 2, "count": 82, "range": 0, "fault": 0,
                                         "ready_us": 1807.349}


@pytest.mark.parametrize("line", [
    LINE.replace(" ready_us 1807.349", ""),
    LINE.replace("count 82 ", ""),
    LINE.replace("range 0", "range"),
    LINE.replace("code 2", "code 40"),
])
def test_line_with_a_missing_or_bad_field_fails(line):
    with pytest.raises(transfer.TransferError):
        transfer.parse_line(line)


def test_log_must_end_and_match_its_list():
    text = f"{LINE}\nconversions = 1\n"
    assert transfer.parse_log(text, [2.0])[0]["count"] == 82
    with pytest.raises(transfer.TransferError):
        transfer.parse_log(LINE + "\n", [2.0])
    with pytest.raises(transfer.TransferError):
        transfer.parse_log(text, [2.25])


def test_model_row():
    parameters = {"c_base_pf": 1.5, "c_unit_pf": 0.16, "c_step_pf": 0.3}
    row = transfer.model_row("tt", transfer.parse_line(LINE), parameters)
    assert row["reading_pf"] == pytest.approx(1.5 + 2 * 0.16 + 82 / 128 * 0.3)
    assert row["error_ff"] == pytest.approx((row["reading_pf"] - 2.0) * 1000)
    flagged = transfer.model_row("tt", transfer.parse_line(LINE.replace("range 0", "range 1")), parameters)
    assert flagged["error_ff"] is None and flagged["range"] == 1


# ---------------------------------------------------------------- transistor runs
RUN_LOG = """Circuit: * run at slow
ready                                        0
ready = 1.000000e+00
fault = 0.000000e+00
range_flag = {range}
code = 2.000000e+00
count = 8.300000e+01
charge_c = 1.0e-09
t_start = 1.000000e-04
t_stop = 2.100000e-03
csense = 2.000000e-12
test_mode = 0.000000e+00
{ended}
"""

POST_LOG = """flag_below = 0
flag_above = 0
analog_power_uw = 0.5
logic_power_uw = 0.1
power_uw = 0.6
time_ms = 2.0
reading_ff = 2004.5
error_ff = 4.5
"""

FLAGGED_POST_LOG = """flag_below = 0
flag_above = 1
note: range at the end of the frame, so no reading, error or power is given
"""


def made_run(tmp_path, ended=True, flagged=False, post=True):
    folder = tmp_path / "slow_2p"
    run = folder / "spec/conversion/slow_csense_2p_shorted_0.0_test_mode_0.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(RUN_LOG.format(range="1.000000e+00" if flagged else "0.000000e+00",
                                                ended=transfer.SPICE_ENDED if ended else ""))
    if post:
        (run / "post.log").write_text(FLAGGED_POST_LOG if flagged else POST_LOG)
    return folder


def test_finished_run(tmp_path):
    state, row, _ = transfer.read_run(made_run(tmp_path), "slow", 2.0)
    assert state == "finished"
    assert (row["code"], row["count"], row["range"], row["fault"]) == (2, 83, 0, 0)
    assert row["error_ff"] == 4.5 and row["reading_pf"] == pytest.approx(2.0045)


def test_unfinished_run(tmp_path):
    state, row, _ = transfer.read_run(made_run(tmp_path, ended=False, post=False), "slow", 2.0)
    assert (state, row) == ("unfinished", None)


def test_missing_run(tmp_path):
    assert transfer.read_run(tmp_path / "slow_2p", "slow", 2.0)[0] == "missing"


def test_flagged_run_has_flags_only(tmp_path):
    state, row, _ = transfer.read_run(made_run(tmp_path, flagged=True), "slow", 2.0)
    assert state == "finished"
    assert row["range"] == 1 and row["error_ff"] is None and row["reading_pf"] is None


def test_run_without_reading_figures_is_not_read(tmp_path):
    state, row, _ = transfer.read_run(made_run(tmp_path, post=False), "slow", 2.0)
    assert (state, row) == ("failed", None)


def test_valid_run_missing_its_error_fails(tmp_path):
    folder = made_run(tmp_path)
    post = next(folder.glob("spec/conversion/*/post.log"))
    post.write_text(POST_LOG.replace("error_ff = 4.5\n", ""))
    with pytest.raises(transfer.TransferError):
        transfer.read_run(folder, "slow", 2.0)


def test_run_of_another_sensor_fails(tmp_path):
    with pytest.raises(transfer.TransferError):
        transfer.read_run(made_run(tmp_path), "slow", 5.0)
