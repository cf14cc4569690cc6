#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  ring pair characterisation and model SNDR run
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_referral  # noqa: E402
import reading  # noqa: E402

# ---------------------------------------------------------------- record
CONVERSIONS = 1000
FRAME_S = 10e-3
SIGNAL_HZ = 3.0
DECISIONS = 128
SEED = 1

# ---------------------------------------------------------------- files
BLOCKS_DECK = "benches/model_blocks.sp"
NOISE_DECK = "benches/noise.sp"
CONTROL = "rtl/riccap_ctrl.sv"
MODEL = "model/riccap_model.sv"
TESTBENCH = "tests/rtl/riccap_sndr_tb.sv"

# ---------------------------------------------------------------- phase detector
# Fixed values from the edges bench (benches/edges.sp). Its dead_zone_ns is
# 7.45 ns at tt and fast and 14.9 ns at slow. In its delta-sigma runs at tt,
# pd_q follows the sensor peak edge by 11.0 to 13.3 ns.
DEAD_ZONE_NS = {"tt": 7.45, "ss": 14.9, "ff": 7.45}
PD_DELAY_NS = 13.3

BLOCK_FIELDS = ("block_case", "sensor_load_pf", "array_code", "step_on", "sensor_period_ns", "ref_period_ns",
                "sensor_start_periods", "ref_start_periods", "sensor_duty", "ref_duty")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONVERSION_LINE = re.compile(r"conversion (\d+) code (\d+) count (\d+) range ([01]) fault ([01])")


NO_JITTER = {"period_jitter_ppm": 0.0, "flicker_period_ppm": 0.0}


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- fits
def fit_period(points):
    """Least-squares t0, k and k2 of T = t0 + k * C + k2 * C^2 from (C, T) points, exact through three."""
    points = list(points)
    if len(points) < 3:
        raise ModelError(f"a period fit needs three loads or more, got {len(points)}")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise ModelError("a period fit got a value that is not a finite number")
    loads = sorted({x for x, _ in points})
    if len(loads) < 3 or min(b - a for a, b in zip(loads, loads[1:])) <= 1e-9 * max(1.0, abs(loads[-1])):
        raise ModelError("a period fit needs three different loads")

    # Centred on the mean load, which keeps the normal equations well conditioned
    centre = sum(x for x, _ in points) / len(points)
    columns = [[1.0] * len(points), [x - centre for x, _ in points], [(x - centre) ** 2 for x, _ in points]]
    normal = [[sum(a * b for a, b in zip(left, right)) for right in columns] for left in columns]
    moments = [sum(a * y for a, (_, y) in zip(column, points)) for column in columns]
    a, b, c = solve(normal, moments)
    return a - b * centre + c * centre * centre, b - 2 * c * centre, c


def period(fit, load):
    t0, k, k2 = fit
    return t0 + (k + k2 * load) * load


