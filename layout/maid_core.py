# =============================================================================
# maid_core.py  drawn cores of maid, plain and quadrature
# =============================================================================
"""Writes build/layout/CELL.gds for CELL maid_core (the default) or maid_qcore.

Every device's size, its finger count (nf) included, comes from
spice/maid_lc.spice, spice/maid_bank.spice and the cell's own devices in
spice/CELL.spice. maid_qcore is maid_core's floorplan with three more rows
under the pair (coupling pair, its gate resistors and tail) and the
reference copy beside the other bias devices.
The kit's own device procedures in Magic (layout/devices.tcl) draw each
distinct device once into build/layout/; this script reads them as subcells
and only places, mirrors, wires and labels them.

Wiring plan. Devices stand in rows, each nf=1 kit cell tiled at its own
contact pitch into groups of fingers, with poly, li and met1 joining the gate
pads at both ends. A row's terminals rise (drains, top gate buses, top
plates, upper resistor heads) or fall (sources, bottom gate buses, bottom
plates, lower heads) on met2 stubs to horizontal tracks above and below the
row: met3 for the tank, switch-node and mixer nets, met1 for bias and
control nets. A net that falls from one row and rises from the next shares
one track between them. A net on tracks at more than one height has a met2
spine just outside the rows that it passes. The tank nets run on wide met5
and met4 from the coil pins to the pair; the pair's common source runs on
met4 on the axis to the tail. In maid_qcore the coupling inputs cp and cn
leave their tracks on met4 to met5 pins on the cell's sides. The script
prints the trunk's resistance and the pair's gate resistance from its own
geometry and the kit's sheet resistances.

Run with $PYTHON_EXE layout/maid_core.py [maid_qcore].
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from primitives import (OUT, PDK, PIN, ROOT, STACK, Canvas, parse, ports, seg,  # noqa: E402
                        snap, u)

LC = parse(ROOT / "spice" / "maid_lc.spice")
BANK = parse(ROOT / "spice" / "maid_bank.spice")
CELL = sys.argv[1] if len(sys.argv) > 1 else "maid_core"
OWN = parse(ROOT / "spice" / f"{CELL}.spice")
DEV = {**LC, **BANK, **OWN}

# -----------------------------------------------------------------------------
# Canvas and device cells
# -----------------------------------------------------------------------------

CANVAS = Canvas(CELL)
layout = CANVAS.layout
TOP = CANVAS.top
LI = CANVAS.layers
SPECS = CANVAS.specs
CELLS = CANVAS.cells
box = CANVAS.box
label = CANVAS.label
via = CANVAS.via
stack = CANVAS.stack
mos_cell = CANVAS.mos_cell
res_cell = CANVAS.res_cell
mim_cell = CANVAS.mim_cell
draw_devices = CANVAS.draw_devices
cell = CANVAS.cell
shapes_um = CANVAS.shapes_um


def fingers(name):
    model, nets, p = DEV[name]
    n = int(p.get("nf", 1))
    return n, p["w"] / n, p["l"]


def analyse_mos(name):
    """Strips (x, y0, y1) of met1 over diffusion, top and bottom gate pads of an nf=1 cell."""
    c = cell(name)
    diff = shapes_um(c, "diff")
    dx0, dx1 = min(s[0] for s in diff), max(s[2] for s in diff)
    dy0, dy1 = min(s[1] for s in diff), max(s[3] for s in diff)
    strips, top, bot = [], {}, {}
    for s in shapes_um(c, "met1"):
        cx, cy = (s[0] + s[2]) / 2, (s[1] + s[3]) / 2
        if s[1] < 0 < s[3] and dx0 <= cx <= dx1:
            strips.append(s)
        elif cy > 0:
            top["met1"] = s
        else:
            bot["met1"] = s
    for layer in ("poly", "li", "npc"):
        for s in shapes_um(c, layer):
            if s[1] > dy1:
                top[layer] = s
            elif s[3] < dy0:
                bot[layer] = s
    strips.sort()
    bb = c.dbbox()
    return {"strips": strips, "top": top, "bot": bot, "pitch": (strips[1][0] + strips[1][2] - strips[0][0] - strips[0][2]) / 2,
            "bbox": (bb.left, bb.bottom, bb.right, bb.top), "diff": (dx0, dy0, dx1, dy1)}


# -----------------------------------------------------------------------------
# Items: groups of fingers, resistors, capacitors
# -----------------------------------------------------------------------------


class Item:
    """Something placed in a row, with terminals that rise or fall to tracks."""

    def __init__(self, kind, **kw):
        self.kind = kind
        self.__dict__.update(kw)
        self.terms = []      # (net, x, y, up) in row coordinates after place()
        self.width = 0.0


def mos(names, count, model, w, l, d, g, s, dummy=False, pair=False, strip_nets=None, all_up=False, gate_down=False):
    """count fingers of one device (or of identical devices in parallel). all_up: every strip rises,
    and the gate leaves from the top bus's left end."""
    c = mos_cell(model, w, l)
    return Item("mos", cell=c, n=count, d=d, g=g, s=s, w=w, l=l, model=model, names=names, dummy=dummy,
                pair=pair, strip_nets=strip_nets, all_up=all_up, gate_down=gate_down)


def mos_of(names, flip=False):
    """Fingers of names (identical devices in parallel); flip draws the drain's net on the falling strips."""
    model, nets, p = DEV[names[0]]
    n, w, l = fingers(names[0])
    d, s = (nets[2], nets[0]) if flip else (nets[0], nets[2])
    return mos(names, n * len(names), model, w, l, d, nets[1], s)


def dummy_of(names):
    model, nets, p = DEV[names[0]]
    n, w, l = fingers(names[0])
    return mos([], 1, model, w, l, "vss", "vss", "vss", dummy=True)


def res_of(names, dummies=0, swap=False):
    """A resistor (or identical ones in parallel); swap draws its second terminal at the first's end."""
    model, nets, p = DEV[names[0]]
    nseg, lseg = seg(p["l"])
    if len(names) > 1:
        nseg = 1
        lseg = p["l"]
    bars = nseg * len(names) + dummies * 2
    c = res_cell(p["w"], lseg, bars)
    a, b = (nets[1], nets[0]) if swap else (nets[0], nets[1])
    return Item("res", cell=c, names=names, nseg=nseg, a=a, b=b, dummies=dummies)


