# ============================================================================
# quad.py  quadrature variant, calibration to lock and its sequence
# ============================================================================
import sys

import numpy as np

import maidbench as mb
import startup_post
from maid import quadrature

TOP = "maid_quad"
TARGETS = (184, 192, 200)

# Each locked run starts free-running from noise of its own seed, and
# injection comes at an input phase of its own across one 2f cycle.
LOCKED = (
    (184, 1, 0),
    (192, 2, 90),
    (200, 3, 180),
    (192, 4, 270),
)
# Injection waits until the sequence has formed, because at ss_hot the
# cores take up to 17 ns to start from noise. After an injection at a poor
# input phase the phase settles over about 100 ns (doc/failures.rst 3.20).
T_INJ = 25e-9
LOCK_STOP = 135e-9

# Start-up and the wrong start at both ends of the bank
END_CODES = (0, 15)
START_STOP = 60e-9
START_NOISE = 20e-9
MEASURE_FROM = 45e-9
WRONG_STOP = 60e-9
T_KICK = 1e-9
KICK = "50m"
SEQUENCE_WINDOW = 4e-9
SEQUENCE_TOLERANCE = 10.0

NOISE_STEP = 39.97e-12


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def noise_lines(seed, stop):
    """Seeded unit Gaussian sources, one a tank, from 0 to stop.

    The samples come from numpy with the run's own seed, so each run's
    start is fixed and differs from the others'. They end at stop, because
    every noise step is a breakpoint that cuts the time step.
    """
    rng = np.random.default_rng(seed)
    steps = int(stop / NOISE_STEP)
    lines = []
    for tank in ("i", "q"):
        values = rng.standard_normal(steps)
        points = " ".join(f"{k * NOISE_STEP:.5e} {v:.4f}" for k, v in enumerate(values))
        points += f" {steps * NOISE_STEP:.5e} 0"
        lines.append(f"vnoise_{tank} noise_{tank} 0 pwl({points})")
        lines.append(f"bnoise_{tank} tp_{tank} tn_{tank} i = v(noise_{tank}) * v(noise_sd)")
    return "\n".join(lines)


# The noise density comes from the tank's input-referred .noise, as in the
# start-up deck. .noise runs on the default solver, and KLU is set for the
# transient after it.
NOISE_SIZE = """
noise v(tp_i,tn_i) inoise_ac lin 1 2.4e9 2.4e9
let noise_density = inoise_spectrum
let noise_sd = noise_density / sqrt(2 * 39.97e-12)
echo "noise_density = $&noise_density"
alter vnoise_sd dc = $&noise_sd
destroy all
option klu
"""


