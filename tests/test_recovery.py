# ------------------------------------------------------------------------
# test_recovery.py
# Tests of the restore and settle measurement
# ------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowbird import rawfile, recovery
from cowbird.recovery import RecoveryError

ROOT  = Path(__file__).resolve().parents[1]
VREF  = 0.5
HIGH  = 1.8
STEP  = 50e-6

# two events: restore, input settle, output settle, then normal
EVENTS = [(0.0, 0.012, 0.512, 0.812), (0.9, 0.904, 1.404, 1.704)]
STOP   = 1.9


def pulse(time, spans):
    level = np.zeros_like(time)
    for start, stop in spans:
        level[(time >= start) & (time < stop)] = HIGH
    return level


def record(gp_error=0.003, baselines=(0.004, -0.030), swing=0.5, restore_offset=0.0002,
           tau_gp=0.1, tau_out=0.04, events=EVENTS):
    """Control pins and waveforms of a sequence with known errors."""
    time = np.arange(0.0, STOP, STEP)
    restore_gp = pulse(time, [(a, b) for a, b, _, _ in events])
    restore_gn = pulse(time, [(a, c) for a, _, c, _ in events])
    settle_gp = pulse(time, [(b, c) for _, b, c, _ in events])
    settle_gn = pulse(time, [(c, d) for _, _, c, d in events])

    vref = np.full_like(time, VREF)
    mains = 0.03 * np.sin(2 * np.pi * 50.0 * time)
    base = VREF + mains + restore_offset
    gp = base.copy()
    out = VREF + restore_offset + 0.5 * swing * np.sin(2 * np.pi * 20.0 * time)
    for (start, input_start, output_start, normal), baseline in zip(events, baselines):
        # gp decays from 30 mV to its error during input settle, then holds
        settling = (time >= input_start) & (time < output_start)
        gp[settling] = (base[settling] + gp_error
                        + 0.03 * np.exp(-(time[settling] - input_start) / tau_gp))
        held = time >= output_start
        gp[held] = base[held] + gp_error
        # the baseline decays from 200 mV to its error during output settle
        active = time >= output_start
        decay = 0.2 * np.exp(-(time[active] - output_start) / tau_out)
        out[active] = (VREF + baseline + decay
                       + 0.5 * swing * np.sin(2 * np.pi * 20.0 * time[active]))
        out[(time >= start) & (time < output_start)] = VREF + restore_offset
        gp[(time >= start) & (time < input_start)] = VREF + restore_offset
    gn = gp.copy()
    return dict(time=time, out=out, vref=vref, gp=gp, gn=gn, restore_gp=restore_gp,
                restore_gn=restore_gn, settle_gp=settle_gp, settle_gn=settle_gn)


def figures_of(wave):
    events = recovery.sequence(wave["time"], wave["restore_gp"], wave["restore_gn"],
                               wave["settle_gp"], wave["settle_gn"])
    return events, [recovery.event_figures(wave["time"], wave["out"], wave["vref"], wave["gp"],
                                           wave["gn"], event, first=(k == 0))
                    for k, event in enumerate(events)]


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_sequence_found():
    events, _ = figures_of(record())
    assert len(events) == 2
    for event, (start, input_start, output_start, normal) in zip(events, EVENTS):
        assert event.input_settle == pytest.approx(input_start, abs=STEP)
        assert event.output_settle == pytest.approx(output_start, abs=STEP)
        assert event.normal == pytest.approx(normal, abs=STEP)


def test_errors_and_swing():
    _, figures = figures_of(record(tau_gp=0.04))
    for f, baseline in zip(figures, (0.004, -0.030)):
        assert f.restore_error_mv == pytest.approx(0.2, abs=0.01)
        assert f.gp_error_mv == pytest.approx(3.2, abs=0.05)
        assert f.baseline_error_mv == pytest.approx(abs(1e3 * baseline), abs=0.15)
        assert f.swing_pct == pytest.approx(100.0, abs=0.5)


def test_release_step():
    # the decay's mean over the first 50 ms of output settle, on the baseline
    _, figures = figures_of(record())
    decay_mv = 200.0 * 0.04 / 0.05 * (1.0 - np.exp(-0.05 / 0.04))
    for f, baseline in zip(figures, (0.004, -0.030)):
        assert f.release_step_mv == pytest.approx(decay_mv + 1e3 * baseline, abs=0.3)


def test_clipped_swing_read_low():
    _, figures = figures_of(record(swing=0.25))
    assert figures[0].swing_pct == pytest.approx(50.0, abs=0.5)


