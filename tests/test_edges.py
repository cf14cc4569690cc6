# ----------------------------------------------------------------
# test_edges.py  known-answer tests of the phase detector bench post
# ----------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import edges  # noqa: E402

SUPPLY = 1.8
NS = 1e-9


# ---------------------------------------------------------------- waveforms
def square(changes, stop=1000 * NS, step=0.1 * NS, high=False):
    """Times and values of a logic signal, low unless high, with 0.2 ns edges at the given times."""
    times, values = [], []
    time, state = 0.0, high
    pending = sorted(changes)
    while time <= stop:
        while pending and time >= pending[0] + 0.2 * NS:
            state = not state
            pending.pop(0)
        level = SUPPLY if state else 0.0
        if pending and pending[0] <= time < pending[0] + 0.2 * NS:
            fraction = (time - pending[0]) / (0.2 * NS)
            level = SUPPLY * (1 - fraction if state else fraction)
        times.append(time)
        values.append(level)
        time += step
    return times, values


def transitions(high=(), **signals):
    found = {}
    for name, changes in signals.items():
        times, values = square(changes, high=name in high)
        found[name] = edges.edges(times, values, SUPPLY)
    return found


ONE_FLOP = {"pd_q": [("high_s", edges.RISE, edges.ANY), ("en", edges.FALL, edges.FALL)]}


# ---------------------------------------------------------------- edges and clocking
def test_edge_times_and_senses():
    times, values = square([100 * NS, 300 * NS])
    found = edges.edges(times, values, SUPPLY)
    assert [sense for _, sense, _, _ in found] == [edges.RISE, edges.FALL]
    assert found[0][0] == pytest.approx(100.1 * NS, abs=0.05 * NS)
    assert found[1][0] == pytest.approx(300.1 * NS, abs=0.05 * NS)


def test_change_with_its_clock_counts_zero():
    # high_s rises at 100 ns and the flop follows 1 ns later.
    found = transitions(high_s=[100 * NS, 600 * NS], pd_q=[101 * NS], en=[])
    assert edges.unclocked(found, ONE_FLOP) == []


