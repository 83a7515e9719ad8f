import numpy as np
import pytest

from fesca_meas.waves import WaveError, crossings, read_table, value_at


def write(path, text):
    path.write_text(text)
    return path


def test_real_and_complex_columns(tmp_path):
    table = read_table(write(tmp_path / "t.dat", " frequency a a b\n 1 2 3 4\n 2 5 6 7\n 3 8 9 10\n"))
    assert list(table) == ["frequency", "a", "b"]
    assert table["a"][1] == 5 + 6j
    assert table["b"][2] == 10


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "none.dat")


@pytest.mark.parametrize("text", [
    "time v\n",
    "time v\n 0 1\n 1 zz\n 2 3\n",
    "time v\n 0 1\n 1 2 3\n 2 3\n",
    "time v\n 0 1\n 1 nan\n 2 3\n",
    "time v w\n 0 1\n 1 2\n 2 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read_table(write(tmp_path / "g.dat", text))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(write(tmp_path / "t.dat", "time v\n 0 1\n 1 2\n 2 3\n"), ["time", "v(vout)"])


def test_crossings_keep_direction():
    t = np.linspace(0, 4, 401)
    v = np.where((t > 1) & (t < 3), 1.0, 0.0)
    rising = crossings(t, v, 0.5, rising=True)
    falling = crossings(t, v, 0.5, rising=False)
    assert rising == pytest.approx([1.005], abs=0.006)
    assert falling == pytest.approx([3.0], abs=0.006)


def test_value_outside_record_fails():
    with pytest.raises(WaveError):
        value_at([0, 1], [0, 1], 2.0)
