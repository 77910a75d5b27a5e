"""Presets of the loop bench from its own runs: the ring's frequency in each segment of a
stepped run, the band whose frequency at mid-range VCTRL is nearest the target, and the VCTRL
at which a band gives the target frequency (with the local tuning gain K_VCO).

These stand in for the band search of the logic (not built yet): they read transistor runs of
the corner at hand and nothing else.

  segment_frequency  frequency of a differential ring signal inside a time window, from its
                     rising zero crossings (three or more), else from rising and falling ones
                     together (two or more half periods); 0 where the window holds fewer
  choose_band        the band whose measured frequency is nearest the target
  vctrl_for          piecewise-linear inverse of a measured tuning curve: VCTRL for the target
                     and the slope of the piece used (Hz/V)
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, finite

# A target this far outside the measured VCTRL span (as a share of the span) is not
# extrapolated: the search did not bracket it.
EXTRAPOLATE_SHARE = 0.25


def segment_frequency(t, d, t0, t1):
    """Frequency (Hz) of d (a differential signal around 0) inside [t0, t1]."""
    if not t1 > t0:
        raise MeasureError(f"segment window [{t0}, {t1}] is empty")
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if t.size < 2 or t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"the waveform does not cover the window [{t0:.4g}, {t1:.4g}] s")
    sel = (t >= t0) & (t <= t1)
    up = crossings(t[sel], d[sel], 0.0, rising=True)
    if up.size >= 3:
        return float((up.size - 1) / (up[-1] - up[0]))
    both = np.sort(np.concatenate([up, crossings(t[sel], d[sel], 0.0, rising=False)]))
    if both.size >= 2:
        return float((both.size - 1) / (2.0 * (both[-1] - both[0])))
    return 0.0


def choose_band(freqs, f_target):
    """Index of the band whose frequency is nearest f_target; freqs[b] is band b's (Hz)."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)):
        raise MeasureError("the band search holds no frequency or a non-finite one")
    if not np.any(freqs > 0):
        raise MeasureError("no band oscillated in the band search")
    return int(np.argmin(np.abs(freqs - f_target)))


def vctrl_for(vctrl, freqs, f_target):
    """VCTRL (V) at which the measured curve (vctrl[i], freqs[i]) reaches f_target, by linear
    interpolation between the bracketing points, and the slope of that piece (Hz/V).
    The curve must rise with VCTRL; a target slightly outside is extrapolated from the end
    piece, one further out fails."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.size < 2 or v.size != f.size:
        raise MeasureError("a tuning curve needs two or more (VCTRL, frequency) points of equal count")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError("the tuning curve holds a non-finite value")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the tuning curve repeats a VCTRL value")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the measured frequency does not rise with VCTRL")
    k = int(np.clip(np.searchsorted(f, f_target) - 1, 0, v.size - 2))
    slope = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
    v_target = v[k] + (f_target - f[k]) / slope
    span = v[-1] - v[0]
    if v_target < v[0] - EXTRAPOLATE_SHARE * span or v_target > v[-1] + EXTRAPOLATE_SHARE * span:
        raise MeasureError(f"{f_target / 1e6:.1f} MHz lies outside the measured curve "
                           f"({f[0] / 1e6:.1f}-{f[-1] / 1e6:.1f} MHz over {v[0]:.3f}-{v[-1]:.3f} V)")
    return finite("vctrl", float(v_target)), finite("slope", float(slope))
