# ------------------------------------------------------------------------
# test_spectrum.py
# Tests of the channel gain, distortion and mains products
# ------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowbird import rawfile, spectrum
from cowbird.spectrum import SpectrumError, channel_figures

ROOT = Path(__file__).resolve().parents[1]

SIGNAL = 2.5e-3
OFFSET = 0.3
VREF   = 0.5
THD    = 100 * np.sqrt(0.003 ** 2 + 0.002 ** 2 + 0.001 ** 2)
MIX30  = 0.8e-3
MIX70  = 0.3e-3
DRIFT  = 20e-3
LEVEL  = 3e-3


def sample_times(stop=0.3, coarsest=50e-6, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 1.0, int(2 * stop / coarsest)) * coarsest
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def channel(time, gain=-100.0, mix30=MIX30, mix70=MIX70, drift=DRIFT):
    """Electrode drives and output with H2 to H4, mains products and a drift."""
    phase = 2 * np.pi * 20.0 * time
    mains = 2 * np.pi * 50.0 * time
    differential = SIGNAL * np.sin(phase)
    common = OFFSET + 0.05 * np.sin(mains)
    output = (gain * SIGNAL * (np.sin(phase) + 0.003 * np.sin(2 * phase + 0.4)
                               + 0.002 * np.sin(3 * phase + 1.1) + 0.001 * np.sin(4 * phase - 0.7))
              + 5e-3 * np.sin(mains)
              + mix30 * np.sin(mains - phase + 0.2)
              + mix70 * np.sin(mains + phase)
              + 0.5e-3 * np.sin(mains - 2 * phase)
              + 0.2e-3 * np.sin(mains + 2 * phase + 0.9)
              + LEVEL + drift * time)
    return common + differential / 2, common - differential / 2, VREF + output


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_gain_thd_and_products():
    time = sample_times()
    sigp, sign, out = channel(time)
    figures = channel_figures(time, out - VREF, sigp - sign)
    assert figures.gain_db == pytest.approx(40.0, abs=1e-3)
    assert figures.thd_pct == pytest.approx(THD, abs=1e-3)
    assert figures.products_mv[30.0] == pytest.approx(1e3 * MIX30, abs=1e-3)
    assert figures.products_mv[70.0] == pytest.approx(1e3 * MIX70, abs=1e-3)
    assert figures.products_pct[30.0] == pytest.approx(100 * MIX30 / (100 * SIGNAL), abs=1e-4)
    assert figures.products_pct[70.0] == pytest.approx(100 * MIX70 / (100 * SIGNAL), abs=1e-4)


def test_drift_removed():
    time = sample_times()
    sigp, sign, out = channel(time)
    drifting = channel_figures(time, out - VREF, sigp - sign)
    sigp, sign, out = channel(time, drift=0.0)
    flat = channel_figures(time, out - VREF, sigp - sign)
    assert drifting.gain_db == pytest.approx(flat.gain_db, abs=1e-6)
    assert drifting.thd_pct == pytest.approx(flat.thd_pct, abs=1e-6)
    assert drifting.products_pct[30.0] == pytest.approx(flat.products_pct[30.0], abs=1e-6)
    assert drifting.products_pct[70.0] == pytest.approx(flat.products_pct[70.0], abs=1e-6)


def test_sign_of_output_ignored():
    time = sample_times()
    sigp, sign, out = channel(time, gain=100.0)
    figures = channel_figures(time, out - VREF, sigp - sign)
    assert figures.gain_db == pytest.approx(40.0, abs=1e-3)
    assert figures.thd_pct == pytest.approx(THD, abs=1e-3)


@pytest.mark.parametrize("mix30, mix70", [(MIX30, MIX70), (MIX70, MIX30)])
def test_worst_product_in_both_orders(mix30, mix70):
    time = sample_times()
    sigp, sign, out = channel(time, mix30=mix30, mix70=mix70)
    figures = channel_figures(time, out - VREF, sigp - sign)
    assert figures.products_pct[30.0] == pytest.approx(100 * mix30 / (100 * SIGNAL), abs=1e-4)
    assert figures.products_pct[70.0] == pytest.approx(100 * mix70 / (100 * SIGNAL), abs=1e-4)
    assert figures.worst_product_pct == pytest.approx(100 * MIX30 / (100 * SIGNAL), abs=1e-4)


