# ============================================================================
# test_phase_law.py  tests of the phase law and its fit
# ============================================================================
import math
import random

import numpy as np
import pytest

from maid import phase_law

LAW = {"A": 0.042, "K": 0.3, "phi0": 0.7, "delta": -0.01, "gamma": 0.006}


def stable_points(params, count=8, reach=0.9):
    """Locked points (x, phi) across the stable branch, out to reach of each side."""
    psi_low, psi_high = phase_law.extremes(params)
    if psi_high < psi_low:
        psi_high += 2 * np.pi
    middle = (psi_low + psi_high) / 2
    half = (psi_high - psi_low) / 2
    psi = middle + reach * half * np.linspace(-1, 1, count)
    x = params["delta"] + phase_law.g(psi, params)
    return [(float(a), float(b)) for a, b in zip(x, psi + params["phi0"])]


# ----------------------------------------------------------------------------
# Law and edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.0, 0.3, -0.5])
def test_edges_of_the_symmetric_law(k):
    params = dict(LAW, K=k, gamma=0.0)
    half = LAW["A"] / math.sqrt(1 - k * k)
    low, high = phase_law.edges(params)
    assert low == pytest.approx(LAW["delta"] - half, abs=1e-7)
    assert high == pytest.approx(LAW["delta"] + half, abs=1e-7)


@pytest.mark.parametrize("gamma", [0.01, -0.01])
def test_gamma_moves_the_edges_apart_from_the_centre(gamma):
    # with K > 0 a positive gamma narrows the upper side by about 2 gamma K
    params = dict(LAW, gamma=gamma)
    low, high = phase_law.edges(params)
    upper, lower = high - params["delta"], params["delta"] - low
    assert upper - lower == pytest.approx(-2 * gamma * params["K"], rel=0.2)


def test_gamma_alone_keeps_the_edges_symmetric():
    params = dict(LAW, K=0.0, gamma=0.01)
    low, high = phase_law.edges(params)
    assert high - params["delta"] == pytest.approx(params["delta"] - low, abs=1e-7)
    assert high - params["delta"] == pytest.approx(math.hypot(LAW["A"], 0.01), abs=1e-7)


def test_interpolation_follows_tank_capacitance():
    table = [2.67e9 / (1 + 0.01657 * code) for code in range(16)]
    law = {0: dict(LAW, A=0.045, phi0=3.0), 15: dict(LAW, A=0.035, phi0=-3.0)}
    assert phase_law.interpolate(law, table, 0)["A"] == pytest.approx(0.045)
    assert phase_law.interpolate(law, table, 15)["A"] == pytest.approx(0.035)
    share = (table[8] ** -2 - table[0] ** -2) / (table[15] ** -2 - table[0] ** -2)
    middle = phase_law.interpolate(law, table, 8)
    assert middle["A"] == pytest.approx(0.045 - 0.010 * share)
    # phi0 goes the short way round, through pi
    expected = 3.0 + share * (2 * math.pi - 6.0)
    assert math.remainder(middle["phi0"] - expected, 2 * math.pi) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_a_known_law():
    params, residual, sign = phase_law.fit(stable_points(LAW))
    assert sign == 1
    assert residual < 1e-6
    assert params["A"] == pytest.approx(LAW["A"], rel=0.01)
    assert params["K"] == pytest.approx(LAW["K"], abs=0.01)
    assert params["phi0"] == pytest.approx(LAW["phi0"], abs=0.01)
    assert params["delta"] == pytest.approx(LAW["delta"], abs=1e-4)
    assert params["gamma"] == pytest.approx(LAW["gamma"], abs=3e-4)
    low, high = phase_law.edges(params)
    true_low, true_high = phase_law.edges(LAW)
    assert low == pytest.approx(true_low, abs=2e-4)
    assert high == pytest.approx(true_high, abs=2e-4)


def test_fit_takes_the_phase_either_way():
    # the mirrored phase fits a mirrored law with the same edges
    points = stable_points(LAW)
    forward = phase_law.fit(points)
    backward = phase_law.fit([(x, -phi) for x, phi in points])
    assert backward[1] < 1e-6
    for ours, theirs in zip(phase_law.edges(backward[0]), phase_law.edges(forward[0])):
        assert ours == pytest.approx(theirs, abs=2e-4)
    given = phase_law.fit([(x, -phi) for x, phi in points], sign=-1)
    assert given[2] == -1
    assert given[0]["A"] == pytest.approx(forward[0]["A"], rel=0.01)
    assert given[0]["phi0"] == pytest.approx(forward[0]["phi0"], abs=0.01)


def test_gamma_left_out_where_the_points_do_not_need_it():
    params, _, _ = phase_law.fit(stable_points(dict(LAW, gamma=0.0)))
    assert params["gamma"] == 0.0
    assert params["A"] == pytest.approx(LAW["A"], rel=0.01)


def test_fit_ignores_the_order_of_points():
    points = stable_points(dict(LAW, gamma=-0.004), count=9)
    shuffled = list(points)
    random.Random(3).shuffle(shuffled)
    assert phase_law.fit(points) == phase_law.fit(shuffled)
    assert phase_law.fit(points[::-1]) == phase_law.fit(points)


def test_fit_residual_reports_scatter():
    points = stable_points(LAW, count=10)
    noise = 2e-4 * np.where(np.arange(10) % 2, 1.0, -1.0)
    _, residual, _ = phase_law.fit([(x + n, phi) for (x, phi), n in zip(points, noise)])
    assert 5e-5 < residual < 2e-4


@pytest.mark.parametrize("points", [
    [(0.01, 0.1)] * (phase_law.MIN_POINTS - 1),
    [(0.01, 0.1), (0.02, "a")] * 4,
    [(0.01, 0.1), (math.nan, 0.3)] * 4,
    [(0.01,), (0.02, 0.3)] * 4,
    [],
])
def test_short_or_garbled_points_fail(points):
    with pytest.raises(phase_law.LawError):
        phase_law.fit(points)


# ----------------------------------------------------------------------------
# Law file
# ----------------------------------------------------------------------------

def test_law_file_round_trip(tmp_path):
    law = {0: LAW, 15: dict(LAW, A=0.035, phi0=-2.5)}
    path = tmp_path / "law.txt"
    phase_law.write_law(path, law, comments=["test law"])
    assert path.read_text().startswith("# test law\n")
    back = phase_law.read_law(path)
    for code in (0, 15):
        for name in phase_law.NAMES:
            assert back[code][name] == pytest.approx(law[code][name], rel=1e-9)


@pytest.mark.parametrize("text", [
    "0 0.04 0.3 0.7 -0.01 0.0\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n0 0.04 0.3 0.7 -0.01 0.0\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n15 0.04 1.0 0.7 -0.01 0.0\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n15 0.04 0.3 nan -0.01 0.0\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n15 0.04 0.3 0.7 -0.01\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n15 0.04 0.3 O.7 -0.01 0.0\n",
    "0 0.04 0.3 0.7 -0.01 0.0\n8 0.04 0.3 0.7 -0.01 0.0\n",
    "0 -0.04 0.3 0.7 -0.01 0.0\n15 0.04 0.3 0.7 -0.01 0.0\n",
    "",
])
def test_bad_law_file_fails(tmp_path, text):
    path = tmp_path / "law.txt"
    path.write_text("# code A K phi0 delta gamma\n" + text)
    with pytest.raises(phase_law.LawError):
        phase_law.read_law(path)


def test_missing_law_file_fails(tmp_path):
    with pytest.raises(phase_law.LawError):
        phase_law.read_law(tmp_path / "absent.txt")
