"""Release of pd against the clock phase: wake and rail_dip runs at every corner, and their record.

Run as `python3 -m fesca_meas.phases --jobs 6` from the project's root (make phases).
"""

import argparse
import fnmatch
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import integrator, post
from .waves import WaveError, crossings, read_table

CORNERS = ("typical", "slow", "fast")
CURRENTS = {"0pa": ("0", "0"), "100pa": ("100p", "100p")}
FULL_SCALE = 0.5
TLATE_STEP = 0.3e-6
RUNT_MARGIN = 3e-9
RUN_HOURS = 3

# board clock: rising edges at 2 us + k*20 us, falling edges 10 us later
RISE = 2e-6
FALL = 12e-6
PERIOD = 20e-6

# pd and clk reach their pins through the same board pad and wire load, so a release set
# against the clock source keeps its phase at the pins
PHASES = {
    "rise_early": RISE + 1 * PERIOD - 10e-9,
    "fall_late": FALL + 1 * PERIOD + 10e-9,
    "rise": RISE + 2 * PERIOD,
    "rise_late": RISE + 3 * PERIOD + 10e-9,
    "fall_early": FALL + 3 * PERIOD - 10e-9,
    "fall": FALL + 4 * PERIOD,
    "low": FALL + 4 * PERIOD + 5e-6,
    "high": RISE + 5 * PERIOD + 5e-6,
}

# runt: cken rises 3 ns before the falling edge at 52 us
RUNT_FALL = FALL + 2 * PERIOD
REFERENCE_RELEASE = 28e-6

RAIL_STOP = 185e-6
PULSE_RELEASE = 28e-6
PULSE_BACK = 60e-6
PULSES = {"pulse_20us": 20e-6, "pulse_100us": 100e-6}

WAKE_COLUMNS = ["time", "v(vout)", "v(xdut.mrst)", "v(ready)", "v(pd)", "v(vdd)"]
RAIL_FIGURES = (
    "rail_dip_mv",
    "vdd_seq_min_v",
    "vdd_seq_at_rstn_v",
    "rstn_seq_rise_us",
    "mrst_low_v",
    "rrst_low_v",
    "inj_high_v",
    "ready_high_v",
)
STEP_FAILURE = re.compile(r"timestep too small.*", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b).*|.*\b(aborted|failed!)\s*$", re.IGNORECASE)
TIMEOUT = re.compile(r".*\b(timed out|time-out|timeout)\b.*", re.IGNORECASE)
LIVE = set()


class RunFailure(Exception):
    """A run that gives no figure, with the reason for the record."""


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    settings: dict = field(default_factory=dict)
    kind: str = ""
    phase: str = ""
    current: str = ""
    release: float = math.nan
    last_release: float = math.nan
    windows: int = 1
    failure: str = ""
    figures: dict = field(default_factory=dict)


def seconds(value):
    """A time as a SPICE number in microseconds, to 10 ps."""
    text = f"{value * 1e6:.5f}".rstrip("0").rstrip(".")
    return f"{text}u"


def corner_supplies(config):
    """vdd of each corner, from the configuration and the files it includes."""
    supplies = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        for corner in data.get("corner", []):
            supplies[corner["name"]] = float(corner["vdd"])
        include = data.get("include")
        if include:
            pending.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
    return supplies


def ngspice_failure(text):
    """ngspice's own message from a run log, or None."""
    lines = text.splitlines()
    for line in lines:
        found = STEP_FAILURE.search(line)
        if found:
            return " ".join(found.group(0).split())
    for line in lines:
        if ERROR_LINE.match(line):
            return " ".join(line.split())
    return None


