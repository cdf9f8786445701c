"""Figures from waveforms and AC tables"""
import numpy as np
from scipy import optimize


class MeasureError(Exception):
    """A figure that cannot be computed from the data given."""


class NotSettled(MeasureError):
    """A waveform still outside its band at the end of the run.

    end: the time of the last point (s), a lower bound of the settling time.
    """

    def __init__(self, message, end):
        super().__init__(message)
        self.end = end


def _pair(x, y, least=2):
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"a table of {x.shape} against {y.shape} points")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points, {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the table holds a value that is not finite")
    if np.any(np.diff(np.real(x)) < 0):
        raise MeasureError("the scale does not increase")
    return np.real(x).astype(float), y


def _inside(x, x0, what):
    # A run's last time point can fall a rounding error short of its stop time, so the ends
    # get a little slack.
    slack = 1e-9 * (x[-1] - x[0])
    if not x[0] - slack <= x0 <= x[-1] + slack:
        raise MeasureError(f"{what} {x0:g} is outside the table ({x[0]:g} to {x[-1]:g})")
    return min(max(x0, x[0]), x[-1])


# waveforms

def crossings(x, y, level, direction=0):
    """Every crossing of y through level, interpolated linearly in x.

    direction: +1 rising only, -1 falling only, 0 both. A point exactly at level counts as
    above it. Returns an array of x values, in order.
    """
    x, y = _pair(x, y)
    above = np.real(y) >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction > 0:
        found = rising
    elif direction < 0:
        found = falling
    else:
        found = rising | falling
    index = np.nonzero(found)[0]
    y0 = np.real(y[index]) - level
    y1 = np.real(y[index + 1]) - level
    return x[index] + (x[index + 1] - x[index]) * (-y0) / (y1 - y0)


def crossing(x, y, level, direction=0, last=False, after=None):
    """The first (or, with last, the last) crossing of y through level after x = after.

    Units are those of x. Raises MeasureError when there is none.
    """
    found = crossings(x, y, level, direction)
    if after is not None:
        found = found[found >= after]
    if not len(found):
        start = "" if after is None else f" after {after:g}"
        raise MeasureError(f"no crossing of {level:g}{start}")
    return found[-1] if last else found[0]


def value_at(x, y, x0):
    """y at x0, interpolated linearly in x (for example a voltage at a time)."""
    x, y = _pair(x, y)
    x0 = _inside(x, x0, "the point")
    if np.iscomplexobj(y):
        return np.interp(x0, x, y.real) + 1j * np.interp(x0, x, y.imag)
    return float(np.interp(x0, x, y))


def window_average(t, y, start, stop):
    """The time average of y from start to stop (s), trapezoids with interpolated ends."""
    t, y = _pair(t, y)
    if not start < stop:
        raise MeasureError(f"an empty window {start:g} to {stop:g}")
    start = _inside(t, start, "the window start")
    stop = _inside(t, stop, "the window end")
    inner = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inner], [stop]))
    yw = np.concatenate(([value_at(t, y, start)], y[inner], [value_at(t, y, stop)]))
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (stop - start))


def window_max(t, y, start, stop):
    """The largest value of y from start to stop (s), ends interpolated."""
    t, y = _pair(t, y)
    start = _inside(t, start, "the window start")
    stop = _inside(t, stop, "the window end")
    inner = y[(t > start) & (t < stop)]
    ends = [value_at(t, y, start), value_at(t, y, stop)]
    return float(max(np.max(inner, initial=-np.inf), *ends))


def settling_time(t, y, final, band, start=None):
    """Time from start after which |y - final| stays within band.

    t: time (s); final, band: in the units of y; start: the time of the step (s), the first
    point by default. The last exit from the band is interpolated linearly. Returns 0 when y
    never leaves the band, and raises NotSettled when the last point lies outside it.
    """
    t, y = _pair(t, y)
    if band <= 0:
        raise MeasureError(f"a band of {band:g}")
    if start is None:
        start = t[0]
    start = _inside(t, start, "the start")
    error = np.abs(y - final)
    if error[-1] > band:
        raise NotSettled(f"still {error[-1]:.4g} from the final value at the end, band {band:.4g}", t[-1] - start)
    keep = t >= start
    tw = np.concatenate(([start], t[keep]))
    ew = np.concatenate(([abs(value_at(t, y, start) - final)], error[keep]))
    outside = np.nonzero(ew > band)[0]
    if not len(outside):
        return 0.0
    i = outside[-1]
    return float(tw[i] + (tw[i + 1] - tw[i]) * (ew[i] - band) / (ew[i] - ew[i + 1]) - start)


