"""The bias cell's wake after a standby, read from one record of the model bench's wake deck
(benches/model.py, step 9: ugari_bias with both rings' sinks on VBNR and the charge pump on CPB,
EN from a source, the pump's UP and DN pulsed in turn into a source at VCTRL).

The model (model/model_run.py wake_lines) takes from these readings, for the time since EN
rose, the rings' sink current against its steady value and the pump's up and down currents
against theirs.

  en_edges        EN's falls and rises (s) at half the supply
  window_means    the mean of a record over each window [t0, t1)
  pulse_windows   the reading windows of a pulse train: the middle of each pulse
  steady          the sink current and the pump's up and down currents of the steady state:
                  their last readings before EN falls (the operating point with EN high)
  wake_profile    the record after EN's last rise: the sink current's deficit (1 - I / I0)
                  on the record's own points and the pump's up and down ratios (I / I0) at the
                  middle of each of their pulses after the rise
  settle_after    the time after EN's rise from which the sink current's deficit stays within
                  a tolerance to the record's end (None where it never does)
  resample        a profile on a grid of times since the rise, for the model's PWL

Each function raises MeasureError on input it can't judge (missing or non-finite samples,
time going back, no EN edge where one is needed, a steady value of zero or of the wrong
sign, a pulse window with no sample), so that a bench that can't measure fails.
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, signal_arrays


def en_edges(t, en, vdd):
    """(falls, rises): EN's crossings of vdd/2, each an array of times (s)."""
    t, en = signal_arrays(t, en, "en_edges", rising=False)
    if not vdd > 0:
        raise MeasureError("en_edges: the supply must be positive")
    return crossings(t, en, 0.5 * vdd, rising=False), crossings(t, en, 0.5 * vdd, rising=True)


def window_means(t, v, windows):
    """The mean of v over each window [t0, t1) (trapezoid over the record's points in it, the
    window's ends interpolated), as an array."""
    t, v = signal_arrays(t, v, "window_means", rising=False)
    out = []
    for t0, t1 in windows:
        if not t1 > t0:
            raise MeasureError(f"window_means: the window [{t0:.4g}, {t1:.4g}) is empty")
        if t0 < t[0] or t1 > t[-1]:
            raise MeasureError(f"window_means: the window [{t0:.4g}, {t1:.4g}) lies outside the record")
        inner = (t > t0) & (t < t1)
        if not np.any(inner):
            raise MeasureError(f"window_means: no sample inside [{t0:.4g}, {t1:.4g})")
        tt = np.concatenate(([t0], t[inner], [t1]))
        vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
        out.append(np.trapezoid(vv, tt) / (t1 - t0))
    return np.array(out)


def pulse_windows(first, period, width, t_end, margin):
    """Reading windows of a pulse train whose pulses start at first + k period and last width
    (s): [start + margin, start + width - margin) for each pulse that ends by t_end."""
    if not (period > 0 and width > 0 and 0 <= margin and 2 * margin < width <= period):
        raise MeasureError("pulse_windows: the pulses need period >= width > 2 margin >= 0")
    starts = first + period * np.arange(int(np.floor((t_end - first - width) / period)) + 1)
    return [(s + margin, s + width - margin) for s in starts if s + width <= t_end]


def _ratio_ok(name, value):
    if not np.isfinite(value) or value == 0.0:
        raise MeasureError(f"the steady {name} is {value!r}: nothing to compare the wake with")
    return float(value)


