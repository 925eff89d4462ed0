# ------------------------------------------------------------------------
# test_model.py
# Tests of the channel model fits and readers
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cowbird import model, rawfile
from cowbird.model import ModelError
from cowbird.rawfile import Plot

KT4_27C = 4 * model.BOLTZMANN * (27 + model.KELVIN)


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


# ---------------------------------------------------------------- fits

def test_open_loop_fit():
    freq = np.logspace(-1, 7, 81)
    a0, pole1, pole2 = 7000.0, 250.0, 9e4
    response = a0 / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    fitted = model.fit_open_loop(freq, response)
    assert close(fitted["a0_db"], 20 * math.log10(a0), 0.001)
    assert close(fitted["gbw_hz"], a0 * pole1, 0.01)
    assert close(fitted["pole2_hz"], pole2, 0.02)


def test_open_loop_fit_needs_gain():
    freq = np.logspace(-1, 7, 81)
    with pytest.raises(ModelError):
        model.fit_open_loop(freq, 2.0 / (1 + 1j * freq / 100))


def test_white_and_flicker_fit():
    freq = np.logspace(-1, 5, 61)
    white, corner, exponent = 40e-9, 70.0, 1.15
    density = white * np.sqrt(1 + (corner / freq) ** exponent)
    fitted = model.fit_input_noise(freq, density)
    assert close(fitted["white_nv_rthz"], 40.0, 0.01)
    assert close(fitted["flicker_corner_hz"], corner, 0.02)
    assert close(fitted["flicker_exponent"], exponent, 0.01)


def test_white_and_flicker_fit_that_misses_fails():
    freq = np.logspace(-1, 5, 61)
    density = 40e-9 * np.sqrt(1 + (70 / freq) ** 1.15) * (1 + 2 * np.exp(-np.log(freq / 30) ** 2))
    with pytest.raises(ModelError):
        model.fit_input_noise(freq, density)


def test_white_and_flicker_fit_rejects_nan():
    freq = np.logspace(-1, 5, 61)
    density = np.full(freq.size, 40e-9)
    density[10] = np.nan
    with pytest.raises(ModelError):
        model.fit_input_noise(freq, density)


def test_trim_fit():
    codes = np.arange(32)
    currents = 1.17 / (1 - 0.0157 * (codes - 16))
    fitted = model.fit_trim(codes, currents)
    assert close(fitted["ibias16_ua"], 1.17, 0.001)
    assert close(fitted["trim_slope_pct_per_code"], 1.57, 0.005)


def test_trim_fit_that_misses_fails():
    currents = 1.17 / (1 - 0.0157 * (np.arange(32) - 16))
    currents[20] *= 1.1
    with pytest.raises(ModelError):
        model.fit_trim(np.arange(32), currents)


def test_trim_fit_rejects_a_dead_code():
    currents = 1.17 / (1 - 0.0157 * (np.arange(32) - 16))
    currents[5] = 0.0
    with pytest.raises(ModelError):
        model.fit_trim(np.arange(32), currents)


def test_pseudo_resistance_fit():
    volts = np.linspace(-10e-3, 10e-3, 11)
    amps = 2e-17 + volts / 920e9 + 3e-13 * volts ** 2 + 4e-11 * volts ** 3
    conductance, offset = model.fit_element(volts, amps)
    assert close(1 / conductance, 920e9, 0.001)
    assert close(offset, 2e-17, 0.01)


def test_noise_conductance_fit():
    freq = np.logspace(-1, 1, 11)
    density = np.sqrt(KT4_27C * 0.08e-12 * (1 + (freq / 3.0) ** 2))
    assert close(model.fit_noise_conductance(freq, density, 27.0), 0.08e-12, 0.01)


def test_swing_fit():
    vin = np.linspace(-1e-3, 1e-3, 21)
    out = model.soft_limit(0.5 + 10 ** (78 / 20) * vin, 0.03, 1.17, 0.1)
    fitted = model.fit_swing(vin, out, 78.0, 0.5)
    assert close(fitted["out_low_v"], 0.03, 0.01)
    assert close(fitted["out_high_v"], 1.17, 0.001)
    assert close(fitted["out_knee_v"], 0.1, 0.01)


def test_capacitance():
    freq = np.logspace(0, 3, 16)
    current = 1j * 2 * np.pi * freq * 3.1e-12 + 1e-15
    assert close(model.capacitance(freq, current), 3.1e-12, 1e-6)


