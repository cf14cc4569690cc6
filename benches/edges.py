#!/usr/bin/env python3
# ----------------------------------------------------------------
# edges.py  phase detector edge, decision and slip figures
# ----------------------------------------------------------------

import bisect
import math
import os
import sys

# ---------------------------------------------------------------- runs and columns
SAR_RUNS = ("sar_tie_ref", "sar_tie_sensor", "sar_ref", "sar_sensor",
            "sar_slip_r", "sar_slip_s", "sar_msb_low", "sar_msb_high")
DSM_RUNS = ("dsm_up", "dsm_down", "dsm_fine", "extra_peak", "missing_peak")
RUNS = SAR_RUNS + DSM_RUNS
CROSSING_RUNS = ("sar_tie_ref", "sar_tie_sensor", "sar_ref", "sar_sensor", "sar_msb_high",
                 "dsm_up", "dsm_down", "dsm_fine")

COLUMNS = (
    "time", "supply", "pk_s", "pk_r", "en", "dsm",
    "peak_s", "peak_r", "slow_s", "high_s", "low_s", "slow_r", "high_r", "low_r",
    "lead_r", "lead_s", "clear", "retime_r", "retime_s",
    "pd_q", "step", "step_s", "ring_clk", "ring_clk_r", "slip_r", "slip_s",
    "keep_r", "keep_s",
)
MINIMUM_ROWS = 20

# ---------------------------------------------------------------- timing
# A change counts as clocked when one of its causes moved at most WINDOW before
# it, or SLOW_WINDOW for the causes that pass the detector's slow stages (the
# delayed ring phases and the clear loop) at the slow corner.
WINDOW = 10e-9
SLOW_WINDOW = 100e-9

# A flop whose data moves as it samples resolves late, because its keepers
# are weak by design (tt, extra_peak: pd_q 16 ns after its slave opened, with
# the pair's edge halfway 3.5 ns before the master closed). A flop that
# samples another flop may therefore change up to RESOLVE_WINDOW after its own
# clock, but a change later than WINDOW counts as clocked only if the flop's
# data was between the logic levels from SETUP before to HOLD after the
# midpoint of the edge that closed its master. The pair's flops take the
# supply and keep WINDOW.
RESOLVE_WINDOW = 100e-9

# The master's minimum transmission gate passes a level near the supply
# weakly against its keeper. At tt a pair edge that reached HIGH 2.2 ns before
# pd_q's master closed still left pd_q to settle 16 ns after its slave opened.
# SETUP is three times that lag scaled to the slow corner, whose gates are
# about 1.5 times slower, and HOLD covers the closing phase net's fall of up
# to 4 ns there.
SETUP = 10e-9
HOLD = 5e-9

# A decision is scored only if both edges that decide it were resolved by
# time steps of at most RESOLUTION, since a longer step leaves its timing
# unknown.
RESOLUTION = 2.5e-9

# A SAR trial whose third peaks lie closer than SAR_TIE may be decided either
# way, as the pair needs a lead of its two slow stages. 20 ns at the third
# peak is at most 3.2 fF (fast corner), against the SAR pass's 60 fF of
# redundancy.
SAR_TIE = 20e-9

# Levels below LOW and above HIGH of the supply are logic levels. The time of
# an edge is its last crossing of half the supply.
LOW = 0.3
HIGH = 0.7

RISE, FALL, ANY = 1, -1, 0

