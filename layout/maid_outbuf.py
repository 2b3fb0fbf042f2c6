# =============================================================================
# maid_outbuf.py  drawn output stage of maid
# =============================================================================
"""Writes build/layout/maid_outbuf.gds. Every size comes from
spice/maid_outbuf.spice. Run with $PYTHON_EXE layout/maid_outbuf.py.

The signal chain stands in one band, in signal order: input capacitors, bias
resistors, complementary pair, XCa, inv1, inv2, XCb, inv3 and the output
branch. Each column of the band has its n device below and its p device
above, gates facing a gap between them. A gate is one strip of li across the
gap, a drain one strip of met2, and a net passes from one column to the next
on a short met1 line in the gap. The decoupling devices, the inner-rail
resistors and bypass devices sit above and below the band and meet the
signal nets nowhere.
"""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from primitives import LABEL, ROOT, Canvas, fmt, parse, snap, u  # noqa: E402

CELL = "maid_outbuf"
DEV = parse(ROOT / "spice" / f"{CELL}.spice")

CANVAS = Canvas(CELL)
layout = CANVAS.layout
TOP = CANVAS.top
box = CANVAS.box
label = CANVAS.label
via = CANVAS.via
cell = CANVAS.cell
shapes_um = CANVAS.shapes_um

# -----------------------------------------------------------------------------
# Floorplan constants
# -----------------------------------------------------------------------------

LINE_W   = 0.2     # met1 lines in the gaps
RAIL_W   = 0.5
STRAP_W  = 1.0     # supply straps at the right edge
PAIR_GAP = 4.15    # n diffusion top to p diffusion bottom, pair
INV_GAP  = 2.1     # the same, inverters
SEG47    = 12.5    # segment of the 47 kohm resistors

# Lines in the pair's gap, bottom to top. Each drain's line lies beside the gate's line that moves in phase with
# it, so that their coupling is no Miller load, and tail_bias lies between the two gates.
PAIR_LINES = {"bias": 0.70, "gate_n": 1.30, "tail_bias": 1.90, "gate_p": 2.50, "amp_out": 3.40}
# Lines in the inverters' gap
LO, HI = 0.70, 1.35

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------


def mos_cell(model, w, l, top, bot):
    name = f"{model.split('__')[1]}_w{fmt(w)}_l{fmt(l)}_{'t' if top else ''}{'b' if bot else ''}"
    CANVAS.specs[name] = (model, f"w {w:.3f} l {l:.3f} nf 1 m 1 guard 0 topc {int(top)} botc {int(bot)}")
    return name


def res_cell(w, l, nx):
    if abs(w - 0.35) < 1e-6:
        return CANVAS.res_cell(w, l, nx)
    name = f"res_w{fmt(w)}_l{fmt(l)}_x{nx}"
    CANVAS.specs[name] = ("sky130_fd_pr__res_high_po_5p73", f"w {w:.3f} l {l:.3f} nx {nx} guard 0")
    return name


