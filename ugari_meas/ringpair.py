"""The drawn block's ring-pair match: measurement code of the bench `ringpair` (benches/ringpair.py).

The bench holds both rings of ugari_rings at one sink bias VBNR, the voltage that ugari_bias gives
at this corner for a band code and a VCTRL, with injection off and the main ring's trim at the
replica's code 64, and reads both rings over the same windows. This module holds what the bench
decides and reads:

  read_bias(path)        the bias cell's DC table, lines `band vctrl_v vbnr_v` (every band code
                         over one VCTRL grid), checked: each band's VBNR rises with VCTRL, and at
                         each VCTRL with the band code
  bias_at(table, b, v)   VBNR of band b at the grid VCTRL v (a point of the table, never an
                         interpolation: the bench applies the bias cell's own voltages)
  pair_reading(...)      both rings over one window [ts, tw]: each ring's frequency from its
                         phase (rising zero crossings of P0 - N0, linear between samples, the
                         phase linear between crossings at ts and tw: phase_frequency), their
                         ratio over the whole window and over each half, and each ring's drift
                         from the first half to the second
  check_settled(r)       refuses a reading whose ratio differs between the window's halves by
                         more than RESOLUTION_PCT or whose rings drift by more than DRIFT_PCT
  pick_band(freqs, f)    the band whose replica reading at mid-range VCTRL lies nearest f
  vbnr_for(points, f)    the VBNR at which the replica runs at f, interpolated between the two
                         survey points around it
  vctrl_for(table, b, x) the grid VCTRL of band b whose VBNR lies nearest x, refused where x lies
                         outside the band's range over the control range
  figures(...)           the printed figures: match_low_pct, match_800_pct, match_high_pct (each
                         100 |f_main / f_replica - 1| at the lowest band, the band that holds
                         800 MHz and the highest band) and match_err_pct, the worst of the three

Every function raises MeasureError on input it can't judge (missing, garbled, too short, not
settled, out of range), so that the bench fails instead of printing a figure.
"""
import math

import numpy as np

from . import MeasureError
from .tuning import oscillating
from .waveform import crossings, read_rows

BANDS = 16
# Settled: the ratio f_main / f_replica over the window's first half against its second half
# (the reading's resolution and any settling that the two rings do not share), and each ring's
# frequency over the second half against the first (a ring still moving after a bias step).
RESOLUTION_PCT = 0.01
DRIFT_PCT = 0.1
# The same for a reading that only ranks the bands and finds the VBNR of 800 MHz (held half
# as long after its step): its replica figure needs 0.1 %, and the 800 MHz point is read again.
RANK_RESOLUTION_PCT = 0.1
RANK_DRIFT_PCT = 0.5
# A ring does not oscillate below ugari_meas.tuning.MIN_PP_V differential peak-to-peak in its
# window (ugari_meas.tuning.oscillating).
# The periods of each ring that a window must span: a figure's reading, a reading that only
# ranks the bands.
MIN_PERIODS = 3
MIN_PERIODS_RANK = 2
# The bias table's VBNR may fall by this much from one VCTRL to the next (V): where the fine
# branch is off, at the bottom of the control range, its DC solutions scatter by a few uV
# (0.3 uV at ff_n40C_1v89, band 2).
BIAS_FLAT_V = 1e-5
# The VCTRL grid of the bias table (V): equal steps.
GRID_TOL_V = 1e-6


def read_bias(path):
    """{band: (vctrl array, vbnr array)} from the bias cell's DC table (lines `band vctrl_v
    vbnr_v`). Every band code 0..15 over the same VCTRL grid of equal rising steps, VBNR rising
    with VCTRL in each band and with the band code at each VCTRL; MeasureError otherwise and on
    a missing, empty or garbled file."""
    rows = []
    for number, values in read_rows(path):
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected 3 (band vctrl_v vbnr_v)")
        band, vc, vb = values
        if not all(math.isfinite(x) for x in (band, vc, vb)):
            raise MeasureError(f"{path}:{number}: holds nan or inf")
        if band != round(band) or not 0 <= band < BANDS:
            raise MeasureError(f"{path}:{number}: band {band:g} is not a code 0..{BANDS - 1}")
        rows.append((int(band), vc, vb))
    if not rows:
        raise MeasureError(f"{path}: empty")
    table = {}
    for band, vc, vb in rows:
        table.setdefault(band, []).append((vc, vb))
    missing = [b for b in range(BANDS) if b not in table]
    if missing:
        raise MeasureError(f"{path}: no rows for bands {missing}")
    out = {}
    grid = None
    for band in range(BANDS):
        vc = np.array([v for v, _ in table[band]])
        vb = np.array([x for _, x in table[band]])
        if vc.size < 2 or np.any(np.diff(vc) <= 0):
            raise MeasureError(f"{path}: band {band}: VCTRL does not rise row by row")
        if grid is None:
            grid = vc
        elif vc.size != grid.size or np.any(np.abs(vc - grid) > GRID_TOL_V):
            raise MeasureError(f"{path}: band {band} is not on band 0's VCTRL grid")
        if np.any(np.diff(vb) < -BIAS_FLAT_V) or not vb[-1] > vb[0]:
            raise MeasureError(f"{path}: band {band}: VBNR does not rise with VCTRL")
        out[band] = (vc, vb)
    for band in range(1, BANDS):
        if np.any(out[band][1] <= out[band - 1][1]):
            raise MeasureError(f"{path}: band {band}'s VBNR is not above band {band - 1}'s at every VCTRL")
    return out


