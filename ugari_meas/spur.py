"""Reference spur of a clock from its edge times.

The clock is sliced at a level (VDD/2 for the Ugari I output): x(t) = 1 from each rising
crossing r_k to the next falling crossing d_k, 0 otherwise (edge times as under Edge times
below). The derivative of x is
sum_k delta(t - r_k) - sum_k delta(t - d_k), so over n whole output cycles the spectrum of
the sliced clock is, exactly and for edges moved by any amount,

    X(f) = [ sum_k exp(-j 2 pi f r_k) - sum_k exp(-j 2 pi f d_k) ] / (j 2 pi f)

The carrier is f0 = 1/T, T the period of the least-squares grid r_k = a + k T, d_k = b + k T
(one period, one offset for each edge kind). The two spurs are at f0 - f0/N and f0 + f0/N,
N = DIVIDE output cycles per reference cycle (in lock, f0/N is the reference frequency and the
edge pattern repeats every N output cycles); each is read against the carrier:

    spur_lower = |X(f0 (1 - 1/N))| / |X(f0)|,   spur_upper = |X(f0 (1 + 1/N))| / |X(f0)|

in dBc (20 log10); the figure is the larger. n is a whole number of reference cycles' worth of
edges (a multiple of N), so an ideal grid of edges adds nothing at f0 (1 +/- 1/N): there is no
window leakage, whatever the period.

Known answer: edges moved by a phase modulation theta cos(2 pi f0 t / N + alpha) (peak theta
radians of the carrier, i.e. each edge theta / (2 pi f0) cos(...) late) give, to first order
in theta, |X(f0 (1 +/- 1/N))| / |X(f0)| = theta / 2, so 20 log10(theta / 2) dBc on each side
(-40 dBc is theta = 0.02 rad, a 3.98 ps peak edge shift at 800 MHz). The sides differ only
when rising and falling edges move differently (a duty-cycle pattern) on a duty cycle other
than 50 %. Amplitude modulation does not move the crossings and is not seen: this is the
spur of the clock's timing, which is what a sampler clocked by it sees.

Edge times. Each crossing of waveform.crossings (linear between the two bracketing samples)
is moved onto the cubic through those two samples and one more on either side, which follows
a curved edge sampled at ngspice's 25 ps steps far better than the straight line (on a sine at
800 MHz and steps of up to 25 ps, a 0.05 ps error becomes under 0.001 ps).

Numerical floor. Moving one edge by e moves X(f) by at most |e| (|d/dr exp(-j 2 pi f r) /
(j 2 pi f)| = 1). The resolution u_k of each edge time is estimated from the two quadratics
through the bracketing samples and the one before, or the one after: the larger of half the
distance between their crossings and the distance of the cubic's crossing from their mean
(large at kinks and where an edge falls between two samples), plus the printed resolution of
the samples, PRINT_REL x (|r_k| + |v| / slope) (ngspice prints 10 significant digits with
numdgt=10, as the sign-off runs do). The floor is the bound

    floor = sum over all 2 n edges of u_k / |X(f0)|

(for a 50 % clock, 2 pi f0 times the mean u_k: about -55 dBc at 800 MHz for a mean u_k of
0.35 ps, which is what the buffered tap of one ugari_ring showed in a transistor run at tt
with ngspice's steps at their 25 ps maximum and edges about 100 ps long). Where both spurs read at or below it, the reading is
the floor and is marked as such (SpurReading.at_floor); the spur is then only known to lie
below it.

Every function raises MeasureError on input it cannot judge.
"""
import math
from typing import NamedTuple

import numpy as np

from . import MeasureError
from .waveform import crossings

DIVIDE = 8
PRINT_REL = 5e-10     # half a unit in the 10th significant digit
MIN_PATTERNS = 2      # whole reference cycles of edges needed at the least
BISECTIONS = 60
RESOLVED = 0.5        # side slopes under this fraction of the bracket's: the edge is not resolved


class SpurReading(NamedTuple):
    dbc: float         # the figure: the larger spur, or the floor where both are below it
    lower_dbc: float   # spur at f0 (1 - 1/N), as computed (may be below the floor)
    upper_dbc: float   # spur at f0 (1 + 1/N), as computed
    floor_dbc: float
    at_floor: bool
    edges: int         # rising edges used (as many falling ones)
    f0_hz: float

    def note(self, name="ref_spur_dbc"):
        """A words line (no ` = `) for a reading at the floor; '' otherwise."""
        if not self.at_floor:
            return ""
        return (f"{name} is the floor of the edge-time measurement, not a measured spur: both spurs "
                f"lie at or below the {self.floor_dbc:.1f} dBc that the edge times resolve")


