# ============================================================================
# maidbench.py  decks, ngspice runs and figures for command benches
# ============================================================================
"""Shared pieces of the command benches (tuning, channels, model).

Each bench runs under signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Every ngspice process runs one thread in a folder of its
own, and a bench runs one of them at a time (WORKERS), because signoff runs
the benches and corners side by side on every core, and CI runs the
configurations side by side: with more ngspice processes than cores each
run costs more CPU time (a locked run took 14.0 CPU-seconds with 8 copies
running and 17.3 with 16 on 8 cores).
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

WORKERS = 1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|"
                   r"could not find a valid modelname|simulation interrupted|"
                   r"unknown subckt|no such vector)")


class BenchError(Exception):
    """A simulation or measurement that cannot give a figure."""


# ----------------------------------------------------------------------------
# Corner environment
# ----------------------------------------------------------------------------

class Corner:
    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.merged = merged_netlist(self.netlist, self.folder)


def merged_netlist(netlist, folder):
    """The netlist with parallel copies of a device written as one instance.

    The schematic blocks repeat devices rather than multiply them, so that
    each copy draws its own mismatch (the injection buffer's 21 tail
    devices, the four fingers of each side of the inv_4 load). The command
    benches run no mismatch samples, and one instance with M and the kit's
    mult set to the count gave the same waveforms within 0.16 uV in a
    locked run at tt (doc/ci_time.rst section 10.2) at fewer device
    evaluations.
    """
    text, _, _ = merge_fingers.merge(pathlib.Path(netlist).read_text(), keep_multiplied=True)
    path = pathlib.Path(folder) / "cells_merged.spice"
    path.write_text(text)
    return path


def core_netlist(corner):
    """Which netlist of maid_core the run simulates."""
    cells = subcircuits([corner.netlist])
    return "schematic" if "maid_lc" in cells and "maid_bank" in cells else "extracted"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

TOPS = {"maid": "harness.spice", "maid_quad": "harness_quad.spice"}


def deck(corner, title, params, control, extra="", static_code=True, top="maid", klu=True):
    """Whole-circuit deck: harness, parameters and a control block."""
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.merged}",
        f".include {ROOT / 'spice' / 'maid_coil.spice'}",
        f".include {ROOT / 'spice' / (top + '.spice')}",
        f".include {ROOT / 'benches' / 'common' / TOPS[top]}",
    ]
    if static_code:
        lines.append(f".include {ROOT / 'benches' / 'common' / 'code_static.spice'}")
    lines += [f".param {key} = {value}" for key, value in params.items()]

    # KLU factors the whole circuit in less time than ngspice's default
    # Sparse solver. It breaks .noise, which no deck built here runs.
    # A control block that runs .noise first passes klu=False and sets KLU
    # itself after it.
    lines += [extra, ".control", "set num_threads=1"] + (["option klu"] if klu else [])
    lines += [control.strip(), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, name, text, seconds=1800):
    """Run one deck in its own folder and return its printed figures."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {seconds} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): " + "; ".join(bad[:3]))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return folder, figures