def printed_figures(text, names):
    """The `name = number` lines of a run log, for the names asked for."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if not found:
            raise RunFailure(f"no {name} in run.log")
        try:
            value = float(found[-1])
        except ValueError:
            raise RunFailure(f"no value for {name} in run.log") from None
        if not math.isfinite(value):
            raise RunFailure(f"{name} = {found[-1].strip()} in run.log")
        figures[name] = value
    return figures


def wake_figures(folder, windows):
    """Wake time and window steps from wake.dat, as post.wake takes them."""
    table = read_table(folder / "wake.dat", WAKE_COLUMNS)
    end = table["time"][-1]
    try:
        level = post.threshold(table)
        release = crossings(table["time"], table["v(pd)"], level, rising=False)
        if release.size == 0:
            raise WaveError("pd never falls")
        opened = post.window_start(table)
        if opened[0] <= release[0]:
            raise WaveError("the main gate opens before pd falls")
        steps = integrator.window_steps(table["time"], table["v(vout)"], table["v(ready)"], level, post.VCM)
        if len(steps) < windows:
            raise WaveError(f"{len(steps)} of {windows} windows ended")
    except WaveError as error:
        raise RunFailure(f"short table: {error}, wake.dat ends at {end * 1e3:.4f} ms") from None
    return {"wake_us": (opened[0] - release[0]) * 1e6, "steps": steps[:windows]}


def rail_figures(text, vdd, last_release):
    figures = printed_figures(text, RAIL_FIGURES)
    if figures["rstn_seq_rise_us"] * 1e-6 <= last_release:
        raise RunFailure(
            f"rstn_seq last rises at {figures['rstn_seq_rise_us']:.3f} us, "
            f"before pd's last release at {last_release * 1e6:.3f} us"
        )
    held = (
        figures["mrst_low_v"] >= 0.9 * vdd
        and figures["rrst_low_v"] >= 0.9 * vdd
        and figures["inj_high_v"] <= 0.1 * vdd
        and figures["ready_high_v"] <= 0.1 * vdd
    )
    figures["isolation"] = "held" if held else "FLAGGED"
    return figures


def run_folder(out, bench):
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.log"))
    if len(folders) != 1:
        raise RunFailure(f"{len(folders)} run folders under {out / 'spec' / bench}, one expected")
    return folders[0]


def command(run, signoff, config, out):
    line = [signoff, "sim", config, run.bench, "--corner", run.corner]
    for name, value in run.settings.items():
        line += ["--at", f"{name}={value}"]
    return line + ["--out", str(out / run.name)]


def simulate(run, signoff, config, out):
    """One signoff sim run, its console in RUN.log beside its folder; the exit status."""
    with open(out / f"{run.name}.log", "w") as console:
        # each run has its own process group, so that a hung run or an interrupted sweep stops
        # signoff together with its ngspice
        process = subprocess.Popen(
            command(run, signoff, config, out), stdout=console, stderr=subprocess.STDOUT, start_new_session=True
        )
        LIVE.add(process)
        try:
            return process.wait(timeout=RUN_HOURS * 3600)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise RunFailure(f"timed out after {RUN_HOURS} h, stopped") from None
        finally:
            LIVE.discard(process)


def judge(run, out, supplies, status=None):
    """Figures of a finished run, or its failure."""
    console_path = out / f"{run.name}.log"
    console = console_path.read_text(errors="replace") if console_path.is_file() else ""
    timeout = TIMEOUT.search(console)
    if timeout:
        raise RunFailure(" ".join(timeout.group(0).split()))
    if status and not (out / run.name / "spec").is_dir():
        last = [line.strip() for line in console.splitlines() if line.strip()]
        raise RunFailure(f"signoff exit status {status}: {last[-1] if last else 'no output'}")

    folder = run_folder(out / run.name, run.bench)
    text = (folder / "run.log").read_text(errors="replace")
    message = ngspice_failure(text)
    if message:
        raise RunFailure(message)
    if run.bench == "ctrl":
        return printed_figures(text, ["pd_to_clock_gate_ns"])
    if run.bench == "wake":
        return wake_figures(folder, run.windows)
    return rail_figures(text, supplies[run.corner], run.last_release)


def execute(run, signoff, config, out, supplies, simulating=True):
    try:
        status = simulate(run, signoff, config, out) if simulating else None
        run.figures = judge(run, out, supplies, status)
    except RunFailure as failure:
        run.failure = str(failure)
    except (OSError, WaveError) as error:
        run.failure = str(error)
    except Exception as error:
        run.failure = f"{type(error).__name__}: {error}"
    print(f"{run.name} {f'failed: {run.failure}' if run.failure else 'done'}", flush=True)
    return run


def control_runs():
    return [Run(f"ctrl_{corner}", "ctrl", corner, kind="ctrl") for corner in CORNERS]


def wake_runs(delays):
    """References first, then the nine release points, each with its own tlate."""
    runs = []
    for corner in CORNERS:
        for current in CURRENTS:
            runs.append(Run(f"wake_{corner}_reference_{current}", "wake", corner, kind="reference",
                            phase="reference", current=current, release=REFERENCE_RELEASE, windows=2))
    for corner in CORNERS:
        points = dict(PHASES)
        if corner in delays:
            points["runt"] = RUNT_FALL - RUNT_MARGIN - delays[corner] * 1e-9
        for current in CURRENTS:
            for phase in (*PHASES, "runt"):
                run = Run(f"wake_{corner}_{phase}_{current}", "wake", corner, kind="phase",
                          phase=phase, current=current, release=points.get(phase, math.nan))
                if phase not in points:
                    run.failure = f"no runt point: ctrl_{corner} gave no pd_to_clock_gate_ns"
                runs.append(run)
    for index, run in enumerate(runs, start=1):
        ipd, isen = CURRENTS[run.current]
        if not run.failure:
            run.settings = {"trel": seconds(run.release), "ipd": ipd, "isen": isen,
                            "windows": str(run.windows), "tlate": seconds(index * TLATE_STEP)}
    return runs


def rail_runs():
    runs = []
    for corner in CORNERS:
        for phase, release in PHASES.items():
            runs.append(Run(f"rail_dip_{corner}_{phase}", "rail_dip", corner, kind="phase", phase=phase,
                            release=release, last_release=release,
                            settings={"trel": seconds(release), "tend": seconds(release + RAIL_STOP)}))
        for phase, length in PULSES.items():
            back = PULSE_RELEASE + PULSE_BACK
            runs.append(Run(f"rail_dip_{corner}_{phase}", "rail_dip", corner, kind="pulse", phase=phase,
                            release=PULSE_RELEASE, last_release=back + length,
                            settings={"trel": seconds(PULSE_RELEASE), "pulse": "1", "tback": seconds(back),
                                      "tpulse": seconds(length), "tend": seconds(back + length + RAIL_STOP)}))
    return runs


def first_window_differences(runs):
    """First window against the settled one, the second window of the corner's reference run."""
    references = {(run.corner, run.current): run.figures["steps"][1]
                  for run in runs if run.kind == "reference" and not run.failure}
    for run in runs:
        if run.kind == "phase" and not run.failure and (run.corner, run.current) in references:
            step = run.figures["steps"][0]
            run.figures["difference_pct"] = (step - references[run.corner, run.current]) / FULL_SCALE * 100


