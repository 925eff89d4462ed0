# ------------------------------------------------------------------------
# test_spectrum.py
# Tests of the channel gain and distortion measurement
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


def sample_times(stop=0.2, coarsest=50e-6, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 1.0, int(2 * stop / coarsest)) * coarsest
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def channel(time, gain=-100.0):
    """Electrode drives and output of a channel with H2 to H4 and 50 Hz products."""
    phase = 2 * np.pi * 20.0 * time
    mains = 2 * np.pi * 50.0 * time
    differential = SIGNAL * np.sin(phase)
    common = OFFSET + 0.05 * np.sin(mains)
    output = (gain * SIGNAL * (np.sin(phase) + 0.003 * np.sin(2 * phase + 0.4)
                               + 0.002 * np.sin(3 * phase + 1.1) + 0.001 * np.sin(4 * phase - 0.7))
              + 5e-3 * np.sin(mains)
              + 1e-3 * np.sin(mains - phase + 0.2)
              + 1e-3 * np.sin(mains + phase)
              + 3e-3)
    return common + differential / 2, common - differential / 2, VREF + output


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_gain_and_thd():
    time = sample_times()
    sigp, sign, out = channel(time)
    figures = channel_figures(time, out - VREF, sigp - sign)
    assert figures.gain_db == pytest.approx(40.0, abs=1e-3)
    assert figures.thd_pct == pytest.approx(THD, abs=1e-3)


def test_sign_of_output_ignored():
    time = sample_times()
    sigp, sign, out = channel(time, gain=100.0)
    figures = channel_figures(time, out - VREF, sigp - sign)
    assert figures.gain_db == pytest.approx(40.0, abs=1e-3)
    assert figures.thd_pct == pytest.approx(THD, abs=1e-3)


@pytest.mark.parametrize("gain, expected", [(0.5, -6.0206), (2.0, 6.0206)])
def test_small_gains_told_apart(gain, expected):
    time = np.linspace(0.0, 0.2, 4001)
    source = SIGNAL * np.sin(2 * np.pi * 20.0 * time)
    figures = channel_figures(time, gain * source, source)
    assert figures.gain_db == pytest.approx(expected, abs=1e-3)
    assert figures.thd_pct < 1e-6


# ------------------------------------------------------------------------
# Refused transients
# ------------------------------------------------------------------------

@pytest.mark.parametrize("stop", [0.215, 0.15])
def test_window_without_whole_periods(stop):
    time = sample_times(stop=0.25)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="periods"):
        channel_figures(time, out, sigp - sign, start=0.1, stop=stop)


def test_window_not_covered():
    time = sample_times(stop=0.18)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="do not cover"):
        channel_figures(time, out, sigp - sign)


def test_coarse_steps():
    time = np.linspace(0.0, 0.2, 101)
    sigp, sign, out = channel(time)
    with pytest.raises(SpectrumError, match="time step"):
        channel_figures(time, out, sigp - sign)


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def write_channel_raw(folder, stop=0.2):
    time = sample_times(stop=stop)
    sigp, sign, out = channel(time)
    vectors = {"time": time, "v(out)": out, "v(vref)": np.full_like(time, VREF),
               "v(sigp)": sigp, "v(sign)": sign}
    plot = rawfile.Plot(title="channel", name="Transient Analysis", flags=("real",),
                        variables=list(vectors), types=["time"] + ["voltage"] * 4,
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
    assert set(figures) == {"gain_db", "thd_pct"}
    assert float(figures["gain_db"]) == pytest.approx(40.0, abs=1e-3)
    assert float(figures["thd_pct"]) == pytest.approx(THD, abs=1e-3)


def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main() != 0

    path = write_channel_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-40])
    assert spectrum.main() != 0

    write_channel_raw(tmp_path, stop=0.15)
    assert spectrum.main() != 0

    assert " = " not in capsys.readouterr().out