def cap_of(name, tank=False, bot_up=False):
    """A MIM; bot_up brings its bottom plate up beside the top plate's tongue instead of down."""
    model, nets, p = DEV[name]
    c = mim_cell(p["w"], p["l"])
    return Item("cap", cell=c, names=[name], tnet=nets[0], bnet=nets[1], tank=tank, bot_up=bot_up)


# -----------------------------------------------------------------------------
# Drawing items
# -----------------------------------------------------------------------------

SP = 0.26   # stub width (met2)


def inst(cname, x, y, mirror=False):
    c = cell(cname)
    t = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, u(x), u(y))
    TOP.insert(db.CellInstArray(c.cell_index(), t))


def place_mos(it, x0, yc):
    """Tile nf=1 cells at their strip pitch from x0; return the right edge."""
    a = analyse_mos(it.cell)
    p = a["pitch"]
    s0 = (a["strips"][0][0] + a["strips"][0][2]) / 2
    left = a["bbox"][0]
    xs = []
    for k in range(it.n):
        cx = x0 - left + k * p
        inst(it.cell, cx, yc)
        xs.append(cx)
    strips = [xs[0] + s0 + k * p for k in range(it.n + 1)]
    # fill poly, npc and li between adjacent gate pads, and a met1 bus over the pads
    for side in ("top", "bot"):
        pads = a[side]
        for layer in ("poly", "npc", "li"):
            if layer in pads and it.n > 1:
                q = pads[layer]
                box(layer, xs[0] + q[0], yc + q[1], xs[-1] + q[2], yc + q[3])
        m = pads["met1"]
        box("met1", strips[0] - 0.13, yc + m[1], strips[-1] + 0.13, yc + m[3])
        pads["y"] = (yc + m[1], yc + m[3])
    top_y, bot_y = a["top"]["y"], a["bot"]["y"]
    nets = [it.strip_nets[k] if it.strip_nets else (it.s if k % 2 == 0 else it.d) for k in range(len(strips))]
    # Straps: where every drain is one net and every source another, a met2 strap joins the drains over the
    # upper half of the fingers and one the sources over the lower half, and only every fourth strip rises or
    # falls to a track. Fewer stubs side by side keep the coupling between drain, gate and source low.
    strap = it.n >= 2 and it.w >= 1.5 and len(set(nets[1::2])) == 1 and len(set(nets[0::2])) == 1 and not it.all_up
    if it.all_up:
        y0 = top_y[0]
        gx = strips[0] - 0.9
        box("met1", gx - 0.13, top_y[0], strips[0], top_y[1])
        box("met1", gx - 0.13, y0, gx + 0.13, y0 + 0.32)
        box("via1", gx - 0.075, y0 + 0.085, gx + 0.075, y0 + 0.235)
        box("met2", gx - 0.13, y0, gx + 0.13, y0 + 0.32)
        it.terms.append((it.g, gx, y0 + 0.16, True))
    step = 4
    seen = {True: 0, False: 0}
    count = {True: len(strips[1::2]), False: len(strips[0::2])}
    for k, sx in enumerate(strips):
        net = nets[k]
        up = k % 2 == 1 or it.all_up
        vy = yc + (it.w / 4 if up else -it.w / 4) if strap else yc
        box("met1", sx - 0.13, vy - 0.16, sx + 0.13, vy + 0.16)
        box("via1", sx - 0.075, vy - 0.075, sx + 0.075, vy + 0.075)
        box("met2", sx - 0.13, vy - 0.16, sx + 0.13, vy + 0.16)
        index = seen[up]
        seen[up] += 1
        if not strap or index % step == 0 or index == count[up] - 1:
            it.terms.append((net, sx, vy, up))
        # gate bus vias: on the top bus over falling strips; the pair's bottom buses too, under rising strips,
        # so that each of its fingers is contacted at both ends (the others' bottom buses join through the poly)
        pick = index % step == 0 or index == count[up] - 1
        if (not up) and ((it.pair and pick) or k == 0) and not it.all_up and not it.gate_down:
            y0 = top_y[0]
            box("met1", sx - 0.13, y0, sx + 0.13, y0 + 0.32)
            box("via1", sx - 0.075, y0 + 0.085, sx + 0.075, y0 + 0.235)
            box("met2", sx - 0.13, y0, sx + 0.13, y0 + 0.32)
            it.terms.append((it.g, sx, y0 + 0.16, True))
        if up and ((it.pair and pick) or (it.gate_down and k == 1)):
            y1 = bot_y[1]
            box("met1", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            box("via1", sx - 0.075, y1 - 0.235, sx + 0.075, y1 - 0.085)
            box("met2", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            it.terms.append((it.g, sx, y1 - 0.16, False))
    if strap:
        for first, sign in ((1, 1), (0, -1)):
            vy = yc + sign * it.w / 4
            box("met2", strips[first] - 0.13, vy - 0.16, strips[-1 - ((len(strips) - 1 - first) % 2)] + 0.13, vy + 0.16)
    it.top = max(top_y[1], yc + a["bbox"][3]) + 0.4
    it.bottom = min(bot_y[0], yc + a["bbox"][1]) - 0.4
    it.x0 = x0
    it.x1 = xs[-1] + a["bbox"][2]
    it.diff = (xs[0] + a["diff"][0], yc + a["diff"][1], xs[-1] + a["diff"][2], yc + a["diff"][3])
    return it.x1


def place_res(it, x0, yc):
    c = cell(it.cell)
    bb = c.dbbox()
    cx = x0 - bb.left
    inst(it.cell, cx, yc)
    heads = {}
    for s in shapes_um(c, "met1"):
        x = round((s[0] + s[2]) / 2 + cx, 3)
        heads.setdefault(x, []).append((s[0] + cx, s[1] + yc, s[2] + cx, s[3] + yc))
    xs = sorted(heads)
    bars = [sorted(heads[x], key=lambda s: s[1]) for x in xs]   # [bottom head, top head]

    def term(bar, top, net):
        h = bars[bar][1 if top else 0]
        hx = (h[0] + h[2]) / 2
        hy = h[3] - 0.3 if top else h[1] + 0.3
        box("met1", hx - 0.13, hy - 0.16, hx + 0.13, hy + 0.16)
        box("via1", hx - 0.075, hy - 0.075, hx + 0.075, hy + 0.075)
        box("met2", hx - 0.13, hy - 0.16, hx + 0.13, hy + 0.16)
        it.terms.append((net, hx, hy, top))

    k = 0
    for d in range(it.dummies):
        term(k, False, "vss"); term(k, True, "vss"); k += 1
    for dev in it.names:
        first = k
        for j in range(it.nseg - 1):
            top = j % 2 == 0
            h1, h2 = bars[k + j][1 if top else 0], bars[k + j + 1][1 if top else 0]
            yy = (h1[3] - 0.35, h1[3]) if top else (h1[1], h1[1] + 0.35)
            box("met1", h1[0], yy[0], h2[2], yy[1])
        last = k + it.nseg - 1
        term(first, False, it.a)
        term(last, it.nseg % 2 == 1, it.b)
        k += it.nseg
    for d in range(it.dummies):
        term(k, False, "vss"); term(k, True, "vss"); k += 1
    it.top = yc + bb.top + 0.4
    it.bottom = yc + bb.bottom - 0.4
    it.x0, it.x1 = x0, cx + bb.right
    return it.x1


def place_cap(it, x0, yc):
    c = cell(it.cell)
    bb = c.dbbox()
    mir = getattr(it, "mirror", False)
    cx = x0 + bb.right if mir else x0 - bb.left
    inst(it.cell, cx, yc, mir)

    def flip(s):
        return (-s[2], s[1], -s[0], s[3]) if mir else s
    m3 = max(map(flip, shapes_um(c, "met3")), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
    m4 = sorted(map(flip, shapes_um(c, "met4")), key=lambda s: -(s[2] - s[0]) * (s[3] - s[1]))
    plate, strip = m4[0], m4[1]
    it.plate = (plate[0] + cx, plate[1] + yc, plate[2] + cx, plate[3] + yc)
    it.strip = (strip[0] + cx, strip[1] + yc, strip[2] + cx, strip[3] + yc)
    it.m3 = (m3[0] + cx, m3[1] + yc, m3[2] + cx, m3[3] + yc)
    # bottom plate: met3 tongue below, via2 to a falling stub
    bx = (it.m3[0] + it.m3[2]) / 2
    if it.bot_up:
        bx = it.m3[0] + 2.0
        box("met3", bx - 1.0, it.m3[3] - 0.1, bx + 1.0, it.m3[3] + 2.5)
        via("via2", bx - 0.6, it.m3[3] + 1.6, bx + 0.6, it.m3[3] + 2.3)
        it.terms.append((it.bnet, bx, it.m3[3] + 1.95, True, 1.2))
    else:
        box("met3", bx - 1.0, it.m3[1] - 1.2, bx + 1.0, it.m3[1] + 0.1)
        via("via2", bx - 0.6, it.m3[1] - 1.1, bx + 0.6, it.m3[1] - 0.5)
        it.terms.append((it.bnet, bx, it.m3[1] - 0.8, False, 1.2))
    it.bottom = it.m3[1] - 2.2   # unrelated met3 keeps 1.2 um from a bottom plate (capm.2b)
    it.top = it.m3[3] + 0.4
    if not it.tank:
        # top plate: met4 tongue above the bottom plate, via3 and via2 to a rising stub
        tx = (it.plate[0] + it.plate[2]) / 2
        box("met4", tx - 1.0, it.plate[3] - 1.0, tx + 1.0, it.m3[3] + 2.5)
        via("via3", tx - 0.6, it.m3[3] + 1.6, tx + 0.6, it.m3[3] + 2.3)
        via("via2", tx - 0.6, it.m3[3] + 1.6, tx + 0.6, it.m3[3] + 2.3)
        it.terms.append((it.tnet, tx, it.m3[3] + 1.95, True, 1.2))
        it.top = it.m3[3] + 3.0
    it.x0, it.x1 = x0, x0 + bb.right - bb.left
    return it.x1


# -----------------------------------------------------------------------------
# Rows, tracks and spines
# -----------------------------------------------------------------------------

TRACK_W, TRACK_P = 0.4, 0.8
ROWS = []


class Row:
    def __init__(self, name, items, gap=1.5, ring=None, x_center=0.0, flip_tank=False):
        self.name, self.items, self.gap, self.ring = name, items, gap, ring
        self.flip_tank = flip_tank
        self.share_down = set()
        self.x_center = x_center


def offsets(it):
    """Height of an item above and below its centre line."""
    if it.kind == "mos":
        a = analyse_mos(it.cell)
        return a["bbox"][3] + 0.8, -a["bbox"][1] + 0.8
    bb = cell(it.cell).dbbox()
    if it.kind == "cap":
        return bb.top + (0.4 if it.tank else 3.0), -bb.bottom + 2.2
    return bb.top + 0.4, -bb.bottom + 0.4


def nets_of(it):
    """(rising nets, falling nets) of an item."""
    if it.kind == "mos":
        if it.all_up:
            return {it.d, it.s, it.g}, set()
        if it.strip_nets:
            return set(it.strip_nets[1::2]) | {it.g}, set(it.strip_nets[0::2])
        if it.gate_down:
            return {it.d}, {it.s, it.g}
        return {it.d, it.g}, {it.s} | ({it.g} if it.pair else set())
    if it.kind == "res":
        up, down = {it.b} if it.nseg % 2 == 1 else set(), {it.a} | (set() if it.nseg % 2 == 1 else {it.b})
        if it.dummies:
            up, down = up | {"vss"}, down | {"vss"}
        return up, down
    up = (set() if it.tank else {it.tnet}) | ({it.bnet} if it.bot_up else set())
    return up, (set() if it.bot_up else {it.bnet})


def row_nets(row):
    """The nets that rise and fall from a row."""
    up, down = set(), set()
    for it in row.items:
        a, b = nets_of(it)
        up |= a
        down |= b
    if row.ring:
        net = "vss" if row.ring == "p" else "vdd"
        up.add(net)
        down.add(net)
    return up, down


def place_row(row, ytop, prev=None, next_up=frozenset()):
    """Place a row with its top track nearest ytop; return it with its tracks. A net that falls from the
    row above and rises from this one shares one track between them, farthest from the row above."""
    up, down = row_nets(row)
    key = lambda n: order_key(n, row.flip_tank)
    shared = {n: prev.tracks[(n, False)] for n in up if prev is not None and n in prev.share_down}
    up = sorted(up - set(shared), key=key)
    row.share_down = down & set(next_up)
    down = sorted(down - row.share_down, key=key) + sorted(row.share_down, key=key)
    above = max(offsets(it)[0] for it in row.items)
    below = max(offsets(it)[1] for it in row.items)
    margin = 1.6 if row.ring else 0.0
    yc = ytop - 0.6 - len(up) * TRACK_P - margin - above
    total = sum(item_width(it) for it in row.items) + row.gap * (len(row.items) - 1)
    x = snap(row.x_center - total / 2)
    for it in row.items:
        {"mos": place_mos, "res": place_res, "cap": place_cap}[it.kind](it, x, yc)
        x = it.x1 + row.gap
    row.x0 = min(it.x0 for it in row.items)
    row.x1 = max(it.x1 for it in row.items)
    row.top, row.bottom = yc + above, yc - below
    row.extra = []
    if row.ring:
        m = 1.2
        row.ringbox = (row.x0 - m, yc - below - 0.4, row.x1 + m, yc + above + 0.4)
        ring(row.ringbox, row.ring)
        net = "vss" if row.ring == "p" else "vdd"
        for rx in (row.ringbox[0] + 0.8, row.ringbox[2] - 0.8):
            for yy, rising in ((row.ringbox[3], True), (row.ringbox[1], False)):
                box("met1", rx - 0.13, yy - 0.16, rx + 0.13, yy + 0.16)
                box("via1", rx - 0.075, yy - 0.075, rx + 0.075, yy + 0.075)
                box("met2", rx - 0.13, yy - 0.16, rx + 0.13, yy + 0.16)
                row.extra.append((net, rx, yy, rising))
        row.top, row.bottom = row.ringbox[3] + 0.4, row.ringbox[1] - 0.4
    row.terms = [t for it in row.items for t in it.terms] + row.extra
    row.tracks = {(net, True): y for net, y in shared.items()}
    for i, net in enumerate(up):
        row.tracks[(net, True)] = row.top + 0.6 + i * TRACK_P
    for i, net in enumerate(down):
        row.tracks[(net, False)] = row.bottom - 0.6 - i * TRACK_P
    row.ytop = row.top + 0.6 + len(up) * TRACK_P
    row.ybot = row.bottom - 0.6 - len(down) * TRACK_P
    return row


def order_key(net, flip=False):
    """Tank tracks nearest the row, tp first (tn first in a flipped row, so the two rows of the pair
    mirror each other's coupling)."""
    return (net not in ("tp", "tn"), {"tp": "tn", "tn": "tp"}.get(net, net) if flip else net)


def pre_terms(it, up):
    return []


def item_width(it):
    if it.kind == "mos":
        a = analyse_mos(it.cell)
        return (a["bbox"][2] - a["bbox"][0]) + (it.n - 1) * a["pitch"]
    bb = cell(it.cell).dbbox()
    return bb.right - bb.left


def shift_row(row, dy):
    """Not used: rows are placed where they stand."""


def ring(bx, kind):
    """A substrate (p) or n-well (n) tap ring of 0.41 um tap on the box's edge."""
    x0, y0, x1, y1 = bx
    implant = "psdm" if kind == "p" else "nsdm"
    h = 0.205
    for (a0, b0, a1, b1, horiz) in ((x0, y0, x1, y0, True), (x0, y1, x1, y1, True),
                                     (x0, y0, x0, y1, False), (x1, y0, x1, y1, False)):
        if horiz:
            tb = (a0 - h, b0 - h, a1 + h, b0 + h)
        else:
            tb = (a0 - h, b0 - h, a0 + h, b1 + h)
        box("tap", *tb)
        box(implant, tb[0] - 0.125, tb[1] - 0.125, tb[2] + 0.125, tb[3] + 0.125)
        box("li", tb[0] + 0.04, tb[1] + 0.04, tb[2] - 0.04, tb[3] - 0.04)
        box("met1", tb[0] + 0.06, tb[1] + 0.06, tb[2] - 0.06, tb[3] - 0.06)
        length = (a1 - a0) if horiz else (b1 - b0)
        for step, size, layer in ((0.34, 0.17, "licon"), (0.36, 0.17, "mcon")):
            n = int((length - 1.2) / step)
            start = (a0 if horiz else b0) + (length - (n - 1) * step) / 2
            for i in range(n):
                c = start + i * step
                if horiz:
                    box(layer, c - size / 2, b0 - size / 2, c + size / 2, b0 + size / 2)
                else:
                    box(layer, a0 - size / 2, c - size / 2, a0 + size / 2, c + size / 2)
    if kind == "n":
        box("nwell", x0 - h - 0.3, y0 - h - 0.3, x1 + h + 0.3, y1 + h + 0.3)


def check_stubs(rows):
    """The first row whose stubs would touch another net's stubs from the row above, through a shared
    track (that row then gets tracks of its own); stop on any other touch, which is a slip in the floorplan."""
    stubs = []
    for k, r in enumerate(rows):
        for t in r.terms:
            ty = r.tracks[(t[0], t[3])]
            tw = t[4] if len(t) > 4 else SP
            stubs.append((t[1] - tw / 2, t[1] + tw / 2, min(t[2], ty), max(t[2], ty), t[0], k))
    stubs.sort()
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if b[0] > a[1] + 0.15:
                break
            if a[4] != b[4] and b[2] < a[3] + 0.15 and a[2] < b[3] + 0.15:
                if abs(a[5] - b[5]) == 1:
                    return max(a[5], b[5])
                sys.exit(f"{CELL}: stubs of {a[4]} and {b[4]} meet near x {a[0]:.2f}, y {a[2]:.2f}..{a[3]:.2f}")
    return None


def group_ring(rows, pad=3.2):
    """One substrate ring around a group of rows and their tracks; tied to vss where vss tracks cross it."""
    x0 = min(r.x0 for r in rows) - pad
    x1 = max(r.x1 for r in rows) + pad
    y1 = rows[0].ytop + 0.3
    y0 = rows[-1].ybot - 0.3
    ring((x0, y0, x1, y1), "p")
    return (x0, y0, x1, y1)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------


def similar(prefix):
    return sorted(n for n in DEV if re.fullmatch(prefix, n))


def plan():
    rows = []
    # tank capacitors, tn side mirrored: the mixer's coupling capacitors and their bias resistors nearest the
    # axis, over the mixer in the switch row, then the bank from bit 3 outwards
    left = [cap_of(f"XC{i}p", True) for i in range(4)] + [res_of(["XRmd"]), cap_of("XCmp", True)]
    right = [cap_of("XCmn", True), res_of(["XRms"])] + [cap_of(f"XC{i}n", True) for i in reversed(range(4))]
    for it in right:
        it.mirror = True
    fixed = [cap_of(k, True) for k in similar(r"XCfix\w*")]
    fixed.sort(key=lambda it: it.tnet != "tp")
    for it in fixed[1:]:
        it.mirror = True
    # the mixer's gate capacitor and bias resistor on the axis, between the fixed capacitor's halves, right over
    # the mixer: mg stays in one channel
    rows.append(Row("caps", left + fixed[:1] + [res_of(["XRmg"], swap=True), cap_of("XCmg")] + fixed[1:] + right,
                    gap=1.6))
    # bank switches in one row under the capacitors: pull-downs of the tp half on the left, of the tn half on
    # the right, mirrored; the switches between them with bit 3 on the axis
    pulls = [mos_of([f"XM{i}a"]) for i in range(4)] + [mos_of([f"XM{i}c"]) for i in reversed(range(4))]
    halves = []
    for i in range(4):
        model, nets, p = DEV[f"XM{i}s"]
        n, w, l = fingers(f"XM{i}s")
        # each switch in two mirrored halves: the tp half's node a rises on the left, the tn half's node c on the right
        halves.append((mos([f"XM{i}s"], n // 2, model, w, l, nets[0], nets[1], nets[2]),
                       mos([f"XM{i}s"], n - n // 2, model, w, l, nets[2], nets[1], nets[0])))
    switches = [h[0] for h in halves] + [h[1] for h in reversed(halves)]
    # the mixing device in two mirrored halves (md rising on the left, ms on the right), with a dummy at each
    # outer end, in the switch row under its coupling capacitors: md and ms stay within one channel
    mix = similar(r"XMx\d+")
    model, nets, p = DEV[mix[0]]
    n, w, l = fingers(mix[0])
    total = n * len(mix)
    mix_l = mos(mix, total // 2, model, w, l, nets[0], nets[1], nets[2])
    mix_r = mos(mix, total - total // 2, model, w, l, nets[2], nets[1], nets[0])
    rows.append(Row("switch", pulls[:4] + [dummy_of(mix), mix_l] + switches + [mix_r, dummy_of(mix)] + pulls[4:],
                    ring="p", gap=1.5))
    # cross-coupled pair: ABBA over BAAB, a dummy at each row end
    model, nets, p = DEV["XMp"]
    n, w, l = fingers("XMp")

    def grp(name, k):
        m, nn, _ = DEV[name]
        return mos([name], k, m, w, l, nn[0], nn[1], nn[2], pair=True)

    def dm():
        return mos([], 1, model, w, l, "vss", "vss", "vss", dummy=True)
    h = n // 2
    q = h // 2
    rows.append(Row("pair1", [dm(), grp("XMp", q), grp("XMn", h), grp("XMp", h - q), dm()], ring="p", gap=0.5))
    h2 = n - h
    q2 = h2 // 2
    rows.append(Row("pair2", [dm(), grp("XMn", q2), grp("XMp", h2), grp("XMn", h2 - q2), dm()], ring="p", gap=0.5,
                    flip_tank=True))
    # tail units and injection fingers, with dummies
    tail = similar(r"XT\d+")
    inj = similar(r"XI\d+")
    fingers_inj = mos_of(inj)
    fingers_inj.gate_down = True     # tg falls to the channel that it shares with its capacitor below
    rows.append(Row("tail", [dummy_of(tail), mos_of(tail), dummy_of(tail), dummy_of(inj), fingers_inj, dummy_of(inj)],
                    ring="p", gap=0.6))
    rows.append(Row("enable", [mos_of(["XMenr"]), mos_of(["XMen"]), mos_of(["XMeni"])], ring="p", gap=2.0))
    # the tail's injection capacitor and gate resistor under the tail: tg and iinj stay short
    rows.append(Row("injcaps", [cap_of("XCtg", bot_up=True), res_of(["XRtg"])], gap=3.0))
    bias = [mos_of(["XMref"]), mos_of(["XMcopy"]), mos_of(["XMnb"]), mos_of(["XMni"]), mos_of(["XMsink"]),
            mos_of(["XMrep"])]
    mirrors = [pmos_mirror(["XMpd", "XMpm", "XMpi"])]
    if "XMro" in DEV:
        # the reference copy: rp falls from the bias row to the channel that the PMOS row's rp rises to
        bias.insert(2, mos_of(["XMro"], flip=True))
        mirrors.append(pmos_mirror(["XMrd", "XMrm"]))
    rows.append(Row("bias", bias, ring="p", gap=2.0))
    rows.append(Row("pmos", mirrors, ring="n"))
    rows.append(Row("bankp", [mos_of([f"XM{i}p"]) for i in range(4)], gap=2.5, ring="n"))
    rs = similar(r"XRs\d+")
    rows.append(Row("res1", [res_of(rs, dummies=1)] + [res_of([k]) for k in
                             ("XRnb", "XRlink", "XRmt", "XRmb")], gap=1.5))
    # the bank's dividers: the tp half's legs on the left, the tn half's mirrored on the right
    rows.append(Row("res2", [res_of([f"XR{i}{s}"]) for i in range(4) for s in ("da", "ua")]
                    + [res_of([f"XR{i}{s}"]) for i in reversed(range(4)) for s in ("uc", "dc")], gap=1.2))
    rows.append(Row("mim", [cap_of(k) for k in ("XCvbn", "XCnb", "XCni", "XCvms", "XCvmb")], gap=2.0))
    if "XMcp" in DEV:
        rows += coupling_rows()

    # below the tail: its resistors, then the bank's dividers (short switch-node spines), then the bias
    order = ["caps", "switch", "pair1", "pair2", "couple", "cgate", "tail", "injcaps", "enable", "res1", "res2",
             "bankp", "bias", "pmos", "mim"]
    named = {r.name: r for r in rows}
    return [named[k] for k in order if k in named]


def pmos_mirror(names):
    """PMOS mirror devices with one gate as one group of fingers in an n-well row, drains interleaved."""
    model, nets, p = DEV[names[0]]
    n, w, l = fingers(names[0])
    drains = [DEV[k][1][0] for k in names]
    if n % 4 == 0:
        pattern = (drains + drains[::-1]) * (n // 4)
    else:
        pattern = sum(([d] * ((n + 1) // 2) for d in drains), [])
    nf = 2 * len(pattern)
    strips = []
    for k in range(nf + 1):
        strips.append("vdd" if k % 2 == 0 else pattern[k // 2])
    return mos(names, nf, model, w, l, None, nets[1], "vdd", strip_nets=strips)


def coupling_rows():
    """Coupling pair under the cross-coupled pair, then its gate resistors, tail and enable."""
    model, nets, p = DEV["XMcp"]
    n, w, l = fingers("XMcp")

    def grp(name, k):
        m, nn, _ = DEV[name]
        return mos([name], k, m, w, l, nn[0], nn[1], nn[2], gate_down=True)

    def dm():
        return mos([], 1, model, w, l, "vss", "vss", "vss", dummy=True)
    # ABBA in one row: the drains rise to the tank channels shared with pair2's gates, and gp, gn and qs fall
    # to the channels that the row below rises to
    h = n // 2
    couple = Row("couple", [dm(), grp("XMcp", h), grp("XMcn", n), grp("XMcp", n - h), dm()], ring="p", gap=0.5)
    # Gate resistors at the ends (cp left, cn right), the tail, its enable and qb's filter between them. The row
    # sits 2 um right of the axis, so that the met4 of cs passes in the gap before XCqb's top plate.
    cgate = Row("cgate", [res_of(["XRgp"]), res_of(["XRqb"]), mos_of(["XMqt"]), mos_of(["XMqe"], flip=True),
                          cap_of("XCqb"), res_of(["XRgn"])], ring="p", gap=2.0, x_center=2.0)
    return [couple, cgate]


RF = {"tp", "tn", "cs", "md", "ms", "a0", "a1", "a2", "a3", "c0", "c1", "c2", "c3", "cp", "cn", "qs"}


def track_layer(net):
    """Tank, switch-node and mixer nets run on met3; bias and control nets on met1 (spines on met2)."""
    return "met3" if net in RF else "met1"


def trunk_r(g, width, temp, k=None):
    """Resistance a side from the coil pin to the pair, in ohm, from the drawn geometry: the pin band (met5),
    the trunk on met5 alone past the capacitor row, then met5 over met4 down to the pair. The pair draws its
    current evenly from its tank tracks, spread over g["span"]; an even draw along a line sees a third of
    that line's resistance."""
    k = k or kit_params()
    r5, r4 = at(k, "m5", temp), at(k, "m4", temp)
    both = 1 / (1 / r5 + 1 / r4)
    parts = {"pin band": r5 * g["band"] / g["pin_w"],
             "met5 past the capacitors": r5 * g["m5_only"] / width,
             "met5 and met4 to the pair": both * g["to_pair"] / width,
             "along the pair (a third)": both * g["span"] / width / 3}
    return sum(parts.values()), parts


def trunk_width(g, budget=0.045):
    """The narrowest trunk that keeps a side within budget at 125 C (the limit is 0.05 ohm)."""
    k = kit_params()
    width = 10.0
    while trunk_r(g, width, 125, k)[0] > budget and width < 150:
        width += 1.0
    return width


PORTS = ports(ROOT / "spice" / f"{CELL}.spice", CELL)
LEFT = {"vss", "iref", "vbn", "b0", "b1", "b2", "b3", "h0", "h1", "h2", "h3", "md", "mg", "vmb", "nb", "ni",
        "pg", "ts", "a0", "a1", "a2", "a3", "irefo"}
SPINED = {"vdd", "irefo"}        # on a spine even with a single track, so the pin reaches the cell's edge
EDGE = {"cp": -1, "cn": 1}      # coupling inputs: met5 pins on the cell's sides, level with their track
TRUNK_W = 24.0


def build():
    alone = set()               # rows that share no track with the row above
    while True:
        TOP.clear()
        rows = plan()
        # every cell that the rows use is known: draw them
        draw_devices()
        band = 9.0                  # top band with the coil pins
        y = -band
        for i, r in enumerate(rows):
            nxt = row_nets(rows[i + 1])[0] if i + 1 < len(rows) and i + 1 not in alone else set()
            place_row(r, y, rows[i - 1] if i else None, nxt)
            y = r.ybot - 1.5
        clash = check_stubs(rows)
        if clash is None:
            break
        alone.add(clash)
    caps, sw, pair = rows[0], rows[1:2], rows[2:4]
    # tank trunk geometry: beside the switches and the pair, wide enough for its resistance budget
    xin = max(max(abs(r.x0), abs(r.x1)) for r in sw + pair) + 3.0
    tank_y = [r.tracks[(k, d)] for r in pair for (k, d) in r.tracks if k in ("tp", "tn")]
    # the trunks also reach the coupling pair's drains under the pair
    low = min(tank_y + [r.tracks[(k, d)] for r in rows if r.name == "couple"
                        for (k, d) in r.tracks if k in ("tp", "tn")]) - 1.0
    xpin = caps.x0
    geo = {"band": 9.0, "pin_w": -2.6 - xpin, "m5_only": caps.top - (caps.bottom - 0.3),
           "to_pair": (caps.bottom - 0.3) - max(tank_y), "span": max(tank_y) - min(tank_y)}
    width = trunk_width(geo)
    trunk = {"tp": (-xin - width, -xin), "tn": (xin, xin + width)}
    nring = bring = (0, 0, 0, 0)
    # tracks
    spine_nets = {}
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            spine_nets.setdefault(net, set()).add(r.name)
    # Each spine stands just outside the rows that it passes, so that tracks stay short: nets in turn, longest
    # first, each at the first place on its side clear of the rows and the trunk over its height and of the
    # spines already placed there.
    bottom = y - 2.0
    vtop = ctop_estimate = 0.0
    ranges = {}
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            lo_hi = ranges.setdefault(net, [ty, ty])
            lo_hi[0], lo_hi[1] = min(lo_hi[0], ty), max(lo_hi[1], ty)
    spines, placed = {}, {-1: [], 1: []}
    heights = {}
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            heights.setdefault(net, set()).add(round(ty, 3))
    wanted = [n for n in ranges if n not in ("tp", "tn", "cs") and n not in EDGE
              and (len(heights[n]) > 1 or n in SPINED)]
    for net in sorted(wanted, key=lambda n: ranges[n][0] - ranges[n][1]):
        y0, y1 = ranges[net]
        if net in PORTS:
            y0 = bottom
        if net == "vdd":
            y1 = -1.0
        side = -1 if net in LEFT else 1
        clear = max([max(abs(r.x0), abs(r.x1)) for r in rows if r.ybot - 1.0 < y1 and r.ytop + 1.0 > y0]
                    + [xin + width if low - 1.0 < y1 and y0 < caps.ybot + 1.0 else 0.0])
        x = clear + 2.0
        while any(abs(x - px) < TRACK_P - 1e-6 and py0 - 1.0 < y1 and y0 < py1 + 1.0 for px, py0, py1 in placed[side]):
            x += TRACK_P
        placed[side].append((x, y0, y1))
        spines[net] = side * x
    reach = {}
    landings = {}
    labelled = set()
    edges = {}
    # a track shared by two rows spans the terminals of both
    span = {}
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            for t in r.terms:
                if t[0] == net and t[3] == upw:
                    span.setdefault((net, round(ty, 3)), []).append(t[1])
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            xs = [t[1] for t in r.terms if t[0] == net and t[3] == upw]
            if not xs:
                continue
            lo, hi = min(span[(net, round(ty, 3))]), max(span[(net, round(ty, 3))])
            tl = track_layer(net)
            tv = "via2" if tl == "met3" else "via1"
            if net in spines:
                lo, hi = min(lo, spines[net]), max(hi, spines[net])
                reach.setdefault(net, []).append(ty)
                via(tv, spines[net] - 0.1, ty - 0.1, spines[net] + 0.1, ty + 0.1)
            elif net in trunk:
                lo, hi = min(lo, trunk[net][0] + 0.5), max(hi, trunk[net][1] - 0.5)
                tx = trunk[net]
                via("via3", tx[0] + 0.5, ty - 0.1, tx[1] - 0.5, ty + 0.1)
            elif net in EDGE:
                # room beyond the stubs for the vias up to the pin's met4
                if EDGE[net] < 0:
                    lo -= 2.0
                    edges[net] = (lo, ty)
                else:
                    hi += 2.0
                    edges[net] = (hi, ty)
            elif net == "cs":
                lo, hi = min(lo, -0.5), max(hi, 0.5)
                reach.setdefault("cs", []).append(ty)
                via("via3", -0.4, ty - 0.1, 0.4, ty + 0.1)
            box(tl, lo - 0.25, ty - TRACK_W / 2, hi + 0.25, ty + TRACK_W / 2)
            if net in PORTS and net not in spines and net not in trunk and net not in EDGE and net not in labelled:
                label(tl, net, lo, ty)        # a port with a single track is labelled on it
                labelled.add(net)
            for t in r.terms:
                if t[0] != net or t[3] != upw:
                    continue
                tw = t[4] if len(t) > 4 else SP
                box("met2", t[1] - tw / 2, min(t[2], ty), t[1] + tw / 2, max(t[2], ty))
                landings.setdefault((tv, round(ty, 3), net), []).append((t[1] - tw / 2, t[1] + tw / 2))
            # the group ring meets its vss tracks
            if net == "vss":
                for bx in (nring, bring):
                    if bx[1] < ty < bx[3]:
                        for rx in (bx[0], bx[2]):
                            if lo - 0.25 < rx < hi + 0.25:
                                via("via1", rx - 0.075, ty - 0.075, rx + 0.075, ty + 0.075)
                                via("via2", rx - 0.1, ty - 0.1, rx + 0.1, ty + 0.1)
    # where stubs land on a track: stubs that come near each other (from the rows on either side of a shared
    # track) land together, on one strip of met2 and one array of vias
    for (tv, ty, net), spans in landings.items():
        spans.sort()
        merged = [list(spans[0])]
        for s in spans[1:]:
            if s[0] < merged[-1][1] + 0.4:
                merged[-1][1] = max(merged[-1][1], s[1])
            else:
                merged.append(list(s))
        for x0, x1 in merged:
            box("met2", x0, ty - 0.16, x1, ty + 0.16)
            via(tv, x0 + 0.05, ty - 0.075, x1 - 0.05, ty + 0.075)
    # cs on the axis, met4
    ys = reach.pop("cs")
    box("met4", -0.6, min(ys) - 0.3, 0.6, max(ys) + 0.3)
    for r in rows[1:]:
        for it in r.items:
            if it.kind == "cap" and it.x0 < 1.0 and it.x1 > -1.0 and it.bottom < max(ys) and it.top > min(ys):
                sys.exit(f"{CELL}: the met4 of cs on the axis crosses {it.names[0]}'s top plate in row {r.name}")
    # tank: met5 plates over the capacitors, trunk on met5 and met4 down to the pair
    ctop = caps.top
    tanks = [it for it in caps.items if it.kind == "cap" and it.tank]
    plates = {"tp": [], "tn": []}
    for it in tanks:
        net = it.tnet
        p = it.plate
        via("via4", p[0] + 0.6, p[1] + 0.6, p[2] - 0.6, p[3] - 0.6)
        plates[net].append(p)
    ytop = 0.0
    extent = {}
    for net in ("tp", "tn"):
        x0 = min(p[0] for p in plates[net])
        x1 = max(p[2] for p in plates[net])
        extent[net] = (x0, x1)
    assert extent["tn"][0] - extent["tp"][1] >= 1.6, extent
    pin_gap = 1.0 + 1.6
    for net, sign in (("tp", -1), ("tn", 1)):
        x0, x1 = extent[net]
        cy0 = min(p[1] for p in plates[net])
        # met5 only over the top plates, joined by a band along the row's top edge, so that little of
        # it lies over the bottom plates' margins
        for p in plates[net]:
            box("met5", p[0], p[1], p[2], ctop)
        box("met5", x0, ctop - 3.0, x1, ctop)
        # pin band
        if sign < 0:
            box("met5", x0, ctop, -pin_gap, ytop)
            px = (x0 - pin_gap) / 2
        else:
            box("met5", pin_gap, ctop, x1, ytop)
            px = (x1 + pin_gap) / 2
        label("met5", net, px, ytop - 1.0)
        tx0, tx1 = trunk[net]
        # over the capacitor row the trunk takes in any top plate's met5 that it would come too near
        m0, m1 = tx0, tx1
        for p in sorted(plates[net]):
            if p[0] < m1 + 1.6 and p[2] > m0 - 1.6:
                m0, m1 = min(m0, p[0]), max(m1, p[2])
        box("met5", tx0, low, tx1, caps.bottom)
        box("met5", m0, caps.bottom - 0.3, m1, ctop)
        box("met4", tx0, low, tx1, caps.bottom - 0.3)
        ny = int((caps.bottom - low - 2.0) / 3.2)
        for j in range(ny):
            yy = low + 1.0 + j * 3.2
            via("via4", tx0 + 0.6, yy, tx1 - 0.6, yy + 0.8)
    # vdd pin at the top centre, joined by met4 to the vdd spine on the right edge
    vy0 = ctop + 1.6
    box("met5", -1.0, vy0, 1.0, ytop)
    label("met5", "vdd", 0.0, ytop - 1.0)
    via("via4", -0.4, vy0 + 0.4, 0.4, ytop - 0.4)
    box("met4", -0.6, vy0 + 0.2, spines["vdd"] + 0.6, vy0 + 1.4)
    via("via3", spines["vdd"] - 0.2, vy0 + 0.4, spines["vdd"] + 0.2, vy0 + 1.2)
    via("via2", spines["vdd"] - 0.2, vy0 + 0.4, spines["vdd"] + 0.2, vy0 + 1.2)
    reach.setdefault("vdd", []).append(vy0 + 0.8)
    # spines
    for net, x in spines.items():
        ys = reach.get(net, [])
        if not ys:
            continue
        y0, y1 = min(ys), max(ys)
        if net in PORTS:
            y0 = min(y0, y - 2.0)
        box("met2", x - 0.2, y0 - 0.3, x + 0.2, y1 + 0.3)
        if net in PORTS:
            label("met2", net, x, y0)
    # coupling inputs: met4 from the track's end to a met5 pin level with the outermost spine
    outer = max([abs(x) + 0.2 for x in spines.values()] + [max(abs(r.x0), abs(r.x1)) for r in rows])
    for net, (xt, ty) in edges.items():
        side = EDGE[net]
        via("via3", xt - 0.5, ty - 0.1, xt + 0.5, ty + 0.1)
        box("met4", side * outer, ty - 0.6, xt - side * 0.6, ty + 0.6)
        px = side * (outer - 1.5)
        via("via4", px - 1.2, ty - 1.2, px + 1.2, ty + 1.2)
        label("met5", net, px, ty)
    geo["width"] = width
    return rows, trunk, low, extent, ctop, caps, geo


# -----------------------------------------------------------------------------
# Resistances from the drawn geometry, with the kit's sheet resistances
# -----------------------------------------------------------------------------


def kit_params():
    text = (PDK / "libs.tech/ngspice/r+c/res_typical__cap_typical.spice").read_text()
    text += (PDK / "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice").read_text()
    values = {}
    for k, v in re.findall(r"\b(r[a-z0-9_]+|tc[12]r[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", text):
        values.setdefault(k, float(v))
    return values


def at(values, name, temp, tc=None):
    """Sheet resistance r<name> at temp, with the model's tc1r/tc2r (tnom 30 C)."""
    dt = temp - 30.0
    tc = tc or name
    return values[f"r{name}"] * (1 + values[f"tc1r{tc}"] * dt + values[f"tc2r{tc}"] * dt * dt)


def report(g):
    k = kit_params()
    for temp in (27, 125):
        total, parts = trunk_r(g, g["width"], temp, k)
        print(f"trunk resistance a side at {temp} C: {total:.4f} ohm, {g['width']:.0f} um wide on met5 and met4 ("
              + ", ".join(f"{name} {value:.4f}" for name, value in parts.items()) + ")")
    model, nets, p = DEV["XMp"]
    n, w, l = fingers("XMp")
    for temp in (27, 125):
        rp = at(k, "p1", temp, "sgpu")   # poly: res_generic_po takes rp1 with tc1rsgpu
        end = rp * w / l
        print(f"pair gate resistance a finger at {temp} C: {end / 12:.1f} ohm effective, contacted at both ends "
              f"({end:.0f} ohm end to end, w {w:g} um, l {l:g} um, {n} fingers a device)")


def main():
    rows, trunk, low, extent, ctop, caps, geo = build()
    box_all = TOP.dbbox()
    out = OUT / f"{CELL}.gds"
    layout.write(str(out))
    print(f"wrote {out.relative_to(ROOT)}: {box_all.width():.1f} x {box_all.height():.1f} um, "
          f"{box_all.width() * box_all.height():.0f} um2")
    report(geo)


if __name__ == "__main__":
    main()
