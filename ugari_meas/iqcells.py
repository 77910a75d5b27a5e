"""The I/Q detector ugari_iqdet and the comparator ugari_cmp alone (post script of the bench
`iqcells`).

The deck benches/iqcells.sp writes, in its run folder:

  iqcells_seg.txt   "fin F edge E clk_t0 T clk_period P vdd V" (the detector's input frequency,
                    the CLK source's first rising 50 % point and period, the supply); one
                    "detseg T0 T1 EQ EB KIND" a detector segment (from T0, the start of its
                    change, to T1: eQ, the lag of Q's rising edge behind the midpoint of I's and
                    IB's, and eB, that of QB's behind the midpoint of IB's and I's, in degrees;
                    KIND "e" for a level of e with nominal edges, "slow15" / "slow30" for e = 0
                    with Q's and QB's edges 15 / 30 % slower, "duty" for e = 0 with I's and Q's
                    falling edges 1 % of a period later); "detcm V" (the Q path's common mode at
                    e = 0, the ramp's centre); "ramp T1 TRAMP THOLD VR" (the comparator ramp from
                    -VR at T1 to +VR over TRAMP, held THOLD, and back down over TRAMP);
                    "delayofs V" (the offset the deck read, the centre of the delay run); "dly T0
                    HALF AMP" (the delay run's square of +/-AMP about that centre, +AMP first from
                    T0, HALF a level)
  iqcells_det.dat   QP, QN, BP, BN, the currents into the detector's I, Q, IB, QB (transient 0)
  iqcells_cmp.dat   the comparator's inputs INP, INN, CLK, OUT (transient 1, the ramp)
  iqcells_dly.dat   the same (transient 2, the delay run)
                    each record ends with the currents of the detector's supply (VDDD) and the
                    comparator's (VDDC), as ngspice gives them (negative when drawn)

This module recomputes every figure from those files and prints, as `name = number` lines
(det_ for the Q path QP - QN against eQ, detb_ for the QB path BP - BN against eB):

  det_gain_mv_deg    slope of QP - QN against eQ (least squares over the "e" segments' levels);
                     detb_gain_mv_deg the same of BP - BN against eB
  det_offset_deg     the eQ at which QP = QN, signed (linear between the two levels around 0);
                     detb_offset_deg
  det_offset_slow15_deg, det_offset_slow30_deg   the eQ at QP = QN with Q's and QB's edges 15 /
                     30 % slower than I's and IB's: the segment's e less its level over the gain;
                     detb_offset_slow15_deg, detb_offset_slow30_deg the same of the QB path
  det_duty_sens_deg  the change of the reading (level over gain, degrees) from the first segment
                     (e = 0) to the "duty" segment; detb_duty_sens_deg
  det_settle_ns      the longest time, after a step of e on either path, until the difference
                     (averaged over one input period) stays within G x 0.2 degree of its level
  det_settle_small_ns  the same over the smallest steps of the run only (3 degrees in the deck)
  det_ripple_mv      the largest peak-to-peak of QP - QN or BP - BN over a level's window
  det_ripple_deg     the largest half peak-to-peak over the gain: the most that the sampling
                     instant's place in the input period can add to the offset
  det_nonlin_mv      the largest distance of a level from its path's fitted line
  det_cm_v           the Q path's common mode (QP + QN) / 2 at e = 0; detb_cm_v
  det_cin_ff         the largest input load of I, Q, IB, QB: the charge each draws over its rising
                     edges less that over its falling edges in the first segment, divided by 2 vdd
                     a period; det_cin_spread_ff the largest less the smallest
  det_level_<e>_mv   each "e" segment's level of QP - QN (e as m6, m3, 0, p3, p6); detb_level_...
  det_power_uw       the detector's supply power at e = 0 (800 MHz inputs), over the level window
  det_idle_na        the detector's supply current with its inputs static (the ramp's top hold)
  cmp_idle_na        the comparator's supply current with CLK low (transient 0's level window)
  cmp_power_uw       the comparator's supply power clocked at 50 MHz (the ramp up)
  cmp_offset_mv      the input difference INP - INN at which the decision flips, the mean of
                     the flips on the way up and down (signed)
  cmp_hyst_mv        the flip on the way up less the flip on the way down
  cmp_dither_mv      the wider of the two flips' bands of mixed decisions (0 for a clean flip)
  cmp_kick_mv        the largest excursion of INP - INN within a clock period from the line
                     between its two sampling instants (kickback, differential)
  cmp_kick_cm_mv     the same of the common mode
  cmp_delay_ps       the larger CLK-to-OUT delay (50 % points) of OUT rising and falling, with
                     2 mV of input about the offset; cmp_delay_rise_ps, cmp_delay_fall_ps

A level is the mean of the difference over the last LEVEL_PERIODS input periods of its segment;
the comparator's input at a decision is INP - INN SAMPLE_BEFORE ahead of the CLK edge's 50 %
point, its decision OUT at half a clock period after that edge. It fails (MeasureError, exit
non-zero, no figure) on a missing or garbled file or line; a segment list without its first
segment at e = 0, without one segment of each kind, or whose "e" segments hold fewer than two
values of e on a path; a path whose difference falls with e (the sign swapped) or whose levels
do not bracket a balance; a segment not settled within its own level window (outside the band
there, or moving by more than a quarter of the band over it); a ramp whose decisions do not
flip each way (no flip within +/-VR, or decisions that go back and forth over more than
MAX_DITHER); a delay run whose decisions do not follow the sign of its input or whose OUT does
not change at both signs; and an offset the deck used that lies more than half a decision's
ramp step (and half the band of mixed decisions) from the one read here.
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import crossings, read_columns, read_lines

SEG_FILE = "iqcells_seg.txt"
DET_FILE = "iqcells_det.dat"
CMP_FILE = "iqcells_cmp.dat"
DLY_FILE = "iqcells_dly.dat"
DET_COLUMNS = ["qp", "qn", "bp", "bn", "ii", "iq", "iib", "iqb", "iddd", "iddc"]
CMP_COLUMNS = ["inp", "inn", "clk", "out", "iddd", "iddc"]
# the inputs' nominal rising edges, in periods after I's
INPUT_LAGS = (("ii", 0.0), ("iq", 0.25), ("iib", 0.5), ("iqb", 0.75))
# the two paths: (figure prefix, positive output, negative output, index of e in a segment)
PATHS = (("det", "qp", "qn", 2), ("detb", "bp", "bn", 3))
KINDS = ("e", "slow15", "slow30", "duty")
LEVEL_PERIODS = 4          # a level: the mean over the last 4 input periods of its segment
SETTLE_DEG = 0.2           # settled: within G x 0.2 degree of the level
DRIFT_SHARE = 0.25         # a level's window may move by at most a quarter of that band
MAX_DITHER = 4e-3          # decisions mixed over more than this: no flip to read
SAMPLE_BEFORE = 20e-12     # the comparator's input is read this long before the CLK edge
RESAMPLE = 1e-12           # uniform grid for the one-period moving average


def _floats(words, count):
    if len(words) != count:
        raise ValueError
    return [float(w) for w in words]


def read_seg(path):
    """The deck's settings from iqcells_seg.txt (see the module's docstring)."""
    out = {"segments": []}

    def line(words):
        key = words[0]
        if key == "fin" and len(words) == 10 and words[2] == "edge" and words[4] == "clk_t0" \
                and words[6] == "clk_period" and words[8] == "vdd":
            out["fin"], out["edge"] = float(words[1]), float(words[3])
            out["clk_t0"], out["clk_period"] = float(words[5]), float(words[7])
            out["vdd"] = float(words[9])
        elif key == "detseg" and len(words) == 6 and words[5] in KINDS:
            t0, t1, eq, eb = _floats(words[1:5], 4)
            out["segments"].append((t0, t1, eq, eb, words[5]))
        elif key == "detcm":
            (out["detcm"],) = _floats(words[1:], 1)
        elif key == "ramp":
            out["ramp"] = tuple(_floats(words[1:], 4))
        elif key == "delayofs":
            (out["delayofs"],) = _floats(words[1:], 1)
        elif key == "dly":
            out["dly"] = tuple(_floats(words[1:], 3))
        else:
            raise ValueError

    read_lines(path, line)
    for key in ("fin", "ramp", "delayofs", "dly"):
        if key not in out:
            raise MeasureError(f"{path}: no '{key}' line")
    if not (out["fin"] > 0 and out["clk_period"] > 0 and out["vdd"] > 0):
        raise MeasureError(f"{path}: the input frequency, the clock period and vdd must be positive")
    check_segments(out["segments"], out["fin"], path)
    if out["ramp"][1] <= 0 or out["ramp"][3] <= 0:
        raise MeasureError(f"{path}: the ramp's time and amplitude must be positive")
    return out


def check_segments(segs, fin, where="the segments"):
    """The detector's segments must start with e = 0 on both paths (kind e), hold one segment of
    every kind, at least two values of e on each path among the "e" segments, and each be longer
    than its level window."""
    if not segs:
        raise MeasureError(f"{where}: no detector segment")
    first = segs[0]
    if first[4] != "e" or first[2] != 0 or first[3] != 0:
        raise MeasureError(f"{where}: the first detector segment must be e = 0 with nominal edges")
    for kind in KINDS:
        if not any(s[4] == kind for s in segs):
            raise MeasureError(f"{where}: no detector segment of kind '{kind}'")
    levels = [s for s in segs if s[4] == "e"]
    for col in (2, 3):
        if len({s[col] for s in levels}) < 2:
            raise MeasureError(f"{where}: the 'e' segments hold fewer than two values of e on a path")
    for s in segs:
        if not s[1] - s[0] > LEVEL_PERIODS / fin:
            raise MeasureError(f"{where}: a detector segment {s[0]:.4g}..{s[1]:.4g} s is shorter than its level window")
    for a, b in zip(segs, segs[1:]):
        if b[0] < a[1]:
            raise MeasureError(f"{where}: detector segments overlap at {b[0]:.4g} s")


def _mean(t, v, t0, t1):
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 4:
        raise MeasureError(f"fewer than 4 samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    tt, vv = t[m], v[m]
    return float(np.trapezoid(vv, tt) / (tt[-1] - tt[0])), float(vv.max() - vv.min())


def moving_average(t, v, t0, t1, width):
    """(times, values): v resampled on a 1 ps grid over t0..t1 and averaged over width, each
    value placed at the centre of its window."""
    grid = np.arange(t0, t1, RESAMPLE)
    n = int(round(width / RESAMPLE))
    if grid.size <= n:
        raise MeasureError("a segment is shorter than one averaging period")
    vu = np.interp(grid, t, v)
    c = np.concatenate([[0.0], np.cumsum(vu)])
    ma = (c[n:] - c[:-n]) / n
    return grid[:ma.size] + width / 2, ma


def _label(e):
    return ("m" if e < 0 else "p" if e > 0 else "") + f"{abs(e):g}"


def path_figures(t, d, segs, col, period, prefix):
    """One path's figures from its difference d (positive less negative output) over the
    segments, e in column col of each segment."""
    window = LEVEL_PERIODS * period
    levels, ripples = [], []
    for seg in segs:
        level, ripple = _mean(t, d, seg[1] - window, seg[1])
        levels.append(level)
        ripples.append(ripple)
    steps = [k for k, s in enumerate(segs) if s[4] == "e"]
    es = np.array([segs[k][col] for k in steps])
    lv = np.array([levels[k] for k in steps])
    gain, icpt = np.polyfit(es, lv, 1)
    if not gain > 0:
        raise MeasureError(f"{prefix}: the difference falls with e ({gain * 1e3:+.3f} mV/degree): "
                           f"the detector's sign is swapped")
    order = np.argsort(es, kind="stable")
    es_s, lv_s = es[order], lv[order]
    offset = None
    for k in range(len(es_s) - 1):
        a, b = lv_s[k], lv_s[k + 1]
        if a <= 0 <= b and es_s[k + 1] > es_s[k]:
            offset = float(es_s[k] + (es_s[k + 1] - es_s[k]) * (0 - a) / (b - a)) if b > a else float(es_s[k])
            break
    if offset is None:
        raise MeasureError(f"{prefix}: the levels ({', '.join(f'{v * 1e3:.2f}' for v in lv_s)} mV) "
                           f"do not bracket a balance")
    band = SETTLE_DEG * gain
    settles = []
    for k in range(1, len(segs)):
        t0, t1 = segs[k][0], segs[k][1]
        tm, ma = moving_average(t, d, t0, t1, period)
        out = np.nonzero(np.abs(ma - levels[k]) > band)[0]
        settle = float(tm[out[-1]] - t0) if out.size else 0.0
        drift = float(np.interp(t1 - window, tm, ma) - ma[-1])
        if (out.size and tm[out[-1]] > t1 - window) or abs(drift) > band * DRIFT_SHARE:
            raise MeasureError(f"{prefix}: the segment from {t0 * 1e9:.1f} ns ({segs[k][4]}, e = {segs[k][col]:+g} "
                               f"degrees) is not settled: the difference moves {drift * 1e3:+.3f} mV over its "
                               f"level window (at most {DRIFT_SHARE} of the {SETTLE_DEG}-degree band)")
        if segs[k][4] == "e" and segs[k - 1][4] == "e":
            settles.append((abs(segs[k][col] - segs[k - 1][col]), settle))
    # a reading: e less the level over the gain (the e at balance, by the local slope)
    reading = [segs[k][col] - levels[k] / gain for k in range(len(segs))]
    kind = {s[4]: k for k, s in reversed(list(enumerate(segs)))}
    out = {f"{prefix}_gain_mv_deg": float(gain * 1e3), f"{prefix}_offset_deg": offset,
           f"{prefix}_offset_slow15_deg": reading[kind["slow15"]],
           f"{prefix}_offset_slow30_deg": reading[kind["slow30"]],
           f"{prefix}_duty_sens_deg": reading[kind["duty"]] - reading[0]}
    for k in steps:
        out[f"{prefix}_level_{_label(segs[k][col])}_mv"] = levels[k] * 1e3
    nonlin = float(np.max(np.abs(lv - (gain * es + icpt))))
    return out, settles, max(ripples), nonlin, gain


def input_loads(t, data, seg0_end, fin, vdd):
    """{column: C} of each input: over the level window of the first segment, the charge into
    the input over the half periods around its rising edges (at whole periods after its lag)
    less that around its falling edges is 2 C vdd a period. Signed integrals: the trapezoidal
    rule leaves the current in a 0 V source alternating from step to step, which cancels in
    them and not in an integral of its magnitude."""
    period = 1.0 / fin
    window = LEVEL_PERIODS * period
    loads = {}
    for name, lag in INPUT_LAGS:
        k0 = int(np.ceil((seg0_end - window) * fin - lag + 0.25))
        charge = 0.0
        for k in range(k0, k0 + LEVEL_PERIODS - 1):
            te = (k + lag) * period
            rise, _ = _mean(t, data[name], te - period / 4, te + period / 4)
            fall, _ = _mean(t, data[name], te + period / 4, te + 3 * period / 4)
            charge += (rise - fall) * period / 2
        loads[name] = charge / (LEVEL_PERIODS - 1) / (2 * vdd)
    return loads


def detector(data, seg):
    """Figures of the detector's two paths from QP, QN, BP, BN and the segments."""
    t = data["t"]
    period = 1.0 / seg["fin"]
    window = LEVEL_PERIODS * period
    segs = seg["segments"]
    check_segments(segs, seg["fin"])
    if t[0] > segs[0][0] + 1e-12 or t[-1] < segs[-1][1] - 1e-12:
        raise MeasureError(f"the detector record ({t[0] * 1e9:.2f}..{t[-1] * 1e9:.2f} ns) does not cover its segments")
    out, settles, ripples, nonlins = {}, [], [], []
    for prefix, pos, neg, col in PATHS:
        figs, st, ripple, nonlin, gain = path_figures(t, data[pos] - data[neg], segs, col, period, prefix)
        out.update(figs)
        settles += st
        ripples.append((ripple, ripple / 2 / gain))
        nonlins.append(nonlin)
        out[f"{prefix}_cm_v"] = _mean(t, (data[pos] + data[neg]) / 2, segs[0][1] - window, segs[0][1])[0]
    if not settles:
        raise MeasureError("the detector record holds no step of e")
    smallest = min(st for st, _ in settles)
    loads = input_loads(t, data, segs[0][1], seg["fin"], seg["vdd"])
    out.update({"det_settle_ns": max(v for _, v in settles) * 1e9,
                "det_settle_small_ns": max(v for st, v in settles if st == smallest) * 1e9,
                "det_ripple_mv": max(r for r, _ in ripples) * 1e3,
                "det_ripple_deg": max(r for _, r in ripples),
                "det_nonlin_mv": max(nonlins) * 1e3,
                "det_cin_ff": max(loads.values()) * 1e15,
                "det_cin_spread_ff": (max(loads.values()) - min(loads.values())) * 1e15,
                "det_power_uw": -_mean(t, data["iddd"], segs[0][1] - window, segs[0][1])[0] * seg["vdd"] * 1e6,
                "cmp_idle_na": -_mean(t, data["iddc"], segs[0][1] - window, segs[0][1])[0] * 1e9})
    return out


