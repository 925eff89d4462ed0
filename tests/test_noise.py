# ------------------------------------------------------------------------
# test_noise.py
# Tests of the noise integration and its post script
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowbird import noise, rawfile
from cowbird.noise import BOLTZMANN, KELVIN, NoiseError, combine, integrate, total_input_noise

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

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


# gate network of 1 pS through a 17.9 pF input capacitor at 70 C, one gate
GATE_G     = 1e-12
GATE_CIN   = 17.9e-12
GATE_TEMP  = 70.0
GATE_UVRMS = 1e6 * np.sqrt(4 * BOLTZMANN * (GATE_TEMP + KELVIN) * GATE_G
                           / (2 * np.pi * GATE_CIN) ** 2 * (1 / LOW - 1 / HIGH))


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
# Gate network noise
# ------------------------------------------------------------------------

def bench_grid():
    return np.logspace(-1, 3, 81)


def flat_gate(freq, conductance=GATE_G, cin=GATE_CIN):
    omega = 2 * np.pi * freq
    return conductance + 1j * omega * cin, 1 / (1j * omega * cin)


def gates(freq, gp=GATE_G, gn=0.0):
    y_gp, z_gp = flat_gate(freq, gp)
    y_gn, z_gn = flat_gate(freq, gn)
    return {"gp": y_gp, "gn": y_gn}, {"gp": z_gp, "gn": z_gn}


def test_gate_term_known_answer():
    freq = bench_grid()
    figures = combine(freq, np.zeros_like(freq), *gates(freq), GATE_TEMP)
    assert GATE_UVRMS == pytest.approx(1.73, abs=0.005)
    assert figures.gate_uvrms == pytest.approx(GATE_UVRMS, rel=1e-9)
    assert figures.total_uvrms == pytest.approx(GATE_UVRMS, rel=1e-9)
    assert figures.amplifier_uvrms == 0.0
    assert figures.g_gp_ps == pytest.approx(1.0, rel=1e-9)
    assert figures.g_gn_ps == 0.0


def test_amplifier_and_gates_add_in_power():
    freq = bench_grid()
    white = np.full_like(freq, 100e-9)
    figures = combine(freq, white, *gates(freq, gp=GATE_G, gn=GATE_G), GATE_TEMP)
    amplifier = 0.1 * np.sqrt(HIGH - LOW)
    assert figures.amplifier_uvrms == pytest.approx(amplifier, rel=1e-9)
    assert figures.gate_uvrms == pytest.approx(np.sqrt(2) * GATE_UVRMS, rel=1e-9)
    assert figures.total_uvrms == pytest.approx(np.hypot(amplifier, figures.gate_uvrms), rel=1e-3)


def test_factor_of_two_in_admittance_is_caught():
    freq = bench_grid()
    doubled = combine(freq, np.zeros_like(freq), *gates(freq, gp=2 * GATE_G), GATE_TEMP)
    assert doubled.gate_uvrms == pytest.approx(np.sqrt(2) * GATE_UVRMS, rel=1e-9)
    assert doubled.gate_uvrms != pytest.approx(1.73, abs=0.05)
    assert doubled.g_gp_ps == pytest.approx(2.0, rel=1e-9)


def test_negative_admittance_refused():
    freq = bench_grid()
    admittances, transfers = gates(freq, gp=-GATE_G)
    with pytest.raises(NoiseError, match="negative real part"):
        combine(freq, np.zeros_like(freq), admittances, transfers, GATE_TEMP)


def test_points_outside_the_band_do_not_count():
    # 0.447 and 251 Hz are the samples that bound the band on the bench's grid
    freq = bench_grid()
    admittances, transfers = gates(freq)
    outside = (freq < 0.44) | (freq > 252.0)
    admittances["gp"] = np.where(outside, -1e-9, admittances["gp"])
    figures = combine(freq, np.zeros_like(freq), admittances, transfers, GATE_TEMP)
    assert figures.gate_uvrms == pytest.approx(GATE_UVRMS, rel=1e-9)


