# =============================================================================
# primitives.py  layers, vias, labels and kit device cells for layouts
# =============================================================================
"""Shared by the layout scripts in layout/. Placement and wiring stay in
each block's own script.
"""

import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------


def ports(path, name):
    """Ports of subcircuit name in path."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    sys.exit(f"no subcircuit {name} in {path}")


def parse(path):
    """Kit devices of the first subcircuit in path: name -> (model, nets, params)."""
    devices, inside = {}, False
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            break
        if not inside or not words[0][0] in "xX":
            continue
        params = {k.lower(): float(v) for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        if plain[-1].startswith("sky130_fd_pr__"):
            devices[words[0]] = (plain[-1], plain[:-1], params)
    return devices


# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
     "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
     "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
     "lvtn": (125, 44)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# via: size, pitch, enclosure below (x, y), enclosure above (x, y)
VIA = {"via1": (0.15, 0.32, "met1", "met2", (0.055, 0.085), (0.055, 0.085)),
       "via2": (0.20, 0.40, "met2", "met3", (0.05, 0.09), (0.07, 0.07)),
       "via3": (0.20, 0.40, "met3", "met4", (0.09, 0.09), (0.1, 0.1)),
       "via4": (0.80, 1.60, "met4", "met5", (0.2, 0.2), (0.32, 0.32))}
STACK = ["met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

RSEG = 25.0   # longest resistor segment; longer resistors are drawn as segments in series
RES_SUFFIX = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def snap(x):
    """Onto the 5 nm grid."""
    return round(x * 200) / 200


def u(x):
    return int(round(snap(x) * 1000))


def fmt(x):
    return ("%.3f" % x).rstrip("0").rstrip(".").replace(".", "p")


def seg(length):
    n = max(1, math.ceil(length / RSEG - 1e-9))
    return n, length / n


# -----------------------------------------------------------------------------
# Canvas: one top cell and the kit device cells that it places
# -----------------------------------------------------------------------------


class Canvas:
    """A layout with one top cell. Each distinct device is drawn once by the
    kit's own procedures in Magic (layout/devices.tcl) and read as a subcell."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*ld) for key, ld in L.items()}
        self.specs = {}
        self.cells = {}

    # shapes
    def box(self, layer, x0, y0, x1, y1, cell=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        (cell or self.top).shapes(self.layers[layer]).insert(db.Box(u(x0), u(y0), u(x1), u(y1)))

    def label(self, layer, text, x, y):
        for table in (LABEL, PIN):
            index = self.layout.layer(*table[layer])
            self.top.shapes(index).insert(db.Text(text, db.Trans(u(x), u(y))))

    def via(self, name, x0, y0, x1, y1):
        """An array of vias filling the box, with the metal pads around it."""
        size, pitch, below, above, eb, ea = VIA[name]
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        wx, wy = size + (nx - 1) * pitch, size + (ny - 1) * pitch
        for i in range(nx):
            for j in range(ny):
                vx = snap(cx - wx / 2 + i * pitch)
                vy = snap(cy - wy / 2 + j * pitch)
                self.box(name, vx, vy, vx + size, vy + size)
        self.box(below, cx - wx / 2 - eb[0], cy - wy / 2 - eb[1], cx + wx / 2 + eb[0], cy + wy / 2 + eb[1])
        self.box(above, cx - wx / 2 - ea[0], cy - wy / 2 - ea[1], cx + wx / 2 + ea[0], cy + wy / 2 + ea[1])

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Vias from metal lo up to metal hi over the box."""
        a, b = STACK.index(lo), STACK.index(hi)
        for k in range(a + 1, b, 2):
            self.via(STACK[k], x0, y0, x1, y1)

    # kit device cells
    def mos_cell(self, model, w, l):
        name = f"{model.split('__')[1]}_w{fmt(w)}_l{fmt(l)}"
        self.specs[name] = (model, f"w {w:.3f} l {l:.3f} nf 1 m 1 guard 0 topc 1 botc 1")
        return name

    def res_cell(self, w, l, nx):
        suffix = RES_SUFFIX[round(w, 2)]
        name = f"res_{suffix}_l{fmt(l)}_x{nx}"
        self.specs[name] = (f"sky130_fd_pr__res_high_po_{suffix}", f"l {l:.3f} nx {nx} guard 0")
        return name

    def mim_cell(self, w, l):
        name = f"mim_w{fmt(w)}_l{fmt(l)}"
        self.specs[name] = ("sky130_fd_pr__cap_mim_m3_1", f"w {w:.3f} l {l:.3f}")
        return name

    def draw_devices(self):
        """Draws every device cell asked for that build/layout does not hold yet."""
        if all((OUT / f"{name}.gds").is_file() and name in self.cells for name in self.specs):
            return
        OUT.mkdir(parents=True, exist_ok=True)
        listing = OUT / "devices.txt"
        listing.write_text("".join(f"{name} {proc} {args}\n" for name, (proc, args) in sorted(self.specs.items())))
        env = dict(os.environ, MAID_DEVICES=str(listing), MAID_OUT=str(OUT))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                              str(ROOT / "layout" / "devices.tcl")], env=env, capture_output=True, text=True, cwd=OUT)
        for name in self.specs:
            if not (OUT / f"{name}.gds").is_file():
                sys.exit(f"{self.name}: Magic drew no {name}\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    def cell(self, name):
        if name not in self.cells:
            opts = db.LoadLayoutOptions()
            opts.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
            self.layout.read(str(OUT / f"{name}.gds"), opts)
            self.cells[name] = self.layout.cell(name)
        return self.cells[name]

    def shapes_um(self, c, layer):
        out = []
        it = c.begin_shapes_rec(self.layers[layer])
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
            it.next()
        return out

    def write(self):
        out = OUT / f"{self.name}.gds"
        self.layout.write(str(out))
        return out
