# =============================================================================
# maid_tspc16.py  drawn gated TSPC divide-by-16
# =============================================================================
"""Writes build/layout/maid_tspc16.gds, with every size from
spice/maid_tspc16.spice. The devices are drawn as diffusion chains, nfets in
a row below and pfets in a row above, on one grid of columns that alternate
between gates and source-drain regions, so that a stack's middle node is a
bare strip of diffusion. Every nfet has the low threshold, under one lvtn
shape. Gates and source-drain contacts meet met1 tracks in
the channel between the rows: gates through their own poly, sources and
drains through li stubs.

Run with $PYTHON_EXE layout/maid_tspc16.py.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from cellrows import tap  # noqa: E402
from primitives import ROOT, Canvas, parse, ports  # noqa: E402

CELL = "maid_tspc16"
DEV = parse(ROOT / "spice" / f"{CELL}.spice")
PORTS = ports(ROOT / "spice" / f"{CELL}.spice", CELL)
RAILS = ("vss", "vdd")

# -----------------------------------------------------------------------------
# Rules and pitches
# -----------------------------------------------------------------------------

CUT = 0.17        # licon and mcon
CONTACT = 0.55    # source-drain region between two gates, li at 0.35 um from a gate's centre
END = 0.145       # diffusion beyond a contact's centre at a chain's end
BREAK = 0.60      # between the contact centres of two chains
JOG = 0.08        # a wider source-drain region keeps this far from the narrower gate
ENDCAP = 0.13     # poly beyond diffusion
LEVEL = 0.46      # track pitch in the channel
EDGE = 0.45       # from a row's diffusion edge to the nearest track
HALF = 0.115      # half height of a met1 track

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Each group is a chain of columns, node and gate in turn, for the nfet row and
# the pfet row. A node names its net, a gate its device; None leaves the row
# empty there. Gates of one net in both rows share a poly line.


def stage(k, clock):
    """Stage k with a, b, q at the columns that keep the channel's tracks in a short order."""
    nets = {"a": f"a{k}", "b": f"b{k}", "q": f"q{k}", "x": f"x{k}", "y": f"y{k}", "z": f"z{k}"}
    n = [None, None, "a", "3", "vss", "Ka", "vss", "Ky", "vss", "6", "y", "5", "b", "p", "vss", "8", "z", "9", "q"]
    p = ["a", "2", "x", "1", "vdd", "Kx", "vdd", "Pp", "x", None, None, None, None, None, "b", "4", "vdd", "7", "q"]

    def name(token, index, nfet):
        if token is None:
            return None
        if index % 2 == 0:
            return nets.get(token, token)
        if token.startswith("K"):
            return f"XK{token[1]}{k}"
        if token == "Pp":
            return f"XP{k}p"
        return f"XM{k}{token}"
    return ([name(t, i, True) for i, t in enumerate(n)], [name(t, i, False) for i, t in enumerate(p)])


GROUPS = [
    (["park", "XMen", "vss"], ["park", "XPen", "vdd"]),
    (["clock_nand", "XMg1", "gate_stack", "XMg2", "vss"], ["clock_nand", "XPg1", "vdd", "XPg2", "clock_nand"]),
    (["clock_buf", "XMb1", "vss", "XMb2", "clock_gated"], ["clock_buf", "XPb1", "vdd", "XPb2", "clock_gated"]),
    stage(1, "clock_gated"), stage(2, "q1"), stage(3, "q2"), stage(4, "q3"),
    (["div16", "XMo", "vss"], ["div16", "XPo", "vdd"]),
]


def check():
    """Every device once, each between the nets of its netlist line."""
    placed = []
    for nrow, prow in GROUPS:
        for row, model in ((nrow, "nfet"), (prow, "pfet")):
            for i in range(1, len(row), 2):
                if row[i] is None:
                    continue
                name = row[i]
                kind, nets, _ = DEV[name]
                if model not in kind:
                    raise SystemExit(f"{CELL}: {name} drawn in the {model} row")
                sides = {row[i - 1], row[i + 1]}
                if sides != {nets[0], nets[2]} or None in sides:
                    raise SystemExit(f"{CELL}: {name} drawn between {sorted(map(str, sides))}, netlist {nets[0]} {nets[2]}")
                placed.append(name)
    if sorted(placed) != sorted(DEV):
        missing = sorted(set(DEV) - set(placed))
        raise SystemExit(f"{CELL}: the floorplan does not hold exactly the devices of the netlist ({missing})")


def bare():
    """Nets that only join two source-drain terminals: drawn as shared diffusion with no contact."""
    count = {}
    for kind, nets, _ in DEV.values():
        for role, net in zip("dgs", nets[:3]):
            count.setdefault(net, []).append(role)
    return {net for net, roles in count.items() if len(roles) == 2 and "g" not in roles} - set(PORTS)


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------


