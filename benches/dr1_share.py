#!/usr/bin/env python3
# ============================================================================
# dr1_share.py  lock range of each injection alone, code 8
# ============================================================================
import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import sys
import threading
import tomllib

import maidbench as mb

ROOT = mb.ROOT
LIMITS = ROOT / "signoff" / "maid.limits.toml"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
HARNESS = ROOT / "benches" / "common" / "harness.spice"
CODE_LINES = ROOT / "benches" / "common" / "code_static.spice"

BLOCKS = ("maid_core", "maid_ctlbuf", "maid_injbuf", "maid_outbuf", "maid_railsel", "maid_tspc16")
KIT_CELL_NAMES = ("sky130_fd_sc_hd__inv_4",)

STEP = 0.005
CASE_RUNS = 14
LOCK_STOP = 40e-9
LIVE_TANK_V = 0.1

# Each case names the coupling capacitors that are moved off the buffer
# onto their gate's own bias side: the mixer gate's XRmg end (vmb) or the
# tail gate's XRtg end (ni). On the extracted core a capacitor is found by
# its two nets, the core's pin and the gate net.
CASES = {
    "voltage only": {"XCtg": ("iinj", "ni")},
    "current only": {"XCmg": ("vinj", "vmb")},
    "both":         {},
}
GATE_NET = {"XCtg": "xlc_tg", "XCmg": "xlc_mg"}
EXTRACTED = ROOT / "build" / "pex" / "maid_core.spice"

# First step of each side, lower and upper, near the edges seen at ss_cold
# on the extracted core, so that a case's runs reach both edges.
FIRST_STEP = {"voltage only": (8, 5), "current only": (5, 4), "both": (14, 10)}