def parallel(function, items):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_columns(path):
    """Columns of a wrdata file; each vector's time column is dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too short or non-finite")
    return data[:, 0], [data[:, index] for index in range(1, data.shape[1], 2)]


def frequency(time, value, after):
    """Mean frequency from rising zero crossings after a time."""
    rises = lock.crossings(time, value, 0.0, rising=True)
    rises = rises[rises > after]
    if rises.size < 10:
        raise BenchError(f"only {rises.size} crossings after {after * 1e9:.1f} ns: no oscillation")
    return (rises.size - 1) / (rises[-1] - rises[0])


def amplitude(time, value, after):
    span = value[time > after]
    return 0.5 * (span.max() - span.min())


SWEEP_START = 35e-9
SWEEP_STEP = 11e-9
SWEEP_WINDOW = 6e-9


def code_start(code):
    return 0.0 if code == 0 else SWEEP_START + (code - 1) * SWEEP_STEP


def code_end(code):
    return SWEEP_START + code * SWEEP_STEP


def code_lines(vdd):
    """Bank code lines that step through codes 0 to 15 in one run.

    The lines switch both ways, so each takes the larger, pull-up resistance
    of the buf_8 that drives it on chip.
    """
    lines = []
    for bit in range(4):
        points = []
        for code in range(16):
            level = vdd * ((code >> bit) & 1)
            begin = code_start(code) + (0.2e-9 if code else 0.0)
            points.append(f"{begin:.4e} {level:.3f} {code_end(code):.4e} {level:.3f}")
        lines.append(f"vs_b{bit} s_b{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rdrv_b{bit} s_b{bit} b{bit} {{r_buf8_up}}")
    return "\n".join(lines)


def sweep(corner, tag="sweep", top="maid"):
    """Free-running frequency of all 16 codes in one run.

    The oscillator starts from a current kick at code 0 and runs there for
    35 ns, then the code steps every 11 ns, so each code starts from the
    full amplitude of the one before. The last 6 ns of each code are
    measured. The divider counts, as it does while calibration measures.
    """
    # 6 ps moves the 16 frequencies by at most 0.03 % against 5 ps.
    stop = code_end(15)
    tp, tn = ("tp", "tn") if top == "maid" else ("tp_i", "tn_i")
    control = f"""
save {tp} {tn}
tran 2p {stop:.4e} 0 {LOCK_MAX_STEP}
wrdata sweep.txt v({tp})-v({tn})
"""
    params = {"inj_on": 0, "div_on": 1, "t_en": "0.1n", "fin": 4.8e9}
    params.update({"noise_from": 1, "kick": "100u"} if top == "maid" else {"kick_i": "100u", "t_kick_i": "0.1n"})
    folder, _ = run(corner.folder, tag,
                    deck(corner, f"{top} free-running sweep", params, control,
                         extra=code_lines(corner.vdd), static_code=False, top=top))
    time, (value,) = read_columns(folder / "sweep.txt")
    table = []
    for code in range(16):
        span = (time > code_end(code) - SWEEP_WINDOW) & (time < code_end(code))
        table.append(frequency(time[span], value[span], after=0.0))
    return table


def write_table(path, table):
    pathlib.Path(path).write_text("".join(f"{f:.6e}\n" for f in table))


# ----------------------------------------------------------------------------
# Calibration by the RTL on the model
# ----------------------------------------------------------------------------

def calibrate(folder, table, first=184, last=200):
    """Run maid_cal on the model for each target; return one dict a target."""
    folder = pathlib.Path(folder)
    table_path = folder / "freq_table.txt"
    write_table(table_path, table)
    binary = folder / "tune.vvp"
    sources = [ROOT / "rtl" / "maid_cal.sv", ROOT / "model" / "maid_model.sv",
               ROOT / "tb" / "maid_tune_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + build.stderr.strip())
    done = subprocess.run(["vvp", "-n", str(binary), f"+freq_table={table_path}",
                           f"+first={first}", f"+last={last}"],
                          capture_output=True, text=True, timeout=600)
    (folder / "calibration.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("calibration run failed: " + done.stderr.strip())
    results = []
    for line in done.stdout.splitlines():
        if line.startswith("result "):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            if fields.get("code") == "x":
                raise BenchError(f"calibration of target {fields['target']} never finished")
            results.append({key: float(value) for key, value in fields.items()})
    if len(results) != last - first + 1:
        raise BenchError(f"{len(results)} calibration results for {last - first + 1} targets")
    return results


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Locked whole-circuit runs
# ----------------------------------------------------------------------------

# Injection starts at 2 ns. At ss_hot the model bench's fitting runs near
# the high edge of code 15 still read over 1 for a window ending at 44 ns,
# so runs last 56 ns unless a bench sets its own stop.
LOCK_STOP = 56e-9
LOCK_WINDOW = 20e-9
TAIL = "i(v.xdut.vtap)"

# Runs judged by their lock index take 6 ps, which moves the free-running
# frequency by -0.06 % against 4 ps. A run that reviews peak voltages keeps
# 4 ps, because a coarser step samples below the peaks.
LOCK_MAX_STEP = "6p"
PEAK_MAX_STEP = "4p"


def locked_run(corner, tag, code, fin, f_noise=None, extra_save="", extra_control="", stress=None,
               stop=LOCK_STOP, max_step=PEAK_MAX_STEP):
    """Whole circuit at one code and input frequency, injection on at 2 ns.

    The run has no start-up noise. Injection starts the oscillator, so the
    transient takes no noise breakpoints and needs no .noise first, and
    f_noise is ignored (no bench passes it now). The tail current
    is read through the centre-tap source, outside the core. stress, a
    device list from mos_terminals, adds the terminal-difference review.
    The measured window is the last LOCK_WINDOW before stop, and max_step
    is the transient's maximum step.
    """
    window = f"from={stop - LOCK_WINDOW:.4e} to={stop:.4e}"
    names = []
    if stress:
        review, names = stress_control(stress)
        extra_save += " " + stress_nodes(stress)
        extra_control += "\n" + review
    control = f"""
