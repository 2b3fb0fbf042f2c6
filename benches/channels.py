# ============================================================================
# channels.py  calibration, locked channels and the handover to lock
# ============================================================================
import sys

import handover as hand
import maidbench as mb

TARGETS = (184, 192, 200)
OFFSETS = (0.995, 1.0, 1.005)

# The slowest channel run at ss_hot (target 184, offset 1.005) reads 0.091
# for a window ending at 40 ns, so channel runs stop there.
STOP = 40e-9


def locked(corner, codes, target, offset):
    fin = target * 25e6 * offset
    tag = f"lock_{target}_{int(round(offset * 1000))}"
    return mb.locked_run(corner, tag, codes[target], fin, stop=STOP, max_step=mb.LOCK_MAX_STEP)


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    codes = {}
    for result in mb.calibrate(corner.folder, table, TARGETS[0], TARGETS[-1]):
        if int(result["target"]) in TARGETS:
            codes[int(result["target"])] = int(result["code"])
            print(f"code_target{int(result['target'])} = {int(result['code'])}")

    # The four 150 ns free-running runs and the handover run go ahead of
    # the channel runs, so that the two workers finish together.
    states = [(code, state) for code in hand.STATE_CODES for state in ("cal", "locked")]
    channels = [(target, offset) for target in TARGETS for offset in OFFSETS]
    jobs = [lambda c=c, s=s: hand.free_running(corner, c, s) for c, s in states]
    jobs.append(lambda: hand.handover(corner, codes[hand.TARGET]))
    jobs += [lambda t=t, o=o: locked(corner, codes, t, o) for t, o in channels]
    runs = mb.parallel(lambda job: job(), jobs)
    free, (handed, lock_time) = runs[:len(states)], runs[len(states)]
    results = dict(zip(channels, runs[len(states) + 1:]))

    # Channels
    for (target, offset), result in results.items():
        name = f"{target}_{int(round(offset * 1000))}"
        print(f"lock_index_{name} = {result['lock_index']:.4g}")
        print(f"tank_amplitude_{name} = {result['tank_amplitude']:.4g}")
    typical = results[(192, 1.0)]
    print(f"tail_current_ma = {typical['tail_ma']:.4g}")

    # Tank in both states
    shifts = []
    for index, code in enumerate(hand.STATE_CODES):
        (cal, cal_drift), (held, held_drift) = free[2 * index:2 * index + 2]
        shifts.append(100 * (held / cal - 1))
        print(f"cal_ghz_code{code} = {cal / 1e9:.7g}")
        print(f"locked_ghz_code{code} = {held / 1e9:.7g}")
        print(f"shift_pct_code{code} = {shifts[-1]:.4g}")
        print(f"cal_drift_ppm_code{code} = {cal_drift:.3g}")
        print(f"locked_drift_ppm_code{code} = {held_drift:.3g}")

    mb.report({
        "lock_index_4g8": typical["lock_index"],
        "lock_index": mb.lock.worst_of_locked(r["lock_index"] for r in results.values()),
        "duty_pct": typical["duty_pct"],
        "power_mw": typical["power_mw"],
        "handover_lock": handed["lock_index"],
        "handover_time_ns": lock_time * 1e9,
        "handover_duty_pct": handed["duty_pct"],
        "cal_state_shift_pct": max(abs(shift) for shift in shifts),
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"channels: {error}", file=sys.stderr)
        sys.exit(1)
