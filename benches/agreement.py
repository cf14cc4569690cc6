#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agreement.py  one conversion on the transistors and on the model
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402
import reading  # noqa: E402

# ---------------------------------------------------------------- input
# The sensor sits at code 15 with the residue at half a step, so that both
# halves convert the same mid-span count far from either end of the SAR
# window and of the delta-sigma pass.
CODE = 15
RESIDUE = reading.DECISIONS // 2

# ---------------------------------------------------------------- files
CONVERSION_DECK = "benches/conversion.sp"
CORE = "circuits/riccap_core.sp"
COSIM = "build/rtl/riccap_cosim.vvp"
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class AgreementError(Exception):
    pass


# ---------------------------------------------------------------- measures
def sensor_value(terms):
    """Sensor capacitance in farads at CODE with the residue at half a step.

    The residue must lie inside the SAR window, c_sar to c_sar + c_unit."""
    residue = RESIDUE / reading.DECISIONS * terms["step"]
    if not terms["sar"] < residue < terms["sar"] + terms["code0"]:
        raise AgreementError(f"half a step ({residue * 1e15:.1f} fF) lies outside the SAR window "
                             f"({terms['sar'] * 1e15:.1f} to {(terms['sar'] + terms['code0']) * 1e15:.1f} fF)")
    return reading.reading(CODE, RESIDUE, terms)


def fraction_error(transistors, model, step):
    """|reading on the transistors - reading on the model| over one step."""
    if not all(math.isfinite(value) for value in (transistors, model, step)) or step <= 0:
        raise AgreementError(f"readings {transistors:g} and {model:g} over a step of {step:g} give no fraction")
    return abs(transistors - model) / step


def transistor_result(values):
    """(code, count) of the transistor conversion; a flag or a missing result is an error."""
    if absent := [name for name in ("ready", "fault", "range_flag", "code", "count") if name not in values]:
        raise AgreementError(f"the conversion log lacks {', '.join(absent)}")
    if values["ready"] < 0.5:
        raise AgreementError("ready never rose, so the transistors gave no reading")
    if raised := [name for name in ("fault", "range_flag") if values[name] > 0.5]:
        raise AgreementError(f"the transistor conversion raised {' and '.join(raised)} "
                             f"(code {values['code']:g}, count {values['count']:g})")
    return int(round(values["code"])), int(round(values["count"]))


# ---------------------------------------------------------------- decks
def core_netlist(text):
    """riccap_core without its includes, since the corner's netlist holds both of its cells."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)\s*\.include\s", line)]
    if not any(re.match(r"(?i)\s*\.subckt\s+riccap_core\s", line) for line in lines):
        raise AgreementError(f"{CORE} holds no riccap_core")
    return "\n".join(lines) + "\n"


def conversion_deck(text, environment, csense, root):
    """The conversion bench on the corner's models and cells, at csense in the normal mode."""
    deck = model_bench.corner_deck(text, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                   {"vdd": environment["SIGNOFF_VDD"], "csense": f"{csense:.9g}",
                                    "test_mode": 0, "shorted": 0},
                                   extra=(STANDARD_CELLS, "riccap_core.sp"), name=CONVERSION_DECK)
    if "$ROOT/" + COSIM not in deck:
        raise AgreementError(f"{CONVERSION_DECK} no longer runs the logic from $ROOT/{COSIM}")
    return deck.replace("$ROOT/", f"{root}/")


# ---------------------------------------------------------------- main
def main():
    root, folder = model_bench.bench_setup(os.environ, [CONVERSION_DECK, CORE, COSIM, model_bench.MODEL])
    terms, units = model_bench.corner_terms(os.environ)
    csense = sensor_value(terms)

    # Model first, which takes a minute against an hour
    cases, jitter = model_bench.characterise(folder, root, os.environ, noise=False)
    values = model_bench.parameters(cases, jitter, terms, os.environ["SIGNOFF_PROCESS"], units)
    (model_code, model_count, model_flagged), = model_bench.model_conversions(
        folder, root, root / model_bench.MODEL, values, os.environ["SIGNOFF_CORNER"],
        mean_pf=csense * 1e12, amplitude_pf=0.0, count=1)
    model_reading = reading.reading(model_code, model_count, terms)

    # Transistors
    (folder / "riccap_core.sp").write_text(core_netlist((root / CORE).read_text()))
    (folder / "conversion.sp").write_text(conversion_deck((root / CONVERSION_DECK).read_text(), os.environ,
                                                          csense, root))
    log = model_bench.run(["ngspice", "-b", "conversion.sp"], folder / "conversion.log", folder)
    model_bench.check_spice_log(log, "conversion deck")
    code, count = transistor_result(reading.log_values(log))
    transistor_reading = reading.reading(code, count, terms)

    figures = {
        "frac_error":            fraction_error(transistor_reading, model_reading, terms["step"]),
        "csense_ff":             csense * 1e15,
        "transistor_code":       code,
        "transistor_count":      count,
        "transistor_reading_ff": transistor_reading * 1e15,
        "model_code":            model_code,
        "model_count":           model_count,
        "model_flagged":         int(model_flagged),
        "model_reading_ff":      model_reading * 1e15,
        "cpu_s":                 model_bench.cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreementError, model_bench.ModelError, reading.ReadingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
