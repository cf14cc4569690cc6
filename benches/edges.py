#!/usr/bin/env python3
# ----------------------------------------------------------------
# edges.py  phase detector edge, decision and slip figures
# ----------------------------------------------------------------

import math
import os
import sys

# ---------------------------------------------------------------- runs and columns
RUNS = ("sar_ref", "sar_sensor", "dsm_up", "dsm_down", "dsm_fine", "extra_peak", "missing_peak")
SAR_RUNS = ("sar_ref", "sar_sensor")
CROSSING_RUNS = ("sar_ref", "sar_sensor", "dsm_up", "dsm_down", "dsm_fine")

COLUMNS = (
    "time", "supply", "pk_s", "pk_r", "en", "sar", "dsm",
    "peak_s", "valley_s", "peak_r", "valley_r", "slow_s", "high_s", "low_s", "slow_r", "high_r", "low_r",
    "count0_s", "count1_s", "count0_r", "count1_r", "third_s", "flag_r", "decision",
    "lead_r", "lead_s", "clear", "bit", "retime_r", "retime_s",
    "fire", "pd_q", "step", "step_s", "ring_clk", "slip_r", "slip_s",
)
MINIMUM_ROWS = 20

# ---------------------------------------------------------------- timing
# A change counts as clocked when one of its causes moved at most WINDOW before
# it, or SLOW_WINDOW for the causes that pass the detector's slow stages (the
# delayed ring phases and the clear loop) at the slow corner.
WINDOW = 10e-9
SLOW_WINDOW = 100e-9

# A decision is scored only if both edges that decide it were resolved by
# time steps of at most RESOLUTION, since a longer step leaves its timing
# unknown.
RESOLUTION = 2.5e-9

# Levels below LOW and above HIGH of the supply are logic levels. The time of
# an edge is its last crossing of half the supply.
LOW = 0.3
HIGH = 0.7

RISE, FALL, ANY = 1, -1, 0

