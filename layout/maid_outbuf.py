# =============================================================================
# maid_outbuf.py  drawn output stage of maid
# =============================================================================
"""Writes build/layout/maid_outbuf.gds. Every size comes from
spice/maid_outbuf.spice.

Devices stand in four rows: the input capacitors and resistors, the
complementary pair, the inverters, and the decoupling with the inner-rail
resistors. A row's terminals rise or fall on met2 stubs to met1 tracks above
and below it. A net that falls from one row and rises from the next has one
track between them, and a net on more than one track has a met2 spine beside
the rows. Each half of the pair is drawn with its tail as equal units in the
order tail, a, b, tail, tail, b, a, tail, so the two sides and the tail share
one centroid. The input capacitors are mirror images about the axis, with tp
and tn labelled on their top plates' met4.

Run with $PYTHON_EXE layout/maid_outbuf.py.
"""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from primitives import LABEL, RES_SUFFIX, ROOT, Canvas, fmt, parse, ports, snap, u  # noqa: E402

CELL = "maid_outbuf"
DEV = parse(ROOT / "spice" / f"{CELL}.spice")
PORTS = ports(ROOT / "spice" / f"{CELL}.spice", CELL)

CANVAS = Canvas(CELL)
layout = CANVAS.layout
TOP = CANVAS.top
box = CANVAS.box
label = CANVAS.label
via = CANVAS.via
cell = CANVAS.cell
shapes_um = CANVAS.shapes_um

SP      = 0.26    # stub width (met2)
SEG     = 12.5    # longest resistor segment here, so the resistor row stays low
TRACK_W = 0.4
RAIL_W  = 0.8
SPACE   = 0.4     # between tracks, and between spines
RAILS   = {"vdd", "vss", "vdd_l", "vss_l"}
PROBED  = ("bias", "tail_bias")

# Tracks nearest their row first. tail_bias lies between the two gates, so that they see it alike. The
# pair's drain node bias swings with the carrier and closes the bias loop, so its track keeps 1.6 um from
# its neighbours: beside a gate at the usual space it moved the loop's phase margin at tt 4 to 9 degrees
# from the schematic's, and with this room it stays within 1 degree. amp_out lies next to the shared band,
# so that the two drains' stubs run beside the gates' stubs for a like length.
ORDER = ["common_p", "common_n", "vss", "vdd", "amp_out", "bias", "gate_p", "tail_bias", "gate_n"]
QUIET = {"bias"}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------


def res_cell(w, l, nx):
    """A res_high_po cell. A width with no cell of its own is drawn by the 5.73 um procedure, which takes any
    width and extracts as the generic res_high_po."""
    suffix = RES_SUFFIX.get(round(w, 2))
    if suffix:
        return CANVAS.res_cell(w, l, nx)
    name = f"res_w{fmt(w)}_l{fmt(l)}_x{nx}"
    CANVAS.specs[name] = ("sky130_fd_pr__res_high_po_5p73", f"w {w:.3f} l {l:.3f} nx {nx} guard 0")
    return name


def analyse_mos(name):
    """Strips of met1 over diffusion, top and bottom gate pads, pitch and boxes of an nf=1 cell."""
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
    pitch = (strips[1][0] + strips[1][2] - strips[0][0] - strips[0][2]) / 2
    return {"strips": strips, "top": top, "bot": bot, "pitch": pitch,
            "bbox": (bb.left, bb.bottom, bb.right, bb.top), "diff": (dx0, dy0, dx1, dy1)}


# -----------------------------------------------------------------------------
# Items
# -----------------------------------------------------------------------------


class Item:
    def __init__(self, kind, **kw):
        self.kind = kind
        self.mirror = False
        self.__dict__.update(kw)
        self.terms = []      # (net, x, y, up, width)


def mos(names, count, model, w, l, d, g, s):
    return Item("mos", cell=CANVAS.mos_cell(model, w, l), n=count, d=d, g=g, s=s, w=w, names=names)


def mos_of(name):
    model, nets, p = DEV[name]
    n = int(p.get("nf", 1))
    return mos([name], n, model, p["w"] / n, p["l"], nets[0], nets[1], nets[2])


def unit_of(name, width):
    """One finger of width from a device that is drawn as several equal units in parallel."""
    model, nets, p = DEV[name]
    return mos([name], 1, model, width, p["l"], nets[0], nets[1], nets[2])