def grid_index(table, band, vctrl):
    """The index of the grid point vctrl in band's row; MeasureError where it is not one."""
    if band not in table:
        raise MeasureError(f"band {band} is not in the bias table")
    vc = table[band][0]
    k = int(np.argmin(np.abs(vc - vctrl)))
    if abs(vc[k] - vctrl) > GRID_TOL_V:
        raise MeasureError(f"VCTRL {vctrl:g} V is not a point of the bias table's grid")
    return k


def bias_at(table, band, vctrl):
    """VBNR (V) of band at the grid VCTRL vctrl: the bias cell's own DC value."""
    return float(table[band][1][grid_index(table, band, vctrl)])


def phase_frequency(up, ts, tw):
    """The frequency (Hz) over [ts, tw] from the rising crossings up (s, rising): the phase
    counts the crossings and is linear between the two around ts and the two around tw.
    MeasureError where a crossing before ts or after tw is missing."""
    up = np.asarray(up, dtype=float)
    if not tw > ts:
        raise MeasureError(f"a window [{ts * 1e9:.3f}, {tw * 1e9:.3f}] ns that does not move on")
    j = int(np.searchsorted(up, ts, side="right")) - 1       # last crossing <= ts
    m = int(np.searchsorted(up, tw, side="right")) - 1       # last crossing <= tw
    if j < 0 or m + 1 >= up.size:
        raise MeasureError(f"no rising crossing before {ts * 1e9:.3f} ns or after {tw * 1e9:.3f} ns")
    phase_ts = j + (ts - up[j]) / (up[j + 1] - up[j])
    phase_tw = m + (tw - up[m]) / (up[m + 1] - up[m])
    return float((phase_tw - phase_ts) / (tw - ts))


def _ring(t, d, ts, tw, name, min_periods):
    oscillating(t, d, ts, tw, name)
    up = crossings(t, d, 0.0, rising=True)
    mid = 0.5 * (ts + tw)
    try:
        f = phase_frequency(up, ts, tw)
        f1 = phase_frequency(up, ts, mid)
        f2 = phase_frequency(up, mid, tw)
    except MeasureError as error:
        raise MeasureError(f"the {name}: {error}") from None
    if f * (tw - ts) < min_periods:
        raise MeasureError(f"the {name} makes {f * (tw - ts):.2f} periods within {ts * 1e9:.3f}-"
                           f"{tw * 1e9:.3f} ns, {min_periods} needed")
    return f, f1, f2


def pair_reading(t, d_main, d_replica, ts, tw, min_periods=MIN_PERIODS):
    """Both rings over the window [ts, tw] (s) from their differential taps d_main, d_replica
    (P0 - N0) on the time points t: a dict with f_main, f_replica (Hz), ratio (f_main /
    f_replica over the window), diff_pct (100 (ratio - 1), signed), err_pct (its magnitude),
    res_pct (100 |ratio over the second half / ratio over the first half - 1|) and drift_pct
    (the larger of the two rings' 100 |f second half / f first half - 1|). A ring that swings
    less than tuning.MIN_PP_V or spans fewer than min_periods periods in the window fails."""
    t = np.asarray(t, dtype=float)
    d_main = np.asarray(d_main, dtype=float)
    d_replica = np.asarray(d_replica, dtype=float)
    if t.shape != d_main.shape or t.shape != d_replica.shape or t.size < 2:
        raise MeasureError("pair_reading: time and taps must be equal arrays of two or more samples")
    if not tw > ts:
        raise MeasureError(f"a window [{ts * 1e9:.3f}, {tw * 1e9:.3f}] ns that does not move on")
    fm, fm1, fm2 = _ring(t, d_main, ts, tw, "main ring", min_periods)
    fr, fr1, fr2 = _ring(t, d_replica, ts, tw, "replica", min_periods)
    ratio = fm / fr
    r1, r2 = fm1 / fr1, fm2 / fr2
    return {
        "ts": ts, "tw": tw, "f_main": fm, "f_replica": fr, "ratio": ratio,
        "diff_pct": 100.0 * (ratio - 1.0), "err_pct": 100.0 * abs(ratio - 1.0),
        "res_pct": 100.0 * abs(r2 / r1 - 1.0),
        "drift_pct": 100.0 * max(abs(fm2 / fm1 - 1.0), abs(fr2 / fr1 - 1.0)),
    }