def test_period_means():
    time = sample_times()
    source = SIGNAL * np.sin(2 * np.pi * 20.0 * time)
    output = -100.0 * source + LEVEL + DRIFT * time
    figures = channel_figures(time, output, source)
    expected = [1e3 * (LEVEL + DRIFT * 0.225), 1e3 * (LEVEL + DRIFT * 0.275)]
    assert figures.baselines_mv == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("gain, expected", [(0.5, -6.0206), (2.0, 6.0206)])
def test_small_gains_told_apart(gain, expected):
    time = np.linspace(0.0, 0.3, 6001)
    source = SIGNAL * np.sin(2 * np.pi * 20.0 * time)
    figures = channel_figures(time, gain * source, source)
    assert figures.gain_db == pytest.approx(expected, abs=1e-3)
    assert figures.thd_pct < 1e-6


# ------------------------------------------------------------------------
# Refused transients
# ------------------------------------------------------------------------

@pytest.mark.parametrize("stop", [0.215, 0.15])
def test_window_without_whole_periods(stop):
    time = sample_times(stop=0.35)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="periods"):
        channel_figures(time, out, sigp - sign, start=0.1, stop=stop)


def test_window_not_covered():
    time = sample_times(stop=0.28)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="do not cover"):
        channel_figures(time, out, sigp - sign)


@pytest.mark.parametrize("count", [151, 4])
def test_too_few_samples(count):
    time = np.linspace(0.0, 0.3, count)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="time step"):
        channel_figures(time, out, sigp - sign)


def test_single_sample():
    with pytest.raises(SpectrumError, match="holds 1 samples"):
        channel_figures([0.3], [0.5], [0.0])


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def write_channel_raw(folder, stop=0.3, leave_out=None):
    time = sample_times(stop=stop)
    sigp, sign, out = channel(time)
    vectors = {"time": time, "v(out)": out, "v(vref)": np.full_like(time, VREF),
               "v(sigp)": sigp, "v(sign)": sign}
    vectors.pop(leave_out, None)
    plot = rawfile.Plot(title="channel", name="Transient Analysis", flags=("real",),
                        variables=list(vectors), types=["time"] + ["voltage"] * (len(vectors) - 1),
                        data=vectors)
    path = folder / "channel.raw"
    rawfile.write(path, [plot])
    return path


def test_post_script_prints_figures(tmp_path):
    write_channel_raw(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "cowbird.spectrum"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"gain_db", "thd_pct", "mix30_mv", "mix30_pct", "mix70_mv",
                            "mix70_pct", "mix_pct", "baseline1_mv", "baseline2_mv"}
    assert float(figures["gain_db"]) == pytest.approx(40.0, abs=1e-3)
    assert float(figures["thd_pct"]) == pytest.approx(THD, abs=1e-3)
    assert float(figures["mix30_mv"]) == pytest.approx(0.8, abs=1e-3)
    assert float(figures["mix70_pct"]) == pytest.approx(0.12, abs=1e-3)
    assert float(figures["mix_pct"]) == pytest.approx(0.32, abs=1e-3)

    # mains and products do not average out over a 50 ms period
    for number, begin in enumerate((0.2, 0.25), start=1):
        dense = np.linspace(begin, begin + 0.05, 200001)[:-1]
        expected = 1e3 * np.mean(channel(dense)[2] - VREF)
        assert float(figures[f"baseline{number}_mv"]) == pytest.approx(expected, abs=1e-3)


def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main() != 0

    path = write_channel_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-40])
    assert spectrum.main() != 0

    write_channel_raw(tmp_path, stop=0.25)
    assert spectrum.main() != 0

    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("vector", ["v(sigp)", "v(out)", "v(vref)"])
def test_post_script_fails_on_missing_vector(tmp_path, monkeypatch, capsys, vector):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_channel_raw(tmp_path, leave_out=vector)
    assert spectrum.main() != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no plot holds" in captured.err
