"""Currents into iin and vrep, device by device, over the two windows of the cancel bench.

Run as `python3 -m fesca_meas.inventory` from the project's root (make inventory-extracted).
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import integrator
from .post import SENSE_FULL_SCALE, window_start
from .waves import WaveError, read_table

NODES = ("iin", "vrep")
WINDOWS = ("closed", "open")
QUIET = (6e-3, 10e-3)
MOS = {"sg13_lv_nmos": 1, "sg13_hv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_pmos": -1}
MOS_TERMINALS = ("d", "g", "s", "b")
PARTS = ("channel", "bulk", "gate", "charge")
PSP = ("ide", "ise", "ids", "idb", "isb", "igd", "igs")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# the kit's junction defaults where a netlist gives no as or ad (sg13g2_moslv_mod.lib)
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6

CONFIG = "signoff/fesca.toml"
CORE_CONFIG = "signoff/fesca_core.toml"
BENCH = "cancel"
CORNER = "fast"
MARKER = "$ make inventory-extracted"
HEADING = "Extracted layout against the schematic"

# nets always shown beside those that the runs move
LEVELS = ("vout", "iin", "vrep", "xota_tail", "xcore_dummys", "xcore_xerr_tail", "xcore_vgn", "xcore_vgp",
          "xcore_xinj_rail")

# each schematic device on iin and its copy on vrep, whose difference the closed loop leaves
REPLICAS = (
    ("xota.xpin1a", "xcore.xdummya"),
    ("xcore.xmain.xn", "xcore.xreplica.xn"),
    ("xcore.xmain.xp", "xcore.xreplica.xp"),
    ("xcore.xrin", "xcore.xrdum"),
    ("xcore.xerr.xinp", "xcore.xerr.xinn"),
    ("xcore.xinj.xsinkiin", "xcore.xinj.xsinkrep"),
    ("xcore.xinj.xsrciin", "xcore.xinj.xsrcrep"),
)

# runs of the table, the reference first: (label, signoff run, cells swapped in, settings, parameters dropped)
RUNS = (
    ("schematic", "schematic", {}, {}, ()),
    ("extracted", "extracted", {}, {}, ()),
    ("schematic, pre_layout=0", "schematic", {}, {"pre_layout": "0"}, ()),
    ("extracted, pre_layout=1, kit junctions", "extracted", {}, {"pre_layout": "1"}, ("as", "ad", "ps", "pd")),
    ("extracted, pre_layout=1", "extracted", {}, {"pre_layout": "1"}, ()),
    ("extracted core, schematic OTA and bias", "schematic", {"fesca_core": "extracted"}, {}, ()),
)


class NetlistError(ValueError):
    """A netlist line that the flattener does not take."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# reading

