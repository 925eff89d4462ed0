# ------------------------------------------------------------------------
# recovery.py
# Restore and settle figures from a control sequence
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowbird import rawfile

CLOCK_HZ        = 1024.0
MAINS_PERIOD_S  = 0.02
SIGNAL_PERIOD_S = 0.05
RESTORE_PROBE_S = 1e-3
RELEASE_STEP_S  = 0.05
SUPPLY_RAMP_S   = 10e-3
FIT_FLOOR_MV    = 2.0
EXPECTED_PP_V   = 0.5
RAW_NAMES       = {"release": "recovery.raw", "record": "record.raw"}
VECTORS         = ("time", "v(out)", "v(vref)", "v(xch.xlead.gp)", "v(xch.xlead.gn)",
                   "v(restore_gp)", "v(restore_gn)", "v(settle_gp)", "v(settle_gn)")


class RecoveryError(ValueError):
    """A record whose control sequence or waveforms cannot be judged."""


@dataclass
class Event:
    restore: float
    input_settle: float
    output_settle: float
    normal: float


@dataclass
class EventFigures:
    restore_error_mv: float
    gp_error_mv: float
    baseline_error_mv: float
    release_step_mv: float
    swing_pct: float
    tau_gp_s: float | None
    tau_out_s: float | None


# ------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------

def edges(time, pin, rising: bool) -> np.ndarray:
    """Times at which a control pin crosses half of its high level."""
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    level = 0.5 * float(np.max(pin))
    if level <= 0.1:
        return np.array([])
    above = pin > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = []
    for i in index:
        fraction = (level - pin[i]) / (pin[i + 1] - pin[i])
        crossings.append(time[i] + fraction * (time[i + 1] - time[i]))
    if rising and above[0]:
        crossings.insert(0, time[0])
    return np.array(crossings)


def sequence(time, restore_gp, restore_gn, settle_gp, settle_gn) -> list[Event]:
    """Restore, input settle, output settle and normal, event by event."""
    starts = edges(time, restore_gp, rising=True)
    restore_ends = edges(time, restore_gp, rising=False)
    input_ends = edges(time, settle_gp, rising=False)
    output_ends = edges(time, settle_gn, rising=False)
    gn_ends = edges(time, restore_gn, rising=False)
    if len(starts) == 0:
        raise RecoveryError("no restore in the record")
    counts = {len(starts), len(restore_ends), len(input_ends), len(output_ends), len(gn_ends)}
    if len(counts) != 1:
        raise RecoveryError(f"control edges do not pair up: restore {len(starts)}, "
                            f"input settle {len(input_ends)}, output settle {len(output_ends)}")
    events = []
    for start, gp_end, input_end, gn_end, output_end in zip(
            starts, restore_ends, input_ends, gn_ends, output_ends):
        if not start < gp_end < input_end <= gn_end + 1e-6 < output_end + 1e-6:
            raise RecoveryError(f"states out of order in the event starting at {start:.4f} s")
        events.append(Event(float(start), float(gp_end), float(input_end), float(output_end)))
    return events


# ------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------

