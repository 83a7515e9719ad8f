"""Layout of fesca_ota from the kit's PCells; `make layout` runs it and it writes doc/img/fesca_ota_layout.png."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
import draw
from draw import *

top = ly.create_cell("fesca_ota")
draw.target = top

GAP, WIDE = 0.6, 1.0


def nmos(row):
    """Mirror loads (A: xnload1, xncasc1; B: xnload2, xncasc2) as cascode A B, load A B B A, cascode
    B A between dummies, then the second stage."""
    rail = row.rail
    dummy(row, 4, 1, rail)
    for w, l, left, right in ((4, 1, "n1", "s1"), (4, 1, "n2", "s2"), (0.5, 2, "s1", rail), (0.5, 2, "s2", rail),
                              (0.5, 2, rail, "s2"), (0.5, 2, rail, "s1"), (4, 1, "s2", "n2"), (4, 1, "s1", "n1")):
        row.gap(GAP)
        row.device(w, l, 1, left, "n1", right)
    row.gap(GAP)
    dummy(row, 4, 1, rail)
    row.gap(WIDE)
    row.device(2, 2, 1, "s3", "n2", rail)                   # xndrive
    row.gap(GAP)
    row.device(16, 1, 2, "out", "n2", "s3", side="out")     # xncasc3
    row.rail_ties(0, row.x)


def pmos(row):
    # input pair in a well on tail: xpin1 (A, inn), xpin2 (B, inp)
    xa = row.x
    island(row, "tail", [(0.5, 1, 1, "tail", "tail", "tail"), GAP,
                         (0.5, 1, 1, "n1", "inn", "tail"), GAP,
                         (0.5, 1, 1, "n2", "inp", "tail"), GAP,
                         (0.5, 1, 1, "n2", "inp", "tail"), GAP,
                         (0.5, 1, 1, "n1", "inn", "tail"), GAP,
                         (0.5, 1, 1, "tail", "tail", "tail")])
    psd_cover(row, xa, row.x)
    row.gap(4.2)
    xa = row.x
    island(row, "vdd", [(2, 2, 1, "vdd", "ib", "ib"), GAP,        # xpbias
                        (6, 2, 3, "vdd", "ib", "tail"), GAP,      # xptail
                        (10, 2, 5, "vdd", "ib", "out")])          # xpload
    psd_cover(row, xa, row.x)


# rows from the bottom, each with its channel of Metal3 tracks under it
TRACK_ORDER = ["out", "ib", "n2", "n1", "s1", "s2", "s3", "tail", "inp", "inn"]

rows, tracks = [], []
for name, kind, style, build in (("ota_n", "n", "n8", nmos), ("ota_p", "p", "wide", pmos)):
    row = Row(name, kind, "vss" if kind == "n" else "vdd", style)
    draw.target = row.cell
    build(row)
    draw.target = top
    place_row(top, rows, tracks, row, sorted({n for n, _, _ in row.drops}, key=TRACK_ORDER.index))

# spines right of the rows
right = max(r.x for r in rows) + 1500
spine_x = {n: right + k * TRACK for k, n in enumerate(["n1", "n2", "out", "vdd", "vss"])}
spine_y = {n: [] for n in spine_x}

run_channels(rows, tracks, spine_x, spine_y)

# Miller network right of the spines: xrzero (n2 to mid) bent in six stripes, then xcc, whose top
# plate (TopMetal1) is mid and whose bottom plate (Metal5) is out
cap_y = min(tracks[0].values())
res_x = spine_x["vss"] + 2500
res_y = cap_y + 3000
resistor = pcell("rhigh", {"w": "0.5u", "l": "24.435u", "b": "5"}, res_x, res_y)
cap_x = res_x + 7500
pcell("cmim", {"w": "30u", "l": "30u"}, cap_x, cap_y)
ends = shapes_of(resistor, "m1", res_x, res_y)
jy = ends[0].bottom - 400
for end in ends:
    x = end.center().x
    box("m1", x - 105, jy - 145, x + 105, end.top)
    stack(x, jy, 1, 5)
hwire("m5", jy, spine_x["n2"] - 300, ends[0].center().x + 300)
stack(spine_x["n2"], jy, 4, 5)
spine_y["n2"].append(jy)
ix = cap_x - 1900   # TopVia1 island left of the plates
box("m5", ends[1].center().x - 300, jy - 100, ix, jy + 100)
square("m5", ix, jy, 310)
square("topvia1", ix, jy, 210)
box("tm1", ix - 820, jy - 820, cap_x + 565 + 1000, jy + 820)
oy = cap_y + 15000
stack(spine_x["out"], oy, 4, 5)
spine_y["out"].append(oy)
hwire("m5", oy, spine_x["out"] - 300, cap_x - 600 + 10)

# the supply spines run the block's height, for the level above
for n in ("vdd", "vss"):
    spine_y[n] += [cap_y, max(spine_y["vdd"])]
for n, ys in spine_y.items():
    vwire("m4", spine_x[n], min(ys) - END, max(ys) + END)

# port labels on metal, in the top cell
for n in "inp inn out ib vdd vss".split():
    if n in spine_x:
        ys = spine_y[n]
        label(n, "m4", spine_x[n], (min(ys) + max(ys)) // 2)
        continue
    k = next(k for k in range(len(rows)) if n in tracks[k])
    label(n, "m3", min(x for d, x, _ in rows[k].drops if d == n), tracks[k][n])

save(top)