def logical_lines(text):
    """Lines with continuations joined and whole-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Element:
    def __init__(self, name, nodes, model, params, path=None):
        self.name = name
        self.nodes = list(nodes)
        self.model = model
        self.params = dict(params)
        self.path = path or name
        self.records = []

    @classmethod
    def parse(cls, line):
        tokens = line.split()
        name = tokens[0]
        kind = name[0].lower()
        if kind == "x":
            positional = [t for t in tokens[1:] if "=" not in t]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line}")
            params = [t.split("=", 1) for t in tokens[1:] if "=" in t]
            return cls(name, positional[:-1], positional[-1], params)
        if kind in "crlvi" and len(tokens) >= 4:
            return cls(name, tokens[1:3], None, [("value", " ".join(tokens[3:]))])
        raise NetlistError(f"element not taken by the flattener: {line}")

    def line(self):
        if self.model is None:
            return " ".join([self.name, *self.nodes, self.params["value"]])
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).strip()

    def terminals(self):
        if self.model in MOS:
            return MOS_TERMINALS
        return ("p", "n", "b")[:len(self.nodes)]


def read_subcircuits(lines):
    """Subcircuits by name as (ports, body), and the lines outside them.

    A subcircuit with parameters is kept with ports None, so that it is written back but never flattened.
    """
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            plain = not any("=" in t or t.lower() == "params:" for t in tokens[2:])
            current = (tokens[1], tokens[2:] if plain else None, [], line)
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, ports, body, header = current
            subcircuits[name] = (ports, body, header)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


# flattening and splitting

def flatten(subcircuits, cell, connections, prefix, path):
    """Primitive elements of one instance, with nets named at the level of the instance's parent.

    An inner net of a child instance gets the child's name and an underscore in front, as Magic names
    the nets of a flattened layout (x1/n becomes x1_n), so that schematic and extracted nets match.
    """
    ports, body, _ = subcircuits[cell]
    if ports is None:
        raise NetlistError(f"{cell} has parameters, which the flattener does not take")
    if len(ports) != len(connections):
        raise NetlistError(f"{path}: {len(connections)} nodes for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, connections))

    def net(name):
        if name == "0" or name.lower() == "gnd":
            return "0"
        return mapping.get(name, f"{prefix}_{name}")

    elements = []
    for line in body:
        if line.startswith("."):
            raise NetlistError(f"{cell}: {line.split()[0]} in a cell to be flattened")
        element = Element.parse(line)
        element.nodes = [net(n) for n in element.nodes]
        element.path = f"{path}.{element.name}"
        if element.name[0].lower() == "x":
            element.name = f"{prefix}_{element.name}"
        else:
            element.name = f"{element.name[0]}{prefix}_{element.name}"
        if element.model in subcircuits:
            if element.params:
                raise NetlistError(f"{element.path}: parameters on a design instance are not taken")
            elements.extend(flatten(subcircuits, element.model, element.nodes, element.name, element.path))
        else:
            elements.append(element)
    return elements


def split(elements, nodes, settings, dropped):
    """Every terminal on nodes moved behind its own 0 V source.

    Returns the source lines and one record for each terminal moved.
    """
    sources = []
    records = []
    for element in elements:
        if element.model in MOS:
            for key in dropped:
                element.params.pop(key, None)
            element.params.update(settings)
        names = element.terminals()
        for index, node in enumerate(list(element.nodes)):
            if node not in nodes:
                continue
            terminal = names[index]
            inner = f"{element.name}__{terminal}"
            source = f"vsplit_{element.name}_{terminal}"
            element.nodes[index] = inner
            sources.append(f"{source} {node} {inner} 0")
            records.append({"element": element, "terminal": terminal, "node": node, "source": source})
            element.records.append(records[-1])
    return sources, records


def probe(element, name):
    """A PSP output of the kit MOS, whose subcircuit holds one N instance named after the model."""
    return f"@n.{element.name.lower()}.n{element.model}[{name}]"


def junction(element, terminal):
    """Diffusion area and perimeter of a terminal, the kit's defaults where the netlist gives none."""
    area_key, perimeter_key = ("ad", "pd") if terminal == "d" else ("as", "ps")
    if number(element.params.get(area_key, "0")) > 1e-50:
        return number(element.params[area_key]), number(element.params.get(perimeter_key, "0"))
    fingers = int(number(element.params.get("ng", "1")))
    width = max(number(element.params.get("w", "0")) / fingers, WMIN)
    if fingers % 2:
        return (width * (Z1 + (fingers - 1) / 2 * Z2),
                2 * (width * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2))
    if terminal == "d":
        return width * Z2 / 2 * fingers, (width + Z2) * fingers
    return (width * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
            2 * (width * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2))


