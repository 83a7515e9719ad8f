"""The model bench: block runs at one corner fill the model, which is then held
against the transistors' own 10 ms window at 50 pA, and in the second range
against their own 0.5 ms window at 5 nA.

Run by the sign-off tool as a command bench, in $SIGNOFF_DIR, with the corner's
header and netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. `--records` adds
the model's records: residual leakage over temperature and supply, the transfer
curve and the output noise spectrum.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fesca_meas import noise
from fesca_meas.waves import WaveError, read_table

from .fesca_model import Fesca, Injection, Levels, ModelError, Range, Table

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 10e-3
SENSE = 50e-12
WINDOW_HI = 0.5e-3
SENSE_HI = 5e-9
EDGE = 1e-9
RECORD_TEMPERATURES = "( 0 10 20 27 30 40 50 60 70 )"
RECORD_SUPPLIES = "( 1.08 1.14 1.2 1.26 1.32 )"
FAILED = re.compile(r"^\s*error\b|transient op|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block run failed or left no result."""


def simulate(deck, folder, header, netlist, replace=None):
    """Run a deck from tb/ with the corner's header and netlist after its title line."""
    lines = (ROOT / "tb" / f"{deck}.sp").read_text().splitlines()
    for old, new in (replace or {}).items():
        if old not in lines:
            raise BlockError(f"{deck}: no line '{old}' to replace")
        lines[lines.index(old)] = new
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    (folder / f"{deck}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{deck}: ngspice exit status {done.returncode}")
    # the closed loop has no DC solution at slow, and ngspice then falls back to a transient
    # operating point without failing, so that is taken as a failed run
    for line in log.splitlines():
        if FAILED.search(line):
            raise BlockError(f"{deck}: {line.strip()}")
    return log


def records(log, tag):
    """The key=value pairs of every line that starts with tag."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        entry = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            try:
                entry[key] = float(value)
            except ValueError:
                raise BlockError(f"garbled {tag} line: {line.strip()}") from None
            if not sep or not math.isfinite(entry[key]):
                raise BlockError(f"garbled {tag} line: {line.strip()}")
        found.append(entry)
    if not found:
        raise BlockError(f"no {tag} line")
    return found


def field(entry, key):
    if key not in entry:
        raise BlockError(f"a block result has no {key}")
    return entry[key]


def held_grid(points):
    """Held levels of vout, and a table maker over the temperature and supply grid."""
    temps = sorted({field(p, "temp") for p in points})
    supplies = sorted({field(p, "vdd") for p in points})
    per_cell = len(points) // (len(temps) * len(supplies))
    if per_cell < 2 or per_cell * len(temps) * len(supplies) != len(points):
        raise BlockError(f"{len(points)} operating points do not fill the temperature and supply grid")
    grid = {}
    for p in points:
        grid.setdefault((p["temp"], p["vdd"]), []).append(p)

    def table(value):
        return Table(tuple(temps), tuple(supplies),
                     np.array([[value(grid[(t, v)], t, v) for v in supplies] for t in temps]))

    levels = tuple(float(np.mean([field(cell[k], "vout") for cell in grid.values()])) for k in range(per_cell))
    return levels, table


def operating_points(points):
    """Leakage, balance and loop tables from the held operating points."""
    levels, table = held_grid(points)
    leakage = Levels(levels, tuple(table(lambda cell, t, v, k=k: field(cell[k], "residual_pa") * 1e-12)
                                   for k in range(len(levels))))

    # the loop and the balance are taken with vout at its lowest held level
    balance = table(lambda cell, t, v: field(cell[0], "vrep") - field(cell[0], "iin"))
    conductance = table(lambda cell, t, v: field(cell[0], "loop_g_s"))
    capacitance = table(lambda cell, t, v: field(cell[0], "vrep_c_f"))
    return leakage, balance, conductance, capacitance


def range_points(points, residual):
    """Own leakage of the second range and resistance of its path from the held operating points."""
    levels, table = held_grid(points)

    def own(cell, t, v, k):
        return field(cell[k], "leakage_pa") * 1e-12 - residual.at(t, v, field(cell[k], "vout"))

    leakage = Levels(levels, tuple(table(lambda cell, t, v, k=k: own(cell, t, v, k)) for k in range(len(levels))))
    resistance = Levels(levels, tuple(table(lambda cell, t, v, k=k: field(cell[k], "range_r_ohm"))
                                      for k in range(len(levels))))
    return leakage, resistance


def start_of_window(shorts):
    """Cf, offset, injection and the loop's error as the main gate opens."""
    base = [s for s in shorts if field(s, "edge") == EDGE and field(s, "vcm") < 0.31]
    slow = [s for s in shorts if field(s, "edge") != EDGE]
    high = [s for s in shorts if field(s, "edge") == EDGE and field(s, "vcm") >= 0.31]
    if not (len(base) == len(slow) == len(high) == 1):
        raise BlockError("the short runs need the base, a slower edge and a higher level")
    base, slow, high = base[0], slow[0], high[0]
    cf = field(base, "cf_f")
    charge = field(base, "inject_v") * cf
    injection = Injection(
        charge=charge,
        edge=EDGE,
        level=field(base, "vcm") + field(base, "offset_v"),
        per_second=(field(slow, "inject_v") * cf - charge) / (field(slow, "edge") - EDGE),
        per_volt=(field(high, "inject_v") * cf - charge)
        / (field(high, "vcm") + field(high, "offset_v") - field(base, "vcm") - field(base, "offset_v")),
    )
    return cf, field(base, "offset_v"), injection, field(base, "error0_v")


