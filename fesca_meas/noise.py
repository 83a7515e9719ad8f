"""Output noise of one integration window, estimated from a .noise spectrum."""

import numpy as np

from .waves import WaveError


def _power(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density, dtype=float)) ** 2
    if frequency.size < 3 or power.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise WaveError("noise spectrum needs rising frequency points")
    if not np.all(np.isfinite(power)):
        raise WaveError("noise spectrum holds non-finite values")
    return frequency, power


def window_variance(frequency, density, window):
    """Variance of v(T) - v(0) for a stationary output noise.

    density is the one-sided output spectral density in V/sqrt(Hz). A
    difference over a window T weighs the power spectrum by
    |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T).
    """
    frequency, power = _power(frequency, density)
    weight = 4.0 * np.sin(np.pi * frequency * window) ** 2
    # the weight swings faster than the log grid can follow above 1/T; use its mean there
    weight = np.where(frequency * window > 2.0, 2.0, weight)
    return float(np.trapezoid(power * weight, frequency))


def integrator_capacitance(frequency, output_density, input_density, band=(10.0, 1e3)):
    """Feedback capacitance seen by the noise: |vout / iin| = 1 / (2 pi f C) inside band."""
    frequency, output_power = _power(frequency, output_density)
    _, input_power = _power(frequency, input_density)
    inside = (frequency >= band[0]) & (frequency <= band[1]) & (output_power > 0)
    if np.count_nonzero(inside) < 3:
        raise WaveError("the spectrum does not cover the integrator's band")
    capacitance = np.sqrt(input_power[inside] / output_power[inside]) / (2 * np.pi * frequency[inside])
    return float(np.median(capacitance))


def total_variance(frequency, density):
    """Variance of the output, the whole spectrum integrated."""
    frequency, power = _power(frequency, density)
    return float(np.trapezoid(power, frequency))


def input_current_rms(output_rms, capacitance, window):
    """Input current that gives the same rms step over the window."""
    if capacitance <= 0 or window <= 0:
        raise WaveError("capacitance and window must be positive")
    return output_rms * capacitance / window