# Effect: the edges that may cause it, as (cause, cause edge, effect edge) with
# an optional window of its own.
CAUSES = {
    "peak_s":     [("pk_s", RISE, RISE), ("pk_s", FALL, FALL)],
    "peak_r":     [("pk_r", RISE, RISE), ("pk_r", FALL, FALL)],
    "ring_clk":   [("pk_s", FALL, RISE), ("pk_s", RISE, FALL)],
    "ring_clk_r": [("pk_r", FALL, RISE), ("pk_r", RISE, FALL)],
    "high_s":     [("slow_s", RISE, RISE, SLOW_WINDOW), ("peak_s", FALL, FALL)],
    "low_s":      [("slow_s", FALL, RISE, SLOW_WINDOW), ("peak_s", RISE, FALL)],
    "high_r":     [("slow_r", RISE, RISE, SLOW_WINDOW), ("peak_r", FALL, FALL)],
    "low_r":      [("slow_r", FALL, RISE, SLOW_WINDOW), ("peak_r", RISE, FALL)],

    "lead_r":     [("high_r", RISE, RISE), ("clear", RISE, FALL)],
    "lead_s":     [("high_s", RISE, RISE), ("clear", RISE, FALL)],
    "clear":      [("lead_r", ANY, ANY, SLOW_WINDOW), ("lead_s", ANY, ANY, SLOW_WINDOW), ("en", ANY, ANY)],
    "pd_q":       [("high_s", RISE, ANY, RESOLVE_WINDOW), ("en", FALL, FALL)],
    "retime_r":   [("low_r", RISE, ANY, RESOLVE_WINDOW), ("en", FALL, RISE)],
    "retime_s":   [("low_s", RISE, ANY, RESOLVE_WINDOW), ("en", FALL, RISE)],
    "slip_r":     [("high_r", RISE, RISE, RESOLVE_WINDOW), ("en", FALL, FALL)],
    "slip_s":     [("high_s", RISE, RISE, RESOLVE_WINDOW), ("en", FALL, FALL)],

    "step":       [("retime_r", ANY, ANY), ("dsm", ANY, ANY)],
    "step_s":     [("retime_s", ANY, ANY), ("dsm", ANY, ANY)],
}

# Flop: its data and the edge that closes its master
SAMPLES = {
    "pd_q":     ("lead_r", "low_s", FALL),
    "retime_r": ("pd_q", "high_r", FALL),
    "retime_s": ("pd_q", "high_s", FALL),
    "slip_r":   ("keep_r", "low_r", FALL),
    "slip_s":   ("keep_s", "low_s", FALL),
}


class EdgesError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_run(path):
    """Columns of one wrdata file, by name."""
    if not os.path.isfile(path):
        raise EdgesError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise EdgesError(f"{path}: columns {', '.join(missing)} missing")
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise EdgesError(f"{path}:{number}: {len(words)} values, {len(header)} expected")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise EdgesError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise EdgesError(f"{path}:{number}: value not finite")
            if rows and values[0] <= rows[-1][0]:
                raise EdgesError(f"{path}:{number}: time does not increase")
            rows.append(values)
    if len(rows) < MINIMUM_ROWS:
        raise EdgesError(f"{path}: {len(rows)} time points, at least {MINIMUM_ROWS} are needed")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    supply = max(columns["supply"])
    if supply < 1.0:
        raise EdgesError(f"{path}: supply {supply:.3g} V")
    return columns


# ---------------------------------------------------------------- edges
def edges(times, values, supply):
    """(time, RISE or FALL, start, step) of every logic transition.

    time is the last crossing of half the supply and step the index of the
    point just after it. start is the index of the first point off the old
    level. A whole chain of gates can switch inside one time step, where the
    interpolated times say nothing about the order of cause and effect, and a
    gate responds before its input reaches half the supply.
    """
    low, middle, high = LOW * supply, 0.5 * supply, HIGH * supply
    state = values[0] > middle
    crossing, step, start = times[0], 0, 0
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (after < low and not state) or (after > high and state):
            start = index + 1
        if (before - middle) * (after - middle) < 0 or (after == middle != before):
            fraction = (middle - before) / (after - before)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
            step = index
        if not state and after > high:
            state = True
            found.append((crossing, RISE, min(start, step), step))
        elif state and after < low:
            state = False
            found.append((crossing, FALL, min(start, step), step))
    return found


def level(times, values, supply, at):
    """Logic level of a signal at a time."""
    index = 0
    for index, time in enumerate(times):
        if time >= at:
            break
    return values[index] > 0.5 * supply


