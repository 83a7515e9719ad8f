"""Loop gain from a Tian probe and the phase margin read from it."""

import numpy as np

from .waves import WaveError


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Return ratio T from the two AC runs of a Tian probe.

    The probe is a 0 V source vprobe from node x to node y in the loop and a
    current source iprobe from ground into x. Run 1 drives vprobe with 1 V AC,
    run 2 drives iprobe with 1 A AC. v_* is v(x) and i_* is the current
    through vprobe (x to y) in each run:

        T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

    T is +A*beta for negative feedback, so its phase starts near 0 (or -90
    for an integrating loop).
    """
    v1 = np.asarray(v_voltage, dtype=complex)
    i1 = np.asarray(i_voltage, dtype=complex)
    v2 = np.asarray(v_current, dtype=complex)
    i2 = np.asarray(i_current, dtype=complex)
    denominator = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / denominator)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first downward unity crossing of |T|."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or gain.shape != frequency.shape:
        raise WaveError("loop gain needs matching frequency points")
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if below.size == 0:
        raise WaveError("the loop gain never falls through unity")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # start the unwrapped phase in (-180, 180] at the lowest frequency
    phase -= 360.0 * np.round(phase[0] / 360.0)
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    crossing = np.exp(np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    return float(180.0 + crossing_phase), float(crossing)


def worst(margins):
    """The smallest of several phase margins."""
    margins = list(margins)
    if not margins:
        raise WaveError("no phase margin to choose from")
    return min(margins)
