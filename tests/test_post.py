import shutil
from pathlib import Path

import numpy as np
import pytest

from fesca_meas import post

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def chain_table(path, steps, cycle=20e-6, frame=505, window=500):
    """Five windows of 500 cycles of 50 kHz with a linear ramp to each step."""
    t = np.arange(0, 5 * frame * cycle, cycle / 20)
    position = np.floor(t / cycle).astype(int) % frame
    frame_index = np.floor(t / (frame * cycle)).astype(int)
    vout = np.full_like(t, 0.3)
    ready = np.zeros_like(t)
    for k, step in enumerate(steps):
        inside = (frame_index == k) & (position < window)
        vout[inside] = 0.3 + step * (t[inside] - k * frame * cycle) / (window * cycle)
        held = (frame_index == k) & (position >= window) & (position < window + 3)
        vout[held] = 0.3 + step
        ready[(frame_index == k) & (position == window)] = VDD
    rows = np.column_stack([t, vout, ready, np.full_like(t, VDD)])
    with open(path, "w") as handle:
        handle.write(" time v(vout) v(ready) v(vdd)\n")
        np.savetxt(handle, rows)


def cancel_table(path, closed, opened, cf=2e-12, frame=10.1e-3, start=190e-6):
    """Two leakage windows: 100 pA for 5.9 ms then none, each with its own residual."""
    t = np.arange(0, frame + start + 10e-3, 2e-6)
    vout = np.full_like(t, 0.3)
    mrst = np.full_like(t, VDD)
    for k, residual in enumerate((closed, opened)):
        begin = start + k * frame
        inside = (t >= begin) & (t < begin + 10.02e-3)
        elapsed = t[inside] - begin
        vout[inside] = 0.3 + (100e-12 * np.minimum(elapsed, 5.9e-3) + residual * elapsed) / cf
        mrst[inside] = 0.0
    rows = np.column_stack([t, vout, mrst])
    with open(path, "w") as handle:
        handle.write(" time v(vout) v(mrst)\n")
        np.savetxt(handle, rows)


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_chain_figures(tmp_path, capsys):
    chain_table(tmp_path / "chain.dat", [0.0, 0.126, 0.25, 0.375, 0.5])
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    out = figures(capsys)
    assert out["step_fs_v"] == pytest.approx(0.5, abs=1e-3)
    assert out["inl_pct"] == pytest.approx(0.2, abs=0.02)


def test_chain_with_a_missing_window_fails(tmp_path):
    chain_table(tmp_path / "chain.dat", [0.0, 0.125, 0.25, 0.375, 0.5])
    text = (tmp_path / "chain.dat").read_text().splitlines()
    (tmp_path / "chain.dat").write_text("\n".join(text[: len(text) * 3 // 5]) + "\n")
    assert post.main(["chain", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("closed, opened", [(-0.1e-12, -2.5e-12), (0.2e-12, -1.0e-12), (-2.5e-12, -0.1e-12)])
def test_cancel_ratio(tmp_path, capsys, closed, opened):
    cancel_table(tmp_path / "cancel.dat", closed, opened)
    assert post.main(["cancel", "--dir", str(tmp_path)]) == 0
    out = figures(capsys)
    assert out["closed_pa"] == pytest.approx(closed * 1e12, abs=2e-3)
    assert out["open_pa"] == pytest.approx(opened * 1e12, abs=2e-3)
    assert out["cf_pf"] == pytest.approx(2.0, rel=1e-3)
    assert out["ratio"] == pytest.approx(abs(opened / closed), rel=0.02)


def test_cancel_ratio_floor(tmp_path, capsys):
    # a closed-loop residual under the 0.05 pA resolution counts as 0.05 pA
    cancel_table(tmp_path / "cancel.dat", 0.0, -2.5e-12)
    assert post.main(["cancel", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["ratio"] == pytest.approx(50.0, rel=0.02)


def test_cancel_without_the_second_window_fails(tmp_path):
    cancel_table(tmp_path / "cancel.dat", -0.1e-12, -2.5e-12)
    text = (tmp_path / "cancel.dat").read_text().splitlines()
    (tmp_path / "cancel.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    assert post.main(["cancel", "--dir", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--dir", str(tmp_path)]) == 1


def test_no_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["chain"])


def wake_sense_folder(path, current):
    """The wake_sense case with the first window's sense current set to current, in pA."""
    shutil.copy(CASES / "wake_sense.dat", path / "wake.dat")
    log = (CASES / "wake_sense_run.log").read_text()
    line = "window_sense_pa     =  1.000000e+02"
    assert line in log
    (path / "run.log").write_text(log.replace(line, f"window_sense_pa     =  {current:.6e}"))


@pytest.mark.parametrize("current", [100.0, 100.3, 99.1])
def test_wake_sense_near_full_scale(tmp_path, capsys, current):
    wake_sense_folder(tmp_path, current)
    assert post.main(["wake_sense", "--dir", str(tmp_path)]) == 0
    out = figures(capsys)
    assert out["window_sense_error_pct"] == pytest.approx(current - 100.0, abs=1e-4)
    assert out["first_error_pct"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("current", [102.0, 98.0, 0.022])
def test_wake_sense_off_full_scale_fails(tmp_path, capsys, current):
    wake_sense_folder(tmp_path, current)
    assert post.main(["wake_sense", "--dir", str(tmp_path)]) == 1
    assert "off 100 pA" in capsys.readouterr().err


def test_wake_ignores_the_sense_current(tmp_path, capsys):
    wake_sense_folder(tmp_path, 98.0)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    assert "window_sense_error_pct" not in figures(capsys)


@pytest.mark.parametrize("replacement", ["", "window_sense_pa     =  failed\n"])
def test_wake_sense_without_its_current_fails(tmp_path, capsys, replacement):
    wake_sense_folder(tmp_path, 100.0)
    log = (tmp_path / "run.log").read_text().splitlines(keepends=True)
    (tmp_path / "run.log").write_text("".join(replacement if line.startswith("window_sense_pa") else line for line in log))
    assert post.main(["wake_sense", "--dir", str(tmp_path)]) == 1
    assert "window_sense_pa" in capsys.readouterr().err


def test_wake_sense_after_the_transient_fallback_fails(tmp_path, capsys):
    wake_sense_folder(tmp_path, 100.0)
    log = (tmp_path / "run.log").read_text()
    fallback = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    (tmp_path / "run.log").write_text(log.replace("Note: Dynamic gmin stepping completed\n", fallback))
    assert post.main(["wake_sense", "--dir", str(tmp_path)]) == 1
    assert "transient fallback" in capsys.readouterr().err