def test_capacitance_that_moves_fails():
    freq = np.logspace(0, 3, 16)
    with pytest.raises(ModelError):
        model.capacitance(freq, 1j * 2 * np.pi * freq * np.linspace(3e-12, 6e-12, 16))


# ---------------------------------------------------------------- block results

def sweep_plot(volts, amps):
    return Plot("sweep", "DC transfer characteristic", ("real",),
                ["v(v-sweep)", "v(gp)", "i(vgp)"], ["voltage", "voltage", "current"],
                {"v(v-sweep)": volts, "v(gp)": volts, "i(vgp)": amps})


def write_sweep(folder, stem, conductance=1e-12):
    step = model.SWEEP_STEP_MV * 1e-3
    points = model.SWEEP_MV // model.SWEEP_STEP_MV + 1
    for side, sign in (("down", -1), ("up", 1)):
        volts = model.VREF + sign * step * np.arange(points)
        rawfile.write(folder / f"{stem}_{side}.raw",
                      [sweep_plot(volts, -conductance * (volts - model.VREF))])


def test_sweep_reads_back(tmp_path):
    write_sweep(tmp_path, "gate_normal_gp")
    volts, amps = model.read_sweep(tmp_path, "gate_normal_gp", "v(gp)", "i(vgp)")
    conductance, _ = model.fit_element(volts, amps)
    assert close(conductance, 1e-12, 1e-6)


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path, "gate_normal_gp")
    (tmp_path / "gate_normal_gp_up.raw").unlink()
    with pytest.raises(ModelError):
        model.read_sweep(tmp_path, "gate_normal_gp", "v(gp)", "i(vgp)")


def test_truncated_sweep_fails(tmp_path):
    write_sweep(tmp_path, "gate_normal_gp")
    path = tmp_path / "gate_normal_gp_up.raw"
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(ModelError):
        model.read_sweep(tmp_path, "gate_normal_gp", "v(gp)", "i(vgp)")


def test_short_sweep_fails(tmp_path):
    volts = model.VREF + 1e-3 * np.arange(3)
    for side in ("down", "up"):
        rawfile.write(tmp_path / f"gate_normal_gp_{side}.raw", [sweep_plot(volts, 0 * volts)])
    with pytest.raises(ModelError):
        model.read_sweep(tmp_path, "gate_normal_gp", "v(gp)", "i(vgp)")


def test_values_read():
    log = "Doing analysis\nvalue ibias_ua 1.0009\nvalue offset_uv -8.3\n"
    assert model.read_values(log, ["ibias_ua", "offset_uv"]) == {"ibias_ua": 1.0009,
                                                                 "offset_uv": -8.3}


@pytest.mark.parametrize("log", [
    "value ibias_ua 1.0009\n",
    "value ibias_ua 1.0009\nvalue offset_uv\n",
    "value ibias_ua 1.0009\nvalue offset_uv -8.3e\n",
    "value ibias_ua 1.0009\nvalue offset_uv nan\n",
    "value ibias_ua 1.0009\nvalue offset_uv -8.3\nvalue offset_uv -8.3\n",
])
def test_garbled_or_missing_value_fails(log):
    with pytest.raises(ModelError):
        model.read_values(log, ["ibias_ua", "offset_uv"])


# ---------------------------------------------------------------- decks

def test_sections_come_from_the_noise_bench():
    bench = model.NOISE_BENCH.read_text()
    assert "rep    sigp  inp   51k noisy=0" in model.bench_section(bench, "electrodes")
    assert "xinrn" in model.bench_section(bench, "junction replicas")
    with pytest.raises(ModelError):
        model.bench_section(bench, "no such section")


def test_channel_deck_changes_only_the_include():
    bench = model.NOISE_BENCH.read_text()
    deck = model.channel_noise_deck(bench, "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in deck and str(model.CHANNEL) in deck
    assert deck.replace(f".include /run/header.spice\n.include /run/cells.spice\n"
                        f".include {model.CHANNEL}", "") \
        == bench.replace(".include ../spice/cowbird_channel.spice", "")
    with pytest.raises(ModelError):
        model.channel_noise_deck(bench.replace("cowbird_channel.spice", "other.spice"), "h", "n")