def test_change_without_its_clock_counts_one():
    found = transitions(high_s=[100 * NS, 600 * NS], pd_q=[101 * NS, 400 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_change_after_the_window_counts_one():
    # 30 ns after the clock is more than the 10 ns window.
    found = transitions(high_s=[100 * NS, 600 * NS], pd_q=[130 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_swapped_edge_sense_is_caught():
    # The flop moves 1 ns after its clock falls, not after it rises.
    found = transitions(high_s=[100 * NS, 600 * NS], pd_q=[601 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_ring_clock_follows_the_valley():
    # pk_r rises at 100 ns and falls at 300 ns, and ring_clk_r is its complement.
    following = transitions(high=("ring_clk_r",), pk_r=[100 * NS, 300 * NS], ring_clk_r=[101 * NS, 301 * NS])
    assert edges.unclocked(following, {"ring_clk_r": edges.CAUSES["ring_clk_r"]}) == []
    # In phase with pk_r, each edge has the wrong sense.
    in_phase = transitions(pk_r=[100 * NS, 300 * NS], ring_clk_r=[101 * NS, 301 * NS])
    assert len(edges.unclocked(in_phase, {"ring_clk_r": edges.CAUSES["ring_clk_r"]})) == 2


def waveforms(high=(), **signals):
    """Transitions and columns of a set of logic signals, as analyse() takes them."""
    columns = {}
    for name, changes in signals.items():
        times, columns[name] = square(changes, high=name in high)
    columns["time"] = times
    columns["supply"] = [SUPPLY] * len(times)
    found = {name: edges.edges(times, columns[name], SUPPLY) for name in signals}
    return found, columns


def own_clock(flop):
    return next((cause, sense) for cause, sense, _, *own in edges.CAUSES[flop] if own == [edges.RESOLVE_WINDOW])


def sampling_run(flop, data_changes, change):
    """The flop's master closes at 90 ns, its slave opens at 100 ns and it rises at the given time."""
    data, closing, closing_sense = edges.SAMPLES[flop]
    clock, clock_sense = own_clock(flop)
    high = [name for name, sense in ((closing, closing_sense), (clock, clock_sense)) if sense == edges.FALL]
    signals = {closing: [90 * NS, 600 * NS], clock: [100 * NS, 600 * NS], data: data_changes, flop: [change], "en": []}
    return waveforms(high=high, **signals)


@pytest.mark.parametrize("flop", sorted(edges.SAMPLES))
@pytest.mark.parametrize("data_at", [82, 89.9, 94], ids=["setup", "closing", "hold"])
def test_late_change_after_a_moving_input_is_clocked(flop, data_at):
    # The data moves near the master's closing, and the flop settles 20 ns after its slave opens.
    found, columns = sampling_run(flop, [data_at * NS], 120 * NS)
    missed, excused = edges.clocking(found, columns, {flop: edges.CAUSES[flop]})
    assert missed == []
    assert len(excused) == 1
    effect, time, sense, delay, data, level, offset = excused[0]
    assert (effect, sense, data) == (flop, edges.RISE, edges.SAMPLES[flop][0])
    assert delay == pytest.approx(20 * NS, abs=0.2 * NS)
    assert 0.3 * SUPPLY < level < 0.7 * SUPPLY
    assert offset == pytest.approx((data_at - 90) * NS, abs=0.2 * NS)


@pytest.mark.parametrize("flop", sorted(edges.SAMPLES))
@pytest.mark.parametrize("data_changes", [[], [40 * NS], [79 * NS], [96 * NS]],
                         ids=["static", "long_before", "before_aperture", "after_aperture"])
def test_late_change_with_static_input_is_unclocked(flop, data_changes):
    # The data is at a logic level from 10 ns before to 5 ns after the master closes.
    found, columns = sampling_run(flop, data_changes, 120 * NS)
    missed, excused = edges.clocking(found, columns, {flop: edges.CAUSES[flop]})
    assert len(missed) == 1 and excused == []
    assert missed[0][0] == flop


@pytest.mark.parametrize("flop", sorted(edges.SAMPLES))
@pytest.mark.parametrize("data_changes", [[], [89.9 * NS]], ids=["static", "moving"])
def test_change_within_the_window_is_clocked_either_way(flop, data_changes):
    found, columns = sampling_run(flop, data_changes, 105 * NS)
    assert edges.clocking(found, columns, {flop: edges.CAUSES[flop]}) == ([], [])


def test_moving_input_excuses_no_change_beyond_the_resolve_window():
    found, columns = sampling_run("pd_q", [89.9 * NS], 250 * NS)
    assert len(edges.unclocked(found, {"pd_q": edges.CAUSES["pd_q"]}, columns=columns)) == 1


def test_late_change_without_its_data_column_fails():
    found, columns = sampling_run("pd_q", [89.9 * NS], 120 * NS)
    del columns["lead_r"]
    with pytest.raises(edges.EdgesError, match="lead_r"):
        edges.clocking(found, columns, {"pd_q": edges.CAUSES["pd_q"]})
    with pytest.raises(edges.EdgesError, match="lead_r"):
        edges.clocking(found, None, {"pd_q": edges.CAUSES["pd_q"]})


def test_moving_input_is_found_inside_one_time_step():
    # One step from 0 to the supply passes half the supply in between.
    level, time = edges.moving([0.0, 10 * NS], [0.0, SUPPLY], SUPPLY, 2 * NS, 8 * NS)
    assert level == pytest.approx(0.5 * SUPPLY)
    assert time == pytest.approx(5 * NS)
    assert edges.moving([0.0, 10 * NS], [0.0, SUPPLY], SUPPLY, 0.0, 2 * NS) is None


def test_pair_flop_gets_no_resolve_window():
    # lead_s takes the supply, so 50 ns late is an upset.
    lead_rule = {"lead_s": edges.CAUSES["lead_s"]}
    assert len(edges.unclocked(transitions(high_s=[100 * NS, 600 * NS], lead_s=[150 * NS], clear=[]), lead_rule)) == 1


def test_reset_edge_clocks_only_its_own_sense():
    # en falling may clear the flop but never set it.
    clearing = transitions(high_s=[100 * NS], pd_q=[101 * NS, 501 * NS], en=[50 * NS, 500 * NS])
    setting = transitions(high_s=[], pd_q=[501 * NS], en=[50 * NS, 500 * NS])
    assert edges.unclocked(clearing, ONE_FLOP) == []
    assert len(edges.unclocked(setting, ONE_FLOP)) == 1


# ---------------------------------------------------------------- ideal pair
def test_crossing_phases_raise_no_slip():
    # S1 R1 R2 S2: the phases cross, the pair pairs S1 with R1 and R2 with S2.
    decisions, slip_r, slip_s = edges.ideal_pair([2.0, 3.0], [1.0, 4.0])
    assert not slip_r and not slip_s
    assert [bit for _, bit, _, _ in decisions] == [0, 1]
    assert decisions[1][2] == pytest.approx(1.0)


def test_two_reference_peaks_unanswered_raise_slip_r():
    decisions, slip_r, slip_s = edges.ideal_pair([1.0, 2.0, 3.0], [3.5])
    assert slip_r and not slip_s


def test_two_sensor_peaks_unanswered_raise_slip_s():
    decisions, slip_r, slip_s = edges.ideal_pair([3.5], [1.0, 2.0, 3.0])
    assert slip_s and not slip_r
    assert [bit for _, bit, _, _ in decisions] == [0, 0, 0]


def test_dead_zone_is_the_largest_wrong_lead():
    checked = [(0.2e-9, False), (0.7e-9, False), (0.5e-9, True), (5e-9, True)]
    assert edges.dead_zone(checked) == pytest.approx(0.7e-9)
    assert edges.dead_zone([(1e-9, True)]) == 0.0


def test_steady_time():
    # The last change before the sample at 2010 ns came at 10 ns, and a later one does not count.
    assert edges.steady_time([10e-9, 5e-9, 3000e-9], 2010e-9, 1e-9) == pytest.approx(2000e-9)
    assert edges.steady_time([], 2010e-9, 1e-9) == pytest.approx(2009e-9)


# ---------------------------------------------------------------- SAR trials
def test_sar_decision_by_slip_then_pd_q():
    assert edges.sar_decision(False, True, False) == 1
    assert edges.sar_decision(True, False, True) == 0
    assert edges.sar_decision(False, True, True) is None
    assert edges.sar_decision(True, False, False) == 1
    assert edges.sar_decision(False, False, False) == 0


def test_sar_wrong_against_the_third_peaks():
    # Reference third at 100 us, sensor third 60 ns later: keep is right.
    assert not edges.sar_wrong(1, 100e-6, 100.06e-6)
    assert edges.sar_wrong(0, 100e-6, 100.06e-6)
    # The same with the rings swapped.
    assert not edges.sar_wrong(0, 100.06e-6, 100e-6)
    assert edges.sar_wrong(1, 100.06e-6, 100e-6)
    # Inside the 20 ns tie band either outcome stands, a fault never does.
    assert not edges.sar_wrong(0, 100e-6, 100.019e-6)
    assert not edges.sar_wrong(1, 100.019e-6, 100e-6)
    assert edges.sar_wrong(0, 100e-6, 100.021e-6)
    assert edges.sar_wrong(1, 100.021e-6, 100e-6)
    assert edges.sar_wrong(None, 100e-6, 100.06e-6)
    assert edges.sar_wrong(None, 100e-6, 100e-6)


def sar_columns(pd_q, slip_r=(), slip_s=(), valleys=(100, 300, 500, 700)):
    """A SAR trial on a 1 us grid: en from 10 to 900 ns, ring_clk falling 50 ns before each valley."""
    stop = 1000 * NS
    clock = sorted([(valley - 50) * NS for valley in valleys] + [valley * NS for valley in valleys])
    signals = {"en": [10 * NS, 900 * NS], "ring_clk": clock, "pd_q": [time * NS for time in pd_q],
               "slip_r": [time * NS for time in slip_r], "slip_s": [time * NS for time in slip_s]}
    columns = {}
    for name, changes in signals.items():
        times, values = square(changes, stop=stop, high=name == "ring_clk")
        columns[name] = values
    columns["time"] = times
    found = {name: edges.edges(times, columns[name], SUPPLY) for name in signals}
    return times, columns, found


def test_sar_takes_the_third_valley():
    # pd_q rises at 400 ns, between the second (300 ns) and third (500 ns) valleys.
    times, columns, found = sar_columns(pd_q=[400])
    wrong, steady, decision, separation = edges.check_sar(
        "trial", times, columns, SUPPLY, found, [1e-6, 2e-6, 3e-6], [1e-6, 2e-6, 3.1e-6], 10 * NS, 900 * NS)
    assert decision == 1 and not wrong
    assert steady == pytest.approx(100 * NS, abs=0.2 * NS)
    assert separation == pytest.approx(0.1e-6)


def test_sar_slip_decides_and_counts_in_steady_time():
    # slip_s rises at 450 ns, pd_q at 200 ns: the sensor slip drops the bit.
    times, columns, found = sar_columns(pd_q=[200], slip_s=[450])
    wrong, steady, decision, _ = edges.check_sar(
        "trial", times, columns, SUPPLY, found, [1e-6, 2e-6, 3.1e-6], [1e-6, 2e-6, 3e-6], 10 * NS, 900 * NS)
    assert decision == 0 and not wrong
    assert steady == pytest.approx(50 * NS, abs=0.2 * NS)


def test_sar_without_third_valley_is_wrong():
    times, columns, found = sar_columns(pd_q=[], valleys=(100, 300))
    wrong, steady, decision, _ = edges.check_sar(
        "trial", times, columns, SUPPLY, found, [1e-6, 2e-6, 3e-6], [1e-6, 2e-6, 3.1e-6], 10 * NS, 900 * NS)
    assert wrong and decision is None and steady == -math.inf


def test_sar_reference_without_third_peak_means_sensor_first():
    # A sensor slip drops the bit, which is right when the reference made only two peaks.
    times, columns, found = sar_columns(pd_q=[], slip_s=[250])
    wrong, _, decision, separation = edges.check_sar(
        "trial", times, columns, SUPPLY, found, [1e-6, 2e-6], [1e-6, 2e-6, 3e-6], 10 * NS, 900 * NS)
    assert decision == 0 and not wrong and separation == -math.inf
    times, columns, found = sar_columns(pd_q=[], slip_r=[250])
    wrong, _, decision, _ = edges.check_sar(
        "trial", times, columns, SUPPLY, found, [1e-6, 2e-6], [1e-6, 2e-6, 3e-6], 10 * NS, 900 * NS)
    assert decision == 1 and wrong


def test_sar_with_too_few_sensor_peaks_fails():
    times, columns, found = sar_columns(pd_q=[])
    with pytest.raises(edges.EdgesError, match="fewer than three sensor peaks"):
        edges.check_sar("trial", times, columns, SUPPLY, found, [1e-6, 2e-6, 3e-6], [1e-6, 2e-6], 10 * NS, 900 * NS)


# ---------------------------------------------------------------- bad input
def write_run(folder, name, header=None, rows=30, garble=None):
    header = header or list(edges.COLUMNS)
    lines = [" ".join(header)]
    for index in range(rows):
        values = [f"{index * 1e-9:.6e}", f"{SUPPLY}"] + ["0.0"] * (len(header) - 2)
        lines.append(" ".join(values))
    if garble is not None:
        lines[garble] = lines[garble].replace("0.0", "nan?", 1)
    (folder / f"edges_{name}.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "edges.py"), str(folder)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "sar_ref", garble=5)
    with pytest.raises(edges.EdgesError, match="not a number"):
        edges.read_run(tmp_path / "edges_sar_ref.txt")
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("column", ["ring_clk_r", "keep_r", "keep_s"])
def test_missing_column_fails(tmp_path, column):
    header = [name for name in edges.COLUMNS if name != column]
    write_run(tmp_path, "sar_ref", header=header)
    with pytest.raises(edges.EdgesError, match=column):
        edges.read_run(tmp_path / "edges_sar_ref.txt")


def test_run_without_enable_fails(tmp_path):
    write_run(tmp_path, "sar_ref")
    with pytest.raises(edges.EdgesError, match="en must rise"):
        edges.analyse("sar_ref", edges.read_run(tmp_path / "edges_sar_ref.txt"))


def run_results(delays):
    result = {"unclocked": [], "excused": [], "checked": [(5e-9, True)], "delays": delays, "step_errors": 0,
              "unresolved": 0, "slip_r": False, "slip_s": False, "ideal_slip_r": False,
              "ideal_slip_s": False}
    results = {name: dict(result) for name in edges.RUNS}
    for name in edges.SAR_RUNS:
        results[name]["sar"] = (False, 3e-6, 1, 100e-9)
    return results


@pytest.mark.parametrize("first, second", [("dsm_up", "dsm_down"), ("dsm_down", "dsm_up")])
def test_decision_delay_is_the_longest(first, second):
    results = run_results([11e-9])
    results[first]["delays"] = [13.3e-9]
    results[second]["delays"] = [12.1e-9]
    assert edges.figures(results)["decision_delay_ns"] == pytest.approx(13.3)


@pytest.mark.parametrize("first, second", [("sar_ref", "sar_msb_high"), ("sar_msb_high", "sar_ref")])
def test_sar_margin_is_the_shortest_and_errors_add(first, second):
    results = run_results([11e-9])
    results[first]["sar"] = (True, 2.5e-9, 0, 60e-9)
    results[second]["sar"] = (True, 4.0e-9, None, 0.0)
    found = edges.figures(results)
    assert found["sar_margin_ns"] == pytest.approx(2.5)
    assert found["sar_errors"] == 2


def test_dead_zone_in_either_order():
    checked = [(0.7e-9, False), (0.2e-9, False), (5e-9, True)]
    assert edges.dead_zone(checked) == pytest.approx(0.7e-9)


def test_no_decision_delay_fails():
    with pytest.raises(edges.EdgesError):
        edges.figures(run_results([]))
