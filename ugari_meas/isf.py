"""The impulse sensitivity function (ISF) of a ring from charge kicks, and the phase noise of a
cyclostationary noise current through it.

Kicks (bench `jitter`, benches/jitter_isf.sp): one transient of two identical rings on one
bias, the main ring kicked by short current pulses of charge dq into one tap, the replica ring
never kicked. At every zero crossing of the replica's differential tap the delay of the main
ring's matching crossing is read (main minus replica). Between two kicks the delay holds still
once the ring has settled; a kick's phase shift is

    dphi = -2 pi (d_after - d_before) / T            (rad; positive: the main ring advanced)

with d_before the mean delay over the last cycle before the kick and d_after the mean over the
last cycle before the next one. Numerical drift of the delay between the two rings (the same
circuit, solved in one matrix, drifts by about 1e-6 of a period a cycle) is read over a
kick-free window before the first kick and taken out as a straight line. The kick's phase x
(rad, [0, 2 pi)) is the time of its charge's centre after the replica's last rising zero
crossing of the kicked tap's differential, times 2 pi / T.

Normalised as in "A General Theory of Phase Noise in Electrical Oscillators" (A. Hajimiri and
T. H. Lee), section III: Gamma(x) = dphi q_max / dq, q_max = C_tap V_swing (the tap's
capacitance times its peak-to-peak swing). The phase noise only takes dphi / dq = Gamma / q_max,
so q_max scales the printed Gamma and nothing else.

Gamma is fitted by a Fourier series (fourier_fit), from which Gamma_rms (its rms over a cycle)
and Gamma_dc (its mean) are read. Noise (ibid., sections IV and V; cyclostationary sources,
section VI): a noise current i(t) = alpha(x) n(t) into the tap, its spectral density S(f, x)
(single-sided, A^2/Hz) read by .noise at several points x of the cycle. Its phase, single-sided
(rad^2/Hz):

    white:   S_phi(f) = mean_x[ g(x)^2 S_w(f, x) ] / (2 pi f)^2
    flicker: S_phi(f) = ( mean_x[ g(x) sqrt(S_fl(f, x)) ] )^2 / (2 pi f)^2

with g = dphi/dq (rad/C); that is Gamma_eff = Gamma alpha, and L(f) = S_phi(f) / 2 gives
Hajimiri's  L = Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 dw^2)  for a stationary white source.
The flicker form holds for each device's noise on its own (devices are independent: their
terms add).

Every function raises MeasureError on input it can't judge (missing, garbled, too few kicks or
crossings, a kick that did not settle).
"""
import math

import numpy as np

from . import MeasureError
from .waveform import signal_arrays

HARMONICS = 6          # Fourier terms of the fitted ISF (needs 2 H + 3 kicks or more)


def zero_crossings(t, d):
    """(times, directions) of every zero crossing of d (both edges, +1 rising, -1 falling), by
    linear interpolation between samples."""
    t, d = signal_arrays(t, d, "zero_crossings")
    up = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    dn = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    idx = np.concatenate([up, dn])
    sign = np.concatenate([np.ones(up.size), -np.ones(dn.size)])
    order = np.argsort(idx)
    idx, sign = idx[order], sign[order]
    frac = -d[idx] / (d[idx + 1] - d[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx]), sign


def delays(t, d_main, d_ref):
    """(t_ref, delay, direction) at each crossing of the reference ring: the delay (s) of the
    main ring's crossing of the same direction nearest it. Fails where the two rings are not
    within a quarter period of each other (they must be twins)."""
    tr, sr = zero_crossings(t, d_ref)
    tm, sm = zero_crossings(t, d_main)
    if tr.size < 6 or tm.size < 6:
        raise MeasureError(f"delays: too few zero crossings (reference {tr.size}, main {tm.size}): "
                           "the rings did not oscillate")
    period = 2.0 * float(np.median(np.diff(tr)))
    out = np.empty(tr.size)
    for k, (t0, s0) in enumerate(zip(tr, sr)):
        same = tm[sm == s0]
        j = int(np.argmin(np.abs(same - t0)))
        out[k] = same[j] - t0
    if np.any(np.abs(out) > 0.25 * period):
        raise MeasureError(f"delays: the main ring is {np.max(np.abs(out)) / period:.2f} of a period "
                           "from the reference ring: they are not twins")
    return tr, out, sr, period


