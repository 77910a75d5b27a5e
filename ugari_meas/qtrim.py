"""The I/Q buffer's edge trim ugari_qtrim on the drivers' gates of ugari_buf (post script of the
bench `qtrim`).

The deck benches/qtrim.sp writes, in its run folder:

  qtrim_runs.txt   "fin F vdd V t0 T0 t1 T1" (the input frequency, the supply, the window written)
                   and one "run SIDE CODEA CODEB FILE" a run: side 0 steps the YB trim's code
                   (CODEB, which moves OUT's rising edge) with the YA trim fixed, side 1 the YA
                   trim's code (CODEA, OUTB's rising edge) with the YB trim fixed
  FILE             INP, INN, OUT, OUTB and the supply current (wrdata, ngspice's sign)

Each run's edges are read against the input crossings: OUT rises and OUTB falls after INP - INN
crosses zero upwards, OUTB rises and OUT falls after it crosses downwards. An edge's delay is the
mean, over the run's window, of the time from each output crossing of vdd/2 back to the latest
input crossing of its direction; its 20-80 % time the mean over the window of the time between
the output's crossings of 0.2 and 0.8 vdd. This module prints, as `name = number` lines (degrees
at the input frequency, 1 degree = 1/(360 f)):

  qtrim_step_deg        the larger of the two sides' least-squares slopes of the swept output's
                        rising-edge delay against code (out: side 0, outb: side 1)
  qtrim_range_deg       the smaller of the two sides' moves of that edge from the lowest code to the
                        highest
  qtrim_dnl_worst       the largest step between adjacent codes over that side's mean step, both
                        sides; qtrim_dnl_min the smallest (below 0: not monotonic)
  qtrim_<o>_step_deg, qtrim_<o>_range_deg, qtrim_<o>_dnl, qtrim_<o>_dnl_min  each side (o = out
                        for side 0, outb for side 1)
  qtrim_<o>_fall_range_deg  the move of the swept output's falling edge over the range
  qtrim_<o>_cross_deg   the move of the other output's rising edge over the range (the coupling
                        through the buffer's YA/YB latch)
  <o>_rise_delay_c<k>_ps, <o>_fall_delay_c<k>_ps  the swept output's edge delays at codes 0, 16, 31
  <o>_rise_2080_c<k>_ps, <o>_fall_2080_c<k>_ps    its 20-80 % rise and fall times there
  <o>_rise_shape_ps, <o>_fall_shape_ps            the 20-80 % time at the highest code less that at
                        the lowest (the shape change over the range)
  <o>_duty_c<k>_pct     the swept output's duty cycle (high time over the period) there
  buf_power_uw          the supply power of the buffer and its two trims at side 0, code 16

It fails (MeasureError, exit non-zero, no figure) on a missing or garbled file or line; a side
with fewer than three codes or without its lowest, middle (16) or highest code; a run with fewer
than four edges of any kind in its window, a delay that moves by more than SETTLE_PS between the
first and second half of the window (not settled), or an output that does not swing rail to
rail; a side whose rising-edge delay falls with the code (the trim's sign swapped), or that moves
the other output's rising edge as far as its own (OUT and OUTB swapped).
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import crossings, read_columns, read_lines

RUNS_FILE = "qtrim_runs.txt"
COLUMNS = ["inp", "inn", "out", "outb", "idd"]
SETTLE_PS = 1.0      # the most a delay's mean may move between the halves of the window (the self-bias settling: about 0.3 ps at tt)
SWING = 0.9          # each output must reach below (1 - SWING) vdd and above SWING vdd
MIN_EDGES = 4
REPORT_CODES = (0, 16, 31)
SIDES = ((0, "out", "outb"), (1, "outb", "out"))   # side, output swept, the other output


def read_runs(path):
    """The header {fin, vdd, t0, t1} and the list of (side, codea, codeb, file) of qtrim_runs.txt."""
    found = {"head": None}
    runs = []

    def line(words):
        if words[0] == "fin" and len(words) == 8 and words[2::2] == ["vdd", "t0", "t1"]:
            found["head"] = {"fin": float(words[1]), "vdd": float(words[3]),
                             "t0": float(words[5]), "t1": float(words[7])}
        elif words[0] == "run" and len(words) == 5:
            side, codea, codeb = (float(w) for w in words[1:4])
            if not all(v == int(v) for v in (side, codea, codeb)) or side not in (0, 1):
                raise ValueError
            runs.append((int(side), int(codea), int(codeb), words[4]))
        else:
            raise ValueError

    read_lines(path, line)
    head = found["head"]
    if head is None:
        raise MeasureError(f"{path}: no line 'fin ... vdd ... t0 ... t1 ...'")
    if not (head["fin"] > 0 and head["vdd"] > 0 and head["t1"] > head["t0"]):
        raise MeasureError(f"{path}: the header's values do not make sense: {head}")
    if not runs:
        raise MeasureError(f"{path}: no run")
    return head, runs


def _paired(ref, edges, period):
    """The delay of each edge from the latest reference crossing before it (edges without one
    dropped), with the edge times."""
    idx = np.searchsorted(ref, edges) - 1
    keep = idx >= 0
    delay = edges[keep] - ref[idx[keep]]
    if np.any(delay >= period):
        raise MeasureError("an output edge lies more than a period after its input crossing: an edge was missed")
    return edges[keep], delay


def edge_figures(data, head):
    """The delays and 20-80 % times (s) of both outputs' rising and falling edges, and their duty
    cycles, of one run's record."""
    t = data["t"]
    period = 1.0 / head["fin"]
    vdd = head["vdd"]
    d = data["inp"] - data["inn"]
    in_up = crossings(t, d, 0.0, rising=True)
    in_dn = crossings(t, d, 0.0, rising=False)
    if in_up.size < MIN_EDGES or in_dn.size < MIN_EDGES:
        raise MeasureError(f"the input crosses {in_up.size} / {in_dn.size} times in the window, fewer than {MIN_EDGES}")
    span = t[-1] - t[0]
    mid = t[0] + span / 2
    out = {}
    for name, refs in (("out", (in_up, in_dn)), ("outb", (in_dn, in_up))):
        v = data[name]
        if not (np.min(v) < (1 - SWING) * vdd and np.max(v) > SWING * vdd):
            raise MeasureError(f"{name.upper()} does not swing from below {1 - SWING:.0%} to above {SWING:.0%} of vdd")
        for kind, ref, rising in (("rise", refs[0], True), ("fall", refs[1], False)):
            edges = crossings(t, v, vdd / 2, rising=rising)
            times, delay = _paired(ref, edges, period)
            if delay.size < MIN_EDGES:
                raise MeasureError(f"{name.upper()} has {delay.size} {kind} edges after an input crossing, fewer than {MIN_EDGES}")
            first, second = delay[times < mid], delay[times >= mid]
            if first.size == 0 or second.size == 0:
                raise MeasureError(f"{name.upper()}'s {kind} edges do not fill both halves of the window")
            if abs(np.mean(first) - np.mean(second)) > SETTLE_PS * 1e-12:
                raise MeasureError(f"{name.upper()}'s {kind} delay moves {(np.mean(second) - np.mean(first)) * 1e12:+.3f} ps "
                                   f"between the halves of the window (at most {SETTLE_PS} ps): not settled")
            out[f"{name}_{kind}_delay"] = float(np.mean(delay))
            lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
            t_lo = crossings(t, v, lo * vdd, rising=rising)
            t_hi = crossings(t, v, hi * vdd, rising=rising)
            # each edge's 20-80 % time: from its first level's crossing to the next crossing of the other
            idx = np.searchsorted(t_hi, t_lo)
            keep = idx < t_hi.size
            tt = t_hi[idx[keep]] - t_lo[keep]
            tt = tt[tt < period / 2]
            if tt.size < MIN_EDGES:
                raise MeasureError(f"{name.upper()} has {tt.size} whole {kind} edges between 20 and 80 %, fewer than {MIN_EDGES}")
            out[f"{name}_{kind}_2080"] = float(np.mean(tt))
        # duty cycle: the mean high time over the period, from each rising crossing to the next falling one
        up = crossings(t, v, vdd / 2, rising=True)
        dn = crossings(t, v, vdd / 2, rising=False)
        idx = np.searchsorted(dn, up)
        keep = idx < dn.size
        high = dn[idx[keep]] - up[keep]
        if high.size < MIN_EDGES:
            raise MeasureError(f"{name.upper()} has {high.size} whole high phases, fewer than {MIN_EDGES}")
        out[f"{name}_duty"] = float(np.mean(high) / period)
    out["power"] = float(-np.mean(data["idd"]) * vdd)
    return out


