# ============================================================================
# test_model_edges.py  tests of the model's lock edges in Icarus
# ============================================================================
import subprocess

import pytest

from maid import model_edges, phase_law

TABLE = [2.67e9 / (1 + 0.01657 * code) for code in range(16)]


def law(gamma):
    return {0: {"A": 0.045, "K": 0.3, "phi0": 0.4, "delta": -0.01, "gamma": gamma},
            15: {"A": 0.035, "K": 0.25, "phi0": 2.9, "delta": -0.008, "gamma": gamma / 2}}


@pytest.mark.parametrize("gamma, code", [(0.0, 8), (0.008, 15), (-0.008, 8)])
def test_icarus_edges_match_the_law(tmp_path, gamma, code):
    low, high = model_edges.edges(TABLE, law(gamma), code, tmp_path)
    x_low, x_high = phase_law.edges(phase_law.interpolate(law(gamma), TABLE, code))
    assert low == pytest.approx(2 * TABLE[code] * (1 + x_low), rel=5e-4)
    assert high == pytest.approx(2 * TABLE[code] * (1 + x_high), rel=5e-4)


def test_missing_law_file_fails(tmp_path):
    with pytest.raises(model_edges.EdgeError):
        model_edges.edges(TABLE, tmp_path / "absent.txt", 8, tmp_path)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "law.txt"
    phase_law.write_law(path, law(0.0))
    with pytest.raises(model_edges.EdgeError):
        model_edges.edges(tmp_path / "absent.txt", path, 8, tmp_path)


def test_short_table_fails(tmp_path):
    with pytest.raises(model_edges.EdgeError):
        model_edges.edges(TABLE[:15], law(0.0), 8, tmp_path)


def test_injection_without_a_law_is_fatal(tmp_path):
    binary = tmp_path / "edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                   + [str(model_edges.ROOT / source) for source in model_edges.SOURCES], check=True)
    table = tmp_path / "table.txt"
    table.write_text("".join(f"{value:.6e}\n" for value in TABLE))
    arguments = ["code=8", "periods=50", "settle_ns=20", "resolution=1e-4", "mean_limit=1e-3",
                 "period_limit=0.05", "inner_hz=4.7e9", "outer_low_hz=4.4e9", "outer_high_hz=5.0e9",
                 "start_low=0", "start_high=0"]
    done = subprocess.run(["vvp", "-n", str(binary), f"+freq_table={table}"] + [f"+{a}" for a in arguments],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no +law=FILE" in done.stdout + done.stderr