class Mos:
    """nf equal fingers of one kit device, tiled at their strip pitch. top/bot: which gate pads exist."""

    def __init__(self, name, top, bot, fingers=None, width=None, nets=None):
        model, n, p = DEV[name]
        self.name, self.model = name, model
        self.d, self.g, self.s, self.b = (nets or n)[:4]
        self.nf = fingers or int(p.get("nf", 1))
        self.w = width or p["w"] / self.nf
        self.l = p["l"]
        self.top, self.bot = top, bot
        self.cell = mos_cell(model, self.w, self.l, top, bot)

    def analyse(self):
        c = cell(self.cell)
        diff = shapes_um(c, "diff")[0]
        strips, pads = [], {}
        for s in shapes_um(c, "met1"):
            if s[1] >= diff[1] - 1e-6 and s[3] <= diff[3] + 1e-6:
                strips.append(s)
            else:
                pads.setdefault("top" if s[1] > diff[3] else "bot", {})["met1"] = s
        for layer in ("poly", "li", "npc"):
            for s in shapes_um(c, layer):
                if s[1] >= diff[3] - 1e-6:
                    pads.setdefault("top", {})[layer] = s
                elif s[3] <= diff[1] + 1e-6:
                    pads.setdefault("bot", {})[layer] = s
        strips.sort()
        self.pitch = (strips[1][0] + strips[1][2] - strips[0][0] - strips[0][2]) / 2
        self.diff = diff
        self.strip0 = strips[0]
        self.pads = pads
        bb = c.dbbox()
        self.bbox = (bb.left, bb.bottom, bb.right, bb.top)

    def place(self, xc, y, anchor):
        """xc: centre of the first finger's gate. anchor: 'top' puts the diffusion's top at y, 'bot' its bottom."""
        self.analyse()
        dy = y - (self.diff[3] if anchor == "top" else self.diff[1])
        gx = (self.diff[0] + self.diff[2]) / 2
        self.xs = [xc - gx + k * self.pitch for k in range(self.nf)]
        for x in self.xs:
            TOP.insert(db.CellInstArray(cell(self.cell).cell_index(), db.Trans(u(x), u(dy))))
        s0 = (self.strip0[0] + self.strip0[2]) / 2
        self.strips = [self.xs[0] + s0 + k * self.pitch for k in range(self.nf + 1)]
        self.y0, self.y1 = self.diff[1] + dy, self.diff[3] + dy
        self.gates = [x + gx for x in self.xs]
        self.pad = {}
        for side in ("top", "bot"):
            if side not in self.pads:
                continue
            q = self.pads[side]
            for layer in ("poly", "npc", "li"):
                if layer in q and self.nf > 1:
                    box(layer, self.xs[0] + q[layer][0], dy + q[layer][1], self.xs[-1] + q[layer][2], dy + q[layer][3])
            m = q["met1"]
            if self.nf > 1:
                box("met1", self.xs[0] + m[0], dy + m[1], self.xs[-1] + m[2], dy + m[3])
            self.pad[side] = {k: (v[0] + self.xs[0], v[1] + dy, v[2] + self.xs[-1], v[3] + dy) for k, v in q.items()}
        bb = self.bbox
        self.x0, self.x1 = self.xs[0] + bb[0], self.xs[-1] + bb[2]
        return self

    def strip_nets(self):
        """Sources on the even strips, drains on the odd ones."""
        return [self.s if k % 2 == 0 else self.d for k in range(self.nf + 1)]


# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------