def fit_side(codes, delays, deg):
    """(slope, range, dnl worst, dnl min) of one side's rising-edge delays (s) against its codes, in
    degrees; the steps between measured codes per code."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float) * deg
    slope = float(np.polyfit(codes, delays, 1)[0])
    if not slope > 0:
        raise MeasureError(f"the rising edge moves {slope:+.4f} degree a code: a higher code must make it later")
    steps = np.diff(delays) / np.diff(codes)
    mean = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    return slope, float(delays[-1] - delays[0]), float(np.max(steps) / mean), float(np.min(steps) / mean)


def measure(folder):
    head, runs = read_runs(os.path.join(folder, RUNS_FILE))
    deg = 360.0 * head["fin"]          # degrees a second
    results = {0: {}, 1: {}}
    fixed = {0: set(), 1: set()}
    for side, codea, codeb, name in runs:
        code, other = (codeb, codea) if side == 0 else (codea, codeb)
        if code in results[side]:
            raise MeasureError(f"code {code} of side {side} appears twice")
        fixed[side].add(other)
        data = read_columns(os.path.join(folder, name), COLUMNS)
        if data["t"][0] > head["t0"] + 1e-12 or data["t"][-1] < head["t1"] - 1e-12:
            raise MeasureError(f"{name}: the record spans {data['t'][0] * 1e9:.3f}-{data['t'][-1] * 1e9:.3f} ns, "
                               f"not the window {head['t0'] * 1e9:.3f}-{head['t1'] * 1e9:.3f} ns")
        results[side][code] = edge_figures(data, head)
    values = {}
    sides = {}
    for side, swept, other in SIDES:
        res = results[side]
        if len(fixed[side]) > 1:
            raise MeasureError(f"side {side}'s runs hold the other trim at more than one code: {sorted(fixed[side])}")
        codes = sorted(res)
        missing = [c for c in REPORT_CODES if c not in res]
        if len(codes) < 3 or missing:
            raise MeasureError(f"side {side} holds codes {codes}: it needs three or more, among them {REPORT_CODES}")
        rise = [res[c][f"{swept}_rise_delay"] for c in codes]
        slope, span, dnl, dnl_min = fit_side(codes, rise, deg)
        lo, hi = codes[0], codes[-1]
        sides[swept] = (slope, span, dnl, dnl_min)
        values[f"qtrim_{swept}_step_deg"] = slope
        values[f"qtrim_{swept}_range_deg"] = span
        values[f"qtrim_{swept}_dnl"] = dnl
        values[f"qtrim_{swept}_dnl_min"] = dnl_min
        values[f"qtrim_{swept}_fall_range_deg"] = (res[hi][f"{swept}_fall_delay"] - res[lo][f"{swept}_fall_delay"]) * deg
        values[f"qtrim_{swept}_cross_deg"] = (res[hi][f"{other}_rise_delay"] - res[lo][f"{other}_rise_delay"]) * deg
        if not abs(values[f"qtrim_{swept}_cross_deg"]) < span:
            raise MeasureError(f"side {side} moves {other.upper()}'s rising edge {values[f'qtrim_{swept}_cross_deg']:+.3f} "
                               f"degrees, its own {swept.upper()}'s {span:+.3f}: OUT and OUTB are swapped")
        for c in REPORT_CODES:
            for kind in ("rise", "fall"):
                values[f"{swept}_{kind}_delay_c{c}_ps"] = res[c][f"{swept}_{kind}_delay"] * 1e12
            for kind in ("rise", "fall"):
                values[f"{swept}_{kind}_2080_c{c}_ps"] = res[c][f"{swept}_{kind}_2080"] * 1e12
            values[f"{swept}_duty_c{c}_pct"] = res[c][f"{swept}_duty"] * 100
        for kind in ("rise", "fall"):
            values[f"{swept}_{kind}_shape_ps"] = (res[hi][f"{swept}_{kind}_2080"] - res[lo][f"{swept}_{kind}_2080"]) * 1e12
    values["qtrim_step_deg"] = max(s[0] for s in sides.values())
    values["qtrim_range_deg"] = min(s[1] for s in sides.values())
    values["qtrim_dnl_worst"] = max(s[2] for s in sides.values())
    values["qtrim_dnl_min"] = min(s[3] for s in sides.values())
    values["buf_power_uw"] = results[0][16]["power"] * 1e6
    head_first = ["qtrim_step_deg", "qtrim_range_deg", "qtrim_dnl_worst", "qtrim_dnl_min"]
    return {k: values[k] for k in head_first + [k for k in values if k not in head_first]}


def main():
    return run_post("qtrim", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
