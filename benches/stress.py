# ============================================================================
# stress.py  terminal differences of every MOS, locked at 4.8 GHz
# ============================================================================
import sys

import maidbench as mb

TARGET = 192
CORE_BLOCKS = ("maid_lc", "maid_bank")


def main():
    corner = mb.Corner()

    # The review names every device and inner net of the core, which an
    # extracted core renumbers, so it runs on the schematic alone.
    cells = mb.subcircuits([corner.netlist])
    missing = [name for name in CORE_BLOCKS if name not in cells]
    if missing:
        raise mb.BenchError("the stress review needs the schematic core (signoff sim with --schematic); "
                            "no subcircuit " + ", ".join(missing))
    devices = mb.mos_terminals([corner.netlist, mb.ROOT / "spice" / "maid.spice"])

    table = mb.sweep(corner)
    code = None
    for result in mb.calibrate(corner.folder, table, TARGET, TARGET):
        code = int(result["code"])
    print(f"code_target{TARGET} = {code}")

    fin = TARGET * 25e6
    result = mb.locked_run(corner, "stress", code, fin, stress=devices)
    print(f"lock_index_4g8 = {result['lock_index']:.4g}")
    print(f"stress_at: {result['stress_name']}")
    mb.report({
        "stress_v": result["stress_v"],
        "junction_v": result["junction_v"],
        "devices": len(devices),
    })


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
