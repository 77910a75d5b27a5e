"""The I/Q detector ugari_iqdet and the comparator ugari_cmp alone (post script of the bench
`iqcells`).

The deck benches/iqcells.sp writes, in its run folder:

  iqcells_seg.txt   "fin F edge E clk_t0 T clk_period P vdd V" (the detector's input frequency,
                    the CLK source's first rising 50 % point and period, the supply); one "detseg T0 T1 E" a
                    detector segment (e in degrees from T0, the start of its step, to T1);
                    "detcm V" (the detector's common mode at e = 0, the ramp's centre);
                    "ramp T1 TRAMP THOLD VR" (the comparator ramp from -VR at T1 to +VR over
                    TRAMP, held THOLD, and back down over TRAMP); "delayofs V" (the offset the
                    deck read, the centre of the delay run); "dly T0 HALF AMP" (the delay run's
                    square of +/-AMP about that centre, +AMP first from T0, HALF a level)
  iqcells_det.dat   DP, DN, the currents into the detector's I and Q (transient 0)
  iqcells_cmp.dat   the comparator's inputs INP, INN, CLK, OUT (transient 1, the ramp)
  iqcells_dly.dat   the same (transient 2, the delay run)
                    each record ends with the currents of the detector's supply (VDDD) and the
                    comparator's (VDDC), as ngspice gives them (negative when drawn)

This module recomputes every figure from those files and prints, as `name = number` lines:

  det_gain_mv_deg    slope of DP - DN against e (least squares over the segments' levels)
  det_offset_deg     the e at which DP = DN, signed (linear between the two levels around 0)
  det_settle_ns      the longest time, after a step of e, until DP - DN (averaged over one
                     input period) stays within G x 0.2 degree of its segment's level
  det_settle_small_ns  the same over the smallest steps of the run only (3 degrees in the deck)
  det_ripple_mv      the largest peak-to-peak of DP - DN over a level's window
  det_nonlin_mv      the largest distance of a level from the fitted line
  det_cm_v           the common mode (DP + DN) / 2 at e = 0
  det_cin_ff         the larger input load of I and Q: the charge each draws over its rising
                     edges less that over its falling edges at e = 0, divided by 2 vdd a period
  det_level_<e>_mv   each segment's level (e as m6, m3, 0, p3, p6)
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

A level is the mean of DP - DN over the last LEVEL_PERIODS input periods of its segment; the
comparator's input at a decision is INP - INN SAMPLE_BEFORE ahead of the CLK edge's 50 %
point, its decision OUT at half a clock period after that edge. It fails (MeasureError, exit
non-zero, no figure) on a missing or garbled file or line; a detector whose DP - DN falls with
e (the sign swapped) or whose levels do not bracket DP = DN; a segment not settled within its
own level window (outside the band there, or moving by more than a quarter of the band over
it); a ramp whose decisions do not flip each way (no flip within +/-VR, or
decisions that go back and forth over more than MAX_DITHER); a delay run whose decisions do not follow the sign of its
input or whose OUT does not change at both signs; and an offset the deck used that lies more
than half a decision's ramp step (and half the band of mixed decisions) from the one read here.
"""
import os
import sys

import numpy as np

from . import MeasureError, print_figures
from .waveform import crossings, read_columns

SEG_FILE = "iqcells_seg.txt"
DET_FILE = "iqcells_det.dat"
CMP_FILE = "iqcells_cmp.dat"
DLY_FILE = "iqcells_dly.dat"
DET_COLUMNS = ["dp", "dn", "ii", "iq", "iddd", "iddc"]
CMP_COLUMNS = ["inp", "inn", "clk", "out", "iddd", "iddc"]
LEVEL_PERIODS = 4          # a level: the mean over the last 4 input periods of its segment
SETTLE_DEG = 0.2           # settled: within G x 0.2 degree of the level
DRIFT_SHARE = 0.25         # a level's window may move by at most a quarter of that band
MAX_DITHER = 4e-3          # decisions mixed over more than this: no flip to read
SAMPLE_BEFORE = 20e-12     # the comparator's input is read this long before the CLK edge
RESAMPLE = 1e-12           # uniform grid for the one-period moving average
MIN_SEGMENTS = 3


def _floats(words, count, path, number, line):
    if len(words) != count:
        raise ValueError
    return [float(w) for w in words]