def moving(times, values, supply, start, stop):
    """The level nearest half the supply that a signal passes between its logic
    levels from start to stop, as (level, time), or None if it stays at a level.

    The waveform is taken as linear between time points, so a signal that
    steps from one level to the other passes half the supply in between.
    """
    low, middle, high = LOW * supply, 0.5 * supply, HIGH * supply

    def at(time):
        if time <= times[0]:
            return values[0]
        if time >= times[-1]:
            return values[-1]
        index = bisect.bisect_left(times, time)
        fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    points = [(start, at(start))] + list(zip(times[first:last], values[first:last])) + [(stop, at(stop))]
    passed = [(value, time) for time, value in points if low < value < high]
    for (before, old), (after, new) in zip(points, points[1:]):
        if (old <= low and new >= high) or (old >= high and new <= low):
            passed.append((middle, before + (middle - old) / (new - old) * (after - before)))
    return min(passed, key=lambda found: abs(found[0] - middle), default=None)


def moving_sample(effect, clock, transitions, columns, samples=SAMPLES):
    """(data, level, offset) if the flop's data was between the logic levels
    from SETUP before to HOLD after the last closing of its master before its
    clock, offset being the level's time after that closing, else None."""
    data, closing, closing_sense = samples[effect]
    if columns is None or data not in columns:
        raise EdgesError(f"{effect}: data column {data} missing")
    if closing not in transitions:
        raise EdgesError(f"{effect}: clock column {closing} missing")
    closes = [time for time, sense, _, _ in transitions[closing] if sense == closing_sense and time <= clock]
    if not closes:
        return None
    supply = max(columns["supply"])
    found = moving(columns["time"], columns[data], supply, closes[-1] - SETUP, closes[-1] + HOLD)
    if found is None:
        return None
    return data, found[0], found[1] - closes[-1]


def clocking(transitions, columns=None, causes=CAUSES, window=WINDOW, samples=SAMPLES):
    """Changes with no cause of theirs within the window, and the late changes
    of sampling flops that a moving data input excuses.

    A cause counts if it is under way by the time step after the effect's,
    because trapezoidal steps of about 1 ns across a gate chain can show an
    output at its new level one point before the input that drives it.
    Returns (unclocked, excused), unclocked as (effect, time, sense) and
    excused as (effect, time, sense, delay, data, level, offset).
    """
    found, excused = [], []
    for effect, rules in causes.items():
        for time, sense, _, step in transitions.get(effect, []):
            clocked = False
            late = []
            for cause, cause_sense, effect_sense, *own in rules:
                if effect_sense not in (ANY, sense):
                    continue
                limit = own[0] if own else window
                for cause_time, edge, cause_start, _ in transitions.get(cause, []):
                    if cause_sense in (ANY, edge) and cause_start <= step + 1 and time - limit <= cause_time:
                        if effect in samples and cause_time < time - window:
                            late.append(cause_time)
                        else:
                            clocked = True
                            break
                if clocked:
                    break
            if clocked:
                continue
            for clock in late:
                sample = moving_sample(effect, clock, transitions, columns, samples)
                if sample:
                    excused.append((effect, time, sense, time - clock) + sample)
                    break
            else:
                found.append((effect, time, sense))
    return found, excused


def unclocked(transitions, causes=CAUSES, window=WINDOW, columns=None):
    """Changes with no cause of theirs, as clocking() finds them."""
    return clocking(transitions, columns, causes, window)[0]


# ---------------------------------------------------------------- ideal detector
def ideal_pair(reference_peaks, sensor_peaks):
    """The phase-frequency pair's decisions and slips for a sequence of peaks.

    Returns (decisions, slip_r, slip_s), each decision (time, bit, lead, peak)
    with peak the reference peak that decides it and lead its distance in
    seconds.
    """
    events = sorted([(time, "r") for time in reference_peaks] + [(time, "s") for time in sensor_peaks])
    state = 0
    pending = None
    decisions = []
    slip_r = slip_s = False
    for time, ring in events:
        if ring == "r":
            if state == 1:
                state = 0
            elif state == 0:
                state, pending = -1, time
            else:
                slip_r = True
            continue
        if state == -1:
            decisions.append((time, 1, time - pending, pending))
            state = 0
        else:
            nearest = min(reference_peaks, key=lambda peak: abs(time - peak), default=math.inf)
            decisions.append((time, 0, abs(time - nearest), nearest))
            if state == 0:
                state = 1
            else:
                slip_s = True
    return decisions, slip_r, slip_s


