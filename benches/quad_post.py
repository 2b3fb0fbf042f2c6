# ============================================================================
# quad_post.py  lock and phase figures of the quadrature matching deck
# ============================================================================
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock, quadrature  # noqa: E402

STOP = 40e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    printed = re.findall(r"^fin_mid = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(printed) != 1:
        print("quad_post: run.log gives no single input frequency", file=sys.stderr)
        return 2
    fin = float(printed[0])

    try:
        out_i = lock.read_waveform(folder / "lock_i")
        out_q = lock.read_waveform(folder / "lock_q")
        result_i = lock.measure(*out_i, fin, vdd, stop=STOP)
        result_q = lock.measure(*out_q, fin, vdd, stop=STOP)
        phase = quadrature.measure(out_i, out_q, fin, vdd, stop=STOP)["phase_deg"]
    except lock.InvalidWaveform as error:
        print(f"quad_post: {error}", file=sys.stderr)
        return 2

    print(f"lock_index = {lock.worst_of_locked([result_i['lock_index'], result_q['lock_index']]):.6g}")
    print(f"duty_i_pct = {result_i['duty_pct']:.6g}")
    print(f"duty_q_pct = {result_q['duty_pct']:.6g}")
    print(f"phase_deg = {phase:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
