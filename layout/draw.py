"""Drawing helpers shared by the layout scripts: kit layers, PCell placement, vias, and rows of
devices with their rails, ties and drops into a Metal3 channel."""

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
# NMOS rows of fingers up to 4 and 8 um wide take their rails higher (styles n4 and n8).
TIE = {"n": (1900, 2900), "p": (1250, 2250), "wide": (2700, 3200), "n4": (4900, 5900), "n8": (8900, 9900)}
ROW_TOP = {"n": 3140, "p": 2490, "wide": 3200, "n4": 6140, "n8": 10140}
FIRST_TRACK = -1200  # the channel's first track under the row

ly = pya.Layout()
ly.dbu = 1.0 / NM
ly.technology_name = "sg13g2"
layer = {name: ly.layer(*ln) for name, ln in LAYERS.items()}
target = None  # the cell that box() and pcell() draw in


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


def place_row(top, rows, tracks, row, names, dx=0):
    """Place a built row over the last one, moved right by dx, with a channel under it of one Metal3
    track for each of `names`, in that order from the top, and drop the row's nets to their tracks."""
    if rows:
        last = rows[-1]
        row.y = last.y + ROW_TOP[last.style] + 600 - FIRST_TRACK + (len(names) - 1) * TRACK
    top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(dx, row.y)))
    row.drops = [(n, x + dx, yd + row.y) for n, x, yd in row.drops]
    track = {n: row.y + FIRST_TRACK - k * TRACK for k, n in enumerate(names)}
    for n, x, yd in row.drops:
        vwire("m2", x, track[n] - END, yd + END)
        square("via2", x, track[n], VIA // 2)
    rows.append(row)
    tracks.append(track)


def run_channels(rows, tracks, spine_x, spine_y, sensitive=()):
    """Each track from its drops to its net's spine, where the net has one, and each rail to its spine.
    A track named NET#N with no drops is a shield, from 1 um left of the sensitive nets' drops."""
    for k, r in enumerate(rows):
        xs = {}
        for n, x, _ in r.drops:
            xs.setdefault(n, []).append(x)
        for t, ty in tracks[k].items():
            n = t.split("#")[0]
            if t in xs:
                x1, x2 = min(xs[t]) - END, max(xs[t]) + END
            else:
                x1, x2 = min(x for s in sensitive for x in xs.get(s, [])) - 1000, 0
            if n in spine_x:
                x2 = spine_x[n] + END
                square("via3", spine_x[n], ty, VIA // 2)
                spine_y[n].append(ty)
            hwire("m3", ty, x1, max(x2, x1 + 1000))
        rail = TIE[r.style]
        ry = r.y + (rail[0] + rail[1]) // 2
        box("m1", -400, r.y + rail[0], spine_x[r.rail] + 400, r.y + rail[1])
        stack(spine_x[r.rail], ry, 1, 4)
        spine_y[r.rail].append(ry)


def save(cell, picture_width=1200):
    """Write build/gds/CELL.gds and its picture doc/img/CELL_layout.png, generated from that GDS."""
    name = cell.name
    gds = f"build/gds/{name}.gds"
    os.makedirs("build/gds", exist_ok=True)
    ly.write(gds)
    print("wrote", gds, cell.dbbox())
    tech = pya.Technology.technology_by_name("sg13g2")
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2", True)
    view.load_layer_props(tech.eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    box_um = cell.dbbox()
    height = round(picture_width * box_um.height() / box_um.width())
    png = f"doc/img/{name}_layout.png"
    os.makedirs("doc/img", exist_ok=True)
    view.save_image(png, picture_width, height)
    print("wrote", png, os.path.getsize(png), "bytes")


def label(name, layer_name, x, y):
    """A port's label on metal, in the cell that box() draws in."""
    target.shapes(ly.layer(*LABEL[layer_name])).insert(pya.Text(name, pya.Trans(x, y)))


def dummy(row, w, l, net):
    """A dummy finger with every terminal on `net` (the rail, or an island's well)."""
    return row.device(w, l, 1, net, net, net)
