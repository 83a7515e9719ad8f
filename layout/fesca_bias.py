"""Layout of fesca_bias from the kit's PCells; `make layout` runs it and it writes doc/img/fesca_bias_layout.png."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
import draw
from draw import *

top = ly.create_cell("fesca_bias")
draw.target = top

# device rows; device() takes w, l, ng (PCell values), left, gate, right
GAP, WIDE = 0.6, 1.0

# OTA units (O) and the core unit (C) among the diode's four (D), about a common centre
ORDER = "ODDCDDO"


def centroid(row, w, l, units):
    """Dummy, one unit for each letter of ORDER, dummy. Each unit's drain, gate and source come
    from `units`; the right half is the mirror image of the left, so that every drain faces the
    centre. Returns the group's centre."""
    rail = row.rail
    x1 = row.x
    row.device(w, l, 1, rail, rail, rail)
    for k, letter in enumerate(ORDER):
        drain, gate, source = units[letter]
        row.gap(GAP)
        if k < len(ORDER) // 2:
            row.device(w, l, 1, source, gate, drain)
        else:
            row.device(w, l, 1, drain, gate, source)
    row.gap(GAP)
    row.device(w, l, 1, rail, rail, rail)
    return (x1 + row.x) // 2


def mirrors(row):
    centre = centroid(row, 1, 4, {"O": ("sota", "gate", "vss"),          # xnota1, xnota2
                                  "D": ("sdiode", "ibias", "vss"),       # xndiode1 to xndiode4
                                  "C": ("score", "gate", "vss")})        # xncore
    row.rail_ties(0, row.x)
    return centre


def cascodes(row):
    row.device(0.15, 4, 1, "dota", "pdb", "ib_ota")      # xnsota
    row.gap(WIDE)
    row.device(0.3, 0.5, 1, "ibias", "pdb", "gate")      # xnpass
    row.gap(WIDE)
    centre = centroid(row, 4, 1, {"O": ("dota", "gate", "sota"),       # xncota1, xncota2
                                  "D": ("ibias", "ibias", "sdiode"),   # xncdiode1 to xncdiode4
                                  "C": ("dcore", "gate", "score")})    # xnccore
    row.gap(WIDE)
    row.device(0.3, 0.13, 1, "vss", "pd", "gate")        # xnclamp
    row.gap(WIDE)
    row.device(0.15, 4, 1, "dcore", "pdb", "ib_core")    # xnscore
    row.rail_ties(0, row.x)
    return centre


def pullups(row):
    row.device(0.3, 0.13, 1, "vdd", "pdb", "ib_ota")     # xpota
    # 2.4 um apart, which keeps the nBuLay squares of the two ntap1 ties under the rail 1.5 um
    # apart (NBL.b)
    row.gap(2.4)
    row.device(0.3, 0.13, 1, "vdd", "pdb", "ib_core")    # xpcore
    pmos_well(row, 0, row.x)
    psd_cover(row, 0, row.x)


# rows, stacked from the bottom, with each row's channel under it. The cascode row is moved so
# that both groups share one centre line.
TRACK_ORDER = ["gate", "ibias", "sdiode", "sota", "score", "dota", "dcore", "pdb", "pd", "ib_ota", "ib_core"]
PORTS = ["ibias", "ib_ota", "ib_core", "pd", "pdb", "vdd", "vss"]

rows, tracks = [], []
for name, kind, style, build in (("row_mirror", "n", "n", mirrors), ("row_cascode", "n", "n4", cascodes),
                                 ("row_pullup", "p", "p", pullups)):
    row = Row(name, kind, "vss" if kind == "n" else "vdd", style)
    draw.target = row.cell
    centre = build(row)
    draw.target = top
    row.dx = rows[0].centre - centre if rows and centre else 0
    row.centre = centre
    place_row(top, rows, tracks, row, sorted({n for n, _, _ in row.drops}, key=TRACK_ORDER.index), row.dx)

# spines: ports and nets that reach several rows, with the supplies last and 1.2 um apart
right = max(r.x + r.dx for r in rows) + 1500
reach = {}
for k, r in enumerate(rows):
    for t in tracks[k]:
        reach.setdefault(t, set()).add(f"channel{k}")
    reach.setdefault(r.rail, set()).add(f"rail{k}")
spined = [n for n in TRACK_ORDER if n in reach and (len(reach[n]) > 1 or n in PORTS)]
spine_x = {n: right + k * TRACK for k, n in enumerate(spined)}
x = right + len(spined) * TRACK + 400
for n in ("vss", "vdd"):
    spine_x[n] = x
    x += 1200
spine_y = {n: [] for n in spine_x}

run_channels(rows, tracks, spine_x, spine_y)

# a spine with one track still gets 1 um of Metal4 (M4 area)
for n, ys in spine_y.items():
    vwire("m4", spine_x[n], min(ys) - END, max(max(ys) + END, min(ys) + 1000))

# port labels on metal, in the top cell
for n in PORTS:
    ys = spine_y[n]
    top.shapes(ly.layer(*LABEL["m4"])).insert(pya.Text(n, pya.Trans(spine_x[n], (min(ys) + max(ys)) // 2)))

save(top)