@pytest.mark.parametrize("temp", ["hot", "nan", "", None, 350.0, -300.0])
def test_unusable_temperature_refused(temp):
    freq = bench_grid()
    with pytest.raises(NoiseError, match="temperature"):
        combine(freq, np.zeros_like(freq), *gates(freq), temp)


def test_temperature_enters_as_kelvin():
    freq = bench_grid()
    hot = combine(freq, np.zeros_like(freq), *gates(freq), 70.0).gate_uvrms
    cold = combine(freq, np.zeros_like(freq), *gates(freq), 0.0).gate_uvrms
    assert (hot / cold) ** 2 == pytest.approx((70.0 + KELVIN) / KELVIN, rel=1e-12)


def test_gate_vectors_must_match_the_grid():
    freq = bench_grid()
    admittances, transfers = gates(freq)
    transfers["gn"] = transfers["gn"][:-1]
    with pytest.raises(NoiseError, match="transfer at gn"):
        combine(freq, np.zeros_like(freq), admittances, transfers, GATE_TEMP)

    admittances, transfers = gates(freq)
    del admittances["gn"]
    with pytest.raises(NoiseError, match="each of gp, gn"):
        combine(freq, np.zeros_like(freq), admittances, transfers, GATE_TEMP)

    admittances, transfers = gates(freq)
    admittances["gp"][40] = np.nan
    with pytest.raises(NoiseError, match="NaN"):
        combine(freq, np.zeros_like(freq), admittances, transfers, GATE_TEMP)


def test_matches_ngspice_with_noisy_gate_resistors(tmp_path):
    # ngspice 45 output of the deck gate_network.sp at 70 C: the channel's
    # spectrum with its gate resistors noiseless, the gate admittances and
    # transfers, and the spectrum of a copy with every resistor noisy
    for name, copy in (("noise", noise.RAW_NAME), ("gate", noise.GATE_RAW_NAME)):
        shutil.copy(CASES / f"gate_network_{name}.txt", tmp_path / copy)
    figures = total_input_noise(tmp_path, 70.0)
    plot = rawfile.find_plot(rawfile.read(CASES / "gate_network_reference.txt"), "frequency",
                             "inoise_spectrum")
    reference = 1e6 * integrate(plot.real("frequency"), plot.real("inoise_spectrum"), LOW, HIGH)

    assert figures.total_uvrms == pytest.approx(reference, rel=1e-5)
    assert figures.gate_uvrms > 4 * figures.amplifier_uvrms
    assert figures.g_gp_ps == pytest.approx(5.99, abs=0.01)
    assert figures.g_gn_ps == pytest.approx(2.0, rel=1e-6)
    assert total_input_noise(tmp_path, 27.0).total_uvrms != pytest.approx(reference, rel=0.01)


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


def write_gate_raw(folder, freq, admittances, transfers, drop=()):
    vectors = {"frequency": freq.astype(complex)}
    vectors |= {f"y_{gate}": admittances[gate] for gate in ("gp", "gn")}
    vectors |= {f"z_{gate}": transfers[gate] for gate in ("gp", "gn")}
    vectors = {name: value for name, value in vectors.items() if name not in drop}
    kinds = {"frequency": "frequency", "y": "admittance", "z": "impedance"}
    plot = rawfile.Plot(title="noise", name="AC Analysis", flags=("complex",),
                        variables=list(vectors),
                        types=[kinds[name.split("_")[0]] for name in vectors],
                        data=dict(vectors))
    path = folder / "gate.raw"
    rawfile.write(path, [plot])
    return path


