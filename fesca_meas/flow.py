"""Routing violations and worst slacks of the routed sequencer in build/flow.

Run as `python3 -m fesca_meas.flow` from the project's root, after flow/run.sh.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/fesca_seq/base"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log):
    """Routing violations of the last router pass and antenna violations checked after it."""
    done = log.rfind("[INFO DRT-0198] Complete detail routing")
    if done < 0:
        raise FlowError("the route log has no completed detailed route")
    passes = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log[:done], re.M)
    if not passes:
        raise FlowError("the route log has no violation count")
    antennas = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log[done:], re.M)
    if not antennas:
        raise FlowError("the route log has no antenna check after the route")
    return int(passes[-1]), int(antennas[-1])


def drc_report_count(report):
    return len(re.findall(r"^violation type:", report, re.M))


def slacks(output):
    """Setup and hold slack of one corner's STA session."""
    if re.search(r"^(Error|\[ERROR)", output, re.M):
        raise FlowError("STA reported an error")
    if re.search(r"unconstrained endpoint|missing set_input_delay", output):
        raise FlowError("STA found unconstrained ports or endpoints")
    found = {}
    for kind in ("max", "min"):
        match = re.findall(rf"^worst slack {kind} (\S+)\s*$", output, re.M)
        if len(match) != 1:
            raise FlowError(f"STA printed {len(match)} worst {kind} slacks")
        try:
            found[kind] = float(match[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {match[0]}") from None
        if found[kind] != found[kind] or abs(found[kind]) == float("inf"):
            raise FlowError(f"worst {kind} slack is {match[0]}, so nothing was timed")
    return found["max"], found["min"]


def worst(corners):
    """Least setup and least hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(value[0] for value in corners.values())
    hold = min(value[1] for value in corners.values())
    return setup, hold


def run_sta(results, corner):
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBRARIES[corner]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    environment = dict(os.environ, FLOW_RESULTS=str(results), CORNER_LIB=str(library))
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", "flow/slack.tcl"], env=environment,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad at {corner}: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"openroad at {corner} exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout + done.stderr


def measure(flow):
    flow = Path(flow)
    drc, antennas = route_violations(read(flow / "logs" / STAGE / "5_2_route.log"))
    reported = drc_report_count(read(flow / "reports" / STAGE / "5_route_drc.rpt"))
    if reported != drc:
        raise FlowError(f"the router counted {drc} violations and its report lists {reported}")
    corners = {corner: slacks(run_sta(flow / "results" / STAGE, corner)) for corner in LIBRARIES}
    return drc, antennas, corners


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--flow", default="build/flow", help="work folder of flow/run.sh")
    args = parser.parse_args(argv)
    try:
        drc, antennas, corners = measure(args.flow)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    setup, hold = worst(corners)
    print(f"routing_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
