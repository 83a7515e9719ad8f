import subprocess
from pathlib import Path

import numpy as np
import pytest

from fesca_meas.loop import phase_margin, tian_loop_gain, worst
from fesca_meas.waves import WaveError, read_table

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_single_pole_has_ninety_degrees():
    f = np.logspace(0, 8, 801)
    margin, crossing = phase_margin(f, 1000 / (1 + 1j * f / 100.0))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossing == pytest.approx(1e5, rel=0.01)


def test_two_pole_known_margin():
    f = np.logspace(0, 9, 1801)
    gain = two_pole(f, 1e4, 10.0, 1e5)
    # crossing near 78.6 kHz, where the second pole takes 38.2 degrees
    margin, crossing = phase_margin(f, gain)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert crossing == pytest.approx(7.86e4, rel=0.01)


def test_inverted_loop_is_not_a_good_margin():
    # positive feedback: the same magnitude with 180 degrees more phase
    f = np.logspace(0, 9, 1801)
    margin, _ = phase_margin(f, -two_pole(f, 1e4, 10.0, 1e5))
    assert margin < 0 or margin > 180


def test_no_crossing_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(WaveError):
        phase_margin(f, 0.5 / (1 + 1j * f))


def test_worst_in_both_orders():
    assert worst([62.0, 48.0]) == 48.0
    assert worst([48.0, 62.0]) == 48.0
    with pytest.raises(WaveError):
        worst([])


def test_tian_probe_on_ideal_loop(tmp_path):
    deck = CASES / "tian_ideal.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    table = read_table(tmp_path / "tian_ideal.dat", ["frequency", "vx1", "ix1", "vx2", "ix2"])
    gain = tian_loop_gain(table["vx1"], table["ix1"], table["vx2"], table["ix2"])
    f = np.real(table["frequency"])
    expected = two_pole(f, 500.0, 1 / (2 * np.pi * 1e-3), 1 / (2 * np.pi * 1e-6))
    assert np.allclose(gain, expected, rtol=1e-3)
    assert phase_margin(f, gain)[0] == pytest.approx(phase_margin(f, expected)[0], abs=0.05)
