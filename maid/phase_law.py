# ============================================================================
# phase_law.py  phase law of the locked tank, fit and edges
# ============================================================================
"""Strong-injection phase law shared by the fit and maid_model.sv.

    x      = (fin/2 - f0) / f0
    psi    = phi - phi0
    g(psi) = gamma cos(psi) + A sin(psi) / (1 + K cos(psi))
    dphi/dt = 2 pi f0 (x - delta - g(psi))

phi is the tank's phase against the injection drive. A locked point
satisfies x = delta + g(psi), and the lock edges are delta + min g and
delta + max g.
"""

import math

import numpy as np

NAMES = ("A", "K", "phi0", "delta", "gamma")
CODES = (0, 15)
K_LIMIT = 0.95
MIN_POINTS = 6
SEARCH_POINTS = 1 << 16
GAMMA_GAIN = 0.5
SIGN_MARGIN = 0.9
RESIDUAL_FLOOR = 1e-7


class LawError(Exception):
    """A law or a set of fitting points that cannot be used."""


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

def g(psi, params):
    psi = np.asarray(psi, dtype=float)
    return (params["gamma"] * np.cos(psi)
            + params["A"] * np.sin(psi) / (1.0 + params["K"] * np.cos(psi)))


def check(params):
    for name in NAMES:
        if name not in params:
            raise LawError(f"parameter {name} is missing")
        if not math.isfinite(params[name]):
            raise LawError(f"parameter {name} is not finite")
    if abs(params["K"]) >= 1.0:
        raise LawError(f"|K| = {abs(params['K']):.4g} must be below 1")
    if params["A"] <= 0.0:
        raise LawError(f"A = {params['A']:.4g} must be positive")
    return params


def extremes(params):
    """Phases psi of the least and the greatest g, from a dense search."""
    check(params)
    psi = np.linspace(0.0, 2.0 * np.pi, SEARCH_POINTS, endpoint=False)
    values = g(psi, params)
    return float(psi[np.argmin(values)]), float(psi[np.argmax(values)])


def edges(params):
    """Lock edges (x_low, x_high) in relative detuning."""
    psi_low, psi_high = extremes(params)
    return (params["delta"] + float(g(psi_low, params)),
            params["delta"] + float(g(psi_high, params)))


def wrap(angle):
    """Angle in (-pi, pi]."""
    return math.atan2(math.sin(angle), math.cos(angle))


def share(table, code):
    """Share of the tank capacitance from code 0 to code 15."""
    f = [float(value) for value in table]
    if len(f) != 16 or not all(math.isfinite(v) and v > 0 for v in f):
        raise LawError("the frequency table needs 16 positive frequencies")
    if not 0 <= code <= 15:
        raise LawError(f"code {code} outside 0 to 15")
    return (f[code] ** -2 - f[0] ** -2) / (f[15] ** -2 - f[0] ** -2)


def interpolate(law, table, code):
    """Parameters at a code, linear in tank capacitance, phi0 on the circle."""
    low, high = check(dict(law[0])), check(dict(law[15]))
    s = share(table, code)
    params = {name: low[name] + s * (high[name] - low[name]) for name in ("A", "K", "delta", "gamma")}
    params["phi0"] = wrap(low["phi0"] + s * wrap(high["phi0"] - low["phi0"]))
    return check(params)


# ----------------------------------------------------------------------------
# Law file
# ----------------------------------------------------------------------------