def clock_edges(data, period):
    """The rising CLK 50 % points."""
    mid = 0.5 * float(np.max(data["clk"]))
    if mid < 0.2:
        raise MeasureError("CLK does not swing")
    edges = crossings(data["t"], data["clk"], mid, rising=True)
    edges = edges[edges + period / 2 <= data["t"][-1]]
    if edges.size < 2:
        raise MeasureError("fewer than two rising CLK edges")
    return edges, mid


def decisions(data, period):
    """(edge times, input difference at each sampling instant, decision 0/1) of every CLK edge."""
    edges, mid = clock_edges(data, period)
    d = data["inp"] - data["inn"]
    vin = np.interp(edges - SAMPLE_BEFORE, data["t"], d)
    out = np.interp(edges + period / 2, data["t"], data["out"])
    return edges, vin, (out > mid).astype(int)


def flip(vin, dec, rising):
    """(threshold, dither) of a ramp's decisions, which must start at the old decision and end at
    the new one. The threshold is the midpoint of the highest input decided 0 and the lowest
    decided 1; where the two overlap (the decisions go back and forth near the flip: the kick's
    residual at the next sampling instant follows the decision), the overlap is the dither."""
    start, end = (0, 1) if rising else (1, 0)
    if dec.size < 2 or dec[0] != start or dec[-1] != end:
        raise MeasureError(f"the ramp {'up' if rising else 'down'} does not flip from {start} to {end} "
                           f"within its range: the offset lies outside it, or the comparator's sign is swapped")
    hi0 = float(np.max(vin[dec == 0]))
    lo1 = float(np.min(vin[dec == 1]))
    dither = max(0.0, hi0 - lo1)
    if dither > MAX_DITHER:
        raise MeasureError(f"the decisions on the ramp {'up' if rising else 'down'} go back and forth over "
                           f"{dither * 1e3:.2f} mV, more than {MAX_DITHER * 1e3:g} mV")
    return (hi0 + lo1) / 2, dither