def steady(t, i_sink, i_cp, t_fall, up_windows, dn_windows, sink_span):
    """(I_sink0, I_up0, I_dn0): the sink current's mean over sink_span seconds before t_fall
    (the last time before EN starts to fall) and the pump's current over the last up and down
    reading windows that end before t_fall. The up current must be positive (into the source
    at VCTRL) and the down current negative."""
    i_s = float(window_means(t, i_sink, [(t_fall - sink_span, t_fall)])[0])
    up = [w for w in up_windows if w[1] <= t_fall]
    dn = [w for w in dn_windows if w[1] <= t_fall]
    if not up or not dn:
        raise MeasureError("steady: no up or no down pulse before EN falls")
    i_up = float(window_means(t, i_cp, [up[-1]])[0])
    i_dn = float(window_means(t, i_cp, [dn[-1]])[0])
    _ratio_ok("sink current", i_s)
    if not i_up > 0:
        raise MeasureError(f"steady: the pump's up current is {i_up:.4g} A, not into VCTRL: UP and DN swapped?")
    if not i_dn < 0:
        raise MeasureError(f"steady: the pump's down current is {i_dn:.4g} A, not out of VCTRL: UP and DN swapped?")
    return i_s, i_up, i_dn


def wake_profile(t, i_sink, i_cp, t_rise, ref, up_windows, dn_windows):
    """The wake after EN's rise at t_rise against the steady values ref = (I_sink0, I_up0,
    I_dn0): a dict of arrays: t_s and deficit (the record's points from t_rise on: times since
    the rise, 1 - I_sink / I_sink0: 0 steady, 1 for no current), t_up and c_up, t_dn and c_dn
    (the middle of each up or down reading window after the rise, since the rise, and the
    window's mean current over the steady one)."""
    t, i_sink = signal_arrays(t, i_sink, "wake_profile", rising=False)
    _, i_cp = signal_arrays(t, i_cp, "wake_profile", rising=False)
    i_s0, i_up0, i_dn0 = (_ratio_ok(n, v) for n, v in zip(("sink current", "up current", "down current"), ref))
    after = t >= t_rise
    if np.count_nonzero(after) < 3:
        raise MeasureError("wake_profile: the record holds fewer than three samples after EN rose")
    up = [w for w in up_windows if w[0] >= t_rise and w[1] <= t[-1]]
    dn = [w for w in dn_windows if w[0] >= t_rise and w[1] <= t[-1]]
    if not up or not dn:
        raise MeasureError("wake_profile: no up or no down pulse after EN rose")
    mid = lambda ws: np.array([0.5 * (a + b) for a, b in ws]) - t_rise  # noqa: E731
    return {"t_s": t[after] - t_rise, "deficit": 1.0 - i_sink[after] / i_s0,
            "t_up": mid(up), "c_up": window_means(t, i_cp, up) / i_up0,
            "t_dn": mid(dn), "c_dn": window_means(t, i_cp, dn) / i_dn0}


def settle_after(t_s, deficit, tol):
    """Seconds after the rise from which |deficit| stays within tol to the record's end, or
    None where it is outside tol at the end."""
    t_s = np.asarray(t_s, dtype=float)
    d = np.asarray(deficit, dtype=float)
    if t_s.ndim != 1 or t_s.shape != d.shape or t_s.size < 2 or not np.all(np.isfinite(d)):
        raise MeasureError("settle_after: times and deficits must be equal finite 1-D arrays")
    if not tol > 0:
        raise MeasureError("settle_after: the tolerance must be positive")
    out = np.nonzero(np.abs(d) > tol)[0]
    if out.size and out[-1] == d.size - 1:
        return None
    return float(t_s[out[-1] + 1]) if out.size else float(t_s[0])


def resample(t_src, v_src, grid):
    """v_src (at times t_src since the rise) on the grid: linear between samples, the first
    sample's value before it and the last's after it."""
    t_src = np.asarray(t_src, dtype=float)
    v_src = np.asarray(v_src, dtype=float)
    if t_src.ndim != 1 or t_src.shape != v_src.shape or t_src.size < 1:
        raise MeasureError("resample: times and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(t_src)) and np.all(np.isfinite(v_src))) or np.any(np.diff(t_src) < 0):
        raise MeasureError("resample: the samples must be finite, in time order")
    return np.interp(np.asarray(grid, dtype=float), t_src, v_src)
