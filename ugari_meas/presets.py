"""Presets of the loop bench from its own runs: the ring's frequency in each segment of a
stepped run, the band whose frequency at mid-range VCTRL is nearest the target, and the VCTRL
at which a band gives the target frequency (with the local tuning gain K_VCO).

They read transistor runs of the corner at hand and nothing else.

  segment_frequency  frequency of a differential ring signal inside a time window, from its
                     rising zero crossings (three or more), else from rising and falling ones
                     together (two or more half periods); 0 where the window holds fewer
  choose_band        the band whose measured frequency is nearest the target
  vctrl_for          piecewise-linear inverse of a measured tuning curve: VCTRL for the target
                     and the slope of the piece used (Hz/V)
  tap_phase          per reference cycle, the circular mean phase (output degrees) of a ring
                     tap's rising zero crossings on the grid of N x REF started at each REF edge
  lock_phase         the mean of the last cycles' tap phases of an injection-locked ring, and
                     their peak-to-peak (a ring that has not locked fails)
  band_step_least    the least rise of frequency from one band code to the next (percent of
                     the lower), and the code it rises from
  replica_start_for  the replica's start (REF ahead of FB positive, output degrees, from a floor)
                     that puts the main ring's tap midway between its two lock points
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


def band_step_least(freqs):
    """(least rise in percent, band code it rises from) over the steps from code b to b + 1 of
    freqs[b] (Hz, codes 0..n-1 at one VCTRL): 100 (f[b+1] / f[b] - 1), negative where the
    frequency falls. A band that did not oscillate (0) or a non-finite value fails."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise MeasureError("band steps need two or more band frequencies")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("a band did not oscillate or its frequency is not finite: "
                           + ", ".join(f"{x:.4g}" for x in f))
    rise = 100.0 * (f[1:] / f[:-1] - 1.0)
    k = int(np.argmin(rise))
    return float(rise[k]), k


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


def tap_phase(ref_edges, tap_edges, t_out):
    """Per reference cycle [r_k, r_k+1): the circular mean of 360 (e - r_k) / t_out over the
    tap's rising crossings e inside it, in degrees, unwrapped from cycle to cycle.
    Returns (cycle start times, phases)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    tap_edges = np.asarray(tap_edges, dtype=float)
    if ref_edges.size < 2 or tap_edges.size < 1 or not t_out > 0:
        raise MeasureError("tap phase needs two or more REF edges, one or more tap edges and a period")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(tap_edges) <= 0):
        raise MeasureError("edge times do not rise")
    starts, phases = [], []
    for r0, r1 in zip(ref_edges[:-1], ref_edges[1:]):
        inside = tap_edges[(tap_edges >= r0) & (tap_edges < r1)]
        if inside.size == 0:
            continue
        vector = np.mean(np.exp(1j * np.deg2rad(360.0 * (inside - r0) / t_out)))
        if abs(vector) < 1e-6:
            raise MeasureError("a reference cycle's tap edges have no mean phase")
        starts.append(r0)
        phases.append(np.rad2deg(np.angle(vector)))
    if not phases:
        raise MeasureError("no reference cycle holds a tap edge")
    phases = np.array(phases)
    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    return np.array(starts), phases[0] + np.concatenate([[0.0], np.cumsum(steps)])


def lock_phase(ref_edges, tap_edges, t_out, cycles, max_pp_deg):
    """Phase (degrees, in [0, 360)) of an injection-locked ring's tap against REF: the mean over
    the last `cycles` reference cycles, and the peak-to-peak of those cycles' phases, which must
    stay within max_pp_deg (else the ring is not locked and this fails)."""
    _, phases = tap_phase(ref_edges, tap_edges, t_out)
    if phases.size < cycles:
        raise MeasureError(f"{phases.size} reference cycles hold tap edges; {cycles} are needed")
    last = phases[-cycles:]
    pp = float(last.max() - last.min())
    if pp > max_pp_deg:
        raise MeasureError(f"the ring is not injection-locked: its phase moves {pp:.1f} degrees "
                           f"over the last {cycles} reference cycles (at most {max_pp_deg} allowed)")
    return float(np.mean(last) % 360.0), pp


def replica_start_for(main_deg_at_floor, lock_deg, floor_deg, target_deg=90.0):
    """The replica's start (output degrees, REF ahead of FB) at or above floor_deg, within 180
    degrees of it, that puts the main ring target_deg past one of its two lock points (lock_deg
    and lock_deg + 180, the short's two zero crossings). main_deg_at_floor is the main ring's
    predicted tap phase against REF when the replica starts at floor_deg: moving REF earlier
    by one more output degree of replica start raises the main ring's phase against REF by
    one degree, so the main ring's distance past its lock point is
    (main_deg_at_floor + (start - floor_deg) - lock_deg) mod 180."""
    for name, value in (("main phase", main_deg_at_floor), ("lock phase", lock_deg), ("floor", floor_deg),
                        ("target", target_deg)):
        finite(name, value)
    if not 0.0 < target_deg < 180.0:
        raise MeasureError("the target lies between the two lock points: 0 to 180 degrees")
    return float(floor_deg + (target_deg + lock_deg - main_deg_at_floor) % 180.0)


def nearer_lock_distance(main_deg, lock_deg):
    """Distance (degrees, 0..90) of a main-ring phase from the nearer of its two lock points."""
    d = (float(main_deg) - float(lock_deg)) % 180.0
    return float(min(d, 180.0 - d))
