"""Block figures that the loop model takes its parameters from, and the lock time of a phase
record of the model.

Each function reads waveforms of one run (arrays of time and value) and raises MeasureError on
input it can't judge (missing, non-finite, too short, time going back, no edge where one is
needed), so that a bench that can't measure fails instead of printing a figure.

  pulse_widths      width of each high pulse of a signal at a threshold (rising to the next
                    falling crossing), for the pulses that start inside a window
  pulse_width       mean of those widths (s), at least `least` of them
  edge_delays       for each rising edge of an output, the time since the latest rising edge
                    of its clock at or before it (the clock edge that launched it)
  divider_delay     mean of those delays (s) over the output edges after a start-up time
  cycle_charges     the charge of a current record inside windows [t_k, t_k + period)
  pump_gain         least-squares slope of net charge per reference cycle against the
                    REF-FB offset (A: the effective charge-pump current) and the charge at zero
                    offset (C)
  filter_values     R, C1, C2 of a passive second-order filter (R + C1 in series, C2 across)
                    from its admittance at a low and a high frequency
  settle_time       time after which an error record stays within a tolerance until its end
  worst             the largest of named values and its name
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, finite, signal_arrays


def _record(t, v, what, least=3):
    """t and v checked (waveform.signal_arrays): time may hold a point twice, not go back."""
    return signal_arrays(t, v, what, least, rising=False)


def pulse_widths(t, v, level, t0=-np.inf, t1=np.inf):
    """Widths (s) of the high pulses of v that rise through level inside [t0, t1]."""
    t, v = _record(t, v, "pulse_widths")
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    widths = []
    for r in up[(up >= t0) & (up <= t1)]:
        after = down[down > r]
        if after.size:
            widths.append(after[0] - r)
    return np.array(widths)


def pulse_width(t, v, level, t0=-np.inf, t1=np.inf, least=2):
    w = pulse_widths(t, v, level, t0, t1)
    if w.size < least:
        raise MeasureError(f"pulse_width: {w.size} whole pulses in the window, {least} needed")
    return finite("pulse width", float(np.mean(w)))


def edge_delays(t, clk, out, level, t0=-np.inf):
    """Delay (s) of each rising edge of out after t0 from the latest rising clock edge at or
    before it."""
    t, clk = _record(t, clk, "edge_delays")
    _, out = _record(t, out, "edge_delays")
    ck = crossings(t, clk, level, rising=True)
    oe = crossings(t, out, level, rising=True)
    oe = oe[oe > t0]
    delays = []
    for e in oe:
        before = ck[ck <= e]
        if before.size:
            delays.append(e - before[-1])
    return np.array(delays)


def divider_delay(t, clk, out, level, t0=-np.inf, least=2):
    d = edge_delays(t, clk, out, level, t0)
    if d.size < least:
        raise MeasureError(f"divider_delay: {d.size} output edges after {t0:.3g} s with a clock edge "
                           f"before them, {least} needed")
    return finite("divider delay", float(np.mean(d)))


def cycle_charges(t, i, starts, period):
    """Charge (C) of the current i inside [s, s + period) for each start s."""
    t, i = _record(t, i, "cycle_charges")
    if not period > 0:
        raise MeasureError("cycle_charges: the period must be positive")
    out = []
    for s in np.asarray(starts, dtype=float):
        if s < t[0] or s + period > t[-1]:
            raise MeasureError(f"cycle_charges: window at {s:.4g} s is outside the record")
        sel = (t > s) & (t < s + period)
        tt = np.concatenate([[s], t[sel], [s + period]])
        ii = np.interp(tt, t, i)
        out.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return np.array(out)


def pump_gain(offsets, charges):
    """Least-squares line through (offset s, charge C): slope (A) and charge at zero (C).
    Offsets must span both signs."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.size < 3 or x.shape != q.shape:
        raise MeasureError("pump_gain: three or more (offset, charge) pairs of equal count needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("pump_gain: non-finite offset or charge")
    if not (np.min(x) < 0 < np.max(x)):
        raise MeasureError("pump_gain: the offsets must lie on both sides of zero")
    slope, q0 = np.polyfit(x, q, 1)
    return finite("pump gain", float(slope)), finite("zero-offset charge", float(q0))


def filter_values(f_low, y_low, f_high, y_high):
    """R (ohm), C1, C2 (F) of Y(s) = s C2 + s C1 / (1 + s R C1) from the admittance at f_low
    (where s R C1 << 1: Im Y / w = C1 + C2) and at f_high (where s R C1 >> 1:
    Y = 1/R + s C2, to first order in 1/(w R C1))."""
    if not (0 < f_low < f_high):
        raise MeasureError("filter_values: need 0 < f_low < f_high")
    y_low, y_high = complex(y_low), complex(y_high)
    w_lo, w_hi = 2 * np.pi * f_low, 2 * np.pi * f_high
    c_tot = y_low.imag / w_lo
    if not (c_tot > 0 and y_high.real > 0 and y_high.imag > 0):
        raise MeasureError("filter_values: the admittance is not that of an R-C filter")
    r = 1.0 / y_high.real
    c1 = c_tot
    c2 = 0.0
    # Im Y(w_hi)/w_hi = C2 + C1 / (1 + (w R C1)^2), with C1 = C_tot - C2: a few fixed-point steps
    for _ in range(50):
        c2 = y_high.imag / w_hi - c1 / (1 + (w_hi * r * c1) ** 2)
        c1 = c_tot - c2
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("filter_values: C1 or C2 came out non-positive")
    return finite("R", float(r)), finite("C1", float(c1)), finite("C2", float(c2))


def settle_time(t, err, tol, t_start=0.0, hold=0.0):
    """Time (s, from t_start) after which |err| stays within tol to the end of the record.
    The record must go on for at least `hold` after that time, and must end within tol."""
    t, err = _record(t, err, "settle_time", least=2)
    if not tol > 0:
        raise MeasureError("settle_time: the tolerance must be positive")
    sel = t >= t_start
    t, err = t[sel], err[sel]
    if t.size < 2:
        raise MeasureError("settle_time: the record holds fewer than two samples after the start")
    out = np.nonzero(np.abs(err) > tol)[0]
    if out.size and out[-1] == t.size - 1:
        raise MeasureError(f"settle_time: the error is outside {tol} at the end of the record")
    if not out.size:
        t_in = t[0]
    else:
        k = out[-1]
        # interpolate the crossing of the tolerance between the last sample outside and the next
        e0, e1 = abs(err[k]), abs(err[k + 1])
        frac = (e0 - tol) / (e0 - e1) if e0 != e1 else 1.0
        t_in = t[k] + frac * (t[k + 1] - t[k])
    if t[-1] - t_in < hold:
        raise MeasureError(f"settle_time: settled {t[-1] - t_in:.3g} s before the end, "
                           f"{hold:.3g} s of hold needed")
    return float(t_in - t_start)


def worst(values):
    """(name, value) of the largest of {name: value}."""
    if not values:
        raise MeasureError("worst: no values")
    for name, value in values.items():
        finite(str(name), value)
    name = max(values, key=lambda k: values[k])
    return name, float(values[name])
