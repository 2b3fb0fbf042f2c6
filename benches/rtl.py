# ============================================================================
# rtl.py  calibration logic bench and reset test in Icarus
# ============================================================================
"""Runs maid_cal_tb on two frequency tables of the model.

The first follows the bank's planned tuning curve (2.67 to 2.14 GHz, steps
near 1.5 %). On it the two bracketing counts of the bottom codes are only two
counts apart, so code 15 is kept only for some start phases. The second has
steps of 3 %, so every code, code 15 too, is the clear nearest of some target.

After each calibration that ends in range, injection comes on at the
channel's input frequency and the model must lock. Each table has its own
phase law, with half-widths of 3.5 to 5 %, a centre offset near -1 % and K
near 0.3, as the transistors show them.
"""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maid import lock, phase_law  # noqa: E402

SOURCES = ["rtl/maid_cal.sv", "model/maid_model.sv", "tb/maid_cal_tb.sv"]
LAW = {
    0:  {"A": 0.048, "K": 0.30, "phi0": 0.5, "delta": -0.010, "gamma": 0.003},
    15: {"A": 0.035, "K": 0.28, "phi0": 0.9, "delta": -0.012, "gamma": 0.002},
}
TABLES = {
    "planned": ([2.67e9 / (1 + 0.01657 * code) for code in range(16)], 160, 230, LAW),
    "coarse": ([2.80e9 * 0.97 ** code for code in range(16)], 130, 235, LAW),
}


def main():
    work = pathlib.Path(tempfile.mkdtemp(prefix="maid_rtl_"))
    binary = work / "cal_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print("rtl: iverilog failed\n" + build.stderr, file=sys.stderr)
        return 1

    failures, unknown, reached = 0, 0, 0
    for name, (table, first, last, law) in TABLES.items():
        path = work / f"{name}.txt"
        path.write_text("".join(f"{f:.6e}\n" for f in table))
        law_path = work / f"{name}_law.txt"
        phase_law.write_law(law_path, law)
        done = subprocess.run(["vvp", "-n", str(binary), f"+freq_table={path}", f"+law={law_path}",
                               "+seed=7", f"+first={first}", f"+last={last}", f"+periods={lock.PERIODS}",
                               f"+mean_limit={lock.MEAN_LIMIT}", f"+period_limit={lock.PERIOD_LIMIT}"],
                              capture_output=True, text=True, timeout=600)
        for line in done.stdout.splitlines():
            print(f"{name}: {line.replace(' = ', ': ')}")
        figures = dict(re.findall(r"^(\w+) = ([01]+|\d+)$", done.stdout, re.M))
        if done.returncode != 0 or not {"failures", "unknown_outputs", "reached_mask"} <= figures.keys():
            print(f"rtl: the bench on the {name} table did not finish\n" + done.stderr, file=sys.stderr)
            return 1
        failures += int(figures["failures"])
        unknown += int(figures["unknown_outputs"])
        reached |= int(figures["reached_mask"], 2)

    print(f"failures = {failures}")
    print(f"codes_reached = {bin(reached).count('1')}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
