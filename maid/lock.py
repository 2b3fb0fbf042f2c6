# ============================================================================
# lock.py  lock index and duty cycle of a divider output
# ============================================================================
"""Judge whether a divide-by-two output is locked to its input.

Over the last 50 output periods the mean period must equal twice the input
period within 0.1 %, and no single period may differ from twice the input
period by more than 5 %. Every one of those periods must also reach within
10 % of both rails. The lock index is the largest of three terms, so the
output is locked when the index is at most 1:

    mean term    mean period error divided by its limit
    period term  worst single period error divided by its limit
    rail term    0 when every period reaches both rails, otherwise the
                 worst distance from a rail divided by 10 % of the supply

The rail term is above 1 exactly when a period misses a rail, and it leaves
the index of a full-swing output unchanged.

A run that must fail to lock is judged only when the oscillator behind it
was alive: its tank swing must reach the bench's minimum and at least half
of its last 50 periods must hold a full-swing rising edge (require_live).
"""

import argparse
import math
import sys

import numpy as np

PERIODS = 50
MEAN_LIMIT = 1e-3
PERIOD_LIMIT = 0.05
RAIL_SHARE = 0.1
LIVE_SHARE = 0.5

LOCKED = "locked"
UNLOCKED = "unlocked"


class InvalidWaveform(Exception):
    """The waveform cannot be judged."""


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_waveform(path):
    """Read time and value from the first two columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InvalidWaveform(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise InvalidWaveform(f"{path}:{number}: not a number row") from error
        if len(values) < 2:
            raise InvalidWaveform(f"{path}:{number}: fewer than two columns")
        rows.append(values[:2])

    if not rows:
        raise InvalidWaveform(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_waveform(time, value, stop):
    if time.size < 2 or time.size != value.size:
        raise InvalidWaveform("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise InvalidWaveform("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise InvalidWaveform("time does not increase")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise InvalidWaveform(f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s")


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def full_swing_edges(time, value, vdd):
    """Rising edges whose cycle reaches within 10 % of both rails."""
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    count = 0
    state = None
    for sample in value:
        if sample <= low:
            state = "low"
        elif sample >= high and state == "low":
            count += 1
            state = "high"
    return count


def rail_shortfall(time, value, rises, vdd):
    """Worst distance from either rail, over each period between rises."""
    starts = np.searchsorted(time, rises[:-1], side="left")
    ends = np.searchsorted(time, rises[1:], side="right")
    worst = 0.0
    for start, end in zip(starts, ends):
        span = value[max(start - 1, 0):end + 1]
        worst = max(worst, vdd - span.max(), span.min())
    return float(worst)


def window_index(time, value, rises, f_in, vdd):
    """Lock index of the periods between consecutive rises, and its terms."""
    periods = np.diff(rises)
    nominal = 2.0 / f_in
    mean_error = abs(periods.mean() - nominal) / nominal
    period_error = np.max(np.abs(periods - nominal)) / nominal
    shortfall = rail_shortfall(time, value, rises, vdd)
    rail_term = shortfall / (RAIL_SHARE * vdd)
    if rail_term <= 1:
        rail_term = 0.0
    index = max(mean_error / MEAN_LIMIT, period_error / PERIOD_LIMIT, rail_term)
    return float(index), mean_error, period_error, shortfall


def measure(time, value, f_in, vdd, stop=None):
    """Lock index, duty cycle and the figures behind them."""
    check_waveform(time, value, stop)
    if not (f_in > 0 and math.isfinite(f_in)):
        raise InvalidWaveform("input frequency must be positive")

    level = vdd / 2
    rises = crossings(time, value, level, rising=True)
    if rises.size < PERIODS + 1:
        raise InvalidWaveform(f"{rises.size} rising edges, {PERIODS + 1} needed")

    rises = rises[-(PERIODS + 1):]
    periods = np.diff(rises)
    index, mean_error, period_error, shortfall = window_index(time, value, rises, f_in, vdd)

    falls = crossings(time, value, level, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != PERIODS:
        duty = float("nan")
    else:
        duty = 100.0 * np.mean((falls - rises[:-1]) / periods)

    window = (time >= rises[0]) & (time <= rises[-1])
    return {
        "lock_index": float(index),
        "mean_error_pct": 100.0 * mean_error,
        "period_error_pct": 100.0 * period_error,
        "rail_shortfall_v": shortfall,
        "duty_pct": float(duty),
        "full_swing_edges": full_swing_edges(time, value, vdd),
        "window_full_swing_edges": full_swing_edges(time[window], value[window], vdd),
        "verdict": LOCKED if index <= 1 else UNLOCKED,
    }


def first_lock(time, value, f_in, vdd, after, stop=None):
    """Start of the first window of 50 locked periods that begins after a time.

    Windows start at each rising edge after `after` in turn, and the first
    whose lock index is at most 1 gives its first edge. None when no such
    window ends within the waveform.
    """
    check_waveform(time, value, stop)
    if not (f_in > 0 and math.isfinite(f_in)):
        raise InvalidWaveform("input frequency must be positive")
    rises = crossings(time, value, vdd / 2, rising=True)
    starts = np.nonzero(rises >= after)[0]
    for start in starts:
        window = rises[start:start + PERIODS + 1]
        if window.size < PERIODS + 1:
            break
        if window_index(time, value, window, f_in, vdd)[0] <= 1:
            return float(window[0])
    return None


# ----------------------------------------------------------------------------
# Runs that must fail to lock
# ----------------------------------------------------------------------------

def require_live(result, tank_amplitude, minimum):
    """Raise InvalidWaveform unless the oscillator behind a run was alive.

    An unlocked verdict counts only from a live oscillator, so a dead tank
    or an output stuck near mid-rail can never pass as a failure to lock.
    """
    if not (math.isfinite(tank_amplitude) and math.isfinite(minimum) and minimum > 0):
        raise InvalidWaveform("tank amplitude and its minimum must be finite and positive")
    if tank_amplitude < minimum:
        raise InvalidWaveform(f"tank amplitude {tank_amplitude:.4g} V below the live minimum "
                              f"{minimum:.4g} V: the oscillator is dead")
    needed = math.ceil(LIVE_SHARE * PERIODS)
    edges = result["window_full_swing_edges"]
    if edges < needed:
        raise InvalidWaveform(f"{edges} full-swing edges over the measured periods, {needed} needed "
                              "for a live output")


# ----------------------------------------------------------------------------
# Worst case over several runs
# ----------------------------------------------------------------------------

def worst_of_locked(indices):
    """Runs that must lock: the worst is the largest index."""
    values = [float(i) for i in indices]
    if not values or not all(math.isfinite(v) for v in values):
        raise InvalidWaveform("no valid lock index to reduce")
    return max(values)


def worst_of_unlocked(indices):
    """Runs that must fail to lock: the worst is the smallest index."""
    values = [float(i) for i in indices]
    if not values or not all(math.isfinite(v) for v in values):
        raise InvalidWaveform("no valid lock index to reduce")
    return min(values)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock index of a divide-by-two output.")
    parser.add_argument("waveform", help="wrdata file, time and output voltage")
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply in V")
    parser.add_argument("--stop", type=float, help="stop time the run had to reach, in s")
    parser.add_argument("--name", default="lock_index", help="name of the printed index")
    parser.add_argument("--must-fail", action="store_true",
                        help="the run must fail to lock: judge it only from a live oscillator")
    parser.add_argument("--tank", type=float, help="tank amplitude of the run, peak differential, in V")
    parser.add_argument("--tank-min", type=float, help="least tank amplitude of a live oscillator, in V")
    args = parser.parse_args(argv)

    try:
        if args.must_fail and (args.tank is None or args.tank_min is None):
            raise InvalidWaveform("a run that must fail to lock needs --tank and --tank-min")
        time, value = read_waveform(args.waveform)
        result = measure(time, value, args.fin, args.vdd, args.stop)
        if args.must_fail:
            require_live(result, args.tank, args.tank_min)
    except InvalidWaveform as error:
        print(f"invalid waveform: {error}", file=sys.stderr)
        return 2

    print(f"{args.name} = {result['lock_index']:.6g}")
    print(f"{args.name}_duty_pct = {result['duty_pct']:.6g}")
    print(f"{args.name}_full_swing_edges = {result['full_swing_edges']}")
    print(f"{args.name}_rail_shortfall_v = {result['rail_shortfall_v']:.6g}")
    print(f"verdict: {result['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