def read_law(path):
    """Read a law file: comment lines and 'code A K phi0 delta gamma' lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LawError(f"cannot read {path}: {error.strerror}") from error

    law = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 1 + len(NAMES):
            raise LawError(f"{path}:{number}: {len(fields)} fields, {1 + len(NAMES)} expected")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise LawError(f"{path}:{number}: not a number") from error
        if code not in CODES:
            raise LawError(f"{path}:{number}: code {code} is not a fitting code")
        if code in law:
            raise LawError(f"{path}:{number}: code {code} given twice")
        try:
            law[code] = check(dict(zip(NAMES, values)))
        except LawError as error:
            raise LawError(f"{path}:{number}: {error}") from error

    for code in CODES:
        if code not in law:
            raise LawError(f"{path}: code {code} is missing")
    return law


def write_law(path, law, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines.append("# code " + " ".join(NAMES))
    for code in CODES:
        params = check(dict(law[code]))
        lines.append(f"{code:d} " + " ".join(f"{params[name]:.10g}" for name in NAMES))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def _solve(x, phi, k, phi0, with_gamma=True):
    """Least squares of x on (delta, gamma, A) at one K and phi0."""
    psi = phi - phi0
    columns = [np.ones_like(psi), np.sin(psi) / (1.0 + k * np.cos(psi))]
    if with_gamma:
        columns.append(np.cos(psi))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, x, rcond=None)
    if rank < len(columns):
        return math.inf, solution
    residual = float(np.sqrt(np.mean((matrix @ solution - x) ** 2)))
    delta, a = solution[0], solution[1]
    gamma = solution[2] if with_gamma else 0.0
    return residual, (delta, gamma, a)


def _fit_one(x, phi, with_gamma=True):
    # coarse grid
    best = (math.inf, 0.0, 0.0)
    for k in np.linspace(-0.9, 0.9, 19):
        for phi0 in np.linspace(0.0, 2.0 * np.pi, 72, endpoint=False):
            residual, _ = _solve(x, phi, k, phi0, with_gamma)
            if residual < best[0]:
                best = (residual, float(k), float(phi0))

    # shrinking local grid
    step_k, step_phi = 0.1, 2.0 * np.pi / 72
    for _ in range(30):
        residual, k_best, phi_best = best
        for k in k_best + step_k * np.arange(-2, 3):
            if abs(k) > K_LIMIT:
                continue
            for phi0 in phi_best + step_phi * np.arange(-2, 3):
                trial, _ = _solve(x, phi, k, phi0, with_gamma)
                if trial < best[0]:
                    best = (trial, float(k), float(phi0))
        step_k /= 2.0
        step_phi /= 2.0

    residual, k, phi0 = best
    if not math.isfinite(residual):
        raise LawError("the fitting points do not determine the law")
    _, (delta, gamma, a) = _solve(x, phi, k, phi0, with_gamma)
    params = {"A": float(a), "K": k, "phi0": phi0, "delta": float(delta), "gamma": float(gamma)}

    # the same g with a positive half-width
    if params["A"] < 0:
        params = {"A": -params["A"], "K": -k, "phi0": phi0 + np.pi,
                  "delta": params["delta"], "gamma": -params["gamma"]}
    params["phi0"] = wrap(float(params["phi0"]))
    return params, residual


def _fit_law(x, phi):
    """The law with gamma only where the points need it.

    Near K = 0 the gamma term is a rotation of the sine term, so on a few
    points a free gamma trades against phi0 and A. gamma is kept only where
    it cuts the residual by GAMMA_GAIN and stays below A.
    """
    plain, residual_plain = _fit_one(x, phi, with_gamma=False)
    full, residual_full = _fit_one(x, phi, with_gamma=True)
    if residual_full < GAMMA_GAIN * residual_plain - RESIDUAL_FLOOR and abs(full["gamma"]) < full["A"]:
        return full, residual_full
    return plain, residual_plain


def fit(points, sign=None):
    """Fit the law to locked points (x, phi).

    The measured phase may run against phi, so both signs are fitted and
    plus is kept unless minus fits clearly better, or sign is given. Returns
    (params, residual, sign), where the law holds for phi = sign x measured
    phase.
    """
    try:
        rows = sorted((float(x), float(phi)) for x, phi in points)
    except (TypeError, ValueError) as error:
        raise LawError("each fitting point must be a pair of numbers (x, phi)") from error
    if len(rows) < MIN_POINTS:
        raise LawError(f"{len(rows)} fitting points, {MIN_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LawError("a fitting point is not finite")
    x, phi = data[:, 0], data[:, 1]

    if sign not in (None, 1, -1):
        raise LawError(f"sign {sign} is neither 1 nor -1")
    if sign is not None:
        params, residual = _fit_law(x, sign * phi)
        if params["A"] <= 0:
            raise LawError("the fit found no lock law")
        return params, residual, sign
    plus, residual_plus = _fit_law(x, phi)
    minus, residual_minus = _fit_law(x, -phi)
    # Mirroring the phase with K, gamma and phi0 gives the same edges, so
    # the minus sign is taken only where it fits clearly better. This keeps
    # the laws of both fitting codes in one orientation for interpolation.
    if residual_minus < SIGN_MARGIN * residual_plus - RESIDUAL_FLOOR:
        params, residual, sign = minus, residual_minus, -1
    else:
        params, residual, sign = plus, residual_plus, 1
    if abs(params["K"]) >= 1.0 or params["A"] <= 0:
        raise LawError("the fit found no lock law")
    return params, residual, sign
