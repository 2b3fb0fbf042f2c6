# ============================================================================
# test_quadrature.py  tests of the quadrature phase measurement
# ============================================================================
import numpy as np
import pytest

from maid import quadrature
from maid.lock import InvalidWaveform

F_IN = 4.8e9
VDD = 1.8
T_OUT = 2 / F_IN
START = 0.3e-9


def clock(delay=0.0, period=T_OUT, span=70, step=1e-12, edge=15e-12):
    """Rail-to-rail square wave rising at mid-rail at START + delay + k period.

    The run lasts span half-rate periods whatever the period of the wave.
    """
    stop = START + T_OUT * (span + 1)
    time = np.arange(0.0, stop, step)
    # signed distance from the middle of the high half
    centre = START + delay + period / 4
    distance = (time - centre + period / 2) % period - period / 2
    value = VDD * np.clip(0.5 + (period / 4 - np.abs(distance)) / edge, 0.0, 1.0)
    return time, value


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_quarter_period_lag_reads_minus_90():
    result = quadrature.measure(clock(), clock(T_OUT / 4), F_IN, VDD)
    assert result["phase_deg"] == pytest.approx(-90, abs=0.1)
    assert result["f_out_i_hz"] == pytest.approx(F_IN / 2, rel=1e-4)
    assert result["f_out_q_hz"] == pytest.approx(F_IN / 2, rel=1e-4)


def test_eighth_period_lead_reads_plus_45():
    result = quadrature.measure(clock(), clock(-T_OUT / 8), F_IN, VDD)
    assert result["phase_deg"] == pytest.approx(45, abs=0.1)


def test_swapped_outputs_read_plus_90():
    result = quadrature.measure(clock(T_OUT / 4), clock(), F_IN, VDD)
    assert result["phase_deg"] == pytest.approx(90, abs=0.1)


def test_half_period_reads_180():
    result = quadrature.measure(clock(), clock(T_OUT / 2), F_IN, VDD)
    assert result["phase_deg"] == 180


def test_lag_near_a_full_period_stays_small():
    # out_q edges just before the next out_i edge average to a small lead
    result = quadrature.measure(clock(), clock(0.99 * T_OUT), F_IN, VDD)
    assert result["phase_deg"] == pytest.approx(3.6, abs=0.1)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["i", "q"])
def test_quarter_rate_output_fails(slow):
    waveforms = {"i": clock(span=120), "q": clock(T_OUT / 4, span=120)}
    waveforms[slow] = clock(period=2 * T_OUT, span=120)
    with pytest.raises(InvalidWaveform, match="not half"):
        quadrature.measure(waveforms["i"], waveforms["q"], F_IN, VDD)


def test_outputs_apart_from_each_other_fail():
    # each within 1 % of the half rate, 0.5 % from each other
    with pytest.raises(InvalidWaveform, match="differ"):
        quadrature.measure(clock(period=T_OUT * 0.9975), clock(T_OUT / 4, period=T_OUT * 1.0025),
                           F_IN, VDD)


# ----------------------------------------------------------------------------
# Worst case over runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phases, worst", [
    ([-87.5, -96.0], -96.0),
    ([-96.0, -87.5], -96.0),
    ([-100.0, 175.0], 175.0),
    ([175.0, -100.0], 175.0),
])
def test_worst_phase_is_farthest_from_minus_90(phases, worst):
    assert quadrature.worst_phase(phases) == worst


def test_worst_phase_of_nothing_is_invalid():
    with pytest.raises(InvalidWaveform):
        quadrature.worst_phase([])
    with pytest.raises(InvalidWaveform):
        quadrature.worst_phase([-90.0, float("nan")])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.fixture
def files(tmp_path):
    time, value = clock()
    path_i = write(tmp_path / "out_i.txt", time, value)
    path_q = write(tmp_path / "out_q.txt", *clock(T_OUT / 4))
    return path_i, path_q, time[-1]


def arguments(path_i, path_q, *extra):
    return [path_i, path_q, "--fin", str(F_IN), "--vdd", str(VDD), *extra]


def test_command_prints_phase(files, capsys):
    path_i, path_q, stop = files
    assert quadrature.main(arguments(path_i, path_q, "--stop", str(stop))) == 0
    assert "phase_deg = -90" in capsys.readouterr().out


def test_missing_file_exits_2(files, tmp_path, capsys):
    path_i, _, _ = files
    assert quadrature.main(arguments(path_i, str(tmp_path / "none.txt"))) == 2
    assert capsys.readouterr().err.startswith("invalid waveform:")


def test_garbled_file_exits_2(files):
    path_i, path_q, _ = files
    with open(path_q) as handle:
        lines = handle.read().splitlines()
    lines[len(lines) // 2] = "0.0 timestep too small"
    with open(path_q, "w") as handle:
        handle.write("\n".join(lines))
    assert quadrature.main(arguments(path_i, path_q)) == 2


def test_truncated_run_exits_2(files, tmp_path):
    path_i, path_q, stop = files
    assert quadrature.main(arguments(path_i, path_q, "--stop", str(stop * 1.5))) == 2
    short = write(tmp_path / "short.txt", *clock(T_OUT / 4, span=40))
    assert quadrature.main(arguments(path_i, short)) == 2
