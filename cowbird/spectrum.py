# ------------------------------------------------------------------------
# spectrum.py
# Channel gain, distortion and mains products from a transient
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
PRODUCTS_HZ     = (30.0, 70.0)
WINDOW_START_S  = 0.2
WINDOW_STOP_S   = 0.3
FIT_TOP_HZ      = 500.0
GRID_POINTS     = 2 ** 15
COARSEST_STEP_S = 500e-6
RAW_NAME        = "channel.raw"


class SpectrumError(ValueError):
    """A transient that cannot give a clean single-bin spectrum."""


@dataclass
class ChannelFigures:
    gain_db: float
    thd_pct: float
    products_mv: dict[float, float]
    products_pct: dict[float, float]
    baselines_mv: list[float]

    @property
    def worst_product_pct(self) -> float:
        return max(self.products_pct.values())


def uniform_window(time, signal, start: float, stop: float,
                   points: int = GRID_POINTS) -> tuple[np.ndarray, np.ndarray]:
    """Signal interpolated onto `points` even steps over [start, stop)."""
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def tone_amplitudes(grid, samples, frequencies) -> np.ndarray:
    """Complex peak amplitudes at the given frequencies, one bin each."""
    phase = np.exp(-2j * np.pi * np.outer(grid - grid[0], frequencies))
    return 2.0 * (samples @ phase) / samples.size


def remove_drift(samples, span: float, top_hz: float = FIT_TOP_HZ) -> np.ndarray:
    """Samples on an even grid over one span, less the straight line under them.

    A line fitted alone would take up part of every tone, so it is fitted
    together with each tone that has a whole number of periods in the span,
    up to top_hz. Those tones are orthogonal on the grid, so the joint fit
    comes down to matching the samples against the part of the line that
    the tones cannot form.
    """
    count = samples.size
    line = span * (np.arange(count) / count - 0.5)
    spectrum = np.fft.rfft(line)
    spectrum[int(top_hz * span + 1e-9) + 1:] = 0.0
    residual = line - np.fft.irfft(spectrum, count)
    slope = (samples @ residual) / (residual @ residual)
    return samples - slope * line


def channel_figures(time, output, differential_input,
                    start: float = WINDOW_START_S, stop: float = WINDOW_STOP_S,
                    fundamental: float = FUNDAMENTAL_HZ, mains: float = MAINS_HZ,
                    harmonics=HARMONICS, products=PRODUCTS_HZ,
                    points: int = GRID_POINTS) -> ChannelFigures:
    """Gain, THD, mains products and period means of the output over the window.

    Products are peak amplitudes in mV and in percent of the fundamental.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    differential_input = np.asarray(differential_input, dtype=float)

    # window and samples
    if not stop > start:
        raise SpectrumError(f"window {start:g} to {stop:g} s is empty")
    if len(products) == 0:
        raise SpectrumError("no mains product is asked for")
    for frequency in (fundamental, mains, *products):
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

    # period means
    # The mains does not average out over one period of the fundamental, so
    # these differ by a part of its amplitude even on a flat baseline.
    grid, out_samples = uniform_window(time, output, start, stop, points)
    _, in_samples = uniform_window(time, differential_input, start, stop, points)
    count = int(round(fundamental * (stop - start)))
    baselines = [1e3 * float(np.mean(part)) for part in np.array_split(out_samples, count)]

    # single-bin DFTs
    # H4 at 80 Hz also holds the product 2 x 50 - 20 Hz and counts as distortion.
    out_samples = remove_drift(out_samples, stop - start)
    tones = fundamental * np.array((1,) + tuple(harmonics), dtype=float)
    out_tones = np.abs(tone_amplitudes(grid, out_samples, tones))
    in_tone = abs(tone_amplitudes(grid, in_samples, tones[:1])[0])
    if not (in_tone > 0.0 and out_tones[0] > 0.0):
        raise SpectrumError(f"no {fundamental:g} Hz tone at the input or the output")
    product_tones = np.abs(tone_amplitudes(grid, out_samples, np.asarray(products, dtype=float)))

    gain_db = 20.0 * np.log10(out_tones[0] / in_tone)
    thd_pct = 100.0 * np.sqrt(np.sum(out_tones[1:] ** 2)) / out_tones[0]
    return ChannelFigures(
        gain_db=float(gain_db),
        thd_pct=float(thd_pct),
        products_mv={frequency: 1e3 * float(amplitude)
                     for frequency, amplitude in zip(products, product_tones)},
        products_pct={frequency: 100.0 * float(amplitude / out_tones[0])
                      for frequency, amplitude in zip(products, product_tones)},
        baselines_mv=baselines,
    )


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
    for frequency in figures.products_mv:
        print(f"mix{frequency:g}_mv = {figures.products_mv[frequency]:.4f}")
        print(f"mix{frequency:g}_pct = {figures.products_pct[frequency]:.4f}")
    print(f"mix_pct = {figures.worst_product_pct:.4f}")
    for number, baseline in enumerate(figures.baselines_mv, start=1):
        print(f"baseline{number}_mv = {baseline:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
