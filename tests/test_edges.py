# ----------------------------------------------------------------
# test_edges.py  known-answer tests of the phase detector bench post
# ----------------------------------------------------------------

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
def square(changes, stop=1000 * NS, step=0.1 * NS):
    """Times and values of a logic signal starting low, with 0.2 ns edges at the given times."""
    times, values = [], []
    time, state = 0.0, False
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


def transitions(**signals):
    found = {}
    for name, changes in signals.items():
        times, values = square(changes)
        found[name] = edges.edges(times, values, SUPPLY)
    return found


ONE_FLOP = {"count0_s": [("high_s", edges.RISE, edges.ANY), ("en", edges.FALL, edges.FALL)]}


# ---------------------------------------------------------------- edges and clocking
def test_edge_times_and_senses():
    times, values = square([100 * NS, 300 * NS])
    found = edges.edges(times, values, SUPPLY)
    assert [sense for _, sense, _, _ in found] == [edges.RISE, edges.FALL]
    assert found[0][0] == pytest.approx(100.1 * NS, abs=0.05 * NS)
    assert found[1][0] == pytest.approx(300.1 * NS, abs=0.05 * NS)


def test_change_with_its_clock_counts_zero():
    # high_s rises at 100 ns and the flop follows 1 ns later.
    found = transitions(high_s=[100 * NS, 600 * NS], count0_s=[101 * NS], en=[])
    assert edges.unclocked(found, ONE_FLOP) == []


def test_change_without_its_clock_counts_one():
    found = transitions(high_s=[100 * NS, 600 * NS], count0_s=[101 * NS, 400 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_change_after_the_window_counts_one():
    # 30 ns after the clock is more than the 10 ns window.
    found = transitions(high_s=[100 * NS, 600 * NS], count0_s=[130 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_swapped_edge_sense_is_caught():
    # The flop moves 1 ns after its clock falls, not after it rises.
    found = transitions(high_s=[100 * NS, 600 * NS], count0_s=[601 * NS], en=[])
    assert len(edges.unclocked(found, ONE_FLOP)) == 1


def test_reset_edge_clocks_only_its_own_sense():
    # en falling may clear the flop but never set it.
    clearing = transitions(high_s=[100 * NS], count0_s=[101 * NS, 501 * NS], en=[50 * NS, 500 * NS])
    setting = transitions(high_s=[], count0_s=[501 * NS], en=[50 * NS, 500 * NS])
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


def test_sar_margin():
    # pd_q last moved at 10 ns, fire rises at 2010 ns.
    assert edges.sar_margin([5e-9, 10e-9], 2010e-9, 1e-9) == pytest.approx(2000e-9)
    assert edges.sar_margin([], 2010e-9, 1e-9) == pytest.approx(2009e-9)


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


def test_missing_column_fails(tmp_path):
    header = [name for name in edges.COLUMNS if name != "bit"]
    write_run(tmp_path, "sar_ref", header=header)
    with pytest.raises(edges.EdgesError, match="bit"):
        edges.read_run(tmp_path / "edges_sar_ref.txt")


def test_run_without_enable_fails(tmp_path):
    write_run(tmp_path, "sar_ref")
    with pytest.raises(edges.EdgesError, match="en must rise"):
        edges.analyse("sar_ref", edges.read_run(tmp_path / "edges_sar_ref.txt"))


def run_results(delays):
    result = {"unclocked": [], "checked": [(5e-9, True)], "delays": delays, "step_errors": 0,
              "unresolved": 0, "slip_r": False, "slip_s": False, "ideal_slip_r": False,
              "ideal_slip_s": False, "sar_errors": 0, "sar_margin": 3e-9}
    names = set(edges.CROSSING_RUNS) | {"extra_peak", "missing_peak"}
    return {name: dict(result) for name in names}


def test_decision_delay_is_the_longest():
    results = run_results([11e-9])
    results["dsm_up"]["delays"] = [13.3e-9]
    assert edges.figures(results)["decision_delay_ns"] == pytest.approx(13.3)


def test_no_decision_delay_fails():
    with pytest.raises(edges.EdgesError):
        edges.figures(run_results([]))