def window_mean(time, value, start: float, stop: float, points: int = 4000) -> float:
    """Mean of a waveform over [start, stop), after linear interpolation."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise RecoveryError(f"window {start:.4f} to {stop:.4f} s lies outside the record")
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    return float(np.mean(np.interp(grid, time, value)))


def mean_from_vref_mv(time, value, vref, start: float, stop: float) -> float:
    """Mean of a waveform less the mean of vref over [start, stop), in mV."""
    return 1e3 * (window_mean(time, value, start, stop) - window_mean(time, vref, start, stop))


def period_means(time, value, start: float, stop: float, period: float):
    """Centres and means of the whole periods between start and stop."""
    count = int((stop - start) / period + 1e-9)
    centres = start + period * (np.arange(count) + 0.5)
    means = np.array([window_mean(time, value, start + k * period, start + (k + 1) * period)
                      for k in range(count)])
    return centres, means


def time_constant(centres, errors, floor: float) -> float | None:
    """Time for an error to fall to 1/e of its first value, or None.

    The error is taken about its last period mean, where the state ends, and
    the first period mean is the start. A start under `floor` gives no time
    constant, and neither does an error that never falls that far.
    """
    errors = np.asarray(errors, dtype=float)
    centres = np.asarray(centres, dtype=float)
    errors = np.abs(errors - errors[-1])
    if errors.size < 3 or errors[0] < floor:
        return None
    target = errors[0] / math.e
    below = np.nonzero(errors <= target)[0]
    if below.size == 0:
        return None
    k = below[0]
    if k == 0:
        return None
    # log-linear between the two periods around the crossing
    e1, e2 = errors[k - 1], max(errors[k], 1e-12)
    t1, t2 = centres[k - 1], centres[k]
    crossing = t1 + (t2 - t1) * math.log(e1 / target) / math.log(e1 / e2)
    return float(crossing - centres[0])


def event_figures(time, out, vref, gp, gn, event: Event, first: bool) -> EventFigures:
    """Errors of one restore and settle event."""
    probe = (max(SUPPLY_RAMP_S, event.restore) if first else event.restore) + RESTORE_PROBE_S
    if probe >= event.input_settle:
        raise RecoveryError(f"restore of {1e3 * (event.input_settle - event.restore):.2f} ms "
                            "ends before its probe time")
    at = lambda value: float(np.interp(probe, time, value))
    restore_error = 1e3 * max(abs(at(gp) - at(vref)), abs(at(gn) - at(vref)),
                              abs(at(out) - at(vref)))

    gp_error = mean_from_vref_mv(time, gp, vref, event.output_settle - MAINS_PERIOD_S,
                                 event.output_settle)
    release_step = mean_from_vref_mv(time, out, vref, event.output_settle,
                                     event.output_settle + RELEASE_STEP_S)

    after = event.normal
    baseline = mean_from_vref_mv(time, out, vref, after, after + SIGNAL_PERIOD_S)
    mask = (time >= after) & (time < after + SIGNAL_PERIOD_S)
    if np.count_nonzero(mask) < 20:
        raise RecoveryError("too few samples after output settle to judge the swing")
    swing = 100.0 * float(np.ptp(out[mask])) / EXPECTED_PP_V

    centres, means = period_means(time, gp - vref, event.input_settle, event.output_settle,
                                  MAINS_PERIOD_S)
    tau_gp = time_constant(centres, 1e3 * means, FIT_FLOOR_MV)
    centres, means = period_means(time, out - vref, event.output_settle, event.normal,
                                  SIGNAL_PERIOD_S)
    tau_out = time_constant(centres, 1e3 * means, 5 * FIT_FLOOR_MV)

    return EventFigures(restore_error, abs(gp_error), abs(baseline), release_step, swing,
                        tau_gp, tau_out)


def _seconds(value: float | None) -> str:
    return "not reached" if value is None else f"{value:.3f} s"


# ------------------------------------------------------------------------
# Offset term against the power-up, per mismatch sample
# ------------------------------------------------------------------------

OFFSET_GAIN = 118.0


def powerup_offsets(raw: Path) -> tuple[float, float]:
    """Release step and baseline of a power-up record, signed, in mV."""
    plot = rawfile.find_plot(rawfile.read(raw), *VECTORS)
    time = plot.real("time")
    out, vref = plot.real("v(out)"), plot.real("v(vref)")
    events = sequence(time, plot.real("v(restore_gp)"), plot.real("v(restore_gn)"),
                      plot.real("v(settle_gp)"), plot.real("v(settle_gn)"))
    event = events[0]
    return (mean_from_vref_mv(time, out, vref, event.output_settle,
                              event.output_settle + RELEASE_STEP_S),
            mean_from_vref_mv(time, out, vref, event.normal, event.normal + SIGNAL_PERIOD_S))


def compare(folder: Path) -> int:
    """Each sample's power-up step and baseline beside 118 times its offset."""
    samples = sorted((folder / "follower").glob("*_sample_*"),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        print(f"recovery: no follower samples in {folder}", file=sys.stderr)
        return 1
    rows = []
    for sample in samples:
        log = (sample / "run.log").read_text()
        found = [line.split("=")[1] for line in log.splitlines()
                 if line.startswith("ota_offset_mv =")]
        if len(found) != 1:
            print(f"recovery: no ota_offset_mv in {sample / 'run.log'}", file=sys.stderr)
            return 1
        offset = float(found[0])
        step, baseline = powerup_offsets(folder / "powerup" / sample.name / "record.raw")
        rows.append((int(sample.name.rsplit("_", 1)[1]), offset, OFFSET_GAIN * offset,
                     step, baseline))

    print("sample  offset_mv  118x_mv  step_mv  baseline_mv")
    for row in rows:
        print("%6d %10.3f %8.2f %8.2f %12.2f" % row)
    table = np.array(rows)
    for column, name in ((3, "release step"), (4, "baseline")):
        r = np.corrcoef(table[:, 2], table[:, column])[0, 1]
        slope = np.polyfit(table[:, 2], table[:, column], 1)[0]
        print(f"{name} against 118 times the offset: correlation {r:.2f}, slope {slope:.2f}")
    worst = table[np.argmax(np.abs(table[:, 4]))]
    print(f"largest baseline {worst[4]:+.2f} mV in sample {int(worst[0])}, "
          f"sigma {np.std(table[:, 4]):.2f} mV over {len(rows)} samples")
    return 0


# ------------------------------------------------------------------------
# Sign-off post script
# ------------------------------------------------------------------------

def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "compare":
        if len(argv) != 2:
            print("usage: python3 -m cowbird.recovery compare SPEC_FOLDER", file=sys.stderr)
            return 2
        try:
            return compare(Path(argv[1]))
        except (rawfile.RawFileError, RecoveryError) as error:
            print(f"recovery: {error}", file=sys.stderr)
            return 1
    mode = argv[0] if argv else "release"
    if mode not in RAW_NAMES:
        print(f"recovery: unknown record kind {mode!r}, expected one of {sorted(RAW_NAMES)}",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("recovery: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        plot = rawfile.find_plot(rawfile.read(Path(folder) / RAW_NAMES[mode]), *VECTORS)
        time = plot.real("time")
        out, vref = plot.real("v(out)"), plot.real("v(vref)")
        gp, gn = plot.real("v(xch.xlead.gp)"), plot.real("v(xch.xlead.gn)")
        events = sequence(time, plot.real("v(restore_gp)"), plot.real("v(restore_gn)"),
                          plot.real("v(settle_gp)"), plot.real("v(settle_gn)"))
        if mode == "release" and len(events) != 1:
            raise RecoveryError(f"{len(events)} restore events in a release record, one expected")
        power_up = mode == "record"
        figures = [event_figures(time, out, vref, gp, gn, event, first=(power_up and k == 0))
                   for k, event in enumerate(events)]
    except (rawfile.RawFileError, RecoveryError) as error:
        print(f"recovery: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    for k, (event, f) in enumerate(zip(events, figures)):
        print(f"event {k + 1} at {event.restore:.3f} s: restore {f.restore_error_mv:.3f} mV, "
              f"gp {f.gp_error_mv:.2f} mV, step {f.release_step_mv:+.2f} mV, "
              f"baseline {f.baseline_error_mv:.2f} mV, "
              f"swing {f.swing_pct:.1f} %, 1/e time of gp {_seconds(f.tau_gp_s)}, "
              f"of the baseline {_seconds(f.tau_out_s)}")

    input_used = round(CLOCK_HZ * (events[0].output_settle - events[0].input_settle))
    output_used = round(CLOCK_HZ * (events[0].normal - events[0].output_settle))
    releases = figures[1:] if power_up else figures
    if power_up:
        print(f"restore_error_mv = {max(f.restore_error_mv for f in figures):.4f}")
        print(f"powerup_error_mv = {figures[0].baseline_error_mv:.4f}")
    print(f"gp_error_mv = {max(f.gp_error_mv for f in figures):.4f}")
    print(f"baseline_error_mv = {max(f.baseline_error_mv for f in releases or figures):.4f}")
    print(f"release_step_mv = {max(abs(f.release_step_mv) for f in figures):.4f}")
    print(f"swing_min_pct = {min(f.swing_pct for f in figures):.3f}")
    print(f"count_input_used = {input_used}")
    print(f"count_output_used = {output_used}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
