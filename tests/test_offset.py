import pytest

from fesca_meas.offset import read_offset, summary
from fesca_meas.waves import WaveError


def test_known_spread():
    mean, sigma = summary([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    assert summary([-1.0, -3.0])[0] == pytest.approx(-2.0)


def test_reads_the_offset_line():
    assert read_offset("noise\noffset_mv = -0.125\nmore\n") == pytest.approx(-0.125)


def test_missing_or_garbled_offset_fails():
    for text in ("", "offset_mv = nan\n", "offset_mv = 1x\n", "offset_mv = 1\noffset_mv = 2\n"):
        with pytest.raises(WaveError):
            read_offset(text)
    with pytest.raises(WaveError):
        summary([1.0])
