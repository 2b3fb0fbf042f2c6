# ============================================================================
# tuning.py  tuning steps and calibration error of every target
# ============================================================================
import sys

import maidbench as mb


def main():
    corner = mb.Corner()
    table = mb.sweep(corner)
    for code, f in enumerate(table):
        print(f"f_code{code}_ghz = {f / 1e9:.5f}")

    # A curve that turns back gives a negative step, which is printed and
    # left for the rows to judge.
    steps = [100 * (table[c] / table[c + 1] - 1) for c in range(15)]
    for code, step in enumerate(steps):
        print(f"step_code{code}_pct = {step:.4g}")
    bends = sum(step <= 0 for step in steps)
    print(f"steps_not_falling = {bends}")

    results = mb.calibrate(corner.folder, table)
    for result in results:
        print(f"code_target{int(result['target'])} = {int(result['code'])}")

    mb.report({
        "step_pct": max(steps),
        "step_min_pct": min(steps),
        "cal_error_pct": max(abs(r["error_pct"]) for r in results),
        "cal_time_us": max(r["time_us"] for r in results),
        "cal_out_of_range": sum(r["out_of_range"] for r in results),
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
