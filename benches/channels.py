# ============================================================================
# channels.py  calibration, then locked runs at the three channels
# ============================================================================
import sys

import maidbench as mb

TARGETS = (184, 192, 200)
OFFSETS = (0.995, 1.0, 1.005)

# The slowest channel run at ss_hot (target 184, offset 1.005) reads 0.041
# for a window ending at 44 ns, so channel runs stop there.
STOP = 44e-9


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    codes = {}
    for result in mb.calibrate(corner.folder, table, TARGETS[0], TARGETS[-1]):
        if int(result["target"]) in TARGETS:
            codes[int(result["target"])] = int(result["code"])
            print(f"code_target{int(result['target'])} = {int(result['code'])}")

    runs = [(target, offset) for target in TARGETS for offset in OFFSETS]

    def one(item):
        target, offset = item
        fin = target * 25e6 * offset
        tag = f"lock_{target}_{int(round(offset * 1000))}"
        return item, mb.locked_run(corner, tag, codes[target], fin, stop=STOP, max_step=mb.LOCK_MAX_STEP)

    results = dict(mb.parallel(one, runs))
    for (target, offset), result in results.items():
        name = f"{target}_{int(round(offset * 1000))}"
        print(f"lock_index_{name} = {result['lock_index']:.4g}")
        print(f"tank_amplitude_{name} = {result['tank_amplitude']:.4g}")

    typical = results[(192, 1.0)]
    print(f"tail_current_ma = {typical['tail_ma']:.4g}")
    mb.report({
        "lock_index_4g8": typical["lock_index"],
        "lock_index": mb.lock.worst_of_locked(r["lock_index"] for r in results.values()),
        "duty_pct": typical["duty_pct"],
        "power_mw": typical["power_mw"],
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"channels: {error}", file=sys.stderr)
        sys.exit(1)