def columns():
    """x of every column of every group: (group, index) -> (left, right, centre)."""
    place, x = {}, 0.0
    for g, (nrow, prow) in enumerate(GROUPS):
        count = len(nrow)
        for i in range(count):
            if i % 2:
                length = max(DEV[d][2]["l"] for d in (nrow[i], prow[i]) if d)
                place[(g, i)] = (x, x + length, x + length / 2)
                x += length
            elif i == 0:
                place[(g, i)] = (x - 0.275, x, x - 0.275)
            elif i == count - 1:
                place[(g, i)] = (x, x + 0.275, x + 0.275)
                x += 0.275 + BREAK + 0.275
            else:
                place[(g, i)] = (x, x + CONTACT, x + CONTACT / 2)
                x += CONTACT
    shift = 0.275
    return {k: (a + shift, b + shift, c + shift) for k, (a, b, c) in place.items()}


def width(name):
    return DEV[name][2]["w"]


def length(name):
    return DEV[name][2]["l"]


# -----------------------------------------------------------------------------
# Channel: what lands on which track
# -----------------------------------------------------------------------------


def landings(place, skip):
    """Per net, the x of every stub and gate contact, and the order its tracks must keep
    (net below net, in levels)."""
    land, below = {}, []
    for g, (nrow, prow) in enumerate(GROUPS):
        for i in range(len(nrow)):
            xc = place[(g, i)][2]
            if i % 2:
                nets = [DEV[d][1][1] if d else None for d in (nrow[i], prow[i])]
            else:
                nets = [nrow[i], prow[i]]
            nets = [None if (n in RAILS or n in skip) else n for n in nets]
            for net in nets:
                if net:
                    land.setdefault(net, set()).add(round(xc, 3))
            if nets[0] and nets[1] and nets[0] != nets[1]:
                below.append((nets[0], nets[1], 2 if i % 2 else 1))
    return land, below


def levels(land, below):
    """Lowest level for each net in topological order of the constraints, sharing a level with
    nets whose spans keep clear."""
    preds = {net: [] for net in land}
    for lo, hi, gap in below:
        preds[hi].append((lo, gap))
    order, seen = [], set()

    def visit(net, stack=()):
        if net in seen:
            return
        if net in stack:
            raise SystemExit(f"{CELL}: the channel's track order has a cycle through {net}")
        for lo, _ in preds[net]:
            visit(lo, stack + (net,))
        seen.add(net)
        order.append(net)
    for net in sorted(land, key=lambda n: min(land[n])):
        visit(net)
    level, spans = {}, {}
    for net in order:
        lo_x, hi_x = min(land[net]) - 0.3, max(land[net]) + 0.3
        k = max([level[p] + gap for p, gap in preds[net]] + [0])
        while any(not (hi_x + 0.2 < a or b + 0.2 < lo_x) for a, b in spans.get(k, [])):
            k += 1
        level[net] = k
        spans.setdefault(k, []).append((lo_x, hi_x))
    return level


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

CANVAS = Canvas(CELL)
box = CANVAS.box


def cut(layer, x, y):
    box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def mcon(x, y):
    cut("mcon", x, y)
    box("met1", x - 0.145, y - HALF, x + 0.145, y + HALF)


def poly_contact(x, y, gate_length):
    half = max(gate_length / 2, 0.135)
    box("poly", x - half, y - 0.165, x + half, y + 0.165)
    cut("licon", x, y)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    mcon(x, y)


def licons(x, y0, y1):
    """A column of contacts on diffusion from y0 to y1; returns the lowest and highest cut centres."""
    span = y1 - y0 - 0.12 - CUT
    count = int(span / 0.34 + 1e-6) + 1
    pitch = span / (count - 1) if count > 1 else 0
    first = y0 + 0.06 + CUT / 2 + (0 if count > 1 else span / 2)
    ys = [first + k * pitch for k in range(count)]
    for y in ys:
        cut("licon", x, y)
    return ys[0], ys[-1]


