# ============================================================================
# test_lock.py  tests of the lock measurement
# ============================================================================
import numpy as np
import pytest

from maid import lock

F_IN = 4.8e9
VDD = 1.8
T_OUT = 2 / F_IN


def clock(edges_rise, edges_fall, stop, step=1e-12, edge=15e-12):
    """Rail-to-rail clock with linear edges at the given mid-level times."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    marks = sorted([(t, 1) for t in edges_rise] + [(t, 0) for t in edges_fall])
    level = 0.0
    start = 0.0
    for mark, new in marks:
        span = (time >= start) & (time < mark - edge / 2)
        value[span] = level * VDD
        ramp = (time >= mark - edge / 2) & (time < mark + edge / 2)
        shape = (time[ramp] - (mark - edge / 2)) / edge
        value[ramp] = VDD * (shape if new else 1 - shape)
        level, start = new, mark + edge / 2
    value[time >= start] = level * VDD
    return time, value


def regular(period, duty=0.5, count=70, offset=0.3e-9):
    rises = offset + period * np.arange(count)
    falls = rises + duty * period
    stop = rises[-1] + period
    return clock(rises, falls, stop)


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exact_half_rate_locks():
    result = lock.measure(*regular(T_OUT), F_IN, VDD)
    assert result["verdict"] == lock.LOCKED
    assert result["lock_index"] < 0.05
    assert result["duty_pct"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("divide", [1, 3])
def test_wrong_ratio_fails(divide):
    result = lock.measure(*regular(divide / F_IN), F_IN, VDD)
    assert result["verdict"] == lock.UNLOCKED
    assert result["lock_index"] > 100


def test_single_slip_fails():
    rises = 0.3e-9 + T_OUT * np.arange(70)
    rises[40:] += T_OUT / 2
    falls = rises + T_OUT / 2
    falls[39] = rises[39] + T_OUT * 0.6
    result = lock.measure(*clock(rises, falls, rises[-1] + T_OUT), F_IN, VDD)
    assert result["verdict"] == lock.UNLOCKED
    assert result["lock_index"] > 5


def test_index_scales_with_mean_error():
    # 0.05 % slow is half the mean limit, so the index is 0.5
    result = lock.measure(*regular(T_OUT * 1.0005), F_IN, VDD)
    assert result["lock_index"] == pytest.approx(0.5, rel=0.02)
    assert result["verdict"] == lock.LOCKED


def test_index_scales_with_period_error():
    # one period 2.5 % long and the next 2.5 % short leaves the mean exact
    rises = 0.3e-9 + T_OUT * np.arange(70)
    rises[50] += 0.025 * T_OUT
    falls = rises + T_OUT / 2
    result = lock.measure(*clock(rises, falls, rises[-1] + T_OUT), F_IN, VDD)
    assert result["lock_index"] == pytest.approx(0.5, rel=0.02)


def test_duty_follows_rising_edge():
    result = lock.measure(*regular(T_OUT, duty=0.4), F_IN, VDD)
    assert result["duty_pct"] == pytest.approx(40, abs=0.3)


def test_full_swing_edges_counted():
    result = lock.measure(*regular(T_OUT), F_IN, VDD)
    assert result["full_swing_edges"] == 70


def test_small_swing_counts_no_full_edges():
    time, value = regular(T_OUT)
    result = lock.measure(time, 0.8 + 0.2 * value / VDD, F_IN, VDD / 2 * 2)
    assert result["full_swing_edges"] == 0


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def squeezed(low, high, period=T_OUT):
    time, value = regular(period)
    return time, low + (high - low) * value / VDD


def test_mid_rail_half_rate_is_not_locked():
    # 0.6 V around mid-rail misses each rail by 0.6 V, 10 % of 1.8 V is 0.18 V
    result = lock.measure(*squeezed(0.6, 1.2), F_IN, VDD)
    assert result["verdict"] == lock.UNLOCKED
    assert result["rail_shortfall_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["lock_index"] == pytest.approx(0.6 / 0.18, rel=0.01)


@pytest.mark.parametrize("low, high, shortfall", [(0.3, 1.6, 0.3), (0.2, 1.5, 0.3)])
def test_rail_term_takes_the_farther_rail(low, high, shortfall):
    result = lock.measure(*squeezed(low, high), F_IN, VDD)
    assert result["rail_shortfall_v"] == pytest.approx(shortfall, abs=1e-9)
    assert result["lock_index"] == pytest.approx(shortfall / 0.18, rel=0.01)
    assert result["verdict"] == lock.UNLOCKED


def test_near_rails_keeps_the_timing_index():
    # within 5 % of both rails and 0.05 % slow: the index is the mean term, 0.5
    time, value = regular(T_OUT * 1.0005)
    result = lock.measure(time, 0.09 + 1.62 * value / VDD, F_IN, VDD)
    assert result["lock_index"] == pytest.approx(0.5, rel=0.02)
    assert result["verdict"] == lock.LOCKED


def test_one_runt_period_fails():
    time, value = regular(T_OUT)
    start = 0.3e-9 + 60 * T_OUT
    runt = (time > start) & (time < start + T_OUT)
    value[runt] = np.minimum(value[runt], 1.2)
    result = lock.measure(time, value, F_IN, VDD)
    assert result["verdict"] == lock.UNLOCKED
    assert result["lock_index"] == pytest.approx(0.6 / 0.18, rel=0.01)


def test_runt_before_the_last_periods_is_ignored():
    time, value = regular(T_OUT)
    start = 0.3e-9 + 5 * T_OUT
    runt = (time > start) & (time < start + T_OUT)
    value[runt] = np.minimum(value[runt], 1.2)
    result = lock.measure(time, value, F_IN, VDD)
    assert result["verdict"] == lock.LOCKED
    assert result["rail_shortfall_v"] < 1e-9


# ----------------------------------------------------------------------------
# Runs that must fail to lock
# ----------------------------------------------------------------------------

def dead(stop=70 * T_OUT, step=1e-12, sigma=0.005, seed=7):
    time = np.arange(0.0, stop, step)
    noise = np.random.default_rng(seed).normal(0.0, sigma, time.size)
    return time, VDD / 2 + noise


def beating(count=70):
    # free-running 3 % slow, pulled by 2 % at a beat of 15 periods
    spans = T_OUT * (1.03 + 0.02 * np.sin(2 * np.pi * np.arange(count) / 15))
    rises = 0.3e-9 + np.concatenate([[0.0], np.cumsum(spans)])
    falls = rises[:-1] + spans / 2
    return clock(rises, falls, rises[-1] + 0.4 * T_OUT), spans


def test_dead_output_is_invalid_as_a_must_fail_run():
    result = lock.measure(*dead(), F_IN, VDD)
    assert result["verdict"] == lock.UNLOCKED
    with pytest.raises(lock.InvalidWaveform, match="dead"):
        lock.require_live(result, 0.004, 0.1)
    with pytest.raises(lock.InvalidWaveform, match="full-swing"):
        lock.require_live(result, 0.3, 0.1)


def test_beating_oscillator_is_a_valid_unlocked_run():
    (time, value), spans = beating()
    result = lock.measure(time, value, F_IN, VDD)
    last = spans[-50:]
    mean_term = abs(last.mean() - T_OUT) / T_OUT / 1e-3
    period_term = np.max(np.abs(last - T_OUT)) / T_OUT / 0.05
    assert result["verdict"] == lock.UNLOCKED
    assert result["lock_index"] == pytest.approx(max(mean_term, period_term), rel=0.01)
    assert result["lock_index"] == pytest.approx(30, rel=0.05)
    assert result["window_full_swing_edges"] >= 49
    lock.require_live(result, 0.3, 0.1)


@pytest.mark.parametrize("tank, minimum, live", [(0.3, 0.1, True), (0.1, 0.3, False)])
def test_tank_minimum_in_both_orders(tank, minimum, live):
    (time, value), _ = beating()
    result = lock.measure(time, value, F_IN, VDD)
    if live:
        lock.require_live(result, tank, minimum)
    else:
        with pytest.raises(lock.InvalidWaveform):
            lock.require_live(result, tank, minimum)


def test_dead_must_fail_run_exits_non_zero(tmp_path):
    path = write(tmp_path / "out.txt", *dead())
    arguments = [path, "--fin", str(F_IN), "--must-fail", "--tank-min", "0.1"]
    assert lock.main(arguments + ["--tank", "0.004"]) == 2
    assert lock.main(arguments) == 2


def test_live_must_fail_run_exits_zero(tmp_path, capsys):
    (time, value), _ = beating()
    path = write(tmp_path / "out.txt", time, value)
    assert lock.main([path, "--fin", str(F_IN), "--must-fail", "--tank", "0.3", "--tank-min", "0.1"]) == 0
    assert "verdict: unlocked" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Worst case over runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("indices", [[0.2, 0.9], [0.9, 0.2]])
def test_worst_locked_is_largest(indices):
    assert lock.worst_of_locked(indices) == 0.9


@pytest.mark.parametrize("indices", [[0.3, 25.0], [25.0, 0.3]])
def test_worst_unlocked_is_smallest(indices):
    assert lock.worst_of_unlocked(indices) == 0.3


def test_worst_of_nothing_is_invalid():
    with pytest.raises(lock.InvalidWaveform):
        lock.worst_of_locked([])
    with pytest.raises(lock.InvalidWaveform):
        lock.worst_of_unlocked([float("nan"), 3.0])


# ----------------------------------------------------------------------------
# Invalid input
# ----------------------------------------------------------------------------

def test_truncated_run_is_invalid(tmp_path):
    time, value = regular(T_OUT)
    path = write(tmp_path / "out.txt", time, value)
    assert lock.main([path, "--fin", str(F_IN), "--stop", str(time[-1] * 1.5)]) == 2


def test_too_few_edges_is_invalid():
    with pytest.raises(lock.InvalidWaveform):
        lock.measure(*regular(T_OUT, count=40), F_IN, VDD)


def test_garbled_file_is_invalid(tmp_path):
    time, value = regular(T_OUT)
    path = tmp_path / "out.txt"
    write(path, time, value)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "0.0 timestep too small"
    path.write_text("\n".join(lines))
    assert lock.main([str(path), "--fin", str(F_IN)]) == 2


def test_non_finite_is_invalid():
    time, value = regular(T_OUT)
    value[100] = np.nan
    with pytest.raises(lock.InvalidWaveform):
        lock.measure(time, value, F_IN, VDD)


def test_missing_file_is_invalid(tmp_path):
    assert lock.main([str(tmp_path / "none.txt"), "--fin", str(F_IN)]) == 2


def test_command_prints_index(tmp_path, capsys):
    time, value = regular(T_OUT)
    path = write(tmp_path / "out.txt", time, value)
    assert lock.main([path, "--fin", str(F_IN), "--stop", str(time[-1])]) == 0
    printed = capsys.readouterr().out
    assert "lock_index = " in printed
    assert "verdict: locked" in printed


# ----------------------------------------------------------------------------
# Time to lock
# ----------------------------------------------------------------------------

def slipping_then_locked(slips_until):
    """Output 3 % slow up to a time, then exactly half-rate."""
    rises, t = [], 0.3e-9
    while t < slips_until:
        rises.append(t)
        t += T_OUT * 1.03
    while len(rises) < 140:
        rises.append(t)
        t += T_OUT
    rises = np.array(rises)
    return clock(rises, rises + T_OUT / 2, rises[-1] + T_OUT), rises


def test_first_lock_after_the_last_slow_period():
    (time, value), rises = slipping_then_locked(20e-9)
    start = lock.first_lock(time, value, F_IN, VDD, after=0.0)
    # One 3 % period in 50 is a 0.06 % mean error, two are 0.12 %, so the
    # first locked window starts one edge before the last slow period ends.
    slow = np.nonzero(np.diff(rises) > T_OUT * 1.01)[0]
    assert start == pytest.approx(rises[slow[-1]], abs=2e-12)


def test_first_lock_takes_the_later_of_lock_and_after():
    (time, value), _ = slipping_then_locked(10e-9)
    early = lock.first_lock(time, value, F_IN, VDD, after=0.0)
    late = lock.first_lock(time, value, F_IN, VDD, after=30e-9)
    assert early < 10e-9 + T_OUT
    assert 30e-9 <= late < 30e-9 + T_OUT


def test_first_lock_of_a_wrong_ratio_is_none():
    time, value = regular(3 / F_IN)
    assert lock.first_lock(time, value, F_IN, VDD, after=0.0) is None


def test_first_lock_of_a_truncated_run_is_invalid():
    time, value = regular(T_OUT)
    with pytest.raises(lock.InvalidWaveform):
        lock.first_lock(time, value, F_IN, VDD, after=0.0, stop=time[-1] * 1.5)


def test_first_lock_of_garbled_samples_is_invalid():
    time, value = regular(T_OUT)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(lock.InvalidWaveform):
        lock.first_lock(time, value, F_IN, VDD, after=0.0)
