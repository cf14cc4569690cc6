#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transfer_curve.py  transfer curve and residue sweep, model and transistors
# ----------------------------------------------------------------------------

# Writes doc/data/transfer.csv, doc/data/residue_sweep.csv and
# doc/transfer_curve.md, which are generated and not edited by hand.

import argparse
import csv
import io
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_tables  # noqa: E402
import reading  # noqa: E402

CONFIG = "signoff/riccap.toml"
FOLDER = "build/transfer"
SCRATCH_CONFIG = f"{FOLDER}/riccap_transfer.toml"
DATA = ROOT / "doc/data"
PAGE = ROOT / "doc/transfer_curve.md"

CORNERS = ("tt", "slow", "fast")
DECISIONS = 128
BUDGET_FF = 9.0
LONG_MINUTES = 300
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ---------------------------------------------------------------- points
POINTS = [round(1.5 + 0.25 * n, 4) for n in range(21)]
SWEEP = [round(1.5 + 0.01 * n, 4) for n in range(501)]
LOCAL_POINTS = 12                                    # each side, for the local mean of the sweep

# ---------------------------------------------------------------- sources
TESTBENCH = "tests/rtl/riccap_transfer_tb.sv"
CONTROL = "rtl/riccap_ctrl.sv"
MODEL = "model/riccap_model.sv"
MODEL_SOURCES = [*datasheet_tables.SOURCES["model"], TESTBENCH]
CONVERSION_SOURCES = ["benches/conversion.sp", "circuits", CONTROL, "rtl/riccap_cosim.sv", "tools/synth.tcl"]
POST = "benches/reading.py"

SPICE_ENDED = "Note: Simulation executed from .control section"
RUN_VALUES = ("ready", "fault", "range_flag", "code", "count", "csense", "test_mode")
TESTBENCH_LINE = re.compile(rf"sensor ({NUMBER}) code (\d+) count (\d+) range ([01]) fault ([01]) "
                            rf"ready_us ({NUMBER})")


class TransferError(Exception):
    pass


def shown(path):
    return datasheet_tables.relative(path)


def csense_word(value):
    return f"{value:g}p"


# ---------------------------------------------------------------- model
def model_command(corner):
    return ["nice", "-n", "10", "signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{FOLDER}/model_{corner}"]


