# ------------------------------------------------------------------------
# test_model.py
# Tests of the channel model fits and readers
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cowbird import model, ngspice, noise, rawfile
from cowbird.model import ModelError
from cowbird.rawfile import Plot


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


# ---------------------------------------------------------------- gate elements

GATE_VALUES = {
    "leak_gp_fa":      0.01,
    "leak_gn_fa":      0.02,
    "g_normal_gp_ps":  0.64,
    "g_normal_gn_ps":  0.66,
    "g_normal_out_ps": 0.13,
    "g_input_gp_ps":   48.1,
    "g_input_gn_ps":   48.2,
    "g_output_gp_ps":  2.12,
    "g_output_out_ps": 1.13,
}


def test_gate_cards_from_dc_conductances():
    gates = model.fit_gates(GATE_VALUES)
    assert close(gates["gp"]["r_pseudo_gohm"], 1e3 / 0.64, 1e-9)
    assert "g_shunt_ps" not in gates["gp"]
    assert close(gates["gn"]["r_pseudo_gohm"], 1e3 / 0.13, 1e-9)
    assert close(gates["gn"]["g_shunt_ps"], 0.66 - 0.13, 1e-9)
    assert close(gates["gp"]["r_input_settle_gohm"], 1e3 / (48.1 - 0.64), 1e-9)
    assert close(gates["gn"]["r_input_settle_gohm"], 1e3 / (48.2 - 0.66), 1e-9)
    assert close(gates["gp"]["r_output_settle_gohm"], 1e3 / (2.12 - 0.64), 1e-9)
    assert close(gates["gn"]["r_output_settle_gohm"], 1e3 / (1.13 - 0.13), 1e-9)
    assert gates["gn"]["i_leak_fa"] == 0.02


def test_gate_conductance_is_the_whole_dc_conductance():
    gates = model.fit_gates(GATE_VALUES)
    assert close(model.gate_conductance(gates["gp"]), 0.64e-12, 1e-9)
    assert close(model.gate_conductance(gates["gn"]), 0.66e-12, 1e-9)


@pytest.mark.parametrize("name, value", [
    ("g_normal_gn_ps", 0.12),
    ("g_input_gp_ps", 0.64),
    ("g_output_out_ps", 0.1),
    ("g_normal_gp_ps", 0.0),
])
def test_gate_path_that_is_not_positive_fails(name, value):
    with pytest.raises(ModelError):
        model.fit_gates(GATE_VALUES | {name: value})


def write_model_runs(folder, freq, total, transfers):
    spectrum = Plot("model", "Noise Spectral Density Curves", ("real",),
                    ["frequency", noise.VECTOR], ["frequency", "voltage-density"],
                    {"frequency": freq, noise.VECTOR: total})
    rawfile.write(folder / "model_noise.raw", [spectrum])
    vectors = {"frequency": freq + 0j} | {f"z_{gate}": transfers[gate] for gate in noise.GATES}
    gate = Plot("model", "AC Analysis", ("complex",), list(vectors),
                ["frequency", "impedance", "impedance"], vectors)
    rawfile.write(folder / "model_gate.raw", [gate])


def model_case(freq):
    gates = model.fit_gates(GATE_VALUES)
    transfers = {"gp": 1 / (2j * np.pi * freq * 20e-12), "gn": 1 / (2j * np.pi * freq * 21e-12)}
    amplifier = 40e-9 * np.sqrt(1 + 70 / freq)
    gate_power = sum(noise.gate_noise_power(np.full(freq.shape, model.gate_conductance(gates[g])),
                                            transfers[g], 27.0) for g in noise.GATES)
    return gates, transfers, amplifier, gate_power


def test_model_noise_splits_into_amplifier_and_gates(tmp_path):
    freq = np.logspace(-1, 3, 81)
    gates, transfers, amplifier, gate_power = model_case(freq)
    write_model_runs(tmp_path, freq, np.sqrt(amplifier ** 2 + gate_power), transfers)
    parts = model.model_input_noise(tmp_path, gates, 27.0)
    expected_amplifier = 1e6 * noise.integrate(freq, amplifier, noise.BAND_LOW_HZ,
                                               noise.BAND_HIGH_HZ)
    expected_gate = 1e6 * noise.integrate(freq, np.sqrt(gate_power), noise.BAND_LOW_HZ,
                                          noise.BAND_HIGH_HZ)
    assert close(parts.amplifier_uvrms, expected_amplifier, 1e-6)
    assert close(parts.gate_uvrms, expected_gate, 1e-6)
    assert close(parts.total_uvrms ** 2, expected_amplifier ** 2 + expected_gate ** 2, 0.01)


def test_model_noise_below_its_gate_part_fails(tmp_path):
    freq = np.logspace(-1, 3, 81)
    gates, transfers, amplifier, gate_power = model_case(freq)
    write_model_runs(tmp_path, freq, 0.9 * np.sqrt(gate_power), transfers)
    with pytest.raises(ModelError):
        model.model_input_noise(tmp_path, gates, 27.0)


def test_model_noise_on_two_grids_fails(tmp_path):
    freq = np.logspace(-1, 3, 81)
    gates, transfers, amplifier, gate_power = model_case(freq)
    write_model_runs(tmp_path, freq, np.sqrt(amplifier ** 2 + gate_power), transfers)
    other = {gate: value[:-1] for gate, value in transfers.items()}
    vectors = {"frequency": freq[:-1] + 0j} | {f"z_{gate}": other[gate] for gate in noise.GATES}
    rawfile.write(tmp_path / "model_gate.raw",
                  [Plot("model", "AC Analysis", ("complex",), list(vectors),
                        ["frequency", "impedance", "impedance"], vectors)])
    with pytest.raises(ModelError):
        model.model_input_noise(tmp_path, gates, 27.0)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(ModelError):
        model.model_input_noise(tmp_path, model.fit_gates(GATE_VALUES), 27.0)


# ---------------------------------------------------------------- block results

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
    assert "vdig" in model.bench_section(bench, "supplies")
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


@pytest.mark.parametrize("title", ["supplies", "code 16, normal state", "electrodes"])
def test_model_noise_deck_shares_the_noise_bench_sections(title):
    bench = model.NOISE_BENCH.read_text()
    assert model.bench_section(model.MODEL_NOISE.read_text(), title) \
        == model.bench_section(bench, title)


@pytest.mark.parametrize("name, values", [
    ("model_amp.sp", {"vdd": 1.2, "vdig": 1.8}),
    ("model_gate.sp", {"vdd": 1.2, "vdig": 1.8}),
    ("model_noise.sp", {"vdd": 1.2, "vdig": 1.8, "card": "/run/card.spice",
                        "osdi": "/run/model.osdi"}),
])
def test_model_decks_take_the_run_settings(name, values):
    deck = ngspice.bench_deck(name, "/run/header.spice", "/run/cells.spice", values)
    lines = deck.splitlines()
    assert lines[0].startswith("cowbird") and lines[1:3] == [".include /run/header.spice",
                                                            ".include /run/cells.spice"]
    assert ngspice.PLACEHOLDER.search(deck) is None
    assert deck.rstrip().endswith(".end")


def test_gate_deck_reads_every_conductance_once():
    deck = (ngspice.BENCH_FOLDER / "model_gate.sp").read_text()
    for name in model.GATE_VALUES:
        assert deck.count(f'"value {name} ') == 1