def window_noise(folder):
    """Variance of vout(T) - vout(0) at the two held levels of the noise bench."""
    levels, variances = [], []
    for case, level in (("low", 0.3), ("high", 0.86)):
        spectrum = read_table(folder / f"noise_{case}.dat", ["frequency", "onoise_spectrum"])
        levels.append(level)
        variances.append(noise.window_variance(spectrum["frequency"], spectrum["onoise_spectrum"], WINDOW))
    return tuple(levels), tuple(variances)


def second_range(shorts, cf, leakage, resistance, temp, vdd):
    """Cr and the lag of vout from the second range's slope run."""
    if len(shorts) != 1:
        raise BlockError("the second range needs one slope run")
    short = shorts[0]
    sense = field(short, "sense_a")
    cr = field(short, "total_f") - cf

    # the delay of Cr's charge raises the ramp, so it is added back to leave the OTA's own lag
    delay = Range(cr, leakage, resistance, 0.0).delay(cf, sense, temp, vdd, field(short, "vout_v"))
    return Range(cr, leakage, resistance, (field(short, "lag_v") + delay) / sense)


def fill(folder, header, netlist, temp, vdd, record=False):
    """Every block run of the model at this corner, and the model they fill."""
    replace = {}
    if record:
        replace = {"set temperatures = ( 0 27 70 )": f"set temperatures = {RECORD_TEMPERATURES}",
                   "set supplies = ( 1.08 1.2 1.32 )": f"set supplies = {RECORD_SUPPLIES}"}
    points = records(simulate("model_op", folder, header, netlist, replace), "point")
    leakage, balance, conductance, capacitance = operating_points(points)
    cf, offset, injection, start_error = start_of_window(records(simulate("model_short", folder, header, netlist), "short"))
    simulate("noise", folder, header, netlist)
    levels, variances = window_noise(folder)

    # second range
    own, resistance = range_points(records(simulate("model_op_hi", folder, header, netlist), "range"), leakage)
    shorts = records(simulate("model_short_hi", folder, header, netlist), "short_hi")
    second = second_range(shorts, cf, own, resistance, temp, vdd)
    return Fesca(cf, offset, injection, leakage, balance, conductance, capacitance, start_error, levels, variances,
                 second)


