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

The four rising edges (a quarter-rate receiver samples on the rising edges of I, Q, IB and
QB). rising_edge_sets takes, for each rising edge of I in the window, the next rising edge of
Q, IB, QB and I after it; each must lag I's by 45 to 135, 135 to 225, 225 to 315 and (the next
I) 315 to 405 degrees of the window's mean period T of I, else it fails (an edge swapped,
missing or inverted). From those sets:

  four_edge     in each output period the four edges' phases p_k = 360 (t_k - t_I) / T - 90 k
                (k = 0, 1, 2, 3 for I, Q, IB, QB) are fitted to a 90-degree grid by least
                squares: its offset is their mean m, and each edge's signed distance from it
                d_k = p_k - m (> 0: late; the four sum to 0). The period's error is max |d_k|;
                err_deg is its mean over the window's periods, cycle_err_deg the worst single
                period, dev_deg the window's mean d_k of each edge. QB displaced by +3 degrees
                alone reads d = (-0.75, -0.75, -0.75, +2.25): err_deg 2.25.
  midpoint_errors  the errors that the rising-edge detector reads: Q's rising edge against the
                midpoint of I's and IB's, 360 (t_Q - (t_I + t_IB) / 2) / T, and QB's against the
                midpoint of IB's and the next I's, 360 (t_QB - (t_IB + t_I') / 2) / T (window
                means, degrees, > 0: late).
  duty          the share of each period that a signal spends above the level: from each of
                its rising edges in the window to its next falling edge, the mean over T
                (percent).
  sawtooth      an injection-locked ring's phase against REF within a REF period: in each REF
                period the phases 360 (t - r) / T_out of the edges inside it (T_out the REF
                period over N), each against their circular mean; the peak-to-peak of those,
                averaged over the REF periods given.

code_spans reads a trim code from recorded bit levels (QT0..QT4, or two codes' ten bits at
once), and fit_slope gives the trim's step (error against code) and the detector's gain (its
output against error) from the spans' figures.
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


def steady_edges(t, vi, level, t0, t1, rising=True, min_edges=MIN_EDGES):
    """(the edges of I of one direction in [t0, t1], their mean period): at least
    max(min_edges, 2) edges, every period within PERIOD_TOL of the mean (a locked ring);
    MeasureError otherwise and on an empty window."""
    if not t1 > t0:
        raise MeasureError(f"quadrature: empty window {t0:.4g} to {t1:.4g} s")
    ti = crossings(t, vi, level, rising)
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
    return ti, period


def iq_error(t, vi, vq, level, t0, t1, rising=True, min_edges=MIN_EDGES):
    """The I/Q error over [t0, t1] from the edges of one direction: a dict with err_deg (the
    mean of e, signed, degrees), edges (how many I edges it averages), period_s (the mean
    period of I), spread_deg (max - min of e over the edges) and drift_deg (the mean of e over
    the window's second half less that over its first half: a settled window reads near 0)."""
    t, (vi, vq) = _arrays(t, vi, vq)
    ti, period = steady_edges(t, vi, level, t0, t1, rising, min_edges)
    tq = crossings(t, vq, level, rising)
    kind = "rising" if rising else "falling"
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


def code_spans(t, bits, level, min_span=0.0, width=5):
    """The trim code's spans from the recorded levels of `width` bits (QT0..QT4 by default;
    bits[0] the least significant; two codes at once as one of ten bits):
    [(t_start, t_end, code), ...] in time order, a new span wherever the code
    read at the threshold changes. A bit between its levels is read on its side of level, so
    a change shows at its midpoint. Bits that change together cross the threshold a little
    apart (each through its own bridge and resistor): a span shorter than min_span is such a
    passing code, and is given to the span after it (which then starts where the change
    started); two neighbours of one code are one span."""
    if len(bits) != width:
        raise MeasureError(f"quadrature: {len(bits)} trim bits, expected {width}")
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


EDGE_NAMES = ("i", "q", "ib", "qb")
# each edge's lag behind I's rising edge (degrees of T): Q, IB, QB and the next I
EDGE_LAGS_DEG = ((45.0, 135.0), (135.0, 225.0), (225.0, 315.0), (315.0, 405.0))


def rising_edge_sets(t, vi, vq, vib, vqb, level, t0, t1, min_edges=MIN_EDGES):
    """The rising edges of each output period in [t0, t1]: (rows, T), rows an array of
    (t_I, t_Q, t_IB, t_QB, t_I') for each rising edge t_I of I in the window (t_I' the next one;
    the others the first of their signal after t_I) and T the window's mean period of I."""
    t, (vi, vq, vib, vqb) = _arrays(t, vi, vq, vib, vqb)
    ti, period = steady_edges(t, vi, level, t0, t1, True, min_edges)
    cols = [ti]
    for name, v in (("Q", vq), ("IB", vib), ("QB", vqb), ("I", vi)):
        edges = crossings(t, v, level, True)
        idx = np.searchsorted(edges, ti, side="right")
        if np.any(idx >= edges.size):
            raise MeasureError(f"quadrature: no rising edge of {name} after I's edge at "
                               f"{ti[np.argmax(idx >= edges.size)] * 1e9:.3f} ns")
        cols.append(edges[idx])
    rows = np.column_stack(cols)
    for k, (name, (lo, hi)) in enumerate(zip(("Q", "IB", "QB", "the next I"), EDGE_LAGS_DEG)):
        lag = 360.0 * (rows[:, k + 1] - ti) / period
        if np.any(lag < lo) or np.any(lag > hi):
            raise MeasureError(f"quadrature: {name}'s rising edges lag I's by {np.min(lag):.1f} to "
                               f"{np.max(lag):.1f} degrees, outside {lo:.0f} to {hi:.0f}: an edge "
                               "swapped, missing or inverted")
    return rows, period


def four_edge(rows, period):
    """The four rising edges against their least-squares 90-degree grid (module docstring): a
    dict with err_deg, cycle_err_deg, dev_deg ({"i": ..., "q": ..., "ib": ..., "qb": ...},
    signed) and periods."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] < 4 or not period > 0:
        raise MeasureError("quadrature: four-edge error needs one or more periods of four edges")
    p = 360.0 * (rows[:, :4] - rows[:, :1]) / period - 90.0 * np.arange(4)
    d = p - np.mean(p, axis=1, keepdims=True)
    worst_k = np.max(np.abs(d), axis=1)
    return {"err_deg": float(np.mean(worst_k)), "cycle_err_deg": float(np.max(worst_k)),
            "dev_deg": {name: float(np.mean(d[:, k])) for k, name in enumerate(EDGE_NAMES)},
            "periods": int(rows.shape[0])}


def midpoint_errors(rows, period):
    """(e_Q, e_QB), degrees: Q's rising edge against the midpoint of I's and IB's, QB's against
    the midpoint of IB's and the next I's (window means; > 0: late)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] != 5 or not period > 0:
        raise MeasureError("quadrature: midpoint errors need rows of five edges")
    e_q = 360.0 * (rows[:, 1] - 0.5 * (rows[:, 0] + rows[:, 2])) / period
    e_qb = 360.0 * (rows[:, 3] - 0.5 * (rows[:, 2] + rows[:, 4])) / period
    return float(np.mean(e_q)), float(np.mean(e_qb))


