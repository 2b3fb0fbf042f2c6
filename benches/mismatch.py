# ============================================================================
# mismatch.py  record of duty and lock index over mismatch samples
# ============================================================================
"""Reads the sample folders of one signoff sim run of the matching bench
and writes the duty cycle (or, for the quadrature variant, the phase of
out_q against out_i) and lock index of every sample, with their spread,
into a record.

    python3 benches/mismatch.py RUN_FOLDER RECORD SAMPLES [duty|phase]
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

FIGURE = re.compile(r"^(duty_pct|phase_deg|lock_index) = ([-+0-9.eE]+)\s*$", re.M)

KINDS = {
    "duty": ("duty_pct", "Duty cycle", "duty", " %", "whole circuit", "make mismatch",
             "schematic blocks on the drawn core's extraction"),
    "phase": ("phase_deg", "Phase of out_q against out_i", "phase", " deg", "quadrature variant",
              "make quadmismatch",
              "the drawn quadrature cores' and output stages' extractions, other blocks schematic"),
}


def sample_figures(folder, count, name):
    rows = []
    for sample in range(1, count + 1):
        post = folder / f"tt_sample_{sample}" / "post.log"
        if not post.is_file():
            raise SystemExit(f"mismatch: sample {sample} has no post.log in {folder}")
        figures = dict(FIGURE.findall(post.read_text()))
        if not {name, "lock_index"} <= set(figures):
            raise SystemExit(f"mismatch: sample {sample} gives {sorted(figures) or 'no figure'}")
        rows.append((sample, float(figures[name]), float(figures["lock_index"])))
    return rows


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    folder, record, count = pathlib.Path(argv[0]), pathlib.Path(argv[1]), int(argv[2])
    kind = argv[3] if len(argv) == 4 else "duty"
    if kind not in KINDS:
        raise SystemExit(__doc__)
    name, title, short, unit, circuit, target, netlists = KINDS[kind]
    rows = sample_figures(folder, count, name)
    value = np.array([r[1] for r in rows])
    index = np.array([r[2] for r in rows])
    stamp = folder.parents[2] / "commit"
    commit = stamp.read_text().strip() if stamp.is_file() else "unknown"

    lines = [
        f"# {title} and lock index of the {circuit} locked at code 8, tt,",
        f"# over {count} fixed-seed mismatch samples ({target}, commit {commit},",
        f"# {netlists}). Written by",
        "# benches/mismatch.py from the sample folders of signoff sim.",
        f"# {short} mean {value.mean():.3f}{unit}, sigma {value.std(ddof=1):.3f}{unit}, "
        f"min {value.min():.3f}{unit} (sample {rows[int(value.argmin())][0]}), "
        f"max {value.max():.3f}{unit} (sample {rows[int(value.argmax())][0]})",
        f"# lock index mean {index.mean():.4g}, max {index.max():.4g} "
        f"(sample {rows[int(index.argmax())][0]}), samples locked {int(np.sum(index <= 1))} of {count}",
        f"{'sample':>6}  {name:>9}  {'lock_index':>10}",
    ]
    lines += [f"{s:>6}  {d:>9.3f}  {i:>10.4g}" for s, d, i in rows]
    record.write_text("\n".join(lines) + "\n")
    print(lines[4][2:])
    print(lines[5][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
