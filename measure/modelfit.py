"""Parameters of the OTA model from block simulations"""
import numpy as np

from measure.extract import MeasureError, crossing


def _sorted(x, y):
    x = np.real(np.asarray(x, dtype=float))
    y = np.real(np.asarray(y, dtype=float))
    if x.shape != y.shape or x.ndim != 1 or len(x) < 5:
        raise MeasureError(f"a sweep of {x.shape} against {y.shape} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the sweep holds a value that is not finite")
    order = np.argsort(x)
    return x[order], y[order]


def transconductor(vid, idiff):
    """Gm, Vlin and the input offset from a transfer sweep with the outputs held.

    vid: differential input (V); idiff: Iop - Ion (A), the current that the OTA sources into
    its held outputs. Gm (S) is the slope where idiff crosses zero, the offset (V) is minus
    that input, and Vlin (V) is half the current span over Gm, so that Gm*Vlin*tanh(v/Vlin)
    reaches the same limits. Returns (gm, vlin, vos).
    """
    vid, idiff = _sorted(vid, idiff)
    if not idiff[0] < 0 < idiff[-1]:
        raise MeasureError("the output current does not change sign over the sweep")
    v0 = crossing(vid, idiff, 0.0, direction=1)
    slope = np.gradient(idiff, vid)
    gm = float(np.interp(v0, vid, slope))
    if gm <= 0:
        raise MeasureError(f"the transconductance at the crossing is {gm:g} S")
    vlin = (idiff[-1] - idiff[0]) / 2 / gm
    return gm, float(vlin), float(-v0)


def output_conductance(dv, iside, span):
    """Output resistance and its compression from a held differential output sweep.

    dv: each output's distance from Vref (V, +-od/2); iside: the current into one output, half
    of i(op) - i(on) (A). Fits iside = dv/ro * (1 + dv^2/(3 vk^2)) over |dv| <= span, so
    that the incremental resistance falls to ro/2 at vk. Returns (ro, vk); vk is infinite
    when the resistance does not fall over the span.
    """
    dv, iside = _sorted(dv, iside)
    inside = np.abs(dv) <= span
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 points within {span} V")
    basis = np.column_stack((dv[inside], dv[inside] ** 3))
    (linear, cubic), *_ = np.linalg.lstsq(basis, iside[inside], rcond=None)
    if linear <= 0:
        raise MeasureError(f"the output conductance is {linear:g} S")
    vk = float(np.sqrt(linear / (3 * cubic))) if cubic > 0 else float("inf")
    return float(1 / linear), vk


def swing_limit(dv, iside, factor=10):
    """How far each output can move from Vref before its output conductance rises.

    dv: each output's distance from Vref (V, +-od/2) over a held differential sweep that
    reaches the rails; iside: half of i(op) - i(on) (A). The limit is the smallest |dv| at
    which the incremental conductance reaches factor times its value at 0 V. Returns (the
    limit in V, the smaller of the conductances at the sweep's two ends in S, the distance
    in V from the limit to that end).
    """
    dv, iside = _sorted(dv, iside)
    g = np.gradient(iside, dv)
    zero = int(np.argmin(np.abs(dv)))
    level = factor * g[zero]
    if level <= 0 or g[0] < level or g[-1] < level:
        raise MeasureError("the output conductance does not rise at both ends of the sweep")
    low = crossing(dv[: zero + 1], g[: zero + 1], level, direction=-1, last=True)
    high = crossing(dv[zero:], g[zero:], level, direction=1)
    limit = float(min(-low, high))
    return limit, float(min(g[0], g[-1])), float(min(-dv[0], dv[-1]) - limit)


def cm_loop(vcm, icm):
    """The CM transconductance and correction limit per output from a held CM sweep.

    vcm: the outputs' common mode less Vref (V); icm: the current into each output (A). The
    transconductance (S) is the slope at 0 V; the limit (A) is the smaller magnitude at the
    sweep's two ends. Returns (gmcm, islew).
    """
    vcm, icm = _sorted(vcm, icm)
    if not vcm[0] < 0 < vcm[-1]:
        raise MeasureError("the sweep does not pass through 0 V")
    gmcm = float(np.interp(0.0, vcm, np.gradient(icm, vcm)))
    if gmcm <= 0:
        raise MeasureError(f"the CM transconductance is {gmcm:g} S: no negative feedback")
    return gmcm, float(min(abs(icm[0]), abs(icm[-1])))


def capacitance(f, y, f0):
    """The capacitance (F) of an admittance table y (S) at f0 (Hz), from its imaginary part."""
    f = np.real(np.asarray(f, dtype=float))
    y = np.asarray(y, dtype=complex)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz is outside the table")
    c = np.imag(y) / (2 * np.pi * f)
    return float(np.interp(np.log10(f0), np.log10(f), c))


def crossover(f, g, ctotal):
    """The frequency (Hz) where a transconductance g (S, complex, on frequencies f in Hz)
    driving a capacitance ctotal (F) falls through unity gain: |g(f)| = 2 pi f ctotal."""
    f = np.real(np.asarray(f, dtype=float))
    g = np.abs(np.asarray(g, dtype=complex))
    if ctotal <= 0:
        raise MeasureError(f"a total capacitance of {ctotal:g} F")
    ratio = np.log10(g / (2 * np.pi * f * ctotal))
    if not ratio[0] > 0 > ratio[-1]:
        raise MeasureError("|g| does not cross 2 pi f C within the table")
    return float(10 ** crossing(np.log10(f), ratio, 0.0, direction=-1))


def pole_at(f, g, fu):
    """The pole (Hz) that gives a one-pole |g(0)|/sqrt(1 + (f/fp)^2) the magnitude of g at fu.

    Returns 100 fu when |g| has not fallen at fu.
    """
    f = np.real(np.asarray(f, dtype=float))
    g = np.abs(np.asarray(g, dtype=complex))
    drop = g[0] / np.interp(np.log10(fu), np.log10(f), g)
    if drop <= 1.0001:
        return 100 * fu
    return float(fu / np.sqrt(drop ** 2 - 1))


def trim_step(idiff_pos, idiff_neg, gm, code=63):
    """The input-referred trim step (V per code) from the output current at codes +code and -code."""
    if gm <= 0:
        raise MeasureError(f"a transconductance of {gm:g} S")
    return float((idiff_pos - idiff_neg) / (2 * code * gm))
