"""Tuning bench figures: the range of the lowest and highest bands and the band overlap.

Input: `tuning.dat`, one line per point, `band vctrl_v freq_mhz` (benches/tuning.py writes it
from the waveforms of benches/tuning.sp, read here by band_points).

  f_low_mhz        lowest frequency of the lowest band over the control range
  f_high_mhz       highest frequency of the highest band over the control range
  overlap_min_pct  least overlap of adjacent bands whose shared edge lies within
                   640-800 MHz: (top of band k - bottom of band k+1) as a share of the
                   shared edge frequency (the mean of those two), in percent; negative is a gap.
                   Where one band holds all of 640-800 MHz, so that no shared edge lies
                   within it, the pairs that band makes with its neighbours count instead

Reading a point (band_points): the frequency over the whole periods (between zero crossings of
the differential tap P0 - N0 of the same direction; in benches/tuning.sp the main ring's
MP0 - MN0) inside the point's read window, and its
drift: the frequency of the window's second half of those periods against its first half. A point is settled when
its drift is at most SETTLED_PCT; check_settled refuses the points that are not.

Usage: python3 -m ugari_meas.tuning [FILE]   (default: $SIGNOFF_DIR/tuning.dat)
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import crossings, read_rows

BAND_EDGE_LOW_MHZ = 640.0
BAND_EDGE_HIGH_MHZ = 800.0
# Below this differential peak-to-peak (V) in its read window the ring does not oscillate.
MIN_PP_V = 0.3
# Settled: the two halves of a point's read window differ by at most this (%). It is the
# reading's resolution in the 640-800 MHz range where the overlap is judged: at 25 ps a step
# the frequency reads 0.07 % low at 816 MHz against 12.5 ps (scratch runs at tt, 25 C, schematic).
SETTLED_PCT = 0.1


def oscillating(t, d, start, stop, what="ring"):
    """The mask of d's samples within [start, stop] (s), where d (a ring's P0 - N0) oscillates
    there; MeasureError where the window holds fewer than two samples or d swings less than
    MIN_PP_V in it (`what` names the ring)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples within {start * 1e9:.3f}-{stop * 1e9:.3f} ns")
    swing = float(d[inside].max() - d[inside].min())
    if swing < MIN_PP_V:
        raise MeasureError(f"the {what} does not oscillate within {start * 1e9:.3f}-{stop * 1e9:.3f} ns "
                           f"(P0 - N0 swings {swing:.3f} V)")
    return inside


def segment_frequency(t, d, start, stop):
    """(frequency Hz, drift %) of the differential signal d over [start, stop]: the whole
    periods between its first zero crossing there and the last one of the same direction
    (rising and falling crossings both count, so that a window of two and a half periods holds
    two), and the frequency of the later half of those periods against the earlier half.
    Raises MeasureError where d does not oscillate there (oscillating) or holds fewer than two
    whole periods."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    inside = oscillating(t, d, start, stop)
    edges = np.sort(np.concatenate([crossings(t[inside], d[inside], 0.0, rising=True),
                                    crossings(t[inside], d[inside], 0.0, rising=False)]))
    periods = (edges.size - 1) // 2
    if periods < 2:
        raise MeasureError(f"{max(periods, 0)} whole periods within {start * 1e9:.3f}-"
                           f"{stop * 1e9:.3f} ns, two needed")
    half = periods // 2
    first, mid, last = edges[0], edges[2 * half], edges[2 * periods]
    early = half / (mid - first)
    late = (periods - half) / (last - mid)
    return periods / (last - first), 100.0 * (late / early - 1.0)


def band_points(t, d, windows, vctrl):
    """[(band, vctrl, freq MHz, drift %)] of each (band, start, stop) read window of one
    transient at VCTRL = vctrl."""
    points = []
    for band, start, stop in windows:
        try:
            f, drift = segment_frequency(t, d, start, stop)
        except MeasureError as error:
            raise MeasureError(f"band {band} at VCTRL {vctrl:g} V: {error}") from None
        points.append((band, vctrl, f / 1e6, drift))
    return points


def check_settled(points, bound=SETTLED_PCT):
    """The largest |drift| (%) of the points; MeasureError naming every point past bound."""
    if not points:
        raise MeasureError("no points to judge")
    late = [f"band {b} at {v:g} V ({drift:+.3f} %)" for b, v, _, drift in points if not abs(drift) <= bound]
    if late:
        raise MeasureError(f"not settled within {bound:g} % over the read window: {', '.join(late)}")
    return max(abs(p[3]) for p in points)


def read(path):
    """Return {band: (vctrl array, freq array)} sorted by vctrl."""
    bands = {}
    for number, values in read_rows(path):
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected 3 (band vctrl_v freq_mhz)")
        band_f, vctrl, freq = values
        if not np.isfinite(values).all() or band_f != int(band_f):
            raise MeasureError(f"{path}:{number}: garbled point: {band_f:g} {vctrl:g} {freq:g}")
        bands.setdefault(int(band_f), []).append((vctrl, freq))
    if not bands:
        raise MeasureError(f"{path}: no points")
    out = {}
    for band, points in bands.items():
        points.sort()
        v = np.array([p[0] for p in points])
        f = np.array([p[1] for p in points])
        out[band] = (v, f)
    return out


def check(bands):
    codes = sorted(bands)
    if codes != list(range(codes[0], codes[0] + len(codes))) or len(codes) < 2:
        raise MeasureError(f"bands must be two or more contiguous codes, got {codes}")
    for band, (v, f) in bands.items():
        if len(v) < 2:
            raise MeasureError(f"band {band}: fewer than two control points")
        if np.any(f <= 0):
            dead = ", ".join(f"{x:.3g} V" for x in v[f <= 0])
            raise MeasureError(f"band {band}: no oscillation at VCTRL = {dead}")
    return codes


def band_ranges(bands):
    return {band: (float(f.min()), float(f.max())) for band, (v, f) in bands.items()}


def overlap_min_pct(bands, low=BAND_EDGE_LOW_MHZ, high=BAND_EDGE_HIGH_MHZ):
    """Least overlap of adjacent bands whose shared edge touches [low, high] MHz."""
    codes = check(bands)
    ranges = band_ranges(bands)
    pairs = list(zip(codes[:-1], codes[1:]))

    def share(k, k1):
        top, bottom = ranges[k][1], ranges[k1][0]
        return 100.0 * (top - bottom) / (0.5 * (top + bottom))

    inside = [(k, k1) for k, k1 in pairs
              if max(ranges[k][1], ranges[k1][0]) >= low and min(ranges[k][1], ranges[k1][0]) <= high]
    if not inside:
        whole = [k for k in codes if ranges[k][0] <= low and ranges[k][1] >= high]
        inside = [(k, k1) for k, k1 in pairs if k in whole or k1 in whole]
    if not inside:
        raise MeasureError(f"no pair of adjacent bands shares an edge within {low:g}-{high:g} MHz, and no band holds all of it")
    return min(share(k, k1) for k, k1 in inside)


def figures(bands):
    codes = check(bands)
    ranges = band_ranges(bands)
    return {
        "f_low_mhz": ranges[codes[0]][0],
        "f_high_mhz": ranges[codes[-1]][1],
        "overlap_min_pct": overlap_min_pct(bands),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(run_folder(), "tuning.dat")
    return run_post("tuning", lambda: figures(read(path)))


if __name__ == "__main__":
    sys.exit(main())
