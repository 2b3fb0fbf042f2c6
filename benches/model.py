# ============================================================================
# model.py  lock law fit at codes 0 and 15, held at code 8
# ============================================================================
"""Fits the strong-injection phase law (maid/phase_law.py) to locked runs of
the whole circuit at codes 0 and 15, and holds the transistors at code 8 to
the edges of maid_model.sv run in Icarus with the fitted law.

The detuning is x = (fin/2 - f0)/f0, with f0 the code's free-running
frequency from the sweep. The tank's phase is taken against the injection
drive at the core's vinj pin, which reaches the mixer gate through a
capacitive divider (XCmg against the gate), so it carries the gate's phase.

Each side's first estimate of its edge comes from two runs far outside the
lock range. There the tank beats, and for the first-form law the beat
Omega = f0 sqrt((x - delta)^2 - a^2) gives
    delta = (B_low - B_high) / (4 P),   a^2 = (P - delta)^2 - B_high,
with the probes at x = +P and -P and B = (Omega/f0)^2. Two fitting runs a
side reach 0.45 and 0.9 of each side's estimate, and a third goes to 0.95
of the edges of a first-form fit of those four, because the probes' sine
law underestimates the edges of a strongly injected tank. From there each
side steps outward by 0.75 % while it stays locked, at most four times.
"""

import math
import sys

import numpy as np

import maidbench as mb
from maid import model_edges, phase_law

FIT_CODES = (0, 15)
PROBE = 0.12
SHARES = (0.45, 0.9)
RETRY_SHARE = 0.7
REFINE_SHARE = 0.95
OUTWARD_STEP = 0.0075
OUTWARD_STEPS = 4
SIDES = ("lo", "hi")
PROBE_STOP = 36e-9
RESIDUAL_LIMIT = 0.003
CAL_ERROR = 0.012
CHANNEL_OFFSET = 0.005
EDGE_STEP = 0.01
INSIDE_STOP = 44e-9

# Half the smallest free-running swing of the design (0.20 V peak
# differential at code 15, ss_hot), and many times a dead tank's noise.
LIVE_TANK_V = 0.1
INJECTION = "xdut.vinj"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def detuned(corner, table, code, x, tag, stop=mb.LOCK_STOP):
    """Locked run at detuning x; adds the phase, or the beat when unlocked."""
    fin = 2 * table[code] * (1 + x)
    result = mb.locked_run(corner, tag, code, fin, extra_save=INJECTION,
                           extra_control=f"wrdata inj.txt v({INJECTION})", stop=stop,
                           max_step=mb.LOCK_MAX_STEP)
    folder = corner.folder / tag
    result["x"] = x
    result["fin"] = fin
    result["phase"] = None
    result["beat"] = None
    if result["verdict"] == mb.lock.LOCKED:
        result["phase"] = mb.locked_phase(folder, fin, after=stop - mb.LOCK_WINDOW)
    else:
        mb.lock.require_live(result, result["tank_amplitude"], LIVE_TANK_V)
        result["beat"] = abs(fin / 2 - mean_frequency(folder, corner.vdd, stop))
    return result


def mean_frequency(folder, vdd, stop):
    """Mean output frequency over the measured window."""
    time, value = mb.lock.read_waveform(folder / "out.txt")
    rises = mb.lock.crossings(time, value, vdd / 2, rising=True)
    rises = rises[rises > stop - mb.LOCK_WINDOW]
    if rises.size < 10:
        raise mb.BenchError(f"{folder.name}: {rises.size} output edges in the window")
    return (rises.size - 1) / (rises[-1] - rises[0])


def first_estimate(f0, high, low):
    """Edges (x_low, x_high) from the two probe runs.

    A probe that locked bounds its own side, and the other side is then
    taken as its mirror about f0.
    """
    if high["beat"] is not None and low["beat"] is not None:
        b_high, b_low = (high["beat"] / f0) ** 2, (low["beat"] / f0) ** 2
        delta = (b_low - b_high) / (4 * PROBE)
        square = (PROBE - delta) ** 2 - b_high
        if square <= 0:
            raise mb.BenchError("the probe runs give no lock range")
        return delta - math.sqrt(square), delta + math.sqrt(square)
    if high["beat"] is None and low["beat"] is None:
        return low["x"], high["x"]
    bound = high["x"] if high["beat"] is None else -low["x"]
    return -bound, bound


def first_form_edges(points):
    """Edges delta -/+ a of the first-form law x = delta + a sin(phi - phi0)."""
    if len(points) < 3:
        raise mb.BenchError(f"{len(points)} locked fitting runs, 3 needed for a first form")
    x = np.array([p[0] for p in points])
    phi = np.array([p[1] for p in points])
    matrix = np.column_stack([np.ones_like(phi), np.sin(phi), np.cos(phi)])
    (delta, p, q), *_ = np.linalg.lstsq(matrix, x, rcond=None)
    a = float(np.hypot(p, q))
    return float(delta) - a, float(delta) + a