def check_settled(reading, what, resolution_pct=RESOLUTION_PCT, drift_pct=DRIFT_PCT):
    """The reading, or MeasureError where it is not settled or not resolved."""
    if reading["res_pct"] > resolution_pct:
        raise MeasureError(f"{what}: the ratio of the rings differs by {reading['res_pct']:.4f} % between "
                           f"the halves of its window, more than {resolution_pct:g} %: not settled or "
                           "not resolved")
    if reading["drift_pct"] > drift_pct:
        raise MeasureError(f"{what}: a ring drifts {reading['drift_pct']:.4f} % between the halves of its "
                           f"window, more than {drift_pct:g} %: not settled")
    return reading


def pick_band(freqs, f_target):
    """The band whose replica frequency (freqs: {band: Hz}, read at mid-range VCTRL) lies
    nearest f_target; of two equally near, the lower code (the less current). The readings must
    rise with the band code."""
    if not freqs:
        raise MeasureError("no band readings to pick from")
    bands = sorted(freqs)
    values = [freqs[b] for b in bands]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasureError("a band reading that is not a positive frequency")
    for (b0, f0), (b1, f1) in zip(zip(bands, values), zip(bands[1:], values[1:])):
        if not f1 > f0:
            raise MeasureError(f"band {b1} reads {f1 / 1e6:.3f} MHz, not above band {b0}'s {f0 / 1e6:.3f} MHz")
    return min(bands, key=lambda b: (abs(freqs[b] - f_target), b))


def vbnr_for(points, f_target):
    """The VBNR (V) at which the replica runs at f_target, linear between the two survey points
    (vbnr, f_replica) around it. The frequency must rise with VBNR; f_target outside the
    points' span fails."""
    pts = sorted(points)
    if len(pts) < 2:
        raise MeasureError("two survey points or more are needed")
    vb = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if np.any(np.diff(vb) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the replica's frequency does not rise with VBNR over the survey")
    if not f[0] <= f_target <= f[-1]:
        raise MeasureError(f"{f_target / 1e6:g} MHz lies outside the survey's "
                           f"{f[0] / 1e6:.3f}-{f[-1] / 1e6:.3f} MHz")
    return float(np.interp(f_target, f, vb))


def vctrl_for(table, band, vbnr):
    """The grid VCTRL (V) of band whose VBNR lies nearest vbnr; MeasureError where vbnr lies
    outside the band's VBNR over the grid (the band does not hold that frequency)."""
    vc, vb = table[band]
    if not vb[0] <= vbnr <= vb[-1]:
        raise MeasureError(f"band {band} spans VBNR {vb[0]:.5f}-{vb[-1]:.5f} V over VCTRL "
                           f"{vc[0]:g}-{vc[-1]:g} V: {vbnr:.5f} V lies outside it")
    return float(vc[int(np.argmin(np.abs(vb - vbnr)))])


def figures(low, mid, high, band_low, band_mid, band_high, vctrl_mid):
    """The bench's figures from its three readings (pair_reading dicts) at the lowest band, the
    band that holds 800 MHz (band_mid, at VCTRL vctrl_mid) and the highest band."""
    out = {
        "band_low": band_low,
        "band_800": band_mid,
        "band_high": band_high,
        "vctrl_800_v": vctrl_mid,
        "f_replica_low_mhz": low["f_replica"] / 1e6,
        "f_replica_800_mhz": mid["f_replica"] / 1e6,
        "f_replica_high_mhz": high["f_replica"] / 1e6,
        "diff_low_pct": low["diff_pct"],
        "diff_800_pct": mid["diff_pct"],
        "diff_high_pct": high["diff_pct"],
        "match_low_pct": low["err_pct"],
        "match_800_pct": mid["err_pct"],
        "match_high_pct": high["err_pct"],
        "match_err_pct": max(low["err_pct"], mid["err_pct"], high["err_pct"]),
        "resolution_pct": max(low["res_pct"], mid["res_pct"], high["res_pct"]),
    }
    return out