def duty(t, v, level, t0, t1, period, min_edges=MIN_EDGES):
    """Percent of the period `period` that v spends above level: the mean time from each of
    its rising edges in [t0, t1] to its next falling edge."""
    t, (v,) = _arrays(t, v)
    if not period > 0:
        raise MeasureError("quadrature: duty cycle needs a period")
    up = crossings(t, v, level, True)
    up = up[(up >= t0) & (up <= t1)]
    if up.size < min_edges:
        raise MeasureError(f"quadrature: {up.size} rising edges in the window for a duty cycle, "
                           f"at least {min_edges} needed")
    down = crossings(t, v, level, False)
    idx = np.searchsorted(down, up, side="right")
    if np.any(idx >= down.size):
        raise MeasureError("quadrature: no falling edge after a rising edge in the window")
    high = down[idx] - up
    nxt = np.append(up[1:], np.inf)
    if np.any(high >= np.minimum(nxt - up, 1.5 * period)):
        raise MeasureError("quadrature: a falling edge is missing (a high time past the next "
                           "rising edge)")
    return float(100.0 * np.mean(high) / period)


def sawtooth(ref_edges, edges, n_div):
    """Mean peak-to-peak (degrees) of the edges' phase against REF within each REF period
    (module docstring); ref_edges are the rising edges of REF bounding the periods read."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if ref_edges.size < 2 or edges.size < 2 or not n_div >= 2:
        raise MeasureError("quadrature: the sawtooth needs two or more REF edges and ring edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(edges))):
        raise MeasureError("quadrature: the sawtooth's edges hold nan or inf")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("quadrature: edge times do not rise")
    pps = []
    for r0, r1 in zip(ref_edges[:-1], ref_edges[1:]):
        inside = edges[(edges >= r0) & (edges < r1)]
        if inside.size < n_div - 1 or inside.size > n_div + 1:
            raise MeasureError(f"quadrature: {inside.size} ring edges in a REF period, about "
                               f"{n_div} expected: the ring is not locked to N x REF")
        phase = 360.0 * (inside - r0) / ((r1 - r0) / n_div)
        mean = np.angle(np.mean(np.exp(1j * np.deg2rad(phase))))
        u = (phase - np.rad2deg(mean) + 180.0) % 360.0 - 180.0
        pps.append(float(np.max(u) - np.min(u)))
    return float(np.mean(pps))
