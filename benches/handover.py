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
T_STATE = 120e-9
STATE_STOP = 240e-9
WINDOW = 10e-9


def handover(corner, code):
    """Calibration state at the picked code, then div_en falls and inj_en rises."""
    fin = TARGET * 25e6
    control = f"""
save out tp tn i(vdd_ip)
tran 2p {HAND_STOP:.4e} 0 4p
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


def states(corner, code):
    """Free-running at one code, calibration state, then the locked state's bias."""
    control = f"""
save tp tn
tran 2p {STATE_STOP:.4e} 0 5p
wrdata tank.txt v(tp)-v(tn)
"""
    params = {"code": code, "div_on": 1, "div_parks": 1, "t_div": f"{T_STATE:.4e}",
              "inj_on": 1, "t_inj": f"{T_STATE:.4e}", "vamp": 0, "t_en": "0.1n",
              "noise_from": 1, "kick": "100u"}
    folder, _ = mb.run(corner.folder, f"states_{code}",
                       mb.deck(corner, f"maid free-running at code {code} in both states", params, control))
    time, (value,) = mb.read_columns(folder / "tank.txt")
    edges = [(t, t + WINDOW) for t in np.arange(10e-9, STATE_STOP - 1e-12, WINDOW)]
    return edges, windows(time, value, edges)


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    code = None
    for result in mb.calibrate(corner.folder, table, TARGET, TARGET):
        code = int(result["code"])
    print(f"code_target{TARGET} = {code}")

    runs = mb.parallel(lambda item: item(), [lambda: handover(corner, code)] +
                       [lambda c=c: states(corner, c) for c in STATE_CODES])
    (result, lock_time), state_runs = runs[0], runs[1:]
    for c, (edges, freqs) in zip(STATE_CODES, state_runs):
        for (begin, _), f in zip(edges, freqs):
            print(f"f_code{c}_at{begin * 1e9:.0f}ns_ghz = {f / 1e9:.6f}")
    mb.report({
        "handover_lock": result["lock_index"],
        "handover_time_ns": lock_time * 1e9,
        "handover_duty_pct": result["duty_pct"],
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"handover: {error}", file=sys.stderr)
        sys.exit(1)
