# ----------------------------------------------------------------
# test_noise_referral.py  known-answer tests of the noise referral
# ----------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "noise_referral.py"

# ---------------------------------------------------------------- bias point
# vh - vl = 0.4 V into 4.5 pF gives 18 us of charge at 100 nA and 4.5 us of discharge at 400 nA.
# The ring's period is proportional to its load here, 22.5 us at 4.5 pF and 23.5 us at 4.7 pF.
STAGE = "vh 0.6\nvl 0.2\nicharge 1e-7\nidischarge 4e-7\n"
BIAS = STAGE + "cload 4.5e-12\nperiod 22.5e-6\ncload_high 4.7e-12\nperiod_high 23.5e-6\n"

# A sixth of this period, 3.75 us, does not follow the load, so dT/dC is 4.1667 ns/fF against T/C = 5 ns/fF.
OFFSET_BIAS = STAGE + "cload 4.5e-12\nperiod 22.5e-6\ncload_high 4.7e-12\nperiod_high 23.333333e-6\n"


def frequencies():
    return [0.1 * 10 ** (step / 10) for step in range(61)]


def spectrum(white, flicker):
    """wrdata lines of a current noise amplitude in A/sqrt(Hz)."""
    return "".join(f" {f:.8e}  {math.sqrt(white + flicker / f):.8e} \n" for f in frequencies())


def write(folder, charge, discharge, bias=BIAS):
    (folder / "noise_bias.txt").write_text(bias)
    (folder / "noise_charge.txt").write_text(charge)
    (folder / "noise_discharge.txt").write_text(discharge)


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


# ---------------------------------------------------------------- known answers
def test_white_spectrum(tmp_path):
    # Charge 4e-27 A^2/Hz over 18 us and discharge 1.6e-26 A^2/Hz over 4.5 us each give
    # sigma_Q^2 = 3.6e-32 C^2, so sigma_t is 1.897 ns and 0.474 ns, and sigma_T = 1.9558 ns.
    write(tmp_path, spectrum(4e-27, 0), spectrum(1.6e-26, 0))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["period_jitter_ppm"] == pytest.approx(86.92, rel=0.01)
    assert figures["white_noise_ff"] == pytest.approx(0.04889, rel=0.01)
    assert figures["flicker_noise_ff"] == pytest.approx(0, abs=1e-6)
    assert figures["input_noise_ff"] == pytest.approx(0.04889, rel=0.01)


def test_flicker_spectrum(tmp_path):
    # The window of 136 periods of 22.5 us sits at 326.8 Hz, ln(3268) = 8.092 from 0.1 Hz.
    # Relative current errors 2.845e-5 and 1.422e-5 weigh 18 us and 4.5 us: sigma_T = 0.5160 ns.
    write(tmp_path, spectrum(0, 1e-24), spectrum(0, 4e-24))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["flicker_period_ppm"] == pytest.approx(22.934, rel=0.01)
    assert figures["flicker_noise_ff"] == pytest.approx(0.14595, rel=0.01)
    assert figures["white_noise_ff"] == pytest.approx(0, abs=1e-6)
    assert figures["input_noise_ff"] == pytest.approx(0.14595, rel=0.01)


def test_period_with_offset(tmp_path):
    # The same stage noise as the two spectra above, referred through dT/dC: both parts read 1.2 times higher,
    # while the jitter in ppm of the ramps stays.
    write(tmp_path, spectrum(4e-27, 1e-24), spectrum(1.6e-26, 4e-24), OFFSET_BIAS)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["period_jitter_ppm"] == pytest.approx(86.92, rel=0.01)
    assert figures["flicker_period_ppm"] == pytest.approx(22.934, rel=0.01)
    assert figures["white_noise_ff"] == pytest.approx(1.2 * 0.04889, rel=0.01)
    assert figures["flicker_noise_ff"] == pytest.approx(1.2 * 0.14595, rel=0.01)
    assert figures["input_noise_ff"] == pytest.approx(1.2 * math.hypot(0.04889, 0.14595), rel=0.01)


def test_halves_are_not_swapped(tmp_path):
    # The same white density on the short discharge half gives a quarter of the charge's jitter.
    write(tmp_path, spectrum(1e-30, 0), spectrum(1.6e-26, 0))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["period_jitter_ppm"] == pytest.approx(21.08, rel=0.01)


# ---------------------------------------------------------------- bad input
def test_missing_file(tmp_path):
    write(tmp_path, spectrum(4e-27, 1e-24), spectrum(4e-27, 1e-24))
    (tmp_path / "noise_discharge.txt").unlink()
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_missing_folder(tmp_path):
    done, _ = run(tmp_path / "absent")
    assert done.returncode != 0


@pytest.mark.parametrize("text, message", [
    ("", "points"),
    (" 1.0e-01 3.0e-12\n 1.0e+00 abc\n", "not a number"),
    (" 1.0e-01 3.0e-12 4.0e-12\n", "expected frequency and density"),
    (spectrum(4e-27, 1e-24).replace(" 1.00000000e+00  ", " 1.00000000e+00  -"), "not a positive"),
])
def test_garbled_spectrum(tmp_path, text, message):
    write(tmp_path, spectrum(4e-27, 1e-24), text)
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


def test_nan_density(tmp_path):
    lines = spectrum(4e-27, 1e-24).splitlines(keepends=True)
    lines[5] = " 3.16227766e-01  nan \n"
    write(tmp_path, "".join(lines), spectrum(4e-27, 1e-24))
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert "not a positive" in done.stderr


def test_spectrum_that_does_not_fit(tmp_path):
    # A resonance is neither white nor 1/f.
    lines = [f" {f:.8e}  {1e-13 * (1 + 30 * math.exp(-(math.log10(f) - 2) ** 2)):.8e} \n" for f in frequencies()]
    write(tmp_path, "".join(lines), spectrum(4e-27, 1e-24))
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert "fit" in done.stderr


@pytest.mark.parametrize("bias, message", [
    (BIAS.replace("idischarge 4e-7\n", ""), "idischarge missing"),
    (BIAS.replace("vh 0.6\nvl 0.2", "vh 0.2\nvl 0.6"), "not above vl"),
    (BIAS.replace("icharge 1e-7", "icharge -1e-7"), "not positive"),
    (BIAS.replace("vl 0.2", "vl"), "expected a name and a number"),
    (STAGE, "cload, period, cload_high, period_high missing"),
    (BIAS.replace("period_high 23.5e-6", "period_high 22.5e-6"), "not above period"),
    (BIAS.replace("cload_high 4.7e-12", "cload_high 4.5e-12"), "not above cload"),
    (BIAS.replace("period_high 23.5e-6", "period_high nan"), "not a finite number"),
])
def test_bad_bias(tmp_path, bias, message):
    write(tmp_path, spectrum(4e-27, 1e-24), spectrum(4e-27, 1e-24), bias)
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
