# ============================================================================
# qcore_sequence_post.py  phase of tank Q against tank I
# ============================================================================
"""Post script of benches/qcore_sequence.sp.

Each rising zero crossing of tank Q in the last 10 ns is placed within the
tank I period that holds it, as a fraction of that period, and the
fractions are averaged on the unit circle. The phase is negative when tank
Q lags, so the right sequence reads -90.
"""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock  # noqa: E402
from maid.quadrature import wrap  # noqa: E402

STOP = 60e-9
WINDOW = 10e-9


def phase(time, tank_i, tank_q):
    rises_i = lock.crossings(time, tank_i, 0.0)
    rises_q = lock.crossings(time, tank_q, 0.0)
    start = STOP - WINDOW
    edges = rises_q[(rises_q > start) & (rises_q > rises_i[0])]
    if edges.size < 10 or rises_i.size < 3:
        raise lock.InvalidWaveform(f"{edges.size} tank Q crossings in the last 10 ns, the tanks are not running")
    index = np.searchsorted(rises_i, edges, side="right") - 1
    local = np.diff(rises_i)
    spans = local[np.minimum(index, local.size - 1)]
    fractions = (edges - rises_i[index]) / spans
    mean = np.mean(np.exp(-2j * np.pi * fractions))
    if abs(mean) < 1e-6:
        raise lock.InvalidWaveform("tank Q crossings spread evenly over the tank I period")
    window_i = rises_i[rises_i > start]
    frequency = (window_i.size - 1) / (window_i[-1] - window_i[0])
    return wrap(math.degrees(np.angle(mean))), frequency


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        time, tank_i = lock.read_waveform(folder / "tank_i")
        time_q, tank_q = lock.read_waveform(folder / "tank_q")
        lock.check_waveform(time, tank_i, STOP)
        if time_q.size != time.size or np.any(time_q != time):
            raise lock.InvalidWaveform("tank_i and tank_q have different time points")
        degrees, frequency = phase(time, tank_i, tank_q)
    except lock.InvalidWaveform as error:
        print(f"qcore_sequence_post: {error}", file=sys.stderr)
        return 2
    print(f"phase_deg = {degrees:.6g}")
    print(f"f_free_ghz = {frequency / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
