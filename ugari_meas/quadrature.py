"""The I/Q error of the main ring's outputs from the edge times of I and Q (bench quadrature).

Sign (the quadrature stage's shared convention): e is the phase by which Q lags I, less 90
degrees; e > 0 means Q is late. For each edge of I (rising, or falling for the falling
figure) inside a window, the next edge of Q of the same direction gives Q's lag,
(t_Q - t_I) / T over the window's mean period T of I, so

    e = 360 (t_Q - t_I) / T - 90 degrees,

and the window's figure is the mean of e over its edges: the mean delay between the two
outputs' edges, which a static error shifts and a per-cycle wobble (the injection's
correction every eighth cycle) averages out of, when the window holds whole reference
periods. The reader refuses (MeasureError) what it can't judge: too few edges, a period that
is not steady (the ring not locked), a Q edge missing, a lag outside 45 to 135 degrees (I and Q
swapped, Q inverted, or not in quadrature at all), arrays that are not numbers, too short or
unequal.

code_spans reads the trim code from the recorded QT0..QT4 levels, and fit_slope gives the
trim's step (error against code) and the detector's gain (DP - DN against error) from the
spans' figures.
"""
import numpy as np

from . import MeasureError
from .waveform import crossings

MIN_EDGES = 8           # edges of I in a window, at least
PERIOD_TOL = 0.05       # every period of I within 5 % of the window's mean (a locked ring)
LAG_MIN_DEG, LAG_MAX_DEG = 45.0, 135.0


def _arrays(t, *values):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(v, dtype=float) for v in values]
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in out):
        raise MeasureError("quadrature: time and values must be equal 1-d arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(v)) for v in out)):
        raise MeasureError("quadrature: the record holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("quadrature: time goes backwards")
    return t, out


def iq_error(t, vi, vq, level, t0, t1, rising=True, min_edges=MIN_EDGES):
    """The I/Q error over [t0, t1] from the edges of one direction: a dict with err_deg (the
    mean of e, signed, degrees), edges (how many I edges it averages), period_s (the mean
    period of I), spread_deg (max - min of e over the edges) and drift_deg (the mean of e over
    the window's second half less that over its first half: a settled window reads near 0)."""
    t, (vi, vq) = _arrays(t, vi, vq)
    if not t1 > t0:
        raise MeasureError(f"quadrature: empty window {t0:.4g} to {t1:.4g} s")
    ti = crossings(t, vi, level, rising)
    tq = crossings(t, vq, level, rising)
    ti = ti[(ti >= t0) & (ti <= t1)]
    kind = "rising" if rising else "falling"
    if ti.size < max(min_edges, 2):
        raise MeasureError(f"quadrature: {ti.size} {kind} edges of I in the window "
                           f"{t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns, at least {max(min_edges, 2)} needed")
    periods = np.diff(ti)
    period = float(np.mean(periods))
    if not period > 0 or np.max(np.abs(periods / period - 1.0)) > PERIOD_TOL:
        raise MeasureError(f"quadrature: I's {kind} periods are not steady in the window "
                           f"(from {np.min(periods) * 1e12:.1f} to {np.max(periods) * 1e12:.1f} ps): "
                           "the ring is not locked")
    # every edge of I inside the window (a window of whole REF periods holds each of the eight
    # output periods of a REF period equally often); Q's edge after it may fall past the window
    starts = ti
    idx = np.searchsorted(tq, starts, side="right")
    if np.any(idx >= tq.size):
        raise MeasureError(f"quadrature: no {kind} edge of Q after I's edge at "
                           f"{starts[np.argmax(idx >= tq.size)] * 1e9:.3f} ns")
    lag = 360.0 * (tq[idx] - starts) / period
    if np.any(lag >= 360.0):
        raise MeasureError(f"quadrature: a {kind} edge of Q is missing (a lag of "
                           f"{np.max(lag):.1f} degrees)")
    if np.any(lag < LAG_MIN_DEG) or np.any(lag > LAG_MAX_DEG):
        raise MeasureError(f"quadrature: Q's {kind} edges lag I's by {np.min(lag):.1f} to "
                           f"{np.max(lag):.1f} degrees, outside {LAG_MIN_DEG:.0f} to "
                           f"{LAG_MAX_DEG:.0f}: I and Q swapped, one inverted, or not in quadrature")
    e = lag - 90.0
    half = e.size // 2
    return {"err_deg": float(np.mean(e)), "edges": int(e.size), "period_s": period,
            "spread_deg": float(np.max(e) - np.min(e)),
            "drift_deg": float(np.mean(e[half:]) - np.mean(e[:half])) if half else 0.0}


def worst(errors):
    """The error of largest magnitude among several (signed, as given)."""
    errors = [float(x) for x in errors]
    if not errors or not all(np.isfinite(errors)):
        raise MeasureError("quadrature: worst of no error, or of one that is not a number")
    return max(errors, key=abs)


def code_spans(t, bits, level, min_span=0.0):
    """The trim code's spans from the recorded levels of QT0..QT4 (bits[0] the least
    significant): [(t_start, t_end, code), ...] in time order, a new span wherever the code
    read at the threshold changes. A bit between its levels is read on its side of level, so
    a change shows at its midpoint. Bits that change together cross the threshold a little
    apart (each through its own bridge and resistor): a span shorter than min_span is such a
    passing code, and is given to the span after it (which then starts where the change
    started); two neighbours of one code are one span."""
    if len(bits) != 5:
        raise MeasureError(f"quadrature: {len(bits)} trim bits, expected 5")
    t, bits = _arrays(t, *bits)
    code = np.zeros(t.size, dtype=int)
    for k, b in enumerate(bits):
        code += (b > level).astype(int) << k
    change = np.nonzero(np.diff(code))[0] + 1
    edges = np.concatenate([[0], change, [t.size - 1]])
    raw = [(float(t[a]), float(t[b]), int(code[a])) for a, b in zip(edges[:-1], edges[1:])]
    spans = []
    start = None
    for k, (a, b, c) in enumerate(raw):
        if b - a < min_span and k < len(raw) - 1:
            start = a if start is None else start
            continue
        a = a if start is None else start
        start = None
        if spans and spans[-1][2] == c:
            spans[-1] = (spans[-1][0], b, c)
        else:
            spans.append((a, b, c))
    return spans


def fit_slope(x, y, what="slope"):
    """Least-squares slope of y against x (two or more distinct x)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"quadrature: {what}: two or more finite points needed")
    if np.ptp(x) == 0:
        raise MeasureError(f"quadrature: {what}: every point at the same abscissa")
    return float(np.polyfit(x, y, 1)[0])
