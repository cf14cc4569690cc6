#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py  datasheet run tables from signoff run folders
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_referral  # noqa: E402
import reading  # noqa: E402

CONFIG = "signoff/riccap.toml"
DATA = ROOT / "doc/data"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONVERSION_LINE = re.compile(r"conversion (\d+) code (\d+) count (\d+) range ([01]) fault ([01])")
FRAME_S = 10e-3

# Files each bench reads, for the tree line of a table
SOURCES = {
    "balance": ["benches/balance.sp", "circuits"],
    "noise":   ["benches/noise.sp", "benches/noise_referral.py", "circuits/cco.sp"],
    "model":   ["benches/model.py", "benches/model_blocks.sp", "benches/noise.sp", "benches/noise_referral.py",
                "benches/reading.py", "circuits", "rtl/riccap_ctrl.sv", "model/riccap_model.sv",
                "tests/rtl/riccap_sndr_tb.sv"],
}


class TableError(Exception):
    pass


# ---------------------------------------------------------------- run folders
def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else Path(path.name)


def bench_runs(folder, bench):
    """{run name: run folder} of one bench in a signoff output folder."""
    runs_folder = Path(folder) / "spec" / bench
    if not runs_folder.is_dir():
        raise TableError(f"{relative(folder)} holds no runs of the {bench} bench")
    runs = {path.name: path for path in runs_folder.iterdir() if path.is_dir()}
    if not runs:
        raise TableError(f"{relative(runs_folder)} is empty")
    return runs


def log_figures(path):
    """Last value of every 'name = number' line of a log."""
    if not path.is_file():
        raise TableError(f"{relative(path)}: no such file")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace")):
        found[name.lower()] = float(value)
    return found


def figures_of(run, names, log="run.log"):
    values = log_figures(run / log)
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise TableError(f"{relative(run / log)}: no {', '.join(missing)}")
    return [values[name] for name in names]


def netlist_kind(folder):
    """Which view of each library cell the run simulated, from its netlists folder."""
    views = sorted(path.name.removesuffix(".spice") for path in (Path(folder) / "netlists").glob("ring_pair.*.spice"))
    if not views:
        return "the deck's own circuit schematic (no library cell)"
    return ", ".join(view.replace(".", " ") for view in views)


def conditions(run):
    """Process, supply, temperature and MIM corner of a run, read from its deck or model header."""
    for name in ("run.sp", "header.spice"):
        path = run / name
        if path.is_file():
            text = path.read_text(errors="replace")
            break
    else:
        raise TableError(f"{relative(run)} has no deck")
    found = {
        "process": re.search(r"continuous/parameters_fet_(\w+)\.spice", text),
        "vdd": re.search(rf"(?m)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text),
        "temp": re.search(rf"(?m)^\.temp\s+({NUMBER})", text),
        "cap": re.search(r"continuous/parameters_cap_(\w+)\.spice", text),
    }
    missing = [key for key, match in found.items() if not match]
    if missing:
        raise TableError(f"{relative(path)} names no {', '.join(missing)}")
    values = {key: match[1] for key, match in found.items()}
    values["cap"] = {"nom": "typ"}.get(values["cap"], values["cap"])
    values["text"] = f"{values['process']}, {values['vdd']} V, {values['temp']} C, cap {values['cap']}"
    return values


def tree_state(folder, sources):
    """Commit of the tree that ran, and any uncommitted change to the files the bench reads.

    The commit is read now, so a source changed since the run makes the line untrue and is an error."""
    tree = Path(folder).resolve()
    while tree != tree.parent and not (tree / ".git").exists():
        tree = tree.parent
    if not (tree / ".git").exists():
        return "not a git tree"

    logs = [path.stat().st_mtime for path in Path(folder).glob("spec/*/*/*.log")]
    files = [path for source in sources for path in ([tree / source] if (tree / source).is_file()
                                                      else (tree / source).rglob("*"))]
    if not logs or not files:
        raise TableError(f"{relative(folder)}: no run logs, or none of {', '.join(sources)}")
    changed = [path for path in files if path.is_file() and path.stat().st_mtime > min(logs)]
    if changed:
        raise TableError(f"{', '.join(str(path.relative_to(tree)) for path in changed)} changed after the runs in "
                         f"{relative(folder)} were made")
    commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "--no-optional-locks", "-C", str(tree), "status", "--porcelain", "--", *sources],
                             capture_output=True, text=True, check=True).stdout.splitlines()
    state = f"commit {commit}"
    if changed:
        state += f" with uncommitted changes to {', '.join(line[3:] for line in changed)}"

    # A run made in another clone is compared with this tree's copies of the sources.
    if tree != ROOT:
        differing = sorted(str(path.relative_to(tree)) for path in files if path.is_file() and
                           (not (ROOT / path.relative_to(tree)).is_file() or
                            (ROOT / path.relative_to(tree)).read_bytes() != path.read_bytes()))
        state += f", whose {', '.join(sources)} " + (f"differ from this tree's in {', '.join(differing)}"
                                                       if differing else "equal this tree's")
    return state


