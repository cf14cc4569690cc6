#!/usr/bin/env python3
# ----------------------------------------------------------------
# noise_referral.py  stage current noise referred to the input
# ----------------------------------------------------------------

import math
import os
import sys

# ---------------------------------------------------------------- constants
CYCLES = 128
WINDOW_PERIODS = 136
LOWEST_FREQUENCY = 0.1
MINIMUM_POINTS = 10

# The kit's nfet flicker falls about as f^-0.85, which a 1/f fit meets to about 21% rms.
# 35% still rejects a spectrum of another shape.
FIT_TOLERANCE = 0.35


class ReferralError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_spectrum(path):
    """Frequency and one-sided current noise density (A^2/Hz) from a wrdata file of A/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise ReferralError(f"{path}: no such file")
    frequencies, densities = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ReferralError(f"{path}:{number}: expected frequency and density, found {line.strip()!r}")
            try:
                frequency, amplitude = float(words[0]), float(words[1])
            except ValueError:
                raise ReferralError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(frequency) and frequency > 0):
                raise ReferralError(f"{path}:{number}: frequency {words[0]} is not positive")
            if not math.isfinite(amplitude) or amplitude <= 0:
                raise ReferralError(f"{path}:{number}: density {words[1]} is not a positive number")
            if frequencies and frequency <= frequencies[-1]:
                raise ReferralError(f"{path}:{number}: frequencies do not increase")
            frequencies.append(frequency)
            densities.append(amplitude * amplitude)
    if len(frequencies) < MINIMUM_POINTS:
        raise ReferralError(f"{path}: {len(frequencies)} points, at least {MINIMUM_POINTS} are needed")
    return frequencies, densities


def read_bias(path):
    """Switching points, stage currents and the ring's period at two loads, one 'name value' a line."""
    if not os.path.isfile(path):
        raise ReferralError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ReferralError(f"{path}:{number}: expected a name and a number, found {line.strip()!r}")
            try:
                value = float(words[1])
            except ValueError:
                raise ReferralError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ReferralError(f"{path}:{number}: {words[1]} is not a finite number")
            values[words[0]] = value
    names = ("vh", "vl", "icharge", "idischarge", "cload", "period", "cload_high", "period_high")
    missing = [name for name in names if name not in values]
    if missing:
        raise ReferralError(f"{path}: {', '.join(missing)} missing")
    if values["vh"] <= values["vl"]:
        raise ReferralError(f"{path}: vh {values['vh']} is not above vl {values['vl']}")
    for name in ("icharge", "idischarge", "cload", "period"):
        if values[name] <= 0:
            raise ReferralError(f"{path}: {name} {values[name]} is not positive")
    if values["cload_high"] <= values["cload"]:
        raise ReferralError(f"{path}: cload_high {values['cload_high']} is not above cload {values['cload']}")
    if values["period_high"] <= values["period"]:
        raise ReferralError(f"{path}: period_high {values['period_high']} is not above period {values['period']}")
    return values


# ---------------------------------------------------------------- fit
def fit_white_flicker(frequencies, densities):
    """Least squares of S = w + h/f in relative error. Returns w (A^2/Hz), h (A^2) and the rms error."""
    saa = sab = sbb = sa = sb = 0.0
    for frequency, density in zip(frequencies, densities):
        a, b = 1 / density, 1 / (frequency * density)
        saa, sab, sbb, sa, sb = saa + a * a, sab + a * b, sbb + b * b, sa + a, sb + b
    determinant = saa * sbb - sab * sab
    if not determinant > 1e-12 * saa * sbb:
        raise ReferralError("fit of white plus 1/f noise is singular")
    white = (sa * sbb - sb * sab) / determinant
    flicker = (saa * sb - sab * sa) / determinant

    # Round-off leaves a pure spectrum with a tiny negative other part.
    if -1e-6 * min(densities) < white < 0:
        white = 0.0
    if -1e-6 * min(f * s for f, s in zip(frequencies, densities)) < flicker < 0:
        flicker = 0.0
    if white < 0 or flicker < 0 or not (math.isfinite(white) and math.isfinite(flicker)):
        raise ReferralError(f"fit of white plus 1/f noise failed (white {white:.3g}, flicker {flicker:.3g})")
    error = math.sqrt(sum(((white + flicker / f) / s - 1) ** 2 for f, s in zip(frequencies, densities)) / len(densities))
    if error > FIT_TOLERANCE:
        raise ReferralError(f"white plus 1/f noise fits the spectrum to {100 * error:.0f}% rms only")
    return white, flicker, error


# ---------------------------------------------------------------- referral
def refer(charge, discharge, bias):
    """Input-referred noise in fF from the fit of each half and the bias point."""
    swing = bias["vh"] - bias["vl"]
    halves = []
    for (white, flicker, _), current in ((charge, bias["icharge"]), (discharge, bias["idischarge"])):
        duration = bias["cload"] * swing / current
        charge_sigma = math.sqrt(white * duration / 2)
        halves.append((duration, charge_sigma / current, flicker, current))
    period = sum(duration for duration, *_ in halves)

    # Part of the ring's period does not follow the load, so a sensor change
    # moves the period by dT/dC, less than T/C. Jitter is referred through it.
    slope = (bias["period_high"] - bias["period"]) / (bias["cload_high"] - bias["cload"])

    # White jitter averages over the cycles of the delta-sigma pass.
    white_sigma = math.sqrt(sum(sigma ** 2 for _, sigma, _, _ in halves))
    white_ff = math.sqrt(2) * white_sigma / slope / math.sqrt(CYCLES) * 1e15

    # Flicker stays correlated over the whole window, so it is not averaged.
    window_frequency = 1 / (WINDOW_PERIODS * period)
    if window_frequency <= LOWEST_FREQUENCY:
        raise ReferralError(f"window frequency {window_frequency:.3g} Hz is below {LOWEST_FREQUENCY} Hz")
    span = math.log(window_frequency / LOWEST_FREQUENCY)
    flicker_sigma = math.sqrt(sum((duration * math.sqrt(flicker * span) / current) ** 2
                                  for duration, _, flicker, current in halves))
    flicker_ff = math.sqrt(2) * flicker_sigma / slope * 1e15

    return {
        "input_noise_ff": math.hypot(white_ff, flicker_ff),
        "white_noise_ff": white_ff,
        "flicker_noise_ff": flicker_ff,
        "period_jitter_ppm": white_sigma / period * 1e6,
        "flicker_period_ppm": flicker_sigma / period * 1e6,
        "period_slope_ns_per_ff": slope * 1e-6,
    }


# ---------------------------------------------------------------- main
def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ReferralError("give the run folder, or set SIGNOFF_DIR")
    bias = read_bias(os.path.join(folder, "noise_bias.txt"))
    charge = fit_white_flicker(*read_spectrum(os.path.join(folder, "noise_charge.txt")))
    discharge = fit_white_flicker(*read_spectrum(os.path.join(folder, "noise_discharge.txt")))
    figures = refer(charge, discharge, bias) | {"fit_error_pct": 100 * max(charge[2], discharge[2])}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReferralError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
