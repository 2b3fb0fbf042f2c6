# ============================================================================
# test_edges.py  tests of the lock-edge search and its records
# ============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import calsweep  # noqa: E402
import edges  # noqa: E402
import maidbench as mb  # noqa: E402

CENTRE = 4.8e9
LOW = 4.70e9
HIGH = 5.02e9


def window(low=LOW, high=HIGH):
    calls = []

    def judge(f):
        calls.append(f)
        return low < f < high

    return judge, calls


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("direction, edge", [(-1, LOW), (+1, HIGH)])
def test_edge_found_within_resolution(direction, edge):
    judge, calls = window()
    locked, unlocked = edges.find_edge(judge, CENTRE, direction)
    assert judge(locked) and not judge(unlocked)
    assert abs(unlocked - locked) <= edges.RESOLUTION * locked
    assert min(locked, unlocked) <= edge <= max(locked, unlocked)
    assert len(calls) <= 10


def test_sides_are_not_swapped():
    # lower edge 2 % out, upper 8 % out
    judge, _ = window(CENTRE * 0.98, CENTRE * 1.08)
    low, _ = edges.find_edge(judge, CENTRE, -1)
    high, _ = edges.find_edge(judge, CENTRE, +1)
    assert low == pytest.approx(CENTRE * 0.98, rel=1.5e-3)
    assert high == pytest.approx(CENTRE * 1.08, rel=1.5e-3)


def test_edge_inside_first_step():
    judge, calls = window(CENTRE * 0.995, HIGH)
    locked, unlocked = edges.find_edge(judge, CENTRE, -1)
    assert calls[0] == pytest.approx(CENTRE * 0.98)
    assert locked == pytest.approx(CENTRE * 0.995, rel=1.5e-3)
    assert locked > CENTRE * 0.995 >= unlocked


def test_no_edge_within_reach_fails():
    judge, _ = window(1e9, 1e10)
    with pytest.raises(mb.BenchError, match="still locked"):
        edges.find_edge(judge, CENTRE, +1)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, direction", [(0.0, 1), (-4.8e9, 1), (float("nan"), 1),
                                              (CENTRE, 0), (CENTRE, 2)])
def test_bad_search_fails(start, direction):
    judge, calls = window()
    with pytest.raises(mb.BenchError):
        edges.find_edge(judge, start, direction)
    assert not calls


@pytest.mark.parametrize("text, code", [("9", 9), (" 0 ", 0), ("15", 15)])
def test_bank_code_read(text, code):
    assert edges.bank_code(text) == code


@pytest.mark.parametrize("text", [None, "", "16", "-1", "9.0", "0x9", "nine"])
def test_bank_code_refused(text):
    with pytest.raises(mb.BenchError):
        edges.bank_code(text)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

EDGE_LOG = """core netlist: schematic
f_code9_ghz = 2.40000
trial centre: 4.80000 GHz, +0.000 %, lock index 0.1, tank 0.800 V, locked
centre_ghz = 4.8
edge_low_ghz = 4.7
edge_low_unlocked_ghz = 4.696
edge_high_ghz = 5.0
edge_high_unlocked_ghz = 5.004
edge_low_pct = -2.08333
edge_high_pct = 4.16667
half_width_pct = 3.125
centre_offset_pct = 1.04167
locked_runs = 15
"""


def fake_run(folder, bench, corner, status, log=None, said=""):
    (folder / f"{corner}.status").write_text(f"{status}\n")
    (folder / f"{corner}.log").write_text(said)
    if log is not None:
        path = folder / corner / "spec" / bench / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(log)


def test_edge_record_keeps_failed_corner(tmp_path):
    fake_run(tmp_path, "edges", "tt", 0, EDGE_LOG)
    fake_run(tmp_path, "edges", "ss_hot", 1, "core netlist: schematic\n",
             "edges ss_hot: the command of bench edges exited with 1: edges: dead; see x\n")
    record = tmp_path / "record.txt"
    assert not edges.write_edges_record(tmp_path, record, 9, ["tt", "ss_hot", "ff_cold"])
    text = record.read_text().splitlines()
    row = next(line for line in text if line.startswith("tt "))
    assert row.split()[1:4] == ["2.40000", "4.70000", "-2.08"]
    assert row.split()[4:8] == ["5.00000", "+4.17", "3.12", "+1.04"]
    assert any(line.startswith("ss_hot") and "failed" in line and "dead" in line for line in text)
    assert any(line.startswith("ff_cold") and "no run found" in line for line in text)


def test_edge_record_of_good_run_passes(tmp_path):
    fake_run(tmp_path, "edges", "tt", 0, EDGE_LOG)
    assert edges.write_edges_record(tmp_path, tmp_path / "record.txt", 9, ["tt"])


def test_edge_record_missing_figure_fails(tmp_path):
    fake_run(tmp_path, "edges", "tt", 0, EDGE_LOG.replace("edge_high_ghz = 5.0\n", ""))
    record = tmp_path / "record.txt"
    assert not edges.write_edges_record(tmp_path, record, 9, ["tt"])
    assert "figures missing" in record.read_text()


def calibration_log(skip=None):
    lines = ["core netlist: schematic"]
    for target in range(calsweep.FIRST, calsweep.LAST + 1):
        if target == skip:
            continue
        lines += [f"code_target{target} = {200 - target}",
                  f"error_target{target}_pct = {0.1 if target != 190 else -1.5}",
                  f"time_target{target}_us = {7.0 if target != 195 else 9.5}",
                  f"out_of_range_target{target} = 0"]
    return "\n".join(lines) + "\n"


def test_calibration_record_worst_of_corner(tmp_path):
    fake_run(tmp_path, "calsweep", "tt", 0, calibration_log())
    record = tmp_path / "record.txt"
    assert calsweep.write_record(tmp_path, record, ["tt"])
    text = record.read_text().splitlines()
    assert sum(line.startswith("tt ") for line in text) == calsweep.LAST - calsweep.FIRST + 2
    assert text[-1].split() == ["tt", "1.5000", "190", "9.500", "0"]


def test_calibration_record_missing_target_fails(tmp_path):
    fake_run(tmp_path, "calsweep", "tt", 0, calibration_log(skip=192))
    record = tmp_path / "record.txt"
    assert not calsweep.write_record(tmp_path, record, ["tt"])
    assert "code_target192" in record.read_text()