save out tp tn i(vdd_ip) {TAIL} {extra_save}
tran 2p {stop:.4e} 0 {max_step}
wrdata out.txt v(out)
wrdata tank.txt v(tp)-v(tn)
meas tran supply_raw avg i(vdd_ip) {window}
echo "supply_avg = $&supply_raw"
meas tran tail_raw avg {TAIL} {window}
echo "tail_avg = $&tail_raw"
{extra_control}
"""
    params = {"code": code, "fin": f"{fin:.6e}", "inj_on": 1, "div_on": 0, "noise_from": 1}
    folder, figures = run(corner.folder, tag, deck(corner, f"maid locked at {fin / 1e9:.4f} GHz", params, control))
    missing = [key for key in ("supply_avg", "tail_avg") if key not in figures]
    if stress:
        missing += [key for key in ("stress_v", "junction_v", "stress_device") if key not in figures]
    if missing:
        raise BenchError(f"{tag}: figures missing: {', '.join(missing)}")
    time, value = lock.read_waveform(folder / "out.txt")
    try:
        result = lock.measure(time, value, fin, corner.vdd, stop=stop)
    except lock.InvalidWaveform as error:
        raise BenchError(f"{tag}: {error}") from error
    tank_time, (tank,) = read_columns(folder / "tank.txt")
    result["tank_amplitude"] = amplitude(tank_time, tank, after=stop - LOCK_WINDOW)
    result["power_mw"] = -1e3 * corner.vdd * figures["supply_avg"]
    result["tail_ma"] = 1e3 * figures["tail_avg"]
    result.update(figures)
    if stress:
        result["stress_name"] = names[int(figures["stress_device"])]
    return result


# ----------------------------------------------------------------------------
# Phase of a locked run
# ----------------------------------------------------------------------------

def locked_phase(folder, fin, after=LOCK_STOP - LOCK_WINDOW):
    """Tank phase against the injection drive, in radians.

    The drive is taken at the buffer's vinj output, ahead of the mixer's
    0.5 pF coupling capacitor. Each rising zero crossing of the tank is
    placed within the injection period that contains it, and the circular
    mean is taken.
    """
    tank_time, (tank,) = read_columns(folder / "tank.txt")
    inj_time, (inj,) = read_columns(folder / "inj.txt")
    window = inj_time > after
    inj = inj - inj[window].mean()
    tank_rises = lock.crossings(tank_time, tank, 0.0)
    inj_rises = lock.crossings(inj_time, inj, 0.0)
    tank_rises = tank_rises[tank_rises > after]
    inj_rises = inj_rises[inj_rises > after - 2 / fin]
    if tank_rises.size < 10 or inj_rises.size < 20:
        raise BenchError(f"{folder.name}: too few crossings for a phase")
    angles = []
    for t in tank_rises:
        before = inj_rises[inj_rises <= t]
        if before.size:
            angles.append(2 * np.pi * (t - before[-1]) * fin)
    angles = np.array(angles)
    return float(np.angle(np.mean(np.exp(1j * angles))))


# ----------------------------------------------------------------------------
# Device terminals for the stress figure
# ----------------------------------------------------------------------------

MOS = re.compile(r"^sky130_fd_pr__(nfet|pfet)_")
TOP_PORTS = "inp inn iref en b0 b1 b2 b3 inj_en div_en out div16 tp tn vdd_ip 0".split()


def subcircuits(paths):
    """Subcircuit bodies by name, from SPICE files (continuations joined)."""
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                found[current] = {"ports": [f for f in fields[2:] if "=" not in f], "body": []}
            elif keyword == ".ends":
                current = None
            elif current:
                found[current]["body"].append(fields)
    return found


def mos_terminals(paths, top="maid", instance="xdut", ports=TOP_PORTS):
    """Flattened (name, kind, d, g, s, b) of every MOS below one instance."""
    cells = subcircuits(paths)
    devices = []

    def walk(name, prefix, mapping):
        for fields in cells[name]["body"]:
            if not fields[0].lower().startswith("x"):
                continue
            nets = [f for f in fields[1:] if "=" not in f]
            model = nets[-1]
            nets = nets[:-1]

            def net(local):
                if local in mapping:
                    return mapping[local]
                return "0" if local in ("0", "gnd") else f"{prefix}.{local}"

            if MOS.match(model):
                devices.append((f"{prefix}.{fields[0].lower()}", "p" if "pfet" in model else "n",
                                *[net(n) for n in nets[:4]]))
            elif model in cells:
                inner = dict(zip(cells[model]["ports"], [net(n) for n in nets]))
                walk(model, f"{prefix}.{fields[0].lower()}", inner)

    if top not in cells:
        raise BenchError(f"no subcircuit {top} in the netlists")
    walk(top, instance, dict(zip(cells[top]["ports"], ports or cells[top]["ports"])))
    return devices


def stress_control(devices):
    """ngspice lines that print the worst terminal differences.

    stress_v is the worst of gate-source, gate-drain and drain-source over
    every MOS, and stress_device its index. junction_v is the worst reverse
    bias of a drain or source junction against the body.
    """
    def v(node):
        return "0" if node == "0" else f"v({node})"

    def worst(name, terms):
        lines = [f"let {name} = {terms[0]}"]
        for term in terms[1:]:
            lines += [f"if {term} > {name}", f"  let {name} = {term}", "end"]
        return lines

    lines, names = [], []
    for index, (name, kind, d, g, s, b) in enumerate(devices):
        oxide = [f"vecmax(abs({v(x)}-{v(y)}))" for x, y in ((g, s), (g, d), (d, s))]
        junction = [f"vecmax({v(x)}-{v(y)})" for x, y in (((d, b), (s, b)) if kind == "n" else ((b, d), (b, s)))]
        lines += worst(f"stress_{index}", oxide)
        lines += worst(f"junction_{index}", junction)
        names.append(name)
    lines += ["let stress_worst = 0", "let stress_at = -1", "let junction_worst = 0"]
    for index in range(len(devices)):
        lines += [f"if stress_{index} > stress_worst", f"  let stress_worst = stress_{index}",
                  f"  let stress_at = {index}", "end"]
        lines += [f"if junction_{index} > junction_worst", f"  let junction_worst = junction_{index}", "end"]
    lines += ['echo "stress_v = $&stress_worst"', 'echo "stress_device = $&stress_at"',
              'echo "junction_v = $&junction_worst"']
    return "\n".join(lines), names


def stress_nodes(devices):
    nodes = {n for device in devices for n in device[2:] if n != "0"}
    return " ".join(sorted(nodes))