def v1(x, y, w=0.26, h=0.32):
    """via1 with its met1 and met2 pads"""
    box("met1", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met2", x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def mc(x, y):
    """mcon from li to met1"""
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def v2(x, y):
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def v3(x, y):
    box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def hline(layer, x0, x1, y, w=LINE_W):
    box(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vline(layer, x, y0, y1, w=0.26):
    box(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def plain_label(net, x, y, layer="met1"):
    """A label with no pin, so that the extraction keeps the name that a bench probes"""
    TOP.shapes(layout.layer(*LABEL[layer])).insert(db.Text(net, db.Trans(u(x), u(y))))


def tap_bar(x0, x1, y, kind):
    """A tap strip of 0.41 um under a met1 rail centred on y"""
    implant = "psdm" if kind == "p" else "nsdm"
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    box("li", x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    for step, layer in ((0.34, "licon"), (0.36, "mcon")):
        n = int((x1 - x0 - 0.6) / step)
        start = snap((x0 + x1) / 2 - (n - 1) * step / 2)
        for i in range(n):
            c = start + i * step
            box(layer, c - 0.085, y - 0.085, c + 0.085, y + 0.085)


def rail(x0, x1, y, w=RAIL_W):
    hline("met1", x0, x1, y, w)


# -----------------------------------------------------------------------------
# Columns: an n device below the gap and a p device above it
# -----------------------------------------------------------------------------


def link_gates(n, p):
    """li from the n device's top pad to the p device's bottom pad at the first gate; the pads' met1 widened to the
    minimum area"""
    ln, lp = n.pad["top"]["li"], p.pad["bot"]["li"]
    x = n.gates[0]
    box("li", x - 0.165, ln[1], x + 0.165, lp[3])
    for dev, side in ((n, "top"), (p, "bot")):
        m = dev.pad[side]["met1"]
        box("met1", m[0] - 0.04, m[1], m[2] + 0.04, m[3])


def column(n, p, xc, gap, vss_y, vdd_y):
    """Places n (diffusion top at 0) and p (diffusion bottom at gap) about gate centre xc, joins their gates with
    li and their drains with met2, and runs their sources to the rails at vss_y and vdd_y. Returns the drain's
    x and the li gate's x."""
    n.place(xc, 0.0, "top")
    p.place(xc, gap, "bot")
    link_gates(n, p)
    for dev, rail_y in ((n, vss_y), (p, vdd_y)):
        for x, net in zip(dev.strips, dev.strip_nets()):
            if net == dev.s:
                y = dev.y0 if rail_y < dev.y0 else dev.y1
                box("met1", x - 0.115, min(y, rail_y), x + 0.115, max(y, rail_y))
    # drains: a met2 strap along each device's strips, one thin met2 across the gap at the n device's last drain
    yn, yp = n.y1 - 0.25, p.y0 + 0.25
    xn = [x for x, net in zip(n.strips, n.strip_nets()) if net == n.d]
    xp = [x for x, net in zip(p.strips, p.strip_nets()) if net == p.d]
    xd = xn[-1]
    for xs, y in ((xn, yn), (xp, yp)):
        for x in xs:
            v1(x, y)
        hline("met2", min(xs + [xd]) - 0.13, max(xs + [xd]) + 0.13, y, 0.32)
    vline("met2", xd, yn, yp, 0.2)
    return xd, xc


# -----------------------------------------------------------------------------
# Capacitors and resistors
# -----------------------------------------------------------------------------


def mim(name, xc, yc, tongue, y_tongue, y_bottom=None, pin=False):
    """A MIM centred on (xc, yc) with its top plate's tongue to the 'left' or 'right' at y_tongue, brought down to
    met1. The bottom plate comes down to met1 at y_bottom on the other side, or carries the pin. Returns the
    met1 points of the top and bottom plates."""
    model, nets, p = DEV[name]
    c = cell(CANVAS.mim_cell(p["w"], p["l"]))
    mirror = tongue == "right"
    TOP.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M90 if mirror else db.Trans.R0, u(xc), u(yc))))

    def flip(s):
        s = (-s[2], s[1], -s[0], s[3]) if mirror else s
        return (s[0] + xc, s[1] + yc, s[2] + xc, s[3] + yc)
    m3 = flip(shapes_um(c, "met3")[0])
    capm = flip(shapes_um(c, "capm")[0])
    plate = flip(max(shapes_um(c, "met4"), key=lambda s: (s[2] - s[0]) * (s[3] - s[1])))
    sign = 1 if mirror else -1
    edge = capm[2] if mirror else capm[0]
    xi = edge + sign * 1.6            # met3 island 1.34 um clear of capm
    inner = plate[2] if mirror else plate[0]
    box("met4", min(inner - sign * 0.5, xi + sign * 0.3), y_tongue - 0.3, max(inner - sign * 0.5, xi + sign * 0.3),
        y_tongue + 0.3)
    v3(xi, y_tongue)
    box("met3", xi - 0.25, y_tongue - 0.25, xi + 0.25, y_tongue + 0.25)
    v2(xi, y_tongue)
    v1(xi, y_tongue)
    top_pt = (xi, y_tongue)
    bottom_pt = None
    if pin:
        label("met3", nets[1], (m3[0] + m3[2]) / 2 - sign * 1.5, yc)
    elif y_bottom is not None:
        # via2 under the bottom plate, outside capm by more than 0.1 um
        bx = (m3[0] + capm[0]) / 2 if mirror else (m3[2] + capm[2]) / 2
        v2(bx, y_bottom)
        v1(bx, y_bottom)
        bottom_pt = (bx, y_bottom)
    return top_pt, bottom_pt, m3


def resistor(name, xc, y_heads, up=True, seg=None, first=False):
    """A res_high_po in an even number of series segments with both heads at one end; up: heads on top at
    y_heads (their far end), else at the bottom; first: xc is the first head's x, not the centre. Returns the
    heads' (x, y) for via1, first terminal first."""
    model, nets, p = DEV[name]
    seg = seg or p["l"]
    nseg = max(1, round(p["l"] / seg))
    if nseg % 2:
        nseg += 1
    c = cell(res_cell(p["w"], p["l"] / nseg, nseg))
    heads = {}
    for s in shapes_um(c, "met1"):
        heads.setdefault(round((s[0] + s[2]) / 2, 3), []).append(s)
    bars = [sorted(heads[x], key=lambda s: s[1]) for x in sorted(heads)]
    top_y = bars[0][1][3]
    if first:
        head = bars[-1] if up else bars[0]
        xc -= -sum(head[0][0::2]) / 2 if up else sum(head[0][0::2]) / 2
    # R180 turns the heads up
    yc = y_heads - top_y if up else y_heads + top_y
    rot = db.Trans.R180 if up else db.Trans.R0
    TOP.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, u(xc), u(yc))))

    def at(s):
        if up:
            s = (-s[2], -s[3], -s[0], -s[1])
        return (s[0] + xc, s[1] + yc, s[2] + xc, s[3] + yc)
    bars = [[at(s) for s in b] for b in bars]
    if up:
        bars = [sorted(b, key=lambda s: s[1]) for b in bars[::-1]]
    # Far end: the terminals' end. Joins alternate between the near and the far end.
    far = 1 if up else 0
    near = 1 - far
    for j in range(nseg - 1):
        end = far if j % 2 == 1 else near
        h1, h2 = bars[j][end], bars[j + 1][end]
        yy = (h1[3] - 0.35, h1[3]) if end == 1 else (h1[1], h1[1] + 0.35)
        box("met1", h1[0], yy[0], h2[2], yy[1])
    pts = []
    for b in (bars[0], bars[-1]):
        h = b[far]
        x = (h[0] + h[2]) / 2
        y = h[3] - 0.3 if up else h[1] + 0.3
        v1(x, y)
        pts.append((x, y))
    return pts


