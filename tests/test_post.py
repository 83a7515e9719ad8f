import numpy as np
import pytest

from fesca_meas import post

VDD = 1.2


def chain_table(path, steps, cycle=10e-6, frame=1007):
    """Five windows of 1000 cycles with a linear ramp to each step."""
    t = np.arange(0, 5 * frame * cycle, cycle / 20)
    cycle_index = np.floor(t / cycle).astype(int) % frame
    window = cycle_index // 1
    vout = np.full_like(t, 0.3)
    ready = np.zeros_like(t)
    frame_index = np.floor(t / (frame * cycle)).astype(int)
    for k, step in enumerate(steps):
        inside = (frame_index == k) & (window < 1000)
        vout[inside] = 0.3 + step * (t[inside] - k * frame * cycle) / (1000 * cycle)
        held = (frame_index == k) & (window >= 1000) & (window < 1003)
        vout[held] = 0.3 + step
        ready[(frame_index == k) & (window == 1000)] = VDD
    rows = np.column_stack([t, vout, ready, np.full_like(t, VDD)])
    with open(path, "w") as handle:
        handle.write(" time v(vout) v(ready) v(vdd)\n")
        np.savetxt(handle, rows)


def test_chain_figures(tmp_path, capsys):
    chain_table(tmp_path / "chain.dat", [0.0, 0.126, 0.25, 0.375, 0.5])
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["step_fs_v"]) == pytest.approx(0.5, abs=1e-3)
    assert float(out["inl_pct"]) == pytest.approx(0.2, abs=0.02)


def test_chain_with_a_missing_window_fails(tmp_path):
    chain_table(tmp_path / "chain.dat", [0.0, 0.125, 0.25, 0.375, 0.5])
    text = (tmp_path / "chain.dat").read_text().splitlines()
    (tmp_path / "chain.dat").write_text("\n".join(text[: len(text) * 3 // 5]) + "\n")
    assert post.main(["chain", "--dir", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--dir", str(tmp_path)]) == 1


def test_no_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["chain"])
