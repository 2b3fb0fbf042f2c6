# ============================================================================
# lockpost.py  lock figures from the waveforms of a lock-range deck
# ============================================================================
"""Post script of the lockrange, lockwide and matching decks.

Reads the input frequencies that the deck printed in run.log and the output
waveforms it wrote, and prints the worst lock index and the duty cycle.
Every run of these decks must lock, so a period that misses a rail raises
its index above 1 (see the lock measurement) and none needs the live check.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock  # noqa: E402

STOP = 40e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    printed = dict(re.findall(r"^fin_(lo|hi|mid) = ([-+0-9.eE]+)\s*$", log, re.M))
    if set(printed) not in ({"lo", "hi"}, {"mid"}):
        print(f"lockpost: run.log gives input frequencies for {sorted(printed) or 'no side'}, "
              "not for both sides or the centre alone", file=sys.stderr)
        return 2

    indices = []
    for side, fin in sorted(printed.items()):
        try:
            time, value = lock.read_waveform(folder / f"lock_{side}")
            result = lock.measure(time, value, float(fin), vdd, stop=STOP)
        except lock.InvalidWaveform as error:
            print(f"lockpost: {side}: {error}", file=sys.stderr)
            return 2
        indices.append(result["lock_index"])
        print(f"lock_index_{side} = {result['lock_index']:.6g}")
        print(f"duty_{side}_pct = {result['duty_pct']:.6g}")
        print(f"full_swing_edges_{side} = {result['full_swing_edges']}")
        print(f"rail_shortfall_{side}_v = {result['rail_shortfall_v']:.6g}")
        if side == "mid":
            print(f"duty_pct = {result['duty_pct']:.6g}")

    print(f"lock_index = {lock.worst_of_locked(indices):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
