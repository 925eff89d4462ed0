# ------------------------------------------------------------------------
# noise.py
# Input-referred noise integration
# ------------------------------------------------------------------------

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from cowbird import rawfile

BAND_LOW_HZ  = 0.5
BAND_HIGH_HZ = 250.0
RAW_NAME     = "noise.raw"
VECTOR       = "inoise_spectrum"


class NoiseError(ValueError):
    """A noise spectrum that cannot be integrated over the band asked for."""


def integrate(freq, density, f_low: float, f_high: float) -> float:
    """Integrate a density in V/sqrt(Hz) from f_low to f_high and return Vrms.

    The power density is taken as a power law between neighbouring samples.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)

    # input checks
    if freq.ndim != 1 or freq.shape != density.shape:
        raise NoiseError("frequency and density must be 1-D arrays of one length")
    if freq.size < 2:
        raise NoiseError(f"spectrum has {freq.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds NaN or infinite values")
    if np.any(density < 0.0):
        raise NoiseError("density holds negative values")
    if freq[0] <= 0.0:
        raise NoiseError(f"frequency axis starts at {freq[0]:g} Hz, it must be positive")
    if np.any(np.diff(freq) <= 0.0):
        raise NoiseError("frequency axis is not strictly increasing")
    if not 0.0 < f_low < f_high:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is empty or not positive")
    if f_low < freq[0] or f_high > freq[-1]:
        raise NoiseError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the data "
            f"({freq[0]:g} to {freq[-1]:g} Hz)")

    # segments clipped to the band
    power = density ** 2
    f1, f2 = freq[:-1], freq[1:]
    s1, s2 = power[:-1], power[1:]
    lower = np.maximum(f1, f_low)
    upper = np.minimum(f2, f_high)
    inside = upper > lower
    f1, f2, s1, s2 = f1[inside], f2[inside], s1[inside], s2[inside]
    lower, upper = lower[inside], upper[inside]

    # A zero sample has no power law through it, so that segment is
    # interpolated linearly instead.
    positive = (s1 > 0.0) & (s2 > 0.0)
    total = np.sum(_linear_segments(f1, f2, s1, s2, lower, upper)[~positive])

    f1, f2, s1, s2 = f1[positive], f2[positive], s1[positive], s2[positive]
    lower, upper = lower[positive], upper[positive]
    exponent = np.log(s2 / s1) / np.log(f2 / f1) + 1.0
    total += np.sum(s1 * f1 * (_power_primitive(upper / f1, exponent)
                               - _power_primitive(lower / f1, exponent)))

    return float(np.sqrt(total))


def _power_primitive(ratio: np.ndarray, exponent: np.ndarray) -> np.ndarray:
    # (x^e - 1) / e, which tends to ln x where the local slope is exactly -1
    logarithm = np.log(ratio)
    safe = np.where(exponent == 0.0, 1.0, exponent)
    return np.where(exponent == 0.0, logarithm, np.expm1(exponent * logarithm) / safe)


def _linear_segments(f1, f2, s1, s2, lower, upper) -> np.ndarray:
    slope = (s2 - s1) / (f2 - f1)
    at_lower = s1 + slope * (lower - f1)
    at_upper = s1 + slope * (upper - f1)
    return 0.5 * (at_lower + at_upper) * (upper - lower)


# ------------------------------------------------------------------------
# Sign-off post script
# ------------------------------------------------------------------------

def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    path = Path(folder) / RAW_NAME
    try:
        plot = rawfile.find_plot(rawfile.read(path), "frequency", VECTOR)
        vrms = integrate(plot.real("frequency"), plot.real(VECTOR), BAND_LOW_HZ, BAND_HIGH_HZ)
    except (rawfile.RawFileError, NoiseError) as error:
        print(f"noise: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    print(f"noise_uvrms = {vrms * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
