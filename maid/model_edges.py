# ============================================================================
# model_edges.py  lock edges of maid_model.sv in Icarus
# ============================================================================
"""Lock edges of the SystemVerilog model at one code, found by bisection of
the input frequency in Icarus, each trial judged from the model's own
output edges with the limits of maid/lock.py.

Near an edge the phase passes slowly through the point where the lock was
lost, and a short window there still reads as locked. Each trial therefore
starts just past that point, at the unstable lock phase of a detuning
START_INSIDE inside the edge, so that a run outside slips within the
settling time and the window, and a run further inside than START_INSIDE
never slips.
"""

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from maid import lock, phase_law

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/maid_model.sv", "tb/maid_edges_tb.sv"]
RESOLUTION = 1e-4
SETTLE_NS = 20.0
START_INSIDE = 1e-4
OUTER_SHARE = 0.5
TIMEOUT_S = 120


class EdgeError(Exception):
    """The edges could not be found."""


def _table(table, folder):
    if isinstance(table, (str, os.PathLike)):
        path = pathlib.Path(table)
        try:
            values = [float(line) for line in path.read_text().split()]
        except (OSError, ValueError) as error:
            raise EdgeError(f"cannot read the frequency table {path}: {error}") from error
        return values, path
    values = [float(value) for value in table]
    path = pathlib.Path(folder) / "freq_table.txt"
    path.write_text("".join(f"{value:.9e}\n" for value in values))
    return values, path


def _law(law, folder):
    try:
        if isinstance(law, (str, os.PathLike)):
            return phase_law.read_law(law), pathlib.Path(law)
        path = pathlib.Path(folder) / "law.txt"
        phase_law.write_law(path, law)
        return phase_law.read_law(path), path
    except phase_law.LawError as error:
        raise EdgeError(str(error)) from error


def start_phases(params):
    """Phases phi at which the low and the high trials start."""
    psi_low, psi_high = phase_law.extremes(params)
    g_low = float(phase_law.g(psi_low, params))
    g_high = float(phase_law.g(psi_high, params))
    offset = np.linspace(0.0, np.pi, 1 << 16)
    past_high = np.argmax(phase_law.g(psi_high + offset, params) <= g_high - START_INSIDE)
    past_low = np.argmax(phase_law.g(psi_low - offset, params) >= g_low + START_INSIDE)
    return (params["phi0"] + psi_low - offset[past_low],
            params["phi0"] + psi_high + offset[past_high])


def edges(table, law, code, folder):
    """Lock edges (fin_low_hz, fin_high_hz) of maid_model.sv at one code."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values, table_path = _table(table, folder)
    law, law_path = _law(law, folder)
    try:
        params = phase_law.interpolate(law, values, code)
    except phase_law.LawError as error:
        raise EdgeError(str(error)) from error

    f0 = values[code]
    x_low, x_high = phase_law.edges(params)
    width = x_high - x_low
    start_low, start_high = start_phases(params)
    arguments = {
        "code": code,
        "periods": lock.PERIODS,
        "settle_ns": SETTLE_NS,
        "resolution": RESOLUTION,
        "mean_limit": lock.MEAN_LIMIT,
        "period_limit": lock.PERIOD_LIMIT,
        "inner_hz": 2 * f0 * (1 + (x_low + x_high) / 2),
        "outer_low_hz": 2 * f0 * (1 + x_low - OUTER_SHARE * width),
        "outer_high_hz": 2 * f0 * (1 + x_high + OUTER_SHARE * width),
        "start_low": start_low,
        "start_high": start_high,
    }

    binary = folder / "edges.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise EdgeError("iverilog failed: " + build.stderr.strip())
    command = ["vvp", "-n", str(binary), f"+freq_table={table_path}", f"+law={law_path}"]
    command += [f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in arguments.items()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "edges.log").write_text(done.stdout + done.stderr)

    found = dict(re.findall(r"^edge side=(low|high) fin_hz=(\S+)", done.stdout, re.M))
    if (done.returncode != 0 or "edges_done" not in done.stdout or "FATAL" in done.stdout + done.stderr
            or set(found) != {"low", "high"}):
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise EdgeError(f"edge search at code {code} failed: " + (lines[-1] if lines else "no output"))
    low, high = float(found["low"]), float(found["high"])
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise EdgeError(f"edge search at code {code} gave {low} and {high} Hz")
    return low, high
