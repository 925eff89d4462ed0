# ------------------------------------------------------------------------
# ecg.py
# Ten-second ECG record on the channel model
# ------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cowbird import model, ngspice, rawfile

RATE_BPM      = 70.0
R_WAVE_MV     = 1.0
RECORD_S      = 10.0
SAMPLE_S      = 1e-3
MAX_STEP_S    = 0.2e-3
FIRST_R_S     = 0.4
OFFSET_V      = 0.3
MAINS_HZ      = 50.0
MAINS_PEAK_V  = 0.05
GAIN          = 100.0
SETTLE_S      = 1.0
RAW_NAME      = "ecg.raw"
PNG_LIMIT     = 100_000

# P, Q, R, S and T waves: share of the R wave, time from R (s), width (s)
WAVES = (
    ( 0.15, -0.200, 0.025),
    (-0.10, -0.035, 0.008),
    ( 1.00,  0.000, 0.010),
    (-0.25,  0.035, 0.010),
    ( 0.30,  0.280, 0.045),
)


class EcgError(RuntimeError):
    """An ECG run that gives no trustworthy figure."""


# ---------------------------------------------------------------- signal

def pqrst(time, rate_bpm=RATE_BPM, r_wave_mv=R_WAVE_MV, first_r=FIRST_R_S):
    """Differential ECG in volts: a train of Gaussian P, Q, R, S and T waves."""
    time = np.asarray(time, dtype=float)
    period = 60.0 / rate_bpm
    signal = np.zeros_like(time)
    beats = np.arange(-1, int(np.ceil((time.max() - first_r) / period)) + 2)
    for beat in beats:
        peak = first_r + beat * period
        for share, delay, width in WAVES:
            signal += share * np.exp(-0.5 * ((time - peak - delay) / width) ** 2)
    return 1e-3 * r_wave_mv * signal


# ---------------------------------------------------------------- deck

def pwl(name, node, time, values):
    points = [f"+ {t:.6g} {v:.6e}" for t, v in zip(time, values)]
    return "\n".join([f"{name} {node} 0 pwl("] + points + ["+ )"])


def sections(path, titles):
    text = Path(path).read_text()
    return "\n\n".join(f"* ---------------------------------------------------------------- {title}\n"
                       + model.bench_section(text, title) for title in titles)


def deck(header, netlist, card, osdi, corner):
    supplies = sections(model.NOISE_BENCH, ("supplies", "code 16, normal state"))
    network = ngspice.fill(sections(model.MODEL_NOISE, ("model", "MIM network")), {"card": card})
    time = np.arange(0.0, RECORD_S + SAMPLE_S / 2, SAMPLE_S)
    return f"""\
cowbird channel model ECG record at {corner}
.include {header}
.include {netlist}
.option gmin=1e-15

{supplies}

* ---------------------------------------------------------------- electrodes
* the ECG split in antiphase on the two leads, 300 mV of offset on inp and
* 100 mVpp of 50 Hz common mode on both
vcm    cm    0     dc 0 sin(0 {MAINS_PEAK_V:g} {MAINS_HZ:g})
voffs  offs  cm    dc {OFFSET_V:g}
esigp  sigp  offs  ecg 0 0.5
esign  sign  cm    ecg 0 -0.5
rep    sigp  inp   51k
cep    sigp  inp   47n
ren    sign  inn   51k
cen    sign  inn   47n
{pwl("vecg", "ecg", time, pqrst(time))}

{network}

.control
pre_osdi {osdi}
set num_threads=1
op
echo "value out_v $&v(out)"
tran {SAMPLE_S:g} {RECORD_S:g} 0 {MAX_STEP_S:g}
write {RAW_NAME} v(out) v(vref) v(sigp) v(sign)
.endc

.end
"""


# ---------------------------------------------------------------- figures

def figures(time, differential, output):
    """Gain against 100 x input, baseline and mains residue, after SETTLE_S.

    One least-squares fit takes the ECG, a constant and the 50 Hz pair at
    once, so the mains does not bias the gain.
    """
    time, differential, output = (np.asarray(x, dtype=float) for x in (time, differential, output))
    keep = time >= SETTLE_S
    if np.count_nonzero(keep) < 1000 or time[-1] < RECORD_S * 0.999:
        raise EcgError(f"the record ends at {time[-1]:g} s or holds too few points")
    grid = np.arange(SETTLE_S, time[-1], SAMPLE_S / 2)
    signal = np.interp(grid, time, differential)
    out = np.interp(grid, time, output)
    phase = 2 * np.pi * MAINS_HZ * grid
    columns = np.column_stack([GAIN * (signal - signal.mean()), np.ones_like(grid),
                               np.sin(phase), np.cos(phase)])
    (ratio, baseline, sine, cosine), *_ = np.linalg.lstsq(columns, out, rcond=None)
    return {
        "gain_ratio":     ratio,
        "gain_db":        20 * np.log10(GAIN * abs(ratio)),
        "baseline_mv":    1e3 * np.mean(out),
        "mains_input_uv": 1e6 * np.hypot(sine, cosine) / GAIN,
    }


def plot(path, time, differential, output, corner, values):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(time, 1e3 * (differential - OFFSET_V), color="tab:blue", linewidth=0.6)
    top.set_ylabel("inp - inn - 300 mV\n(mV)", fontsize=9)
    bottom.plot(time, 1e3 * output, color="tab:red", linewidth=0.6)
    bottom.set_ylabel("out - vref\n(mV)", fontsize=9)
    bottom.set_xlabel("time (s)")
    figure.suptitle(f"Verilog-A channel model at {corner}: gain {values['gain_db']:.2f} dB, "
                    f"baseline {values['baseline_mv']:.2f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    if Path(path).stat().st_size > PNG_LIMIT:
        raise EcgError(f"{path} is {Path(path).stat().st_size} bytes, over {PNG_LIMIT}")


# ---------------------------------------------------------------- command

def run(run_folder, corner, png):
    bench_folder = Path(run_folder) / "spec" / "model" / corner
    paths = {
        "header":  bench_folder / "header.spice",
        "netlist": bench_folder / "cells.spice",
        "card":    bench_folder / f"cowbird_channel_{corner}.spice",
        "osdi":    bench_folder / model.OSDI_NAME,
        "init":    Path(run_folder) / "spice" / ".spiceinit",
    }
    for path in paths.values():
        if not path.is_file():
            raise EcgError(f"missing file {path}; run the model bench first")
    os.environ["SPICE_USERINIT_DIR"] = str(paths["init"].parent.resolve())

    folder = Path(run_folder) / "ecg"
    text = deck(*(paths[key].resolve() for key in ("header", "netlist", "card", "osdi")), corner)
    log = ngspice.run(folder, "ecg", text)
    model.read_values(log, ["out_v"])
    plot_data = model.read_plot(folder, RAW_NAME, "time", "v(out)", "v(vref)", "v(sigp)", "v(sign)")
    time = plot_data.real("time")
    differential = plot_data.real("v(sigp)") - plot_data.real("v(sign)")
    output = plot_data.real("v(out)") - plot_data.real("v(vref)")

    values = figures(time, differential, output)
    plot(png, time, differential, output, corner, values)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cowbird.ecg")
    parser.add_argument("run_folder", help="--out folder of the model bench's signoff sim run")
    parser.add_argument("corner")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        values = run(args.run_folder, args.corner, args.png)
    except (EcgError, model.ModelError, ngspice.NgspiceError, OSError) as error:
        print(f"ecg failed: {error}", file=sys.stderr)
        return 1
    print(f"ECG record on the Verilog-A model at {args.corner}, plot in {args.png}")
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
