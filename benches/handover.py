# ============================================================================
# handover.py  end of calibration on transistors, tank in both states
# ============================================================================
import sys

import numpy as np

import maidbench as mb

TARGET = 192
T_HAND = 20e-9
HAND_STOP = T_HAND + 45e-9
STATE_CODES = (0, 15)
T_STATE = 80e-9
STATE_STOP = 200e-9
WINDOW = 10e-9
SETTLE_FROM = 100e-9
TAU_GRID = np.linspace(5e-9, 300e-9, 296)


def handover(corner, code):
    """Calibration state at the picked code, then div_en falls and inj_en rises."""
    fin = TARGET * 25e6
    control = f"""
save out tp tn i(vdd_ip)
tran 2p {HAND_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata out.txt v(out)
"""
    params = {"code": code, "fin": f"{fin:.6e}", "div_on": 1, "div_parks": 1, "t_div": f"{T_HAND:.4e}",
              "inj_on": 1, "t_inj": f"{T_HAND:.4e}", "noise_from": 1, "kick": "100u"}
    folder, _ = mb.run(corner.folder, "handover",
                       mb.deck(corner, "maid handover from calibration to lock", params, control))
    time, value = mb.lock.read_waveform(folder / "out.txt")
    try:
        result = mb.lock.measure(time, value, fin, corner.vdd, stop=HAND_STOP)
        start = mb.lock.first_lock(time, value, fin, corner.vdd, after=T_HAND, stop=HAND_STOP)
    except mb.lock.InvalidWaveform as error:
        raise mb.BenchError(f"handover: {error}") from error
    if start is None:
        raise mb.BenchError(f"handover: no window of {mb.lock.PERIODS} locked periods before "
                            f"{HAND_STOP * 1e9:.0f} ns")
    return result, start - T_HAND


def windows(time, value, edges):
    """Mean frequency from rising zero crossings in each window."""
    rises = mb.lock.crossings(time, value, 0.0, rising=True)
    out = []
    for begin, end in edges:
        span = rises[(rises > begin) & (rises < end)]
        if span.size < 10:
            raise mb.BenchError(f"only {span.size} tank crossings in {begin * 1e9:.0f} to {end * 1e9:.0f} ns")
        out.append((span.size - 1) / (span[-1] - span[0]))
    return out


def settled(times, freqs):
    """Final value of f = f_end + a exp(-t/tau), tau searched on a grid.

    The bank's switch nodes follow the inner rail through their res_high_po
    dividers with a time constant near 60 ns at bit 3, which is longer than a
    bench can wait, so the locked state's frequency is taken from the fit.
    """
    times, freqs = np.asarray(times), np.asarray(freqs)
    best = None
    for tau in TAU_GRID:
        matrix = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coeffs, *_ = np.linalg.lstsq(matrix, freqs, rcond=None)
        error = float(np.sum((matrix @ coeffs - freqs) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coeffs)
    _, tau, (final, step) = best
    if tau >= TAU_GRID[-1] - 1e-12 and abs(step) > 5e-5 * final:
        raise mb.BenchError(f"free-running frequency still moving {abs(step) / final * 1e6:.0f} ppm "
                            f"at the end of the run: no settled value")
    return float(final), float(tau)


def states(corner, code):
    """Free-running at one code, calibration state, then the locked state's bias.

    The locked state's bias is div_en low and inj_en high with no VCO
    signal. The calibration state's frequency is its last window before the
    switch, and the locked state's is the settled value of its windows.
    """
    # The shift is a difference within one run, so the free-running runs take
    # the locked runs' 6 ps step, whose bias on a frequency is common to both.
    control = f"""
save tp tn
tran 2p {STATE_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata tank.txt v(tp)-v(tn)
"""
    params = {"code": code, "div_on": 1, "div_parks": 1, "t_div": f"{T_STATE:.4e}",
              "inj_on": 1, "t_inj": f"{T_STATE:.4e}", "vamp": 0, "t_en": "0.1n",
              "noise_from": 1, "kick": "100u"}
    folder, _ = mb.run(corner.folder, f"states_{code}",
                       mb.deck(corner, f"maid free-running at code {code} in both states", params, control))
    time, (value,) = mb.read_columns(folder / "tank.txt")
    (calibrating,) = windows(time, value, [(T_STATE - WINDOW, T_STATE)])
    starts = np.arange(SETTLE_FROM, STATE_STOP - WINDOW + 1e-12, WINDOW)
    locked = windows(time, value, [(s, s + WINDOW) for s in starts])
    final, tau = settled(starts + WINDOW / 2, locked)
    return {"cal_ghz": calibrating / 1e9, "locked_last_ghz": locked[-1] / 1e9, "locked_ghz": final / 1e9,
            "tau_ns": tau * 1e9, "shift_pct": 100 * (final / calibrating - 1)}


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    code = None
    for result in mb.calibrate(corner.folder, table, TARGET, TARGET):
        code = int(result["code"])
    print(f"code_target{TARGET} = {code}")

    runs = mb.parallel(lambda job: job(), [lambda: handover(corner, code)] +
                       [lambda c=c: states(corner, c) for c in STATE_CODES])
    (result, lock_time), state_runs = runs[0], runs[1:]
    for c, figures in zip(STATE_CODES, state_runs):
        for name, value in figures.items():
            print(f"{name}_code{c} = {value:.7g}")
    mb.report({
        "handover_lock": result["lock_index"],
        "handover_time_ns": lock_time * 1e9,
        "handover_duty_pct": result["duty_pct"],
        "cal_state_shift_pct": max(abs(figures["shift_pct"]) for figures in state_runs),
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"handover: {error}", file=sys.stderr)
        sys.exit(1)