def comparator_ramp(data, seg):
    period = seg["clk_period"]
    t1, tramp, thold, vr = seg["ramp"]
    edges, vin, dec = decisions(data, period)
    up = (edges >= t1) & (edges <= t1 + tramp)
    t2 = t1 + tramp + thold
    down = (edges >= t2) & (edges <= t2 + tramp)
    if np.count_nonzero(up) < 4 or np.count_nonzero(down) < 4:
        raise MeasureError("the ramp record holds fewer than 4 decisions each way")
    if not (vin[up][-1] > vin[up][0] and vin[down][-1] < vin[down][0]):
        raise MeasureError("the input difference falls on the way up or rises on the way down: "
                           "the records' INP and INN are swapped")
    v_up, dith_up = flip(vin[up], dec[up], True)
    v_dn, dith_dn = flip(vin[down], dec[down], False)
    d = data["inp"] - data["inn"]
    cm = (data["inp"] + data["inn"]) / 2
    kick, kick_cm = 0.0, 0.0
    t = data["t"]
    for k in range(edges.size - 1):
        a, b = edges[k] - SAMPLE_BEFORE, edges[k + 1] - SAMPLE_BEFORE
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 2:
            continue
        for sig, name in ((d, "d"), (cm, "cm")):
            va, vb = np.interp([a, b], t, sig)
            line = va + (vb - va) * (t[m] - a) / (b - a)
            dev = float(np.max(np.abs(sig[m] - line)))
            if name == "d":
                kick = max(kick, dev)
            else:
                kick_cm = max(kick_cm, dev)
    idle, _ = _mean(t, data["iddd"], t1 + tramp, t1 + tramp + thold)
    clocked, _ = _mean(t, data["iddc"], t1, t1 + tramp)
    return {"cmp_offset_mv": (v_up + v_dn) / 2 * 1e3, "cmp_hyst_mv": (v_up - v_dn) * 1e3,
            "det_idle_na": -idle * 1e9, "cmp_power_uw": -clocked * seg["vdd"] * 1e6,
            "cmp_dither_mv": max(dith_up, dith_dn) * 1e3,
            "cmp_kick_mv": kick * 1e3, "cmp_kick_cm_mv": kick_cm * 1e3}


