# ------------------------------------------------------------------------
# spectrum.py
# Channel gain and distortion from a transient
# ------------------------------------------------------------------------

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowbird import rawfile

FUNDAMENTAL_HZ  = 20.0
MAINS_HZ        = 50.0
HARMONICS       = (2, 3, 4)
WINDOW_START_S  = 0.1
WINDOW_STOP_S   = 0.2
GRID_POINTS     = 2 ** 15
COARSEST_STEP_S = 500e-6
RAW_NAME        = "channel.raw"


class SpectrumError(ValueError):
    """A transient that cannot give a clean single-bin spectrum."""


@dataclass
class ChannelFigures:
    gain_db: float
    thd_pct: float


def tone_amplitudes(time, signal, start: float, stop: float, frequencies,
                    points: int = GRID_POINTS) -> np.ndarray:
    """Complex peak amplitudes at the given frequencies over [start, stop)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)

    grid = start + (stop - start) * np.arange(points) / points
    uniform = np.interp(grid, time, signal)
    phase = np.exp(-2j * np.pi * np.outer(grid - start, frequencies))
    return 2.0 * (uniform @ phase) / points


def channel_figures(time, output, differential_input,
                    start: float = WINDOW_START_S, stop: float = WINDOW_STOP_S,
                    fundamental: float = FUNDAMENTAL_HZ, mains: float = MAINS_HZ,
                    harmonics=HARMONICS, points: int = GRID_POINTS) -> ChannelFigures:
    """Gain of the fundamental in dB and THD of the output in percent."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    differential_input = np.asarray(differential_input, dtype=float)

    # window and samples
    if not stop > start:
        raise SpectrumError(f"window {start:g} to {stop:g} s is empty")
    for frequency in (fundamental, mains):
        periods = frequency * (stop - start)
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
            raise SpectrumError(
                f"window of {stop - start:g} s holds {periods:.6g} periods of "
                f"{frequency:g} Hz, an integer number is needed")
    if time.ndim != 1 or output.shape != time.shape or differential_input.shape != time.shape:
        raise SpectrumError("time, output and input must be 1-D arrays of one length")
    if time.size < 2:
        raise SpectrumError(f"transient holds {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))
            and np.all(np.isfinite(differential_input))):
        raise SpectrumError("transient holds NaN or infinite values")
    if np.any(np.diff(time) < 0.0):
        raise SpectrumError("time axis is not increasing")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise SpectrumError(
            f"samples span {time[0]:g} to {time[-1]:g} s and do not cover "
            f"the window {start:g} to {stop:g} s")

    # Linear interpolation over random steps of up to 500 us moved the THD of
    # a 20 Hz test tone by under 1e-4 %, so coarser samples are refused.
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, stop, side="left")
    coarsest = np.max(np.diff(time[first:last + 1]))
    if coarsest > COARSEST_STEP_S:
        raise SpectrumError(
            f"time step of {coarsest * 1e6:.0f} us inside the window, "
            f"at most {COARSEST_STEP_S * 1e6:.0f} us is allowed")

    # single-bin DFTs
    frequencies = fundamental * np.array((1,) + tuple(harmonics), dtype=float)
    out_tones = np.abs(tone_amplitudes(time, output, start, stop, frequencies, points))
    in_tone = abs(tone_amplitudes(time, differential_input, start, stop,
                                  frequencies[:1], points)[0])
    if not (in_tone > 0.0 and out_tones[0] > 0.0):
        raise SpectrumError(f"no {fundamental:g} Hz tone at the input or the output")

    gain_db = 20.0 * np.log10(out_tones[0] / in_tone)
    thd_pct = 100.0 * np.sqrt(np.sum(out_tones[1:] ** 2)) / out_tones[0]
    return ChannelFigures(gain_db=float(gain_db), thd_pct=float(thd_pct))


# ------------------------------------------------------------------------
# Sign-off post script
# ------------------------------------------------------------------------

def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("spectrum: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    path = Path(folder) / RAW_NAME
    try:
        plot = rawfile.find_plot(rawfile.read(path), "time", "v(out)", "v(vref)",
                                 "v(sigp)", "v(sign)")
        figures = channel_figures(
            plot.real("time"),
            plot.real("v(out)") - plot.real("v(vref)"),
            plot.real("v(sigp)") - plot.real("v(sign)"))
    except (rawfile.RawFileError, SpectrumError) as error:
        # Equals signs are closed up so that no error line reads as a figure.
        print(f"spectrum: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    print(f"gain_db = {figures.gain_db:.4f}")
    print(f"thd_pct = {figures.thd_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
