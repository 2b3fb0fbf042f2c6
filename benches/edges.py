# ============================================================================
# edges.py  lock edges at one bank code by bisection
# ============================================================================
import datetime
import math
import os
import pathlib
import sys

import maidbench as mb

STEP = 0.02
RESOLUTION = 1e-3
MOST_STEPS = 10

# Same live minimum as the model bench: half the smallest free-running swing
# of the design, and many times a dead tank's noise.
LIVE_TANK_V = 0.1

SIDES = {"low": -1, "high": +1}


# ----------------------------------------------------------------------------
# Bank code from the environment
# ----------------------------------------------------------------------------

def bank_code(text):
    if text is None or not text.strip():
        raise mb.BenchError("CODE must be set to a bank code 0 to 15 (make lockrange CODE=9)")
    try:
        code = int(text.strip(), 10)
    except ValueError:
        raise mb.BenchError(f"CODE={text!r} is not an integer 0 to 15") from None
    if not 0 <= code <= 15:
        raise mb.BenchError(f"CODE={code} is outside 0 to 15")
    return code


# ----------------------------------------------------------------------------
# Bracket and bisection
# ----------------------------------------------------------------------------

def find_edge(judge, start, direction, step=STEP, resolution=RESOLUTION, most_steps=MOST_STEPS):
    """Last locked and first unlocked input frequency on one side of start.

    judge(f) is True when the circuit locks at f. start must lock. The
    search steps outward by step times start until a run fails to lock,
    then halves the bracket until it is within resolution of the locked
    frequency. It assumes one edge on each side.
    """
    if not (math.isfinite(start) and start > 0):
        raise mb.BenchError(f"start frequency {start!r} must be finite and positive")
    if direction not in (-1, 1):
        raise mb.BenchError(f"direction {direction!r} must be -1 or +1")
    if not (0 < step and 0 < resolution < step and most_steps >= 1 and step * most_steps < 1):
        raise mb.BenchError("step, resolution and step count do not make a search")

    locked, unlocked = start, None
    for count in range(1, most_steps + 1):
        trial = start * (1 + direction * step * count)
        if judge(trial):
            locked = trial
        else:
            unlocked = trial
            break
    if unlocked is None:
        raise mb.BenchError(f"still locked {100 * step * most_steps:.0f} % from the start, no edge found")

    while abs(unlocked - locked) > resolution * locked:
        middle = 0.5 * (locked + unlocked)
        if judge(middle):
            locked = middle
        else:
            unlocked = middle
    return locked, unlocked


# ----------------------------------------------------------------------------
# Whole circuit on the transistors
# ----------------------------------------------------------------------------

def main():
    code = bank_code(os.environ.get("CODE"))
    corner = mb.Corner()
    print(f"bank code {code}, corner {corner.name}")
    print(f"core netlist: {mb.core_netlist(corner)}")

    table = mb.sweep(corner)
    centre = 2 * table[code]
    print(f"f_code{code}_ghz = {table[code] / 1e9:.5f}")

    runs = []

    def judge(tag, fin):
        runs.append(tag)
        result = mb.locked_run(corner, tag, code, fin)
        locked = result["verdict"] == mb.lock.LOCKED
        if not locked:
            try:
                mb.lock.require_live(result, result["tank_amplitude"], LIVE_TANK_V)
            except mb.lock.InvalidWaveform as error:
                raise mb.BenchError(f"{tag} at {fin / 1e9:.5f} GHz: {error}") from error
        print(f"trial {tag}: {fin / 1e9:.5f} GHz, {100 * (fin / centre - 1):+.3f} %, "
              f"lock index {result['lock_index']:.4g}, tank {result['tank_amplitude']:.3f} V, "
              f"{result['verdict']}", flush=True)
        return locked

    if not judge("centre", centre):
        raise mb.BenchError(f"no lock at twice the free-running frequency ({centre / 1e9:.5f} GHz)")

    def side(name):
        trials = iter(range(1, 100))
        return name, find_edge(lambda fin: judge(f"{name}_{next(trials)}", fin), centre, SIDES[name])

    edges = dict(mb.parallel(side, list(SIDES)))
    low, low_out = edges["low"]
    high, high_out = edges["high"]

    # The edge is the last locked frequency, and the unlocked end of its bracket is printed beside it.
    mb.report({
        "centre_ghz": centre / 1e9,
        "edge_low_ghz": low / 1e9,
        "edge_low_unlocked_ghz": low_out / 1e9,
        "edge_high_ghz": high / 1e9,
        "edge_high_unlocked_ghz": high_out / 1e9,
        "edge_low_pct": 100 * (low / centre - 1),
        "edge_high_pct": 100 * (high / centre - 1),
        "half_width_pct": 100 * (high - low) / (2 * centre),
        "centre_offset_pct": 100 * ((high + low) / (2 * centre) - 1),
        "locked_runs": len(runs),
    })


# ----------------------------------------------------------------------------
# Records from signoff runs
# ----------------------------------------------------------------------------
# Each corner ran as: signoff sim ... --corner C --out FOLDER/C, with its
# printed lines in FOLDER/C.log and its exit status in FOLDER/C.status.