def wake_lines(runs):
    lines = [f"{'run':34} {'trel us':>10} {'wake us':>9} {'first step V':>13} {'difference %FS':>15}"]
    for run in runs:
        head = f"{run.name:34} {run.release * 1e6:>10.5f}"
        if run.failure:
            lines.append(f"{head} failed: {run.failure}")
            continue
        wake = run.figures["wake_us"]
        first = run.figures["steps"][0]
        if run.kind == "reference":
            tail = f"reference, second window {run.figures['steps'][1]:.6f} V"
        elif "difference_pct" in run.figures:
            tail = f"{run.figures['difference_pct']:>15.4f}"
        else:
            tail = f"{'no reference':>15}"
        lines.append(f"{head} {wake:>9.3f} {first:>13.6f} {tail}")
    return lines


def rail_lines(runs):
    lines = [
        f"{'run':30} {'trel us':>8} {'lowest V':>9} {'at rstn V':>10} {'rstn us':>9} {'mrst V':>7} "
        f"{'rrst V':>7} {'inj V':>9} {'ready V':>9}  isolation"
    ]
    for run in runs:
        head = f"{run.name:30} {run.release * 1e6:>8.3f}"
        if run.failure:
            lines.append(f"{head} failed: {run.failure}")
            continue
        figures = run.figures
        lines.append(
            f"{head} {figures['vdd_seq_min_v']:>9.4f} {figures['vdd_seq_at_rstn_v']:>10.4f} "
            f"{figures['rstn_seq_rise_us']:>9.3f} {figures['mrst_low_v']:>7.4f} {figures['rrst_low_v']:>7.4f} "
            f"{figures['inj_high_v']:>9.2e} {figures['ready_high_v']:>9.2e}  {figures['isolation']}"
        )
    return lines


