import shutil
from pathlib import Path

import pytest

from fesca_meas import phases

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_timestep_failure_is_ngspice_message():
    message = phases.ngspice_failure(case("phases_rail_dip_step.log"))
    assert message == 'Timestep too small; time = 6.2e-05, timestep = 6.25e-20: trouble with node "xctrl.pdn"'


def test_rise_before_the_last_release():
    # the aborted run still measures its partial record, up to the first rise of rstn_seq
    with pytest.raises(phases.RunFailure, match="before pd's last release"):
        phases.rail_figures(case("phases_rail_dip_step.log"), 1.32, 108e-6)


def test_clean_logs_have_no_failure():
    assert phases.ngspice_failure(case("phases_rail_dip.log")) is None
    assert phases.ngspice_failure(case("phases_ctrl.log")) is None


def test_clock_gate_delay():
    figures = phases.printed_figures(case("phases_ctrl.log"), ["pd_to_clock_gate_ns"])
    assert figures["pd_to_clock_gate_ns"] == pytest.approx(6.04961)


def test_failed_measure():
    text = case("phases_rail_dip_measure.log")
    assert phases.ngspice_failure(text) == "Error: measure trst when(WHEN) : out of interval"
    with pytest.raises(phases.RunFailure, match="no value for vdd_seq_at_rstn_v"):
        phases.rail_figures(text, 1.08, 1e-6)


def test_rail_figures():
    figures = phases.rail_figures(case("phases_rail_dip.log"), 1.2, 42e-6)
    assert figures["vdd_seq_min_v"] == pytest.approx(1.18113)
    assert figures["vdd_seq_at_rstn_v"] == pytest.approx(1.1991)
    assert figures["rstn_seq_rise_us"] == pytest.approx(62.0067)
    assert figures["isolation"] == "held"


@pytest.mark.parametrize(
    "line, value",
    [("mrst_low_v = 1.19985", "1.05"), ("rrst_low_v = 1.19985", "1.07"),
     ("inj_high_v = 0.000371884", "0.13"), ("ready_high_v = 0.00036249", "0.121")],
)
def test_isolation_flag(line, value):
    text = case("phases_rail_dip.log").replace(line, f"{line.split(' = ')[0]} = {value}")
    assert phases.rail_figures(text, 1.2, 42e-6)["isolation"] == "FLAGGED"


def test_missing_figure():
    text = case("phases_rail_dip.log").replace("ready_high_v = 0.00036249\n", "")
    with pytest.raises(phases.RunFailure, match="no ready_high_v"):
        phases.rail_figures(text, 1.2, 42e-6)


def test_wake_figures(tmp_path):
    shutil.copy(CASES / "phases_wake.dat", tmp_path / "wake.dat")
    figures = phases.wake_figures(tmp_path, 1)
    assert figures["wake_us"] == pytest.approx(155.0)
    assert figures["steps"] == [pytest.approx(0.5)]


def test_wake_table_without_its_window_end(tmp_path):
    lines = case("phases_wake.dat").splitlines()
    (tmp_path / "wake.dat").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(phases.RunFailure, match="short table: ready never rises, wake.dat ends at 5.1960 ms"):
        phases.wake_figures(tmp_path, 1)


def test_wake_table_one_window_short(tmp_path):
    shutil.copy(CASES / "phases_wake.dat", tmp_path / "wake.dat")
    with pytest.raises(phases.RunFailure, match="1 of 2 windows ended"):
        phases.wake_figures(tmp_path, 2)


def test_missing_wake_table(tmp_path):
    with pytest.raises(phases.WaveError, match="no table wake.dat"):
        phases.wake_figures(tmp_path, 1)


def test_runt_release():
    runs = {run.name: run for run in phases.wake_runs({"typical": 3.8, "slow": 6.05})}
    assert runs["wake_typical_runt_0pa"].release == pytest.approx(52e-6 - 3e-9 - 3.8e-9)
    assert runs["wake_slow_runt_100pa"].settings["trel"] == "51.99095u"
    assert runs["wake_fast_runt_0pa"].failure.startswith("no runt point")
    assert not runs["wake_fast_runt_0pa"].settings


def test_every_wake_run_has_its_own_tlate():
    runs = phases.wake_runs({"typical": 3.8, "slow": 6.05, "fast": 2.7})
    assert len(runs) == 60
    assert len({run.settings["tlate"] for run in runs}) == 60


def test_first_window_difference():
    reference = phases.Run("wake_slow_reference_100pa", "wake", "slow", kind="reference", current="100pa",
                           figures={"steps": [0.45, 0.46]})
    point = phases.Run("wake_slow_rise_100pa", "wake", "slow", kind="phase", current="100pa",
                       figures={"steps": [0.459], "wake_us": 155.0})
    phases.first_window_differences([reference, point])
    assert point.figures["difference_pct"] == pytest.approx(-0.2)
