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


GATE_CONDUCTANCE = 1.1e-12
GATE_BRANCHES    = ((610e9, 58e-15), (190e9, 13e-15))


def gate_admittance(freq, conductance=GATE_CONDUCTANCE, branches=GATE_BRANCHES):
    omega = 2 * np.pi * freq
    admittance = np.full(freq.shape, conductance, dtype=complex) + 1j * omega * 20e-12
    for resistance, capacitance in branches:
        admittance += 1 / (resistance + 1 / (1j * omega * capacitance))
    return admittance


def test_admittance_fit():
    freq = np.logspace(-1, 3, 41)
    fitted, top = model.fit_admittance(freq, gate_admittance(freq), GATE_CONDUCTANCE)
    assert close(top, 1e3, 1e-9)
    for name, (resistance, capacitance) in zip(model.BRANCHES, GATE_BRANCHES):
        assert close(fitted[f"r_{name}_branch_gohm"], 1e-9 * resistance, 0.02)
        assert close(fitted[f"c_{name}_branch_ff"], 1e15 * capacitance, 0.02)


def test_admittance_fit_of_one_branch_leaves_the_other_unused():
    freq = np.logspace(-1, 3, 41)
    admittance = gate_admittance(freq, branches=GATE_BRANCHES[:1])
    fitted, _ = model.fit_admittance(freq, admittance, GATE_CONDUCTANCE)
    assert close(fitted["r_slow_branch_gohm"], 610.0, 0.02)
    assert close(fitted["c_slow_branch_ff"], 58.0, 0.02)
    assert fitted["c_fast_branch_ff"] == 0.0
    assert fitted["r_fast_branch_gohm"] == model.UNUSED_BRANCH_GOHM


def test_flat_admittance_needs_no_branch():
    freq = np.logspace(-1, 3, 41)
    admittance = gate_admittance(freq, branches=()) * (1 + 0.03 * np.sin(np.log(freq)))
    fitted, _ = model.fit_admittance(freq, admittance, GATE_CONDUCTANCE)
    assert fitted["c_slow_branch_ff"] == 0.0 and fitted["c_fast_branch_ff"] == 0.0


def test_admittance_fit_reads_the_branches_back():
    freq = np.logspace(-1, 3, 41)
    fitted, _ = model.fit_admittance(freq, gate_admittance(freq), GATE_CONDUCTANCE)
    values = {"r_pseudo_gohm": 1e-9 / GATE_CONDUCTANCE} | fitted
    for point in (0.5, 10.0, 250.0):
        expected = gate_admittance(np.array([point]))[0].real
        assert close(model.gate_conductance(values, point), expected, 0.01)


def test_admittance_fit_with_a_dc_conductance_twice_too_large_fails():
    freq = np.logspace(-1, 3, 41)
    with pytest.raises(ModelError):
        model.fit_admittance(freq, gate_admittance(freq), 2 * GATE_CONDUCTANCE)


def test_admittance_fit_that_misses_fails():
    freq = np.logspace(-1, 3, 41)
    step = 1 + 2 / (1 + np.exp(-(np.log10(freq) - 1) / 0.03))
    with pytest.raises(ModelError):
        model.fit_admittance(freq, GATE_CONDUCTANCE * step, GATE_CONDUCTANCE)


def test_admittance_fit_stops_where_the_real_part_falls():
    freq = np.logspace(-1, 3, 41)
    admittance = gate_admittance(freq) * (1 - (freq / 300) ** 2)
    fitted, top = model.fit_admittance(freq, admittance, GATE_CONDUCTANCE)
    assert 40 < top < 200
    assert close(fitted["r_slow_branch_gohm"], 610.0, 0.1)


def test_admittance_that_falls_early_fails():
    freq = np.logspace(-1, 3, 41)
    admittance = gate_admittance(freq) * (1 - (freq / 20) ** 2)
    with pytest.raises(ModelError):
        model.fit_admittance(freq, admittance, GATE_CONDUCTANCE)


def test_admittance_fit_rejects_a_negative_real_part():
    freq = np.logspace(-1, 3, 41)
    admittance = gate_admittance(freq)
    admittance[20] = -admittance[20].real + 1j * admittance[20].imag
    with pytest.raises(ModelError):
        model.fit_admittance(freq, admittance, GATE_CONDUCTANCE)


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


def test_gate_deck_holds_the_inputs_and_drives_one_source_at_a_time():
    deck = model.gate_deck("/run/header.spice", "/run/cells.spice", 1.8)
    assert "vinp   inp   0     0" in deck and "51k" not in deck
    runs = deck.split("ac dec")[:-1]
    assert len(runs) == len(model.STATES) * len(model.DRIVES)
    for run, (_, driven, _, _) in zip(runs, model.DRIVES * len(model.STATES)):
        drives = [line for line in run.splitlines()[-3:] if line.startswith("alter @")]
        assert drives == [f"alter @{source}[acmag] = {int(source == driven)}"
                          for _, source, _, _ in model.DRIVES]


def admittance_plot(freq, current, values):
    return Plot("ac", "AC Analysis", ("complex",), ["frequency", current],
                ["frequency", "current"], {"frequency": freq + 0j, current: values})


def test_admittance_reads_back(tmp_path):
    freq = np.logspace(-3, 3, 61)
    rawfile.write(tmp_path / "gate_normal_gp.raw",
                  [admittance_plot(freq, "i(vgp)", -gate_admittance(freq))])
    read_freq, admittance = model.read_admittance(tmp_path, "gate_normal_gp", "i(vgp)", -1)
    assert np.allclose(read_freq, freq) and np.allclose(admittance, gate_admittance(freq))


@pytest.mark.parametrize("freq", [np.logspace(-1, 3, 41), np.logspace(-3, 2, 51)])
def test_admittance_on_another_grid_fails(tmp_path, freq):
    rawfile.write(tmp_path / "gate_normal_gp.raw",
                  [admittance_plot(freq, "i(vgp)", -gate_admittance(freq))])
    with pytest.raises(ModelError):
        model.read_admittance(tmp_path, "gate_normal_gp", "i(vgp)", -1)


def test_missing_admittance_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_admittance(tmp_path, "gate_normal_gp", "i(vgp)", -1)


def test_truncated_admittance_fails(tmp_path):
    freq = np.logspace(-3, 3, 61)
    path = tmp_path / "gate_normal_gp.raw"
    rawfile.write(path, [admittance_plot(freq, "i(vgp)", -gate_admittance(freq))])
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(ModelError):
        model.read_admittance(tmp_path, "gate_normal_gp", "i(vgp)", -1)


def test_channel_deck_changes_only_the_include():
    bench = model.NOISE_BENCH.read_text()
    deck = model.channel_noise_deck(bench, "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in deck and str(model.CHANNEL) in deck
    assert deck.replace(f".include /run/header.spice\n.include /run/cells.spice\n"
                        f".include {model.CHANNEL}", "") \
        == bench.replace(".include ../spice/cowbird_channel.spice", "")
    with pytest.raises(ModelError):
        model.channel_noise_deck(bench.replace("cowbird_channel.spice", "other.spice"), "h", "n")