def read_seg(path):
    """The deck's settings from iqcells_seg.txt (see the module's docstring)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    out = {"segments": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                key = words[0]
                if key == "fin" and len(words) == 10 and words[2] == "edge" and words[4] == "clk_t0" \
                        and words[6] == "clk_period" and words[8] == "vdd":
                    out["fin"], out["edge"] = float(words[1]), float(words[3])
                    out["clk_t0"], out["clk_period"] = float(words[5]), float(words[7])
                    out["vdd"] = float(words[9])
                elif key == "detseg":
                    t0, t1, e = _floats(words[1:], 3, path, number, line)
                    out["segments"].append((t0, t1, e))
                elif key == "detcm":
                    (out["detcm"],) = _floats(words[1:], 1, path, number, line)
                elif key == "ramp":
                    out["ramp"] = tuple(_floats(words[1:], 4, path, number, line))
                elif key == "delayofs":
                    (out["delayofs"],) = _floats(words[1:], 1, path, number, line)
                elif key == "dly":
                    out["dly"] = tuple(_floats(words[1:], 3, path, number, line))
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a line of the deck: {line.strip()[:60]!r}") from None
    for key in ("fin", "ramp", "delayofs", "dly"):
        if key not in out:
            raise MeasureError(f"{path}: no '{key}' line")
    if len(out["segments"]) < MIN_SEGMENTS:
        raise MeasureError(f"{path}: {len(out['segments'])} detector segments, fewer than {MIN_SEGMENTS}")
    if not (out["fin"] > 0 and out["clk_period"] > 0 and out["vdd"] > 0):
        raise MeasureError(f"{path}: the input frequency, the clock period and vdd must be positive")
    for t0, t1, _ in out["segments"]:
        if not t1 - t0 > LEVEL_PERIODS / out["fin"]:
            raise MeasureError(f"{path}: a detector segment {t0:.4g}..{t1:.4g} s is shorter than its level window")
    if out["ramp"][1] <= 0 or out["ramp"][3] <= 0:
        raise MeasureError(f"{path}: the ramp's time and amplitude must be positive")
    return out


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


def detector(data, seg):
    """Figures of the detector from DP, DN and the segments."""
    t = data["t"]
    d = data["dp"] - data["dn"]
    period = 1.0 / seg["fin"]
    window = LEVEL_PERIODS * period
    segs = seg["segments"]
    if t[0] > segs[0][0] + 1e-12 or t[-1] < segs[-1][1] - 1e-12:
        raise MeasureError(f"the detector record ({t[0] * 1e9:.2f}..{t[-1] * 1e9:.2f} ns) does not cover its segments")
    levels, ripples, cms = [], [], []
    for t0, t1, _ in segs:
        level, ripple = _mean(t, d, t1 - window, t1)
        cm, _ = _mean(t, (data["dp"] + data["dn"]) / 2, t1 - window, t1)
        levels.append(level)
        ripples.append(ripple)
        cms.append(cm)
    es = np.array([s[2] for s in segs])
    if np.unique(es).size < 2:
        raise MeasureError("the detector segments hold fewer than two values of e")
    lv = np.array(levels)
    gain, icpt = np.polyfit(es, lv, 1)
    if not gain > 0:
        raise MeasureError(f"DP - DN falls with e ({gain * 1e3:+.3f} mV/degree): the detector's sign is swapped")
    order = np.argsort(es)
    es_s, lv_s = es[order], lv[order]
    offset = None
    for k in range(len(es_s) - 1):
        a, b = lv_s[k], lv_s[k + 1]
        if a <= 0 <= b and es_s[k + 1] > es_s[k]:
            offset = float(es_s[k] + (es_s[k + 1] - es_s[k]) * (0 - a) / (b - a)) if b > a else float(es_s[k])
            break
    if offset is None:
        raise MeasureError(f"the levels ({', '.join(f'{v * 1e3:.2f}' for v in lv_s)} mV) do not bracket DP = DN")
    band = SETTLE_DEG * gain
    settles = []
    for k in range(1, len(segs)):
        t0, t1, _ = segs[k]
        tm, ma = moving_average(t, d, t0, t1, period)
        out = np.nonzero(np.abs(ma - levels[k]) > band)[0]
        settle = float(tm[out[-1]] - t0) if out.size else 0.0
        drift = float(np.interp(t1 - window, tm, ma) - ma[-1])
        if (out.size and tm[out[-1]] > t1 - window) or abs(drift) > band * DRIFT_SHARE:
            raise MeasureError(f"the segment at e = {segs[k][2]:+g} degrees is not settled: DP - DN moves "
                               f"{drift * 1e3:+.3f} mV over its level window (at most {DRIFT_SHARE} of the "
                               f"{SETTLE_DEG}-degree band)")
        settles.append((abs(segs[k][2] - segs[k - 1][2]), settle))
    if not settles:
        raise MeasureError("the detector record holds no step of e")
    smallest = min(st for st, _ in settles)
    zero = [k for k, s in enumerate(segs) if s[2] == 0]
    # input load: the charge into I over the half periods around its rising edges (the deck's I
    # rises at whole periods) less that around its falling edges, over the first segment's level
    # window, is 2 C vdd a period; the same for Q a quarter period later (e = 0 there). Signed
    # integrals: the trapezoidal rule leaves the current in a 0 V source alternating from step to
    # step, which cancels in them and not in an integral of its magnitude
    t1w = segs[0][1]
    cins = []
    for name, lag in (("ii", 0.0), ("iq", (90.0 + segs[0][2]) / 360.0)):
        k0 = int(np.ceil((t1w - window) * seg["fin"] - lag + 0.25))
        charge = 0.0
        for k in range(k0, k0 + LEVEL_PERIODS - 1):
            te = (k + lag) * period
            rise, _ = _mean(t, data[name], te - period / 4, te + period / 4)
            fall, _ = _mean(t, data[name], te + period / 4, te + 3 * period / 4)
            charge += (rise - fall) * period / 2
        cins.append(charge / (LEVEL_PERIODS - 1) / (2 * seg["vdd"]))
    out = {"det_gain_mv_deg": float(gain * 1e3), "det_offset_deg": offset,
           "det_settle_ns": max(v for _, v in settles) * 1e9,
           "det_settle_small_ns": max(v for st, v in settles if st == smallest) * 1e9,
           "det_ripple_mv": max(ripples) * 1e3,
           "det_nonlin_mv": float(np.max(np.abs(lv - (gain * es + icpt)))) * 1e3,
           "det_cm_v": cms[zero[0]] if zero else float(np.mean(cms)),
           "det_cin_ff": max(cins) * 1e15,
           "det_power_uw": -_mean(t, data["iddd"], segs[0][1] - window, segs[0][1])[0] * seg["vdd"] * 1e6,
           "cmp_idle_na": -_mean(t, data["iddc"], segs[0][1] - window, segs[0][1])[0] * 1e9}
    for (_, _, e), level in zip(segs, levels):
        name = ("m" if e < 0 else "p" if e > 0 else "") + f"{abs(e):g}"
        out[f"det_level_{name}_mv"] = level * 1e3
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
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        values = measure(folder)
    except MeasureError as error:
        print(f"iqcells: error: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