# ---------------------------------------------------------------- output
def write_table(name, header, columns, rows, figures=()):
    """doc/data/NAME.csv: comment lines, 'name = value' comment lines, then the CSV."""
    text = io.StringIO()
    text.write(f"# {name}.csv  generated by tools/datasheet_tables.py from signoff run folders, not edited\n")
    for line in header:
        text.write(f"# {line}\n")
    for key, value in figures:
        text.write(f"# {key} = {value if isinstance(value, str) else format(value, '.6g')}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    DATA.mkdir(parents=True, exist_ok=True)
    path = DATA / f"{name}.csv"
    path.write_text(text.getvalue())
    print(f"wrote {relative(path)}, {len(rows)} rows")


def number(value, digits=7):
    return f"{value:.{digits}g}"


# ---------------------------------------------------------------- balance against supply
def balance(folders):
    rows, commands, kinds, trees = [], [], set(), set()
    for folder in folders:
        runs = bench_runs(folder, "balance")
        swept = {}
        for name, run in runs.items():
            match = re.fullmatch(r"(\w+?)_vdd_(" + NUMBER + ")", name)
            if not match:
                raise TableError(f"{relative(run)} is not a run of a vdd sweep")
            swept.setdefault(match[1], []).append((float(match[2]), run))
        if len(swept) != 1:
            raise TableError(f"{relative(folder)} holds corners {', '.join(sorted(swept))}, one is expected")
        corner, points = next(iter(swept.items()))
        points.sort()
        supplies = ",".join(f"{vdd:g}" for vdd, _ in points)
        commands.append(f"signoff sim {CONFIG} balance --corner {corner} --samples 0 --at vdd={supplies} "
                        f"--out {relative(folder)}")
        kinds.add(netlist_kind(folder))
        trees.add(tree_state(folder, SOURCES["balance"]))

        ratios = {}
        for vdd, run in points:
            ratio, psrr, code, weight = figures_of(run, ("ratio_pct", "psrr_pct", "balance_code", "step_weight"))
            ratios[vdd] = (ratio, psrr)
            rows.append([corner, f"{vdd:g}", conditions(run)["temp"], number(ratio), int(round(code)),
                         number(weight, 5)])

        # The sweep's own ends must give back the psrr_pct of every run in it,
        # within the six digits that the deck prints a ratio to.
        if 1.6 in ratios and 1.95 in ratios:
            for vdd, (ratio, psrr) in ratios.items():
                swing = 100 * abs(ratios[1.95][0] - ratios[1.6][0]) / ratio
                if abs(swing - psrr) > 2e-4 + 1e-3 * psrr:
                    raise TableError(f"{corner} at {vdd:g} V: psrr_pct {psrr:.5g} but the sweep's ends give "
                                     f"{swing:.5g}")
    if len(kinds) != 1 or len(trees) != 1:
        raise TableError(f"the folders ran different netlists or trees: {sorted(kinds)} {sorted(trees)}")
    header = [
        *(f"run: {command}" for command in commands),
        f"netlist: {kinds.pop()}, tree: {trees.pop()}",
        "ratio_pct is the balance bench's ratio at the swept supply: 100 times the sensor ring period over",
        "the reference period weighted as the delta-sigma pass does, (1 - step_weight) with the step off and",
        "step_weight with it on, at the balance_code and step_weight that balance 4.0 pF at the corner.",
        "The supply is the deck's vdd, which --at sets for the rings and every logic level.",
    ]
    write_table("balance_supply", header, ["corner", "vdd_v", "temp_c", "ratio_pct", "balance_code", "step_weight"],
                rows)


# ---------------------------------------------------------------- balance under mismatch
def sample_values(folder):
    """ratio_pct of each mismatch sample: values.csv where it lists the samples, else each sample's log."""
    values_path = Path(folder) / "spec/values.csv"
    if not values_path.is_file():
        raise TableError(f"{relative(values_path)}: no such file, so the run did not finish")
    with open(values_path, newline="") as handle:
        listed = [row for row in csv.DictReader(handle) if row.get("row") == "balance_spread"]
    if not listed:
        raise TableError(f"{relative(values_path)} has no balance_spread row")

    runs = bench_runs(folder, "balance")
    samples = {int(name.rsplit("_", 1)[1]): run for name, run in runs.items() if re.fullmatch(r"tt_sample_\d+", name)}
    if not samples:
        raise TableError(f"{relative(folder)} holds no mismatch samples at tt")
    per_sample = [row for row in listed if re.search(r"sample\D*\d+", row.get("where", ""))]
    if len(per_sample) == len(samples):
        found = {int(re.search(r"sample\D*(\d+)", row["where"])[1]): float(row["value"]) for row in per_sample}
        source = "spec/values.csv"
    else:
        found = {index: figures_of(run, ("ratio_pct",))[0] for index, run in samples.items()}
        source = "each sample's run.log (its spec/values.csv gives the statistic only)"
    if sorted(found) != list(range(1, len(found) + 1)):
        raise TableError(f"samples {sorted(found)} are not numbered 1 to {len(found)}")
    return found, listed, source


def samples_folder(folder, index):
    return Path(folder) / f"spec/balance/tt_sample_{index}"


def mismatch(folder, command):
    found, listed, source = sample_values(folder)
    values = [found[index] for index in sorted(found)]
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    seeds = []
    for index in sorted(found):
        deck = (samples_folder(folder, index) / "run.sp").read_text(errors="replace")
        seed = re.search(r"(?m)^\.option\s+seed\s*=\s*(\d+)", deck)
        if not seed:
            raise TableError(f"sample {index} has no seed in its deck")
        seeds.append(int(seed[1]))
    statistics = [row for row in listed if not re.search(r"sample\D*\d+", row.get("where", ""))]
    for row in statistics:
        if "sigma" in row["where"] and abs(float(row["value"]) - sigma) > 1e-6 * sigma:
            raise TableError(f"sigma {sigma:.7g} from the samples, {row['value']} in spec/values.csv")
    statistic = "; ".join(f"{row['where']} {float(row['value']):.6g} {row['unit']}" for row in statistics)
    header = [
        f"run: {command}",
        f"balance bench at tt, {count} mismatch samples with seeds {min(seeds)} to {max(seeds)}, "
        f"netlist: {netlist_kind(folder)}, tree: {tree_state(folder, SOURCES['balance'])}",
        f"ratio_pct taken from {source}; signoff's balance_spread: {statistic or 'none listed'}",
        f"ratio_pct is the balance ratio at {conditions(samples_folder(folder, 1))['text']}, at the typical",
        "4.0 pF code and step weight.",
    ]
    write_table("balance_mismatch", header, ["sample", "seed", "ratio_pct"],
                [[index, seed, number(found[index])] for index, seed in zip(sorted(found), seeds)],
                [("mean_pct", mean), ("sigma_pct", sigma), ("least_pct", min(values)), ("greatest_pct", max(values))])


# ---------------------------------------------------------------- noise spectrum
def noise(folder):
    runs = bench_runs(folder, "noise")
    if len(runs) != 1:
        raise TableError(f"{relative(folder)} holds {len(runs)} noise runs, one is expected")
    name, run = next(iter(runs.items()))
    try:
        bias = noise_referral.read_bias(run / "noise_bias.txt")
        charge = noise_referral.read_spectrum(run / "noise_charge.txt")
        discharge = noise_referral.read_spectrum(run / "noise_discharge.txt")
        charge_fit = noise_referral.fit_white_flicker(*charge)
        discharge_fit = noise_referral.fit_white_flicker(*discharge)
        referred = noise_referral.refer(charge_fit, discharge_fit, bias)
    except noise_referral.ReferralError as error:
        raise TableError(f"{relative(run)}: {error}") from None
    if charge[0] != discharge[0]:
        raise TableError(f"{relative(run)}: the two spectra are on different frequencies")

    # The bench's own post script must have printed the same input noise.
    printed, = figures_of(run, ("input_noise_ff",), "post.log")
    if abs(printed - referred["input_noise_ff"]) > 1e-4 * printed:
        raise TableError(f"input_noise_ff {referred['input_noise_ff']:.6g} here, {printed:.6g} in post.log")

    corner, _, at = name.partition("_")
    command = f"signoff sim {CONFIG} noise --corner {corner} --samples 0 --out {relative(folder)}"
    header = [
        f"run: {command} ({at.replace('_', ' = ', 1) if at else 'no --at'} from the noise row)",
        f"run at {conditions(run)['text']}, netlist: {netlist_kind(folder)}, "
        f"tree: {tree_state(folder, SOURCES['noise'])}",
        "Current noise density of the loaded conversion stage held at the peak (charge, pfet on) and at the",
        "valley (discharge, nfet on), in A^2/Hz, with noise_referral.py's fit white + flicker / f of each.",
    ]
    figures = [
        ("corner", corner), ("conditions", conditions(run)["text"]),
        ("vh_v", bias["vh"]), ("vl_v", bias["vl"]), ("icharge_a", bias["icharge"]),
        ("idischarge_a", bias["idischarge"]),
        ("cload_f", bias["cload"]), ("period_s", bias["period"]),
        ("cload_high_f", bias["cload_high"]), ("period_high_s", bias["period_high"]),
        ("period_slope_ns_per_ff", referred["period_slope_ns_per_ff"]),
        ("charge_white_a2hz", charge_fit[0]), ("charge_flicker_a2", charge_fit[1]),
        ("charge_fit_error_pct", 100 * charge_fit[2]),
        ("discharge_white_a2hz", discharge_fit[0]), ("discharge_flicker_a2", discharge_fit[1]),
        ("discharge_fit_error_pct", 100 * discharge_fit[2]),
        ("input_noise_ff", referred["input_noise_ff"]), ("white_noise_ff", referred["white_noise_ff"]),
        ("flicker_noise_ff", referred["flicker_noise_ff"]),
    ]
    rows = []
    for frequency, charge_density, discharge_density in zip(charge[0], charge[1], discharge[1]):
        rows.append([number(frequency), number(charge_density), number(charge_fit[0] + charge_fit[1] / frequency),
                     number(discharge_density), number(discharge_fit[0] + discharge_fit[1] / frequency)])
    write_table("noise_spectrum", header,
                ["frequency_hz", "charge_a2hz", "charge_fit_a2hz", "discharge_a2hz", "discharge_fit_a2hz"],
                rows, figures)


# ---------------------------------------------------------------- model record
def model(folder):
    runs = bench_runs(folder, "model")
    if len(runs) != 1:
        raise TableError(f"{relative(folder)} holds {len(runs)} model runs, one is expected")
    corner, run = next(iter(runs.items()))

    log = run / "sndr_tb.log"
    if not log.is_file():
        raise TableError(f"{relative(log)}: no such file")
    record, total = [], None
    for line in log.read_text(errors="replace").splitlines():
        if match := CONVERSION_LINE.fullmatch(line.strip()):
            if int(match[1]) != len(record):
                raise TableError(f"{relative(log)}: conversion {match[1]} where {len(record)} was due")
            record.append(tuple(map(int, match.groups()[1:])))
        elif match := re.fullmatch(r"conversions = (\d+)", line.strip()):
            total = int(match[1])
    if total is None or total != len(record) or not record:
        raise TableError(f"{relative(log)}: {len(record)} conversions logged, the testbench counted {total}")

    # Terms of the reading at the run's own MIM corner
    try:
        ca, dw = reading.kit_cap_parameters(conditions(run)["cap"])
        terms = reading.dac_terms((run / "cells.spice").read_text(errors="replace"), ca, dw)
        readings = [reading.reading(code, count, terms) * 1e15 for code, count, _, _ in record]
    except reading.ReadingError as error:
        raise TableError(f"{relative(run)}: {error}") from None

    printed = log_figures(run / "command.log")
    if "sndr_db" not in printed or "mean_reading_pf" not in printed:
        raise TableError(f"{relative(run / 'command.log')} lacks sndr_db or mean_reading_pf")
    mean = sum(readings) / len(readings) / 1000
    if abs(mean - printed["mean_reading_pf"]) > 1e-5:
        raise TableError(f"mean reading {mean:.6g} pF here, {printed['mean_reading_pf']:.6g} pF in the bench's log")

    command = f"signoff sim {CONFIG} model --corner {corner} --samples 0 --out {relative(folder)}"
    header = [
        f"run: {command}",
        f"run at {conditions(run)['text']}, netlist: {netlist_kind(folder)}, "
        f"tree: {tree_state(folder, SOURCES['model'])}",
        "Record of model/riccap_model.sv with riccap_ctrl in tests/rtl/riccap_sndr_tb.sv (sndr_tb.log):",
        "one conversion started every 10 ms on a 4.0 pF sensor with a 280 fF peak-to-peak 3 Hz sine.",
        "reading_ff is Cbase + code Clsb + count / 128 Cstep at the corner's MIM values (benches/reading.py).",
    ]
    figures = [("corner", corner), ("conditions", conditions(run)["text"]),
               ("bench_sndr_db", printed["sndr_db"]), ("bench_mean_reading_pf", printed["mean_reading_pf"])]
    rows = [[index, number(index * FRAME_S, 6), code, count, flagged_range, fault, number(value, 9)]
            for index, ((code, count, flagged_range, fault), value) in enumerate(zip(record, readings))]
    write_table("model_record", header, ["conversion", "start_s", "code", "count", "range", "fault", "reading_ff"],
                rows, figures)


# ---------------------------------------------------------------- main
def main(arguments):
    parser = argparse.ArgumentParser(description="write the datasheet's run tables under doc/data")
    commands = parser.add_subparsers(dest="table", required=True)
    commands.add_parser("balance", help="ratio against supply, one signoff sim folder a corner").add_argument(
        "folders", nargs="+")
    spread = commands.add_parser("mismatch", help="ratio of the tt mismatch samples of a finished run")
    spread.add_argument("folder")
    spread.add_argument("--command", default=f"signoff run {CONFIG}", help="the command that made the folder")
    commands.add_parser("noise", help="spectra of the noise bench").add_argument("folder")
    commands.add_parser("model", help="the model bench's record").add_argument("folder")
    options = parser.parse_args(arguments)

    if options.table == "balance":
        balance(options.folders)
    elif options.table == "mismatch":
        mismatch(options.folder, options.command)
    elif options.table == "noise":
        noise(options.folder)
    else:
        model(options.folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
