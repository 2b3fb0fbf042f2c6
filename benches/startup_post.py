# ============================================================================
# startup_post.py  start-up time and free-running frequency
# ============================================================================
"""Post script of the startup deck.

The divider counts as started at the first div16 edge from which every
following half-period is within 10 % of eight tank periods. The output stage
amplifies the start-up noise before the tank has grown, so a first edge
alone could come early.
"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock  # noqa: E402

STOP = 70e-9
MEASURE_FROM = 45e-9


def settled_edge(edges, f_free):
    """First div16 edge from which every half-period is eight tank periods."""
    half = 8 / f_free
    good = np.abs(np.diff(edges) - half) < 0.1 * half
    for index in range(len(good)):
        if good[index:].all():
            return edges[index]
    return None


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        data = np.loadtxt(folder / "startup.txt", ndmin=2)
    except (OSError, ValueError) as error:
        print(f"startup: unreadable waveform: {error}", file=sys.stderr)
        return 2
    if data.shape[1] < 6 or not np.all(np.isfinite(data)) or data[-1, 0] < STOP * (1 - 1e-6):
        print("startup: waveform truncated or non-finite", file=sys.stderr)
        return 2
    time, tank, enable, div16 = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    rises = lock.crossings(time, tank, 0.0)
    rises = rises[rises > MEASURE_FROM]
    if rises.size < 20:
        print(f"startup: {rises.size} tank cycles after {MEASURE_FROM * 1e9:.0f} ns: no oscillation", file=sys.stderr)
        return 2
    f_free = (rises.size - 1) / (rises[-1] - rises[0])
    late = time > MEASURE_FROM
    amplitude = 0.5 * (tank[late].max() - tank[late].min())

    enable_edge = lock.crossings(time, enable, vdd / 2)
    edges = np.sort(np.concatenate([lock.crossings(time, div16, vdd / 2, rising=True),
                                    lock.crossings(time, div16, vdd / 2, rising=False)]))
    if enable_edge.size < 1:
        print("startup: no enable edge", file=sys.stderr)
        return 2
    # The output stage toggles the divider while its self-bias settles, so
    # only edges after the enable count.
    edges = edges[edges > enable_edge[0]]
    if edges.size < 4:
        print("startup: div16 never toggled after the enable", file=sys.stderr)
        return 2
    started = settled_edge(edges, f_free)
    if started is None:
        print("startup: div16 never settled to sixteen tank periods", file=sys.stderr)
        return 2

    print(f"toggle_ns = {(started - enable_edge[0]) * 1e9:.4g}")
    print(f"f_free_ghz = {f_free / 1e9:.5g}")
    print(f"amplitude_v = {amplitude:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
