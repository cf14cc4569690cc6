#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reading.py  conversion reading with the corner's own MIM values
# ----------------------------------------------------------------------------
"""Post script of the conversion bench.

The reading is Cbase + sum(bit_k * C_k) + count / 128 * Cstep, where every term
is the capacitance that the kit's model gives the drawn MIM at the corner,
ca * (w + dw) * (l + dw). Mismatch draws are left out, so the reading is the
one that the host computes from nominal values.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
CONTROLS = ("code0", "code1", "code2", "code3", "code4", "sar", "step")
DECISIONS = 128
SKIPPED = 8
FRAME_S = 10e-3
CAP_FILES = {"typ": "nom", "high": "high", "low": "low"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReadingError(Exception):
    pass


# ---------------------------------------------------------------- kit values
def kit_cap_parameters(cap_corner, pdk_root=None):
    """(ca in F/um^2, dw in um) of cap_mim_m3_1 at a passive corner: typ, high or low."""
    if cap_corner not in CAP_FILES:
        raise ReadingError(f"unknown capacitor corner {cap_corner!r}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ReadingError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/continuous", f"parameters_cap_{CAP_FILES[cap_corner]}.spice")
    if not path.exists():
        raise ReadingError(f"missing kit file {path.name}")
    return parse_cap_parameters(path.read_text())


def parse_cap_parameters(text):
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", text)
        if not match:
            raise ReadingError(f"no {name} in the kit's capacitor parameters")
        found[name] = float(match[1]) + float(match[2])
    # The kit gives ca per um^2 and dw in metres, for sizes in um.
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(w, l, ca, dw):
    if w <= 0 or l <= 0:
        raise ReadingError(f"MIM of w={w} l={l} um")
    return ca * (w + dw) * (l + dw)


# ---------------------------------------------------------------- netlist
def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    if not match:
        raise ReadingError(f"not a number: {word!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
    return float(match[1]) * scale[match[2]]


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model, params)])} for every .subckt."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    parts, inside = {}, None
    for line in lines:
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line[0] == "*":
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            parts[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif first == ".ends":
            inside = None
        elif inside and first[0] == "x":
            plain = [w.lower() for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            parts[inside][1].append((first, plain[:-1], plain[-1], params))
    return parts


def mims_under(parts, top):
    """Every MIM below subcircuit top: (path of instances, top-level nodes of its plates, w, l)."""
    found = []

    def walk(name, mapping, path):
        ports, elements = parts[name]
        for instance, nodes, model, params in elements:
            here = [mapping.get(node, f"{'.'.join(path)}.{node}" if path else node) for node in nodes]
            if model == MIM:
                copies = spice_number(params.get("m", params.get("mult", "1")))
                for _ in range(int(round(copies))):
                    found.append(((*path, instance), here, spice_number(params["w"]), spice_number(params["l"])))
            elif model in parts:
                walk(model, dict(zip(parts[model][0], here)), (*path, instance))

    if top not in parts:
        raise ReadingError(f"the netlist has no subcircuit {top}")
    walk(top, {port: port for port in parts[top][0]}, ())
    return found


def dac_terms(netlist_text, ca, dw):
    """Capacitance of each term of the reading: base, code0..code4, sar, step and test, in farads."""
    parts = read_subcircuits(netlist_text)
    pair = parts.get("ring_pair")
    if pair is None:
        raise ReadingError("the netlist has no ring_pair")
    dac = next((nodes for instance, nodes, model, _ in pair[1] if model == "cap_dac"), None)
    if dac is None:
        raise ReadingError("ring_pair holds no cap_dac")
    terms = dict.fromkeys(("base", *CONTROLS, "test"), 0.0)
    dac_ports = parts["cap_dac"][0]
    elements = parts["cap_dac"][1]
    for path, plates, w, l in mims_under(parts, "cap_dac"):
        if len(path) > 1:
            drivers = [nodes for instance, nodes, _, _ in elements if instance == path[0]]
        elif plates[0] == dac_ports[0]:
            drivers = []
        else:
            drivers = [nodes for instance, nodes, model, _ in elements if model != MIM and plates[0] in nodes]
        control = "base"
        if drivers or len(path) > 1:
            used = [node for nodes in drivers for node in nodes if node in CONTROLS and node in dac_ports]
            if len(used) != 1:
                raise ReadingError(f"the MIM {'.'.join(path)} is switched by {used or 'no control'}, not one control")
            control = used[0]
        terms[control] += mim_capacitance(w, l, ca, dw)
    for path, _, w, l in mims_under(parts, "ring_pair"):
        if path[0].startswith("xtest"):
            terms["test"] += mim_capacitance(w, l, ca, dw)
    missing = [name for name in ("base", *CONTROLS, "test") if terms[name] == 0]
    if missing:
        raise ReadingError(f"no MIM found for {', '.join(missing)}")
    return terms


def reading(code, count, terms):
    if not 0 <= code <= 31 or not 0 <= count <= DECISIONS:
        raise ReadingError(f"code {code} or count {count} out of range")
    total = terms["base"] + count / DECISIONS * terms["step"]
    for bit in range(5):
        if code >> bit & 1:
            total += terms[f"code{bit}"]
    return total


# ---------------------------------------------------------------- log
def log_values(text):
    values = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        values[name.lower()] = float(value)
    return values


def logic_power_uw(folder):
    """The logic's share from OpenSTA, on the synthesised netlist with the frame's activity."""
    vcd = Path(folder, "frame.vcd")
    if not vcd.exists():
        raise ReadingError("no frame.vcd from the co-simulation")
    done = subprocess.run(["bash", "tools/logic_power.sh", str(vcd)], capture_output=True, text=True)
    match = re.search(rf"(?m)^logic_power_uw\s*=\s*({NUMBER})", done.stdout)
    if done.returncode != 0 or not match:
        raise ReadingError(f"logic power failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(match[1])


# ---------------------------------------------------------------- valley count
def vcd_changes(text, names):
    """Changes of the named one-bit signals of a VCD's top scope, as (tick, value) lists."""
    codes, changes, tick = {}, {name: [] for name in names}, 0
    header, body = text.split("$enddefinitions", 1) if "$enddefinitions" in text else ("", "")
    if not body:
        raise ReadingError("frame.vcd has no definitions")
    for size, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)", header):
        if name in changes and name not in codes.values():
            if size != "1":
                raise ReadingError(f"frame.vcd: {name} is {size} bits wide")
            codes[code] = name
    if missing := set(names) - set(codes.values()):
        raise ReadingError(f"frame.vcd lacks {', '.join(sorted(missing))}")
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$") or line[0] in "bBrR":
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise ReadingError(f"frame.vcd: garbled time {line[:20]}")
            tick = int(line[1:])
        elif line[0] in "01xXzZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((tick, line[0]))
        elif line[0] not in "01xXzZ":
            raise ReadingError(f"frame.vcd: unparsed line {line[:20]}")
    return changes


