"""Charge drawn from the sequencer rail at each clock edge, for the bench rail_charge.

Run after the bench as `python3 -m fesca_meas.rail_charge`; the table is read
from $SIGNOFF_DIR (or the folder given with --dir).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, crossings, read_table

# Each half period starts this long before its clock crossing, ahead of the pad's 5 ns ramp.
GUARD = 10e-9
# share of a half period, at its end, over which the quiescent current is read
TAIL = 0.2
WAKE_CYCLES = 5
RANKED = 8

# the routed netlist keeps count[2] inverted, in the flop whose output is _001_
COUNT_BITS = [
    ("v(xseq.count_0)", False),
    ("v(xseq.count_1)", False),
    ("v(xseq._001_)", True),
    ("v(xseq.count_3)", False),
    ("v(xseq.count_4)", False),
    ("v(xseq.count_5)", False),
    ("v(xseq.count_6)", False),
    ("v(xseq.count_7)", False),
    ("v(xseq.count_8)", False),
]
OUTPUTS = {"main_rst": "v(seq_mrst)", "rep_rst": "v(seq_rrst)", "ready": "v(seq_ready)", "inj_en": "v(seq_inj)"}
SYNCHRONISER = ["v(xseq.cancel_meta)", "v(xseq.cancel_sync)"]

# (main_rst, rep_rst, ready) as in rtl/fesca_seq.sv
STATES = {(1, 1, 0): "closed", (1, 0, 0): "acquire", (0, 0, 0): "integrate", (0, 0, 1): "sample"}
TRANSITIONS = {
    ("closed", "acquire"): "acquire, rep_rst falls",
    ("acquire", "integrate"): "window start, main_rst falls",
    ("integrate", "sample"): "end of window, ready rises",
    ("sample", "closed"): "sample ends, gates close",
}


def integral(t, i, start, end):
    """Trapezoidal integral of i over [start, end] on the simulator's own time points."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(end, t, i)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


class Logic:
    """Levels of the sequencer's flops, read at given times."""

    def __init__(self, table, level):
        self.table = table
        self.level = level

    def bit(self, name, when):
        return int(np.interp(when, self.table["time"], self.table[name]) > self.level)

    def count(self, when):
        value = 0
        for weight, (name, inverted) in enumerate(COUNT_BITS):
            value |= (self.bit(name, when) ^ inverted) << weight
        return value

    def flops(self, when):
        names = [name for name, _ in COUNT_BITS] + list(OUTPUTS.values()) + SYNCHRONISER
        return [self.bit(name, when) for name in names]

    def state(self, when):
        key = tuple(self.bit(OUTPUTS[name], when) for name in ("main_rst", "rep_rst", "ready"))
        return STATES.get(key, "state %d%d%d" % key)


def describe(logic, before, after):
    """What the sequencer does between two quiet times around one rising edge."""
    parts = []
    state_before, state_after = logic.state(before), logic.state(after)
    if state_before != state_after:
        parts.append(TRANSITIONS.get((state_before, state_after), f"{state_before} to {state_after}"))
    count_before, count_after = logic.count(before), logic.count(after)
    if count_after == count_before - 1:
        parts.append(f"count {count_before} to {count_after}")
    elif count_after != count_before:
        parts.append(f"count loads {count_after} (was {count_before})")
    injector_before, injector_after = logic.bit(OUTPUTS["inj_en"], before), logic.bit(OUTPUTS["inj_en"], after)
    if injector_before != injector_after:
        parts.append(f"inj_en {'rises' if injector_after else 'falls'}")
    if [logic.bit(name, before) for name in SYNCHRONISER] != [logic.bit(name, after) for name in SYNCHRONISER]:
        parts.append("cancel_en synchroniser moves")
    toggled = sum(a != b for a, b in zip(logic.flops(before), logic.flops(after)))
    if not parts:
        parts.append("no flop changes")
    return ", ".join(parts) + f" ({toggled} flop{'' if toggled == 1 else 's'})"


def edges(folder):
    names = ["time", "irail", "v(clk)", "v(rst_n)"] + [name for name, _ in COUNT_BITS]
    table = read_table(folder / "rail_charge.dat", names + list(OUTPUTS.values()) + SYNCHRONISER)
    t, current = table["time"], table["irail"]
    level = 0.5 * float(np.max(table["v(rst_n)"]))
    logic = Logic(table, level)

    release = crossings(t, table["v(rst_n)"], level, rising=True)
    if release.size != 1:
        raise WaveError(f"rst_n rises {release.size} times, once expected")
    rising = crossings(t, table["v(clk)"], level, rising=True)
    falling = crossings(t, table["v(clk)"], level, rising=False)
    clock = sorted([(time, True) for time in rising] + [(time, False) for time in falling])

    rows = []
    cycle = -int(np.sum(rising < release[0]))
    for (time, is_rising), (after, _) in zip(clock[:-1], clock[1:]):
        start, end = time - GUARD, after - GUARD
        if is_rising:
            cycle += 1
        quiet = end - TAIL * (end - start)
        quiescent = integral(t, current, quiet, end) / (end - quiet)
        charge = integral(t, current, start, end) - quiescent * (end - start)
        event = describe(logic, start, end) if is_rising else "falling edge"
        if start < release[0] < end:
            event = "rst_n rises, " + event
        elif end < release[0]:
            event = "held in reset, " + event
        rows.append(
            {
                "cycle": cycle,
                "rising": is_rising,
                "time": time,
                "charge": charge,
                "quiescent": quiescent,
                "event": event,
                "before": logic.count(start),
                "after": logic.count(end),
                "states": (logic.state(start), logic.state(end)),
            }
        )
    return rows


