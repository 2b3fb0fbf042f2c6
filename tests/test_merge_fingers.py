# ============================================================================
# test_merge_fingers.py  tests of the parallel-device merge
# ============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """\
.subckt first a b vss
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.7 as=0.7 pd=5.6 ps=5.6
X2 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.7 as=0.7 pd=5.6 ps=5.6
X3 vss b a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.1 as=0.7 pd=1.0 ps=5.6
X4 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=2
.ends first
.subckt second a b vss
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.7 as=0.7 pd=5.6 ps=5.6
X2 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 mult=4 M=4
.ends second
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_copies_merged_within_each_subcircuit():
    text, instances, fingers = merge_fingers.merge(NETLIST, keep_multiplied=True)
    found = devices(text)
    assert (instances, fingers) == (3, 5)
    assert len(found) == 4
    merged = found[0]
    assert "mult=3" in merged and "M=3" in merged
    assert "ad=0.7" in merged and "as=0.5" in merged


def test_other_sizes_and_multiplied_devices_kept():
    text, _, _ = merge_fingers.merge(NETLIST, keep_multiplied=True)
    lines = text.splitlines()
    assert any("nf=2" in line and "mult" not in line for line in lines)
    assert "X2 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 mult=4 M=4" in lines
    second = lines[lines.index(".subckt second a b vss") + 1]
    assert second.startswith("X1 ") and "mult" not in second


def test_multiplied_device_refused_by_default():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST)
