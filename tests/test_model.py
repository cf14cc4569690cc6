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
    assert model.conversions(log(lines), expected=5) == [(code, count, False) for code, count, _, _ in lines]


def test_flagged_conversion_is_kept():
    lines = [(15, 40, 0, 0), (15, 128, 1, 0), (15, 41, 0, 0), (0, 0, 0, 1), (15, 42, 1, 1)]
    found = model.conversions(log(lines), expected=5)
    assert [(code, count) for code, count, _ in found] == [(code, count) for code, count, _, _ in lines]
    assert [flagged for _, _, flagged in found] == [False, True, False, True, True]


@pytest.mark.parametrize("text", [
    "",
    log([(15, 40, 0, 0)] * 4),
    log([(15, 40, 0, 0)] * 4 + [(15, 129, 1, 0)]),
    log([(32, 0, 0, 1)] + [(15, 40, 0, 0)] * 4),
    log([(15, 40, 0, 0)] * 5).replace("conversion 3 ", "conversion 4 "),
    log([(15, 40, 0, 0)] * 5).replace("count 40", "count 4O", 1),
    log([(15, 40, 0, 0)] * 5, total=6),
    "\n".join(log([(15, 40, 0, 0)] * 5).splitlines()[:-1]),
])
def test_short_flagged_or_garbled_log_fails(text):
    with pytest.raises(model.ModelError):
        model.conversions(text, expected=5)


# ---------------------------------------------------------------- scoring
TERMS = {"base": 1.5e-12, "code0": 0.16e-12, "code1": 0.32e-12, "code2": 0.64e-12, "code3": 1.28e-12,
         "code4": 2.56e-12, "sar": 0.08e-12, "step": 0.3e-12, "test": 4e-12}


def test_flagged_conversions_are_scored():
    clean = [(15, 64 + round(40 * math.sin(2 * math.pi * FREQUENCY * n * INTERVAL)), False) for n in range(1000)]
    clipped = [(15, 128, True) if n % 50 == 7 else result for n, result in enumerate(clean)]
    readings, fit, flagged = model.score(clipped, TERMS)
    assert flagged == 20
    assert len(readings) == fit["samples"] == 1000
    assert readings[7] == pytest.approx(model.reading.reading(15, 128, TERMS) * 1e15)
    assert fit["sndr_db"] < model.score(clean, TERMS)[1]["sndr_db"] - 3


# ---------------------------------------------------------------- period fit
@pytest.mark.parametrize("order", [1, -1])
def test_period_fit_in_either_order(order):
    points = [(load, 2800.0 + 2750.0 * load + 9.5 * load * load) for load in (1.5, 4.0, 6.5)][::order]
    fit = model.fit_period(points)
    assert fit == pytest.approx((2800.0, 2750.0, 9.5), rel=1e-9)


def test_period_fit_is_exact_at_each_load():
    points = [(1.5, 7163.3), (4.0, 14185.2), (6.5, 21390.4)]
    fit = model.fit_period(points)
    for load, measured in points:
        assert model.period(fit, load) == pytest.approx(measured, rel=1e-12)


def test_straight_periods_give_no_curvature():
    t0, k, k2 = model.fit_period([(load, 3000.0 + 2760.0 * load) for load in (1.5, 4.0, 6.5)])
    assert k2 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(4.0, 14000.0)],
    [(1.5, 7000.0), (4.0, 14000.0)],
    [(1.5, 7000.0), (4.0, 14000.0), (4.0, 14100.0)],
    [(1.5, 7000.0), (4.0, math.nan), (6.5, 21000.0)],
])
def test_period_fit_refuses_bad_points(points):
    with pytest.raises(model.ModelError):
        model.fit_period(points)


# ---------------------------------------------------------------- parameters
def ring(load):
    return 2500.0 + 3100.0 * load - 44.0 * load * load


@pytest.mark.parametrize("fit, load", [((2500.0, 3100.0, -44.0), 4.0), ((2500.0, 3100.0, -44.0), 1.5),
                                       ((3000.0, 2760.0, 0.0), 4.0)])
def test_step_capacitance_gives_the_increment(fit, load):
    for step in (0.3, 0.009):
        increment = model.period(fit, load + step) - model.period(fit, load)
        assert model.step_capacitance(fit, load, increment) == pytest.approx(step, rel=1e-9)
    assert model.step_capacitance(fit, load, 0.0) == 0.0


