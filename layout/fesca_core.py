"""Layout of fesca_core from the kit's PCells; `make layout` runs it and it writes doc/img/fesca_core_layout.png."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
import draw
from draw import *

top = ly.create_cell("fesca_core")
draw.target = top

# device rows; device() takes w, l, ng (PCell values), left, gate, right
GAP, WIDE = 0.6, 1.0


def tgate_group(row, on_a, on_b):
    """Main (A, iin) and replica (B, vrep) gate halves: dummy A B B A dummy. The second half of the
    group is the mirror image of the first, so that the two vrep strips face each other and no vrep
    strip faces a vout strip."""
    rail = row.rail
    row.device(0.15, 0.5, 1, rail, rail, rail)
    for left, gate, right in (("vout", on_a, "iin"), ("vout", on_b, "vrep"),
                              ("vrep", on_b, "vout"), ("iin", on_a, "vout")):
        row.gap(GAP)
        row.device(0.15, 0.5, 1, left, gate, right)
    row.gap(GAP)
    row.device(0.15, 0.5, 1, rail, rail, rail)


def range_pair(row):
    """The iin range switch xrin and its vrep dummy xrdum, side by side in the same orientation at
    the centre of the sink group, between thick dummies, so that the iin and vrep strips have equal
    area and equal neighbours. The dummy's gate drops to the channel like the switch's."""
    x1 = row.x
    rail = row.rail
    row.device(1, 0.45, 1, rail, rail, rail, thick=True)
    row.gap(GAP)
    row.device(1, 0.45, 1, "iin", "rng", "rx", thick=True)
    row.gap(GAP)
    row.device(1, 0.45, 1, "vrep", rail, "vcm", thick=True, down=True)
    row.gap(GAP)
    row.device(1, 0.45, 1, rail, rail, rail, thick=True)
    thick_oxide(row, x1, row.x)


def n2(row):
    row.device(1, 2, 1, "dummyd", "dummyd", "vss")       # xdummyload
    row.gap(WIDE)
    for node in ("mirror", "drive", "drive", "mirror"):  # mirror load xloadd (A), xloado (B)
        row.device(0.5, 24, 1, node, "mirror", "vss")
        row.gap(GAP)
    row.gap(GAP)
    row.device(1, 2, 1, "nbias", "nbias", "vss")         # xnbias
    row.gap(GAP)
    row.device(1, 2, 1, "rail", "nbias", "vss")          # xrailsink
    row.gap(GAP)
    row.device(1, 8, 1, "sense", "sense", "vss")         # xsensed
    row.gap(GAP)
    row.device(1, 8, 1, "vgp", "sense", "vss")           # xpull
    row.gap(GAP)
    row.device(0.5, 0.5, 1, "sensesw", "inj", "sense")   # xsenseen
    row.gap(WIDE)
    row.device(0.5, 0.13, 1, "vgn", "injb", "vcm")       # xparkn
    row.gap(WIDE)
    row.device(0.5, 0.5, 1, "drive", "inj", "vgn")       # xconnect
    row.rail_ties(0, row.x)


def n1(row):
    for node in ("iin", "vrep"):                         # sink halves xsinkiin (A), xsinkrep (B)
        row.device(0.5, 40, 1, "vgn", "vss", node)
        row.gap(GAP)
    row.gap(WIDE - GAP)
    range_pair(row)
    row.gap(WIDE)
    for node in ("vrep", "iin"):
        row.device(0.5, 40, 1, "vgn", "vss", node)
        row.gap(GAP)
    row.gap(GAP)
    tgate_group(row, "mrst", "rrst")
    row.gap(WIDE)
    row.device(2, 0.13, 2, "vout", "rng", "ry", side="vout")   # xryn
    row.gap(WIDE)
    x1 = row.x
    row.device(0.3, 0.45, 1, "rx", "rngb", "vcm", thick=True)   # xrxc
    row.gap(GAP)
    row.device(0.3, 0.45, 1, "vcm", "rngb", "ry", thick=True)   # xryc
    thick_oxide(row, x1, row.x)
    row.rail_ties(0, row.x)


def p3(row):
    x1 = row.x
    row.device(5, 2, 10, "vdd", "ib", "ib")          # xref
    row.gap(GAP)
    row.device(2, 2, 4, "vdd", "ib", "tail")         # xtail
    row.gap(WIDE)
    row.device(0.15, 10, 1, "vgn", "vss", "sensesw")  # xsense
    pmos_well(row, x1, row.x)
    psd_cover(row, x1, row.x)
    row.gap(4.2)
    xa = row.x
    island(row, "dummys", [(0.5, 1, 1, "dummyd", "vrep", "dummys"), GAP,   # xdummya and xdummyb,
                           (0.5, 1, 1, "dummyd", "vrep", "dummys")])        # bulk on their source
    psd_cover(row, xa, row.x)
    row.gap(4.2)
    # error amplifier in a well on tail: input pair xinp (A, iin) and xinn (B, vrep_sense) between
    # their cascodes xcasp (A) and xcasn (B)
    xa = row.x
    island(row, "tail", [(0.5, 0.5, 1, "mirror", "drive", "dinp"), GAP,
                         (0.5, 0.5, 1, "drive", "drive", "dinn"), GAP,
                         (0.5, 4, 1, "dinp", "iin", "tail"), GAP,
                         (0.5, 4, 1, "dinn", "vrep_sense", "tail"), GAP,
                         (0.5, 4, 1, "dinn", "vrep_sense", "tail"), GAP,
                         (0.5, 4, 1, "dinp", "iin", "tail"), GAP,
                         (0.5, 0.5, 1, "drive", "drive", "dinn"), GAP,
                         (0.5, 0.5, 1, "mirror", "drive", "dinp")])
    psd_cover(row, xa, row.x)
    row.gap(4.2)
    x1 = row.x
    for node in ("iin", "vrep", "vrep", "iin"):       # source halves xsrciin (A), xsrcrep (B)
        row.device(0.15, 4, 1, "rail", "vgp", node)
        row.gap(GAP)
    row.gap(GAP)
    tgate_group(row, "mrstb", "rrstb")
    row.gap(WIDE)
    row.device(4, 0.13, 8, "vout", "rngb", "ry", side="vout")   # xryp, eight 0.5u fingers
    pmos_well(row, x1, row.x)
    psd_cover(row, x1, row.x)


def p2(row):
    x1 = row.x
    row.device(1.5, 2, 3, "vdd", "ib", "vgp")        # xoffset
    row.gap(GAP)
    row.device(0.5, 2, 1, "vdd", "ib", "nbias")      # xrailbias
    row.gap(WIDE)
    row.device(0.5, 0.13, 1, "vdd", "inj", "vgp")    # xparkp
    pmos_well(row, x1, row.x)
    psd_cover(row, x1, row.x)


def p1(row):
    xa = row.x
    island(row, "vdd", [(10, 4, 5, "rail", "vgp", "vgp", "rail"), 1.2,   # xsourced, five 2u fingers
                        (0.3, 4, 1, "vdd", "rail", "rail")])            # xrail
    psd_cover(row, xa, row.x)
    row.gap(4.2)
    xa = row.x
    island(row, "vdd", [(21, 2, 10, "vdd", "ib", "dummys")])  # xdummysrc, ten 2.1u fingers
    psd_cover(row, xa, row.x)


# rows, stacked from the bottom; each channel has one Metal3 track for each net that drops into it.
# vout, iin and vrep lie between vss shields, so that vout couples to neither of the others.

SENSITIVE = ["vout", "iin", "vrep"]
TRACK_ORDER = ["vout", "vss#1", "iin", "vss#2", "vrep", "vss#3", "vss", "rx", "ry", "vgn", "vcm", "vgp", "ib",
               "rail", "nbias", "drive", "tail", "mirror", "dinp", "dinn", "sense", "sensesw", "dummyd", "dummys", "vrep_sense",
               "inj", "injb", "rng", "rngb", "mrst", "rrst", "mrstb", "rrstb"]


def net(track):
    return track.split("#")[0]


rows, tracks = [], []
for name, kind, style, build in (("row_n1", "n", "n", n1), ("row_n2", "n", "n", n2), ("row_p3", "p", "p", p3),
                                 ("row_p2", "p", "p", p2), ("row_p1", "p", "wide", p1)):
    row = Row(name, kind, "vss" if kind == "n" else "vdd", style)
    draw.target = row.cell
    build(row)
    draw.target = top
    names = {n for n, _, _ in row.drops}
    if names & set(SENSITIVE):
        names |= {"vss#1", "vss#2", "vss#3"}
    place_row(top, rows, tracks, row, sorted(names, key=TRACK_ORDER.index))

right = max(r.x for r in rows) + 1500
# spines: nets that reach several rows, a rail or a capacitor; the last five 1.2 um apart, vout
# and iin each between supply spines
LAST = ["vout", "vdd", "iin", "vss", "vrep"]
reach = {}
for k, r in enumerate(rows):
    for t in tracks[k]:
        reach.setdefault(net(t), set()).add(f"channel{k}")
    reach.setdefault(r.rail, set()).add(f"rail{k}")
# rx and ry reach Cr, so they take the last spines before these five
RANGE = ["rx", "ry"]
spined = [n for n in dict.fromkeys(map(net, TRACK_ORDER)) if n in reach and len(reach[n]) > 1
          and n not in LAST + RANGE] + RANGE
spine_x = {n: right + k * TRACK for k, n in enumerate(spined)}
x = right + len(spined) * TRACK + 400
for n in LAST:
    spine_x[n] = x
    x += 1200
spine_y = {n: [] for n in spine_x}

run_channels(rows, tracks, spine_x, spine_y, SENSITIVE)

# capacitors right of the spines: Crep at the bottom, Cf over it, and Cr as two equal squares
# right of them. The top plate (TopMetal1) is the first node; each net reaches its plate on Metal5
# from its spine.
cap_x = spine_x[LAST[-1]] + 4000
crep_y = min(tracks[0].values())
# Cf sits high enough that the vout and iin jogs (below) both land beside it
over = max(y for n in ("vrep", "vss") for y in spine_y[n]) + 1500
cf_y = max(crep_y + 9950 + 6000, over + 8000 + 3000 - 36460, max(spine_y["iin"]) + 1500 + 3000 - 36460)
CR = 51600        # side of each Cr square, 4.00 pF
CR_PITCH = 53400  # keeps the TopMetal1 plates 1.74 um apart (TM1.b)
cr_x = cap_x + 36460 + 2500
pcell("cmim", {"w": "9.95u", "l": "9.95u"}, cap_x, crep_y)     # xcrep vrep vss
pcell("cmim", {"w": "36.46u", "l": "36.46u"}, cap_x, cf_y)     # xcf iin vout
for k in range(2):                                             # xcr1 and xcr2 rx ry
    pcell("cmim", {"w": "51.6u", "l": "51.6u"}, cr_x + k * CR_PITCH, crep_y)
# Cr's plates joined
box("m5", cr_x + CR, crep_y - 600, cr_x + CR_PITCH, crep_y + CR + 600)
box("tm1", cr_x + CR - 1000, crep_y + CR // 2 - 2000, cr_x + CR_PITCH + 1000, crep_y + CR // 2 + 2000)
# net: (height of its Metal5 jog, plate, plate's left edge). Each jog to Cf runs over the ends of
# the spines that it crosses, so that vout crosses no vrep. rx and ry pass between Crep and Cf.
pins = {"vrep": (crep_y + 3000, "top", cap_x), "vss": (crep_y + 7500, "bottom", cap_x),
        "vout": (max(cf_y + 3000, over), "bottom", cap_x),
        "ry": (crep_y + 11400, "bottom", cr_x), "rx": (crep_y + 12850, "top", cr_x)}
pins["iin"] = (max(cf_y + 20000, pins["vout"][0] + 8000, max(spine_y["iin"]) + 1500), "top", cap_x)
assert pins["iin"][0] < cf_y + 36460 - 2000, "the jogs do not fit beside Cf"
for n, (jy, plate, px) in pins.items():
    sx = spine_x[n]
    spine_y[n].append(jy)
    stack(sx, jy, 4, 5)
    if plate == "bottom":
        hwire("m5", jy, sx - 300, px - 600 + 10)
        continue
    ix = cap_x - 1900   # TopVia1 island left of the plates
    box("m5", sx - 300, jy - 100, ix, jy + 100)
    square("m5", ix, jy, 310)
    square("topvia1", ix, jy, 210)
    box("tm1", ix - 820, jy - 820, px + 565 + 1000, jy + 820)

for n, ys in spine_y.items():
    vwire("m4", spine_x[n], min(ys) - END, max(ys) + END)

# port labels on metal, in the top cell
PORTS = "iin vout vcm ib mrst mrstb rrst rrstb inj injb rng rngb vrep vrep_sense vdd vss".split()
for n in PORTS:
    if n in spine_x:
        ys = spine_y[n]
        top.shapes(ly.layer(*LABEL["m4"])).insert(pya.Text(n, pya.Trans(spine_x[n], (min(ys) + max(ys)) // 2)))
        continue
    k = next(k for k in range(len(rows)) if n in tracks[k])
    x = min(x for d, x, _ in rows[k].drops if d == n)
    top.shapes(ly.layer(*LABEL["m3"])).insert(pya.Text(n, pya.Trans(x, tracks[k][n])))

save(top)