def summary_lines(runs):
    failed = [run for run in runs if run.failure]
    lines = [f"runs {len(runs)}, failed {len(failed)}"]
    lines += [f"failed: {run.name}" for run in failed]
    lines.append(f"{'corner':8} {'current':8} {'wake runs':>9} {'failed':>6} {'wake spread us':>15} "
                 f"{'worst first-window difference %FS':>34}")
    worst_spread = None
    for corner in CORNERS:
        for current in CURRENTS:
            points = [run for run in runs if run.bench == "wake" and run.kind == "phase"
                      and run.corner == corner and run.current == current]
            done = [run for run in points if not run.failure]
            times = [run.figures["wake_us"] for run in done]
            differences = [run.figures["difference_pct"] for run in done if "difference_pct" in run.figures]
            spread = max(times) - min(times) if len(times) > 1 else None
            if spread is not None and (worst_spread is None or spread > worst_spread[0]):
                worst_spread = (spread, corner, current)
            worst = max(differences, key=abs) if differences else None
            lines.append(
                f"{corner:8} {current.replace('pa', ' pA'):8} {len(points):>9} {len(points) - len(done):>6} "
                f"{'-' if spread is None else f'{spread:.3f}':>15} {'-' if worst is None else f'{worst:.4f}':>34}"
            )
    if worst_spread:
        spread, corner, current = worst_spread
        lines.append(f"worst wake time spread {spread:.3f} us at {corner}, {current.replace('pa', ' pA')}")
    rails = [run for run in runs if run.bench == "rail_dip" and not run.failure]
    for corner in CORNERS:
        mine = [run for run in rails if run.corner == corner]
        if mine:
            lowest = min(mine, key=lambda run: run.figures["vdd_seq_min_v"])
            lines.append(f"lowest vdd_seq at {corner} {lowest.figures['vdd_seq_min_v']:.4f} V ({lowest.name})")
    if rails:
        lowest = min(rails, key=lambda run: run.figures["vdd_seq_min_v"])
        lines.append(f"lowest vdd_seq {lowest.figures['vdd_seq_min_v']:.4f} V ({lowest.name})")
    else:
        lines.append("lowest vdd_seq: no rail_dip run measured")
    flagged = [run.name for run in rails if run.figures["isolation"] != "held"]
    names = ", ".join(flagged) if flagged else "none"
    lines.append(f"isolation flagged: {names}, of {len(rails)} rail_dip runs measured")
    return lines


def record(path, controls, wakes, rails, signoff, config, out):
    ran = [run for run in controls + wakes + rails if run.bench == "ctrl" or run.settings]
    lines = [f"$ {' '.join(command(run, signoff, config, out))}" for run in ran]
    lines.append("")
    lines.append("pd at half vdd to xdut.cken at half vdd (tb/ctrl.sp, pd_to_clock_gate_ns)")
    for run in controls:
        delay = run.figures.get("pd_to_clock_gate_ns")
        lines.append(f"{run.name:14} " + (f"{delay:.4f} ns" if delay is not None else f"failed: {run.failure}"))
    lines.append("")
    lines.append(
        f"wake; references at trel={seconds(REFERENCE_RELEASE)} with windows=2, the others windows=1; difference is "
        f"the first step minus the reference's second, in % of {FULL_SCALE} V"
    )
    lines.append("wake.dat holds 1 us steps, so pd's fall and the main gate's opening are good to about 0.5 us each")
    first_window_differences(wakes)
    lines += wake_lines(wakes)
    lines.append("")
    lines.append("rail_dip; isolation flagged where mrst or rrst is under 0.9 vdd or inj or ready over 0.1 vdd")
    lines += rail_lines(rails)
    lines.append("")
    lines.append("summary")
    lines += summary_lines(controls + wakes + rails)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def chosen(runs, patterns):
    if not patterns:
        return runs
    return [run for run in runs if any(fnmatch.fnmatch(run.name, pattern) for pattern in patterns)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/phases")
    parser.add_argument("--record", default="doc/runs/phases.txt")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default="signoff/fesca.toml")
    parser.add_argument("--runs", nargs="*", default=[], help="names to run (shell patterns); the ctrl runs always run")
    parser.add_argument("--record-only", action="store_true", help="rewrite the record from the runs already in --out")
    args = parser.parse_args(argv)

    if shutil.which(args.signoff) is None or not Path(args.config).is_file():
        print(f"phases: need {args.signoff} on PATH and {args.config}", file=sys.stderr)
        return 1
    supplies = corner_supplies(args.config)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    def start(runs):
        waiting = [run for run in runs if not run.failure]
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            list(pool.map(lambda run: execute(run, args.signoff, args.config, out, supplies, not args.record_only),
                          waiting))
        except KeyboardInterrupt:
            pool.shutdown(wait=False, cancel_futures=True)
            for process in list(LIVE):
                os.killpg(process.pid, signal.SIGTERM)
            raise
        pool.shutdown()

    # clock gate delay first, for the runt points. It is measured at each sweep, not kept as a
    # constant, because it follows the netlist of fesca_ctrl, and three ctrl runs take seconds.
    controls = control_runs()
    start(controls)
    delays = {run.corner: run.figures["pd_to_clock_gate_ns"] for run in controls if not run.failure}

    wakes = chosen(wake_runs(delays), args.runs)
    rails = chosen(rail_runs(), args.runs)
    start(wakes + rails)

    record(Path(args.record), controls, wakes, rails, args.signoff, args.config, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
