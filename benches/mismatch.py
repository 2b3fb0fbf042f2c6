# ============================================================================
# mismatch.py  record of duty and lock index over mismatch samples
# ============================================================================
"""Reads the sample folders of one signoff sim run of the matching bench
and writes the duty cycle and lock index of every sample, with their
spread, into a record.

    python3 benches/mismatch.py RUN_FOLDER RECORD SAMPLES
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

FIGURE = re.compile(r"^(duty_pct|lock_index) = ([-+0-9.eE]+)\s*$", re.M)


def sample_figures(folder, count):
    rows = []
    for sample in range(1, count + 1):
        post = folder / f"tt_sample_{sample}" / "post.log"
        if not post.is_file():
            raise SystemExit(f"mismatch: sample {sample} has no post.log in {folder}")
        figures = dict(FIGURE.findall(post.read_text()))
        if set(figures) != {"duty_pct", "lock_index"}:
            raise SystemExit(f"mismatch: sample {sample} gives {sorted(figures) or 'no figure'}")
        rows.append((sample, float(figures["duty_pct"]), float(figures["lock_index"])))
    return rows


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, record, count = pathlib.Path(argv[0]), pathlib.Path(argv[1]), int(argv[2])
    rows = sample_figures(folder, count)
    duty = np.array([r[1] for r in rows])
    index = np.array([r[2] for r in rows])
    stamp = folder.parents[2] / "commit"
    commit = stamp.read_text().strip() if stamp.is_file() else "unknown"

    lines = [
        "# Duty cycle and lock index of the whole circuit locked at code 8, tt,",
        f"# over {count} fixed-seed mismatch samples (make mismatch, commit {commit},",
        "# schematic blocks on the drawn core's extraction). Written by",
        "# benches/mismatch.py from the sample folders of signoff sim.",
        f"# duty mean {duty.mean():.3f} %, sigma {duty.std(ddof=1):.3f} %, "
        f"min {duty.min():.3f} % (sample {rows[int(duty.argmin())][0]}), "
        f"max {duty.max():.3f} % (sample {rows[int(duty.argmax())][0]})",
        f"# lock index mean {index.mean():.4g}, max {index.max():.4g} "
        f"(sample {rows[int(index.argmax())][0]}), samples locked {int(np.sum(index <= 1))} of {count}",
        f"{'sample':>6}  {'duty_pct':>9}  {'lock_index':>10}",
    ]
    lines += [f"{s:>6}  {d:>9.3f}  {i:>10.4g}" for s, d, i in rows]
    record.write_text("\n".join(lines) + "\n")
    print(lines[4][2:])
    print(lines[5][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
