"""Turn the flow's CDL of fesca_seq into an ngspice netlist on the kit's cell subcircuits."""

import os
import re
import sys

PORTS = ["clk", "rst_n", "cancel_en", "range", "main_rst", "rep_rst", "inj_en", "ready", "range_hi",
         "VDD", "VSS"]


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def node(name):
    # ngspice reads neither the backslash escapes nor brackets of bus bits
    return re.sub(r"\\?\[(\d+)\\?\]", r"_\1", name)


def net_capacitance(spef):
    """Total capacitance of each net in farads, coupling counted to ground."""
    names = {}
    unit = None
    loads = {}
    section = None
    for line in spef.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            unit = float(fields[1]) * {"PF": 1e-12, "FF": 1e-15}[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "map"
        elif fields[0] == "*D_NET":
            section = None
            name = names.get(fields[1], fields[1])
            loads[name] = float(fields[2])
        elif section == "map" and fields[0].startswith("*") and len(fields) == 2:
            names[fields[0]] = fields[1]
    if unit is None or not loads:
        raise ValueError("the SPEF has no capacitance unit or no nets")
    return {node(name): value * unit for name, value in loads.items()}


def convert(text, cells, loads=None):
    out = []
    header = None
    for line in join_continuations(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != "fesca_seq":
                raise ValueError(f"unexpected subcircuit {fields[1]}")
            if sorted(fields[2:]) != sorted(PORTS):
                raise ValueError(f"fesca_seq has ports {' '.join(fields[2:])}")
            header = ".subckt fesca_seq " + " ".join(PORTS)
            out.append(header)
        elif keyword == ".ends":
            wires = sorted((name, value) for name, value in (loads or {}).items() if name not in ("VDD", "VSS"))
            for index, (name, value) in enumerate(wires):
                out.append(f"Cwire{index} {name} VSS {value:.4g}")
            out.append(".ends fesca_seq")
        elif keyword.startswith("x"):
            master = fields[-1]
            if master not in cells:
                raise ValueError(f"{master} is not in the kit's SPICE file")
            out.append(" ".join([fields[0]] + [node(f) for f in fields[1:-1]] + [master]))
        else:
            raise ValueError(f"unexpected line: {line}")
    if header is None or out[-1] != ".ends fesca_seq":
        raise ValueError("no complete fesca_seq subcircuit")
    return out


def main():
    source, spef, target = sys.argv[1:4]
    library = os.path.join(os.environ["PDK_ROOT"],
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(library) as handle:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    with open(spef) as handle:
        loads = net_capacitance(handle.read())
    with open(source) as handle:
        lines = convert(handle.read(), cells, loads)
    with open(target, "w") as handle:
        handle.write("* fesca_seq as routed, written by flow/netlist.py\n")
        handle.write(f".include {library}\n\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"netlist: {error}")
