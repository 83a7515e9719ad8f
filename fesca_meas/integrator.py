"""Integrator figures: window step, endpoint INL and leakage from the output slope."""

import numpy as np

from .waves import WaveError


def fit_slope(t, v, start, stop):
    """Least-squares slope of v over start..stop, in V/s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 5:
        raise WaveError(f"too few points to fit between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(t[inside], v[inside], 1)
    return float(slope)


def leakage(t, v, step_time, known_current, drive=(1e-3, 5.5e-3), quiet=(6e-3, 10e-3)):
    """Residual input current and the capacitor it was taken with.

    The window integrates known_current for the drive part and nothing for
    the quiet part, both counted from the window start step_time. The
    feedback capacitor comes from the difference of the two slopes, so the
    leakage common to both cancels out of it:

        Cf = I_known / (slope_drive - slope_quiet)
        I_residual = Cf * slope_quiet

    A positive residual moves vout the way a positive sense current does.
    """
    slope_drive = fit_slope(t, v, step_time + drive[0], step_time + drive[1])
    slope_quiet = fit_slope(t, v, step_time + quiet[0], step_time + quiet[1])
    swing = slope_drive - slope_quiet
    if known_current == 0 or swing == 0 or np.sign(swing) != np.sign(known_current):
        raise WaveError("the drive part does not move the output the way its current should")
    capacitance = known_current / swing
    return capacitance * slope_quiet, capacitance


def endpoint_inl(currents, steps):
    """Largest distance from the line through the end points, in % of full scale.

    currents and steps are paired; the end points are the smallest and the
    largest current, whatever order they come in.
    """
    currents = np.asarray(currents, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if currents.shape != steps.shape or currents.size < 3:
        raise WaveError("INL needs at least three paired points")
    order = np.argsort(currents)
    currents, steps = currents[order], steps[order]
    full_scale = steps[-1] - steps[0]
    if full_scale == 0:
        raise WaveError("the end points give no full scale")
    line = steps[0] + (currents - currents[0]) * full_scale / (currents[-1] - currents[0])
    return float(np.max(np.abs(steps - line)) / abs(full_scale) * 100.0)


def window_steps(t, vout, ready, threshold, vcm, delay=1e-6):
    """vout minus vcm a little after each rising edge of ready."""
    from .waves import crossings, value_at

    edges = crossings(t, ready, threshold, rising=True)
    if edges.size == 0:
        raise WaveError("ready never rises")
    return [value_at(t, vout, edge + delay) - vcm for edge in edges]
