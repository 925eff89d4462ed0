# ------------------------------------------------------------------------
# noise.py
# Input-referred noise integration with gate network noise
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cowbird import rawfile

BAND_LOW_HZ    = 0.5
BAND_HIGH_HZ   = 250.0
RAW_NAME       = "noise.raw"
VECTOR         = "inoise_spectrum"
GATE_RAW_NAME  = "gate.raw"
GATES          = ("gp", "gn")
CONDUCTANCE_HZ = 10.0

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
TEMP_C    = (-60.0, 200.0)


class NoiseError(ValueError):
    """A noise spectrum that cannot be integrated over the band asked for."""


class InputNoise(NamedTuple):
    """Figures of one noise bench run, in uVrms and pS."""

    total_uvrms: float
    amplifier_uvrms: float
    gate_uvrms: float
    g_gp_ps: float
    g_gn_ps: float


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
# Gate network noise
# ------------------------------------------------------------------------

def gate_noise_power(admittance, transfer, temp_c: float) -> np.ndarray:
    """Input-referred power density in V^2/Hz of one gate network's noise.

    The network's current noise is 4kT Re(Y), which holds because every
    path on a gate is in equilibrium at vref. transfer is the input-referred
    voltage per unit current injected at the gate.
    """
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if admittance.shape != transfer.shape or admittance.ndim != 1:
        raise NoiseError("admittance and transfer must be 1-D arrays of one length")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(transfer))):
        raise NoiseError("admittance or transfer holds NaN or infinite values")
    if np.any(admittance.real < 0.0):
        worst = np.argmin(admittance.real)
        raise NoiseError(f"gate admittance has a negative real part "
                         f"({admittance.real[worst]:.3g} S at point {worst}), so it "
                         "cannot be a noise source")
    return 4.0 * BOLTZMANN * kelvin(temp_c) * admittance.real * np.abs(transfer) ** 2


def kelvin(temp_c: float) -> float:
    try:
        temp_c = float(temp_c)
    except (TypeError, ValueError):
        raise NoiseError(f"temperature {temp_c!r} is not a number") from None
    if not TEMP_C[0] <= temp_c <= TEMP_C[1]:
        raise NoiseError(f"temperature {temp_c:g} C is outside {TEMP_C[0]:g} to {TEMP_C[1]:g} C")
    return temp_c + KELVIN


def combine(freq, inoise, admittances, transfers, temp_c: float,
            f_low: float = BAND_LOW_HZ, f_high: float = BAND_HIGH_HZ) -> InputNoise:
    """Amplifier noise plus the noise of each gate network, over the band.

    inoise is the amplifier's input-referred density in V/sqrt(Hz).
    admittances and transfers map each gate to its Y(f) and to its
    input-referred voltage per unit gate current, on the same grid.
    """
    freq = np.asarray(freq, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if freq.ndim != 1 or freq.shape != inoise.shape:
        raise NoiseError("frequency and density must be 1-D arrays of one length")
    if set(admittances) != set(GATES) or set(transfers) != set(GATES):
        raise NoiseError(f"admittance and transfer are needed at each of {', '.join(GATES)}")
    if not (np.all(np.isfinite(freq)) and freq[0] > 0.0 and np.all(np.diff(freq) > 0.0)):
        raise NoiseError("frequency axis is not positive, finite and strictly increasing")
    for gate in GATES:
        for name, vector in (("admittance", admittances[gate]), ("transfer", transfers[gate])):
            if np.shape(vector) != freq.shape:
                raise NoiseError(f"{name} at {gate} has {np.size(vector)} points, "
                                 f"the frequency axis {freq.size}")

    # conductance at 10 Hz
    if not freq[0] <= CONDUCTANCE_HZ <= freq[-1]:
        raise NoiseError(f"frequency axis does not reach {CONDUCTANCE_HZ:g} Hz")
    conductance = {gate: float(np.interp(math.log(CONDUCTANCE_HZ), np.log(freq),
                                         np.real(admittances[gate])))
                   for gate in GATES}

    # Only the samples that bound the band are used, so a point outside it
    # neither counts nor fails the figure.
    if not 0.0 < f_low < f_high or f_low < freq[0] or f_high > freq[-1]:
        raise NoiseError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the data "
            f"({freq[0]:g} to {freq[-1]:g} Hz)")
    first = int(np.searchsorted(freq, f_low, side="right")) - 1
    last = int(np.searchsorted(freq, f_high, side="left")) + 1
    band = slice(first, last)

    gate_power = np.zeros(last - first)
    for gate in GATES:
        try:
            gate_power += gate_noise_power(np.asarray(admittances[gate])[band],
                                           np.asarray(transfers[gate])[band], temp_c)
        except NoiseError as error:
            raise NoiseError(f"{gate}: {error}") from None

    freq, inoise = freq[band], inoise[band]
    amplifier = integrate(freq, inoise, f_low, f_high)
    gate = integrate(freq, np.sqrt(gate_power), f_low, f_high)
    total = integrate(freq, np.sqrt(inoise ** 2 + gate_power), f_low, f_high)
    return InputNoise(1e6 * total, 1e6 * amplifier, 1e6 * gate,
                      1e12 * conductance["gp"], 1e12 * conductance["gn"])


def total_input_noise(folder: str | Path, temp_c: float) -> InputNoise:
    """Input-referred noise of a noise bench run over 0.5 to 250 Hz.

    Reads noise.raw and gate.raw in folder and returns the total, the
    amplifier's own part and the gate networks' part in uVrms, with Re(Y)
    of each gate at 10 Hz in pS. temp_c must be the run's temperature.
    Raises NoiseError or rawfile.RawFileError on any missing or unusable
    input.
    """
    folder = Path(folder)
    amplifier = rawfile.find_plot(rawfile.read(folder / RAW_NAME), "frequency", VECTOR)
    names = [f"{quantity}_{gate}" for quantity in ("y", "z") for gate in GATES]
    gates = rawfile.find_plot(rawfile.read(folder / GATE_RAW_NAME), "frequency", *names)

    freq = amplifier.real("frequency")
    gate_freq = gates.real("frequency")
    if gate_freq.shape != freq.shape or not np.allclose(gate_freq, freq, rtol=1e-9, atol=0.0):
        raise NoiseError(f"{GATE_RAW_NAME} and {RAW_NAME} do not share one frequency grid "
                         f"({gate_freq.size} and {freq.size} points)")

    return combine(freq, amplifier.real(VECTOR),
                   {gate: gates[f"y_{gate}"] for gate in GATES},
                   {gate: gates[f"z_{gate}"] for gate in GATES}, temp_c)


# ------------------------------------------------------------------------
# Sign-off post script
# ------------------------------------------------------------------------

def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_TEMP", temp)):
        if not value:
            print(f"noise: {name} is not set", file=sys.stderr)
            return 2

    try:
        figures = total_input_noise(folder, temp)
    except (rawfile.RawFileError, NoiseError) as error:
        print(f"noise: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    print(f"noise_uvrms = {figures.total_uvrms:.4f}")
    print(f"amplifier_noise_uvrms = {figures.amplifier_uvrms:.4f}")
    print(f"gate_noise_uvrms = {figures.gate_uvrms:.4f}")
    print(f"g_gp_ps = {figures.g_gp_ps:.4f}")
    print(f"g_gn_ps = {figures.g_gn_ps:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