def kick_shifts(t, d_main, d_ref, kicks, drift_from, settle_cycles=1.5):
    """The phase shift of each kick.

    kicks: [(t_start, t_end, dq), ...] in time order (s, s, C); drift_from: the start of the
    kick-free window (before the first kick) over which the two rings' drift is read.
    Returns a dict of arrays: x (rad, [0, 2 pi)), dphi (rad, positive = advance), dq, and
    settle (the change of the delay between the last two cycles before the next kick, as a
    fraction of the rms of the kicks' shifts), with the period (s) and the drift (s/s)."""
    kicks = [tuple(float(v) for v in k) for k in kicks]
    if len(kicks) < 1:
        raise MeasureError("kick_shifts: no kicks")
    for k, (a, b, q) in enumerate(kicks):
        if not (b > a) or q == 0 or not math.isfinite(q):
            raise MeasureError(f"kick_shifts: kick {k} is garbled ({a}, {b}, {q})")
        if k and a < kicks[k - 1][1]:
            raise MeasureError("kick_shifts: the kicks are not in time order")
    tr, dl, sr, period = delays(t, d_main, d_ref)
    first = kicks[0][0]
    free = (tr >= drift_from) & (tr < first)
    if np.count_nonzero(free) < 6:
        raise MeasureError(f"kick_shifts: {np.count_nonzero(free)} crossings in the kick-free window "
                           "before the first kick, six or more needed")
    drift = float(np.polyfit(tr[free], dl[free], 1)[0])
    dl = dl - drift * (tr - tr[free][0])
    rising = tr[sr > 0]
    x, dphi, dq, settle = [], [], [], []
    for k, (a, b, q) in enumerate(kicks):
        nxt = kicks[k + 1][0] if k + 1 < len(kicks) else float(t[-1])
        before = (tr >= a - period) & (tr < a)
        after = (tr >= nxt - period) & (tr < nxt)
        early = (tr >= nxt - 2 * period) & (tr < nxt - period)
        if nxt - period < b + settle_cycles * period:
            raise MeasureError(f"kick {k} at {a * 1e9:.3f} ns: the next kick follows before the ring "
                               f"has settled ({(nxt - b) / period:.2f} periods)")
        if k and a - period < kicks[k - 1][1]:
            raise MeasureError(f"kick {k}: no cycle between it and the kick before")
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2 or np.count_nonzero(early) < 2:
            raise MeasureError(f"kick {k} at {a * 1e9:.3f} ns: too few crossings around it "
                               "(the run ends too soon after it?)")
        shift = float(np.mean(dl[after]) - np.mean(dl[before]))
        centre = 0.5 * (a + b)
        prior = rising[rising <= centre]
        if prior.size == 0:
            raise MeasureError(f"kick {k}: no rising crossing of the reference before it")
        x.append(2.0 * math.pi * (((centre - prior[-1]) / period) % 1.0))
        dphi.append(-2.0 * math.pi * shift / period)
        dq.append(q)
        late_change = float(np.mean(dl[after]) - np.mean(dl[early]))
        settle.append(abs(late_change))
    dphi = np.array(dphi)
    scale = float(np.sqrt(np.mean(dphi ** 2))) * period / (2.0 * math.pi)
    return {"x": np.array(x), "dphi": dphi, "dq": np.array(dq),
            "settle": np.array(settle) / max(scale, 1e-30), "period": period, "drift": drift}


def fourier_fit(x, y, harmonics=HARMONICS):
    """Least-squares Fourier series of y(x) (x in rad): (a0, a[1..H], b[1..H]) with
    y ~ a0 + sum a_n cos(n x) + b_n sin(n x). Needs 2 H + 3 samples or more."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("fourier_fit: x and y must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("fourier_fit: nan or inf in the samples")
    if x.size < 2 * harmonics + 3:
        raise MeasureError(f"fourier_fit: {x.size} samples for {harmonics} harmonics, "
                           f"{2 * harmonics + 3} or more needed")
    # the samples must cover the cycle: no gap wider than a quarter of it
    xs = np.sort(np.mod(x, 2 * math.pi))
    gaps = np.diff(np.concatenate([xs, [xs[0] + 2 * math.pi]]))
    if gaps.max() > 0.5 * math.pi:
        raise MeasureError(f"fourier_fit: the samples leave a gap of {math.degrees(gaps.max()):.0f} "
                           "degrees of the cycle")
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), y, rcond=None)
    return float(coef[0]), coef[1::2].copy(), coef[2::2].copy()


def fourier_eval(fit, x):
    a0, a, b = fit
    x = np.asarray(x, dtype=float)
    out = np.full_like(x, a0)
    for n in range(1, len(a) + 1):
        out = out + a[n - 1] * np.cos(n * x) + b[n - 1] * np.sin(n * x)
    return out


def fourier_rms_dc(fit):
    """(rms over a cycle, mean) of a Fourier series."""
    a0, a, b = fit
    return float(math.sqrt(a0 ** 2 + 0.5 * float(np.sum(a ** 2 + b ** 2)))), float(a0)


def isf(shifts, q_max, harmonics=HARMONICS):
    """The ISF of the kicks of kick_shifts: its Fourier fit (of Gamma = dphi q_max / dq),
    gamma_rms, gamma_dc, and the samples."""
    if not (q_max > 0 and math.isfinite(q_max)):
        raise MeasureError(f"isf: q_max must be a positive number ({q_max})")
    gamma = shifts["dphi"] * q_max / shifts["dq"]
    fit = fourier_fit(shifts["x"], gamma, harmonics)
    rms, dc = fourier_rms_dc(fit)
    return {"fit": fit, "gamma_rms": rms, "gamma_dc": dc, "x": shifts["x"], "gamma": gamma}


def check_sign(fit):
    """A positive charge into a tap advances the ring's phase while that tap rises (x near 0)
    and delays it while it falls (x near pi). Fails when the fitted ISF's peak is not within
    90 degrees of x = 0 or its trough not within 90 degrees of pi: a swapped kick, tap or
    phase sign. Returns (x of the peak, x of the trough) in rad."""
    grid = np.linspace(0.0, 2 * math.pi, 721)[:-1]
    g = fourier_eval(fit, grid)
    xp, xt = grid[int(np.argmax(g))], grid[int(np.argmin(g))]
    dist = lambda a, b: abs((a - b + math.pi) % (2 * math.pi) - math.pi)  # noqa: E731
    if dist(xp, 0.0) > 0.5 * math.pi or dist(xt, math.pi) > 0.5 * math.pi or g.max() <= 0:
        raise MeasureError(f"the ISF peaks at {math.degrees(xp):.0f} deg and dips at "
                           f"{math.degrees(xt):.0f} deg of the tap's cycle (0 = its rising zero "
                           "crossing): a positive kick must advance a rising tap; the kick's, "
                           "tap's or phase's sign is swapped")
    return float(xp), float(xt)


def check_linearity(fit, q_max, shifts):
    """Kicks of other sizes or signs against the fitted ISF at their phases: the largest
    difference of their Gamma from the fit, as a fraction of the fit's peak magnitude."""
    gamma = shifts["dphi"] * q_max / shifts["dq"]
    grid = np.linspace(0.0, 2 * math.pi, 721)
    peak = float(np.max(np.abs(fourier_eval(fit, grid))))
    if not peak > 0:
        raise MeasureError("check_linearity: the fitted ISF is zero")
    return float(np.max(np.abs(gamma - fourier_eval(fit, shifts["x"])))) / peak