def run_post(folder, temp="70"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, "-m", "cowbird.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return figures


def test_post_script_prints_figures(tmp_path):
    freq = bench_grid()
    white = np.full_like(freq, 100e-9)
    write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": white,
                               "onoise_spectrum": 100 * white})
    write_gate_raw(tmp_path, freq, *gates(freq, gp=GATE_G, gn=2 * GATE_G))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["noise_uvrms", "amplifier_noise_uvrms", "gate_noise_uvrms",
                             "g_gp_ps", "g_gn_ps"]
    gate = np.sqrt(3) * GATE_UVRMS
    assert figures["amplifier_noise_uvrms"] == pytest.approx(0.1 * np.sqrt(HIGH - LOW), rel=1e-4)
    assert figures["gate_noise_uvrms"] == pytest.approx(gate, rel=1e-4)
    assert figures["noise_uvrms"] == pytest.approx(np.hypot(gate, 0.1 * np.sqrt(HIGH - LOW)),
                                                   rel=1e-3)
    assert figures["g_gp_ps"] == pytest.approx(1.0, rel=1e-4)
    assert figures["g_gn_ps"] == pytest.approx(2.0, rel=1e-4)


def test_post_script_takes_the_run_temperature(tmp_path):
    freq = bench_grid()
    write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": np.zeros_like(freq)})
    write_gate_raw(tmp_path, freq, *gates(freq))
    hot = printed(run_post(tmp_path, "70"))["gate_noise_uvrms"]
    cold = printed(run_post(tmp_path, "0"))["gate_noise_uvrms"]
    assert hot == pytest.approx(GATE_UVRMS, rel=1e-4)
    assert (hot / cold) ** 2 == pytest.approx((70.0 + KELVIN) / KELVIN, rel=1e-3)


def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert noise.main() != 0

    freq = bench_grid()
    density = np.full_like(freq, 1e-7)
    write_gate_raw(tmp_path, freq, *gates(freq))
    path = write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": density})
    path.write_bytes(path.read_bytes()[:-16])
    assert noise.main() != 0

    write_noise_raw(tmp_path, {"frequency": freq, "onoise_spectrum": 100 * density})
    assert noise.main() != 0

    write_noise_raw(tmp_path, {"frequency": freq[8:], "inoise_spectrum": density[8:]})
    assert noise.main() != 0

    assert " = " not in capsys.readouterr().out


def test_post_script_fails_on_bad_gate_input(tmp_path, monkeypatch, capsys):
    def refused(reason):
        assert noise.main() != 0
        output = capsys.readouterr()
        assert " = " not in output.out
        assert reason in output.err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    freq = bench_grid()
    write_noise_raw(tmp_path, {"frequency": freq, "inoise_spectrum": np.full_like(freq, 1e-7)})
    refused("cannot read raw file")

    # a vector missing, the file cut short or garbled, a shifted or shorter grid
    write_gate_raw(tmp_path, freq, *gates(freq), drop=("z_gn",))
    refused("no plot holds")
    path = write_gate_raw(tmp_path, freq, *gates(freq))
    path.write_bytes(path.read_bytes()[:-40])
    refused("binary block")
    path.write_text("Title: noise\nPlotname: AC Analysis\nFlags: complex\nno such line\n")
    refused("not understood")
    write_gate_raw(tmp_path, 1.01 * freq, *gates(freq))
    refused("frequency grid")
    write_gate_raw(tmp_path, freq[:-1], *gates(freq[:-1]))
    refused("frequency grid")

    # the sign of the admittance swapped
    admittances, transfers = gates(freq)
    write_gate_raw(tmp_path, freq, {gate: -value for gate, value in admittances.items()},
                   transfers)
    refused("negative real part")

    # the temperature missing or unreadable
    write_gate_raw(tmp_path, freq, *gates(freq))
    for temp in ("hot", "nan", "1e3"):
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
        refused("temperature")
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    refused("SIGNOFF_TEMP is not set")
    monkeypatch.delenv("SIGNOFF_TEMP")
    refused("SIGNOFF_TEMP is not set")

    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert noise.main() == 0