def build_deck(folder, overrides, settings, dropped):
    """The bench's deck with every instance on iin or vrep flattened and split.

    Returns the deck, the records of the split terminals, and how many tables the deck writes.
    """
    title, rest = (folder / "run.sp").read_text().split("\n", 1)
    inline, top = read_subcircuits(logical_lines(rest))
    cells, _ = read_subcircuits(logical_lines((folder / "cells.spice").read_text()))
    for name, path in overrides.items():
        swapped, _ = read_subcircuits(logical_lines(Path(path).read_text()))
        if name not in swapped:
            raise NetlistError(f"no subcircuit {name} in {path}")
        cells[name] = swapped[name]
        for child, definition in swapped.items():
            cells.setdefault(child, definition)
    subcircuits = {**inline, **cells}

    body = []
    control = []
    flat = []
    in_control = False
    for line in top:
        word = line.split()[0].lower()
        if word in (".control", ".endc"):
            in_control = word == ".control"
            continue
        if in_control:
            control.append(line)
            continue
        if word in (".end", ".save") or (word == ".include" and "cells.spice" in line):
            continue
        if word.startswith("x"):
            element = Element.parse(line)
            if element.model in subcircuits and set(element.nodes) & set(NODES):
                if element.params:
                    raise NetlistError(f"{element.name}: parameters on a design instance are not taken")
                flat.extend(flatten(subcircuits, element.model, element.nodes, element.name, element.name))
                continue
        body.append(line)

    transient = [line for line in control if line.split()[0].lower() == "tran"]
    if len(transient) != 1:
        raise NetlistError(f"{len(transient)} tran lines in the bench's control block, one expected")

    sources, records = split(flat, set(NODES), settings, dropped)
    nets = sorted({net for r in records for net in r["element"].nodes if net != "0" and "__" not in net})
    columns = ["v(vout)", "v(mrst)", *(f"v({n})" for n in NODES)]
    columns += [f"v({n})" for n in nets if n not in NODES and n not in ("vout", "mrst")]
    for record in records:
        columns.append(f"i({record['source']})")
        if record["element"].model in MOS and record["terminal"] in ("d", "s"):
            columns += [probe(record["element"], name) for name in PSP]
    columns = list(dict.fromkeys(columns))

    deck = [title]
    for name, (_, lines, header) in subcircuits.items():
        deck += [header, *lines, f".ends {name}"]
    deck += body
    deck.append("* flattened instances on " + " and ".join(NODES))
    deck += [element.line() for element in flat]
    deck.append("* a 0 V source in front of each of their terminals on those nodes")
    deck += sources
    for start in range(0, len(columns), 40):
        deck.append(".save " + " ".join(columns[start:start + 40]))
    deck += [".control", "set wr_singlescale", "set wr_vecnames", transient[0]]
    # wrdata takes one file per call, so the vectors go out in parts of 60
    parts = [columns[start:start + 60] for start in range(0, len(columns), 60)]
    deck += [f"wrdata inventory_{index}.dat " + " ".join(part) for index, part in enumerate(parts)]
    deck += [".endc", ".end", ""]
    return "\n".join(deck), records, len(parts)


# decomposition

def parts_of(table, record):
    """Current into the node from one terminal, over time, and its parts where the model gives them.

    The charge part is what the terminal carries beyond the model's static currents, the displacement
    current of a node that moves.

    PSP reports its currents with the drain on the higher side for an NMOS and the lower side for a
    PMOS, and a PMOS's with the sign turned, so the terminal's side is found again at every time point.
    """
    element = record["element"]
    currents = {"total": -table[f"i({record['source']})"]}
    if element.model not in MOS or record["terminal"] not in ("d", "s"):
        return currents
    kind = MOS[element.model]
    nets = dict(zip(MOS_TERMINALS, element.nodes))
    level = {t: table[f"v({record['node']})"] if "__" in nets[t] else table[f"v({nets[t]})"] for t in ("d", "s")}
    value = {name: table[probe(element, name)] for name in PSP}
    drain_high = kind * (level["d"] - level["s"]) >= 0
    as_drain = drain_high if record["terminal"] == "d" else ~drain_high
    # current into the terminal is kind * ide = kind * (ids + idb - igd) on the model's drain side,
    # and kind * ise = kind * (-ids + isb - igs) on its source side
    channel = np.where(as_drain, value["ids"], -value["ids"])
    bulk = np.where(as_drain, value["idb"], value["isb"])
    gate = np.where(as_drain, -value["igd"], -value["igs"])
    modelled = np.where(as_drain, value["ide"], value["ise"])
    currents.update(channel=-kind * channel, bulk=-kind * bulk, gate=-kind * gate)
    currents["charge"] = currents["total"] + kind * modelled
    return currents


def window_means(table, series):
    """Mean of each series over the quiet part of the closed-loop and the open-loop window."""
    opened = window_start(table, "v(mrst)")
    if opened.size < 2:
        raise WaveError("the open-loop window is missing")
    time = table["time"]
    means = {}
    for window, start in zip(WINDOWS, opened[:2]):
        inside = (time >= start + QUIET[0]) & (time <= start + QUIET[1])
        if np.count_nonzero(inside) < 10:
            raise WaveError(f"the {window} window has too few points")
        span = time[inside][-1] - time[inside][0]
        means[window] = {name: float(np.trapezoid(values[inside], time[inside]) / span)
                         for name, values in series.items()}
    return opened, means


def residuals(table, opened):
    """Residual of each window from vout on the bench's 1 us grid, as its linearize leaves it."""
    time = table["time"]
    grid = np.arange(0.0, time[-1], 1e-6)
    vout = np.interp(grid, time, table["v(vout)"])
    return {window: integrator.leakage(grid, vout, start, SENSE_FULL_SCALE)[0]
            for window, start in zip(WINDOWS, opened[:2])}