def run_model_bench(corner):
    """Characterise the ring pair at the corner through the model bench; its run folder."""
    folder = ROOT / FOLDER / f"model_{corner}"
    log = ROOT / FOLDER / f"model_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"model bench at {corner}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(model_command(corner), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise TransferError(f"the model bench at {corner} exited with {done.returncode}; see {shown(log)}")
    return folder


def parameter_file(folder):
    found = sorted(Path(folder).glob("spec/model/*/riccap_model.params"))
    if len(found) != 1:
        raise TransferError(f"{shown(folder)} holds {len(found)} model parameter files, one is expected")
    return found[0]


def read_parameters(path):
    """{name: value} of a model parameter file, in the model's own format."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise TransferError(f"{shown(path)}:{number}: expected a name and a number, found {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise TransferError(f"{shown(path)}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in ("c_base_pf", "c_unit_pf", "c_step_pf") if name not in values]
    if missing:
        raise TransferError(f"{shown(path)} lacks {', '.join(missing)}")
    return values


def parse_line(line):
    """One testbench line as {sensor_pf, code, count, range, fault, ready_us}."""
    match = TESTBENCH_LINE.fullmatch(line.strip())
    if not match:
        raise TransferError(f"not a conversion line: {line.strip()!r}")
    sensor, code, count, flagged_range, fault, ready = match.groups()
    result = {"sensor_pf": float(sensor), "code": int(code), "count": int(count), "range": int(flagged_range),
              "fault": int(fault), "ready_us": float(ready)}
    if result["code"] > 31 or result["count"] > DECISIONS:
        raise TransferError(f"code {code} or count {count} out of range: {line.strip()!r}")
    return result


def parse_log(text, sensors):
    """Every conversion of a testbench log, checked against the list it was given."""
    found, total = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD info") or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
            continue
        if match := re.fullmatch(r"conversions = (\d+)", line):
            total = int(match[1])
            continue
        found.append(parse_line(line))
    if total is None:
        raise TransferError("the testbench did not reach its end")
    if total != len(found) or len(found) != len(sensors):
        raise TransferError(f"{len(found)} conversions logged, the testbench counted {total}, "
                            f"{len(sensors)} are due")
    for result, sensor in zip(found, sensors):
        if abs(result["sensor_pf"] - sensor) > 1e-6:
            raise TransferError(f"conversion of {result['sensor_pf']:g} pF where {sensor:g} pF was due")
    return found


def compile_testbench():
    image = ROOT / FOLDER / "transfer_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), *(str(ROOT / path) for path in (CONTROL, MODEL, TESTBENCH))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise TransferError(f"iverilog exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return image


def run_testbench(image, parameters, sensors, name):
    """Conversions of the model over a list of sensors, jitter off."""
    folder = ROOT / FOLDER / "transfer_tb"
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / f"{name}.txt"
    listing.write_text("".join(f"{sensor:.4f}\n" for sensor in sensors))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(image), f"+riccap_params={parameters}", f"+sensors={listing}"],
                              cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise TransferError(f"vvp exited with {done.returncode} on {name}: {text.strip()[-300:]}")
    try:
        return parse_log(text, sensors)
    except TransferError as error:
        raise TransferError(f"{shown(log)}: {error}") from None


def model_row(corner, result, parameters):
    """A table row of one model conversion; a flagged one has no reading or error."""
    row = {"corner": corner, "sensor_pf": result["sensor_pf"], "source": "model", "code": result["code"],
           "count": result["count"], "range": result["range"], "fault": result["fault"],
           "reading_pf": None, "error_ff": None, "time_ms": result["ready_us"] / 1000}
    if not (result["range"] or result["fault"]):
        value = (parameters["c_base_pf"] + result["code"] * parameters["c_unit_pf"]
                 + result["count"] / DECISIONS * parameters["c_step_pf"])
        row["reading_pf"] = value
        row["error_ff"] = (value - result["sensor_pf"]) * 1000
    return row


# ---------------------------------------------------------------- transistors
def run_name(corner, sensor):
    return f"{corner}_{csense_word(sensor)}"


def conversion_command(corner, sensor, config=SCRATCH_CONFIG):
    return ["nice", "-n", "10", "signoff", "sim", config, "conversion", "--corner", corner, "--samples", "0",
            "--at", f"csense={csense_word(sensor)}", "--at", "test_mode=0", "--at", "shorted=0", "-j", "1",
            "--out", f"{FOLDER}/{run_name(corner, sensor)}"]


def read_run(folder, corner, sensor):
    """State of one transistor run folder: (state, row or None, note).

    state is finished, missing, unfinished or failed. Only a finished run
    gives a row, with its figures from benches/reading.py (post.log)."""
    folder = Path(folder)
    if not folder.is_dir():
        return "missing", None, "no run folder"
    logs = sorted(folder.glob("spec/conversion/*/run.log"))
    if not logs:
        return "unfinished", None, "no run log yet"
    if len(logs) > 1:
        raise TransferError(f"{shown(folder)} holds {len(logs)} conversion runs, one is expected")
    run = logs[0].parent
    text = logs[0].read_text(errors="replace")
    if SPICE_ENDED not in text:
        return "unfinished", None, "ngspice has not ended"
    values = reading.log_values(text)
    if missing := [name for name in RUN_VALUES if name not in values]:
        return "failed", None, f"run.log lacks {', '.join(missing)}"
    if abs(values["csense"] - sensor * 1e-12) > 1e-6 * sensor * 1e-12 or values["test_mode"] > 0.5:
        raise TransferError(f"{shown(run)} converted {values['csense']:g} F in test mode {values['test_mode']:g}, "
                            f"not {sensor:g} pF")
    if not run.name.startswith(f"{corner}_"):
        raise TransferError(f"{shown(run)} is not a run at {corner}")

    # The post script's output: the flags always, the reading of a valid run
    post = run / "post.log"
    if not post.is_file():
        return "failed", None, "no post.log, so signoff did not run benches/reading.py"
    if (ROOT / POST).stat().st_mtime > post.stat().st_mtime:
        return "stale", None, f"{POST} changed after this run's post.log was written"
    post_text = post.read_text(errors="replace")
    if error := re.search(r"(?m)^error: (.*)$", post_text):
        return "failed", None, f"benches/reading.py: {error[1].strip()}"
    figures = reading.log_values(post_text)
    if "flag_below" not in figures or "flag_above" not in figures:
        return "failed", None, "post.log lacks benches/reading.py's flags"

    flagged_range, fault = int(values["range_flag"] > 0.5), int(values["fault"] > 0.5)
    row = {"corner": corner, "sensor_pf": sensor, "source": "transistors", "code": int(round(values["code"])),
           "count": int(round(values["count"])), "range": flagged_range, "fault": fault,
           "reading_pf": None, "error_ff": None, "time_ms": None}
    if values["ready"] < 0.5:
        return "failed", None, "ready never rose within the frame"
    if not (flagged_range or fault):
        missing = [name for name in ("reading_ff", "error_ff", "time_ms") if name not in figures]
        if missing:
            raise TransferError(f"{shown(post)} lacks {', '.join(missing)} of a valid conversion")
        row["reading_pf"] = figures["reading_ff"] / 1000
        row["error_ff"] = figures["error_ff"]
        row["time_ms"] = figures["time_ms"]
    return "finished", row, ""


def active_runs():
    """The --out folders of the signoff runs now going on this machine, relative to the project."""
    found = set()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            words = (entry / "cmdline").read_bytes().decode(errors="replace").split("\0")
        except OSError:
            continue
        for before, word in zip(words, words[1:]):
            if before == "--out":
                path = Path(word)
                if path.is_absolute() and path.is_relative_to(ROOT):
                    path = path.relative_to(ROOT)
                found.add(os.path.normpath(path))
        for word in words:
            if match := re.search(rf"(?:^|/){re.escape(FOLDER)}/(\w+_[\d.]+p)/", word):
                found.add(f"{FOLDER}/{match[1]}")
    return found


def scratch_config():
    """A copy of the sign-off configuration whose conversion bench runs to the end of the frame."""
    text = (ROOT / CONFIG).read_text()
    bench = re.search(r'(?ms)^\[\[bench\]\]\s*\nname\s*=\s*"conversion"\s*\n.*?(?=^\[|\Z)', text)
    if not bench:
        raise TransferError(f"{CONFIG} has no conversion bench")
    body, count = re.subn(r"(?m)^(minutes\s*=\s*)\d+", rf"\g<1>{LONG_MINUTES}", bench[0])
    if count != 1:
        raise TransferError(f"the conversion bench of {CONFIG} has {count} minutes lines, one is expected")
    path = ROOT / SCRATCH_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:bench.start()] + body + text[bench.end():])
    return path


def start_runs(points, jobs):
    """Run the missing transistor points, jobs at a time, each in its own folder."""
    scratch_config()
    waiting, running = list(points), []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner, sensor = waiting.pop(0)
            name = run_name(corner, sensor)
            log = open(ROOT / FOLDER / f"{name}.log", "w")
            print(f"starting {name}", flush=True)
            running.append((name, subprocess.Popen(conversion_command(corner, sensor), cwd=ROOT, stdout=log,
                                                   stderr=subprocess.STDOUT), log))
        time.sleep(10)
        for entry in list(running):
            name, process, log = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                print(f"{name} ended with exit code {process.returncode}", flush=True)


# ---------------------------------------------------------------- sweep figures
def sweep_figures(rows, step_ff):
    """Worst error, mean and worst departure from the local mean over the unflagged points of a sweep."""
    valid = [row for row in rows if row["error_ff"] is not None]
    if not valid:
        return None
    errors = [row["error_ff"] for row in valid]
    worst = max(errors, key=abs)
    local = []
    for index, error in enumerate(errors):
        window = errors[max(0, index - LOCAL_POINTS):index + LOCAL_POINTS + 1]
        local.append(error - sum(window) / len(window))
    return {"points": len(valid), "flagged": len(rows) - len(valid), "low_pf": valid[0]["sensor_pf"],
            "high_pf": valid[-1]["sensor_pf"], "worst_ff": worst, "mean_ff": sum(errors) / len(errors),
            "least_ff": min(errors), "greatest_ff": max(errors), "step_ff": step_ff,
            "worst_counts": worst / step_ff, "local_counts": max(map(abs, local)) / step_ff}


# ---------------------------------------------------------------- output
def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_csv(name, header, columns, rows):
    text = io.StringIO()
    text.write(f"# {name}  generated by tools/transfer_curve.py, not edited\n")
    for line in header:
        text.write(f"# {line}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([number(row[column], 7) if isinstance(row[column], float) or row[column] is None
                         else row[column] for column in columns])
    DATA.mkdir(parents=True, exist_ok=True)
    (DATA / name).write_text(text.getvalue())
    print(f"wrote {shown(DATA / name)}, {len(rows)} rows")


def model_version():
    """The model source that ran: its last commit, and whether the tree holds changes to it."""
    files = ["benches/model.py", MODEL]
    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h %s", "--", *files],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "--no-optional-locks", "-C", str(ROOT), "status", "--porcelain", "--", *files],
                             capture_output=True, text=True, check=True).stdout.splitlines()
    blob = subprocess.run(["git", "-C", str(ROOT), "hash-object", MODEL], capture_output=True, text=True,
                          check=True).stdout.strip()[:10]
    text = f"last commit {commit.split()[0]} ({commit.partition(' ')[2]})"
    if changed:
        text += f", with uncommitted changes to {', '.join(line[3:] for line in changed)}"
    return text + f"; {MODEL} blob {blob}"


def cell(row):
    if row is None:
        return "not run"
    if row["fault"]:
        return "fault"
    if row["range"]:
        return "range"
    return f"{row['error_ff']:+.1f}"


def not_run_text(corner, absent, states):
    """The points of a corner without a finished run, with the state of those that have a folder."""
    words = []
    for sensor in absent:
        state, _, note = states[(corner, sensor)]
        words.append(f"{sensor:g} pF" + ("" if state == "missing" else f" ({note})"))
    return ", ".join(words)


def write_page(table, sweeps, slow_low_codes, states, runs, model_text, quadratic):
    lines = ["# riccap transfer curve", "",
             "Generated by tools/transfer_curve.py from the runs named in doc/data/transfer.csv. Not edited by hand.",
             "", "## 1 Conversion", "",
             "A conversion gives a reading of Cbase + code * Clsb + count / 128 * Cstep, with each capacitor at its "
             "drawn value at the corner. The error is the reading less the sensor. The real-number model "
             f"({MODEL}) runs with riccap_ctrl in {TESTBENCH}, with its parameters from the model bench at the "
             f"corner{' (periods with the quadratic term)' if quadratic else ''} and its jitter off. "
             "The transistor points are whole 10 ms frames of the conversion bench on the schematic ring pair. "
             "A conversion that sets range or fault gives no reading, only its flag.", "",
             "## 2 Error at each point", "",
             "The table gives the error in fF of each point, or the flag that the conversion set.", "",
             "| Sensor (pF) | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
             "|---:|" + "---:|---:|" * len(CORNERS)]
    for sensor in POINTS:
        cells = [cell(table[(corner, sensor, source)]) if (corner, sensor, source) in table else "not run"
                 for corner in CORNERS for source in ("model", "transistors")]
        lines.append(f"| {sensor:.2f} | " + " | ".join(cells) + " |")

    lines += ["", "## 3 Transistor points not run", "",
              "A transistor point is read only from a run that ended with the figures of benches/reading.py. "
              "The points below have no such run.", ""]
    for corner in CORNERS:
        absent = [sensor for sensor in POINTS if states[(corner, sensor)][0] != "finished"]
        if not absent:
            lines.append(f"- {corner}: every point has run.")
            continue
        lines.append(f"- {corner}: {not_run_text(corner, absent, states)}.")

    lines += ["", "## 4 Residue sweep", "",
              "The model converts 1.5 to 6.5 pF in 10 fF steps (doc/data/residue_sweep.csv). One count of the "
              "delta-sigma pass is Cstep / 128, the quantization step of the reading, so a noiseless conversion "
              "carries up to one count of quantization and start error on top of the ring pair's own error. "
              f"The reading budget is {BUDGET_FF:g} fF. The table gives, over the points that set neither flag, "
              f"the worst error, the mean error, and the largest departure from the mean of the {2 * LOCAL_POINTS + 1} "
              "nearest points. That departure holds the quantization and start part, and also any error that repeats "
              "with each 160 fF code, such as a step weight that differs from Cstep.", "",
              "| Corner | Points | One count (fF) | Span read (pF) | Worst error (fF) | Worst (counts) | "
              "Mean error (fF) | Local departure (counts) | Within 9 fF | Within one count |",
              "|---|---:|---:|---|---:|---:|---:|---:|---|---|"]
    for label, figures in [*((corner, sweeps[corner]) for corner in CORNERS), ("slow, codes 0 to 2", slow_low_codes)]:
        if figures is None:
            lines.append(f"| {label} | 0 | | | | | | | no | no |")
            continue
        lines.append(f"| {label} | {figures['points']} | {figures['step_ff']:.2f} | "
                     f"{figures['low_pf']:.2f} to {figures['high_pf']:.2f} | {figures['worst_ff']:+.1f} | "
                     f"{figures['worst_counts']:+.2f} | {figures['mean_ff']:+.1f} | {figures['local_counts']:.2f} | "
                     f"{'yes' if abs(figures['worst_ff']) <= BUDGET_FF else 'no'} | "
                     f"{'yes' if abs(figures['worst_counts']) <= 1 else 'no'} |")

    lines += ["", "## 5 Runs", "",
              f"The model's parameters come from the model bench ({model_text}). The runs are listed below.", "",
              "| Source | Corner | Run folder | Netlist | Tree |", "|---|---|---|---|---|"]
    for source, corner, folder, netlist, tree in runs:
        lines.append(f"| {source} | {corner} | {folder} | {netlist} | {tree} |")
    PAGE.write_text("\n".join(lines) + "\n")
    print(f"wrote {shown(PAGE)}")


# ---------------------------------------------------------------- main
def main(arguments):
    parser = argparse.ArgumentParser(description="transfer curve of riccap on the model and the transistors")
    parser.add_argument("--run", action="store_true", help="start the transistor runs that are missing or stopped")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="transistor runs at a time, with --run")
    parser.add_argument("--corners", default=",".join(CORNERS), help="for a trial, fewer corners; tables not written")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    if unknown := sorted(set(corners) - set(CORNERS)):
        raise TransferError(f"no corner {', '.join(unknown)}")
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)

    # Transistor runs to start
    if options.run:
        going = active_runs()
        wanted = [(corner, sensor) for corner in corners for sensor in POINTS
                  if f"{FOLDER}/{run_name(corner, sensor)}" not in going
                  and read_run(ROOT / FOLDER / run_name(corner, sensor), corner, sensor)[0] != "finished"]
        print(f"{len(wanted)} transistor points to run, {options.jobs} at a time", flush=True)
        start_runs(wanted, max(1, options.jobs))

    # Model
    image = compile_testbench()
    table, sweep_rows, sweeps, header, runs = {}, [], {}, [], []
    model_text, quadratic, slow_low_codes = model_version(), True, None
    for corner in corners:
        folder = run_model_bench(corner)
        parameters_path = parameter_file(folder)
        parameters = read_parameters(parameters_path)
        quadratic &= "sensor_k2_ns_per_pf2" in parameters
        tree = datasheet_tables.tree_state(folder, MODEL_SOURCES)
        netlist = datasheet_tables.netlist_kind(folder)
        header.append(f"model {corner}: {' '.join(model_command(corner)[3:])}, parameters "
                      f"{shown(parameters_path)}, netlist: {netlist}, tree: {tree}")
        runs.append(("model", corner, f"{FOLDER}/model_{corner}", netlist, tree))

        for result in run_testbench(image, parameters_path, POINTS, f"points_{corner}"):
            table[(corner, result["sensor_pf"], "model")] = model_row(corner, result, parameters)
        rows = [model_row(corner, result, parameters)
                for result in run_testbench(image, parameters_path, SWEEP, f"sweep_{corner}")]
        step_ff = parameters["c_step_pf"] / DECISIONS * 1000
        for row in rows:
            row["error_counts"] = None if row["error_ff"] is None else row["error_ff"] / step_ff
        sweep_rows += rows
        sweeps[corner] = sweep_figures(rows, step_ff)
        if corner == "slow":
            slow_low_codes = sweep_figures([row for row in rows if row["code"] <= 2], step_ff)

    # Transistors
    states, going = {}, active_runs()
    for corner in corners:
        for sensor in POINTS:
            name = run_name(corner, sensor)
            state = read_run(ROOT / FOLDER / name, corner, sensor)
            if state[0] == "unfinished" and f"{FOLDER}/{name}" in going:
                state = ("unfinished", None, "running")
            elif state[0] == "unfinished":
                state = ("unfinished", None, f"stopped, {state[2]}")
            if state[0] == "finished":
                folder = ROOT / FOLDER / name
                try:
                    tree = datasheet_tables.tree_state(folder, CONVERSION_SOURCES)
                except datasheet_tables.TableError as error:
                    state = ("stale", None, str(error))
                else:
                    netlist = datasheet_tables.netlist_kind(folder)
                    where = f"{FOLDER}/{name}" + (f" (a link to {shown(folder)})" if folder.is_symlink() else "")
                    table[(corner, sensor, "transistors")] = state[1]
                    header.append(f"transistors {corner} {sensor:g} pF: "
                                  f"{' '.join(conversion_command(corner, sensor)[3:])}"
                                  f"{', in ' + str(shown(folder)) if folder.is_symlink() else ''}, "
                                  f"netlist: {netlist}, tree: {tree}")
                    runs.append(("transistors", corner, where, netlist, tree))
            states[(corner, sensor)] = state
            print(f"transistors {name}: {state[0]}{', ' + state[2] if state[2] else ''}")

    # Figures for the report
    for corner in corners:
        picked = ", ".join(f"{sensor:g} pF {cell(table[(corner, sensor, 'model')])}" for sensor in (2.0, 4.0, 5.0))
        figures = sweeps[corner]
        worst = "no valid point" if figures is None else \
            f"worst {figures['worst_ff']:+.2f} fF ({figures['worst_counts']:+.2f} counts) over " \
            f"{figures['low_pf']:g} to {figures['high_pf']:g} pF"
        print(f"model {corner}: {picked}; sweep {worst}")
    if slow_low_codes:
        print(f"model slow, codes 0 to 2: worst {slow_low_codes['worst_ff']:+.2f} fF "
              f"({slow_low_codes['worst_counts']:+.2f} counts) over {slow_low_codes['points']} points")

    if corners != list(CORNERS):
        print("tables not written, since not every corner ran")
        return 0

    columns = ["corner", "sensor_pf", "source", "code", "count", "range", "fault", "reading_pf", "error_ff", "time_ms"]
    not_run = [f"{corner}: {not_run_text(corner, absent, states)}" for corner in CORNERS
               if (absent := [sensor for sensor in POINTS if states[(corner, sensor)][0] != "finished"])]
    common = [f"model: {model_text}",
              "Model rows: jitter off, reading = c_base_pf + code c_unit_pf + count / 128 c_step_pf of the parameter "
              "file. Transistor rows: reading_ff and error_ff of benches/reading.py in the run's post.log.",
              "A conversion with range or fault set has no reading or error. time_ms is start to ready."]
    write_csv("transfer.csv", [*common, *header, "transistor points not run, by corner (no folder unless noted):",
                               *(not_run or ["none"])],
              columns, [table[key] for key in sorted(table, key=lambda key: (CORNERS.index(key[0]), key[2], key[1]))])
    write_csv("residue_sweep.csv", [*common, *(line for line in header if line.startswith("model"))],
              ["corner", "sensor_pf", "code", "count", "range", "fault", "reading_pf", "error_ff", "error_counts",
               "time_ms"], sweep_rows)
    write_page(table, sweeps, slow_low_codes, states, runs, model_text, quadratic)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TransferError, datasheet_tables.TableError, reading.ReadingError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
