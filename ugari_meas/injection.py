"""Injection lock range of the main ring from the phase correction of each pulse.

The pulse switch shorts one stage of the ring once a reference period, and between two pulses
the ring runs free for N cycles. Each pulse moves the ring's phase by an amount that depends only
on where in its cycle the pulse finds it: the phase-correction curve C(psi), in output cycles,
of period 1/2 cycle (the short of a differential stage locks the ring at either zero crossing).
With REF at (1 + o) f_free / N the ring falls behind REF's grid by need(o) = N - f_free T_ref
= N o / (1 + o) cycles a period, and it holds a lock point where C(psi) = need(o) on the falling
side of C (the side where a ring ahead is pulled back). So the ring locks for every offset with
need(o) between the curve's least and greatest values: the lock range is read from the curve's
two extremes, whatever its shape:

  inj_high_pct = 100 C_max / (N - C_max)        REF x N above the free-running ring
  inj_low_pct  = 100 |C_min| / (N + |C_min|)    REF x N below it

as long as every lock point on the falling side is stable (the slope of C above -2; steeper,
the ring would overcorrect and alternate: checked, and refused).

Input: one transient of the ring (tap 0, d = P0 - N0, a signal around 0; in benches/injection.sp
the main ring's MP0 - MN0) and its reference:
free-running with injection off first (f_free is read there), then injected while REF's
frequency is ramped out of the lock range on each side in turn (benches/injection.py). The
ramps only set where the pulses land: on each the ring follows its lock point to the edge of
its range and slips there, and near the edge, where the ring lingers, the pulses sample the
curve's extreme densely. Every pulse is a sample, wherever it lands; no reading waits for the
ring to settle.

  half_edges        rising and falling zero crossings of d with hysteresis (each counts only
                    after d has passed the other threshold since the last), sorted
  frequency         f_free from the rising crossings inside a window
  interval_phase    the ring's phase inside a window of free running, modulo 1/2 cycle, as the
                    circular mean of -f_free t over its crossings (0: a crossing at t = 0 on the
                    grid f_free t)
  prc_samples       per pulse: psi (the ring's phase at REF's edge, modulo 1/2), C (the phase
                    after the pulse minus the phase before, each read in the free-running part of
                    its reference period, from SKIP_S after REF's edge to the next edge) and
                    need (N - f_free T_ref of that period)
  extreme           the greatest (or least) value of C: a parabola through the samples within
                    EXT_HALF of the extreme sample, its vertex where it lies among them and does
                    not rise implausibly above that sample, else the extreme sample
  lock_range        (inj_low_pct, inj_high_pct) and the figures behind them, with the checks that
                    the ramp reached past both ends of the range and that the falling side is stable

Every function raises MeasureError on input it can't judge.
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, finite

N_DIV = 8            # ring cycles a reference period
HYST_V = 0.05        # hysteresis of the ring's edge detector (V of P0 - N0)
PERIOD = 0.5         # period of the phase-correction curve (output cycles): two lock points
# The ring's phase in a reference period is read from this long after REF's edge on: the pulse
# (about 0.19 ns after the edge, 0.16 ns wide at tt) and four output cycles of the ring's
# recovery, whose periods come back to within 0.05 % of the free-running period in that time
# (tt_025C_1v80, schematic).
SKIP_S = 5.0e-9
MIN_CROSSINGS = 4    # crossings a window must hold
EXT_HALF = 0.04      # output cycles either side of an extreme sample for its parabola
SLOPE_MIN = -2.0     # the falling side's least slope for stable lock points
SLIP_MIN = 0.25      # output cycles the ring must slip beyond each end of the range (half the
                     # curve's period: past its extreme)


def _check(t, d):
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if t.ndim != 1 or t.shape != d.shape or t.size < 3:
        raise MeasureError("ring edges: time and signal must be equal 1-D arrays of three or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise MeasureError("ring edges: the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("ring edges: time does not rise")
    return t, d


def rising_edges(t, d, hyst=HYST_V):
    """Rising zero crossings of d (s), each only after d was below -hyst since the previous one."""
    t, d = _check(t, d)
    up = crossings(t, d, 0.0, rising=True)
    low = t[:-1][d[:-1] < -hyst]          # times at which the detector is armed
    edges = []
    last = -np.inf
    for c in up:
        k = np.searchsorted(low, last, side="right")
        if k < low.size and low[k] < c:
            edges.append(c)
            last = c
    return np.array(edges)


def half_edges(t, d, hyst=HYST_V):
    """Rising and falling zero crossings of d (s), sorted, each with the hysteresis of
    rising_edges (a falling one counts only after d was above +hyst since the previous one)."""
    t, d = _check(t, d)
    return np.sort(np.concatenate([rising_edges(t, d, hyst), rising_edges(t, -d, hyst)]))


def frequency(t, d, t0, t1):
    """Frequency (Hz) of d from its rising crossings inside [t0, t1] (three or more)."""
    t = np.asarray(t, dtype=float)
    if not t1 > t0:
        raise MeasureError(f"frequency: the window [{t0}, {t1}] is empty")
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"frequency: the waveform does not cover [{t0:.4g}, {t1:.4g}] s")
    up = rising_edges(t, d)
    up = up[(up >= t0) & (up <= t1)]
    if up.size < 3:
        raise MeasureError(f"frequency: {up.size} rising crossings in [{t0:.4g}, {t1:.4g}] s, "
                           "three or more needed (the ring does not run)")
    return finite("f_free", float((up.size - 1) / (up[-1] - up[0])))


def interval_phase(edges, t0, t1, f):
    """The ring's phase (output cycles, in [0, 1/2)) in [t0, t1] against the grid f t: the
    circular mean, period 1/2, of -f t over the half-edges inside the window."""
    e = np.asarray(edges, dtype=float)
    e = e[(e > t0) & (e < t1)]
    if e.size < MIN_CROSSINGS:
        raise MeasureError(f"interval_phase: {e.size} ring crossings in [{t0 * 1e9:.3f}, "
                           f"{t1 * 1e9:.3f}] ns, {MIN_CROSSINGS} or more needed")
    z = np.mean(np.exp(-2j * np.pi * f * e / PERIOD))
    if abs(z) < 0.5:
        raise MeasureError(f"interval_phase: the crossings in [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns "
                           f"do not follow one phase at {f / 1e6:.3f} MHz (resultant {abs(z):.2f})")
    return float((np.angle(z) / (2 * np.pi) * PERIOD) % PERIOD)


def wrap(x, period=PERIOD):
    """x into [-period / 2, period / 2)."""
    return (np.asarray(x, dtype=float) + 0.5 * period) % period - 0.5 * period


def prc_samples(t, d, ref, vdd, f_free, t_on, n=N_DIV, skip=SKIP_S):
    """Samples of the phase-correction curve: (psi, c, need) arrays, one entry for each rising
    REF edge after t_on (injection enabled) with a whole reference period before and after it
    (the run ends at a rising edge, which closes the last period)."""
    if not vdd > 0:
        raise MeasureError("prc_samples: vdd must be positive")
    if not f_free > 0:
        raise MeasureError("prc_samples: f_free must be positive")
    t = np.asarray(t, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if ref.shape != t.shape:
        raise MeasureError("prc_samples: the reference and the time differ in length")
    edges = half_edges(t, d)
    r = crossings(t, ref, 0.5 * vdd, rising=True)
    psi, c, need = [], [], []
    for k in range(1, r.size - 1):
        if r[k] <= t_on:
            continue
        before = interval_phase(edges, r[k - 1] + skip, r[k], f_free)
        after = interval_phase(edges, r[k] + skip, r[k + 1], f_free)
        psi.append((f_free * r[k] + before) % PERIOD)
        c.append(float(wrap(after - before)))
        need.append(n - f_free * (r[k + 1] - r[k]))
    if len(c) < 8:
        raise MeasureError(f"prc_samples: {len(c)} pulses sampled, eight or more needed")
    return np.array(psi), np.array(c), np.array(need)


def extreme(psi, c, sign, half=EXT_HALF):
    """The greatest (sign +1) or least (sign -1) value of the curve sampled at (psi, c), and its
    phase: the vertex of a least-squares parabola through the samples within `half` (output
    cycles, circular) of the extreme sample, where the parabola opens the right way, has samples
    on both sides of that sample, its vertex lies among them and rises above that sample by at
    most half the fall of the samples fitted; else the extreme sample."""
    psi = np.asarray(psi, dtype=float)
    c = np.asarray(c, dtype=float)
    if psi.shape != c.shape or psi.size < 3:
        raise MeasureError("extreme: psi and c must be equal arrays of three or more samples")
    if sign not in (1, -1):
        raise MeasureError("extreme: sign must be +1 or -1")
    y = sign * c
    k = int(np.argmax(y))
    x = wrap(psi - psi[k])
    sel = np.abs(x) <= half
    best, at = float(y[k]), float(psi[k])
    if sel.sum() >= 3 and np.any(x[sel] < 0) and np.any(x[sel] > 0):
        q = np.polyfit(x[sel], y[sel], 2)
        if q[0] < 0:
            xv = -q[1] / (2 * q[0])
            top = float(np.polyval(q, xv))
            # a vertex that rises above the extreme sample by more than half the fall of the
            # samples it was fitted to is not a parabola's peak between them: keep the sample
            spread = best - float(y[sel].min())
            if x[sel].min() <= xv <= x[sel].max() and best <= top <= best + 0.5 * spread:
                best, at = top, float((psi[k] + xv) % PERIOD)
    return sign * best, at


def falling_slope_min(psi, c, psi_max, psi_min):
    """The least slope of the curve on its falling side (from the phase of its greatest value
    forward to that of its least), from neighbouring samples at least 0.01 cycles apart."""
    span = (psi_min - psi_max) % PERIOD
    x = (np.asarray(psi, dtype=float) - psi_max) % PERIOD
    inside = x <= span
    order = np.argsort(x[inside])
    xs, ys = x[inside][order], np.asarray(c, dtype=float)[inside][order]
    slopes = []
    j = 0
    for i in range(1, xs.size):
        while xs[i] - xs[j] > 0.03 and j < i - 1:
            j += 1
        if xs[i] - xs[j] >= 0.01:
            slopes.append((ys[i] - ys[j]) / (xs[i] - xs[j]))
    if not slopes:
        raise MeasureError("falling_slope_min: too few samples on the falling side of the curve")
    return float(min(slopes))


class RampShort(MeasureError):
    """REF's ramp did not carry the ring far enough past one end of its lock range to slip
    there (`side`: "low" or "high"), so that end is not sampled: a wider ramp is needed."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def lock_range(psi, c, need, n=N_DIV):
    """The lock range from the curve's samples: a dict with inj_low_pct, inj_high_pct (magnitudes,
    percent of REF x N against the free-running ring), c_max, c_min (cycles), psi_max, psi_min
    and slope_min. Fails where the ramp did not reach past an end of the range (the ring did not
    slip there, so that end is not sampled) or where a lock point on the falling side would not
    be stable."""
    psi, c, need = (np.asarray(a, dtype=float) for a in (psi, c, need))
    if not (psi.shape == c.shape == need.shape) or psi.size < 8:
        raise MeasureError("lock_range: psi, c and need must be equal arrays of eight or more samples")
    if not (np.all(np.isfinite(psi)) and np.all(np.isfinite(c)) and np.all(np.isfinite(need))):
        raise MeasureError("lock_range: the samples hold nan or inf")
    c_max, psi_max = extreme(psi, c, +1)
    c_min, psi_min = extreme(psi, c, -1)
    if not (c_min < 0 < c_max):
        raise MeasureError(f"lock_range: the curve does not cross zero (least {c_min:+.4f}, "
                           f"greatest {c_max:+.4f} cycles): the ring holds no lock point")
    # the ramp must carry REF past each end far enough that the ring slips there: beyond the
    # range its phase walks by c - need a period, and SLIP_MIN of walk takes it past the extreme
    walk_low = float(np.sum((c - need)[need < c_min]))
    walk_high = float(np.sum((need - c)[need > c_max]))
    for side, walk in (("low", walk_low), ("high", walk_high)):
        if not walk >= SLIP_MIN:
            raise RampShort(f"lock_range: REF's ramp did not reach far enough past the {side} side "
                            f"of the lock range (the ring slipped {walk:.3f} cycles there, "
                            f"{SLIP_MIN} needed): that end is not sampled", side)
    slope = falling_slope_min(psi, c, psi_max, psi_min)
    if slope <= SLOPE_MIN:
        raise MeasureError(f"lock_range: the curve falls at {slope:.2f} a cycle between its extremes: "
                           "lock points there alternate, and the range is not its extremes")
    return {
        "inj_low_pct": finite("inj_low_pct", 100.0 * -c_min / (n - c_min)),
        "inj_high_pct": finite("inj_high_pct", 100.0 * c_max / (n - c_max)),
        "c_max": c_max, "c_min": c_min, "psi_max": psi_max, "psi_min": psi_min,
        "slope_min": slope,
    }


def measure(t, d, ref, vdd, t_on, free_window, n=N_DIV):
    """The whole reading of one run: f_free over free_window = (t0, t1) (injection off), the
    curve's samples after t_on and the lock range from them. Returns lock_range's dict with
    f_free (Hz) and the sample count."""
    f_free = frequency(t, d, *free_window)
    psi, c, need = prc_samples(t, d, ref, vdd, f_free, t_on, n)
    out = lock_range(psi, c, need, n)
    out.update(f_free=f_free, pulses=int(c.size))
    return out