def periodic_interp(x_pts, values, x):
    """Values (rows: points x_pts in [0, 2 pi), any columns) interpolated periodically at x."""
    x_pts = np.asarray(x_pts, dtype=float)
    values = np.asarray(values, dtype=float)
    if x_pts.ndim != 1 or values.shape[0] != x_pts.size or x_pts.size < 2:
        raise MeasureError("periodic_interp: one value row a point, two or more points")
    order = np.argsort(x_pts)
    xp = np.concatenate([x_pts[order] - 2 * math.pi, x_pts[order], x_pts[order] + 2 * math.pi])
    vp = np.concatenate([values[order]] * 3, axis=0)
    x = np.mod(np.asarray(x, dtype=float), 2 * math.pi)
    if values.ndim == 1:
        return np.interp(x, xp, vp)
    return np.column_stack([np.interp(x, xp, vp[:, j]) for j in range(values.shape[1])])


GRID = 720


def _check_noise(x_pts, s):
    s = np.asarray(s, dtype=float)
    if s.ndim != 2 or s.shape[0] != len(x_pts) or s.shape[1] < 1:
        raise MeasureError("noise: one spectrum row a point of the cycle")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("noise: a spectral density is negative, nan or inf")
    return s


def white_phase(fit, q_max, x_pts, s_w, f):
    """Single-sided phase spectrum (rad^2/Hz) at frequencies f of a white, cyclostationary
    noise current into the tap: s_w[j, k] (A^2/Hz) at cycle point x_pts[j] and frequency f[k]."""
    s_w = _check_noise(x_pts, s_w)
    f = np.asarray(f, dtype=float)
    grid = np.linspace(0.0, 2 * math.pi, GRID, endpoint=False)
    g = fourier_eval(fit, grid) / q_max
    s = periodic_interp(x_pts, s_w, grid)
    if s.ndim == 1:
        s = s[:, None]
    return np.mean(g[:, None] ** 2 * s, axis=0) / (2 * math.pi * f) ** 2


def flicker_phase(fit, q_max, x_pts, s_fl, f):
    """Single-sided phase spectrum (rad^2/Hz) of one device's flicker noise current into the
    tap, s_fl[j, k] (A^2/Hz) at cycle point x_pts[j] and frequency f[k]: its modulation
    alpha(x) = sqrt(s_fl(x)) weighted by the ISF, then averaged over the cycle."""
    s_fl = _check_noise(x_pts, s_fl)
    f = np.asarray(f, dtype=float)
    grid = np.linspace(0.0, 2 * math.pi, GRID, endpoint=False)
    g = fourier_eval(fit, grid) / q_max
    a = periodic_interp(x_pts, np.sqrt(s_fl), grid)
    if a.ndim == 1:
        a = a[:, None]
    return np.mean(g[:, None] * a, axis=0) ** 2 / (2 * math.pi * f) ** 2
