# =============================================================================
# cellrows.py  rows of small devices for the digital blocks
# =============================================================================
"""Shared by layout/maid_tspc16.py and layout/maid_ctlbuf.py. A row holds
single-finger kit devices side by side, each with its source and drain
brought to met2 at the strip end facing the row's strip channel, and its gate
to met2 at the pad facing the gate channel. The blocks' own scripts place the
rows, channels and spines.
"""

import klayout.db as db

from primitives import fmt, u

GAP = 0.30        # between device cells
PAD = 0.32        # via1 pad length along a stub or track
HALF = 0.13       # half width of a stub, track or spine
PITCH = 0.60      # track and spine pitch


def device_cell(canvas, model, w, l, gate_top):
    """Kit cell of one finger with its gate contact on one end only."""
    name = f"{model.split('__')[1]}_w{fmt(w)}_l{fmt(l)}_g{'t' if gate_top else 'b'}"
    canvas.specs[name] = (model, f"w {w:.3f} l {l:.3f} nf 1 m 1 guard 0 topc {int(gate_top)} botc {int(not gate_top)}")
    return name


def geometry(canvas, name):
    c = canvas.cell(name)
    diff = canvas.shapes_um(c, "diff")[0]
    strips, pad = [], None
    for s in canvas.shapes_um(c, "met1"):
        if s[1] >= diff[1] - 1e-6 and s[3] <= diff[3] + 1e-6:
            strips.append(s)
        else:
            pad = s
    strips.sort()
    bb = c.dbbox()
    return {"diff": diff, "strips": strips, "pad": pad, "bbox": (bb.left, bb.bottom, bb.right, bb.top)}


def via1(canvas, x, y, along_y):
    """A via1 at (x, y) with its longer enclosures along y (a stub) or along x (a track)."""
    ax, ay = (0.13, 0.16) if along_y else (0.16, 0.13)
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - ax, y - ay, x + ax, y + ay)
    canvas.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


class Row:
    """Devices of one polarity side by side. edge is the common diffusion edge facing the strip channel:
    the bottom edge of an nfet row (strips fall, gates rise), the top edge of a pfet row (strips rise,
    gates fall)."""

    def __init__(self, canvas, devices, names, nfet, x0, edge, starts=None):
        self.canvas, self.nfet = canvas, nfet
        self.strips, self.gates = [], []          # (net, x, y)
        self.extent, self.gaps = {}, []
        self.x0, x = x0, x0
        lo, hi, far = [], [], []
        for name in names:
            model, nets, p = devices[name]
            if int(p.get("nf", 1)) != 1:
                raise SystemExit(f"{name}: only single-finger devices are drawn in rows")
            device_cell(canvas, model, p["w"], p["l"], nfet)
        canvas.draw_devices()
        for name in names:
            model, nets, p = devices[name]
            cname = device_cell(canvas, model, p["w"], p["l"], nfet)
            g = geometry(canvas, cname)
            natural = x
            if starts and name in starts:
                x = max(x, starts[name])
            if name != names[0]:
                # every place for a met2 vertical between this cell and the last
                gap = natural - GAP / 2
                while gap <= x - GAP / 2 + 1e-6:
                    self.gaps.append(gap)
                    gap += 0.45
                if self.gaps[-1] < x - GAP / 2 - 1e-6:
                    self.gaps.append(x - GAP / 2)
            dy = edge - (g["diff"][1] if nfet else g["diff"][3])
            dx = x - g["bbox"][0]
            canvas.top.insert(db.CellInstArray(canvas.cell(cname).cell_index(), db.Trans(u(dx), u(dy))))
            drain, gate, source = nets[0], nets[1], nets[2]
            for s, net in zip(g["strips"], (source, drain)):
                sx = dx + (s[0] + s[2]) / 2
                sy = edge + PAD / 2 if nfet else edge - PAD / 2
                via1(canvas, sx, sy, True)
                self.strips.append((net, sx, sy))
            pad = g["pad"]
            gx, gy = dx + (pad[0] + pad[2]) / 2, dy + (pad[1] + pad[3]) / 2
            via1(canvas, gx, gy, False)
            canvas.box("met2", gx - 0.13, gy - 0.16, gx + 0.13, gy + 0.16)
            self.gates.append((gate, gx, gy))
            far.append(dy + (g["diff"][3] if nfet else g["diff"][1]))
            lo.append(dy + g["bbox"][1])
            hi.append(dy + g["bbox"][3])
            self.extent[name] = (x, dx + g["bbox"][2])
            x = dx + g["bbox"][2] + GAP
        self.x1 = x - GAP
        self.bottom, self.top = min(lo), max(hi)
        self.edge = edge
        # one implant over the row, since the cells' own implants sit closer than their spacing rule
        layer = "nsdm" if nfet else "psdm"
        if nfet:
            canvas.box(layer, self.x0, edge - 0.125, self.x1, max(far) + 0.125)
        else:
            canvas.box(layer, self.x0, min(far) - 0.125, self.x1, edge + 0.125)


def tap(canvas, kind, x0, x1, yc):
    """A tap stripe centred on yc: p for the substrate, n for an n-well (the caller draws the well)."""
    h = 0.205
    canvas.box("tap", x0, yc - h, x1, yc + h)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, yc - h - 0.125, x1 + 0.125, yc + h + 0.125)
    canvas.box("li", x0 + 0.04, yc - h + 0.04, x1 - 0.04, yc + h - 0.04)
    canvas.box("met1", x0 + 0.06, yc - h + 0.06, x1 - 0.06, yc + h - 0.06)
    for step, layer in ((0.34, "licon"), (0.36, "mcon")):
        n = int((x1 - x0 - 0.6) / step)
        start = (x0 + x1) / 2 - (n - 1) * step / 2
        for i in range(n):
            c = start + i * step
            canvas.box(layer, c - 0.085, yc - 0.085, c + 0.085, yc + 0.085)


def pack(spans, gap=PITCH):
    """Left-edge packing: the lane of each (lo, hi) span, spans in one lane at least gap apart."""
    order = sorted(range(len(spans)), key=lambda k: spans[k][0])
    ends, lane = [], {}
    for k in order:
        lo, hi = spans[k]
        for i, end in enumerate(ends):
            if lo > end + gap:
                ends[i] = hi
                lane[k] = i
                break
        else:
            lane[k] = len(ends)
            ends.append(hi)
    return [lane[k] for k in range(len(spans))], len(ends)
