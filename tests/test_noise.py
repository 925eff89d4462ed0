# ------------------------------------------------------------------------
# test_noise.py
# Tests of the noise integration and its post script
# ------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowbird import noise, rawfile
from cowbird.noise import NoiseError, integrate

ROOT = Path(__file__).resolve().parents[1]

WHITE  = 1e-16
CORNER = 20.0
LOW    = 0.5
HIGH   = 250.0

# onoise_spectrum and onoise_total printed by ngspice 45 for the deck rc_noise.sp
RC_FREQUENCY = [1.0000000000e+01, 2.1544346900e+01, 4.6415888336e+01, 1.0000000000e+02,
                2.1544346900e+02, 4.6415888336e+02, 1.0000000000e+03, 2.1544346900e+03,
                4.6415888336e+03, 1.0000000000e+04]
RC_ONOISE    = [4.0633586815e-09, 4.0345740475e-09, 3.9085450748e-09, 3.4473646943e-09,
                2.4191425638e-09, 1.3205543651e-09, 6.3992484521e-10, 2.9994783346e-10,
                1.3952082775e-10, 6.4789685218e-11]
RC_TOTAL     = 6.1950924549e-08


def white_flicker(exponent, points_per_decade=5):
    freq = np.logspace(-1, 3, 4 * points_per_decade + 1)
    power = WHITE * (1.0 + (CORNER / freq) ** exponent)
    return freq, np.sqrt(power)


def closed_form(exponent, low=LOW, high=HIGH):
    if exponent == 1.0:
        flicker = CORNER * np.log(high / low)
    else:
        flicker = CORNER ** exponent * (high ** (1 - exponent) - low ** (1 - exponent)) \
            / (1 - exponent)
    return np.sqrt(WHITE * ((high - low) + flicker))


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

@pytest.mark.parametrize("exponent", [1.2, 0.84, 1.0])
def test_white_plus_flicker(exponent):
    freq, density = white_flicker(exponent)
    assert integrate(freq, density, LOW, HIGH) == pytest.approx(closed_form(exponent), rel=0.01)


def test_pure_one_over_f_is_exact():
    # Powers of 4 and 2 make every slope exactly -1, so the logarithmic
    # branch is taken rather than its limit.
    steps = np.arange(-2, 6)
    freq = 4.0 ** steps
    density = 1e-8 * 2.0 ** -steps
    expected = 1e-8 * np.sqrt(np.log(HIGH / LOW))
    assert integrate(freq, density, LOW, HIGH) == pytest.approx(expected, rel=1e-12)


def test_partial_segments_at_band_edges():
    # one sample a decade, so both band edges fall inside a segment
    freq = np.logspace(-1, 3, 5)
    density = np.sqrt(WHITE * (CORNER / freq) ** 1.2)
    expected = np.sqrt(WHITE * CORNER ** 1.2 * (HIGH ** -0.2 - LOW ** -0.2) / -0.2)
    assert integrate(freq, density, LOW, HIGH) == pytest.approx(expected, rel=1e-12)

    split = integrate(freq, density, LOW, 3.0) ** 2 + integrate(freq, density, 3.0, HIGH) ** 2
    assert np.sqrt(split) == pytest.approx(expected, rel=1e-12)


def test_zero_sample_falls_back_to_linear():
    freq = np.array([0.1, 1.0, 10.0, 100.0, 1000.0])
    density = 1e-7 * np.array([1.0, 1.0, 0.0, 1.0, 1.0])
    expected = 1e-7 * np.sqrt(0.5 + 4.5 + 45.0 + 150.0)
    assert integrate(freq, density, LOW, HIGH) == pytest.approx(expected, rel=1e-12)


def test_matches_ngspice_own_total():
    total = integrate(RC_FREQUENCY, RC_ONOISE, RC_FREQUENCY[0], RC_FREQUENCY[-1])
    assert total == pytest.approx(RC_TOTAL, rel=1e-8)


# ------------------------------------------------------------------------
# Refused spectra
# ------------------------------------------------------------------------

def test_band_not_covered():
    freq, density = white_flicker(1.2)
    with pytest.raises(NoiseError, match="not covered"):
        integrate(freq[4:], density[4:], LOW, HIGH)
    with pytest.raises(NoiseError, match="not covered"):
        integrate(freq, density, LOW, 2000.0)


def test_decreasing_frequency():
    freq, density = white_flicker(1.2)
    with pytest.raises(NoiseError, match="increasing"):
        integrate(freq[::-1], density[::-1], LOW, HIGH)


def test_nan_and_negative_density():
    freq, density = white_flicker(1.2)
    bad = density.copy()
    bad[7] = np.nan
    with pytest.raises(NoiseError, match="NaN"):
        integrate(freq, bad, LOW, HIGH)
    bad[7] = -density[7]
    with pytest.raises(NoiseError, match="negative"):
        integrate(freq, bad, LOW, HIGH)


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def write_noise_raw(folder, vectors):
    plot = rawfile.Plot(title="noise", name="Noise Spectral Density Curves", flags=("real",),
                        variables=list(vectors), types=["voltage-density"] * len(vectors),
                        data=dict(vectors))
    path = folder / "noise.raw"
    rawfile.write(path, [plot])
    return path


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "cowbird.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_figure(tmp_path):
    freq = np.logspace(-1, 3, 41)
    white = np.full_like(freq, 100e-9)
    write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": white,
                               "onoise_spectrum": 100 * white})
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert len(figures) == 1
    name, value = figures[0].split(" = ")
    assert name == "noise_uvrms"
    assert float(value) == pytest.approx(0.1 * np.sqrt(HIGH - LOW), rel=1e-4)


def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() != 0

    freq = np.logspace(-1, 3, 41)
    density = np.full_like(freq, 1e-7)
    path = write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": density})
    path.write_bytes(path.read_bytes()[:-16])
    assert noise.main() != 0

    write_noise_raw(tmp_path, {"frequency": freq, "onoise_spectrum": 100 * density})
    assert noise.main() != 0

    write_noise_raw(tmp_path, {"frequency": freq[8:], "inoise_spectrum": density[8:]})
    assert noise.main() != 0

    assert " = " not in capsys.readouterr().out
