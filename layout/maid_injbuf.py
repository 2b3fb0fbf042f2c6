# =============================================================================
# maid_injbuf.py  drawn injection buffer
# =============================================================================
"""Writes build/layout/maid_injbuf.gds. Run with $PYTHON_EXE layout/maid_injbuf.py.

Every size comes from spice/maid_injbuf.spice. Devices stand in rows of nf=1
kit cells tiled at their contact pitch, and each row's terminals rise or
fall on met2 stubs to horizontal tracks (met3 for the signal path, met1 for
bias and control), with met2 spines outside the rows for nets on tracks at
more than one height. The floorplan is mirror-symmetric about a vertical
axis: the iinj half on the left, the vinj half on the right.
"""

import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from primitives import RES_SUFFIX, ROOT, Canvas, fmt, parse, ports, seg, snap, u  # noqa: E402

CELL = "maid_injbuf"
DEV = parse(ROOT / "spice" / f"{CELL}.spice")
PORTS = ports(ROOT / "spice" / f"{CELL}.spice", CELL)

# Longest drawn finger. The kit's MOS model has no gate resistance, and a
# 19 um lvt finger contacted at both ends has about 0.5 kohm of poly behind
# 35 fF of gate, a pole near 9 GHz, so wider devices are split.
FINGER_MAX = 10.0

# The neutralising devices are split finer: every strip is the output's, and fine fingers leave the
# fewest end strips on it.
SHORTED_MAX = 3.0

# -----------------------------------------------------------------------------
# Canvas and device cells
# -----------------------------------------------------------------------------

CANVAS = Canvas(CELL)
layout = CANVAS.layout
TOP = CANVAS.top
box = CANVAS.box
label = CANVAS.label
via = CANVAS.via
mos_cell = CANVAS.mos_cell
mim_cell = CANVAS.mim_cell
draw_devices = CANVAS.draw_devices
cell = CANVAS.cell
shapes_um = CANVAS.shapes_um


def fingers(name, even=False, longest=FINGER_MAX):
    model, nets, p = DEV[name]
    n = int(p.get("nf", 1))
    n *= max(1, math.ceil(p["w"] / n / longest - 1e-9))
    n += n % 2 if even else 0
    return n, p["w"] / n, p["l"]


def res_cell(w, l, nx):
    """A res_high_po cell. The kit's procedures are named after its five widths, and a resistor of any
    other width is drawn by the procedure of the next narrower one; Magic extracts it as the plain
    res_high_po with its drawn width."""
    kit = max(k for k in RES_SUFFIX if k <= w + 1e-6)
    if abs(kit - w) < 1e-6:
        return CANVAS.res_cell(w, l, nx)
    name = f"res_w{fmt(w)}_l{fmt(l)}_x{nx}"
    CANVAS.specs[name] = (f"sky130_fd_pr__res_high_po_{RES_SUFFIX[kit]}", f"w {w:.3f} l {l:.3f} nx {nx} guard 0")
    return name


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


def mos(names, count, model, w, l, d, g, s, dummy=False, pair=False, strip_nets=None, tied=False):
    """count fingers of one device (or of identical devices in parallel). pair: the gate falls from both
    buses. tied: source and drain are one net, whose strips join on a met2 strap and rise on one stub,
    and the gate falls from the bottom bus."""
    c = mos_cell(model, w, l)
    return Item("mos", cell=c, n=count, d=d, g=g, s=s, w=w, l=l, model=model, names=names, dummy=dummy,
                pair=pair, strip_nets=strip_nets, tied=tied)


def mos_of(names):
    """Fingers of names (identical devices in parallel)."""
    model, nets, p = DEV[names[0]]
    n, w, l = fingers(names[0])
    d, s = nets[0], nets[2]
    return mos(names, n * len(names), model, w, l, d, nets[1], s)


def dummy_of(names, below=False):
    """An end dummy; below: every terminal falls."""
    model, nets, p = DEV[names[0]]
    n, w, l = fingers(names[0])
    it = mos([], 1, model, w, l, "vss", "vss", "vss", dummy=True)
    it.below = below
    return it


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