def exponential_fit(t, y, start=None):
    """Fit y = final + amplitude exp(-(t - start)/tau) from start (s) to the end.

    Returns (final, amplitude, tau), tau in s, final and amplitude in the units of y.
    """
    t, y = _pair(t, np.real(y), least=4)
    if start is None:
        start = t[0]
    keep = t >= start
    tw, yw = t[keep] - start, y[keep]
    if len(tw) < 4:
        raise MeasureError("fewer than 4 points after the start")
    final0, amplitude0 = yw[-1], yw[0] - yw[-1]
    if amplitude0 == 0:
        raise MeasureError("the waveform does not move")
    share = (yw - final0) / amplitude0
    below = np.nonzero(share <= np.exp(-1))[0]
    tau0 = tw[below[0]] if len(below) and tw[below[0]] > 0 else tw[-1] / 5

    def model(time, final, amplitude, tau):
        return final + amplitude * np.exp(-time / tau)

    try:
        (final, amplitude, tau), _ = optimize.curve_fit(model, tw, yw, p0=(final0, amplitude0, tau0),
                                                        maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the exponential fit failed: {error}") from None
    if not tau > 0:
        raise MeasureError(f"the fit gives a time constant of {tau:g} s")
    return float(final), float(amplitude), float(tau)


def time_constant(t, y, start=None):
    """The time constant (s) of an exponential settling of y from start (s)."""
    return exponential_fit(t, y, start)[2]


def harmonic_dbc(t, y, frequency, harmonic=3, periods=None):
    """The level of one harmonic of a periodic waveform against its fundamental (dBc).

    t: time (s); frequency: the fundamental (Hz); periods: whole periods, counted back from
    the end, to analyse (all whole periods by default). The waveform is resampled uniformly
    at 64 points per period of the harmonic, so that every tone falls on an FFT bin.
    """
    t, y = _pair(t, np.real(y))
    available = int(np.floor((t[-1] - t[0]) * frequency + 1e-9))
    periods = available if periods is None else periods
    if periods < 1 or periods > available:
        raise MeasureError(f"{periods} periods asked, {available} whole periods in the run")
    samples = periods * 64 * harmonic
    grid = t[-1] - periods / frequency + np.arange(samples) * periods / frequency / samples
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, y)))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(spectrum[periods * harmonic], 1e-300) / fundamental))


def worse(a, b, larger_is_worse=True):
    """The worse of two values: the larger one, or the smaller with larger_is_worse False."""
    if not (np.isfinite(a) and np.isfinite(b)):
        raise MeasureError(f"{a} or {b} is not finite")
    if larger_is_worse:
        return a if a >= b else b
    return a if a <= b else b


# AC tables

def magnitude_db(h):
    """20 log10 |h| (dB) of a complex table."""
    return 20 * np.log10(np.abs(h))


def phase_deg(h):
    """The phase of a complex table in degrees, continuous from its first point."""
    return np.degrees(np.unwrap(np.angle(h)))


def _log_scale(f, h):
    f, h = _pair(f, h)
    if f[0] <= 0:
        raise MeasureError("an AC table must start above 0 Hz")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequencies do not increase")
    if np.any(h == 0):
        raise MeasureError("the table passes through zero")
    return np.log10(f), h


def gain_db_at(f, h, f0):
    """|h| in dB at f0 (Hz), interpolated linearly in dB against log f."""
    logf, h = _log_scale(f, h)
    f0 = _inside(10 ** logf, f0, "the frequency")
    return float(np.interp(np.log10(f0), logf, magnitude_db(h)))


def phase_deg_at(f, h, f0):
    """The continuous phase of h in degrees at f0 (Hz), interpolated against log f."""
    logf, h = _log_scale(f, h)
    f0 = _inside(10 ** logf, f0, "the frequency")
    return float(np.interp(np.log10(f0), logf, phase_deg(h)))


def dc_gain(f, h):
    """The low-frequency gain |h| at the table's first frequency (linear, V/V)."""
    _log_scale(f, h)
    return float(np.abs(h[0]))


def corner_frequency(f, h, drop_db=10 * np.log10(2)):
    """The first frequency (Hz) where |h| has fallen drop_db below its value at the first point.

    With the default 3.01 dB this is the dominant pole of a one-pole table. The crossing is
    interpolated in dB against log f.
    """
    logf, h = _log_scale(f, h)
    db = magnitude_db(h)
    return float(10 ** crossing(logf, db, db[0] - drop_db, direction=-1))