def dbc(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"a spur ratio of {ratio!r} has no dBc value")
    return 20.0 * math.log10(ratio)


def larger_side(lower, upper):
    """The larger of the two spurs (any unit in which larger is worse)."""
    return max(lower, upper)


def _check_samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("spur: time and value must be equal one-dimensional arrays")
    if t.size < 3:
        raise MeasureError(f"spur: {t.size} samples; three or more are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("spur: the waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("spur: time goes backwards")
    if not t[-1] > t[0]:
        raise MeasureError("spur: the waveform spans no time")
    return t, v


def _root(u0, b, c, d, h, h1=None):
    """The root in [0, h] of u0 + b x + c x (x - h) + d (x + h1) x (x - h), where
    u0 < 0 <= u0 + b h (bisection; the polynomial takes those values at 0 and h)."""
    h1 = 0.0 if h1 is None else h1
    lo = np.zeros_like(h)
    hi = h.copy()
    for _ in range(BISECTIONS):
        mid = 0.5 * (lo + hi)
        neg = u0 + b * mid + c * mid * (mid - h) + d * (mid + h1) * mid * (mid - h) < 0
        lo = np.where(neg, mid, lo)
        hi = np.where(neg, hi, mid)
    return 0.5 * (lo + hi)


def edge_times(t, v, level, rising=True):
    """Crossings of level (rising or falling) and their resolution, seconds: the linear
    crossings of ugari_meas.waveform.crossings moved onto the cubic through the four samples
    around each (the two bracketing ones and one on either side); the resolution u_k is the
    larger of the two quadratics' half-distance and the cubic's distance from their mean, plus
    the samples' printed resolution (module docstring). Where a side sample is missing, the
    one quadratic is used and its whole correction is the resolution; with neither, the linear
    crossing and the bracket's width."""
    t, v = _check_samples(t, v)
    times = crossings(t, v, level, rising)
    u = (v - level) if rising else (level - v)
    idx = np.nonzero((u[:-1] < 0) & (u[1:] >= 0))[0]
    if idx.size != times.size:
        raise MeasureError("spur: the crossings do not match their samples")
    h = t[idx + 1] - t[idx]
    jump = h <= 0                       # a step within one time point: the crossing is that time
    hz = np.where(jump, 0.0, h)
    b = (u[idx + 1] - u[idx]) / np.where(jump, 1.0, h)
    x_lin = times - t[idx]
    quads = []
    for side in (-1, 2):                # second divided differences with the sample before / after
        j = np.clip(idx + side, 0, t.size - 1)
        hj = (t[idx] - t[j]) if side < 0 else (t[j] - t[idx + 1])
        ok = (idx + side >= 0) & (idx + side < t.size) & ~jump & (hj > 0)
        hs = np.where(ok, hj, 1.0)
        if side < 0:
            c = (b - (u[idx] - u[j]) / hs) / np.where(ok, h + hj, 1.0)
        else:
            c = ((u[j] - u[idx + 1]) / hs - b) / np.where(ok, h + hj, 1.0)
        quads.append((ok, np.where(ok, c, 0.0), np.where(ok, hj, 0.0)))
    (ok1, c1, h1), (ok2, c2, h2) = quads
    zero = np.zeros_like(hz)
    q1 = _root(u[idx], b, c1, zero, hz) - x_lin
    q2 = _root(u[idx], b, c2, zero, hz) - x_lin
    both = ok1 & ok2
    # the cubic through all four samples: the left quadratic plus d3 (x + h1) x (x - h)
    d3 = np.where(both, (c2 - c1) / np.where(both, h1 + h + h2, 1.0), 0.0)
    q3 = _root(u[idx], b, c1, d3, hz, h1) - x_lin
    shift = np.where(both, q3, np.where(ok1, q1, np.where(ok2, q2, 0.0)))
    spread = np.where(both, np.maximum(0.5 * np.abs(q1 - q2), np.abs(q3 - 0.5 * (q1 + q2))),
                      np.where(ok1 | ok2, np.abs(shift), h))
    # an edge steeper than the samples resolve: the slopes beside the bracket fall under
    # RESOLVED of its own, and the crossing may lie anywhere in the bracket
    side_slope = np.zeros_like(hz)
    for ok, j, hj in ((ok1, idx - 1, h1), (ok2, idx + 2, h2)):
        j = np.clip(j, 0, t.size - 1)
        step = np.where(j < idx, u[idx] - u[j], u[j] - u[idx + 1])
        side_slope = np.maximum(side_slope, np.where(ok, np.abs(step) / np.where(ok, hj, 1.0), 0.0))
    ratio = side_slope / np.where(jump, 1.0, np.abs(b))
    spread = spread + 0.5 * h * np.clip(1.0 - ratio / RESOLVED, 0.0, 1.0)
    swing = np.maximum(np.abs(v[idx]), np.abs(v[idx + 1]))
    printed = PRINT_REL * (np.abs(times) + swing / np.where(jump, np.inf, np.abs(b)))
    shift = np.where(jump, 0.0, shift)
    spread = np.where(jump, 0.0, spread)
    return times + shift, spread + printed


def line(rise, fall, f, origin):
    """X(f) of the sliced clock from its edge times (module docstring), times from origin."""
    w = -2j * np.pi * f
    return (np.sum(np.exp(w * (rise - origin))) - np.sum(np.exp(w * (fall - origin)))) / (2j * np.pi * f)


def ref_spur(t, v, level, t0, t_ref, cycles, divide=DIVIDE):
    """Spurs at one reference offset of the clock v (sliced at level) over the window
    [t0, t0 + cycles t_ref), from its edge times (module docstring). The window must hold
    divide x cycles rising and as many falling edges, one less of either where an edge sits on
    the window's boundary (then one reference cycle's worth fewer edges is used). Returns a
    SpurReading."""
    t, v = _check_samples(t, v)
    for name, value in (("level", level), ("t0", t0), ("t_ref", t_ref)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"spur: {name} is not a finite number")
    if t_ref <= 0 or int(cycles) != cycles or cycles < MIN_PATTERNS + 1 or divide < 2:
        raise MeasureError(f"spur: a window of {cycles} cycles of {t_ref!r} s (divide {divide}) can't be judged")
    t1 = t0 + cycles * t_ref
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasureError("spur: the window lies outside the waveform")
    rise, r_u = edge_times(t, v, level, rising=True)
    fall, f_u = edge_times(t, v, level, rising=False)
    r_in = (rise >= t0) & (rise < t1)
    f_in = (fall >= t0) & (fall < t1)
    expected = divide * int(cycles)
    nr, nf = int(r_in.sum()), int(f_in.sum())
    if abs(nr - expected) > 1 or abs(nf - expected) > 1:
        raise MeasureError(f"spur: the window of {cycles} reference cycles holds {nr} rising and {nf} falling "
                           f"edges; a clock at {divide} x REF has {expected} of each")
    n = min(nr, nf) // divide * divide
    if n < MIN_PATTERNS * divide:
        raise MeasureError(f"spur: {n} edges of each kind in the window, {MIN_PATTERNS * divide} needed")
    rise, r_u = (a[r_in][:n] for a in (rise, r_u))
    fall, f_u = (a[f_in][:n] for a in (fall, f_u))
    kind = np.concatenate([np.zeros(n), np.ones(n)])[np.argsort(np.concatenate([rise, fall]), kind="stable")]
    if np.any(np.diff(kind) == 0):
        raise MeasureError("spur: rising and falling edges do not alternate (a glitch or a second crossing)")
    k = np.arange(n, dtype=float)
    origin = rise[0]
    design = np.zeros((2 * n, 3))
    design[:n, 0] = 1.0
    design[n:, 1] = 1.0
    design[:, 2] = np.concatenate([k, k])
    fit = np.linalg.lstsq(design, np.concatenate([rise, fall]) - origin, rcond=None)[0]
    period = float(fit[2])
    gaps = np.diff(rise)
    if not period > 0 or np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        raise MeasureError("spur: the rising edges do not follow one period (missing or extra edges)")
    f0 = 1.0 / period
    carrier = abs(line(rise, fall, f0, origin))
    if not carrier > 0:
        raise MeasureError("spur: no carrier")
    lower = abs(line(rise, fall, f0 * (1 - 1 / divide), origin)) / carrier
    upper = abs(line(rise, fall, f0 * (1 + 1 / divide), origin)) / carrier
    floor = (np.sum(r_u) + np.sum(f_u)) / carrier
    floor_dbc = dbc(floor)
    worst = larger_side(lower, upper)
    side_dbc = [dbc(x) if x > 0 else -math.inf for x in (lower, upper)]
    at_floor = worst <= floor
    return SpurReading(dbc=floor_dbc if at_floor else dbc(worst), lower_dbc=side_dbc[0], upper_dbc=side_dbc[1],
                       floor_dbc=floor_dbc, at_floor=bool(at_floor), edges=n, f0_hz=f0)