def test_time_constants():
    _, figures = figures_of(record(tau_gp=0.1, tau_out=0.04))
    assert figures[0].tau_gp_s == pytest.approx(0.1, rel=0.2)
    assert figures[0].tau_out_s == pytest.approx(0.04, rel=0.3)
    _, figures = figures_of(record(tau_gp=0.05, tau_out=0.08))
    assert figures[0].tau_gp_s == pytest.approx(0.05, rel=0.2)
    assert figures[0].tau_out_s == pytest.approx(0.08, rel=0.3)


def test_time_constant_of_unequal_decays():
    centres = np.arange(10) * 0.02
    centres = np.arange(40) * 0.02
    assert recovery.time_constant(centres, 10 * np.exp(-centres / 0.04), 2) == \
        pytest.approx(0.04, rel=0.02)
    assert recovery.time_constant(centres, 10 * np.exp(-centres / 0.08), 2) == \
        pytest.approx(0.08, rel=0.02)
    assert recovery.time_constant(centres, np.full(10, 1.0), 2) is None


# ------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------

def test_unpaired_edges():
    wave = record()
    wave["settle_gn"][wave["time"] > 1.404] = 0.0
    with pytest.raises(RecoveryError, match="pair"):
        figures_of(wave)


def test_no_restore():
    wave = record()
    wave["restore_gp"][:] = 0.0
    with pytest.raises(RecoveryError, match="no restore"):
        figures_of(wave)


def test_window_past_the_record():
    wave = record(events=[(0.0, 0.012, 0.512, 1.89)])
    with pytest.raises(RecoveryError):
        figures_of(wave)


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def run_post(folder, kind="record"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cowbird.recovery", kind], env=env,
                          capture_output=True, text=True)


def write_record(path, wave, drop=None, kind="record"):
    names = [name for name in recovery.VECTORS if name != drop]
    keys = {"time": "time", "v(out)": "out", "v(vref)": "vref", "v(xch.xlead.gp)": "gp",
            "v(xch.xlead.gn)": "gn", "v(restore_gp)": "restore_gp", "v(restore_gn)": "restore_gn",
            "v(settle_gp)": "settle_gp", "v(settle_gn)": "settle_gn"}
    plot = rawfile.Plot(title="recovery", name="Transient Analysis", flags=("real",),
                        variables=names,
                        types=["time"] + ["voltage"] * (len(names) - 1),
                        data={name: wave[keys[name]] for name in names})
    rawfile.write(path / recovery.RAW_NAMES[kind], [plot])


def test_post_prints_figures(tmp_path):
    write_record(tmp_path, record())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "baseline_error_mv = 29.9" in result.stdout
    assert "count_input_used = 512" in result.stdout


def test_post_prints_one_release(tmp_path):
    wave = record(events=EVENTS[1:], baselines=(-0.030,))
    write_record(tmp_path, wave, kind="release")
    result = run_post(tmp_path, "release")
    assert result.returncode == 0, result.stderr
    assert "baseline_error_mv = 29.9" in result.stdout
    assert "release_step_mv = 84." in result.stdout
    assert "powerup_error_mv" not in result.stdout


def test_post_refuses_two_releases(tmp_path):
    write_record(tmp_path, record(), kind="release")
    result = run_post(tmp_path, "release")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_fails_without_a_vector(tmp_path):
    write_record(tmp_path, record(), drop="v(settle_gn)")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_fails_without_a_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_compare_offsets(tmp_path):
    # two samples whose baselines follow their offsets
    spec = tmp_path / "spec"
    for k, (offset, baseline) in enumerate(((0.1, -0.030), (-0.2, 0.004)), start=1):
        name = f"tt_sample_{k}"
        (spec / "follower" / name).mkdir(parents=True)
        (spec / "follower" / name / "run.log").write_text(f"ota_offset_mv = {offset}\n")
        (spec / "powerup" / name).mkdir(parents=True)
        write_record(spec / "powerup" / name, record(events=EVENTS[:1], baselines=(baseline,)))
    result = subprocess.run([sys.executable, "-m", "cowbird.recovery", "compare", str(spec)],
                            env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "11.80" in result.stdout and "-23.60" in result.stdout
    assert "baseline against 118 times the offset: correlation -1.00" in result.stdout


def test_compare_fails_without_an_offset(tmp_path):
    spec = tmp_path / "spec"
    (spec / "follower" / "tt_sample_1").mkdir(parents=True)
    (spec / "follower" / "tt_sample_1" / "run.log").write_text("no figure\n")
    result = subprocess.run([sys.executable, "-m", "cowbird.recovery", "compare", str(spec)],
                            env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode != 0