def read_run(folder, bench, corner):
    """Status, figures and plain lines of one corner's signoff run."""
    folder = pathlib.Path(folder)
    shown = folder / f"{corner}.log"
    status = folder / f"{corner}.status"
    log = folder / corner / "spec" / bench / corner / "command.log"
    run = {"corner": corner, "figures": {}, "lines": [], "core": "unknown", "failure": None}
    for path in (log, shown):
        if path.exists():
            stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
            run["date"] = stamp.strftime("%Y-%m-%d")
            break
    else:
        run["date"] = "unknown"
        run["failure"] = "no run found"
        return run

    if log.exists():
        for line in log.read_text().splitlines():
            match = mb.FIGURE.match(line)
            if match:
                run["figures"][match.group(1)] = float(match.group(2))
            elif line.startswith("core netlist: "):
                run["core"] = line.split(": ", 1)[1].strip()
            elif line.strip():
                run["lines"].append(line.rstrip())

    code = status.read_text().strip() if status.exists() else ""
    if code != "0":
        said = shown.read_text().splitlines() if shown.exists() else []
        about = [line for line in said if line.startswith(f"{bench} {corner}:")]
        reason = about[0] if about else (said[-1] if said else "no output")
        reason = reason.split("; see ")[0]
        run["failure"] = f"exit status {code or 'missing'}: {reason}"
    return run


def commit_of(folder):
    path = pathlib.Path(folder) / "commit"
    return path.read_text().strip() if path.exists() else "unknown"


def provenance(runs):
    """One line a corner: date and core netlist of its run."""
    return [f"  {run['corner']:<8} {run['date']}, {run['core']} core"
            + (", FAILED" if run["failure"] else "") for run in runs]


def write_edges_record(folder, path, code, corners):
    runs = [read_run(folder, "edges", corner) for corner in corners]
    names = (f"f_code{code}_ghz", "edge_low_ghz", "edge_low_pct", "edge_high_ghz", "edge_high_pct",
             "half_width_pct", "centre_offset_pct", "locked_runs")
    for run in runs:
        missing = [name for name in names if name not in run["figures"]]
        if missing and not run["failure"]:
            run["failure"] = "figures missing: " + ", ".join(missing)
    lines = [
        f"maid lock edges at bank code {code}, whole circuit on the transistors",
        f"Generated by make lockrange CODE={code} (benches/edges.py). Do not edit.",
        f"Run as: CODE={code} signoff sim signoff/maid.toml edges --corner C",
        f"Commit: {commit_of(folder)}",
        "Runs:",
        *provenance(runs),
        "",
        "Each edge is the last input frequency that locked, found by stepping out",
        f"{100 * STEP:g} % at a time from twice the free-running frequency (2 f0) and",
        f"then halving the bracket to {100 * RESOLUTION:g} % of the input frequency. Percentages",
        "are of 2 f0. Runs counts the locked runs, not the free-running sweep.",
        "",
        f"{'Corner':<8} {'f0':>8} {'Low edge':>9} {'Low':>7} {'High edge':>9} {'High':>7} "
        f"{'Half-width':>10} {'Offset':>7} {'Runs':>5}",
        f"{'':<8} {'GHz':>8} {'GHz':>9} {'%':>7} {'GHz':>9} {'%':>7} {'%':>10} {'%':>7} {'':>5}",
    ]
    for run in runs:
        figures = run["figures"]
        if run["failure"]:
            lines.append(f"{run['corner']:<8} failed, {run['failure']}")
            continue
        lines.append(f"{run['corner']:<8} {figures[names[0]]:>8.5f} {figures['edge_low_ghz']:>9.5f} "
                     f"{figures['edge_low_pct']:>+7.2f} {figures['edge_high_ghz']:>9.5f} "
                     f"{figures['edge_high_pct']:>+7.2f} {figures['half_width_pct']:>10.2f} "
                     f"{figures['centre_offset_pct']:>+7.2f} {int(figures['locked_runs']):>5d}")
    lines += ["", "Trials (input frequency, offset from 2 f0, lock index, tank swing, verdict):"]
    for run in runs:
        trials = [line for line in run["lines"] if line.startswith("trial ")]
        lines.append(f"  {run['corner']}")
        lines += [f"    {line[len('trial '):]}" for line in trials] or ["    none"]
    pathlib.Path(path).write_text("".join(line.rstrip() + "\n" for line in lines))
    return all(run["failure"] is None for run in runs)


def record(arguments):
    """edges.py --record FOLDER RECORD CODE CORNER..."""
    if len(arguments) < 4:
        raise mb.BenchError("usage: edges.py --record FOLDER RECORD CODE CORNER...")
    folder, path, code, corners = arguments[0], arguments[1], bank_code(arguments[2]), arguments[3:]
    complete = write_edges_record(folder, path, code, corners)
    print(f"wrote {path}" + ("" if complete else ", with failed runs"))
    return 0 if complete else 1


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--record"]:
            sys.exit(record(sys.argv[2:]))
        main()
    except mb.BenchError as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)