def valley_ones(changes):
    """Ones of pd_q sampled at the sensor valley edges (ring_clk rising) of the last
    delta-sigma pass, after the skipped decisions, as the ring_clk counters take them.
    The dump's last lines can be lost when the simulation stops at ready, so the pass
    is taken from the last rise of en and must hold every counted valley."""
    en_rises = [tick for tick, value in changes["en"] if value == "1"]
    if not en_rises:
        raise ReadingError("frame.vcd holds no delta-sigma pass")
    start = en_rises[-1]
    valleys = [tick for tick, value in changes["ring_clk"] if value == "1" and tick > start]
    if len(valleys) < SKIPPED + DECISIONS:
        raise ReadingError(f"{len(valleys)} valley edges in the delta-sigma pass, "
                           f"fewer than {SKIPPED + DECISIONS}")
    pd_q = changes["pd_q"]
    ones = 0
    for valley in valleys[SKIPPED:SKIPPED + DECISIONS]:
        before = [value for tick, value in pd_q if tick < valley]
        if not before or before[-1] not in "01":
            raise ReadingError(f"pd_q unknown at the valley at tick {valley}")
        ones += before[-1] == "1"
    return ones


def valid(values):
    """A conversion counts only if ready rose with neither fault nor range."""
    return values["ready"] > 0.5 and values["fault"] < 0.5 and values["range_flag"] < 0.5


def span_flags(values):
    """Whether the conversion flagged a sensor below or above the span: range with
    the count clipped to that end, or fault. Both stay 0 if ready never rose."""
    if values["ready"] < 0.5:
        return {"flag_below": 0, "flag_above": 0}
    fault = values["fault"] > 0.5
    clipped = values["range_flag"] > 0.5
    count = int(round(values["count"]))
    return {"flag_below": int(fault or (clipped and count == 0)),
            "flag_above": int(fault or (clipped and count == DECISIONS))}


def figures(values, terms, logic_uw):
    """The bench's printed figures, from the run's values and the reading's terms."""
    if not valid(values):
        return {}
    analog = values["supply_v"] * values["charge_c"] / FRAME_S * 1e6
    found = {"analog_power_uw": analog, "logic_power_uw": logic_uw, "power_uw": analog + logic_uw}
    if "t_ready" not in values:
        raise ReadingError("run.log lacks t_ready")
    result = reading(int(round(values["code"])), int(round(values["count"])), terms)
    found["time_ms"] = (values["t_ready"] - values["t_start"]) * 1e3
    found["reading_ff"] = result * 1e15
    if values["test_mode"] > 0.5:
        found["test_cap_ff"] = terms["test"] * 1e15
        found["test_error_pct"] = 100 * (result - terms["test"]) / terms["test"]
    elif "csense" not in values:
        raise ReadingError("run.log lacks csense")
    else:
        found["error_ff"] = (result - values["csense"]) * 1e15
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log, netlist = folder / "run.log", folder / "cells.spice"
    for path in (log, netlist):
        if not path.exists():
            raise ReadingError(f"missing {path.name}")
    values = log_values(log.read_text(errors="replace"))
    needed = ("ready", "fault", "range_flag", "code", "count", "t_start", "charge_c", "supply_v", "test_mode")
    if absent := [name for name in needed if name not in values]:
        raise ReadingError(f"run.log lacks {', '.join(absent)}")
    ca, dw = kit_cap_parameters(os.environ.get("SIGNOFF_CAP", "typ"))
    terms = dac_terms(netlist.read_text(errors="replace"), ca, dw)
    found = figures(values, terms, logic_power_uw(folder))
    if found:
        vcd = (folder / "frame.vcd").read_text(errors="replace")
        ones = valley_ones(vcd_changes(vcd, ("en", "ring_clk", "pd_q")))
        found["valley_ones"] = ones
        found["valley_mismatch"] = abs(ones - int(round(values["count"])))
    for name, value in span_flags(values).items():
        print(f"{name} = {value}")
    if not found:
        flags = [name for name, bad in (("ready low", values["ready"] < 0.5), ("fault", values["fault"] > 0.5),
                                        ("range", values["range_flag"] > 0.5)) if bad]
        print(f"note: {', '.join(flags)} at the end of the frame, so no reading, error or power is given")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ReadingError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