def wide_resistor(name, xc, yc):
    """The inner rails' resistors: one wide segment, heads at the bottom and the top. Returns the met1 heads."""
    model, nets, p = DEV[name]
    c = cell(res_cell(p["w"], p["l"], 1))
    TOP.insert(db.CellInstArray(c.cell_index(), db.Trans(u(xc), u(yc))))
    hs = sorted(shapes_um(c, "met1"), key=lambda s: s[1])
    return [(s[0] + xc, s[1] + yc, s[2] + xc, s[3] + yc) for s in hs]


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------


def build():
    # device cells first, so that Magic draws them in one run
    def unit(name, top, bot, width, nets=None, fingers=1):
        return Mos(name, top, bot, fingers, width, nets)
    nu = DEV["XMna"][2]["w"] / 2
    pu = DEV["XMpa"][2]["w"] / 2
    half = {}
    for k in ("XMnt", "XMpt"):
        tails = DEV[k][2]["w"] / (nu if k == "XMnt" else pu) / 2
        if abs(tails - round(tails)) > 1e-6 or round(tails) < 1:
            sys.exit(f"{CELL}: {k} is not an even number of units of the pair's half width")
        half[k] = round(tails)
    # Groups of units, tails outermost: T T A B B A T T for the n devices, and as many p tail units either
    # side as XMpt holds. Adjacent units of one device share a diffusion, so the two b units have one drain
    # strip between them.
    groups = [(half["XMnt"], half["XMpt"]), (1, 1), (2, 2), (1, 1), (half["XMnt"], half["XMpt"])]
    names = [("XMnt", "XMpt"), ("XMna", "XMpa"), ("XMnb", "XMpb"), ("XMna", "XMpa"), ("XMnt", "XMpt")]
    pair = [(unit(kn, True, False, nu, fingers=fn), unit(kp, False, True, pu, fingers=fp))
            for (kn, kp), (fn, fp) in zip(names, groups)]
    dummy_n = [unit("XMnt", False, True, nu, ("vss", "vss", "vss", "vss")) for _ in range(2)]
    dummy_p = [unit("XMpt", True, False, pu, ("vdd", "vdd", "vdd", "vdd")) for _ in range(2)]
    inv = {k: Mos(k, True, False) for k in ("XMn1", "XMn2", "XMn3")}
    inv.update({k: Mos(k, False, True) for k in ("XMp1", "XMp2", "XMp3")})
    inv["XMno"] = Mos("XMno", True, False)
    inv["XMpo"] = Mos("XMpo", False, True)
    xcrn = Mos("XCrn", True, False)
    xcrp = Mos("XCrp", False, True)
    xmbn = Mos("XMbn", False, True)
    xmbp = Mos("XMbp", True, False)
    for name in ("XCp", "XCn", "XCa", "XCb"):
        p = DEV[name][2]
        CANVAS.mim_cell(p["w"], p["l"])
    for name in ("XRp", "XRn", "XRa", "XRb"):
        p = DEV[name][2]
        nseg = max(2, 2 * round(p["l"] / SEG47 / 2))
        res_cell(p["w"], p["l"] / nseg, nseg)
    res_cell(DEV["XRt"][2]["w"], DEV["XRt"][2]["l"] / 2, 2)
    for name in ("XRrp", "XRrn"):
        res_cell(DEV[name][2]["w"], DEV[name][2]["l"], 1)
    CANVAS.draw_devices()

    # -------------------------------------------------------------------------
    # Pair
    # -------------------------------------------------------------------------
    vss_y = -nu - 1.0                  # band's substrate rail
    vssl_y = -2.15                     # vss_l rail under the inverters
    pvdd_y = PAIR_GAP + pu + 1.15      # pair's vdd rail, clear of the dummies' gate pads
    lines = PAIR_LINES
    taps = {}
    common = {"n": [], "p": []}
    x = 0.0
    for n, p in [(dummy_n[0], dummy_p[0])] + pair + [(dummy_n[1], dummy_p[1])]:
        n.place(x, 0.0, "top")
        p.place(x, PAIR_GAP, "bot")
        x = p.x1 + 0.5 - p.bbox[0]
        if n.d == "vss":
            # every terminal of a dummy on its rail
            qn = n.pad["bot"]["met1"]
            box("met1", n.strips[0] - 0.115, vss_y, n.strips[-1] + 0.115, n.y0)
            box("met1", n.strips[0] - 0.115, vss_y, n.strips[-1] + 0.115, qn[3])
            for sx in n.strips:
                box("met1", sx - 0.115, qn[1], sx + 0.115, n.y1)
            qp = p.pad["top"]["met1"]
            box("met1", p.strips[0] - 0.115, p.y1, p.strips[-1] + 0.115, pvdd_y)
            for sx in p.strips:
                box("met1", sx - 0.115, p.y0, sx + 0.115, qp[3])
            continue
        link_gates(n, p)
        gx = n.gates[0]
        mc(gx, lines[n.g])
        taps.setdefault(n.g, []).append(gx)
        for dev, side, rail_y, y_common, y_drain in ((n, "n", vss_y, n.y0 + 0.3, n.y1 - 0.25),
                                                     (p, "p", pvdd_y, p.y1 - 0.3, p.y0 + 0.25)):
            for sx, net in zip(dev.strips, dev.strip_nets()):
                if net in ("vss", "vdd"):
                    y = dev.y0 if side == "n" else dev.y1
                    box("met1", sx - 0.115, min(y, rail_y), sx + 0.115, max(y, rail_y))
                elif net.startswith("common"):
                    v1(sx, y_common)
                    common[side].append(sx)
                else:
                    v1(sx, y_drain)
        if n.d in lines:
            # the drain across the gap, from the n drain strip to the p one
            xn = [sx for sx, net in zip(n.strips, n.strip_nets()) if net == n.d]
            xp = [sx for sx, net in zip(p.strips, p.strip_nets()) if net == p.d]
            yn, yp = n.y1 - 0.25, p.y0 + 0.25
            box("met2", min(xn + xp) - 0.13, yn - 0.16, max(xn + xp) + 0.13, yp + 0.16)
            v1(xn[0] + 0.05, lines[n.d])
            taps.setdefault(n.d, []).append(xn[0] + 0.05)
    hline("met2", min(common["n"]) - 0.13, max(common["n"]) + 0.13, pair[0][0].y0 + 0.3, 0.32)
    hline("met2", min(common["p"]) - 0.13, max(common["p"]) + 0.13, pair[0][1].y1 - 0.3, 0.32)
    pair_x0 = dummy_p[0].x0
    pair_x1 = dummy_p[1].x1

    # -------------------------------------------------------------------------
    # Bias resistors and input capacitors, left of the pair
    # -------------------------------------------------------------------------
    head_y = 0.35
    x = pair_x0 - 1.6
    rt = resistor("XRt", x, head_y)
    x -= 1.05 + 1.3 + 1.88
    rp = resistor("XRp", x, head_y, seg=SEG47)
    x -= 1.88 * 2 + 1.3
    rn = resistor("XRn", x, head_y, seg=SEG47)
    res_x0 = x - 1.88
    for (a, b), name in ((rt, "XRt"), (rp, "XRp"), (rn, "XRn")):
        for pt, net in zip((a, b), DEV[name][1][:2]):
            vline("met2", pt[0], pt[1], lines[net])
            v1(pt[0], lines[net])
            taps.setdefault(net, []).append(pt[0])

    cx = res_x0 - 1.5 - 5.2
    tp_pt, _, _ = mim("XCp", cx, 6.3, "right", 4.1, pin=True)
    tn_pt, _, _ = mim("XCn", cx, -2.2, "right", 0.1, pin=True)
    for pt, net in ((tp_pt, "gate_p"), (tn_pt, "gate_n")):
        vline("met2", pt[0], pt[1], lines[net])
        v1(pt[0], lines[net])
        taps[net].append(pt[0])

    # -------------------------------------------------------------------------
    # XCa, inv1, inv2, XCb, inv3 and the branches
    # -------------------------------------------------------------------------
    xa = pair_x1 + 0.8 + 3.43
    ya = 1.3
    a_top, a_bot, _ = mim("XCa", xa, ya, "right", LO, lines["amp_out"])
    amp_pts = taps.pop("amp_out") + [a_bot[0]]
    c1 = a_top[0] + 2.2
    ivdd_y = INV_GAP + 3.0 + 0.65
    d1, g1 = column(inv["XMn1"], inv["XMp1"], c1, INV_GAP, vssl_y, ivdd_y)
    inv["XMp2"].analyse()
    c2 = inv["XMp1"].x1 + 0.5 - inv["XMp2"].bbox[0]
    d2, g2 = column(inv["XMn2"], inv["XMp2"], c2, INV_GAP, vssl_y, ivdd_y)
    xb = max(inv["XMn2"].x1, inv["XMp2"].x1) + 0.6 + 3.43
    b_top, b_bot, _ = mim("XCb", xb, ya, "right", LO, LO)
    c3 = b_top[0] + 2.2
    d3, g3 = column(inv["XMn3"], inv["XMp3"], c3, INV_GAP, vssl_y, ivdd_y)
    co = max(inv["XMn3"].x1, inv["XMp3"].x1) + 0.3 + 0.55
    do, go = column(inv["XMno"], inv["XMpo"], co, INV_GAP, vssl_y, ivdd_y)

    # lines
    mc(g1, LO)
    hline("met1", a_top[0], g1 + 0.145, LO)                       # inv1_in
    mc(g2, HI)
    v1(d1, HI)
    hline("met1", d1 - 0.13, g2 + 0.145, HI)                      # inv1_out
    v1(d2, LO)
    hline("met1", d2 - 0.13, b_bot[0], LO)                        # inv2_out
    mc(g3, LO)
    hline("met1", b_top[0], g3 + 0.145, LO)                       # inv3_in
    v1(d3, HI)
    mc(go, HI)
    hline("met1", d3 - 0.13, go + 0.145, HI)                      # inv3_out

    # pair's lines
    for net, y in lines.items():
        xs = amp_pts if net == "amp_out" else taps[net]
        hline("met1", min(xs) - 0.145, max(xs) + 0.145, y)
    plain_label("bias", taps["bias"][0], lines["bias"])
    plain_label("tail_bias", taps["tail_bias"][0], lines["tail_bias"])

    # -------------------------------------------------------------------------
    # XRa and XRb above their inverters
    # -------------------------------------------------------------------------
    ra_y = ivdd_y + RAIL_W / 2 + 0.6
    # each resistor's output head stands straight above its inverter's drain
    for name, d, pdev, tongue in (("XRa", d1, inv["XMp1"], a_top[0]), ("XRb", d3, inv["XMp3"], b_top[0])):
        xin = d - 3 * 0.83
        hin, hout = resistor(name, xin, ra_y, up=False, seg=SEG47, first=True)
        if abs(xin - tongue) < 0.6:
            hline("met2", xin, tongue, LO, 0.32)       # beside the capacitor's via, on its met2
        else:
            v1(xin, LO)
        vline("met2", xin, LO, hin[1], 0.2)
        vline("met2", d, pdev.y0 + 0.25, hout[1], 0.2)
        if abs(hout[0] - d) > 1e-3:
            hline("met2", hout[0], d, hout[1], 0.26)

    # -------------------------------------------------------------------------
    # Band rails, taps and wells
    # -------------------------------------------------------------------------
    right = inv["XMpo"].x1 + 0.6
    xmbp.analyse()
    xmbp_x = c3 + 3.0
    half = DEV["XRrp"][2]["w"] / 2 + 0.2        # the inner rails' resistors, half width
    xrrp = xmbp_x + (xmbp.nf - 1) * xmbp.pitch + xmbp.bbox[2] + 0.5 + half
    xs_l = xrrp + half + 1.0 + STRAP_W / 2      # vdd_l strap, right of XRrp
    xs_s = xs_l + STRAP_W + 0.6                 # vss_l strap
    band_x0 = pair_x0 - 0.2
    tap_bar(band_x0 + 0.2, right, vss_y, "p")
    rail(band_x0, right + 0.5, vss_y)
    rail(inv["XMn1"].x0 - 0.1, xs_s, vssl_y)
    tap_bar(pair_x0 + 0.2, pair_x1 - 0.2, pvdd_y, "n")
    box("nwell", pair_x0, PAIR_GAP - 0.5, pair_x1, pvdd_y + 0.6)
    p1 = inv["XMp1"]
    tap_bar(p1.x0 + 0.25, right - 0.25, ivdd_y, "n")
    box("nwell", p1.x0 - 0.05, INV_GAP - 0.5, right, ivdd_y + 0.6)
    rail(p1.x0, xs_l, ivdd_y)

    # -------------------------------------------------------------------------
    # Top strip: XCrn over the pair, XMbp and XRrp at the right
    # -------------------------------------------------------------------------
    top_f = 25.6                                # vdd
    top_g = 26.6                                # vss_l
    xcrn.place(pair_x0 - 5.4 + 1.47, pvdd_y + RAIL_W / 2 + 0.5, "bot")
    for sx in xcrn.strips:
        box("met1", sx - 0.115, pvdd_y, sx + 0.115, xcrn.y0)
    rail(pair_x0 - 6.5, max(pair_x1, xcrn.x1), pvdd_y)
    box("nwell", xcrn.x0 - 0.2, pvdd_y - 0.6, xcrn.x1 + 0.2, xcrn.y1 + 0.8)
    gbus = xcrn.pad["top"]["met1"]
    gx = xcrn.x0 + 0.6
    box("met1", xcrn.x0 + 0.3, gbus[1], gbus[2], gbus[3])
    v1(gx, (gbus[1] + gbus[3]) / 2)
    vline("met2", gx, (gbus[1] + gbus[3]) / 2, top_g)
    v1(gx, top_g)
    box("met1", xcrn.x0 - 1.0, pvdd_y - RAIL_W / 2, xcrn.x0 - 0.5, top_f)
    # XMbp just above vdd_l's rail, in a well of its own 1.27 um from the inverters' well
    xmbp.place(xmbp_x, ivdd_y + 2.6, "bot")
    for sx, net in zip(xmbp.strips, xmbp.strip_nets()):
        if net == "vdd_l":
            box("met1", sx - 0.115, ivdd_y, sx + 0.115, xmbp.y0)
        else:
            v1(sx, xmbp.y1 - 0.3)
            vline("met2", sx, xmbp.y1 - 0.3, top_f)
            v1(sx, top_f)
    qb = xmbp.pad["top"]["met1"]
    label("met1", "byp_p", (qb[0] + qb[2]) / 2, (qb[1] + qb[3]) / 2)
    ntap_y = qb[3] + 0.8
    tap_bar(xmbp.x0, xmbp.x1, ntap_y, "n")
    rail(xmbp.strips[0] - 0.2, xmbp.strips[-1] + 0.2, ntap_y)
    for sx, net in zip(xmbp.strips, xmbp.strip_nets()):
        if net == "vdd":
            v1(sx, ntap_y)
    box("nwell", xmbp.x0 - 0.4, xmbp.y0 - 0.6, xmbp.x1 + 0.4, ntap_y + 0.6)
    # XRrp above it, its heads on vdd and, beside XMbp, vdd_l
    c = cell(res_cell(DEV["XRrp"][2]["w"], DEV["XRrp"][2]["l"], 1))
    hs = sorted(shapes_um(c, "met1"), key=lambda s: s[1])
    xr = xrrp
    yr = top_f - RAIL_W / 2 - 0.2 - hs[1][3]
    heads = wide_resistor("XRrp", xr, yr)
    box("met1", heads[1][0], heads[1][1], heads[1][2], top_f)
    for hx in (xmbp.x1 + 0.8, heads[0][2] - 0.5):
        v1(hx, heads[0][1] + 0.3)
        vline("met2", hx, heads[0][1] + 0.3, ivdd_y)
        v1(hx, ivdd_y)
    rail_f_end = heads[1][2]
    rail(pair_x0 - 6.5, rail_f_end, top_f)
    rail(gx - 0.5, xs_s, top_g)
    label("met1", "vdd", xcrn.x1, top_f)

    # -------------------------------------------------------------------------
    # Bottom strip: XCrp under the pair, XMbn and XRrn under the inverters
    # -------------------------------------------------------------------------
    diff_top = vss_y - 0.85
    xcrp.place(-0.4 + 1.47, diff_top, "top")
    for sx in xcrp.strips:
        box("met1", sx - 0.115, xcrp.y1, sx + 0.115, vss_y)
    rail_h = xcrp.pad["bot"]["met1"][1] - 0.5
    rail_j = rail_h - 1.0
    box("met1", xcrp.x0 + 0.3, rail_h, xcrp.x1 - 0.3, xcrp.pad["bot"]["met1"][3])
    xmbn.place(xcrp.x1 + 1.0 + 0.49, diff_top, "top")
    for sx, net in zip(xmbn.strips, xmbn.strip_nets()):
        if net == "vss":
            box("met1", sx - 0.115, xmbn.y1, sx + 0.115, vss_y)
        else:
            v1(sx, xmbn.y1 - 0.3)
            v1(sx, xmbn.y0 + 0.3)
            vline("met2", sx, xmbn.y1 - 0.3, rail_j)
            v1(sx, rail_j)
    qn = xmbn.pad["bot"]["met1"]
    label("met1", "byp_n", (qn[0] + qn[2]) / 2, (qn[1] + qn[3]) / 2)
    c = cell(res_cell(DEV["XRrn"][2]["w"], DEV["XRrn"][2]["l"], 1))
    hr = sorted(shapes_um(c, "met1"), key=lambda s: s[1])
    xr = xmbn.x1 + 1.0 + half
    yr = diff_top - 0.5 - hr[1][3]
    heads = wide_resistor("XRrn", xr, yr)
    box("met1", heads[1][0], heads[1][1], heads[1][2], vss_y)
    for hx in (heads[0][0] + 0.5, (heads[0][0] + heads[0][2]) / 2, heads[0][2] - 0.5):
        v1(hx, heads[0][1] + 0.3)
        vline("met2", hx, heads[0][1] + 0.3, rail_j)
        v1(hx, rail_j)
    rail(xcrp.x0, xs_l, rail_h)
    rail(xmbn.x0 - 0.3, xs_s, rail_j)
    rail(band_x0, heads[1][2], vss_y)
    label("met1", "vss", band_x0 + 1.0, vss_y)

    # supply straps
    for x, y0, y1, net in ((xs_l, rail_h, ivdd_y, "vdd_l"), (xs_s, rail_j, top_g, "vss_l")):
        vline("met2", x, y0 - RAIL_W / 2, y1 + RAIL_W / 2, STRAP_W)
        for y in {"vdd_l": (rail_h, ivdd_y), "vss_l": (rail_j, vssl_y, top_g)}[net]:
            via("via1", x - STRAP_W / 2 + 0.06, y - RAIL_W / 2 + 0.06, x + STRAP_W / 2 - 0.06, y + RAIL_W / 2 - 0.06)
        label("met2", net, x, (y0 + y1) / 2)

    # outputs
    label("met2", "out", do, 0.9 * INV_GAP)
    return locals()


def main():
    build()
    bb = TOP.dbbox()
    out = CANVAS.write()
    print(f"wrote {out.relative_to(ROOT)}: {bb.width():.1f} x {bb.height():.1f} um, {bb.width() * bb.height():.0f} um2")


if __name__ == "__main__":
    main()