def print_records(model, folder, temp, vdd, vcm):
    """The records that are too long for CI, from the model."""
    for t in model.balance.temps:
        for v in model.balance.supplies:
            print(f"record_residual temp={t:g} vdd={v:g} "
                  f"low_pa={model.leakage.at(t, v, model.leakage.levels[0]) * 1e12:.5f} "
                  f"high_pa={model.leakage.at(t, v, model.leakage.levels[-1]) * 1e12:.5f}")
    currents = np.arange(0, 101, 5) * 1e-12
    steps = [model.end_of_window(i, WINDOW, temp, vdd, vcm, EDGE) - vcm for i in currents]
    line = steps[0] + (currents - currents[0]) * (steps[-1] - steps[0]) / (currents[-1] - currents[0])
    for current, step, straight in zip(currents, steps, line):
        print(f"record_transfer sense_pa={current * 1e12:g} step_v={step:.6f} "
              f"inl_pct={(step - straight) / (steps[-1] - steps[0]) * 100:.5f}")
    spectrum = read_table(folder / "noise_low.dat", ["frequency", "onoise_spectrum"])
    for f, density in zip(spectrum["frequency"], spectrum["onoise_spectrum"]):
        print(f"record_noise frequency_hz={f:.5g} vout_density_v={abs(density):.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", action="store_true", help="also print the model's long records")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        model = fill(folder, header, netlist, temp, vdd, args.records)
        window = records(simulate("model_window", folder, header, netlist), "window")[0]
        vcm = field(window, "vcm_v")
        transistors = field(window, "vout_v")
        predicted = model.end_of_window(SENSE, WINDOW, temp, vdd, vcm, EDGE)
        start = vcm + model.offset
        print(f"cf_pf = {model.cf * 1e12:.5f}")
        print(f"offset_mv = {model.offset * 1e3:.4f}")
        print(f"injection_fc = {model.injection.at(EDGE, start) * 1e15:.4f}")
        print(f"residual_pa = {model.leakage.at(temp, vdd, start) * 1e12:.5f}")
        print(f"settling_mv = {model.settling_charge(WINDOW, temp, vdd) / model.cf * 1e3:.4f}")
        print(f"ktc_uv = {math.sqrt(model.reset_noise(temp)) * 1e6:.2f}")
        print(f"ota_noise_uv = {math.sqrt(model.window_noise(predicted)) * 1e6:.2f}")
        print(f"spread_uv = {model.spread(predicted, temp) * 1e6:.2f}")
        print(f"model_vout_v = {predicted:.6f}")
        print(f"transistor_vout_v = {transistors:.6f}")
        print(f"error_mv = {abs(predicted - transistors) * 1e3:.4f}")

        window_hi = records(simulate("model_window_hi", folder, header, netlist), "window_hi")[0]
        vcm_hi = field(window_hi, "vcm_v")
        transistors_hi = field(window_hi, "vout_v")
        predicted_hi = model.end_of_window_hi(SENSE_HI, WINDOW_HI, temp, vdd, vcm_hi, EDGE)
        second = model.second
        print(f"cr_pf = {second.cr * 1e12:.5f}")
        print(f"range_pa = {second.leakage.at(temp, vdd, vcm_hi + model.offset) * 1e12:.5f}")
        print(f"range_r_kohm = {second.resistance.at(temp, vdd, predicted_hi) * 1e-3:.3f}")
        print(f"delay_mv = {second.delay(model.cf, SENSE_HI, temp, vdd, predicted_hi) * 1e3:.4f}")
        print(f"lag_mv = {SENSE_HI * second.lag * 1e3:.4f}")
        print(f"model_hi_vout_v = {predicted_hi:.6f}")
        print(f"transistor_hi_vout_v = {transistors_hi:.6f}")
        print(f"error_hi_mv = {abs(predicted_hi - transistors_hi) * 1e3:.4f}")
        if args.records:
            print_records(model, folder, temp, vdd, vcm)
    except (BlockError, ModelError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