def bracket_edges(params, runs):
    """The law scaled and shifted so its edges meet the measured brackets.

    With g scaled by s and the centre offset delta moved, the edges are
    delta + s min g0 and delta + s max g0, so the two bracket middles fix
    both. A side with no unlocked run beyond its outermost lock keeps the
    fitted edge.
    """
    fitted = phase_law.edges(params)
    targets = []
    for index, sign in ((0, -1), (1, 1)):
        locked = [r["x"] for r in runs if r["phase"] is not None and sign * r["x"] > 0]
        unlocked = [r["x"] for r in runs if r["phase"] is None and sign * r["x"] > 0]
        if not locked:
            targets.append(fitted[index])
            continue
        outer = max(locked, key=lambda x: sign * x)
        beyond = [x for x in unlocked if sign * x > sign * outer]
        if not beyond:
            targets.append(fitted[index])
            continue
        nearest = min(beyond, key=lambda x: sign * x)
        targets.append(0.5 * (outer + nearest))
    g_low, g_high = fitted[0] - params["delta"], fitted[1] - params["delta"]
    scale = (targets[1] - targets[0]) / (g_high - g_low)
    delta = targets[0] - scale * g_low
    return dict(params, A=params["A"] * scale, gamma=params["gamma"] * scale, delta=delta)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = mb.Corner()
    print(f"core netlist: {mb.core_netlist(corner)}")
    table = mb.sweep(corner)
    for code in (0, 8, 15):
        print(f"f_code{code}_ghz = {table[code] / 1e9:.5f}")

    # first estimate of each side
    probes = [(code, sign) for code in FIT_CODES for sign in (1, -1)]
    probed = mb.parallel(lambda item: detuned(corner, table, item[0], item[1] * PROBE,
                                              f"probe_{item[0]}_{SIDES[item[1] > 0]}", stop=PROBE_STOP),
                         probes)
    estimates = {}
    for code in FIT_CODES:
        high, low = [r for (c, _), r in zip(probes, probed) if c == code]
        estimates[code] = first_estimate(table[code], high, low)
        print(f"estimate_low_code{code}_pct = {100 * estimates[code][0]:.4g}")
        print(f"estimate_high_code{code}_pct = {100 * estimates[code][1]:.4g}")

    # fitting runs out to 0.9 of each side's estimate
    plan = [(code, side, share) for code in FIT_CODES for side in (0, 1) for share in SHARES]

    def fitting(item):
        code, side, share = item
        x = share * estimates[code][side]
        tag = f"fit_{code}_{SIDES[side]}{int(round(share * 100))}"
        result = detuned(corner, table, code, x, tag)
        if result["phase"] is None:
            result = detuned(corner, table, code, RETRY_SHARE * x, tag + "_retry")
        return item, result

    fitted = mb.parallel(fitting, plan)

    # one run a side near the edges of a first-form fit of those runs
    outer = {}
    for code in FIT_CODES:
        locked = [r for (c, _, _), r in fitted if c == code and r["phase"] is not None]
        low, high = first_form_edges([(r["x"], r["phase"]) for r in locked])
        outer[code] = (low, high)
        print(f"first_form_low_code{code}_pct = {100 * low:.4g}")
        print(f"first_form_high_code{code}_pct = {100 * high:.4g}")

    def refining(item):
        code, side = item
        x = REFINE_SHARE * outer[code][side]
        tag = f"fit_{code}_{SIDES[side]}{int(round(REFINE_SHARE * 100))}"
        result = detuned(corner, table, code, x, tag)
        if result["phase"] is None:
            inner = max(SHARES) * estimates[code][side]
            return [((code, side, REFINE_SHARE), detuned(corner, table, code, 0.5 * (x + inner), tag + "_retry"))]

        # The first-form edges can fall short of the transistors' by more
        # than 1 %, so the side steps outward while it stays locked.
        runs = [((code, side, REFINE_SHARE), result)]
        direction = 1 if side else -1
        for step in range(1, OUTWARD_STEPS + 1):
            result = detuned(corner, table, code, x + direction * step * OUTWARD_STEP, f"{tag}_out{step}")
            runs.append(((code, side, REFINE_SHARE + step / 100), result))
            if result["phase"] is None:
                break
        return runs

    refined = mb.parallel(refining, [(code, side) for code in FIT_CODES for side in (0, 1)])
    fitted += [run for runs in refined for run in runs]

    # the law, in one phase orientation for both codes
    law, points, residuals, sign = {}, {}, {}, None
    for code in FIT_CODES:
        runs = [r for (c, _, _), r in fitted if c == code]
        runs += [r for (c, _), r in zip(probes, probed) if c == code]
        points[code] = [(r["x"], r["phase"]) for r in runs if r["phase"] is not None]
        for (c, side, share), r in fitted:
            if c == code:
                name = f"code{code}_{SIDES[side]}{int(round(share * 100))}"
                print(f"fit_x_{name}_pct = {100 * r['x']:.4g}")
                print(f"fit_index_{name} = {r['lock_index']:.4g}")
        try:
            params, residual, sign = phase_law.fit(points[code], sign=sign)
        except phase_law.LawError as error:
            raise mb.BenchError(f"code {code}: {error}") from error
        # The edges are set to the middle of each side's bracket between the
        # outermost locked run and the first unlocked run beyond it, keeping
        # the fitted shape (K, phi0, gamma/A), because the law's own
        # extrapolation past the last locked point can miss by over 1 %.
        params = bracket_edges(params, runs)
        law[code] = params
        residuals[code] = residual
        print(f"fit_points_code{code} = {len(points[code])}")
        print(f"fit_residual_code{code}_pct = {100 * residual:.4g}")
        print(f"fit_sign_code{code} = {sign}")
        for name in phase_law.NAMES:
            print(f"law_{name}_code{code} = {params[name]:.6g}")
        if residual > RESIDUAL_LIMIT:
            raise mb.BenchError(f"code {code}: fit residual {100 * residual:.3g} % over "
                                f"{100 * RESIDUAL_LIMIT:.3g} %")

    law_path = corner.folder / "law.txt"
    phase_law.write_law(law_path, law, comments=[f"fitted at {corner.name}"])
    mb.write_table(corner.folder / "freq_table.txt", table)

    # the model's edges at the fitting codes against the transistors' own
    edges = {}
    for code in (0, 15, 8):
        try:
            edges[code] = model_edges.edges(table, law_path, code, corner.folder / f"model_edges_{code}")
        except model_edges.EdgeError as error:
            raise mb.BenchError(str(error)) from error
        low, high = edges[code]
        print(f"model_edge_low_code{code}_pct = {100 * (low / (2 * table[code]) - 1):.4g}")
        print(f"model_edge_high_code{code}_pct = {100 * (high / (2 * table[code]) - 1):.4g}")
    for code in FIT_CODES:
        low, high = edges[code]
        locked = [x for x, _ in points[code]]
        print(f"transistor_lowest_lock_code{code}_pct = {100 * min(locked):.4g}")
        print(f"transistor_highest_lock_code{code}_pct = {100 * max(locked):.4g}")
        # a point may lie outside by the fit's own residual or the edge
        # search's resolution, whichever is larger
        slack = max(residuals[code], 2 * model_edges.RESOLUTION)
        outside = sum(not (low * (1 - slack) <= 2 * table[code] * (1 + x) <= high * (1 + slack))
                      for x in locked)
        print(f"fit_points_outside_model_code{code} = {outside}")
        if outside:
            raise mb.BenchError(f"code {code}: {outside} locked fitting points lie outside the model's edges")
        x_low, x_high = low / (2 * table[code]) - 1, high / (2 * table[code]) - 1
        margin = min(x_high, -x_low) - CAL_ERROR - CHANNEL_OFFSET
        print(f"lock_margin_code{code}_pct = {100 * margin:.4g}")

    low_edge, high_edge = edges[8]
    print(f"model_edge_low_ghz = {low_edge / 1e9:.5f}")
    print(f"model_edge_high_ghz = {high_edge / 1e9:.5f}")

    # code 8 on the transistors, 1 % inside and outside the model's edges
    checks = {
        "inside_low": low_edge * (1 + EDGE_STEP),
        "inside_high": high_edge * (1 - EDGE_STEP),
        "outside_low": low_edge * (1 - EDGE_STEP),
        "outside_high": high_edge * (1 + EDGE_STEP),
    }

    # The inside runs stop earlier, which only makes locking harder. The
    # outside runs keep the full stop, because a shorter run could read a
    # slow lock as a failure to lock.
    def at_code8(item):
        name, fin = item
        stop = INSIDE_STOP if name.startswith("inside") else mb.LOCK_STOP
        return name, mb.locked_run(corner, f"code8_{name}", 8, fin, stop=stop, max_step=mb.LOCK_MAX_STEP)

    results = dict(mb.parallel(at_code8, list(checks.items())))
    for name, result in results.items():
        print(f"code8_{name}_index = {result['lock_index']:.4g}")
        print(f"code8_{name}_tank_v = {result['tank_amplitude']:.4g}")
        print(f"code8_{name}_full_swing_edges = {result['full_swing_edges']}")
        print(f"code8_{name}_rail_shortfall_v = {result['rail_shortfall_v']:.4g}")

    # runs that must fail to lock count only from a live oscillator
    for name in ("outside_low", "outside_high"):
        try:
            mb.lock.require_live(results[name], results[name]["tank_amplitude"], LIVE_TANK_V)
        except mb.lock.InvalidWaveform as error:
            raise mb.BenchError(f"code8_{name}: {error}") from error

    mb.report({
        "code8_inside_index": mb.lock.worst_of_locked(
            [results["inside_low"]["lock_index"], results["inside_high"]["lock_index"]]),
        "code8_outside_index": mb.lock.worst_of_unlocked(
            [results["outside_low"]["lock_index"], results["outside_high"]["lock_index"]]),
    })


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, mb.lock.InvalidWaveform) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
