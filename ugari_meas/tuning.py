"""Tuning bench figures: the range of the lowest and highest bands and the band overlap.

Input: `tuning.dat`, one line per point, `band vctrl_v freq_mhz`, written by benches/tuning.sp.

  f_low_mhz        lowest frequency of the lowest band over the control range
  f_high_mhz       highest frequency of the highest band over the control range
  overlap_min_pct  least overlap of adjacent bands whose shared edge lies within
                   640-800 MHz: (top of band k - bottom of band k+1) as a share of the
                   shared edge frequency (the mean of those two), in percent; negative is a gap.
                   Where one band holds all of 640-800 MHz, so that no shared edge lies
                   within it, the pairs that band makes with its neighbours count instead
  kvco_mhz_per_v   oscillator gain at 800 MHz of the band that holds 800 MHz nearest the
                   middle of its control range (slope of the tuning curve there)

Usage: python3 -m ugari_meas.tuning [FILE]   (default: $SIGNOFF_DIR/tuning.dat)
"""
import os
import sys

import numpy as np

from . import MeasureError, print_figures

BAND_EDGE_LOW_MHZ = 640.0
BAND_EDGE_HIGH_MHZ = 800.0


def read(path):
    """Return {band: (vctrl array, freq array)} sorted by vctrl."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    bands = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise MeasureError(f"{path}:{number}: expected 'band vctrl_v freq_mhz': {line.strip()[:60]!r}")
            try:
                band_f, vctrl, freq = (float(word) for word in words)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numbers: {line.strip()[:60]!r}") from None
            if band_f != int(band_f) or not np.isfinite([vctrl, freq]).all():
                raise MeasureError(f"{path}:{number}: garbled point: {line.strip()[:60]!r}")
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


def kvco_at(bands, f_target=800.0):
    """(band, vctrl, slope MHz/V) for the band that holds f_target nearest the middle of its range."""
    best = None
    for band, (v, f) in bands.items():
        if not (f.min() <= f_target <= f.max()):
            continue
        order = np.argsort(f)
        v_at = float(np.interp(f_target, f[order], v[order]))
        mid = 0.5 * (v.min() + v.max())
        slope = float(np.interp(v_at, 0.5 * (v[1:] + v[:-1]), np.diff(f) / np.diff(v)))
        score = abs(v_at - mid)
        if best is None or score < best[0]:
            best = (score, band, v_at, slope)
    if best is None:
        raise MeasureError(f"no band holds {f_target:g} MHz")
    return best[1], best[2], best[3]


def figures(bands):
    codes = check(bands)
    ranges = band_ranges(bands)
    band, v_at, slope = kvco_at(bands)
    return {
        "f_low_mhz": ranges[codes[0]][0],
        "f_high_mhz": ranges[codes[-1]][1],
        "overlap_min_pct": overlap_min_pct(bands),
        "band_800": band,
        "vctrl_800_v": v_at,
        "kvco_mhz_per_v": slope,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tuning.dat")
    try:
        values = figures(read(path))
    except MeasureError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
