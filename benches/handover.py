# ============================================================================
# handover.py  end of calibration runs and tank in both states
# ============================================================================
import maidbench as mb

TARGET = 192
T_HAND = 20e-9
HAND_STOP = T_HAND + 45e-9
STATE_CODES = (0, 15)
STATE_STOP = 80e-9
WINDOW = 10e-9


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


def free_running(corner, code, state):
    """Free-running frequency at one code, in one state, over the last window.

    Both states start alike from the kick and run equally long, so the
    slow settling that they share (the bank's switch nodes follow the inner
    rail through their res_high_po dividers, near 60 ns at bit 3) falls
    out of their difference. The rail selector holds the same rails in
    both states, so 80 ns gives the difference of 150 ns within 0.002
    points at tt. The locked state's bias is div_en low and
    inj_en high with no VCO signal. The bias is common to both runs, so
    they take the locked runs' 6 ps step.
    """
    control = f"""
save tp tn
tran 2p {STATE_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata tank.txt v(tp)-v(tn)
"""
    calibrating = state == "cal"
    params = {"code": code, "div_on": int(calibrating), "inj_on": int(not calibrating), "t_inj": "0.1n",
              "vamp": 0, "t_en": "0.1n", "noise_from": 1, "kick": "100u"}
    folder, _ = mb.run(corner.folder, f"{state}_{code}",
                       mb.deck(corner, f"maid free-running at code {code}, {state} state", params, control))
    time, (value,) = mb.read_columns(folder / "tank.txt")
    earlier, last = windows(time, value, [(STATE_STOP - 4 * WINDOW, STATE_STOP - 3 * WINDOW),
                                          (STATE_STOP - WINDOW, STATE_STOP)])
    return last, 1e6 * (last / earlier - 1)
