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
  start_choice       the smallest replica start against its lock phase, of either sign, from
                     a least magnitude on, that puts the main ring's tap within a span of
                     distances from the nearer of its two lock points
  static_offset_deg  the replica's static lock offset (REF ahead of FB at lock, output degrees)
                     from the pump's zero-offset charge and its gain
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


def nearer_lock_distance(main_deg, lock_deg):
    """Distance (degrees, 0..90) of a main-ring phase from the nearer of its two lock points."""
    d = (float(main_deg) - float(lock_deg)) % 180.0
    return float(min(d, 180.0 - d))


START_STEP_DEG = 0.05     # start_choice's search step (output degrees)


def start_choice(main_deg_at_zero, lock_deg, static_deg, least_deg, main_least_deg, main_most_deg):
    """(set, start, main): the replica's start against its lock phase, `start` (output degrees,
    REF ahead of FB positive), of the least magnitude at or above least_deg, either sign (the
    positive one first at equal magnitude), for which the main ring's tap starts main_least_deg
    to main_most_deg from the nearer of its two lock points (lock_deg and lock_deg + 180);
    `set` = start + static_deg is REF's lead over the free-running FB edge that gives it (the
    replica locks with REF static_deg ahead of FB), and `main` the main ring's distance.
    main_deg_at_zero is the main ring's predicted tap phase against REF when REF's edge falls on
    FB's (set 0): REF one degree earlier raises it by one degree, so at `set` it is
    main_deg_at_zero + set. Searched in steps of START_STEP_DEG up to least_deg + 180; a span
    that no start reaches fails."""
    for name, value in (("main phase", main_deg_at_zero), ("lock phase", lock_deg),
                        ("static offset", static_deg), ("least start", least_deg),
                        ("main least", main_least_deg), ("main most", main_most_deg)):
        finite(name, value)
    if not 0.0 <= main_least_deg < main_most_deg <= 90.0:
        raise MeasureError("the main ring's span must lie within 0 to 90 degrees of its lock point "
                           f"(given {main_least_deg} to {main_most_deg})")
    if not least_deg >= 0.0:
        raise MeasureError(f"the least replica start must not be negative (given {least_deg})")
    for k in range(int(round(180.0 / START_STEP_DEG)) + 1):
        magnitude = least_deg + k * START_STEP_DEG
        for start in (magnitude, -magnitude):
            set_deg = start + static_deg
            main = nearer_lock_distance(main_deg_at_zero + set_deg, lock_deg)
            if main_least_deg <= main <= main_most_deg:
                return float(set_deg), float(start), float(main)
    raise MeasureError(f"no replica start from {least_deg} degrees on puts the main ring "
                       f"{main_least_deg} to {main_most_deg} degrees from its lock point")


def static_offset_deg(q0, icp, f_out):
    """REF's lead over FB (output degrees at f_out) at which the pump's charge a cycle,
    q0 + icp x (REF's lead in seconds), is zero: -q0 / icp. A gain that is not positive fails."""
    finite("zero-offset charge", q0)
    finite("pump gain", icp)
    if not icp > 0 or not f_out > 0:
        raise MeasureError(f"the pump's gain ({icp:.4g} A) and the output frequency must be positive")
    return float(-q0 / icp * f_out * 360.0)