def cap_of(name, bot_up=False):
    """A MIM; bot_up brings its bottom plate up beside the top plate's tongue instead of down."""
    model, nets, p = DEV[name]
    c = mim_cell(p["w"], p["l"])
    return Item("cap", cell=c, names=[name], tnet=nets[0], bnet=nets[1], bot_up=bot_up)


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
    strap = it.n >= 2 and it.w >= 1.5 and len(set(nets[1::2])) == 1 and len(set(nets[0::2])) == 1 and not it.tied
    if it.pair:
        # the top gate bus falls beside the fingers to the gate's track below the row
        y0 = top_y[0]
        gx = strips[0] - 0.9
        box("met1", gx - 0.13, top_y[0], strips[0], top_y[1])
        box("met1", gx - 0.13, y0, gx + 0.13, y0 + 0.32)
        box("via1", gx - 0.075, y0 + 0.085, gx + 0.075, y0 + 0.235)
        box("met2", gx - 0.13, y0, gx + 0.13, y0 + 0.32)
        it.terms.append((it.g, gx, y0 + 0.16, False))
    if it.tied:
        y1 = bot_y[1]
        sx = strips[len(strips) // 2]
        box("met1", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
        box("via1", sx - 0.075, y1 - 0.235, sx + 0.075, y1 - 0.085)
        box("met2", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
        it.terms.append((it.g, sx, y1 - 0.16, False))
    step = 4
    seen = {True: 0, False: 0}
    count = {True: len(strips[1::2]), False: len(strips[0::2])}
    for k, sx in enumerate(strips):
        net = nets[k]
        up = (k % 2 == 1 or it.tied) and not getattr(it, "below", False)
        vy = snap(yc + (it.w / 4 if up else -it.w / 4)) if strap else yc
        box("met1", sx - 0.13, vy - 0.16, sx + 0.13, vy + 0.16)
        box("via1", sx - 0.075, vy - 0.075, sx + 0.075, vy + 0.075)
        box("met2", sx - 0.13, vy - 0.16, sx + 0.13, vy + 0.16)
        index = seen[up]
        seen[up] += 1
        if it.tied:
            if k == len(strips) // 2:
                it.terms.append((net, sx, vy, up))
        elif not strap or index % step == 0 or index == count[up] - 1:
            it.terms.append((net, sx, vy, up))
        # gate bus vias: the others' on the top bus over the first strip (their bottom buses join through the
        # poly); the pair's on the bottom bus under rising strips, with its top bus joined beside the fingers,
        # so that each of its fingers is contacted at both ends
        pick = index % step == 0 or index == count[up] - 1
        if getattr(it, "below", False) and k == 0:
            y1 = bot_y[1]
            box("met1", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            box("via1", sx - 0.075, y1 - 0.235, sx + 0.075, y1 - 0.085)
            box("met2", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            it.terms.append((it.g, sx, y1 - 0.16, False))
        elif (not up) and k == 0 and not it.pair and not it.tied:
            y0 = top_y[0]
            box("met1", sx - 0.13, y0, sx + 0.13, y0 + 0.32)
            box("via1", sx - 0.075, y0 + 0.085, sx + 0.075, y0 + 0.235)
            box("met2", sx - 0.13, y0, sx + 0.13, y0 + 0.32)
            it.terms.append((it.g, sx, y0 + 0.16, True))
        if up and it.pair and pick:
            y1 = bot_y[1]
            box("met1", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            box("via1", sx - 0.075, y1 - 0.235, sx + 0.075, y1 - 0.085)
            box("met2", sx - 0.13, y1 - 0.32, sx + 0.13, y1)
            it.terms.append((it.g, sx, y1 - 0.16, False))
    if it.tied:
        box("met2", strips[0] - 0.13, yc - 0.16, strips[-1] + 0.13, yc + 0.16)
    if strap:
        for first, sign in ((1, 1), (0, -1)):
            vy = snap(yc + sign * it.w / 4)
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
    def __init__(self, name, items, gap=1.5, ring=None, x_center=0.0, ring_net=None, ring_up=True):
        self.name, self.items, self.gap, self.ring = name, items, gap, ring
        self.ring_up = ring_up
        self.ring_net = ring_net or ("vss" if ring == "p" else "vdd_l")
        self.share_down = set()
        self.x_center = x_center


def offsets(it):
    """Height of an item above and below its centre line."""
    if it.kind == "mos":
        a = analyse_mos(it.cell)
        return a["bbox"][3] + 0.8, -a["bbox"][1] + 0.8
    bb = cell(it.cell).dbbox()
    if it.kind == "cap":
        return bb.top + 3.0, -bb.bottom + 2.2
    return bb.top + 0.4, -bb.bottom + 0.4


def nets_of(it):
    """(rising nets, falling nets) of an item."""
    if it.kind == "mos":
        if getattr(it, "below", False):
            return set(), {it.d, it.s, it.g}
        if it.tied:
            return {it.d, it.s}, {it.g}
        if it.strip_nets:
            return set(it.strip_nets[1::2]) | {it.g}, set(it.strip_nets[0::2])
        if it.pair:
            return {it.d}, {it.s, it.g}
        return {it.d, it.g}, {it.s}
    if it.kind == "res":
        up, down = {it.b} if it.nseg % 2 == 1 else set(), {it.a} | (set() if it.nseg % 2 == 1 else {it.b})
        if it.dummies:
            up, down = up | {"vss"}, down | {"vss"}
        return up, down
    up = {it.tnet} | ({it.bnet} if it.bot_up else set())
    return up, (set() if it.bot_up else {it.bnet})


def row_nets(row):
    """The nets that rise and fall from a row."""
    up, down = set(), set()
    for it in row.items:
        a, b = nets_of(it)
        up |= a
        down |= b
    if row.ring:
        net = row.ring_net
        if row.ring_up:
            up.add(net)
        down.add(net)
    return up, down


def place_row(row, ytop, prev=None, next_up=frozenset()):
    """Place a row with its top track nearest ytop; return it with its tracks. A net that falls from the
    row above and rises from this one shares one track between them, farthest from the row above."""
    up, down = row_nets(row)
    shared = {n: prev.tracks[(n, False)] for n in up if prev is not None and n in prev.share_down}
    up = sorted(up - set(shared))
    row.share_down = down & set(next_up)
    down = sorted(down - row.share_down) + sorted(row.share_down)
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
        net = row.ring_net
        for rx in (row.ringbox[0] + 0.8, row.ringbox[2] - 0.8):
            for yy, rising in ((row.ringbox[3], True), (row.ringbox[1], False))[0 if row.ring_up else 1:]:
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


def item_width(it):
    if it.kind == "mos":
        a = analyse_mos(it.cell)
        return (a["bbox"][2] - a["bbox"][0]) + (it.n - 1) * a["pitch"]
    bb = cell(it.cell).dbbox()
    return bb.right - bb.left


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


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

SIGNAL = {"iinj", "vinj", "gp", "gn", "sm", "sd", "tail", "inp", "inn"}
LEFT = {"vss", "gp", "vbias", "inj_en", "goff", "vss_l", "enb"}


def spacing(net, other):
    """Spine pitch; a signal spine keeps three pitches from any other net's."""
    return 3 * TRACK_P if net in SIGNAL or other in SIGNAL else TRACK_P


def track_layer(net):
    return "met3" if net in SIGNAL else "met1"


def group(name, count, pair=False):
    """count of the fingers of name, at the finger width of the whole device."""
    model, nets, p = DEV[name]
    n, w, l = fingers(name, pair)
    assert count <= n, name
    return mos([name], count, model, w, l, nets[0], nets[1], nets[2], pair=pair)


def shorted(name):
    """A source-drain-shorted device."""
    model, nets, p = DEV[name]
    n, w, l = fingers(name, longest=SHORTED_MAX)
    return mos([name], n, model, w, l, nets[0], nets[1], nets[2], strip_nets=[nets[0]] * (n + 1), tied=True)


def plan():
    rows = []

    # loads alike, mirrored about the axis
    rows.append(Row("loads", [res_of(["XRLI"], swap=True), res_of(["XRLV"], swap=True)], gap=3.0))

    # Pair and dummy pair interdigitated on each output's drain (pair half, dummy, pair half), each output's
    # neutralising device on its inner side and a dummy at each row end. Every gate falls to a track below,
    # and the ring joins vss below only, so that the outputs' tracks sit right above the row.
    half = fingers("XM1", True)[0] // 2
    dummy = fingers("XM3", True)[0]
    left = [group("XM1", half, True), group("XM3", dummy, True), group("XM1", half, True), shorted("XMN1")]
    right = [shorted("XMN2"), group("XM2", half, True), group("XM4", dummy, True), group("XM2", half, True)]
    rows.append(Row("pair", [dummy_of(["XM1"], True)] + left + right + [dummy_of(["XM2"], True)], ring="p",
                    gap=1.5, ring_up=False))

    # Tail steering, with the input coupling and bias of each gate on its own side: gp and gn rise from
    # here to the tracks that the pair's lower gate buses fall to, so they need no spine
    cin_p, cin_n = cap_of("XCINP", bot_up=True), cap_of("XCINN", bot_up=True)
    cin_n.mirror = True
    rows.append(Row("steer", [res_of(["XRGP"]), cin_p, dummy_of(["XMSON"]), mos_of(["XMSON"]), mos_of(["XMSOFF"]),
                              dummy_of(["XMSOFF"]), cin_n, res_of(["XRGN"])], ring="p", gap=1.5, ring_up=False))

    # tail mirror, one array with a dummy at each end
    tail = sorted((k for k in DEV if k.startswith("XMT")), key=lambda k: int(k[3:]))
    rows.append(Row("tail", [dummy_of(tail), mos_of(tail), dummy_of(tail)], ring="p", gap=0.6))

    # enable gates on the inner rails
    rows.append(Row("gates_n", [mos_of(["XMGON"]), mos_of(["XMENN"]), mos_of(["XMGNN"])], ring="p", gap=2.0))
    rows.append(Row("gates_p", [mos_of(["XMGOP"]), mos_of(["XMENP"]), mos_of(["XMGNP"])], ring="n", gap=2.0))

    # gate bias chain and its capacitors
    rows.append(Row("bias", [res_of(["XRBT"]), cap_of("XCBIAS"), res_of(["XRBB"])],
                    gap=2.0))
    return rows


def build():
    alone = set()               # rows that share no track with the row above
    while True:
        TOP.clear()
        rows = plan()
        draw_devices()
        y = 0.0
        for i, r in enumerate(rows):
            nxt = row_nets(rows[i + 1])[0] if i + 1 < len(rows) and i + 1 not in alone else set()
            place_row(r, y, rows[i - 1] if i else None, nxt)
            y = r.ybot - 1.5
        clash = check_stubs(rows)
        if clash is None:
            break
        alone.add(clash)
    bottom = y - 2.0

    # spines, longest first, each just outside the rows that it passes
    ranges, heights = {}, {}
    for r in rows:
        for (net, upw), ty in r.tracks.items():
            lo_hi = ranges.setdefault(net, [ty, ty])
            lo_hi[0], lo_hi[1] = min(lo_hi[0], ty), max(lo_hi[1], ty)
            heights.setdefault(net, set()).add(round(ty, 3))
    wanted = [n for n in ranges if len(heights[n]) > 1]
    spines, placed = {}, {-1: [], 1: []}
    for net in sorted(wanted, key=lambda n: ranges[n][0] - ranges[n][1]):
        y0, y1 = ranges[net]
        if net in PORTS:
            y0 = bottom
        side = -1 if net in LEFT else 1
        clear = max(max(abs(r.x0), abs(r.x1)) for r in rows if r.ybot - 1.0 < y1 and r.ytop + 1.0 > y0)
        x = clear + 2.0
        while any(abs(x - px) < spacing(net, other) - 1e-6 and py0 - 1.0 < y1 and y0 < py1 + 1.0
                  for px, py0, py1, other in placed[side]):
            x += TRACK_P
        placed[side].append((x, y0, y1, net))
        spines[net] = side * x

    # tracks, their stubs and where they meet the spines
    span, reach, landings, labelled = {}, {}, {}, set()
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
            box(tl, lo - 0.25, ty - TRACK_W / 2, hi + 0.25, ty + TRACK_W / 2)
            if net in PORTS and net not in spines and net not in labelled:
                label(tl, net, lo, ty)
                labelled.add(net)
            for t in r.terms:
                if t[0] != net or t[3] != upw:
                    continue
                tw = t[4] if len(t) > 4 else SP
                box("met2", t[1] - tw / 2, min(t[2], ty), t[1] + tw / 2, max(t[2], ty))
                landings.setdefault((tv, round(ty, 3), net), []).append((t[1] - tw / 2, t[1] + tw / 2))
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
    for net, x in spines.items():
        ys = reach.get(net, [])
        y0, y1 = min(ys), max(ys)
        if net in PORTS:
            y0 = min(y0, bottom)
        box("met2", x - 0.2, y0 - 0.3, x + 0.2, y1 + 0.3)
        if net in PORTS:
            label("met2", net, x, y0)
    missing = set(PORTS) - labelled - set(spines)
    if missing:
        sys.exit(f"{CELL}: ports without a label: {sorted(missing)}")
    return rows


def main():
    build()
    bb = TOP.dbbox()
    out = CANVAS.write()
    print(f"wrote {out.relative_to(ROOT)}: {bb.width():.1f} x {bb.height():.1f} um, {bb.width() * bb.height():.0f} um2")


if __name__ == "__main__":
    main()