def describe(record):
    element = record["element"]
    terminal = record["terminal"]
    nets = dict(zip(element.terminals(), element.nodes))
    for other in element.records:
        nets[other["terminal"]] = other["node"]
    entry = {"device": element.path, "terminal": terminal, "node": record["node"], "nets": nets,
             "model": element.model or element.name[0].lower()}
    if element.model in MOS:
        entry.update(role={"g": "gate", "b": "bulk"}.get(terminal, "diffusion"),
                     w=number(element.params.get("w", "0")), l=number(element.params.get("l", "0")),
                     fingers=int(number(element.params.get("ng", "1"))))
        if terminal in ("d", "s"):
            entry["area"], entry["perimeter"] = junction(element, terminal)
    elif entry["model"] in ("c", "cap_cmim"):
        entry["role"] = "capacitance"
    else:
        entry["role"] = "other"
    return entry


def inventory(folder, out, label, overrides, settings, dropped):
    """Runs one split deck and writes inventory.json beside it."""
    for needed in ("run.sp", "cells.spice"):
        if not (folder / needed).is_file():
            raise WaveError(f"no {needed} in {folder}")
    init = folder.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise WaveError(f"no {init}")
    deck, records, parts = build_deck(folder, overrides, settings, dropped)

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / ".spiceinit").write_text(init.read_text())
    (out / "inventory.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "inventory.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|aborted|timestep too small", log, re.M | re.I):
        raise WaveError(f"ngspice failed on {out / 'inventory.sp'}, see run.log there")

    table = {}
    for index in range(parts):
        table.update(read_table(out / f"inventory_{index}.dat"))
    series = {name: values for name, values in table.items() if name.startswith("v(")}
    for position, record in enumerate(records):
        for part, values in parts_of(table, record).items():
            series[f"{position}:{part}"] = values
    opened, means = window_means(table, series)

    devices = []
    for position, record in enumerate(records):
        entry = describe(record)
        for window in WINDOWS:
            entry[window] = {part.split(":", 1)[1]: value for part, value in means[window].items()
                             if part.split(":", 1)[0] == str(position)}
        devices.append(entry)
    levels = {window: {name[2:-1]: value for name, value in means[window].items() if name.startswith("v(")}
              for window in WINDOWS}
    summary = {"label": label, "folder": str(folder), "cells": {k: str(v) for k, v in overrides.items()},
               "set": settings, "unset": list(dropped), "residual": residuals(table, opened),
               "levels": levels, "devices": devices}
    (out / "inventory.json").write_text(json.dumps(summary, indent=1))
    return summary


# tables

def key(entry):
    """Devices pair up by model, length, the measured terminal's role and the nets around the device."""
    nets = entry["nets"]
    if entry["model"] in MOS:
        return (entry["node"], entry["model"], round(entry["l"] * 1e9), entry["role"], nets["g"],
                tuple(sorted((nets["d"], nets["s"]))), nets["b"])
    if entry["role"] == "capacitance":
        return (entry["node"], "capacitance")
    return (entry["node"], entry["model"], tuple(sorted(nets.values())))


def grouped(summary):
    groups = defaultdict(list)
    for entry in summary["devices"]:
        groups[key(entry)].append(entry)
    return groups


def total(entries, window, part="total"):
    return sum(entry[window].get(part, 0.0) for entry in entries) * 1e12


def names(entries):
    if entries and entries[0]["role"] == "capacitance":
        return f"{len(entries)} capacitors"
    paths = sorted(entry["device"] for entry in entries)
    return ", ".join(paths) if len(paths) <= 2 else f"{paths[0]} and {len(paths) - 1} more"


def size(entries):
    if not entries:
        return "none"
    if "w" not in entries[0]:
        return ""
    return f"{sum(e['w'] for e in entries) * 1e6:g}/{entries[0]['l'] * 1e6:g} ({sum(e['fingers'] for e in entries)})"


def area(entries):
    if not entries or "area" not in entries[0]:
        return ""
    return f"{sum(e['area'] for e in entries) * 1e12:.3f}"


def markdown(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(header, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    lines += ["| " + " | ".join(str(c).ljust(w) for c, w in zip(row, widths)) + " |" for row in rows]
    return lines


def order(keys, reference):
    """Keys in the order of the reference's devices, the others after them."""
    first = [k for k in reference if k in keys]
    return first + [k for k in keys if k not in first]


def comparison(reference, other):
    """One table for each node and window: every device of the reference against the other run."""
    groups = [grouped(reference), grouped(other)]
    keys = order(list(dict.fromkeys([*groups[0], *groups[1]])), list(groups[0]))
    lines = []
    for node in NODES:
        for window in WINDOWS:
            lines += ["", f"Current into {node}, {window} loop (pA): {reference['label']} against {other['label']}", ""]
            header = ["Device (schematic)", "Devices (extracted)", "Terminal",
                      *(f"W/L um (fingers), {run['label']}" for run in (reference, other)),
                      *(f"Area on node um2, {run['label']}" for run in (reference, other)),
                      reference["label"], other["label"], "Difference", *(f"of it, {part}" for part in PARTS)]
            rows = []
            sums = [0.0, 0.0]
            for k in keys:
                if k[0] != node or k[1] == "capacitance":
                    continue
                pair = [g.get(k, []) for g in groups]
                present = pair[0] or pair[1]
                values = [total(entries, window) for entries in pair]
                sums = [s + v for s, v in zip(sums, values)]
                split_parts = [""] * len(PARTS)
                if present[0]["role"] == "diffusion" and all(pair):
                    split_parts = [f"{total(pair[1], window, p) - total(pair[0], window, p):+.4f}" for p in PARTS]
                rows.append([names(pair[0]) or "none", names(pair[1]) or "none", present[0]["role"],
                             size(pair[0]), size(pair[1]), area(pair[0]), area(pair[1]),
                             *(f"{v:+.4f}" for v in values), f"{values[1] - values[0]:+.4f}", *split_parts])
            rows.append(["sum of the devices", "", "", "", "", "", "", *(f"{v:+.4f}" for v in sums),
                         f"{sums[1] - sums[0]:+.4f}", *([""] * len(PARTS))])
            if node == "iin":
                slope = [-run["residual"][window] * 1e12 for run in (reference, other)]
                rows.append(["minus the residual from vout", "", "", "", "", "", "", *(f"{v:+.4f}" for v in slope),
                             f"{slope[1] - slope[0]:+.4f}", *([""] * len(PARTS))])
            lines += markdown(header, rows)
    return lines


def steps(runs):
    """Each device's current in every run, as the reference's figure and each run's difference from it."""
    groups = [grouped(run) for run in runs]
    keys = order(list(dict.fromkeys(k for g in groups for k in g)), list(groups[0]))
    lines = []
    for node in NODES:
        for window in WINDOWS:
            lines += ["", f"Current into {node}, {window} loop (pA): {runs[0]['label']}, and each run less it", ""]
            header = ["Device (schematic)", runs[0]["label"], *(run["label"] for run in runs[1:])]
            rows = []
            sums = [0.0] * len(runs)
            for k in keys:
                if k[0] != node or k[1] == "capacitance":
                    continue
                values = [total(g.get(k, []), window) for g in groups]
                sums = [s + v for s, v in zip(sums, values)]
                label = names(groups[0].get(k, [])) or names(next(g[k] for g in groups if k in g))
                rows.append([label, f"{values[0]:+.4f}", *(f"{v - values[0]:+.4f}" for v in values[1:])])
            rows.append(["sum of the devices", f"{sums[0]:+.4f}", *(f"{v - sums[0]:+.4f}" for v in sums[1:])])
            lines += markdown(header, rows)
    return lines


def levels(runs, threshold=0.5e-3):
    """The nets of LEVELS, those that any run moves by more than threshold, and vrep - iin."""
    lines = ["", "Node voltages over the quiet part of each window (V)", ""]
    header = ["Window", "Net", *(run["label"] for run in runs)]
    rows = []
    for window in WINDOWS:
        common = set.intersection(*(set(run["levels"][window]) for run in runs))
        moved = sorted(net for net in common - set(LEVELS)
                       if np.ptp([run["levels"][window][net] for run in runs]) > threshold)
        for net in [*(net for net in LEVELS if net in common), *moved]:
            rows.append([window, net, *(f"{run['levels'][window][net]:.5f}" for run in runs)])
        rows.append([window, "vrep - iin (mV)",
                     *(f"{(run['levels'][window]['vrep'] - run['levels'][window]['iin']) * 1e3:+.2f}" for run in runs)])
    return lines + markdown(header, rows)


def replicas(reference, other, window="closed"):
    """Each device on iin less its copy on vrep, the part of the residual that the loop cannot cancel."""
    groups = [grouped(reference), grouped(other)]

    def pair_key(path):
        found = [k for k, entries in groups[0].items() if any(e["device"] == path for e in entries)]
        if len(found) != 1:
            raise WaveError(f"{path} is {len(found)} devices of {reference['label']}, one expected")
        return found[0]

    lines = ["", f"Current into iin less its copy's into vrep, {window} loop (pA)", ""]
    header = ["Device on iin", "Copy on vrep", reference["label"], other["label"], "Difference"]
    rows = []
    sums = [0.0, 0.0]
    for main, copy in REPLICAS:
        keys = pair_key(main), pair_key(copy)
        values = [total(g.get(keys[0], []), window) - total(g.get(keys[1], []), window) for g in groups]
        sums = [s + v for s, v in zip(sums, values)]
        rows.append([names(groups[0][keys[0]]), names(groups[0][keys[1]]), *(f"{v:+.4f}" for v in values),
                     f"{values[1] - values[0]:+.4f}"])
    rows.append(["sum", "", *(f"{v:+.4f}" for v in sums), f"{sums[1] - sums[0]:+.4f}"])
    return lines + markdown(header, rows)


def residual_table(runs):
    header = ["Run", "Closed loop", "Open loop"]
    rows = [[run["label"], *(f"{run['residual'][w] * 1e12:+.4f}" for w in WINDOWS)] for run in runs]
    return ["", "Residual from the output slope of the same runs, as fesca_meas.post takes it (pA)", ""] + \
        markdown(header, rows)


# the whole record

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise WaveError("git gives no commit")
    # the documents, the record among them, take no part in the runs
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def signoff(arguments, signoff_tool):
    """One signoff sim run and its lines for the record.

    A missed row still leaves the netlists and a figure line, so the exit status is recorded and the
    figure line is what must be there.
    """
    result = subprocess.run([signoff_tool, "sim", *arguments], capture_output=True, text=True)
    shown = " ".join(["signoff", "sim", *arguments])
    figures = re.compile(rf"^{re.escape(arguments[1])} {CORNER}: \S+=", re.M)
    if not figures.search(result.stdout):
        raise WaveError(f"{shown} gave no figures:\n{result.stdout}{result.stderr}")
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0:
        lines.append(f"exit status {result.returncode}")
    return [f"$ {shown}", *lines]


def record(path, text):
    """Replaces the generated block, from the marker to the end of the file, or appends it under the heading."""
    old = path.read_text().splitlines() if path.is_file() else []
    if MARKER in old:
        kept = old[:old.index(MARKER)]
    elif any(line.startswith(HEADING) for line in old):
        kept = old + [""]
    else:
        kept = old + ["", HEADING, ""]
    path.write_text("\n".join(kept + [MARKER, text]).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/inventory")
    parser.add_argument("--record", help="file whose block after the line '" + MARKER + "' is rewritten")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        made = commit()
        lines = []
        folders = {}
        for name, extra in (("extracted", []), ("schematic", ["--schematic"])):
            target = out / f"signoff_{name}"
            folders[name] = target / "spec" / BENCH / CORNER
            lines += signoff([CONFIG, BENCH, "--corner", CORNER, *extra, "--out", str(target)], args.signoff)
        for extra in ([], ["--schematic"]):
            lines += signoff([CORE_CONFIG, "leakage", "--corner", CORNER, "--samples", "0", *extra,
                              "--out", str(out / "signoff_core")], args.signoff)

        runs = []
        for index, (label, base, swaps, settings, dropped) in enumerate(RUNS):
            overrides = {cell: folders[source] / "cells.spice" for cell, source in swaps.items()}
            runs.append(inventory(folders[base], out / f"run_{index}", label, overrides, settings, dropped))

        text = [f"commit {made}, corner {CORNER}, bench {BENCH}; extracted netlists from signoff's Magic runs",
                "", *lines,
                *residual_table(runs), *levels(runs[:2]), *comparison(runs[0], runs[1]),
                *replicas(runs[0], runs[1]), *replicas(runs[0], runs[-1]), *steps(runs)]
        body = "\n".join(text) + "\n"
    except (WaveError, NetlistError) as error:
        print(f"inventory: {error}", file=sys.stderr)
        return 1
    if args.record:
        record(Path(args.record), body)
    print(body, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