def dead_zone(checked):
    """Largest lead of a wrong decision, from (lead, right) pairs."""
    return max((lead for lead, right in checked if not right), default=0.0)


def steady_time(changes, at, since):
    """Time for which a set of signals has been steady at a sampling edge."""
    last = max((time for time in changes if time <= at), default=since)
    return at - max(last, since)


def sar_decision(pd_q, slip_r, slip_s):
    """The trial's outcome as the logic takes it at the third sensor valley.

    1 keeps the bit (the reference made its third peak first), 0 drops it,
    None is a fault.
    """
    if slip_r and slip_s:
        return None
    if slip_r or slip_s:
        return int(slip_r)
    return int(pd_q)


def sar_wrong(decision, reference_third, sensor_third, tie=SAR_TIE):
    """Whether a trial's outcome is wrong for the third peaks that it compares."""
    if decision is None:
        return True
    if abs(sensor_third - reference_third) < tie:
        return False
    return decision != int(reference_third < sensor_third)


# ---------------------------------------------------------------- one run
def analyse(name, columns):
    times = columns["time"]
    supply = max(columns["supply"])
    transitions = {signal: edges(times, columns[signal], supply) for signal in COLUMNS[2:]}

    enable = transitions["en"]
    starts = [time for time, sense, _, _ in enable if sense == RISE]
    stops = [time for time, sense, _, _ in enable if sense == FALL]
    if not starts or not stops or stops[0] < starts[0]:
        raise EdgesError(f"{name}: en must rise, then fall")
    start, stop = starts[0], stops[0]

    def peaks(signal, sense=RISE):
        return [time for time, edge, _, _ in transitions[signal] if edge == sense and start < time < stop]

    reference, sensor = peaks("pk_r"), peaks("pk_s")
    decisions, slip_r, slip_s = ideal_pair(reference, sensor)

    unclocked_changes, excused = clocking(transitions, columns)
    result = {
        "unclocked": unclocked_changes,
        "excused": excused,
        "checked": [],
        "delays": [],
        "step_errors": 0,
        "slip_r": any(start < time < stop for time, sense, _, _ in transitions["slip_r"] if sense == RISE),
        "slip_s": any(start < time < stop for time, sense, _, _ in transitions["slip_s"] if sense == RISE),
        "ideal_slip_r": slip_r,
        "ideal_slip_s": slip_s,
    }

    # Each decision is read halfway to the next sensor peak.
    resolved = set()
    for signal in ("pk_r", "pk_s"):
        for time, _, _, step in transitions[signal]:
            if times[step] - times[step - 1] <= RESOLUTION:
                resolved.add(time)
    result["unresolved"] = 0
    following = sensor[1:] + [stop]
    for (time, bit, lead, peak), later in zip(decisions, following):
        if time not in resolved or (peak in reference and peak not in resolved):
            result["unresolved"] += 1
            continue
        taken = level(times, columns["pd_q"], supply, 0.5 * (time + later))
        result["checked"].append((lead, taken == bool(bit)))
        moves = [edge for edge, _, _, _ in transitions["pd_q"] if time <= edge <= 0.5 * (time + later)]
        result["delays"].extend(edge - time for edge in moves[:1])

    # The step follows pd_q at the next valley of its own ring, gated by dsm.
    bit_moves = [time for time, _, _, _ in transitions["pd_q"]]
    dsm = level(times, columns["dsm"], supply, 0.5 * (start + stop))
    for ring, step in (("r", "step"), ("s", "step_s")):
        valleys = peaks("pk_" + ring, FALL)
        for valley, later in zip(valleys, valleys[1:] + [stop]):
            if any(abs(move - valley) < WINDOW for move in bit_moves):
                continue
            expected = level(times, columns["pd_q"], supply, valley) and dsm
            if level(times, columns[step], supply, 0.5 * (valley + later)) != expected:
                result["step_errors"] += 1

    if name in SAR_RUNS:
        result["sar"] = check_sar(name, times, columns, supply, transitions, reference, sensor, start, stop)
    return result