# Effect: the edges that may cause it, as (cause, cause edge, effect edge) with
# an optional window of its own. The third-peak decodes may move with either en
# edge, since en resets the counters that they decode.
CAUSES = {
    "peak_s":   [("pk_s", RISE, RISE), ("pk_s", FALL, FALL)],
    "valley_s": [("pk_s", RISE, FALL), ("pk_s", FALL, RISE)],
    "peak_r":   [("pk_r", RISE, RISE), ("pk_r", FALL, FALL)],
    "valley_r": [("pk_r", RISE, FALL), ("pk_r", FALL, RISE)],
    "ring_clk": [("pk_s", FALL, RISE), ("pk_s", RISE, FALL)],
    "high_s":   [("slow_s", RISE, RISE, SLOW_WINDOW), ("peak_s", FALL, FALL)],
    "low_s":    [("slow_s", FALL, RISE, SLOW_WINDOW), ("peak_s", RISE, FALL)],
    "high_r":   [("slow_r", RISE, RISE, SLOW_WINDOW), ("peak_r", FALL, FALL)],
    "low_r":    [("slow_r", FALL, RISE, SLOW_WINDOW), ("peak_r", RISE, FALL)],

    "count0_s": [("high_s", RISE, ANY), ("en", FALL, FALL)],
    "count1_s": [("high_s", RISE, ANY), ("en", FALL, FALL)],
    "count0_r": [("high_r", RISE, ANY), ("en", FALL, FALL)],
    "count1_r": [("high_r", RISE, ANY), ("en", FALL, FALL)],
    "third_s":  [("count0_s", FALL, RISE), ("count1_s", FALL, FALL), ("en", ANY, ANY)],
    "flag_r":   [("count0_r", FALL, RISE), ("count1_r", FALL, FALL), ("en", ANY, ANY)],
    "decision": [("third_s", RISE, ANY), ("en", FALL, FALL)],
    "fire":     [("low_s", RISE, ANY), ("en", FALL, FALL)],

    "lead_r":   [("high_r", RISE, RISE), ("clear", RISE, FALL)],
    "lead_s":   [("high_s", RISE, RISE), ("clear", RISE, FALL)],
    "clear":    [("lead_r", ANY, ANY, SLOW_WINDOW), ("lead_s", ANY, ANY, SLOW_WINDOW), ("en", ANY, ANY)],
    "bit":      [("high_s", RISE, ANY), ("en", FALL, FALL)],
    "retime_r": [("low_r", RISE, ANY), ("en", FALL, RISE)],
    "retime_s": [("low_s", RISE, ANY), ("en", FALL, RISE)],
    "slip_r":   [("high_r", RISE, RISE), ("en", FALL, FALL)],
    "slip_s":   [("high_s", RISE, RISE), ("en", FALL, FALL)],

    "pd_q":     [("decision", ANY, ANY), ("bit", ANY, ANY), ("sar", ANY, ANY)],
    "step":     [("retime_r", ANY, ANY), ("dsm", ANY, ANY)],
    "step_s":   [("retime_s", ANY, ANY), ("dsm", ANY, ANY)],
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


def unclocked(transitions, causes=CAUSES, window=WINDOW):
    """Changes with no cause of theirs within the window.

    A cause counts if it is under way by the time step after the effect's,
    because trapezoidal steps of about 1 ns across a gate chain can show an
    output at its new level one point before the input that drives it.
    """
    found = []
    for effect, rules in causes.items():
        for time, sense, _, step in transitions.get(effect, []):
            clocked = False
            for cause, cause_sense, effect_sense, *own in rules:
                if effect_sense not in (ANY, sense):
                    continue
                limit = own[0] if own else window
                for cause_time, edge, cause_start, _ in transitions.get(cause, []):
                    if cause_sense in (ANY, edge) and cause_start <= step + 1 and time - limit <= cause_time:
                        clocked = True
                        break
                if clocked:
                    break
            if not clocked:
                found.append((effect, time, sense))
    return found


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


def sar_margin(pd_q_changes, fire_rise, since):
    """Time for which pd_q has been steady when fire rises."""
    last = max((time for time in pd_q_changes if time <= fire_rise), default=since)
    return fire_rise - max(last, since)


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

    result = {
        "unclocked": unclocked(transitions),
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
        taken = level(times, columns["bit"], supply, 0.5 * (time + later))
        result["checked"].append((lead, taken == bool(bit)))
        moves = [edge for edge, _, _, _ in transitions["bit"] if time <= edge <= 0.5 * (time + later)]
        result["delays"].extend(edge - time for edge in moves[:1])

    # The step follows bit at the next valley of its own ring, gated by dsm.
    bit_moves = [time for time, _, _, _ in transitions["bit"]]
    dsm = level(times, columns["dsm"], supply, 0.5 * (start + stop))
    for ring, step in (("r", "step"), ("s", "step_s")):
        valleys = peaks("pk_" + ring, FALL)
        for valley, later in zip(valleys, valleys[1:] + [stop]):
            if any(abs(move - valley) < WINDOW for move in bit_moves):
                continue
            expected = level(times, columns["bit"], supply, valley) and dsm
            if level(times, columns[step], supply, 0.5 * (valley + later)) != expected:
                result["step_errors"] += 1

    if name in SAR_RUNS:
        result["sar_errors"], result["sar_margin"] = check_sar(times, columns, supply, transitions,
                                                               reference, sensor, start, stop)
    return result


def check_sar(times, columns, supply, transitions, reference, sensor, start, stop):
    """Errors of the third-peak comparison, and pd_q's steady time before fire."""
    if len(reference) < 3 or len(sensor) < 3:
        raise EdgesError("SAR run has fewer than three peaks on a ring")
    expected = reference[2] < sensor[2]
    fire = [(time, sense) for time, sense, _, _ in transitions["fire"] if start < time < stop]
    if not fire or fire[0][1] != RISE:
        return 1, -math.inf
    fire_rise = fire[0][0]
    errors = len(fire) - 1
    errors += level(times, columns["pd_q"], supply, fire_rise) != expected
    errors += sum(1 for time, _, _, _ in transitions["pd_q"] if fire_rise < time < stop)
    errors += fire_rise < sensor[2]
    margin = sar_margin([time for time, _, _, _ in transitions["pd_q"] if time > start], fire_rise, start)
    return errors, margin


# ---------------------------------------------------------------- figures
def figures(results):
    # The dead zone is read from the runs that sweep the lead. After an injected
    # peak the pair holds a whole period's error until the slip ends the pass.
    checked = [pair for name in CROSSING_RUNS for pair in results[name]["checked"]]
    delays = [delay for result in results.values() for delay in result["delays"]]
    if not delays:
        raise EdgesError("no decision changed the bit, so its delay is unknown")
    sar = [results[name] for name in SAR_RUNS]
    return {
        "unclocked_changes": sum(len(result["unclocked"]) for result in results.values()),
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
        "sar_errors": sum(result["sar_errors"] for result in sar),
        "sar_margin_ns": min(result["sar_margin"] for result in sar) * 1e9,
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
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except EdgesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