def test_parameters_keep_the_balance_with_the_replica():
    # Both steps are capacitors, and the replica's share per code unit is
    # its step's share at 4.0 pF over the step's units, as the bench assumes.
    step, replica_step, units = 0.3, 0.0085, 1.875
    replica = (ring(4.0 + replica_step) - ring(4.0)) / units
    cases = {}
    for case, load, code in ((1, 1.5, 0), (2, 4.0, 15), (3, 6.5, 30), (4, 4.0, 15)):
        on = case == 4
        reference = model.reading.reading(code, 0, TERMS) * 1e12
        cases[case] = {"sensor_load_pf": load, "array_code": code, "step_on": int(on),
                       "sensor_period_ns": ring(load + on * replica_step) + code * replica,
                       "ref_period_ns": ring(reference + on * step), "sensor_start_periods": 1.36,
                       "ref_start_periods": 1.36, "sensor_duty": 0.13, "ref_duty": 0.13}
    jitter = {"period_jitter_ppm": 77.0, "flicker_period_ppm": 16.0}
    values = model.parameters(cases, jitter, TERMS, "tt", units)
    sensor = (values["sensor_t0_ns"], values["sensor_k_ns_per_pf"], values["sensor_k2_ns_per_pf2"])
    reference = (values["ref_t0_ns"], values["ref_k_ns_per_pf"], values["ref_k2_ns_per_pf2"])
    assert "ref_step_ns" not in values
    assert values["sensor_step_pf"] == pytest.approx(replica_step, rel=1e-6)
    assert values["ref_step_pf"] == pytest.approx(step, rel=0.05)

    # Share of the pass with the step on, circuit against model. The fitted
    # reference lacks the replica's slope, which leaves up to 0.25 % of a pass.
    def share(sensor_off, sensor_on, reference_off, reference_on):
        return (sensor_off - reference_off) / (reference_on - reference_off - (sensor_on - sensor_off))

    for load, code in ((2.0, 2), (4.05, 15), (5.0, 21), (6.4, 30)):
        array = model.reading.reading(code, 0, TERMS) * 1e12
        circuit = share(ring(load) + code * replica, ring(load + replica_step) + code * replica,
                        ring(array), ring(array + step))
        fitted = share(model.period(sensor, load), model.period(sensor, load + values["sensor_step_pf"]),
                       model.period(reference, array), model.period(reference, array + values["ref_step_pf"]))
        assert fitted == pytest.approx(circuit, abs=2.5e-3)


def test_step_units_from_the_replica():
    text = ".subckt cap_replica sns code0 sar step en_b vdd vss\n" \
           "xbranch0 sns plate0 code0 en_b vdd vss cap_dac_branch units=1\n" \
           "xbranch_step sns plate_step step en_b vdd vss cap_dac_branch units=1.875\n.ends cap_replica\n"
    assert model.step_units(text) == pytest.approx(1.875)
    with pytest.raises(model.ModelError):
        model.step_units(text.replace("units=1.875", ""))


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


def test_corner_deck_replaces_named_parameters():
    text = "title\n.lib $PDK_ROOT/x.lib tt\n.include ../circuits/core.sp\n.param vdd = 1.8\n.param csense = 4p\n" \
           ".param t_max = 20n\n.end\n"
    deck = model.corner_deck(text, "h.spice", "c.spice", {"vdd": "1.6", "csense": "4.05e-12"}, extra=("s.spice",))
    assert deck.splitlines() == ["title", ".include h.spice", ".include c.spice", ".include s.spice", ".param vdd = 1.6",
                                 ".param csense = 4.05e-12", ".param t_max = 20n", ".end"]
    with pytest.raises(model.ModelError):
        model.corner_deck(text, "h.spice", "c.spice", {"vdd": "1.6", "shorted": 0})


def test_noise_deck_takes_the_corner():
    text = "title\n.lib $PDK_ROOT/x.lib tt\n.include ../circuits/cco.sp\n.param vdd   = 1.8\n.end\n"
    deck = model.noise_deck(text, "header.spice", "cells.spice", "1.6").splitlines()
    assert deck == ["title", ".include header.spice", ".include cells.spice", ".param vdd = 1.6", ".end"]
    with pytest.raises(model.ModelError):
        model.noise_deck("title\n.param vdd = 1.8\n.end\n", "header.spice", "cells.spice", "1.6")