def tank_sequence(folder, after):
    """Phase of tank Q against tank I in windows, degrees, negative when Q lags."""
    time, (tank_i, tank_q) = mb.read_columns(folder / "tanks.txt")
    rises_i = mb.lock.crossings(time, tank_i, 0.0)
    rises_q = mb.lock.crossings(time, tank_q, 0.0)
    windows = []
    start = after
    while start + SEQUENCE_WINDOW <= time[-1] + 1e-15:
        edges = rises_q[(rises_q > start) & (rises_q < start + SEQUENCE_WINDOW)]
        index = np.searchsorted(rises_i, edges, side="right") - 1
        keep = (index >= 0) & (index < rises_i.size - 1)
        if keep.sum() < 4:
            raise mb.BenchError(f"{folder.name}: too few tank edges from {start * 1e9:.0f} ns")
        edges, index = edges[keep], index[keep]
        fractions = (edges - rises_i[index]) / (rises_i[index + 1] - rises_i[index])
        phase = np.degrees(np.angle(np.mean(np.exp(-2j * np.pi * fractions))))
        windows.append((start, float(phase)))
        start += SEQUENCE_WINDOW
    return windows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def locked(corner, code, target, seed, phase_in):
    """Free-running from noise, then injection at T_INJ, to lock."""
    fin = target * 25e6
    window = f"from={LOCK_STOP - mb.LOCK_WINDOW:.4e} to={LOCK_STOP:.4e}"
    control = f"""
{NOISE_SIZE}
save out_i out_q tp_i tn_i tp_q tn_q i(vdd_ip)
tran 2p {LOCK_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata out_i.txt v(out_i)
wrdata out_q.txt v(out_q)
wrdata tanks.txt v(tp_i)-v(tn_i) v(tp_q)-v(tn_q)
meas tran supply_raw avg i(vdd_ip) {window}
echo "supply_avg = $&supply_raw"
"""
    params = {"code": code, "fin": f"{fin:.6e}", "inj_on": 1, "div_on": 0, "t_inj": f"{T_INJ:.4e}",
              "phase_in": phase_in}
    tag = f"lock_{target}_seed{seed}"
    folder, figures = mb.run(corner.folder, tag,
                             mb.deck(corner, f"maid_quad locked at {fin / 1e9:.4f} GHz", params, control,
                                     extra=noise_lines(seed, T_INJ), top=TOP, klu=False))
    if "supply_avg" not in figures:
        raise mb.BenchError(f"{tag}: supply figure missing")
    out_i = mb.lock.read_waveform(folder / "out_i.txt")
    out_q = mb.lock.read_waveform(folder / "out_q.txt")
    try:
        result_i = mb.lock.measure(*out_i, fin, corner.vdd, stop=LOCK_STOP)
        result_q = mb.lock.measure(*out_q, fin, corner.vdd, stop=LOCK_STOP)
        phase = quadrature.measure(out_i, out_q, fin, corner.vdd, stop=LOCK_STOP)["phase_deg"]
    except mb.lock.InvalidWaveform as error:
        raise mb.BenchError(f"{tag}: {error}") from error
    free = [p for t, p in tank_sequence(folder, T_INJ - 2 * SEQUENCE_WINDOW)][0]
    return {
        "lock_index": max(result_i["lock_index"], result_q["lock_index"]),
        "duty": (result_i["duty_pct"], result_q["duty_pct"]),
        "phase_deg": phase,
        "free_phase_deg": free,
        "power_mw": -1e3 * corner.vdd * figures["supply_avg"],
    }


def startup(corner, code):
    """Start-up from noise with injection off and the divider counting core I."""
    control = f"""
{NOISE_SIZE}
save tp_i tn_i tp_q tn_q en div16
tran 2p {START_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata tanks.txt v(tp_i)-v(tn_i) v(tp_q)-v(tn_q)
wrdata edges.txt v(en) v(div16)
"""
    params = {"code": code, "inj_on": 0, "div_on": 1, "t_en": "5n"}
    tag = f"startup_{code}"
    folder, _ = mb.run(corner.folder, tag,
                       mb.deck(corner, f"maid_quad start-up at code {code}", params, control,
                               extra=noise_lines(100 + code, START_NOISE), top=TOP, klu=False))
    time, (tank_i, tank_q) = mb.read_columns(folder / "tanks.txt")
    edge_time, (enable, div16) = mb.read_columns(folder / "edges.txt")
    f_free = mb.frequency(time, tank_i, MEASURE_FROM)
    f_q = mb.frequency(time, tank_q, MEASURE_FROM)
    if abs(f_q / f_free - 1) > 1e-3:
        raise mb.BenchError(f"{tag}: tanks at {f_free / 1e9:.5g} and {f_q / 1e9:.5g} GHz, not locked together")
    enabled = mb.lock.crossings(edge_time, enable, corner.vdd / 2)
    edges = np.sort(np.concatenate([mb.lock.crossings(edge_time, div16, corner.vdd / 2, rising=True),
                                    mb.lock.crossings(edge_time, div16, corner.vdd / 2, rising=False)]))
    if enabled.size < 1:
        raise mb.BenchError(f"{tag}: no enable edge")
    edges = edges[edges > enabled[0]]
    started = startup_post.settled_edge(edges, f_free) if edges.size >= 4 else None
    if started is None:
        raise mb.BenchError(f"{tag}: div16 never settled to sixteen tank periods")
    sequence = tank_sequence(folder, MEASURE_FROM)[-1][1]
    return {"toggle_ns": 1e9 * (started - enabled[0]), "f_ghz": f_free / 1e9, "sequence_deg": sequence}


