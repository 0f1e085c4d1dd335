"""Plant parameters from the DCO, TDC and divider benches of one corner."""

import math

import numpy as np

from .plant import CAP_MAX, FINE_MAX, LEGS, TDC_BITS, DcoTable, ModelError, Params, Tdc

ITERATIONS = 50
TOLERANCE = 1e-9


def _points(points):
    checked = {}
    for key, value in dict(points).items():
        try:
            leg, cap, fine = (int(code) for code in key)
        except (TypeError, ValueError):
            raise ModelError(f"DCO point {key!r} is not a (leg, cap, fine) code") from None
        if not (0 <= leg < LEGS and 0 <= cap <= CAP_MAX and 0 <= fine <= FINE_MAX):
            raise ModelError(f"DCO point {key!r} is outside the codes")
        try:
            f = float(value)
        except (TypeError, ValueError):
            f = math.nan
        if not math.isfinite(f) or f <= 0:
            raise ModelError(f"DCO point {key!r} has frequency {value!r}")
        checked[leg, cap, fine] = f
    return checked


def _model(x, codes, legs):
    """Periods and Jacobian for x = (A[leg], R[leg], msb_weight, fine_weight), T = A - R * load."""
    msb_weight, fine_weight = x[2 * legs], x[2 * legs + 1]
    periods = np.empty(len(codes))
    jacobian = np.zeros((len(codes), len(x)))
    for row, (leg, cap, fine) in enumerate(codes):
        switched = (cap & 15) + msb_weight * (cap >> 4) + fine_weight * fine
        resistance = x[legs + leg]
        periods[row] = x[leg] - resistance * switched
        jacobian[row, leg] = 1
        jacobian[row, legs + leg] = -switched
        jacobian[row, 2 * legs] = -resistance * (cap >> 4)
        jacobian[row, 2 * legs + 1] = -resistance * fine
    return periods, jacobian


def fit_dco(points):
    """DcoTable through the band sweep's measured points, and its error on them.

    Every leg needs its band ends at mid fine, and one leg needs a cap code across
    the top bit (15 and 16) and a fine code at each end, which is what dco.bands
    measures. The fit is least squares on the relative period.
    """
    points = _points(points)
    mid = FINE_MAX // 2
    for leg in range(LEGS):
        for cap in (0, CAP_MAX):
            if (leg, cap, mid) not in points:
                raise ModelError(f"no DCO point at leg {leg}, cap {cap}, fine {mid}")
    across = ((15, mid), (16, mid), (15, 0), (15, FINE_MAX))
    rich = [leg for leg in range(LEGS) if all((leg, cap, fine) in points for cap, fine in across)]
    if not rich:
        raise ModelError("no leg has cap 15 and 16 at mid fine and fine 0 and 64 at cap 15")
    leg = rich[0]

    # starting point from the rich leg's own points
    period = {key: 1 / f for key, f in points.items()}
    lower = (period[leg, 0, mid] - period[leg, 15, mid] + period[leg, 16, mid] - period[leg, CAP_MAX, mid]) / 30
    msb_weight = 15 + (period[leg, 15, mid] - period[leg, 16, mid]) / lower
    fine_weight = (period[leg, 15, 0] - period[leg, 15, FINE_MAX]) / (FINE_MAX * lower)
    resistance = [(period[k, 0, mid] - period[k, CAP_MAX, mid]) / (15 + msb_weight) for k in range(LEGS)]
    intercept = [period[k, 0, mid] + resistance[k] * fine_weight * mid for k in range(LEGS)]
    x = np.array(intercept + resistance + [msb_weight, fine_weight])

    codes = sorted(points)
    measured = np.array([period[key] for key in codes])
    cost = math.inf
    for _ in range(ITERATIONS):
        model, jacobian = _model(x, codes, LEGS)
        residual = model / measured - 1
        previous, cost = cost, float(residual @ residual)
        if previous - cost <= TOLERANCE * cost:
            break
        # columns scaled by the unknowns, which span ten decades
        scale = np.where(x == 0, 1, np.abs(x))
        change = np.linalg.lstsq(jacobian * scale / measured[:, None], -residual, rcond=None)[0]
        x = x + change * scale
    else:
        raise ModelError("DCO fit did not converge")

    resistance = x[LEGS:2 * LEGS]
    table = DcoTable(resistance, x[:LEGS] / resistance, x[2 * LEGS], x[2 * LEGS + 1])
    errors = {key: table.frequency(*key) / f - 1 for key, f in points.items()}
    worst = max(errors, key=lambda key: abs(errors[key]))
    return table, {"error_max_pct": 100 * abs(errors[worst]), "error_worst_at": worst,
                   "errors_pct": {key: 100 * value for key, value in errors.items()}}


def tdc_from(converter):
    """Tdc from a tdc.characterise or tdc.linearity result, transitions in ps."""
    try:
        transitions = converter["transitions_ps"]
    except (KeyError, TypeError):
        raise ModelError("TDC figures have no transitions_ps") from None
    if len(transitions) != TDC_BITS or not all(math.isfinite(float(t)) for t in transitions):
        raise ModelError(f"TDC transitions {transitions!r} are not {TDC_BITS} finite delays")
    return Tdc([float(t) * 1e-12 for t in transitions])


def _figure(figures, key, what):
    try:
        value = float(figures[key])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{what} figures have no usable {key}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} figure {key} is {value}")
    return value


def divider_params(counts, retime):
    """The plant's divider figures from divider.counts or divider.power_count, and divider.retime."""
    start = _figure(counts, "start_cycles", "divider")
    if start != int(start) or start < 1:
        raise ModelError(f"divider start_cycles {start} is not a whole number of cycles")
    delay = _figure(counts, "delay_ps", "divider") * 1e-12
    ckr_delay = _figure(retime, "ckr_delay_max_ps", "retime") * 1e-12
    if delay < 0 or ckr_delay < 0:
        raise ModelError("divider or retime delay is negative")
    return {"start_cycles": int(start), "div_delay": delay, "ckr_delay": ckr_delay}


def plant_params(bands, converter, counts, retime):
    """Params from dco.bands, tdc.characterise, divider.counts and divider.retime at one corner."""
    if not isinstance(bands, dict) or "points_hz" not in bands:
        raise ModelError("DCO figures have no points_hz")
    table, _ = fit_dco(bands["points_hz"])
    return Params(table, tdc_from(converter), **divider_params(counts, retime))