def comparator_delay(data, seg):
    period = seg["clk_period"]
    edges, mid = clock_edges(data, period)
    _, vin, dec = decisions(data, period)
    centre = seg["delayofs"]
    amp = seg["dly"][2]
    wrong = [k for k in range(edges.size) if edges[k] > seg["dly"][0]
             and abs(vin[k] - centre) > amp / 2 and dec[k] != int(vin[k] > centre)]
    if wrong:
        k = wrong[0]
        raise MeasureError(f"at {edges[k] * 1e9:.2f} ns the comparator decided {dec[k]} with "
                           f"{(vin[k] - centre) * 1e3:+.2f} mV about its offset")
    rise = crossings(data["t"], data["out"], mid, rising=True)
    fall = crossings(data["t"], data["out"], mid, rising=False)
    delays = {}
    for name, times in (("rise", rise), ("fall", fall)):
        found = []
        for tc in times:
            before = edges[edges < tc]
            if before.size and tc - before[-1] < period / 2 and before[-1] > seg["dly"][0]:
                found.append(tc - before[-1])
        if not found:
            raise MeasureError(f"OUT does not {name} within half a clock period of a CLK edge in the delay run")
        delays[name] = max(found)
    return {"cmp_delay_ps": max(delays.values()) * 1e12, "cmp_delay_rise_ps": delays["rise"] * 1e12,
            "cmp_delay_fall_ps": delays["fall"] * 1e12}


def measure(folder):
    seg = read_seg(os.path.join(folder, SEG_FILE))
    out = detector(read_columns(os.path.join(folder, DET_FILE), DET_COLUMNS), seg)
    ramp = comparator_ramp(read_columns(os.path.join(folder, CMP_FILE), CMP_COLUMNS), seg)
    # the deck reads its centre from the first decision after each flip and the one before it;
    # within a band of mixed decisions that may lie up to half the band from the middle
    step = 2 * seg["ramp"][3] / (seg["ramp"][1] / seg["clk_period"])
    if abs(ramp["cmp_offset_mv"] / 1e3 - seg["delayofs"]) > step / 2 + ramp["cmp_dither_mv"] / 2e3 + 1e-6:
        raise MeasureError(f"the deck centred the delay run at {seg['delayofs'] * 1e3:.3f} mV, "
                           f"the ramp reads an offset of {ramp['cmp_offset_mv']:.3f} mV")
    out.update(ramp)
    out.update(comparator_delay(read_columns(os.path.join(folder, DLY_FILE), CMP_COLUMNS), seg))
    return out


def main():
    return run_post("iqcells", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