def check_sar(name, times, columns, supply, transitions, reference, sensor, start, stop):
    """The trial judged as the logic judges it, at the third ring_clk rise after en.

    Returns (wrong, steady, decision, separation), with steady the time for
    which pd_q, slip_r and slip_s had not moved at that rise, and separation
    the sensor's third peak minus the reference's, infinite where the
    reference made fewer than three peaks before en fell.
    """
    if len(sensor) < 3:
        raise EdgesError(f"{name}: fewer than three sensor peaks before en falls")
    reference_third = reference[2] if len(reference) >= 3 else math.inf
    valleys = [time for time, sense, _, _ in transitions["ring_clk"] if sense == RISE and start < time < stop]
    separation = sensor[2] - reference_third
    if len(valleys) < 3:
        return True, -math.inf, None, separation
    third = valleys[2]
    taken = [level(times, columns[signal], supply, third) for signal in ("pd_q", "slip_r", "slip_s")]
    decision = sar_decision(*taken)
    changes = [time for signal in ("pd_q", "slip_r", "slip_s")
               for time, _, _, _ in transitions[signal] if time > start]
    wrong = sar_wrong(decision, reference_third, sensor[2])
    return wrong, steady_time(changes, third, start), decision, separation


# ---------------------------------------------------------------- figures
def figures(results):
    # The dead zone is read from the runs that sweep the lead. After an injected
    # peak the pair holds a whole period's error until the slip ends the pass.
    checked = [pair for name in CROSSING_RUNS for pair in results[name]["checked"]]
    delays = [delay for result in results.values() for delay in result["delays"]]
    if not delays:
        raise EdgesError("no decision changed pd_q, so its delay is unknown")
    sar = [results[name] for name in SAR_RUNS]
    return {
        "unclocked_changes": sum(len(result["unclocked"]) for result in results.values()),
        "late_resolutions": sum(len(result["excused"]) for result in results.values()),
        "dead_zone_ns": dead_zone(checked) * 1e9,
        "decisions": len(checked),
        "unresolved_decisions": sum(result["unresolved"] for result in results.values()),
        "wrong_decisions": sum(1 for _, right in checked if not right),
        "decision_delay_ns": max(delays) * 1e9,
        "step_errors": sum(result["step_errors"] for result in results.values()),
        "extra_peak_slip": int(results["extra_peak"]["slip_s"]),
        "missing_peak_slip": int(results["missing_peak"]["slip_r"]),
        "crossing_slip": int(any(results[name]["slip_r"] or results[name]["slip_s"] for name in CROSSING_RUNS)),
        "slip_mismatches": sum((result["slip_r"] != result["ideal_slip_r"]) + (result["slip_s"] != result["ideal_slip_s"])
                               for result in results.values()),
        "sar_errors": sum(1 for result in sar if result["sar"][0]),
        "sar_margin_ns": min(result["sar"][1] for result in sar) * 1e9,
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise EdgesError("give the run folder, or set SIGNOFF_DIR")
    results = {}
    for name in RUNS:
        results[name] = analyse(name, read_run(os.path.join(folder, f"edges_{name}.txt")))
        for effect, time, sense in results[name]["unclocked"]:
            edge = "rises" if sense == RISE else "falls"
            print(f"note: {name}: {effect} {edge} at {time * 1e6:.4f} us without its clock", file=sys.stderr)
        for effect, time, sense, delay, data, value, offset in results[name]["excused"]:
            edge = "rises" if sense == RISE else "falls"
            print(f"note: {name}: {effect} {edge} at {time * 1e6:.4f} us, {delay * 1e9:.1f} ns after its clock, "
                  f"{data} at {value:.2f} V {offset * 1e9:+.1f} ns from the master's closing", file=sys.stderr)
        if name in SAR_RUNS:
            wrong, steady, decision, separation = results[name]["sar"]
            outcome = {None: "fault", 0: "drop", 1: "keep"}[decision]
            verdict = "wrong" if wrong else "right"
            print(f"note: {name}: {outcome} ({verdict}), third peaks {separation * 1e9:+.1f} ns apart, "
                  f"steady {steady * 1e9:.0f} ns", file=sys.stderr)
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except EdgesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
