"""Injection lock judgement of the main ring against its reference.

Input: one transient of the main ring with injection on: time, the ring's tap-0 differential
signal d = P0 - N0 (a signal around 0) and the reference as driven into ugari_pulse.

  ring_edges      rising zero crossings of d, with hysteresis (a crossing counts only after d
                  has been below -HYST_V since the last one), so that the glitch a short puts on
                  the wave is not read as an edge
  phase_at_ref    the ring's phase at each rising reference edge, in ring cycles, against the
                  grid of N ring cycles a reference period: the edge count interpolated at the
                  reference edge, minus N times the reference-edge count (a ring that slips
                  against the reference drifts by a cycle each slip)
  judge           locked when, over the last WINDOW reference periods, the ring's phase stays
                  within SPAN_MAX_DEG (peak-to-peak, ring degrees) and its drift from the first to
                  the second half of that window is within DRIFT_MAX_DEG; also the ring's mean
                  frequency over the window against N x fref
  furthest        the furthest locked offset of a search that stepped out from 0 (an offset is
                  counted only while every offset nearer 0 on that side locked too)

Every function raises MeasureError on input it can't judge.
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, finite

N_DIV = 8            # ring cycles a reference period
HYST_V = 0.05        # hysteresis of the ring's edge detector (V of P0 - N0)
WINDOW = 12          # reference periods judged, at the end of the run
SPAN_MAX_DEG = 30.0  # peak-to-peak ring phase allowed over the window
DRIFT_MAX_DEG = 10.0  # drift allowed between the window's two halves (mean against mean)


def ring_edges(t, d, hyst=HYST_V):
    """Rising zero crossings of d (s), each only after d was below -hyst since the previous one."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if t.ndim != 1 or t.shape != d.shape or t.size < 3:
        raise MeasureError("ring_edges: time and signal must be equal 1-D arrays of three or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise MeasureError("ring_edges: the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("ring_edges: time does not rise")
    up = crossings(t, d, 0.0, rising=True)
    low = t[:-1][d[:-1] < -hyst]          # times at which the signal is armed
    edges = []
    last = -np.inf
    for c in up:
        # armed: some sample below -hyst after the last accepted edge and before this crossing
        k = np.searchsorted(low, last, side="right")
        if k < low.size and low[k] < c:
            edges.append(c)
            last = c
    return np.array(edges)


def phase_at_ref(edges, ref_edges, n=N_DIV):
    """Ring phase (ring cycles, unwrapped) at each reference edge that lies inside the span of
    ring edges, minus n cycles per reference edge. Returns (ref edge times, phases)."""
    edges = np.asarray(edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if edges.size < 2 * n:
        raise MeasureError(f"fewer than {2 * n} ring edges")
    if ref_edges.size < 3:
        raise MeasureError("fewer than three reference edges")
    inside = ref_edges[(ref_edges > edges[0]) & (ref_edges < edges[-1])]
    if inside.size < 3:
        raise MeasureError("fewer than three reference edges inside the ring's edges")
    count = np.interp(inside, edges, np.arange(edges.size, dtype=float))
    return inside, count - n * np.arange(inside.size)


def judge(t, d, ref, vdd, n=N_DIV, window=WINDOW):
    """Lock of the ring (d = P0 - N0) to the reference waveform ref (0..vdd). Returns a dict:
    locked (bool), span_deg, drift_deg, f_ratio (ring frequency / (n x fref) over the window)."""
    if not vdd > 0:
        raise MeasureError("judge: vdd must be positive")
    t = np.asarray(t, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if ref.shape != t.shape:
        raise MeasureError("judge: the reference and the time differ in length")
    edges = ring_edges(t, d)
    ref_edges = crossings(t, ref, 0.5 * vdd, rising=True)
    times, phase = phase_at_ref(edges, ref_edges, n)
    if phase.size < window + 1:
        raise MeasureError(f"judge: {phase.size} reference edges inside the ring's run, "
                           f"{window + 1} needed")
    p = phase[-(window + 1):]
    tw = times[-(window + 1):]
    half = window // 2
    span = 360.0 * float(np.max(p) - np.min(p))
    drift = 360.0 * float(np.mean(p[-half:]) - np.mean(p[:half]))
    # frequency over the window: ring cycles passed between its first and last reference edge
    cycles = n * window + (p[-1] - p[0])
    f_ring = cycles / (tw[-1] - tw[0])
    f_ref = window / (tw[-1] - tw[0])
    locked = span <= SPAN_MAX_DEG and abs(drift) <= DRIFT_MAX_DEG
    return {
        "locked": bool(locked),
        "span_deg": finite("span", span),
        "drift_deg": finite("drift", drift),
        "f_ratio": finite("f_ratio", float(f_ring / (n * f_ref))),
    }


def furthest(results):
    """results: {offset_pct: locked} of a search on one side of 0 (all offsets of one sign).
    The magnitude of the furthest offset such that it and every offset nearer 0 locked; 0 if
    the nearest failed."""
    if not results:
        raise MeasureError("furthest: no offsets")
    signs = {np.sign(o) for o in results}
    if len(signs) != 1 or 0 in signs:
        raise MeasureError("furthest: offsets must be non-zero and of one sign")
    best = 0.0
    for offset in sorted(results, key=abs):
        if not results[offset]:
            break
        best = abs(offset)
    return float(best)


def spur_from_edges(t, d, ref, vdd, n=N_DIV, window=WINDOW):
    """Reference spur estimate (dBc) of a locked ring from the phase of each of its rising edges
    over the last `window` reference periods, against the grid of n x fref started at each
    reference edge: the fundamental (at fref) of that phase pattern, amplitude A1 radians,
    gives sidebands of A1 / 2 (narrow-band phase modulation)."""
    edges = ring_edges(t, d)
    ref_edges = crossings(np.asarray(t, dtype=float), np.asarray(ref, dtype=float), 0.5 * vdd, rising=True)
    if ref_edges.size < window + 1:
        raise MeasureError("spur_from_edges: too few reference edges")
    ref_edges = ref_edges[-(window + 1):]
    if edges.size == 0 or edges[0] > ref_edges[0] or edges[-1] < ref_edges[-1]:
        raise MeasureError("spur_from_edges: the ring's edges do not cover the window")
    t_ref = float(np.mean(np.diff(ref_edges)))
    t_out = t_ref / n
    times, theta = [], []
    for r0, r1 in zip(ref_edges[:-1], ref_edges[1:]):
        inside = edges[(edges >= r0) & (edges < r1)]
        if inside.size != n:
            raise MeasureError(f"spur_from_edges: {inside.size} ring edges in a reference period, "
                               f"{n} expected (not locked)")
        grid = r0 + t_out * np.arange(n)
        # each edge against the nearest grid point: phase in radians, wrapped
        err = 2 * np.pi * ((inside - grid) / t_out)
        err = (err + np.pi) % (2 * np.pi) - np.pi
        times.extend(inside)
        theta.extend(err)
    times = np.array(times)
    theta = np.unwrap(np.array(theta))
    theta = theta - np.mean(theta)
    w = 2 * np.pi / t_ref
    a = 2 * np.mean(theta * np.cos(w * times))
    b = 2 * np.mean(theta * np.sin(w * times))
    a1 = float(np.hypot(a, b))
    if a1 <= 0:
        return -200.0
    return float(20.0 * np.log10(a1 / 2.0))


def spur_estimate_dbc(offset_pct, n=N_DIV):
    """Rough reference spur (dBc) of a ring corrected once a reference period by the phase the
    offset needs (2 pi n offset radians a period): 20 log10(phi / 2), a sawtooth's first
    sideband, for the design estimate only."""
    phi = 2.0 * np.pi * n * abs(offset_pct) / 100.0
    if phi <= 0:
        raise MeasureError("spur_estimate_dbc: zero offset has no spur")
    return float(20.0 * np.log10(phi / 2.0))
