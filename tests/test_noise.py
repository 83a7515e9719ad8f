import numpy as np
import pytest

from fesca_meas.noise import (
    input_current_rms,
    integrator_capacitance,
    total_variance,
    window_variance,
)
from fesca_meas.waves import WaveError


def white(density, band):
    f = np.logspace(-1, np.log10(band), 4001)
    return f, np.full_like(f, density)


def test_white_noise_over_a_window():
    # a band-limited white spectrum: v(T)-v(0) has twice the variance of v
    f, density = white(1e-6, 1e6)
    variance = window_variance(f, density, 10e-3)
    assert variance == pytest.approx(2 * 1e-12 * 1e6, rel=0.01)
    assert total_variance(f, density) == pytest.approx(1e-12 * 1e6, rel=0.01)


def test_double_density_is_four_times_variance():
    f, density = white(1e-6, 1e6)
    assert window_variance(f, 2 * density, 10e-3) == pytest.approx(4 * window_variance(f, density, 10e-3))


def test_slow_drift_is_removed_by_the_difference():
    # a spectrum far below 1/T hardly shows in v(T) - v(0)
    f = np.logspace(-3, -1, 201)
    density = np.full_like(f, 1e-3)
    assert window_variance(f, density, 10e-3) < 1e-3 * total_variance(f, density)


def test_input_current_scale():
    assert input_current_rms(1e-3, 2e-12, 10e-3) == pytest.approx(0.2e-12)
    with pytest.raises(WaveError):
        input_current_rms(1e-3, 0.0, 10e-3)


@pytest.mark.parametrize("f, d", [
    ([1, 2], [1, 1]),
    ([1, 3, 2], [1, 1, 1]),
    ([1, 2, 3], [1, np.nan, 1]),
    ([1, 2, 3], [1, 1]),
])
def test_garbled_spectra_fail(f, d):
    with pytest.raises(WaveError):
        window_variance(f, d, 1e-2)


def test_integrator_capacitance_from_the_two_spectra():
    f = np.logspace(-1, 6, 701)
    input_density = np.full_like(f, 1e-15)
    output_density = input_density / (2 * np.pi * f * 1.8e-12)
    assert integrator_capacitance(f, output_density, input_density) == pytest.approx(1.8e-12, rel=1e-6)
    # half the output for the same input is twice the capacitance
    assert integrator_capacitance(f, output_density / 2, input_density) == pytest.approx(3.6e-12, rel=1e-6)


def test_integrator_capacitance_needs_its_band():
    f = np.logspace(4, 6, 21)
    with pytest.raises(WaveError):
        integrator_capacitance(f, f, f)
