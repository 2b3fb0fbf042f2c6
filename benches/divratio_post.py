# ============================================================================
# divratio_post.py  tank periods in each div16 period
# ============================================================================
"""Post script of the divratio deck.

The tank's frequency is taken from its zero crossings after RATIO_FROM, and
each div16 period after RATIO_FROM is counted in tank periods. The figure
is the count farthest from 16, so one lost or extra count shows. RATIO_FROM
lies after the slowest start-up seen at the crossings (en at 5 ns, the
divider settled within 7.4 ns of it in scratch start-up runs).
"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock  # noqa: E402

STOP = 40e-9
RATIO_FROM = 18e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        data = np.loadtxt(folder / "divratio.txt", ndmin=2)
    except (OSError, ValueError) as error:
        print(f"divratio: unreadable waveform: {error}", file=sys.stderr)
        return 2
    if data.shape[1] < 4 or not np.all(np.isfinite(data)) or data[-1, 0] < STOP * (1 - 1e-6):
        print("divratio: waveform truncated or non-finite", file=sys.stderr)
        return 2
    time, tank, div16 = data[:, 0], data[:, 1], data[:, 3]

    rises = lock.crossings(time, tank, 0.0)
    rises = rises[rises > RATIO_FROM]
    if rises.size < 20:
        print(f"divratio: {rises.size} tank cycles after {RATIO_FROM * 1e9:.0f} ns: no oscillation", file=sys.stderr)
        return 2
    f_tank = (rises.size - 1) / (rises[-1] - rises[0])
    print(f"f_free_ghz = {f_tank / 1e9:.5g}")

    edges = lock.crossings(time, div16, vdd / 2, rising=True)
    edges = edges[edges > RATIO_FROM]
    if edges.size < 2:
        print(f"divratio: {edges.size} div16 rising edges after {RATIO_FROM * 1e9:.0f} ns", file=sys.stderr)
        return 2
    ratios = list(np.diff(edges) * f_tank)
    # A stretch at either end of the window longer than one div16 period
    # with no rising edge counts too, so a divider that stops within the
    # window cannot pass on the periods it gave before.
    for gap in ((edges[0] - RATIO_FROM) * f_tank, (STOP - edges[-1]) * f_tank):
        if gap > 16.5:
            ratios.append(gap)
    ratios = np.array(ratios)
    print(f"div_ratio = {ratios[np.argmax(np.abs(ratios - 16))]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
