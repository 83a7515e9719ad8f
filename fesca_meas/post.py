"""Figures of each bench, printed as `name = number` for the sign-off tool.

Run after a bench as `python3 -m fesca_meas.post BENCH`; the tables are read
from $SIGNOFF_DIR (or the folder given with --dir).
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import integrator, loop, noise
from .waves import WaveError, crossings, number, read_table

VCM = 0.3
WINDOW = 10e-3
SENSE_FULL_SCALE = 100e-12
SENSE_FULL_SCALE_HI = 10e-9
FULL_SCALE_STEP = 0.5
RESOLUTION = 0.05e-12
SENSE_TOLERANCE_PCT = 1.0


def threshold(table):
    """Half the supply, taken from the highest logic level in the record."""
    levels = [np.max(table[name]) for name in ("v(vdd)", "v(mrst)", "v(xdut.mrst)") if name in table]
    return 0.5 * float(max(levels))


def steps_of(folder, name, count):
    """Steps of the first count windows of a whole-macro run."""
    table = read_table(folder / f"{name}.dat", ["time", "v(vout)", "v(ready)", "v(vdd)"])
    steps = integrator.window_steps(table["time"], table["v(vout)"], table["v(ready)"], threshold(table), VCM)
    if len(steps) < count:
        raise WaveError(f"{len(steps)} windows ended, {count} expected")
    return steps[:count]


def chain(folder, name="chain", full_scale=SENSE_FULL_SCALE):
    currents = [full_scale * k / 4 for k in range(5)]
    steps = steps_of(folder, name, len(currents))
    for current, step in zip(currents, steps):
        print(f"step_{current * 1e12:.0f}pa_v = {step:.6f}")
    print(f"step_fs_v = {steps[-1]:.6f}")
    print(f"inl_pct = {integrator.endpoint_inl(currents, steps):.4f}")


def range_change(folder):
    """Errors of the first window after each change of range, in % of the 0.5 V full scale."""
    reference, changed_up, settled_up, changed_down = steps_of(folder, "range_change", 4)
    up = abs(changed_up - settled_up) / FULL_SCALE_STEP * 100
    down = abs(changed_down - reference) / FULL_SCALE_STEP * 100
    for name, step in (("reference", reference), ("changed_up", changed_up),
                       ("settled_up", settled_up), ("changed_down", changed_down)):
        print(f"{name}_step_v = {step:.6f}")
    print(f"up_error_pct = {up:.4f}")
    print(f"down_error_pct = {down:.4f}")
    print(f"error_pct = {max(up, down):.4f}")


def window_start(table, gate="v(xdut.mrst)"):
    """Opening edges of the main gate."""
    opened = crossings(table["time"], table[gate], threshold(table), rising=False)
    if opened.size == 0:
        raise WaveError("the main gate never opens")
    return opened


def residual(table, start):
    """Residual current and Cf of the window that opens at start."""
    return integrator.leakage(table["time"], table["v(vout)"], start, SENSE_FULL_SCALE)


def leakage(folder):
    table = read_table(folder / "leakage.dat", ["time", "v(vout)", "v(mrst)"])
    opened = window_start(table, "v(mrst)")
    current, capacitance = residual(table, opened[0])
    print(f"cf_pf = {capacitance * 1e12:.5f}")
    print(f"residual_pa = {current * 1e12:.4f}")


def cancel(folder):
    table = read_table(folder / "cancel.dat", ["time", "v(vout)", "v(mrst)"])
    opened = window_start(table, "v(mrst)")
    if opened.size < 2:
        raise WaveError("the open-loop window is missing")
    closed_loop, capacitance = residual(table, opened[0])
    open_loop, _ = residual(table, opened[1])
    print(f"cf_pf = {capacitance * 1e12:.5f}")
    print(f"closed_pa = {closed_loop * 1e12:.4f}")
    print(f"open_pa = {open_loop * 1e12:.4f}")
    print(f"ratio = {abs(open_loop) / max(abs(closed_loop), RESOLUTION):.3f}")


def noise_bench(folder):
    reset = read_table(folder / "noise_reset.dat", ["frequency", "onoise_spectrum"])
    sampled = noise.total_variance(reset["frequency"], reset["onoise_spectrum"])
    worst = 0.0
    for case in ("low", "high"):
        spectrum = read_table(folder / f"noise_{case}.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        frequency = spectrum["frequency"]
        # Cf of the corner, from the band where the output follows the integrator
        capacitance = noise.integrator_capacitance(frequency, spectrum["onoise_spectrum"], spectrum["inoise_spectrum"])
        variance = noise.window_variance(frequency, spectrum["onoise_spectrum"], WINDOW)
        rms = math.sqrt(variance + sampled)
        current = noise.input_current_rms(rms, capacitance, WINDOW)
        print(f"cf_{case}_pf = {capacitance * 1e12:.4f}")
        print(f"vout_{case}_uv = {rms * 1e6:.2f}")
        print(f"inoise_{case}_pa = {current * 1e12:.4f}")
        worst = max(worst, current)
    print(f"reset_uv = {math.sqrt(sampled) * 1e6:.2f}")
    print(f"inoise_pa = {worst * 1e12:.4f}")


def tian(folder, names):
    margins = []
    for name in names:
        table = read_table(folder / f"{name}.dat", ["frequency", "vx1", "ix1", "vx2", "ix2"])
        gain = loop.tian_loop_gain(table["vx1"], table["ix1"], table["vx2"], table["ix2"])
        margin, crossing = loop.phase_margin(np.real(table["frequency"]), gain)
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"fc_{name}_hz = {crossing:.4g}")
        margins.append(margin)
    print(f"phase_margin_deg = {loop.worst(margins):.2f}")


def wake(folder):
    table = read_table(folder / "wake.dat", ["time", "v(vout)", "v(xdut.mrst)", "v(ready)", "v(pd)", "v(vdd)"])
    level = threshold(table)
    release = crossings(table["time"], table["v(pd)"], level, rising=False)
    opened = window_start(table)
    if release.size == 0:
        raise WaveError("pd never falls")
    steps = integrator.window_steps(table["time"], table["v(vout)"], table["v(ready)"], level, VCM)
    if len(steps) < 2:
        raise WaveError("the settled window is missing")
    print(f"wake_us = {(opened[0] - release[0]) * 1e6:.3f}")
    print(f"first_step_v = {steps[0]:.6f}")
    print(f"second_step_v = {steps[1]:.6f}")
    print(f"first_error_pct = {abs(steps[0] - steps[1]) / abs(steps[1]) * 100:.4f}")


def measured(text, name):
    """The last value that ngspice's meas printed under name."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise WaveError(f"no {name} in run.log")
    return number(found[-1], f"{name} in run.log")


