# ============================================================================
# quadrature.py  phase of out_q against out_i
# ============================================================================
"""Phase of the quadrature variant's out_q against its out_i.

The phase is taken at mid-rail rising crossings over the last 50 periods
of out_q. Each out_q edge is placed within the out_i period that holds it,
as a fraction of that period, and the fractions are averaged on the unit
circle. The result is in degrees in (-180, 180] and is negative when out_q
lags, so the ideal sequence reads -90.

Both outputs must run at half the input frequency. Each mean period over
its last 50 periods must lie within 1 % of twice the input period, and
the two mean periods must agree within 0.1 %.
"""

import argparse
import math
import sys

import numpy as np

from maid.lock import PERIODS, InvalidWaveform, check_waveform, crossings, read_waveform

IDEAL = -90.0
PERIOD_TOLERANCE = 0.01    # a wrong ratio is 50 % or more off, settling is far inside 1 %
MATCH_TOLERANCE = 1e-3     # 0.1 % drifts the phase by 18 degrees across 50 periods
RESOLUTION = 1e-9          # degrees


# ----------------------------------------------------------------------------
# Phase arithmetic
# ----------------------------------------------------------------------------

def wrap(degrees):
    """Angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def phase_error(phase):
    return wrap(phase - IDEAL)


def worst_phase(phases):
    """Phase of several runs that lies farthest from -90."""
    values = [float(p) for p in phases]
    if not values or not all(math.isfinite(v) for v in values):
        raise InvalidWaveform("no valid phase to reduce")
    return max(values, key=lambda value: abs(phase_error(value)))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def last_rises(time, value, vdd, stop, name):
    check_waveform(time, value, stop)
    rises = crossings(time, value, vdd / 2, rising=True)
    if rises.size < PERIODS + 1:
        raise InvalidWaveform(f"{name}: {rises.size} rising edges, {PERIODS + 1} needed")
    return rises


def mean_period(rises):
    window = rises[-(PERIODS + 1):]
    return (window[-1] - window[0]) / PERIODS


def measure(waveform_i, waveform_q, f_in, vdd, stop=None):
    """Phase of out_q against out_i and the frequency of each output."""
    if not (f_in > 0 and math.isfinite(f_in)):
        raise InvalidWaveform("input frequency must be positive")
    rises_i = last_rises(*waveform_i, vdd, stop, "out_i")
    rises_q = last_rises(*waveform_q, vdd, stop, "out_q")

    # half rate on both outputs
    nominal = 2.0 / f_in
    period_i, period_q = mean_period(rises_i), mean_period(rises_q)
    for name, period in (("out_i", period_i), ("out_q", period_q)):
        if abs(period - nominal) > PERIOD_TOLERANCE * nominal:
            raise InvalidWaveform(f"{name} runs at {1 / period:.6g} Hz, not half of {f_in:.6g} Hz")
    if abs(period_q - period_i) > MATCH_TOLERANCE * period_i:
        raise InvalidWaveform(f"out_i at {1 / period_i:.6g} Hz and out_q at {1 / period_q:.6g} Hz "
                              "differ")

    # place each out_q edge in its out_i period
    edges = rises_q[-PERIODS:]
    start = np.searchsorted(rises_i, edges, side="right") - 1
    if np.any(start < 0):
        raise InvalidWaveform("out_q edges come before the first edge of out_i")
    local = np.diff(rises_i)
    # An out_q edge after the last out_i edge has no closing edge, so the
    # period before it is used instead.
    spans = local[np.minimum(start, local.size - 1)]
    fractions = (edges - rises_i[start]) / spans

    # circular mean, lag negative
    mean = np.mean(np.exp(-2j * np.pi * fractions))
    if abs(mean) < 1e-6:
        raise InvalidWaveform("out_q edges spread evenly over the out_i period")
    # Round before wrapping so that a half-period offset reads 180 rather
    # than -179.9999... from float noise in the edge times.
    phase = wrap(round(math.degrees(np.angle(mean)) / RESOLUTION) * RESOLUTION)

    return {
        "phase_deg": float(phase),
        "f_out_i_hz": float(1 / period_i),
        "f_out_q_hz": float(1 / period_q),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase of out_q against out_i.")
    parser.add_argument("out_i", help="wrdata file, time and out_i voltage")
    parser.add_argument("out_q", help="wrdata file, time and out_q voltage")
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--stop", type=float, help="stop time the run had to reach, in s")
    args = parser.parse_args(argv)

    try:
        waveform_i = read_waveform(args.out_i)
        waveform_q = read_waveform(args.out_q)
        result = measure(waveform_i, waveform_q, args.fin, args.vdd, args.stop)
    except InvalidWaveform as error:
        print(f"invalid waveform: {error}", file=sys.stderr)
        return 2

    print(f"phase_deg = {result['phase_deg']:.6g}")
    print(f"f_out_i_hz = {result['f_out_i_hz']:.6g}")
    print(f"f_out_q_hz = {result['f_out_q_hz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
