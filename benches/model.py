# ============================================================================
# model.py  lock model fit at codes 0 and 15, held at code 8
# ============================================================================
"""Fits the phase law of the locked tank at codes 0 and 15 and checks the
model's lock edges at code 8 on the transistors.

First form of the law (Adler, with a centre offset):
    x = delta + a sin(phi - phi0),    x = (fin/2 - f0) / f0
where f0 is the free-running frequency of the code from the sweep, phi the
tank's phase against the injection drive (vinj), a the half-width and
delta the centre offset. It is linear in (delta, a cos phi0, -a sin phi0).
The model interpolates a and delta in tank capacitance (1/f0^2).
"""

import sys

import numpy as np

import maidbench as mb

FIRST_HALF_WIDTH = 0.03
DETUNINGS = (-0.8, -0.4, 0.0, 0.4, 0.8)
FIT_CODES = (0, 15)
CAL_ERROR = 0.012
CHANNEL_OFFSET = 0.005
EDGE_STEP = 0.01

# Half the smallest free-running swing of the design (0.20 V peak
# differential at code 15, ss_hot), and many times a dead tank's noise.
LIVE_TANK_V = 0.1


def fit(points):
    """Least-squares fit of x = delta + p sin(phi) + q cos(phi)."""
    x = np.array([p[0] for p in points])
    phi = np.array([p[1] for p in points])
    matrix = np.column_stack([np.ones_like(phi), np.sin(phi), np.cos(phi)])
    (delta, p, q), *_ = np.linalg.lstsq(matrix, x, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ np.array([delta, p, q]) - x) ** 2)))
    return {"delta": float(delta), "a": float(np.hypot(p, q)),
            "phi0": float(np.arctan2(-q, p)), "residual": residual}


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    for code in (0, 8, 15):
        print(f"f_code{code}_ghz = {table[code] / 1e9:.5f}")

    runs = [(code, d) for code in FIT_CODES for d in DETUNINGS]

    def fitting(item):
        code, d = item
        fin = 2 * table[code] * (1 + d * FIRST_HALF_WIDTH)
        tag = f"fit_{code}_{int(round(d * 10)):+d}"
        result = mb.locked_run(corner, tag, code, fin, f_noise=fin / 2,
                               extra_save="xdut.vinj", extra_control="wrdata inj.txt v(xdut.vinj)")
        folder = corner.folder / tag
        result["phase"] = mb.locked_phase(folder, fin) if result["verdict"] == mb.lock.LOCKED else None
        return item, fin, result

    laws = {}
    fitted = mb.parallel(fitting, runs)
    for code in FIT_CODES:
        points = []
        for (c, d), fin, result in fitted:
            if c != code:
                continue
            print(f"fit_index_{code}_{int(round(d * 10)):+d} = {result['lock_index']:.4g}")
            if result["phase"] is not None:
                points.append(((fin / 2 - table[code]) / table[code], result["phase"]))
        if len(points) < 3:
            raise mb.BenchError(f"code {code}: {len(points)} locked fitting runs, 3 needed")
        law = fit(points)
        laws[code] = law
        print(f"half_width_code{code}_pct = {100 * law['a']:.4g}")
        print(f"centre_offset_code{code}_pct = {100 * law['delta']:.4g}")
        print(f"fit_residual_code{code}_pct = {100 * law['residual']:.4g}")
        margin = law["a"] - abs(law["delta"]) - CAL_ERROR - CHANNEL_OFFSET
        print(f"lock_margin_code{code}_pct = {100 * margin:.4g}")

    # code 8 in tank capacitance between the fitting codes
    share = (table[8] ** -2 - table[0] ** -2) / (table[15] ** -2 - table[0] ** -2)
    a8 = laws[0]["a"] + share * (laws[15]["a"] - laws[0]["a"])
    d8 = laws[0]["delta"] + share * (laws[15]["delta"] - laws[0]["delta"])
    low_edge = 2 * table[8] * (1 + d8 - a8)
    high_edge = 2 * table[8] * (1 + d8 + a8)
    print(f"model_edge_low_ghz = {low_edge / 1e9:.5f}")
    print(f"model_edge_high_ghz = {high_edge / 1e9:.5f}")

    checks = {
        "inside_low": low_edge * (1 + EDGE_STEP),
        "inside_high": high_edge * (1 - EDGE_STEP),
        "outside_low": low_edge * (1 - EDGE_STEP),
        "outside_high": high_edge * (1 + EDGE_STEP),
    }

    def at_code8(item):
        name, fin = item
        return name, mb.locked_run(corner, f"code8_{name}", 8, fin, f_noise=fin / 2)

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
    except mb.BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
