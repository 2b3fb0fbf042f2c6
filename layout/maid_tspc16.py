# =============================================================================
# maid_tspc16.py  drawn gated TSPC divide-by-16
# =============================================================================
"""Writes build/layout/maid_tspc16.gds, with every size from
spice/maid_tspc16.spice. The nfets stand in one row and the pfets in one row
above it, one column for each stage, so that a stage's nets stay short.
Sources and drains fall (nfets) or rise (pfets) on met2 stubs to met1 tracks
in a channel of their own, and the gates of both rows meet tracks in the
channel between the rows, the nfets' tracks below the pfets'. A net found in
more than one channel joins its tracks on met2 connectors, which cross a row
in a gap between two cells.

Run with $PYTHON_EXE layout/maid_tspc16.py.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from cellrows import HALF, PITCH, Row, pack, tap, via1  # noqa: E402
from primitives import ROOT, Canvas, parse, ports  # noqa: E402

CELL = "maid_tspc16"
DEV = parse(ROOT / "spice" / f"{CELL}.spice")
PORTS = ports(ROOT / "spice" / f"{CELL}.spice", CELL)
# Each stage takes its clock at its left end and gives q at its right end, next to the clock devices of
# the stage after it.
EDGES = [["XMen", "XMg2", "XMg1", "XPen", "XPg2", "XPg1"], ["XMo", "XPo"]]
STAGES = [[f"XM{k}8", f"XM{k}6", f"XKy{k}", f"XM{k}5", f"XM{k}p", f"XKa{k}", f"XM{k}3", f"XM{k}9",
           f"XM{k}2", f"XM{k}4", f"XP{k}p", f"XKx{k}", f"XM{k}1", f"XM{k}7"] for k in range(1, 5)]
GROUPS = EDGES[:1] + STAGES + EDGES[1:]
if sorted(sum(GROUPS, [])) != sorted(DEV):
    raise SystemExit(f"{CELL}: the floorplan does not hold exactly the devices of the netlist")
NFETS = [k for group in GROUPS for k in group if "nfet" in DEV[k][0]]
PFETS = [k for group in GROUPS for k in group if "pfet" in DEV[k][0]]

CANVAS = Canvas(CELL)
box = CANVAS.box
CLEAR = 0.45      # least distance between the centres of two met2 verticals of different nets


def rows(n_edge, p_edge, starts=None):
    nrow = Row(CANVAS, DEV, NFETS, True, 0.0, n_edge, starts)
    prow = Row(CANVAS, DEV, PFETS, False, 0.0, p_edge, starts)
    return nrow, prow


def group_starts():
    """Each stage's nfets and pfets start at one x, so a stage's nets stay within its own columns."""
    nrow, prow = rows(0.0, 0.0)
    CANVAS.top.clear()
    starts, x = {}, 0.0
    for group in GROUPS:
        width = {True: 0.0, False: 0.0}
        for name in group:
            xl, xr = (nrow if "nfet" in DEV[name][0] else prow).extent[name]
            width["nfet" in DEV[name][0]] += xr - xl + 0.3
        first = [next(k for k in group if ("nfet" in DEV[k][0]) == n) for n in (True, False)]
        for name in first:
            starts[name] = x
        x += max(width.values())
    return starts, nrow.top, -prow.bottom


ZONES = ["a", "bn", "bp", "c"]


def connector(near, candidates, avoid, taken, low, high):
    """The candidate x nearest near that keeps clear of the stubs in avoid and of the connectors taken
    that share a channel with this one."""
    span = (ZONES.index(low), ZONES.index(high))
    for x in sorted(candidates, key=lambda c: abs(c - near)):
        if all(abs(x - a) >= CLEAR for a in avoid) and \
                all(abs(x - t) >= CLEAR for t, z0, z1 in taken if z0 <= span[1] and span[0] <= z1):
            taken.append((x, *span))
            return x
    return None


LANDED = {}


def land(x, y):
    """A via1 onto a track; one that would crowd a via already there on the same track joins it on met2
    instead."""
    near = [v for v in LANDED.setdefault(round(y, 3), []) if abs(v - x) < 0.5]
    if not near:
        LANDED[round(y, 3)].append(x)
        via1(CANVAS, x, y, False)
    elif abs(near[0] - x) > 1e-6:
        box("met2", min(x, near[0]) - HALF, y - 0.16, max(x, near[0]) + HALF, y + 0.16)


def main():
    starts, n_rise, p_fall = group_starts()
    nrow, prow = rows(0.0, 100.0, starts)
    tap_x = -0.55
    terms = {"a": nrow.strips + [("vss", tap_x, None)], "bn": nrow.gates, "bp": prow.gates,
             "c": prow.strips + [("vdd", tap_x, None)]}
    CANVAS.top.clear()

    # connectors between channels: through a gap of the row that they cross, or between the gate channels
    xs = {}
    for name, group in terms.items():
        for net, x, y in group:
            xs.setdefault(net, {}).setdefault(name, []).append(x)
    n_gates = [x for net, x, y in nrow.gates]
    p_gates = [x for net, x, y in prow.gates]
    fine = [k * 0.05 for k in range(int(max(nrow.x1, prow.x1) / 0.05) + 1)]
    links, taken = {}, []
    for net in sorted(xs, key=lambda n: -sum(len(v) for v in xs[n].values())):
        chans = set(xs[net])
        if len(chans) == 1:
            continue
        every = [x for v in xs[net].values() for x in v]
        near = sum(every) / len(every)
        hub = "bn" if "bn" in chans or "bp" not in chans else "bp"
        xs[net].setdefault(hub, [])
        plan = []
        if "bn" in chans and "bp" in chans:
            # on one of its own gate stubs where it can, else anywhere clear of other nets' gates
            own = xs[net]["bn"] + xs[net]["bp"]
            others = [x for n, x, y in nrow.gates + prow.gates if n != net]
            plan.append(("bn", "bp", own, others))
        if "a" in chans:
            plan.append(("a", hub, nrow.gaps, p_gates if hub == "bp" else []))
        if "c" in chans:
            top = "bp" if "bp" in chans else hub
            plan.append((top, "c", prow.gaps, n_gates if top == "bn" else []))
        for low, high, candidates, avoid in plan:
            x = connector(near, candidates, avoid, taken, low, high)
            if x is None and (low, high) == ("bn", "bp") and candidates is not fine:
                plan.append(("bn", "bp", fine, n_gates + p_gates))
                continue
            if x is None and (low, high) == ("bn", "c"):
                # through the pfet gate channel instead, on a track of its own there
                xs[net].setdefault("bp", [])
                plan += [("bp", "c", prow.gaps, []), ("bn", "bp", fine, n_gates + p_gates)]
                continue
            if x is None:
                raise SystemExit(f"{CELL}: no room for {net}'s connector from {low} to {high} near x {near:.2f}")
            links.setdefault(net, []).append((low, high, x))
            xs[net][low].append(x)
            xs[net][high].append(x)

    # track lanes of each channel
    lanes = {}
    for name in terms:
        nets = sorted(n for n in xs if xs[n].get(name))
        lane_of, count = pack([(min(xs[n][name]), max(xs[n][name])) for n in nets])
        lanes[name] = ({n: k for n, k in zip(nets, lane_of)}, count)

    # heights, bottom up
    ptap_y = -0.55
    a_top = ptap_y - 0.7
    bn_base = n_rise + 0.45
    bp_base = bn_base + lanes["bn"][1] * PITCH
    p_edge = bp_base + (lanes["bp"][1] - 1) * PITCH + 0.45 + p_fall
    ntap_y = p_edge + 0.55
    base = {"a": (a_top, -1), "bn": (bn_base, 1), "bp": (bp_base, 1), "c": (ntap_y + 0.7, 1)}

    def track(name, net):
        y0, sign = base[name]
        return y0 + sign * lanes[name][0][net] * PITCH

    nrow, prow = rows(0.0, p_edge, starts)
    terms = {"a": nrow.strips + [("vss", tap_x, ptap_y)], "bn": nrow.gates, "bp": prow.gates,
             "c": prow.strips + [("vdd", tap_x, ntap_y)]}
    down = {"a": True, "bn": False, "bp": True, "c": False}

    # taps and well
    left = tap_x - 0.4
    tap(CANVAS, "p", left, nrow.x1 + 0.2, ptap_y)
    tap(CANVAS, "n", left, prow.x1 + 0.2, ntap_y)
    for x, y in ((tap_x, ptap_y), (tap_x, ntap_y)):
        via1(CANVAS, x, y, False)
    box("nwell", left - 0.4, prow.bottom, prow.x1 + 0.6, ntap_y + 0.4)

    # stubs, tracks and connectors
    for name, group in terms.items():
        for net, x, y in group:
            ty = track(name, net)
            if down[name]:
                box("met2", x - HALF, ty - 0.16, x + HALF, y + 0.16)
            else:
                box("met2", x - HALF, y - 0.16, x + HALF, ty + 0.16)
            land(x, ty)
    for name in terms:
        for net in lanes[name][0]:
            ty = track(name, net)
            box("met1", min(xs[net][name]) - 0.16, ty - HALF, max(xs[net][name]) + 0.16, ty + HALF)
    for net, joins in links.items():
        for low, high, x in joins:
            y0, y1 = sorted((track(low, net), track(high, net)))
            box("met2", x - HALF, y0 - 0.16, x + HALF, y1 + 0.16)
            land(x, y0)
            land(x, y1)

    # pins
    for net in PORTS:
        name = min(xs[net], key=lambda n: "bn a c bp".split().index(n))
        CANVAS.label("met1", net, min(xs[net][name]), track(name, net))

    out = CANVAS.write()
    bb = CANVAS.top.dbbox()
    print(f"wrote {out.relative_to(ROOT)}: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um2")


if __name__ == "__main__":
    main()