def wrong_start(corner, code, f_free):
    """Both tanks kicked into the lower sequence, out_q leading; injection off.

    Tank Q's kick comes a quarter period before tank I's. The figure is the
    time from tank I's kick to the start of the first window from which
    every window reads within 10 degrees of -90.
    """
    quarter = 0.25 / f_free
    control = f"""
save tp_i tn_i tp_q tn_q
tran 2p {WRONG_STOP:.4e} 0 {mb.LOCK_MAX_STEP}
wrdata tanks.txt v(tp_i)-v(tn_i) v(tp_q)-v(tn_q)
"""
    params = {"code": code, "inj_on": 0, "div_on": 0, "t_en": "0.5n", "kick_i": KICK, "kick_q": KICK,
              "t_kick_q": f"{T_KICK:.4e}", "t_kick_i": f"{T_KICK + quarter:.4e}", "kick_width": "20p"}
    tag = f"wrong_{code}"
    folder, _ = mb.run(corner.folder, tag,
                       mb.deck(corner, f"maid_quad wrong start at code {code}", params, control, top=TOP))
    windows = tank_sequence(folder, T_KICK + quarter)
    first = windows[0][1]
    if abs(first - 90) > 45:
        raise mb.BenchError(f"{tag}: the kicks started the tanks at {first:.1f} degrees, not near +90")
    right = [abs(phase + 90) <= SEQUENCE_TOLERANCE for _, phase in windows]
    for index in range(len(right)):
        if all(right[index:]):
            return windows[index][0] - (T_KICK + quarter), first
    return float("inf"), first


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = mb.Corner()
    table = mb.sweep(corner, top=TOP)
    for code, f in enumerate(table):
        print(f"f_code{code}_ghz = {f / 1e9:.5f}")
    results = mb.calibrate(corner.folder, table)
    codes = {int(r["target"]): int(r["code"]) for r in results}
    for target in TARGETS:
        print(f"code_target{target} = {codes[target]}")

    jobs = [lambda t=t, s=s, p=p: locked(corner, codes[t], t, s, p) for t, s, p in LOCKED]
    jobs += [lambda c=c: startup(corner, c) for c in END_CODES]
    jobs += [lambda c=c: wrong_start(corner, c, table[c]) for c in END_CODES]
    runs = mb.parallel(lambda job: job(), jobs)
    locks = runs[:len(LOCKED)]
    starts = runs[len(LOCKED):len(LOCKED) + len(END_CODES)]
    wrongs = runs[len(LOCKED) + len(END_CODES):]

    for (target, seed, phase_in), result in zip(LOCKED, locks):
        name = f"{target}_seed{seed}"
        print(f"lock_index_{name} = {result['lock_index']:.4g}")
        print(f"phase_deg_{name} = {result['phase_deg']:.4f}")
        print(f"free_phase_deg_{name} = {result['free_phase_deg']:.2f}")
        print(f"duty_i_pct_{name} = {result['duty'][0]:.4g}")
        print(f"duty_q_pct_{name} = {result['duty'][1]:.4g}")
    for code, result in zip(END_CODES, starts):
        print(f"toggle_ns_code{code} = {result['toggle_ns']:.4g}")
        print(f"f_free_ghz_code{code} = {result['f_ghz']:.5f}")
        print(f"sequence_deg_code{code} = {result['sequence_deg']:.2f}")
    for code, (time, first) in zip(END_CODES, wrongs):
        print(f"wrong_start_ns_code{code} = {time * 1e9:.4g}")
        print(f"wrong_start_from_deg_code{code} = {first:.2f}")

    duties = [d for r in locks for d in r["duty"]]
    typical = locks[1]
    mb.report({
        "lock_index": mb.lock.worst_of_locked(r["lock_index"] for r in locks),
        "phase_deg": quadrature.worst_phase(r["phase_deg"] for r in locks),
        "phase_error_deg": max(abs(quadrature.phase_error(r["phase_deg"])) for r in locks),
        "duty_pct": max(duties, key=lambda duty: abs(duty - 50)),
        "power_mw": typical["power_mw"],
        "startup_ns": max(r["toggle_ns"] for r in starts),
        "tune_top_ghz": starts[0]["f_ghz"],
        "tune_bottom_ghz": starts[1]["f_ghz"],
        "wrong_start_ns": 1e9 * max(time for time, _ in wrongs),
        "cal_error_pct": max(abs(r["error_pct"]) for r in results),
        "cal_out_of_range": sum(r["out_of_range"] for r in results),
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
