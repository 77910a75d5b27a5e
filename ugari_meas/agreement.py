"""Agreement of the loop model with the transistor loop: the output-phase responses of both to
one reference phase step, read once a reference cycle and compared.

Phases are phase advances in output cycles (one cycle = one period of 8 x REF) against REF's
pre-step grid g_k = g_0 + k T_ref: a ring whose edges come earlier has a larger phase. REF
moving earlier by a step D (output cycles) asks both rings to advance by D; each response is
its phase minus its own pre-step mean, divided by D (0 before the step, 1 once it has
followed).

  ref_grid            REF's pre-step grid (g_0, T_ref) from its rising edges before the step,
                      and the step that its edges after the step show (output cycles; REF
                      earlier is positive)
  transistor_phases   per grid cycle: the main ring's I phase (circular mean of the rising
                      edges of I inside the cycle, against the cycle's grid time) and the
                      divided replica's (the rising FB edge nearest the grid time), unwrapped
  model_phases        per grid cycle of the model's own REF grid: the main ring's theta (mean
                      of the record inside the cycle) and the replica's theta at the grid time,
                      each plus the step from the step's cycle on (the model's REF keeps its
                      grid and its rings are moved back by the step instead: the same loop,
                      seen from the post-step grid)
  response            (phase - pre-step mean) / step over the window after the step; fails
                      where the phase was not steady before the step (no lock)
  compare             largest |difference| of two responses (share of the step), where it
                      falls, and both settled values

Cycles are indexed from the step: j = 0 is the first grid cycle that starts at or after the
step (its REF edge is the first one moved). Cycle j = -1 holds the moved REF edge's early part
and the model's phase move: it is left out of the pre-step mean.

Everything that can't be read (a missing edge, a cycle without an output edge, non-finite
values, a step of the wrong sign or size) raises MeasureError.
"""
import numpy as np

from . import MeasureError
from .waveform import crossings, finite, wrap_deg

DIVIDE = 8
PRE_CYCLES = 10          # the pre-step mean: cycles j = -PRE_CYCLES-1 .. -2
LOCK_PP_DEG = 5.0        # phase steady within this (output degrees, p-p) before the step
SETTLED_CYCLES = 5       # a response's settled value: the mean of the window's last cycles


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, {least} or more needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not finite and rising")
    return edges


def ref_grid(ref_edges, t_step, t_ref_nominal):
    """(g_0, T_ref, step) from REF's rising edges: the grid is the least-squares line through
    the edges before t_step (each within 1 % of a period of it), the step the mean distance
    by which the edges after t_step come earlier than that grid, in output cycles."""
    ref = _edges("REF", ref_edges, 6)
    before, after = ref[ref < t_step], ref[ref >= t_step]
    if before.size < 3 or after.size < 3:
        raise MeasureError(f"REF has {before.size} edges before the step and {after.size} after; "
                           "three or more each are needed")
    k = np.round((before - before[0]) / t_ref_nominal)
    t_ref, g0 = np.polyfit(k, before, 1)
    if abs(t_ref / t_ref_nominal - 1.0) > 1e-3:
        raise MeasureError(f"REF's period {t_ref * 1e9:.4f} ns is not the nominal "
                           f"{t_ref_nominal * 1e9:.4f} ns")
    if np.max(np.abs(before - (g0 + k * t_ref))) > 0.01 * t_ref:
        raise MeasureError("REF's edges before the step do not lie on one grid")
    ka = np.round((after - g0) / t_ref)
    early = (g0 + ka * t_ref) - after
    if np.ptp(early) > 0.01 * t_ref:
        raise MeasureError("REF's edges after the step do not lie on one grid")
    step = float(np.mean(early)) / (t_ref / DIVIDE)
    return float(g0), float(t_ref), step


def cycles_from(g0, t_ref, t_step, pre, window):
    """Grid times of the cycles j = -pre-1 .. window-1 (j = 0: the first cycle starting at or
    after t_step, less half a picosecond for rounding)."""
    k0 = int(np.ceil((t_step - g0 - 0.5e-12) / t_ref))
    j = np.arange(-pre - 1, window)
    return j, g0 + (k0 + j) * t_ref