def main():
    check()
    skip = bare()
    place = columns()
    land, below = landings(place, skip)
    level = levels(land, below)
    top_level = max(level.values())
    track = {net: EDGE + k * LEVEL for net, k in level.items()}
    y_p = EDGE + top_level * LEVEL + EDGE
    wide_n = max(width(d) for nrow, _ in GROUPS for d in nrow[1::2] if d)
    wide_p = max(width(d) for _, prow in GROUPS for d in prow[1::2] if d)
    y_vss = -wide_n - ENDCAP - 0.2 - 0.205
    y_vdd = y_p + wide_p + ENDCAP + 0.2 + 0.205

    def span(nfet, w):
        return (-w, 0.0) if nfet else (y_p, y_p + w)

    # diffusion, gates and contacts, row by row
    x_lo, x_hi = 1e9, -1e9
    for g, (nrow, prow) in enumerate(GROUPS):
        for nfet, row in ((True, nrow), (False, prow)):
            for i in range(0, len(row), 2):
                net = row[i]
                if net is None:
                    continue
                left = row[i - 1] if i > 0 else None
                right = row[i + 1] if i + 1 < len(row) else None
                xc = place[(g, i)][2]
                xl = place[(g, i - 1)][2] + length(left) / 2 if left else xc - END
                xr = place[(g, i + 1)][2] - length(right) / 2 if right else xc + END
                wl, wr = (width(left) if left else 0), (width(right) if right else 0)
                narrow, wide = min(w for w in (wl, wr) if w), max(wl, wr)
                box("diff", xl, *span(nfet, narrow)[:1], xr, span(nfet, narrow)[1])
                if wide > narrow:
                    a, b = (xl, xr - JOG) if wl > wr else (xl + JOG, xr)
                    if not left or not right:
                        a, b = xl, xr
                    box("diff", a, span(nfet, wide)[0], b, span(nfet, wide)[1])
                x_lo, x_hi = min(x_lo, xl), max(x_hi, xr)
                if net in skip:
                    continue
                y0, y1 = span(nfet, wide)
                low, high = licons(xc, y0, y1)
                if net in RAILS:
                    if nfet:
                        box("li", xc - 0.085, y_vss, xc + 0.085, high + 0.165)
                    else:
                        box("li", xc - 0.085, low - 0.165, xc + 0.085, y_vdd)
                    continue
                other = (prow if nfet else nrow)[i]
                if nfet and other == net:
                    continue    # drawn from the pfet side
                ty = track[net]
                if other == net:
                    n_low = licons_at(place, g, i, nrow, True, span)
                    box("li", xc - 0.085, n_low - 0.165, xc + 0.085, high + 0.165)
                elif nfet:
                    box("li", xc - 0.085, low - 0.165, xc + 0.085, ty + 0.085)
                else:
                    box("li", xc - 0.085, ty - 0.085, xc + 0.085, high + 0.165)
                mcon(xc, ty)
            for i in range(1, len(row), 2):
                name = row[i]
                if name is None:
                    continue
                gate = DEV[name][1][1]
                xg, half = place[(g, i)][2], length(name) / 2
                other = (prow if nfet else nrow)[i]
                shared = other is not None and DEV[other][1][1] == gate
                y0, y1 = span(nfet, width(name))
                box("diff", xg - half, y0, xg + half, y1)
                if nfet and shared:
                    y_top = y_p + width(other) + ENDCAP
                    box("poly", xg - half, y0 - ENDCAP, xg + half, y_top)
                    poly_contact(xg, track[gate], length(name))
                elif nfet:
                    box("poly", xg - half, y0 - ENDCAP, xg + half, track[gate])
                    poly_contact(xg, track[gate], length(name))
                elif not shared:
                    box("poly", xg - half, track[gate], xg + half, y1 + ENDCAP)
                    poly_contact(xg, track[gate], length(name))

    # tracks
    for net, xs in land.items():
        a, b = min(xs) - 0.145, max(xs) + 0.145
        if b - a < 0.6:
            a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
        box("met1", a, track[net] - HALF, b, track[net] + HALF)

    # implants, well and taps; every nfet has the low threshold, so one
    # lvtn shape covers the nfet row, 0.18 um beyond each gate
    box("nsdm", x_lo - 0.125, -wide_n - 0.125, x_hi + 0.125, 0.125)
    if any(kind != "sky130_fd_pr__nfet_01v8_lvt" for kind, _, _ in DEV.values() if "nfet" in kind):
        raise SystemExit(f"{CELL}: the nfet row is drawn under one lvtn shape, so every nfet must be nfet_01v8_lvt")
    box("lvtn", x_lo - 0.18, -wide_n - 0.18, x_hi + 0.18, 0.18)
    box("psdm", x_lo - 0.125, y_p - 0.125, x_hi + 0.125, y_p + wide_p + 0.125)
    tap(CANVAS, "p", x_lo - 0.3, x_hi + 0.3, y_vss)
    tap(CANVAS, "n", x_lo - 0.3, x_hi + 0.3, y_vdd)
    box("nwell", x_lo - 0.6, y_p - 0.35, x_hi + 0.6, y_vdd + 0.5)

    # pins
    for net in PORTS:
        if net == "vss":
            CANVAS.label("met1", net, x_lo, y_vss)
        elif net == "vdd":
            CANVAS.label("met1", net, x_lo, y_vdd)
        else:
            CANVAS.label("met1", net, min(land[net]), track[net])

    out = CANVAS.write()
    bb = CANVAS.top.dbbox()
    print(f"wrote {out.relative_to(ROOT)}: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um2, "
          f"{top_level + 1} track levels")


def licons_at(place, g, i, nrow, nfet, span):
    """Lowest contact centre of the nfet row's node at column i, whose contacts were already drawn."""
    left, right = nrow[i - 1] if i > 0 else None, nrow[i + 1] if i + 1 < len(nrow) else None
    wide = max(width(d) for d in (left, right) if d)
    y0, y1 = span(True, wide)
    span_y = y1 - y0 - 0.12 - CUT
    count = int(span_y / 0.34 + 1e-6) + 1
    return y0 + 0.06 + CUT / 2 + (0 if count > 1 else span_y / 2)


if __name__ == "__main__":
    main()
