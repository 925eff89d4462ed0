# ------------------------------------------------------------------------
# test_cosim.py
# Tests of the power-up sequence read from the cosim record
# ------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowbird import cosim, rawfile
from cowbird.recovery import RecoveryError

ROOT    = Path(__file__).resolve().parents[1]
HIGH    = 1.8
VREF    = 0.5
PERIOD  = 1.0 / 1024
STEP    = 50e-6
RELEASE = 11e-3
STOP    = 2.57


def clock_edge(cycles):
    """Time of the rising clock edge that many cycles after the release."""
    first = (np.floor(RELEASE / PERIOD) + 1) * PERIOD
    return first + (cycles - 1) * PERIOD


RESTORE_END = clock_edge(6)
INPUT_END   = RESTORE_END + 1536 * PERIOD
OUTPUT_END  = INPUT_END + 1024 * PERIOD


def timebase(edges):
    """A 50 us grid with points a nanosecond either side of every edge."""
    grid = np.arange(0.0, STOP, STEP)
    extra = np.concatenate([edges - 1e-9, edges + 1e-9])
    return np.unique(np.concatenate([grid, extra, [STOP]]))


def record(restore_end=RESTORE_END, input_end=INPUT_END, output_end=OUTPUT_END,
           release=RELEASE):
    """Pins and waveforms of one power-up sequence with known state ends."""
    rising = (np.arange(int(STOP / PERIOD)) + 1) * PERIOD
    time = timebase(np.array([rising[0], release, restore_end, input_end, output_end]))

    def high(start, stop):
        return np.where((time > start) & (time <= stop), HIGH, 0.0)

    start = rising[0]
    out = VREF + 0.25 * np.sin(2 * np.pi * 20.0 * time)
    out[time < output_end] = VREF
    return {
        "time": time,
        "v(out)": out,
        "v(vref)": np.full_like(time, VREF),
        "v(xch.xlead.gp)": np.full_like(time, VREF),
        "v(xch.xlead.gn)": np.full_like(time, VREF),
        "v(restore_gp)": high(start, restore_end),
        "v(restore_gn)": high(start, input_end),
        "v(settle_gp)": high(restore_end, input_end),
        "v(settle_gn)": high(input_end, output_end),
        "v(rst_n)": np.where(time > release, HIGH, 0.0),
    }


def sequence_of(wave):
    return cosim.read_sequence(wave["time"], wave["v(rst_n)"],
                               wave["v(restore_gp)"], wave["v(restore_gn)"],
                               wave["v(settle_gp)"], wave["v(settle_gn)"])


# ------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------

def test_known_sequence():
    seen = sequence_of(record())
    assert seen.release == pytest.approx(RELEASE, abs=2e-9)
    assert seen.event.input_settle == pytest.approx(RESTORE_END, abs=2e-9)
    assert seen.event.output_settle == pytest.approx(INPUT_END, abs=2e-9)
    assert seen.event.normal == pytest.approx(OUTPUT_END, abs=2e-9)
    assert seen.restore_cycles == 6
    assert seen.input_cycles == pytest.approx(1536, abs=1e-3)
    assert seen.output_cycles == pytest.approx(1024, abs=1e-3)
    cosim.check_sequence(seen)


def test_wrong_order():
    # output settle before input settle
    wave = record()
    settle_gp = wave["v(settle_gp)"].copy()
    wave["v(settle_gp)"] = wave["v(settle_gn)"]
    wave["v(settle_gn)"] = settle_gp
    with pytest.raises(RecoveryError, match="order"):
        sequence_of(wave)


@pytest.mark.parametrize("state, ends", [
    ("restore", dict(restore_end=clock_edge(5))),
    ("input settle", dict(input_end=INPUT_END - PERIOD, output_end=OUTPUT_END - PERIOD)),
    ("output settle", dict(output_end=OUTPUT_END - PERIOD)),
])
def test_count_one_short(state, ends):
    seen = sequence_of(record(**ends))
    with pytest.raises(RecoveryError, match=state):
        cosim.check_sequence(seen)


def test_no_release():
    wave = record()
    wave["v(rst_n)"][:] = 0.0
    with pytest.raises(RecoveryError, match="released 0 times"):
        sequence_of(wave)


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cowbird.cosim"], env=env,
                          capture_output=True, text=True)


def write_record(path, wave):
    names = list(cosim.VECTORS)
    plot = rawfile.Plot(title="cosim", name="Transient Analysis", flags=("real",),
                        variables=names, types=["time"] + ["voltage"] * (len(names) - 1),
                        data={name: wave[name] for name in names})
    rawfile.write(path / cosim.RAW_NAME, [plot])


def test_post_prints_sequence_and_figures(tmp_path):
    write_record(tmp_path, record())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "restore_cycles = 6" in result.stdout
    assert "input_settle_cycles = 1536.000" in result.stdout
    assert "output_settle_cycles = 1024.000" in result.stdout
    assert f"restore_end_s = {RESTORE_END:.6f}" in result.stdout
    assert "powerup_error_mv = 0.0000" in result.stdout


def test_post_fails_on_a_short_state(tmp_path):
    write_record(tmp_path, record(output_end=OUTPUT_END - PERIOD))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "output settle lasts 1023.00 cycles" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_without_a_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_fails_on_a_truncated_record(tmp_path):
    write_record(tmp_path, record())
    path = tmp_path / cosim.RAW_NAME
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "points" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_a_record_cut_before_its_end(tmp_path):
    wave = record()
    kept = wave["time"] < OUTPUT_END + 0.01
    write_record(tmp_path, {name: values[kept] for name, values in wave.items()})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