def unity_gain_frequency(f, h):
    """The first frequency (Hz) where |h| falls through 1, interpolated in dB against log f."""
    logf, h = _log_scale(f, h)
    db = magnitude_db(h)
    if db[0] <= 0:
        raise MeasureError(f"the gain at {10 ** logf[0]:g} Hz is not above 1")
    return float(10 ** crossing(logf, db, 0.0, direction=-1))


def phase_margin(f, h):
    """The phase margin (degrees) of a loop gain h, with h > 0 at low frequency.

    180 plus the continuous phase at the unity-gain frequency, both interpolated against
    log f. Returns (margin in degrees, unity-gain frequency in Hz).
    """
    logf, h = _log_scale(f, h)
    if abs(np.angle(h[0], deg=True)) >= 90:
        raise MeasureError(f"the loop gain at {10 ** logf[0]:g} Hz is not positive: positive feedback")
    fu = unity_gain_frequency(f, h)
    return 180.0 + float(np.interp(np.log10(fu), logf, phase_deg(h))), fu


def fit_poles(f, h, count):
    """Fit h = a0 / prod(1 + j f / p_k) with count real poles.

    f in Hz. Returns (a0 as a complex low-frequency gain, poles in Hz, ascending). The fit is
    a least-squares one on log h, so every decade weighs the same.
    """
    logf, h = _log_scale(f, h)
    freq = 10 ** logf
    if len(freq) < 2 * count + 2:
        raise MeasureError(f"{len(freq)} points for {count} poles")
    log_h = np.log(np.abs(h)) + 1j * np.unwrap(np.angle(h))
    first = corner_frequency(freq, h) if np.abs(h[-1]) < np.abs(h[0]) / np.sqrt(2) else freq[-1]
    start = np.log(first) + np.arange(count) * (np.log(freq[-1]) - np.log(first)) / max(count, 1)
    guess = np.concatenate(([np.log(np.abs(h[0])), np.angle(h[0])], start))

    def residual(params):
        model = params[0] + 1j * params[1] - np.sum(np.log1p(1j * freq[:, None] / np.exp(params[2:])), axis=1)
        return np.concatenate(((model - log_h).real, (model - log_h).imag))

    result = optimize.least_squares(residual, guess, x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise MeasureError(f"the pole fit failed: {result.message}")
    a0 = np.exp(result.x[0] + 1j * result.x[1])
    return complex(a0), np.sort(np.exp(result.x[2:]))


# loop gain by Tian's method

def combine(p, n, mode):
    """The differential ("dm", (p - n)/2) or common-mode ("cm", (p + n)/2) half of two probes."""
    if mode == "dm":
        return (np.asarray(p) - np.asarray(n)) / 2
    if mode == "cm":
        return (np.asarray(p) + np.asarray(n)) / 2
    raise MeasureError(f"mode {mode!r} is neither dm nor cm")


def tian_loop_gain(v1, i1, v2, i2):
    """The loop gain T by Tian's method, T > 0 at low frequency for negative feedback.

    v1, i1: the break's voltage (V) and the current (A) through its voltage source in the run
    with the voltage injected; v2, i2: the same in the run with the current injected. All on
    one frequency grid; returns a complex array on that grid.
    """
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise MeasureError("the two runs' tables differ in length")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


# trim DAC

def trim_figures(codes, offsets, full_scale=63):
    """Step and range of a trim DAC from its code curve.

    codes: the signed codes; offsets: the offset at each code (any unit, mV in the benches).
    Every code from -full_scale to +full_scale must be there exactly once. Returns a dict of
    step_max, step_min (adjacent codes), range_pos, range_neg (each end from code 0), range
    (the smaller end), off_code0 and slope_sign (+1 when the top code gives the larger offset).
    """
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    want = np.arange(-full_scale, full_scale + 1)
    if codes.shape != offsets.shape:
        raise MeasureError("codes and offsets differ in length")
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 1e-9) or sorted(rounded.tolist()) != want.tolist():
        raise MeasureError(f"{len(codes)} codes given, each of {len(want)} wanted once")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not finite")
    curve = offsets[np.argsort(rounded)]
    steps = np.abs(np.diff(curve))
    zero = full_scale
    up = abs(curve[-1] - curve[zero])
    down = abs(curve[0] - curve[zero])
    return {"off_code0": float(curve[zero]), "range_pos": float(up), "range_neg": float(down),
            "step_min": float(steps.min()), "step_max": float(steps.max()),
            "slope_sign": 1 if curve[-1] > curve[0] else -1, "range": float(min(up, down))}
