# ============================================================================
# stress.py  terminal differences of every MOS, locked at 4.8 GHz
# ============================================================================
import os
import pathlib
import re
import sys

import maidbench as mb

TARGET = 192
CAL_CODE = 0
CAL_STOP = 40e-9
CORE_BLOCKS = ("maid_lc", "maid_bank")
BLOCKS = ("xcore", "xinj", "xout", "xdiv", "xctl", "xsup")
RATING_CARD = "sky130_fd_pr__nfet_01v8__tt.pm3.spice"
BREAKDOWN = re.compile(r"^\+?\s*bvs\s*=\s*([-+0-9.eE]+)", re.M)


def junction_rating():
    """Junction breakdown bvs of the kit's typical nfet_01v8 card, in volts.

    The kit states no maximum junction reverse bias for its 1.8 V devices,
    so the breakdown parameter of the model card is the nearest rating.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise mb.BenchError("PDK_ROOT unset: no model card for the junction rating")
    card = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / RATING_CARD
    try:
        values = {float(value) for value in BREAKDOWN.findall(card.read_text())}
    except OSError as error:
        raise mb.BenchError(f"{card}: unreadable ({error.strerror})") from error
    if len(values) != 1:
        raise mb.BenchError(f"{card}: expected one bvs value, found {sorted(values) or 'none'}")
    return values.pop(), card


def block_review(devices):
    """ngspice lines that print the worst oxide figure of each block."""
    lines = []
    for block in BLOCKS:
        members = [index for index, device in enumerate(devices) if device[0].startswith(f"xdut.{block}.")]
        if not members:
            raise mb.BenchError(f"no MOS under xdut.{block}")
        lines.append(f"let worst_{block} = stress_{members[0]}")
        for index in members[1:]:
            lines += [f"if stress_{index} > worst_{block}", f"  let worst_{block} = stress_{index}", "end"]
        lines.append(f'echo "stress_v_{block} = $&worst_{block}"')
    return "\n".join(lines)


def locked(corner, devices, review):
    """Calibration for 4.8 GHz, then one locked run with the review."""
    table = mb.sweep(corner)
    code = None
    for result in mb.calibrate(corner.folder, table, TARGET, TARGET):
        code = int(result["code"])
    print(f"code_target{TARGET} = {code}")
    result = mb.locked_run(corner, "stress", code, TARGET * 25e6, extra_save=mb.stress_nodes(devices),
                           extra_control=review + "\n" + block_review(devices))
    print(f"lock_index_4g8 = {result['lock_index']:.4g}")
    return result, {"duty_pct": result["duty_pct"], "power_mw": result["power_mw"]}


def calibrating(corner, devices, review):
    """The divider counting at code 0, the fastest tank, injection off, from the enable edge on."""
    control = f"""
save {mb.stress_nodes(devices)}
tran 2p {CAL_STOP:.4e} 0 4p
{review}
{block_review(devices)}
"""
    params = {"code": CAL_CODE, "div_on": 1, "inj_on": 0, "t_en": "0.1n", "noise_from": 1, "kick": "100u"}
    _, figures = mb.run(corner.folder, "stress_cal",
                        mb.deck(corner, "maid stress in the calibration state", params, control))
    return figures, {}


STATES = {"locked": locked, "calibration": calibrating}


def main(argv):
    if len(argv) != 1 or argv[0] not in STATES:
        raise mb.BenchError("usage: stress.py locked|calibration")
    corner = mb.Corner()
    rating, card = junction_rating()

    # The review names every device and inner net of the core, which an
    # extracted core renumbers, so it runs on the schematic alone.
    cells = mb.subcircuits([corner.netlist])
    missing = [name for name in CORE_BLOCKS if name not in cells]
    if missing:
        raise mb.BenchError("the stress review needs the schematic core (signoff/maid_stress.toml gives maid_core no layout); "
                            "no subcircuit " + ", ".join(missing))
    devices = mb.mos_terminals([corner.netlist, mb.ROOT / "spice" / "maid.spice"])

    # The per-block lines read the review's own vectors, so they run after it.
    review, names = mb.stress_control(devices)
    figures, extra = STATES[argv[0]](corner, devices, review)
    wanted = ["stress_v", "stress_device", "junction_v"] + [f"stress_v_{block}" for block in BLOCKS]
    absent = [key for key in wanted if key not in figures]
    if absent:
        raise mb.BenchError("stress figures missing: " + ", ".join(absent))

    print(f"stress_at: {names[int(figures['stress_device'])]}")
    print(f"junction_rating: bvs of {card.name}")
    mb.report({
        "stress_v": figures["stress_v"],
        **{f"stress_v_{block}": figures[f"stress_v_{block}"] for block in BLOCKS},
        "junction_v": figures["junction_v"],
        "junction_bvs_v": rating,
        **extra,
        "devices": len(devices),
    })


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except mb.BenchError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