def transistor_phases(t, fb, i_out, level, g0, t_ref, t_step, pre=PRE_CYCLES, window=60):
    """(j, main, replica): per grid cycle the phase advance (output cycles) of the main ring's
    I and of the divided replica's FB against REF's pre-step grid."""
    t = np.asarray(t, dtype=float)
    t_out = t_ref / DIVIDE
    j, grid = cycles_from(g0, t_ref, t_step, pre, window)
    if grid[0] < t[0] or grid[-1] + t_ref > t[-1]:
        raise MeasureError("the run does not cover the cycles to be read "
                           f"({grid[0] * 1e9:.2f} to {(grid[-1] + t_ref) * 1e9:.2f} ns)")
    i_edges = _edges("I", crossings(t, i_out, level), 2)
    fb_edges = _edges("FB", crossings(t, fb, level), 2)
    main, rep = [], []
    for g in grid:
        inside = i_edges[(i_edges >= g) & (i_edges < g + t_ref)]
        if inside.size < DIVIDE - 1:
            raise MeasureError(f"the reference cycle at {g * 1e9:.2f} ns holds {inside.size} "
                               f"rising edges of I ({DIVIDE} expected)")
        vector = np.mean(np.exp(2j * np.pi * (inside - g) / t_out))
        if abs(vector) < 0.5:
            raise MeasureError(f"the edges of I in the cycle at {g * 1e9:.2f} ns have no mean phase")
        main.append(-np.angle(vector) / (2 * np.pi))
        near = int(np.argmin(np.abs(fb_edges - g)))
        if abs(fb_edges[near] - g) > 0.5 * t_ref:
            raise MeasureError(f"no FB edge within half a reference period of {g * 1e9:.2f} ns")
        rep.append(-(fb_edges[near] - g) / t_out)
    return j, unwrap_cycles(main), np.asarray(rep, dtype=float)


def unwrap_cycles(phase):
    """Unwrap a phase (output cycles) read modulo one cycle, from cycle to cycle."""
    phase = np.asarray(phase, dtype=float)
    steps = wrap_deg(360.0 * np.diff(phase)) / 360.0
    return phase[0] + np.concatenate([[0.0], np.cumsum(steps)])


def model_phases(t, thr, thm, tref0, t_ref, k_step, step, pre=PRE_CYCLES, window=60):
    """(j, main, replica) of a model run whose REF has its rising edges at tref0 + k t_ref
    and whose rings were moved back by `step` (output cycles) inside the cycle before grid
    cycle k_step: the main ring's theta averaged over each cycle, the replica's theta
    (interpolated) at each grid time, both plus the step from cycle k_step on."""
    t = np.asarray(t, dtype=float)
    thr, thm = np.asarray(thr, dtype=float), np.asarray(thm, dtype=float)
    if not (t.shape == thr.shape == thm.shape) or t.size < 2:
        raise MeasureError("the model's record: time and phases must be equal arrays")
    if not (np.all(np.isfinite(thr)) and np.all(np.isfinite(thm))):
        raise MeasureError("the model's record holds non-finite phases")
    j = np.arange(-pre - 1, window)
    grid = tref0 + (k_step + j) * t_ref
    if grid[0] < t[0] or grid[-1] + t_ref > t[-1] + 1e-15:
        raise MeasureError("the model's run does not cover the cycles to be read")
    main, rep = [], []
    for g, jj in zip(grid, j):
        sel = (t >= g - 1e-15) & (t < g + t_ref - 1e-15)
        if sel.sum() < 4:
            raise MeasureError(f"the model's record holds {sel.sum()} points in the cycle at "
                               f"{g * 1e9:.2f} ns (4 or more needed)")
        add = step if jj >= 0 else 0.0
        main.append(float(np.mean(thm[sel])) + add)
        rep.append(float(np.interp(g, t, thr)) + add)
    return j, np.asarray(main), np.asarray(rep)


def response(j, phase, step, what, lock_pp_deg=LOCK_PP_DEG):
    """(phase - its pre-step mean) / step for j >= 0. The pre-step cycles j <= -2 must hold
    within lock_pp_deg (output degrees) peak to peak, else the ring was not locked."""
    j = np.asarray(j)
    phase = np.asarray(phase, dtype=float)
    finite("step", step)
    if not step > 0:
        raise MeasureError(f"the step is {step:.4g} output cycles: REF did not move earlier")
    if j.shape != phase.shape or not np.all(np.isfinite(phase)):
        raise MeasureError(f"{what}: cycle numbers and phases must be equal finite arrays")
    pre = phase[j <= -2]
    if pre.size < 2 or not np.any(j >= 0):
        raise MeasureError(f"{what}: the record needs two or more cycles before the step and one after")
    pp = 360.0 * float(np.ptp(pre))
    if pp > lock_pp_deg:
        raise MeasureError(f"{what}: not locked before the step: its phase moves {pp:.1f} output "
                           f"degrees over the {pre.size} cycles before it ({lock_pp_deg} allowed)")
    return (phase[j >= 0] - float(np.mean(pre))) / step, pp


def compare(model, trans, settled=SETTLED_CYCLES):
    """(largest |model - transistors| as a share of the step, its cycle index, model's settled
    value, transistors' settled value) of two responses over the same window."""
    model = np.asarray(model, dtype=float)
    trans = np.asarray(trans, dtype=float)
    if model.shape != trans.shape or model.ndim != 1 or model.size < settled + 1:
        raise MeasureError(f"the responses to compare have {model.size} and {trans.size} cycles "
                           f"(equal, and more than {settled})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(trans))):
        raise MeasureError("a response holds non-finite values")
    diff = np.abs(model - trans)
    k = int(np.argmax(diff))
    return (float(diff[k]), k, float(np.mean(model[-settled:])), float(np.mean(trans[-settled:])))
