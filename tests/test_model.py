# ----------------------------------------------------------------
# test_model.py  known-answer tests of the model bench's measures
# ----------------------------------------------------------------

import importlib.util
import math
import pathlib
import random

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
specification = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)

# ---------------------------------------------------------------- records
# 30000 conversions at 100 per second hold 900 whole periods of 3 Hz, so the
# noise power of the seeded draw is within 0.04 dB of its sigma squared.
INTERVAL = 10e-3
FREQUENCY = 3.0
SAMPLES = 30000
SIGMA = 1.5


def record(amplitude, samples=SAMPLES, seed=7):
    draw = random.Random(seed)
    return [4000 + amplitude * math.sin(2 * math.pi * FREQUENCY * n * INTERVAL + 0.4) + draw.gauss(0, SIGMA)
            for n in range(samples)]


# ---------------------------------------------------------------- sndr
def test_known_white_noise():
    amplitude = 140.0
    fit = model.sine_fit(record(amplitude), INTERVAL, FREQUENCY)
    expected = 10 * math.log10(amplitude ** 2 / 2 / SIGMA ** 2)
    assert fit["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert fit["amplitude"] == pytest.approx(amplitude, rel=1e-3)
    assert fit["offset"] == pytest.approx(4000, abs=0.1)


def test_double_amplitude_adds_six_db():
    single = model.sine_fit(record(70.0), INTERVAL, FREQUENCY)["sndr_db"]
    double = model.sine_fit(record(140.0), INTERVAL, FREQUENCY)["sndr_db"]
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_whole_periods_only():
    fit = model.sine_fit(record(140.0, samples=1010), INTERVAL, FREQUENCY)
    assert fit["samples"] == 1000


@pytest.mark.parametrize("samples", [[], [1.0] * 20, [1.0, float("nan")] * 50])
def test_short_empty_or_garbled_record_fails(samples):
    with pytest.raises(model.ModelError):
        model.sine_fit(samples, INTERVAL, FREQUENCY)


# ---------------------------------------------------------------- testbench log
def log(lines, total=None):
    body = [f"conversion {n} code {code} count {count} range {flag} fault {fault}"
            for n, (code, count, flag, fault) in enumerate(lines)]
    return "\n".join(body + [f"conversions = {len(lines) if total is None else total}"]) + "\n"


def test_log_gives_every_conversion():
    lines = [(15, 40 + n % 7, 0, 0) for n in range(5)]
    assert model.conversions(log(lines), expected=5) == [(code, count) for code, count, _, _ in lines]


@pytest.mark.parametrize("text", [
    "",
    log([(15, 40, 0, 0)] * 4),
    log([(15, 40, 0, 0)] * 4 + [(15, 128, 1, 0)]),
    log([(15, 40, 0, 0)] * 4 + [(15, 0, 0, 1)]),
    log([(15, 40, 0, 0)] * 5).replace("conversion 3 ", "conversion 4 "),
    log([(15, 40, 0, 0)] * 5).replace("count 40", "count 4O", 1),
    log([(15, 40, 0, 0)] * 5, total=6),
    "\n".join(log([(15, 40, 0, 0)] * 5).splitlines()[:-1]),
])
def test_short_flagged_or_garbled_log_fails(text):
    with pytest.raises(model.ModelError):
        model.conversions(text, expected=5)


# ---------------------------------------------------------------- period fit
@pytest.mark.parametrize("order", [1, -1])
def test_period_fit_in_either_order(order):
    points = [(load, 2800.0 + 2750.0 * load) for load in (1.5, 4.0, 6.5)][::order]
    t0, k = model.fit_line(points)
    assert t0 == pytest.approx(2800.0, rel=1e-9)
    assert k == pytest.approx(2750.0, rel=1e-9)


@pytest.mark.parametrize("points", [[(4.0, 14000.0)], [(4.0, 14000.0), (4.0, 14100.0)], [(1.5, 7000.0), (4.0, math.nan)]])
def test_period_fit_refuses_bad_points(points):
    with pytest.raises(model.ModelError):
        model.fit_line(points)


# ---------------------------------------------------------------- decks
def test_blocks_log_needs_every_case():
    case = "block_case = {0}\nsensor_load_pf = 4\narray_code = 15\nstep_on = {1}\nsensor_period_ns = 14000\n" \
           "ref_period_ns = 13900\nsensor_start_periods = 1.3\nref_start_periods = 1.3\nsensor_duty = 0.13\nref_duty = 0.13\n"
    text = "".join(case.format(n, int(n == 4)) for n in (1, 2, 3, 4))
    assert sorted(model.block_cases(text)) == [1, 2, 3, 4]
    with pytest.raises(model.ModelError):
        model.block_cases(text.replace("block_case = 3", "block_case = 2"))
    with pytest.raises(model.ModelError):
        model.block_cases(text.replace("ref_duty = 0.13\nblock_case = 4", "block_case = 4"))


def test_noise_deck_takes_the_corner():
    text = "title\n.lib $PDK_ROOT/x.lib tt\n.include ../circuits/cco.sp\n.param vdd   = 1.8\n.end\n"
    deck = model.noise_deck(text, "header.spice", "cells.spice", "1.6").splitlines()
    assert deck == ["title", ".include header.spice", ".include cells.spice", ".param vdd = 1.6", ".end"]
    with pytest.raises(model.ModelError):
        model.noise_deck("title\n.param vdd = 1.8\n.end\n", "header.spice", "cells.spice", "1.6")
