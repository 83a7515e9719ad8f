import numpy as np
import pytest

from fesca_meas.integrator import endpoint_inl, fit_slope, leakage, window_steps
from fesca_meas.waves import WaveError

CF = 2e-12


def window(residual, cf=CF, drive=100e-12, start=1e-3, offset=0.3):
    """vout of one window: drive current for 6 ms, then nothing, plus a residual."""
    t = np.linspace(0, start + 10e-3, 22001)
    inside = np.clip(t - start, 0, None)
    driven = np.minimum(inside, 6e-3)
    v = offset + (drive * driven + residual * inside) / cf
    return t, v


def test_slope_known():
    t = np.linspace(0, 1, 101)
    assert fit_slope(t, 3.0 * t + 1, 0.2, 0.8) == pytest.approx(3.0)


def test_slope_needs_points():
    with pytest.raises(WaveError):
        fit_slope([0, 1, 2], [0, 1, 2], 0.5, 0.6)


@pytest.mark.parametrize("residual", [2.5e-12, -2.5e-12, 0.4e-12, -0.4e-12])
def test_leakage_both_polarities(residual):
    t, v = window(residual)
    current, cf = leakage(t, v, 1e-3, 100e-12)
    assert current == pytest.approx(residual, rel=1e-3)
    assert cf == pytest.approx(CF, rel=1e-4)


def test_leakage_follows_the_capacitor():
    # the same output slope on half the capacitor is half the current
    t, v = window(1e-12, cf=1e-12, drive=100e-12)
    current, cf = leakage(t, v, 1e-3, 100e-12)
    assert cf == pytest.approx(1e-12, rel=1e-4)
    assert current == pytest.approx(1e-12, rel=1e-3)
    t2, v2 = window(1e-12, cf=2e-12)
    assert leakage(t2, v2, 1e-3, 100e-12)[0] == pytest.approx(1e-12, rel=1e-3)


def test_leakage_refuses_a_swapped_drive():
    # a drive that moves the output the wrong way is a swapped sign or edge
    t, v = window(0.0, drive=-100e-12)
    with pytest.raises(WaveError):
        leakage(t, v, 1e-3, 100e-12)


def test_leakage_refuses_a_late_start():
    t, v = window(0.0)
    with pytest.raises(WaveError):
        leakage(t, v, 5e-3, 100e-12)


def test_inl_known_bow():
    currents = [0, 25, 50, 75, 100]
    steps = [0.0, 0.126, 0.25, 0.375, 0.5]
    assert endpoint_inl(currents, steps) == pytest.approx(0.2, rel=1e-6)


def test_inl_point_order_does_not_matter():
    currents = [0, 25, 50, 75, 100]
    steps = [0.01, 0.13, 0.255, 0.38, 0.51]
    forward = endpoint_inl(currents, steps)
    backward = endpoint_inl(currents[::-1], steps[::-1])
    assert forward == pytest.approx(backward)
    # a larger miss at either end of the middle points is the one reported
    assert endpoint_inl(currents, [0, 0.13, 0.25, 0.372, 0.5]) == pytest.approx(1.0)
    assert endpoint_inl(currents, [0, 0.128, 0.25, 0.365, 0.5]) == pytest.approx(2.0)


def test_inl_needs_points():
    with pytest.raises(WaveError):
        endpoint_inl([0, 100], [0, 0.5])
    with pytest.raises(WaveError):
        endpoint_inl([0, 50, 100], [0.2, 0.3, 0.2])


def test_window_steps_sample_after_rising_edge():
    t = np.linspace(0, 30e-3, 30001)
    vout = 0.3 + 50.0 * (t % 10e-3)
    ready = np.where((t % 10e-3) > 9.99e-3, 1.2, 0.0)
    steps = window_steps(t, vout, ready, 0.6, 0.3, delay=0.0)
    assert len(steps) == 3
    assert steps[0] == pytest.approx(0.4995, abs=2e-3)


def test_window_steps_need_ready():
    t = np.linspace(0, 1, 11)
    with pytest.raises(WaveError):
        window_steps(t, t, np.zeros_like(t), 0.6, 0.3)