def dummy(name, width, net):
    model, nets, p = DEV[name]
    return mos([], 1, model, width, p["l"], net, net, net)


def res_of(name, low=False):
    """A resistor in segments of at most SEG; low: an even count, so that both heads are at the bottom."""
    model, nets, p = DEV[name]
    nseg = max(1, int(-(-p["l"] // SEG)))
    if low and nseg % 2:
        nseg += 1
    return Item("res", cell=res_cell(p["w"], p["l"] / nseg, nseg), names=[name], nseg=nseg, a=nets[0], b=nets[1],
                wide=p["w"] > 2)


def cap_of(name, pin=False, mirror=False):
    model, nets, p = DEV[name]
    return Item("cap", cell=CANVAS.mim_cell(p["w"], p["l"]), names=[name], tnet=nets[0], bnet=nets[1], pin=pin,
                mirror=mirror)


# -----------------------------------------------------------------------------
# Drawing items
# -----------------------------------------------------------------------------


def inst(name, x, y, mirror=False):
    t = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, u(x), u(y))
    TOP.insert(db.CellInstArray(cell(name).cell_index(), t))


def pad(x, y, w=SP):
    box("met1", x - w / 2, y - 0.16, x + w / 2, y + 0.16)
    via("via1", x - w / 2 + 0.055, y - 0.075, x + w / 2 - 0.055, y + 0.075)
    box("met2", x - w / 2, y - 0.16, x + w / 2, y + 0.16)


def place_mos(it, x0, yc):
    """Tiles nf=1 cells at their strip pitch from x0, joins the gate pads and strips."""
    a = analyse_mos(it.cell)
    p = a["pitch"]
    s0 = (a["strips"][0][0] + a["strips"][0][2]) / 2
    xs = [x0 - a["bbox"][0] + k * p for k in range(it.n)]
    for x in xs:
        inst(it.cell, x, yc)
    strips = [xs[0] + s0 + k * p for k in range(it.n + 1)]

    # gate pads joined along the row, with a met1 bus over them
    for side in ("top", "bot"):
        pads = a[side]
        for layer in ("poly", "npc", "li"):
            if layer in pads and it.n > 1:
                q = pads[layer]
                box(layer, xs[0] + q[0], yc + q[1], xs[-1] + q[2], yc + q[3])
        m = pads["met1"]
        box("met1", strips[0] - 0.13, yc + m[1], strips[-1] + 0.13, yc + m[3])
    top_y = yc + a["top"]["met1"][1]

    # Wide devices get a met2 strap over the drains' half and one over the sources' half, and only every fourth
    # strip reaches a track.
    strap = it.n >= 2 and it.w >= 1.5
    count = {True: len(strips[1::2]), False: len(strips[0::2])}
    seen = {True: 0, False: 0}
    for k, sx in enumerate(strips):
        up = k % 2 == 1
        net = it.d if up else it.s
        vy = yc + (it.w / 4 if up else -it.w / 4) if strap else yc
        pad(sx, vy)
        index = seen[up]
        seen[up] += 1
        if not strap or index % 4 == 0 or index == count[up] - 1:
            it.terms.append((net, sx, vy, up, SP))
        if k == 0:
            box("met1", sx - 0.13, top_y, sx + 0.13, top_y + 0.32)
            box("via1", sx - 0.075, top_y + 0.085, sx + 0.075, top_y + 0.235)
            box("met2", sx - 0.13, top_y, sx + 0.13, top_y + 0.32)
            it.terms.append((it.g, sx, top_y + 0.16, True, SP))
    if strap:
        for first, sign in ((1, 1), (0, -1)):
            vy = yc + sign * it.w / 4
            last = strips[-1 - ((len(strips) - 1 - first) % 2)]
            box("met2", strips[first] - 0.13, vy - 0.16, last + 0.13, vy + 0.16)
    it.x0 = x0
    it.x1 = xs[-1] + a["bbox"][2]


def place_res(it, x0, yc):
    c = cell(it.cell)
    bb = c.dbbox()
    cx = x0 - bb.left
    inst(it.cell, cx, yc)
    heads = {}
    for s in shapes_um(c, "met1"):
        heads.setdefault(round((s[0] + s[2]) / 2 + cx, 3), []).append((s[0] + cx, s[1] + yc, s[2] + cx, s[3] + yc))
    bars = [sorted(heads[x], key=lambda s: s[1]) for x in sorted(heads)]   # bottom head, top head

    def term(bar, top, net):
        h = bars[bar][1 if top else 0]
        hx = (h[0] + h[2]) / 2
        hy = h[3] - 0.3 if top else h[1] + 0.3
        width = min(h[2] - h[0] - 0.2, 3.0) if it.wide else SP
        pad(hx, hy, width)
        it.terms.append((net, hx, hy, top, width))

    # series segments joined head to head, alternately at the top and the bottom
    for j in range(it.nseg - 1):
        top = j % 2 == 0
        h1, h2 = bars[j][1 if top else 0], bars[j + 1][1 if top else 0]
        yy = (h1[3] - 0.35, h1[3]) if top else (h1[1], h1[1] + 0.35)
        box("met1", h1[0], yy[0], h2[2], yy[1])
    term(0, False, it.a)
    term(it.nseg - 1, it.nseg % 2 == 1, it.b)
    it.x0, it.x1 = x0, cx + bb.right


def place_cap(it, x0, yc):
    c = cell(it.cell)
    bb = c.dbbox()
    cx = x0 + bb.right if it.mirror else x0 - bb.left
    inst(it.cell, cx, yc, it.mirror)

    def flip(s):
        return (-s[2], s[1], -s[0], s[3]) if it.mirror else s

    def move(s):
        return (s[0] + cx, s[1] + yc, s[2] + cx, s[3] + yc)
    m3 = move(max(map(flip, shapes_um(c, "met3")), key=lambda s: (s[2] - s[0]) * (s[3] - s[1])))
    plate = move(max(map(flip, shapes_um(c, "met4")), key=lambda s: (s[2] - s[0]) * (s[3] - s[1])))

    # bottom plate: met3 tongue below, via2 to a falling stub
    bx = (m3[0] + m3[2]) / 2
    box("met3", bx - 1.0, m3[1] - 1.2, bx + 1.0, m3[1] + 0.1)
    via("via2", bx - 0.6, m3[1] - 1.1, bx + 0.6, m3[1] - 0.5)
    it.terms.append((it.bnet, bx, m3[1] - 0.8, False, 1.2))

    # top plate: met4 tongue above the bottom plate, to a rising stub or a pin label
    tx = (plate[0] + plate[2]) / 2
    box("met4", tx - 1.0, plate[3] - 1.0, tx + 1.0, m3[3] + 2.5)
    if it.pin:
        label("met4", it.tnet, tx, m3[3] + 1.95)
    else:
        via("via3", tx - 0.6, m3[3] + 1.6, tx + 0.6, m3[3] + 2.3)
        via("via2", tx - 0.6, m3[3] + 1.6, tx + 0.6, m3[3] + 2.3)
        it.terms.append((it.tnet, tx, m3[3] + 1.95, True, 1.2))
    it.x0, it.x1 = x0, x0 + bb.right - bb.left


def extent(it):
    """Width, and height above and below the centre line."""
    if it.kind == "mos":
        a = analyse_mos(it.cell)
        b = a["bbox"]
        return b[2] - b[0] + (it.n - 1) * a["pitch"], b[3] + 0.8, -b[1] + 0.8
    bb = cell(it.cell).dbbox()
    if it.kind == "cap":
        return bb.width(), bb.top + 3.0, -bb.bottom + 2.2   # unrelated met3 keeps 1.2 um from a bottom plate
    return bb.width(), bb.top + 0.4, -bb.bottom + 0.4


def nets_of(it):
    """Rising and falling nets of an item."""
    if it.kind == "mos":
        return {it.d, it.g}, {it.s}
    if it.kind == "res":
        return ({it.b} if it.nseg % 2 else set()), {it.a} | (set() if it.nseg % 2 else {it.b})
    return (set() if it.pin else {it.tnet}), {it.bnet}


def ring(bx, kind):
    """A substrate (p) or n-well (n) tap ring of 0.41 um tap on the box's edge."""
    x0, y0, x1, y1 = bx
    implant = "psdm" if kind == "p" else "nsdm"
    h = 0.205
    for a0, b0, a1, b1, horizontal in ((x0, y0, x1, y0, True), (x0, y1, x1, y1, True),
                                       (x0, y0, x0, y1, False), (x1, y0, x1, y1, False)):
        tb = (a0 - h, b0 - h, a1 + h, b0 + h) if horizontal else (a0 - h, b0 - h, a0 + h, b1 + h)
        box("tap", *tb)
        box(implant, tb[0] - 0.125, tb[1] - 0.125, tb[2] + 0.125, tb[3] + 0.125)
        box("li", tb[0] + 0.04, tb[1] + 0.04, tb[2] - 0.04, tb[3] - 0.04)
        box("met1", tb[0] + 0.06, tb[1] + 0.06, tb[2] - 0.06, tb[3] - 0.06)
        length = (a1 - a0) if horizontal else (b1 - b0)
        for step, size, layer in ((0.34, 0.17, "licon"), (0.36, 0.17, "mcon")):
            n = int((length - 1.2) / step)
            start = (a0 if horizontal else b0) + (length - (n - 1) * step) / 2
            for i in range(n):
                c = start + i * step
                if horizontal:
                    box(layer, c - size / 2, b0 - size / 2, c + size / 2, b0 + size / 2)
                else:
                    box(layer, a0 - size / 2, c - size / 2, a0 + size / 2, c + size / 2)
    if kind == "n":
        box("nwell", x0 - h - 0.3, y0 - h - 0.3, x1 + h + 0.3, y1 + h + 0.3)


# -----------------------------------------------------------------------------
# Rows and tracks
# -----------------------------------------------------------------------------


class Row:
    def __init__(self, name, items, gap=1.5, rings=(), centre=None):
        """rings: (first, last, "p" or "n", net), a tap ring round items first to last. centre: index of the
        item centred on the axis (x = 0); by default the row is centred."""
        self.name, self.items, self.gap, self.rings, self.centre = name, items, gap, rings, centre


def track_width(net):
    return RAIL_W if net in RAILS else TRACK_W


def keep_out(net):
    """Room on either side of a track beyond the usual space."""
    return 1.2 if net in QUIET else 0.0


def row_nets(row):
    up, down = set(), set()
    for it in row.items:
        a, b = nets_of(it)
        up |= a
        down |= b
    for first, last, kind, net in row.rings:
        up.add(net)
        down.add(net)
    return up, down


def order(net):
    return (ORDER.index(net) if net in ORDER else len(ORDER), net)


def place_row(row, ytop, prev=None, next_up=frozenset()):
    """A net that falls from the row above and rises from this one has one track between them, farthest from
    the row above."""
    up, down = row_nets(row)
    shared = {n: prev.tracks[(n, False)] for n in up if prev is not None and n in prev.share_down}
    row.share_down = down & set(next_up)
    up = sorted(up - set(shared), key=order)
    down = sorted(down - row.share_down, key=order) + sorted(row.share_down, key=order)
    above = max(extent(it)[1] for it in row.items)
    below = max(extent(it)[2] for it in row.items)
    margin = 1.6 if row.rings else 0.0
    height_up = sum(track_width(n) + SPACE + 2 * keep_out(n) for n in up)
    yc = snap(ytop - SPACE - height_up - margin - above)

    # items keep 3 um from another group's tap ring
    widths = [extent(it)[0] for it in row.items]
    group = [next((k for k, r in enumerate(row.rings) if r[0] <= i <= r[1]), None) for i in range(len(widths))]
    starts = [0.0]
    for i in range(len(widths) - 1):
        starts.append(starts[-1] + widths[i] + row.gap + (3.0 if group[i] != group[i + 1] else 0.0))
    if row.centre is None:
        shift = -(starts[-1] + widths[-1]) / 2
    else:
        shift = -(starts[row.centre] + widths[row.centre] / 2)
    for it, x in zip(row.items, starts):
        {"mos": place_mos, "res": place_res, "cap": place_cap}[it.kind](it, snap(x + shift), yc)
    row.x0 = min(it.x0 for it in row.items)
    row.x1 = max(it.x1 for it in row.items)
    row.top, row.bottom = yc + above, yc - below
    row.terms = [t for it in row.items for t in it.terms]
    for first, last, kind, net in row.rings:
        ringed = row.items[first:last + 1]
        bx = (min(it.x0 for it in ringed) - 1.2, yc - below - 0.4, max(it.x1 for it in ringed) + 1.2,
              yc + above + 0.4)
        ring(bx, kind)
        for rx in (bx[0] + 0.8, bx[2] - 0.8):
            for ry, rising in ((bx[3], True), (bx[1], False)):
                pad(rx, ry)
                row.terms.append((net, rx, ry, rising, SP))
        row.x0, row.x1 = min(row.x0, bx[0] - 0.5), max(row.x1, bx[2] + 0.5)
        row.top, row.bottom = bx[3] + 0.4, bx[1] - 0.4

    row.tracks = dict(((n, True), t) for n, t in shared.items())
    y = row.top + SPACE
    for net in up:
        w, keep = track_width(net), keep_out(net)
        row.tracks[(net, True)] = (y + keep + w / 2, w)
        y += w + SPACE + 2 * keep
    row.ytop = y
    y = row.bottom - SPACE
    for net in down:
        w, keep = track_width(net), keep_out(net)
        row.tracks[(net, False)] = (y - keep - w / 2, w)
        y -= w + SPACE + 2 * keep
    row.ybot = y


def check_stubs(rows):
    """The first row whose stubs would touch another net's stubs from the row above through a shared track
    (that row then gets tracks of its own). Stops on any other touch."""
    stubs = []
    for k, r in enumerate(rows):
        for net, x, y, up, w in r.terms:
            ty = r.tracks[(net, up)][0]
            stubs.append((x - w / 2, x + w / 2, min(y, ty), max(y, ty), net, k))
    stubs.sort()
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if b[0] > a[1] + 0.14:
                break
            if a[4] != b[4] and b[2] < a[3] + 0.14 and a[2] < b[3] + 0.14:
                if abs(a[5] - b[5]) == 1:
                    return max(a[5], b[5])
                sys.exit(f"{CELL}: stubs of {a[4]} and {b[4]} meet near x {a[0]:.2f}, y {a[2]:.2f}..{a[3]:.2f}")
    return None


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------


def pair_units(pair, tail, well):
    """Units of half the pair's width: tail, a, b, tail, tail, b, a, tail, with a dummy at each end."""
    unit = DEV[pair[0]][2]["w"] / 2
    tails = DEV[tail][2]["w"] / unit
    if abs(tails - round(tails)) > 1e-6 or round(tails) % 4:
        sys.exit(f"{CELL}: {tail} is not a multiple of four units of {unit:g} um")
    quarter = round(tails) // 4

    def tails_of():
        return [unit_of(tail, unit) for _ in range(quarter)]
    units = tails_of() + [unit_of(pair[0], unit), unit_of(pair[1], unit)] + tails_of() \
        + tails_of() + [unit_of(pair[1], unit), unit_of(pair[0], unit)] + tails_of()
    return [dummy(tail, unit, well)] + units + [dummy(tail, unit, well)]


def plan():
    # the input capacitors mirrored about XRt, with their bias resistors between them
    inputs = Row("inputs", [cap_of("XCa"), res_of("XRa"), cap_of("XCp", pin=True, mirror=True), res_of("XRp"),
                            res_of("XRt", low=True), res_of("XRn"), cap_of("XCn", pin=True), res_of("XRb"), cap_of("XCb")],
                 centre=4)
    # the two halves of the complementary pair side by side, each a common centroid with its tail
    p = pair_units(("XMpa", "XMpb"), "XMpt", "vdd")
    n = pair_units(("XMna", "XMnb"), "XMnt", "vss")
    pair = Row("pair", p + n, gap=0.5, rings=((0, len(p) - 1, "n", "vdd"), (len(p), len(p) + len(n) - 1, "p", "vss")))
    ninv = [mos_of(k) for k in ("XMn1", "XMn2", "XMn3", "XMno", "XMnc", "XMbn", "XCrp")]
    pinv = [mos_of(k) for k in ("XMp2", "XMp3", "XMpo", "XMpc")]
    inverters = Row("inverters", ninv + pinv, rings=((0, len(ninv) - 1, "p", "vss"),
                                                     (len(ninv), len(ninv) + len(pinv) - 1, "n", "vdd_l")))
    pvdd = [mos_of(k) for k in ("XMp1", "XMbp", "XCrn")]
    rails = Row("rails", [res_of("XRrp")] + pvdd + [res_of("XRrn")], rings=((1, len(pvdd), "n", "vdd"),))
    return [inputs, pair, inverters, rails]


# Spines beside the rows: the input half's nets on the left, the inverters' on the right
LEFT = ["vdd", "gate_p", "gate_n", "tail_bias", "bias", "common_p", "common_n", "amp_out", "inv1_in"]


def build():
    alone = set()      # rows that share no track with the row above
    while True:
        TOP.clear()
        rows = plan()
        CANVAS.draw_devices()
        y = 0.0
        for k, r in enumerate(rows):
            below = row_nets(rows[k + 1])[0] if k + 1 < len(rows) and k + 1 not in alone else set()
            place_row(r, y, rows[k - 1] if k else None, below)
            y = r.ybot - 1.0
        clash = check_stubs(rows)
        if clash is None:
            break
        alone.add(clash)

    # tracks and stubs
    heights = {}
    for r in rows:
        for (net, up), (ty, w) in r.tracks.items():
            if any(t[0] == net and t[3] == up for t in r.terms):
                heights.setdefault(net, set()).add((round(ty, 3), w))
    spined = sorted(n for n, hs in heights.items() if len(hs) > 1 or n in RAILS)
    edge = max(max(abs(r.x0), abs(r.x1)) for r in rows) + 1.0
    spines, reach = {}, {-1: edge, 1: edge}
    for net in sorted(spined, key=lambda n: (n not in RAILS, n)):
        side = -1 if net in LEFT else 1
        w = 1.2 if net in RAILS else TRACK_W
        spines[net] = (side * (reach[side] + w / 2), w)
        reach[side] += w + SPACE
    labelled = set()
    landings = {}
    for r in rows:
        for (net, up), (ty, w) in r.tracks.items():
            xs = [t for t in r.terms if t[0] == net and t[3] == up]
            if not xs:
                continue
            lo = min(t[1] - t[4] / 2 for t in xs)
            hi = max(t[1] + t[4] / 2 for t in xs)
            if net in spines:
                sx, sw = spines[net]
                lo, hi = min(lo, sx - sw / 2), max(hi, sx + sw / 2)
                via("via1", sx - sw / 2 + 0.06, ty - w / 2 + 0.09, sx + sw / 2 - 0.06, ty + w / 2 - 0.09)
            box("met1", lo - 0.1, ty - w / 2, hi + 0.1, ty + w / 2)
            for net_, x, yy, up_, tw in xs:
                box("met2", x - tw / 2, min(yy, ty), x + tw / 2, max(yy, ty))
                landings.setdefault((round(ty, 3), min(w / 2, 0.16)), []).append((x - tw / 2, x + tw / 2))
            if net in PORTS and net not in spines and net not in labelled:
                label("met1", net, (lo + hi) / 2, ty)
                labelled.add(net)
            if net in PROBED and net not in labelled:
                # a plain label, no pin, so that the extraction keeps the name that the bench probes
                TOP.shapes(layout.layer(*LABEL["met1"])).insert(db.Text(net, db.Trans(u((lo + hi) / 2), u(ty))))
                labelled.add(net)
    # Stubs that land near each other on one track, from the rows on both sides of a shared track, land
    # together on one strip of met2, so that no narrow notch is left between them.
    for (ty, half), spans in landings.items():
        spans.sort()
        merged = [list(spans[0])]
        for x0, x1 in spans[1:]:
            if x0 < merged[-1][1] + 0.4:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        for x0, x1 in merged:
            box("met2", x0, ty - 0.16, x1, ty + 0.16)
            via("via1", x0 + 0.055, ty - half + 0.01, x1 - 0.055, ty + half - 0.01)
    for net, (sx, sw) in spines.items():
        ys = [ty for ty, w in heights[net]]
        ws = max(w for ty, w in heights[net])
        y0, y1 = min(ys) - ws / 2, max(ys) + ws / 2
        box("met2", sx - sw / 2, y0, sx + sw / 2, y1)
        if net in PORTS:
            label("met2", net, sx, (y0 + y1) / 2)
    return rows


def main():
    build()
    bb = TOP.dbbox()
    out = CANVAS.write()
    print(f"wrote {out.relative_to(ROOT)}: {bb.width():.1f} x {bb.height():.1f} um, {bb.width() * bb.height():.0f} um2")


if __name__ == "__main__":
    main()
