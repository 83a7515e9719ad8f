from pathlib import Path

import pytest

from fesca_meas import flow

CASES = Path(__file__).parent / "cases"


def sta_output(setup, hold):
    return f"OpenROAD 26Q2\nworst slack max {setup}\nworst slack min {hold}\n"


def test_route_log_known_answer():
    drc, antennas = flow.route_violations((CASES / "flow_route.log").read_text())
    assert (drc, antennas) == (2, 1)


def test_drc_report_count():
    assert flow.drc_report_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.drc_report_count("") == 0


@pytest.mark.parametrize("cut", ["[INFO DRT-0198]", "[INFO ANT-0002]", "[INFO DRT-0199]"])
def test_route_log_without_a_section_fails(cut):
    text = (CASES / "flow_route.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_antenna_check_before_the_route_is_not_taken():
    text = "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n"
    text += "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_slacks_known_answer():
    assert flow.slacks(sta_output("999.7075", "0.4115")) == (999.7075, 0.4115)


@pytest.mark.parametrize("text", [
    "worst slack max 999.7\n",
    "worst slack max 999.7\nworst slack min INF\n",
    "worst slack max 999.7\nworst slack min 0.1x\n",
    "worst slack max 999.7\nworst slack min 0.1\nworst slack min 0.2\n",
    sta_output("1.0", "0.1") + "Warning: There is 1 unconstrained endpoint.\n",
    sta_output("1.0", "0.1") + "[ERROR STA-0001] cannot read\n",
])
def test_garbled_sta_output_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_each_least_slack(order):
    values = {"slow": (999.7, 0.41), "fast": (999.9, 0.14)}
    corners = {name: values[name] for name in order}
    assert flow.worst(corners) == (999.7, 0.14)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_missing_flow_folder_fails(tmp_path, capsys):
    assert flow.main(["--flow", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text((CASES / "flow_route.log").read_text())
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="report lists 0"):
        flow.measure(tmp_path)