def step_capacitance(fit, load, increment):
    """Capacitance that lengthens the fitted period at load by increment."""
    t0, k, k2 = fit
    slope = k + 2 * k2 * load
    if increment == 0:
        return 0.0
    if abs(k2) < 1e-12 * abs(slope):
        return increment / slope

    # Root of k2 x^2 + slope x - increment nearest increment / slope
    discriminant = slope * slope + 4 * k2 * increment
    if slope <= 0 or discriminant < 0:
        raise ModelError(f"no load on the period fit gives a step of {increment:g} ns at {load:g} pF")
    return 2 * increment / (slope + math.sqrt(discriminant))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small square system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("a fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def sine_fit(samples, interval, frequency):
    """Sine, cosine and offset fitted at exactly one frequency over the whole periods of a record.

    Returns the sine's amplitude, the offset, the rms of what is left and the SNDR in dB.
    """
    samples = list(samples)
    periods = math.floor(len(samples) * interval * frequency + 1e-9)
    if periods < 1:
        raise ModelError(f"{len(samples)} samples at {interval:g} s hold no whole period of {frequency:g} Hz")
    used = samples[:math.floor(periods / (interval * frequency) + 1e-9)]
    if not all(math.isfinite(value) for value in used):
        raise ModelError("the record holds a value that is not a finite number")

    columns = [[math.sin(2 * math.pi * frequency * n * interval) for n in range(len(used))],
               [math.cos(2 * math.pi * frequency * n * interval) for n in range(len(used))],
               [1.0] * len(used)]
    normal = [[sum(a * b for a, b in zip(left, right)) for right in columns] for left in columns]
    moments = [sum(a * y for a, y in zip(column, used)) for column in columns]
    sine, cosine, offset = solve(normal, moments)

    residue = [y - sine * s - cosine * c - offset for y, s, c in zip(used, columns[0], columns[1])]
    noise_power = sum(value * value for value in residue) / len(used)
    amplitude = math.hypot(sine, cosine)
    if not noise_power > 0:
        raise ModelError("the record is an exact sine, so the SNDR is not finite")
    if not amplitude > 0:
        raise ModelError("the record holds no sine at the test frequency")
    sndr = 10 * math.log10(amplitude * amplitude / 2 / noise_power)
    return {"amplitude": amplitude, "offset": offset, "noise_rms": math.sqrt(noise_power), "sndr_db": sndr,
            "samples": len(used)}


# ---------------------------------------------------------------- logs
def named_values(text):
    """Every 'name = number' line of an ngspice log, in order."""
    return [(name.lower(), float(value)) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)]


def check_spice_log(text, what):
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        names = sorted({first or second for first, second in failed})
        raise ModelError(f"{what}: measure {', '.join(names)} failed")
    errors = re.findall(r"(?im)^\s*(?:error|fatal)\b.*$", text)
    if errors:
        raise ModelError(f"{what}: {errors[0].strip()}")


def block_cases(text):
    """The four cases of the blocks deck, {case: {field: value}}."""
    cases, current = {}, None
    for name, value in named_values(text):
        if name == "block_case":
            current = int(round(value))
            if current in cases:
                raise ModelError(f"blocks deck: case {current} printed twice")
            cases[current] = {}
        if name in BLOCK_FIELDS and current is not None:
            cases[current][name] = value
    if sorted(cases) != [1, 2, 3, 4]:
        raise ModelError(f"blocks deck: cases {sorted(cases)} printed, 1 to 4 expected")
    for case, fields in cases.items():
        missing = [name for name in BLOCK_FIELDS if name not in fields]
        if missing:
            raise ModelError(f"blocks deck: case {case} lacks {', '.join(missing)}")
        for name, value in fields.items():
            if not math.isfinite(value):
                raise ModelError(f"blocks deck: case {case} {name} is {value}")
        for name in ("sensor_period_ns", "ref_period_ns", "sensor_start_periods", "ref_start_periods"):
            if fields[name] <= 0:
                raise ModelError(f"blocks deck: case {case} {name} is {fields[name]:g}, not positive")
        for name in ("sensor_duty", "ref_duty"):
            if not 0 < fields[name] < 1:
                raise ModelError(f"blocks deck: case {case} {name} is {fields[name]:g}, not a fraction")
    if cases[4]["step_on"] < 0.5 or any(cases[case]["step_on"] > 0.5 for case in (1, 2, 3)):
        raise ModelError("blocks deck: the step must be on in case 4 only")
    if cases[4]["array_code"] != cases[2]["array_code"]:
        raise ModelError("blocks deck: case 4 must repeat the code of case 2")
    return cases


def conversions(text, expected=CONVERSIONS):
    """(code, count, flagged) of every conversion in the testbench log; any gap or stray line is an error.

    flagged is whether the conversion raised range or fault. Such a conversion
    keeps its place in the record at the code and count it delivered."""
    found, total = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("VCD info") or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
            continue
        if match := re.fullmatch(r"conversions = (\d+)", line):
            total = int(match[1])
            continue
        match = CONVERSION_LINE.fullmatch(line)
        if not match:
            raise ModelError(f"testbench log line {number}: {line!r} is not a conversion")
        index, code, count, flagged_range, fault = map(int, match.groups())
        if index != len(found):
            raise ModelError(f"testbench log line {number}: conversion {index} where {len(found)} was due")
        if code > 31 or count > DECISIONS:
            raise ModelError(f"conversion {index}: code {code} or count {count} out of range")
        found.append((code, count, bool(fault or flagged_range)))
    if total is None:
        raise ModelError("the testbench did not reach its end")
    if total != len(found) or len(found) != expected:
        raise ModelError(f"{len(found)} conversions logged, the testbench counted {total}, {expected} are due")
    return found