def wake_sense(folder):
    """wake, and the sense device's current over the first window held to 100 pA."""
    wake(folder)
    path = folder / "run.log"
    if not path.is_file():
        raise WaveError("no run.log")
    text = path.read_text(errors="replace")

    # the fallback integrates from a guess for a short time, so the copy's gate may not have settled
    if "Transient op started" in text:
        raise WaveError("the operating point converged only by ngspice's transient fallback")

    current = measured(text, "window_sense_pa") * 1e-12
    error = (current - SENSE_FULL_SCALE) / SENSE_FULL_SCALE * 100
    print(f"window_sense_error_pct = {error:.4f}")
    if abs(error) > SENSE_TOLERANCE_PCT:
        raise WaveError(f"the sense device carries {current * 1e12:.4f} pA over the first window, "
                        f"{error:+.2f} % off {SENSE_FULL_SCALE * 1e12:.0f} pA")


BENCHES = {
    "chain": chain,
    "chain_hi": lambda folder: chain(folder, "chain_hi", SENSE_FULL_SCALE_HI),
    "range_change": range_change,
    "leakage": leakage,
    "cancel": cancel,
    "noise": noise_bench,
    "ota_loop": lambda folder: tian(folder, ["reset", "integrate_low", "integrate_high"]),
    "ota_loop_hi": lambda folder: tian(folder, ["reset", "integrate_low", "integrate_high"]),
    "cancel_loop": lambda folder: tian(folder, ["cancel_low", "cancel_high"]),
    "wake": wake,
    "wake_sense": wake_sense,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no folder: set SIGNOFF_DIR or give --dir")
    try:
        BENCHES[args.bench](Path(args.dir))
    except WaveError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