class ShareError(Exception):
    """A case that cannot give an edge."""


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def corner_settings(name):
    with open(LIMITS, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise ShareError(f"no corner {name} in {LIMITS.name} (have {', '.join(corners)})")
    return corners[name]


def header(corner):
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}.spice",
              f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}__lin.spice"]
    missing = [name for name in files if not (KIT_MODELS / name).is_file()]
    if missing:
        raise ShareError("kit model files missing: " + ", ".join(missing))
    lines = [f"* {corner['name']}"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT_MODELS / name}" for name in files]
    lines += [".option seed=1 reltol=1e-3", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def kit_cells():
    text = KIT_CELLS.read_text()
    found = []
    for name in KIT_CELL_NAMES:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ShareError(f"no subcircuit {name} in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def retie(text, instance, old, new):
    """Move one terminal of a two-terminal instance from net old to net new."""
    pattern = re.compile(rf"^({instance}\s+)(\S+)(\s+)(\S+)(\s.*)$", re.M)
    match = pattern.search(text)
    if not match or old not in (match.group(2), match.group(4)):
        raise ShareError(f"maid_lc: no {instance} on net {old}")
    first, second = match.group(2), match.group(4)
    first, second = (new, second) if first == old else (first, new)
    line = f"{match.group(1)}{first}{match.group(3)}{second}{match.group(5)}"
    return text[:match.start()] + line + text[match.end():]


def retie_extracted(text, pin, gate, new):
    """Move the pin end of the extracted MIM between pin and gate to new."""
    pattern = re.compile(rf"^(X\S+\s+)({pin}\s+{gate}|{gate}\s+{pin})(\s+sky130_fd_pr__cap_mim_m3_1\s.*)$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ShareError(f"extracted core: {len(found)} MIM capacitors between {pin} and {gate}")
    match = pattern.search(text)
    nets = match.group(2).split()
    nets = [new if net == pin else net for net in nets]
    line = f"{match.group(1)}{nets[0]} {nets[1]}{match.group(3)}"
    return text[:match.start()] + line + text[match.end():]


def netlist_copy(folder, moves, extracted):
    spice = folder / "spice"
    if spice.exists():
        shutil.rmtree(spice)
    shutil.copytree(ROOT / "spice", spice)
    if extracted:
        core = EXTRACTED.read_text()
        for instance, (old, new) in moves.items():
            core = retie_extracted(core, old, GATE_NET[instance], "xlc_" + new)
        (spice / "maid_core.spice").write_text(core)
    else:
        lc = (spice / "maid_lc.spice").read_text()
        for instance, (old, new) in moves.items():
            lc = retie(lc, instance, old, new)
        (spice / "maid_lc.spice").write_text(lc)

    # absolute includes, because the decks run from their own folders
    core = spice / "maid_core.spice"
    core.write_text(re.sub(r"^\.include\s+(\S+)", lambda m: f".include {spice / m.group(1)}",
                           core.read_text(), flags=re.M))
    cells = folder / "cells.spice"
    cells.write_text(kit_cells() + "".join(f".include {spice / (block + '.spice')}\n" for block in BLOCKS))
    return spice, cells


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(title, head, cells, spice, params, control):
    lines = [title, f".include {head}", f".include {cells}",
             f".include {spice / 'maid_coil.spice'}", f".include {spice / 'maid.spice'}",
             f".include {HARNESS}", f".include {CODE_LINES}"]
    lines += [f".param {key} = {value}" for key, value in params.items()]
    lines += [".control", "set num_threads=1", control.strip(), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


FREE_CONTROL = """
save tp tn
tran 2p 50n 0 4p
let tank = v(tp) - v(tn)
meas tran free_a when tank=0 td=30n rise=1
meas tran free_b when tank=0 td=30n rise=31
let f_free = 30 / (free_b - free_a)
echo "f_free = $&f_free"
"""

LOCKED_CONTROL = f"""
save out tp tn
tran 2p {LOCK_STOP:.4e} 0 4p
wrdata out.txt v(out)
wrdata tank.txt v(tp)-v(tn)
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, name, folder, head, vdd, extracted):
        self.name = name
        self.folder = folder
        if folder.exists():
            shutil.rmtree(folder)
        self.head = head
        self.vdd = vdd
        self.spice, self.cells = netlist_copy(folder, CASES[name], extracted)
        self.f_free = None
        self.runs = 0
        self.guard = threading.Lock()

    def take_run(self):
        with self.guard:
            if self.runs >= CASE_RUNS:
                return False
            self.runs += 1
            return True

    def free_running(self):
        params = {"code": 8, "inj_on": 0, "div_on": 0, "noise_from": 1, "kick": "100u"}
        text = deck(f"maid free-running at code 8, {self.name}", self.head, self.cells, self.spice,
                    params, FREE_CONTROL)
        _, figures = mb.run(self.folder, "free", text)
        if not figures.get("f_free", 0) > 0:
            raise ShareError(f"{self.name}: no free-running frequency")
        self.f_free = figures["f_free"]

    def locked(self, detuning):
        fin = 2 * self.f_free * (1 + detuning)
        params = {"code": 8, "fin": f"{fin:.6e}", "inj_on": 1, "div_on": 0, "noise_from": 1,
                  "kick": "100u"}
        tag = f"lock_{detuning * 100:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
        text = deck(f"maid at code 8, {self.name}, {detuning * 100:+.1f} %", self.head, self.cells,
                    self.spice, params, LOCKED_CONTROL)
        folder, _ = mb.run(self.folder, tag, text)
        time, value = mb.lock.read_waveform(folder / "out.txt")
        result = mb.lock.measure(time, value, fin, self.vdd, stop=LOCK_STOP)
        if result["verdict"] == mb.lock.UNLOCKED:
            tank_time, (tank,) = mb.read_columns(folder / "tank.txt")
            swing = mb.amplitude(tank_time, tank, after=LOCK_STOP / 2)
            mb.lock.require_live(result, swing, LIVE_TANK_V)
        return result["verdict"] == mb.lock.LOCKED, result["lock_index"]

    def edge(self, sign):
        """Edge on one side as (steps, bound, runs).

        A locked first step moves outward to the first unlocked step, an
        unlocked one inward to the first locked step. The two sides share
        CASE_RUNS. bound is "" for an edge found, ">=" when the runs ran
        out while still locked, and "<" when the last run, at the returned
        step, was still unlocked.
        """
        step = FIRST_STEP[self.name][0 if sign < 0 else 1]
        runs = []

        def attempt(at):
            locked, index = self.locked(sign * at * STEP)
            runs.append((at, locked, index))
            return locked

        if not self.take_run():
            raise ShareError(f"{self.name}: no run left for the first step")
        if attempt(step):
            while self.take_run():
                step += 1
                if not attempt(step):
                    return step - 1, "", runs
            return step, ">=", runs
        while step > 1 and self.take_run():
            step -= 1
            if attempt(step):
                return step, "", runs
        return step, "<", runs


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="lock edges at code 8 with one injection removed")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "dr1"))
    parser.add_argument("--schematic", action="store_true", help="the schematic core, not build/pex")
    args = parser.parse_args()
    extracted = not args.schematic
    if extracted and not EXTRACTED.is_file():
        raise ShareError(f"no extracted core at {EXTRACTED} (make core)")

    corner = corner_settings(args.corner)
    base = pathlib.Path(args.out) / args.corner
    base.mkdir(parents=True, exist_ok=True)
    head = base / "header.spice"
    head.write_text(header(corner))
    cases = {name: Case(name, base / name.replace(" ", "_"), head, float(corner["vdd"]), extracted)
             for name in CASES}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda case: case.free_running(), cases.values()))
        tasks = [(case, sign) for case in cases.values() for sign in (-1, 1)]
        edges = list(pool.map(lambda task: task[0].edge(task[1]), tasks))

    lines = [f"Lock edges at code 8, corner {args.corner}, on the {'extracted core' if extracted else 'schematic'}",
             f"{'case':14s} {'f_free GHz':>10s} {'lower %':>9s} {'upper %':>9s} {'runs':>5s}"]
    for case in cases.values():
        (low, low_bound, low_runs), (high, high_bound, high_runs) = \
            [edges[tasks.index((case, sign))] for sign in (-1, 1)]
        lower = f"{low_bound}-{low * STEP * 100:.1f}"
        upper = f"{high_bound}+{high * STEP * 100:.1f}"
        lines.append(f"{case.name:14s} {case.f_free / 1e9:10.4f} {lower:>9s} {upper:>9s} "
                     f"{len(low_runs) + len(high_runs):5d}")
        for sign, runs in ((-1, low_runs), (1, high_runs)):
            for step, locked, index in runs:
                print(f"run {case.name}: {sign * step * STEP * 100:+.1f} % "
                      f"{'locked' if locked else 'unlocked'} (lock index {index:.4g})")
    if any(edge[1] for edge in edges):
        lines.append(">= or < marks a bound: the runs of that side ran out before the edge was passed")
    table = "\n".join(lines) + "\n"
    (base / "share.txt").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ShareError, mb.BenchError, mb.lock.InvalidWaveform) as error:
        print(f"dr1_share: {error}", file=sys.stderr)
        sys.exit(1)