# ---------------------------------------------------------------- runs
def run(command, log, folder):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-3:]
        raise ModelError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}: {' | '.join(tail)}")
    return Path(log).read_text(errors="replace")


def corner_deck(text, header, netlist, values, extra=(), name=NOISE_DECK):
    """A project deck on the corner's header and netlist, with its .param lines named in values replaced.

    The deck's .lib and circuits/ includes give way to the header, the netlist
    and the extra includes, in that order."""
    lines, placed, replaced = [], False, set()
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.lib\s", line) or re.match(r"(?i)\s*\.include\s+\S*circuits/", line):
            if not placed:
                lines += [f".include {header}", f".include {netlist}", *(f".include {path}" for path in extra)]
                placed = True
            continue
        if match := re.match(r"(?i)\s*\.param\s+(\w+)\s*=", line):
            parameter = match[1].lower()
            if parameter in values:
                line = f".param {parameter} = {values[parameter]}"
                replaced.add(parameter)
        lines.append(line)
    if not placed:
        raise ModelError(f"{name} no longer has the model and circuit includes")
    if missing := sorted(set(values) - replaced):
        raise ModelError(f"{name} has no .param line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def noise_deck(text, header, netlist, supply):
    """The noise bench's deck on the corner's header and netlist, at the corner's supply."""
    return corner_deck(text, header, netlist, {"vdd": supply})


def characterise(folder, root, environment, noise=True):
    """Ring pair figures from the blocks deck, and jitter from the noise bench and its referral.

    Without noise the jitter is zero and the noise bench is not run."""
    blocks = run(["ngspice", "-b", str(root / BLOCKS_DECK)], folder / "blocks.log", folder)
    check_spice_log(blocks, "blocks deck")
    cases = block_cases(blocks)
    if not noise:
        return cases, dict(NO_JITTER)

    for name in ("noise_charge.txt", "noise_discharge.txt", "noise_bias.txt"):
        (folder / name).unlink(missing_ok=True)
    deck = noise_deck((root / NOISE_DECK).read_text(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                      environment["SIGNOFF_VDD"])
    (folder / "noise.sp").write_text(deck)
    noise = run(["ngspice", "-b", "noise.sp"], folder / "noise.log", folder)
    check_spice_log(noise, "noise deck")
    try:
        bias = noise_referral.read_bias(folder / "noise_bias.txt")
        charge = noise_referral.fit_white_flicker(*noise_referral.read_spectrum(folder / "noise_charge.txt"))
        discharge = noise_referral.fit_white_flicker(*noise_referral.read_spectrum(folder / "noise_discharge.txt"))
        jitter = noise_referral.refer(charge, discharge, bias)
    except noise_referral.ReferralError as error:
        raise ModelError(f"noise referral: {error}") from None
    return cases, jitter


def step_units(netlist_text):
    """Switch weight, in LSB units, of the replica's step branch."""
    parts = reading.read_subcircuits(netlist_text)
    if "cap_replica" not in parts:
        raise ModelError("the netlist has no cap_replica")
    found = [params.get("units") for _, nodes, model, params in parts["cap_replica"][1]
             if model == "cap_dac_branch" and "step" in nodes]
    if len(found) != 1 or found[0] is None:
        raise ModelError("cap_replica has no single step branch with its units")
    return reading.spice_number(found[0])


def parameters(cases, jitter, terms, process, units):
    """The model's parameter file as {name: value}; units is the step branch's switch weight."""
    if process not in DEAD_ZONE_NS:
        raise ModelError(f"no dead zone is recorded for process {process!r}")
    to_pf = {name: value * 1e12 for name, value in terms.items()}

    # The code switches the replica's branches onto the sensor node too,
    # which adds about 3 % of their share of the reference period to the
    # sensor period. The model's sensor period does not follow the code, so
    # the replica's share, scaled from the sensor step by switch width, is
    # taken off both rings. The difference, which sets the balance, stays.
    sensor_step = cases[4]["sensor_period_ns"] - cases[2]["sensor_period_ns"]
    reference_step = cases[4]["ref_period_ns"] - cases[2]["ref_period_ns"]
    replica_ns = {n: cases[n]["array_code"] * sensor_step / units for n in (1, 2, 3)}

    # Each ring's period through its three loads
    sensor_loads = [cases[n]["sensor_load_pf"] for n in (1, 2, 3)]
    sensor = fit_period(zip(sensor_loads, (cases[n]["sensor_period_ns"] - replica_ns[n] for n in (1, 2, 3))))
    reference_loads = [reading.reading(int(round(cases[n]["array_code"])), 0, terms) * 1e12 for n in (1, 2, 3)]
    reference = fit_period(zip(reference_loads, (cases[n]["ref_period_ns"] - replica_ns[n] for n in (1, 2, 3))))

    slopes = [fit[1] + 2 * fit[2] * load for fit, loads in ((sensor, sensor_loads), (reference, reference_loads))
              for load in (min(loads), max(loads))]
    if min(slopes) <= 0 or reference_step <= 0 or sensor_step < 0:
        raise ModelError(f"periods do not grow with the load (slopes {', '.join(f'{s:g}' for s in slopes)} ns/pF, "
                         f"steps {reference_step:g} and {sensor_step:g} ns)")

    # Both steps as capacitances on the fitted curves at case 2's loads, so
    # that their increments follow each ring's slope as a capacitor's do
    reference_step_pf = step_capacitance(reference, reference_loads[1], reference_step)
    sensor_step_pf = step_capacitance(sensor, sensor_loads[1], sensor_step)
    return {
        "c_base_pf":            to_pf["base"],
        "c_unit_pf":            to_pf["code0"],
        "c_step_pf":            to_pf["step"],
        "c_sar_pf":             to_pf["sar"],
        "c_test_pf":            to_pf["test"],
        "sensor_t0_ns":         sensor[0],
        "sensor_k_ns_per_pf":   sensor[1],
        "sensor_k2_ns_per_pf2": sensor[2],
        "ref_t0_ns":            reference[0],
        "ref_k_ns_per_pf":      reference[1],
        "ref_k2_ns_per_pf2":    reference[2],
        "ref_step_pf":          reference_step_pf,
        "sensor_step_pf":       sensor_step_pf,
        "sensor_start_periods": cases[2]["sensor_start_periods"],
        "ref_start_periods":    cases[2]["ref_start_periods"],
        "sensor_duty":          cases[2]["sensor_duty"],
        "ref_duty":             cases[2]["ref_duty"],
        "pd_delay_ns":          PD_DELAY_NS,
        "dead_zone_ns":         DEAD_ZONE_NS[process],
        "jitter_white_ppm":     jitter["period_jitter_ppm"],
        "jitter_flicker_ppm":   jitter["flicker_period_ppm"],
        "seed":                 SEED,
    }


def write_parameters(path, values, corner):
    width = max(map(len, values))
    lines = [f"# riccap_model parameters, corner {corner}, from {BLOCKS_DECK} and {NOISE_DECK}"]
    for name, value in values.items():
        lines.append(f"{name:<{width}}  {value}" if name == "seed" else f"{name:<{width}}  {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, root, model, parameter_file, plusargs=()):
    image = folder / "sndr_tb.vvp"
    image.unlink(missing_ok=True)
    sources = [root / CONTROL, model, root / TESTBENCH]
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder / "iverilog.log", folder)
    return run(["vvp", "-n", str(image), f"+riccap_params={parameter_file}", *plusargs], folder / "sndr_tb.log", folder)


def model_conversions(folder, root, model, values, corner, mean_pf=None, amplitude_pf=None, count=CONVERSIONS):
    """Parameter file, then the testbench's record: (code, count, flagged) of each conversion."""
    parameter_file = folder / "riccap_model.params"
    write_parameters(parameter_file, values, corner)
    plusargs = [f"+conversions={count}"]
    if mean_pf is not None:
        plusargs.append(f"+mean_pf={mean_pf:.9g}")
    if amplitude_pf is not None:
        plusargs.append(f"+amplitude_pf={amplitude_pf:.9g}")
    return conversions(simulate(folder, root, model, parameter_file, plusargs), expected=count)


def score(results, terms):
    """Readings in fF, sine fit and number flagged of a record; flagged conversions keep their reading."""
    readings = [reading.reading(code, count, terms) * 1e15 for code, count, _ in results]
    return readings, sine_fit(readings, FRAME_S, SIGNAL_HZ), sum(flagged for _, _, flagged in results)


# ---------------------------------------------------------------- bench set-up
def bench_setup(environment, files=()):
    """Project root and run folder, once signoff's variables and the project's files are there."""
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_CORNER")
    if absent := [name for name in needed if not environment.get(name)]:
        raise ModelError(f"{', '.join(absent)} not set; run the bench through signoff")
    root = Path.cwd()
    for path in (root / BLOCKS_DECK, root / NOISE_DECK, root / CONTROL, root / TESTBENCH, *files):
        path = root / path
        if not path.is_file():
            raise ModelError(f"{path.relative_to(root) if path.is_relative_to(root) else path}: no such file")
    return root, Path(environment["SIGNOFF_DIR"])


def corner_terms(environment):
    """The reading's terms from the corner's netlist and the kit's MIM values, and the step branch's units."""
    ca, dw = reading.kit_cap_parameters(environment.get("SIGNOFF_CAP", "typ"))
    text = Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace")
    return reading.dac_terms(text, ca, dw), step_units(text)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


# ---------------------------------------------------------------- main
def main(arguments):
    parser = argparse.ArgumentParser(description="characterise the ring pair and run the model's SNDR record")
    parser.add_argument("--model", default=MODEL, help="model source, relative to the project")
    options = parser.parse_args(arguments)

    root, folder = bench_setup(os.environ, [options.model])
    model = root / options.model
    terms, units = corner_terms(os.environ)

    cases, jitter = characterise(folder, root, os.environ)
    values = parameters(cases, jitter, terms, os.environ["SIGNOFF_PROCESS"], units)
    results = model_conversions(folder, root, model, values, os.environ["SIGNOFF_CORNER"])
    readings, fit, flagged = score(results, terms)

    figures = {
        "sndr_db":              fit["sndr_db"],
        "flagged":              flagged,
        "signal_ff":            fit["amplitude"],
        "noise_ff":             fit["noise_rms"],
        "mean_reading_pf":      sum(readings) / len(readings) / 1000,
        "conversions":          len(readings),
        "sensor_period_ns":     cases[2]["sensor_period_ns"],
        "ref_period_ns":        cases[2]["ref_period_ns"],
        "balance_code":         cases[2]["array_code"],
        "sensor_t0_ns":         values["sensor_t0_ns"],
        "sensor_k_ns_per_pf":   values["sensor_k_ns_per_pf"],
        "sensor_k2_ns_per_pf2": values["sensor_k2_ns_per_pf2"],
        "ref_t0_ns":            values["ref_t0_ns"],
        "ref_k_ns_per_pf":      values["ref_k_ns_per_pf"],
        "ref_k2_ns_per_pf2":    values["ref_k2_ns_per_pf2"],
        "ref_step_pf":          values["ref_step_pf"],
        "sensor_step_pf":       values["sensor_step_pf"],
        "ref_step_ns":          cases[4]["ref_period_ns"] - cases[2]["ref_period_ns"],
        "sensor_step_ns":       cases[4]["sensor_period_ns"] - cases[2]["sensor_period_ns"],
        "jitter_white_ppm":     values["jitter_white_ppm"],
        "jitter_flicker_ppm":   values["jitter_flicker_ppm"],
    }
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, reading.ReadingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