def first(rows, test, what):
    found = [row for row in rows if row["rising"] and test(row)]
    if not found:
        raise WaveError(f"no edge with {what}")
    return found


def report(rows, folder):
    running = [row for row in rows if row["cycle"] >= 1]
    wake = [row for row in running if row["cycle"] <= WAKE_CYCLES]
    if len(wake) != 2 * WAKE_CYCLES:
        raise WaveError(f"{len(wake)} wake edges, {2 * WAKE_CYCLES} expected")
    if wake[0]["before"] != 4:
        raise WaveError(f"the count reads {wake[0]['before']} after the release, 4 expected")

    starts = first(running, lambda row: row["states"] == ("acquire", "integrate"), "a window start")
    if starts[0]["after"] != 499:
        raise WaveError(f"the window start loads {starts[0]['after']}, 499 expected")
    borrow = first(running, lambda row: (row["before"], row["after"]) == (256, 255), "the count's 256 to 255 step")
    ends = first(running, lambda row: row["states"] == ("integrate", "sample"), "an end of window")
    closes = first(running, lambda row: row["states"] == ("sample", "closed"), "a closing after the sample")

    def femto(row):
        return row["charge"] * 1e15

    for row in wake:
        edge = "rise" if row["rising"] else "fall"
        print(f"q_wake_{edge}_{row['cycle']}_fc = {femto(row):.3f}")
    wake_max = max(wake, key=femto)
    print(f"q_wake_max_fc = {femto(wake_max):.3f}")
    print(f"wake_max_cycle = {wake_max['cycle']}")

    reset = [row for row in rows if row["cycle"] <= 0]
    if reset:
        print(f"q_reset_max_fc = {max(femto(row) for row in reset):.3f}")
    steps = [femto(row) for row in running if row["rising"] and row["after"] == row["before"] - 1]
    print(f"q_count_step_median_fc = {np.median(steps):.3f}")
    print(f"q_fall_max_fc = {max(femto(row) for row in running if not row['rising']):.3f}")
    print(f"q_window_start_fc = {femto(starts[0]):.3f}")
    print(f"window_start_cycle = {starts[0]['cycle']}")
    print(f"q_count_256_fc = {femto(borrow[0]):.3f}")
    print(f"count_256_cycle = {borrow[0]['cycle']}")
    print(f"q_window_end_fc = {femto(ends[0]):.3f}")
    print(f"window_end_cycle = {ends[0]['cycle']}")
    print(f"q_close_fc = {femto(closes[0]):.3f}")
    print(f"close_cycle = {closes[0]['cycle']}")
    if len(starts) > 1:
        print(f"q_next_start_fc = {femto(starts[1]):.3f}")
        print(f"next_start_cycle = {starts[1]['cycle']}")

    worst = max(running, key=femto)
    print(f"q_worst_fc = {femto(worst):.3f}")
    print(f"worst_cycle = {worst['cycle']}")
    print(f"worst_rising = {int(worst['rising'])}")
    print(f"worst_ratio = {femto(worst) / femto(wake_max):.3f}")
    print(f"i_quiescent_na = {np.median([row['quiescent'] for row in running]) * 1e9:.4f}")
    print(f"last_cycle = {running[-1]['cycle']}")

    ranked = sorted(running, key=femto, reverse=True)[:RANKED]
    for rank, row in enumerate(ranked, 1):
        edge = "rising" if row["rising"] else "falling"
        print(f"largest {rank}: cycle {row['cycle']} {edge}, {femto(row):.2f} fC, {row['event']}")

    with open(folder / "rail_charge_edges.csv", "w") as table:
        table.write("cycle,edge,time_us,charge_fc,quiescent_na,event\n")
        for row in rows:
            edge = "rising" if row["rising"] else "falling"
            table.write(
                f"{row['cycle']},{edge},{row['time'] * 1e6:.4f},{femto(row):.4f},"
                f"{row['quiescent'] * 1e9:.4f},\"{row['event']}\"\n"
            )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no folder: set SIGNOFF_DIR or give --dir")
    folder = Path(args.dir)
    try:
        report(edges(folder), folder)
    except WaveError as error:
        print(f"rail_charge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
