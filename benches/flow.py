# ============================================================================
# flow.py  calibration logic through ORFS on sky130hd
# ============================================================================

import json
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"

STAGE_DIRS = ("logs", "objects", "reports", "results")
RESULTS = pathlib.Path("results/sky130hd/maid_cal/base")
LOGS = pathlib.Path("logs/sky130hd/maid_cal/base")
FLOW_MINUTES = 30
STA_MINUTES = 5

# Liberty view and RC rules of each corner of the specification. The Liberty
# supplies are 1.60 V and 1.95 V, the nearest to 1.62 V and 1.98 V.
CORNERS = {
    "ss_cold": ("ss_n40C_1v60", "max"),
    "ss_hot":  ("ss_100C_1v60", "max"),
    "ff_cold": ("ff_n40C_1v95", "min"),
    "ff_hot":  ("ff_100C_1v95", "min"),
}


class FlowError(Exception):
    pass


def run_logged(command, cwd, env, log, minutes):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} stopped after {minutes} minutes, see {log}")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(build, env):
    for name in STAGE_DIRS:
        shutil.rmtree(build / name, ignore_errors=True)

    flow_home = env.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={build}"]
    code = run_logged(command, build, env, build / "flow.log", FLOW_MINUTES)
    if code != 0:
        raise FlowError(f"the flow exited with {code}, see {build / 'flow.log'}")

    final = build / RESULTS / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"the flow left no {final}")
    return final


# Nets that break the antenna rule count as routing violations too.
def route_violations(build):
    report = build / LOGS / "5_2_route.json"
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    try:
        metrics = json.loads(report.read_text())
        counts = [metrics[key] for key in keys]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no routing violation count in {report}: {error}")
    if not all(isinstance(count, int) for count in counts):
        raise FlowError(f"routing violation counts in {report} are {counts}")
    return sum(counts)


# ----------------------------------------------------------------------------
# Routed timing
# ----------------------------------------------------------------------------

def corner_slacks(build, final, env, corner, liberty, rules):
    library = pathlib.Path(env["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                           f"sky130_fd_sc_hd__{liberty}.lib")
    extraction = pathlib.Path(env["PDK_ROOT"], "sky130A/libs.tech/openlane",
                              f"rules.openrcx.sky130A.{rules}.calibre")
    for path in (library, extraction):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    sta_env = dict(env, STA_LIBERTY=str(library), STA_RULES=str(extraction),
                   STA_ODB=str(final), STA_SDC=str(SDC),
                   STA_SPEF=str(build / f"final_{corner}.spef"))
    log = build / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    code = run_logged(command, build, sta_env, log, STA_MINUTES)
    text = log.read_text()
    if code != 0:
        raise FlowError(f"timing at {corner} exited with {code}, see {log}")

    # An unconstrained endpoint or a missing delay would hide a path.
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if setup_check is None:
        raise FlowError(f"no check_setup result in {log}")
    if setup_check.group(1).strip():
        raise FlowError(f"check_setup at {corner} is not clean, see {log}")

    slacks = dict(re.findall(r"^worst slack (max|min) (-?[0-9.]+(?:e-?[0-9]+)?)$", text, re.M))
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"no worst slack in {log}")
    return float(slacks["max"]), float(slacks["min"])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    build = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    build.mkdir(parents=True, exist_ok=True)

    # Yosys' abc can hang where TMPDIR is long, so it runs in /tmp.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    if "PDK_ROOT" not in env:
        print("flow: PDK_ROOT is not set", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        final = run_flow(build, env)
        violations = route_violations(build)
        setups, holds = [], []
        for corner, (liberty, rules) in CORNERS.items():
            setup, hold = corner_slacks(build, final, env, corner, liberty, rules)
            print(f"flow: {corner} setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
            setups.append(setup)
            holds.append(hold)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s in {build}", file=sys.stderr)

    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
