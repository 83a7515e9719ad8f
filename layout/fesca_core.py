"""Layout of fesca_core from the kit's PCells; `make layout` runs it and it writes doc/img/fesca_core_layout.png."""

import os

import pya

NM = 1000  # database units per um

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "tgo": (44, 0),
}
LABEL = {"m3": (30, 25), "m4": (50, 25)}

# distances in nm
VIA = 190          # Via1 to Via4
TRACK = 800        # pitch of Metal3 tracks and Metal4 spines; 0.6 um gaps keep side coupling low
WIRE = 200         # Metal2 to Metal4 wire width: a via and 5 nm on each side
END = 145          # from a via's centre to the end of the wire over it
HEAD = (-615, -315)  # gate contact head under a device's diffusion
# rail and ties over a row of each style, and the row's top edge. The PMOS rows' NWell stays under 3 um
# high, so that the deck's generated nBuLay does not notch the ties' own. The wide row's devices sit
# in NWell islands of that height, and its rail runs above them with no ties and no well.
TIE = {"n": (1900, 2900), "p": (1250, 2250), "wide": (2700, 3200)}
ROW_TOP = {"n": 3140, "p": 2490, "wide": 3200}
FIRST_TRACK = -1200  # the channel's first track under the row

ly = pya.Layout()
ly.dbu = 1.0 / NM
ly.technology_name = "sg13g2"
top = ly.create_cell("fesca_core")
target = top  # the cell that box() and pcell() draw in
layer = {name: ly.layer(*ln) for name, ln in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    target.shapes(layer[name]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    return cell


def shapes_of(cell, name, x, y):
    """Merged shapes of one layer of a placed PCell, as boxes moved to (x, y), left to right."""
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((p.bbox().moved(x, y) for p in region.each()), key=lambda b: b.left)


def halfway(a, b):
    """Midpoint of a and b on the 5 nm grid (a 1.875u finger's own midpoint is not)."""
    return (a + b) // 10 * 5


def via1(x, y):
    """Via1 on a Metal1 pad that gives 10 nm at the sides and 50 nm or more at the ends (M1.d area)."""
    square("via1", x, y, VIA // 2)
    box("m1", x - 105, y - 220, x + 105, y + 220)


def stack(x, y, lower, upper):
    """Vias from Metal `lower` up to Metal `upper` (1 to 5) at one point, with landing pads between."""
    for level in range(lower, upper):
        square(f"via{level}", x, y, VIA // 2)
        if level > lower:
            square(f"m{level}", x, y, 200)
    if lower == 1:
        box("m1", x - 105, y - 145, x + 105, y + 145)


def vwire(name, x, y1, y2):
    box(name, x - WIRE // 2, y1, x + WIRE // 2, y2)


def hwire(name, y, x1, x2):
    box(name, x1, y - WIRE // 2, x2, y + WIRE // 2)


class Row:
    """A row of one device type; `rail` is the net of its Metal1 rail and ties, and `style` picks
    their heights (default: the type's)."""

    def __init__(self, name, kind, rail, style=None):
        self.kind, self.rail, self.y = kind, rail, 0
        self.style = style or kind
        self.cell = ly.create_cell(name)
        self.x = 0
        self.drops = []       # (net, x, y_from): Metal2 drops into the channel
        self.psd = []         # pSD boxes of PMOS devices

    def gap(self, um):
        self.x += round(um * NM)

    def device(self, w, l, ng, left, gate, right, side=None, thick=False, down=False):
        """One PCell at the row's cursor: `left` on the even strips, `right` on the odd ones.

        A terminal on the rail goes up in Metal1, another drops to the channel, and `side` names a
        multi-finger terminal that leaves by a Metal1 comb over the device and a drop right of it.
        `thick` draws the thick-oxide NMOS, and `down` drops a gate on the rail to the channel.
        """
        model = ("nmos" if self.kind == "n" else "pmos") + ("HV" if thick else "")
        x0, y0 = self.x, self.y
        cell = pcell(model, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x0, y0)
        act = shapes_of(cell, "activ", x0, y0)[0]
        strips = shapes_of(cell, "m1", x0, y0)
        gates = shapes_of(cell, "poly", x0, y0)
        top_y = act.top
        middle = (act.left + act.right) // 2
        # source and drain
        for net, picked in ((left, strips[0::2]), (right, strips[1::2])):
            if not picked:
                continue
            if net == self.rail:
                for s in picked:
                    box("m1", s.left, s.top - 10, s.right, y0 + TIE[self.style][0] + 10)
            elif net == side:
                comb = (top_y + 200, top_y + 450)
                xs = act.right + 600
                for s in picked:
                    box("m1", s.left, s.top - 10, s.right, comb[0] + 10)
                box("m1", picked[0].left, comb[0], xs + 105, comb[1])
                ym = halfway(act.top, act.bottom)
                box("m1", xs - 105, ym, xs + 105, comb[0] + 10)
                via1(xs, ym)
                vwire("m2", xs, ym - END, ym + END)
                self.drops.append((net, xs, ym))
                self.x = max(self.x, xs + 100)
            else:
                centres = [(s.left + s.right) // 2 for s in picked]
                ym = halfway(picked[0].top, picked[0].bottom)
                for c in centres:
                    via1(c, ym)
                if len(centres) > 1:
                    hwire("m2", ym, centres[0] - END, centres[-1] + END)
                    assert len([n for n in (left, right) if n not in (self.rail, side)]) == 1, "two dropped terminals"
                    c = min(centres, key=lambda c: abs(c - middle))
                    self.drops.append((net, c, ym))
                else:
                    for c in centres:
                        self.drops.append((net, c, ym))
        # gate: contact head under the diffusion (or over it, for a gate on the rail)
        up = gate == self.rail and not down
        g0, g1 = gates[0], gates[-1]
        if up:
            hy = (top_y + 315, top_y + 615)
            for g in gates:
                box("poly", g.left, g.top - 50, g.right, hy[1])
        else:
            hy = (y0 + HEAD[0], y0 + HEAD[1])
            for g in gates:
                box("poly", g.left, hy[0], g.right, g.bottom + 50)
        gc = min(((g.left + g.right) // 2 for g in gates), key=lambda c: abs(c - middle))
        length = g0.right - g0.left
        if length < 450 and not up:
            # a short gate: its head moves left, clear of the drops of both strips
            s0 = strips[0]
            sc = (s0.left + s0.right) // 2
            gc = sc if left == self.rail else sc - 450
        box("poly", min(gc - 150, g0.left), hy[0], max(gc + 150, g1.right), hy[1])
        cy = (hy[0] + hy[1]) // 2
        square("cont", gc, cy, 80)
        box("m1", gc - 150, hy[0], gc + 150, hy[1] + 10 if not up else hy[1])
        if up:
            box("m1", gc - 150, hy[0], gc + 150, y0 + TIE[self.style][0] + 10)
            if length < 450 and left == self.rail:
                # a short gate's strap would leave a Metal1 slit beside the rail strip: join them
                box("m1", strips[0].left, hy[0], gc + 150, y0 + TIE[self.style][0] + 10)
        else:
            square("via1", gc, cy, VIA // 2)
            self.drops.append((gate, gc, cy))
        if self.kind == "p":
            self.psd.append(pya.Box(act.left - 180, act.bottom - 300, act.right + 180, act.top + 300))
        self.x = max(self.x, act.right)
        return act

    def ntap(self, net):
        """An NWell tie in the device band; it drops to `net`, or goes up to the rail on it."""
        x0, y0 = self.x, self.y
        pcell("ntap1", {"w": "1u", "l": "1u"}, x0, y0)
        if net == self.rail:
            box("m1", x0 + 250, y0 + 960, x0 + 750, y0 + TIE[self.style][0] + 10)
        else:
            via1(x0 + 500, y0 + 500)
            self.drops.append((net, x0 + 500, y0 + 500))
        self.x += 1000
        return pya.Box(x0, y0, x0 + 1000, y0 + 1000)

    def rail_ties(self, x1, x2, every=12):
        """Ties under the rail from x1 to x2 (nm), at most `every` um apart."""
        span = max(0, x2 - x1 - 1000)
        count = int(span / (every * NM)) + 1
        for k in range(count + 1):
            x = x1 + span * k // count // 10 * 10
            pcell("ntap1" if self.kind == "p" else "ptap1", {"w": "1u", "l": "1u"}, x, self.y + TIE[self.style][0])


def pmos_well(row, x1, x2):
    """The rail's NWell over devices from x1 to x2 (diffusion edges), with its ties."""
    row.rail_ties(x1, x2)
    box("nwell", x1 - 310, row.y - 310, x2 + 310, row.y + ROW_TOP["p"])


def island(row, net, devices):
    """PMOS devices in a well of their own on `net`, with a tie at each end."""
    first = row.ntap(net)
    row.gap(1.0)
    acts = [row.device(*d) if not isinstance(d, float) else row.gap(d) for d in devices]
    acts = [a for a in acts if a]
    row.gap(1.0)
    last = row.ntap(net)
    top_y = max(a.top for a in acts)
    box("nwell", first.left - 240, row.y - 310, last.right + 240, max(top_y + 310, last.top + 240))


def thick_oxide(row, x1, x2):
    """One ThickGateOx box over the thick devices between x1 and x2 and their gate heads; its top
    stays 0.28 um under the rail's ties (TGO.b)."""
    box("tgo", x1 - 270, row.y - 700, x2 + 270, row.y + TIE["n"][0] - 280)


def psd_cover(row, x1, x2):
    """One pSD box over the PMOS devices between x1 and x2."""
    boxes = [b for b in row.psd if b.left >= x1 - 200 and b.right <= x2 + 200]
    if boxes:
        box("psd", min(b.left for b in boxes), min(b.bottom for b in boxes),
            max(b.right for b in boxes), max(b.top for b in boxes))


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


def n1(row):
    row.device(1, 2, 1, "dummyd", "dummyd", "vss")       # xdummyload
    row.gap(WIDE)
    for node in ("mirror", "drive", "drive", "mirror"):  # mirror load xloadd (A), xloado (B)
        row.device(0.5, 6, 1, node, "mirror", "vss")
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
    row.gap(WIDE)
    for node in ("iin", "vrep"):                         # sink halves xsinkiin (A), xsinkrep (B)
        row.device(0.25, 4, 1, "vgn", "vss", node)
        row.gap(GAP)
    row.gap(WIDE - GAP)
    range_pair(row)
    row.gap(WIDE)
    for node in ("vrep", "iin"):
        row.device(0.25, 4, 1, "vgn", "vss", node)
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
    island(row, "dummys", [(1, 1, 1, "dummyd", "vrep", "dummys")])   # xdummy, bulk on its source
    psd_cover(row, xa, row.x)
    row.gap(4.2)
    # error amplifier input pair in a well on tail: xinp (A, iin), xinn (B, vrep_sense)
    xa = row.x
    island(row, "tail", [(0.5, 4, 1, "mirror", "iin", "tail"), GAP,
                         (0.5, 4, 1, "drive", "vrep_sense", "tail"), GAP,
                         (0.5, 4, 1, "drive", "vrep_sense", "tail"), GAP,
                         (0.5, 4, 1, "mirror", "iin", "tail")])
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
    row.gap(GAP)
    for _ in range(2):                               # xbalance, two 0.5u fingers as in the rest of the row
        row.device(0.5, 0.13, 1, "vdd", "vdd", "vgn")
        row.gap(GAP)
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
               "rail", "nbias", "drive", "tail", "mirror", "sense", "sensesw", "dummyd", "dummys", "vrep_sense",
               "inj", "injb", "rng", "rngb", "mrst", "rrst", "mrstb", "rrstb"]


def net(track):
    return track.split("#")[0]


rows, tracks = [], []
y = 0
for name, kind, style, build in (("row_n1", "n", "n", n1), ("row_p3", "p", "p", p3),
                                 ("row_p2", "p", "p", p2), ("row_p1", "p", "wide", p1)):
    row = Row(name, kind, "vss" if kind == "n" else "vdd", style)
    target = row.cell
    build(row)
    target = top
    names = {n for n, _, _ in row.drops}
    if names & set(SENSITIVE):
        names |= {"vss#1", "vss#2", "vss#3"}
    names = sorted(names, key=TRACK_ORDER.index)
    if rows:
        y += ROW_TOP[rows[-1].style] + 600 - FIRST_TRACK + (len(names) - 1) * TRACK
    row.y = y
    top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(0, y)))
    row.drops = [(n, x, yd + y) for n, x, yd in row.drops]
    track = {n: y + FIRST_TRACK - k * TRACK for k, n in enumerate(names)}
    for n, x, yd in row.drops:
        vwire("m2", x, track[n] - END, yd + END)
        square("via2", x, track[n], VIA // 2)
    rows.append(row)
    tracks.append(track)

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

for k, r in enumerate(rows):
    xs = {}
    for n, x, _ in r.drops:
        xs.setdefault(n, []).append(x)
    near = [x for n in SENSITIVE for x in xs.get(n, [])]
    for t, ty in tracks[k].items():
        if t in xs:
            x1, x2 = min(xs[t]) - END, max(xs[t]) + END
        else:
            x1, x2 = min(near) - 1000, 0   # a shield
        if net(t) in spine_x:
            x2 = spine_x[net(t)] + END
            square("via3", spine_x[net(t)], ty, VIA // 2)
            spine_y[net(t)].append(ty)
        hwire("m3", ty, x1, max(x2, x1 + 1000))
    # the rail runs to its spine
    rail = TIE[r.style]
    ry = r.y + (rail[0] + rail[1]) // 2
    box("m1", -400, r.y + rail[0], spine_x[r.rail] + 400, r.y + rail[1])
    stack(spine_x[r.rail], ry, 1, 4)
    spine_y[r.rail].append(ry)

# capacitors right of the spines: Crep at the bottom, Cf over it, and Cr as two equal squares
# right of them. The top plate (TopMetal1) is the first node; each net reaches its plate on Metal5
# from its spine.
cap_x = spine_x[LAST[-1]] + 4000
crep_y = min(tracks[0].values())
cf_y = crep_y + 9950 + 6000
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
over = max(y for n in ("vrep", "vss") for y in spine_y[n]) + 1500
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

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/fesca_core.gds")
print("wrote build/gds/fesca_core.gds", top.dbbox())

# picture for the documents, generated from the GDS just written
tech = pya.Technology.technology_by_name("sg13g2")
view = pya.LayoutView()
view.load_layout("build/gds/fesca_core.gds", "sg13g2", True)
view.load_layer_props(tech.eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
box_um = top.dbbox()
width = 1200
height = round(width * box_um.height() / box_um.width())
os.makedirs("doc/img", exist_ok=True)
view.save_image("doc/img/fesca_core_layout.png", width, height)
print("wrote doc/img/fesca_core_layout.png", os.path.getsize("doc/img/fesca_core_layout.png"), "bytes")
