"""The clocked comparator ugari_cmp's decision time against its input, its regeneration time
constant and the mean time between metastable failures at the logic's synchroniser (post script
of the bench `cmpdelay`).

The deck benches/cmpdelay.sp writes, in its run folder:

  cmpdelay_seg.txt  "clk T0 PERIOD HIGH vdd V vcm V" (CLK's first rising 50 % point, its period
                    and high time, the supply, the inputs' common mode) and one "dec K D" a
                    decision (K = 0, 1, ... in order, D = INP - INN in volts)
  cmpdelay.dat      D, CLK, OUT, the StrongARM latch's ON, OP, XA, XB, the SR latch's set and
                    reset inputs SX, RX, the comparator's supply current (wrdata)

Decision K is made at CLK's K-th rising 50 % crossing tc. Each is checked: D at tc is the
listed D; ON, OP, XA and XB are at vdd just before tc (reset); OUT in the middle of the following
low phase is 1 for D > 0 and 0 for D < 0. Its state before (the previous decision's OUT) makes
it a "change" (OUT must move) or a "hold" decision. Per decision:

  delay   CLK's 50 % point to OUT's last 50 % crossing towards its final state before the next
          rising CLK edge: in a change decision the edge itself; in a hold decision the end of
          OUT's pulse away from its state while the latch resolves (None when OUT never left)
  split   CLK's 50 % point to the first time |ON - OP| exceeds vdd / 2 (the latch's own
          resolution)
  both    SX and RX both rose past vdd / 2 (the common dip of ON and OP before they part reached
          both inverters: the NOR latch's outputs both low, OUT high, until the latch resolves)

Figures, printed as `name = number` (magnitudes m labelled 10uv, 30uv, ... 10mv):

  cmp_delay_p<m>_ps, cmp_delay_n<m>_ps  the change decisions' delay at +m and -m
  cmp_delay_<m>_ps      the larger of the two
  cmp_delay_held_n<m>_ps  the hold decisions' delay at -m, where OUT pulsed
  cmp_split_<m>_ps      the latch's resolution time, the mean over every decision at +/-m
  cmp_tau_ps, cmp_t0_ps  the regeneration fit over OUT's late edges (below)
  cmp_fit_points, cmp_fit_max_uv, cmp_fit_resid_ps  the decisions that fit used, the largest m
                        among them and its largest residual
  cmp_tau_latch_ps, cmp_t0_latch_ps, cmp_kick_uv, cmp_fit_latch_max_uv  the same fit over the
                        latch's split times, both orders, with the stored state's input k
  cmp_both_max_uv       the largest m at which any decision raised both SX and RX
  cmp_tavail_ps         the time from the comparator's CLK edge to the synchroniser's sampling
  cmp_tr_ps             that less the delay at the largest input (T_r)
  cmp_window_log10_v    log10 of the input window 2 dV_m (volts) whose decisions are still unresolved at the
                        sampling (dV_m: the input at which the fitted delay reaches T_avail)
  cmp_mtbf_years, cmp_mtbf_log10_years  the mean time between metastable failures

The regeneration fit. The synchroniser sees the decision when OUT takes its final value. In a
decision that raises both SX and RX, OUT is high until the latch resolves: a positive decision's
OUT is already right then, a negative one's falls only when the latch resolves, so the late,
input-dependent edges are the negative decisions' falls. The model is

    delay = t0 + tau ln(V0 / (m + s k)),   V0 = 1 mV,

t0 the fitted delay at 1 mV, s = +1 for a decision against the stored state (a change), -1 for
one with it (a hold), k the input that the SR latch's stored state adds against itself (its
coupling back into ON and OP while both inverters switch). First the latch's split times of
every negative decision, change and hold, give tau_latch, t0_latch and k; then OUT's falls in
the negative change decisions, with that k, give tau and t0 (the figures the failure rate
uses: OUT's slope is the larger, so the rate is the more pessimistic). Each is a least-squares
fit over the smallest magnitudes: the three smallest first, and the next magnitude added while
the largest residual stays within RESID_PS; the fit fails (no figure) when the three smallest
leave a larger residual, on a tau outside (0, TAU_MAX_PS], or a k of half the smallest
magnitude or more. The points of OUT's fit are printed as text lines.

The failure rate. The comparator decides at IQ_CLK's rise, which a REF flop (rtl/ugari_qcal.sv:
iq_clk, registered) makes just after a REF edge; the logic's synchroniser (rtl/ugari_sync.sv, in
rtl/ugari_quad.sv) samples OUT at the next REF edge, one REF period later; its second flop
takes that sample at the edge after, and ugari_qcal reads it at the next (rise k read at edge
c + k + 3). The rate below counts every decision not resolved at the first flop's sample,
whatever that flop then does in the further REF period its second flop gives it. So

    T_avail = T_REF - t_budget,

T_REF = 10 ns (REF at 100 MHz, the top of its range), t_budget the logic's own share at the
corner (the REF flop's clock to Q and the iq_clk output buffer, the iq_out input buffer and the
sampling flop's setup time; FLOP_BUDGET_PS). A decision fails when OUT has not reached its final
value by then: when |d| < dV_m = V0 exp(-(T_avail - t0) / tau), so that with the input density
rho near the threshold a decision fails with the probability 2 dV_m rho. In the usual form of a
synchroniser's failure rate, MTBF = exp(t_r / tau) / (t_w f_c f_d) (as in Dally and Poulton,
Digital Systems Engineering, chapter 10, Synchronization),

    MTBF = exp(T_r / tau) / (W rho f_clk),   T_r = T_avail - t_large,

with W = 2 V0 exp(-(t_large - t0) / tau) the input window at the large-input delay t_large (the
largest decision's delay in the run), f_clk = REF / 2 (one decision a clock, each a new input:
W rho stands for the flop's t_w f_c, the fraction of inputs that fall in the window, and f_clk
for its f_d). rho = 1 / V_code: in tracking the trim settles where the detector's difference
changes sign and the residual lies anywhere within one code step, V_code = G x the code's step
(the detector's gain G and the trim's step at the corner, CODE_STEP_V). The printed window is
W exp(-T_r / tau) = 2 dV_m.

It fails (MeasureError, exit non-zero, no figure) on a missing or garbled file or line, a CLK
that does not make one rising edge a listed decision, a D that is not the listed one, a latch
not reset, a decision that does not follow the sign of its input or a latch that does not
resolve within CLK's high phase, a change decision whose OUT does not reach its state, or a
schedule without both a change and a hold decision at -m and a change decision at +m for each
magnitude.
"""
import math
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import crossings, read_columns, read_lines

COLUMNS = ["d", "clk", "out", "on", "op", "xa", "xb", "sx", "rx", "i"]
V0 = 1e-3                 # the reference input of the fit: t0 is the fitted delay at 1 mV
RESID_PS = 6.0            # the largest residual of a fit that holds another magnitude (about 3 % of tau)
MIN_MAGNITUDES = 3
TAU_MAX_PS = 2000.0
RESET_FRAC = 0.95         # ON, OP, XA, XB above this fraction of vdd before each rising edge
RESET_AHEAD = 0.2e-9      # ... this far ahead of the edge
D_TOL = 0.01              # D at the edge within 1 % of the listed value (and 1 nV)
T_REF = 10e-9             # REF at 100 MHz, the top of its range
F_CLK = 1.0 / (2 * T_REF)  # IQ_CLK = REF / 2
SECONDS_A_YEAR = 365.25 * 86400
# The logic's share of the REF period (ps), from the kit's sky130_fd_sc_hd Liberty at the
# corner of the flow nearest the bench's (tt_025C_1v80; ss_100C_1v60, the flow's slow corner,
# slower than the bench's ss_105C_1v71; ff_n40C_1v95): dfrtp_1 CLK to Q (rising, 0.3 ns clock
# transition, 4 fF) + clkdlybuf4s15_1 (the iq_clk output, 24 fF) + clkdlybuf4s15_1 (the iq_out
# input into a D pin, falling) + dfrtp_1 setup (falling D). The flow places those buffers
# (its final netlist: output27 on iq_clk, input2 on iq_out); both flops share REF's tree.
FLOP_BUDGET_PS = {"tt": 405 + 314 + 187 + 213, "ss": 755 + 539 + 330 + 364,
                  "ff": 252 + 222 + 130 + 161}
# One trim code in volts of the detector's difference at the corner: the detector's gain
# (mV a degree, "Ugari quadrature stage", ugari_iqdet, Q path) times the trim's rising-edge step
# (degrees a code, the same note, "The trim"), both from their benches at the three corners.
CODE_STEP_V = {"tt": 10.887e-3 * 0.546, "ss": 10.405e-3 * 0.704, "ff": 11.384e-3 * 0.439}


def label(m):
    """10uv, 30uv, 300uv, 1mv, 10mv."""
    if m >= 1e-3 - 1e-12:
        return f"{m * 1e3:.3g}mv"
    return f"{m * 1e6:.3g}uv"


def read_seg(path):
    """The deck's clock and decision list: (clk dict, [d0, d1, ...])."""
    found = {"clk": None, "decs": {}}

    def line(words):
        if words[0] == "clk" and len(words) == 8 and words[4] == "vdd" and words[6] == "vcm":
            found["clk"] = {"t0": float(words[1]), "period": float(words[2]), "high": float(words[3]),
                            "vdd": float(words[5]), "vcm": float(words[7])}
        elif words[0] == "dec" and len(words) == 3:
            k = int(words[1])
            if k in found["decs"]:
                raise ValueError
            found["decs"][k] = float(words[2])
        else:
            raise ValueError

    read_lines(path, line)
    clk, decs = found["clk"], found["decs"]
    if clk is None:
        raise MeasureError(f"{path}: no 'clk' line")
    if not all(math.isfinite(v) for v in clk.values()) or min(clk["period"], clk["high"], clk["vdd"]) <= 0 \
            or clk["high"] >= clk["period"]:
        raise MeasureError(f"{path}: the clock's period, high time and vdd must be positive, high < period")
    if not decs or sorted(decs) != list(range(len(decs))):
        raise MeasureError(f"{path}: the decisions must be numbered 0, 1, ... without a gap")
    d = [decs[k] for k in range(len(decs))]
    if any(not math.isfinite(v) or v == 0 for v in d):
        raise MeasureError(f"{path}: a decision's input must be a non-zero number")
    return clk, d


def decisions(data, clk, d):
    """One record a decision: d, tc, prior and final state, delay, split, both (see the module)."""
    t = data["t"]
    vdd = clk["vdd"]
    half = vdd / 2
    edges = crossings(t, data["clk"], half, rising=True)
    n = len(d)
    if len(edges) < n:
        raise MeasureError(f"{len(edges)} rising CLK edges for {n} listed decisions")
    edges = edges[:n]
    expect = clk["t0"] + clk["period"] * np.arange(n)
    if np.max(np.abs(edges - expect)) > 0.05 * clk["period"]:
        raise MeasureError("the rising CLK edges are not where the deck's clock line puts them")
    if t[-1] < edges[-1] + clk["high"] + 0.5 * (clk["period"] - clk["high"]):
        raise MeasureError("the record ends before the last decision's low phase")
    out = []
    prior = None
    for k, tc in enumerate(edges):
        dk = float(np.interp(tc, t, data["d"]))
        if abs(dk - d[k]) > D_TOL * abs(d[k]) + 1e-9:
            raise MeasureError(f"decision {k}: D at the CLK edge is {dk:.4g} V, the list says {d[k]:.4g} V")
        ta = tc - RESET_AHEAD
        for name in ("on", "op", "xa", "xb"):
            if float(np.interp(ta, t, data[name])) < RESET_FRAC * vdd:
                raise MeasureError(f"decision {k} at {tc * 1e9:.2f} ns: {name.upper()} is not reset before "
                                   f"the CLK edge ({float(np.interp(ta, t, data[name])):.3f} V)")
        t_end = tc + clk["high"] + 0.5 * (clk["period"] - clk["high"])
        final = 1 if float(np.interp(t_end, t, data["out"])) > half else 0
        if final != (1 if d[k] > 0 else 0):
            raise MeasureError(f"decision {k} at {tc * 1e9:.2f} ns: OUT = {final} with D = {d[k]:.4g} V")
        m = (t >= tc) & (t <= t_end)
        tw, ow = t[m], data["out"][m]
        toward = crossings(tw, ow, half, rising=bool(final))
        away = crossings(tw, ow, half, rising=not final)
        delay = None
        if prior is not None and prior != final:
            if toward.size == 0:
                raise MeasureError(f"decision {k}: OUT does not reach its new state")
            delay = float(toward[-1] - tc)
        elif prior is not None and away.size and toward.size:
            delay = float(toward[-1] - tc)
        sep = np.abs(data["on"][m] - data["op"][m])
        hi = tw <= tc + clk["high"]
        above = np.nonzero((sep > half) & hi)[0]
        if above.size == 0:
            raise MeasureError(f"decision {k} at {tc * 1e9:.2f} ns: the latch does not resolve within CLK's high phase")
        i = above[0]
        if i == 0:
            raise MeasureError(f"decision {k}: ON and OP apart at the CLK edge")
        # interpolated crossing of |ON - OP| through vdd / 2
        f = (half - sep[i - 1]) / (sep[i] - sep[i - 1])
        split = float(tw[i - 1] + f * (tw[i] - tw[i - 1]) - tc)
        both = bool(np.max(data["sx"][m][hi]) > half and np.max(data["rx"][m][hi]) > half)
        out.append({"k": k, "d": d[k], "tc": float(tc), "prior": prior, "final": final,
                    "delay": delay, "split": split, "both": both})
        prior = final
    return out


def fit_regeneration(m, s, t, k_fixed=None):
    """Least squares of t = t0 + tau ln(V0 / (m + s k)) over the points (m > 0, s = +/-1):
    (t0, tau, k, residuals). k is searched within +/- half the smallest m, or given (k_fixed);
    with one value of s only and no k given, k = 0."""
    m = np.asarray(m, dtype=float)
    s = np.asarray(s, dtype=float)
    t = np.asarray(t, dtype=float)
    if m.size < 3 or np.unique(m).size < 2:
        raise MeasureError("the fit needs three points at two magnitudes or more")
    lim = 0.5 * np.min(m)

    def solve(k):
        x = np.log(V0 / (m + s * k))
        a = np.vstack([np.ones_like(x), x]).T
        c, *_ = np.linalg.lstsq(a, t, rcond=None)
        r = t - a @ c
        return float(np.sum(r * r)), c, r

    if k_fixed is not None or np.unique(s).size < 2:
        k = 0.0 if k_fixed is None else float(k_fixed)
        if abs(k) >= 0.97 * lim:
            raise MeasureError(f"the stored-state input ({k * 1e6:.2f} uV) reaches half the smallest magnitude")
        _, c, r = solve(k)
        return float(c[0]), float(c[1]), k, r
    ks = np.linspace(-0.98 * lim, 0.98 * lim, 393)
    costs = [solve(k)[0] for k in ks]
    j = int(np.argmin(costs))
    lo, hi = ks[max(j - 1, 0)], ks[min(j + 1, ks.size - 1)]
    for _ in range(60):  # golden section on the bracket
        a = hi - 0.618 * (hi - lo)
        b = lo + 0.618 * (hi - lo)
        if solve(a)[0] < solve(b)[0]:
            hi = b
        else:
            lo = a
    k = 0.5 * (lo + hi)
    if abs(k) >= 0.97 * lim:
        raise MeasureError(f"the fit's stored-state input ({k * 1e6:.2f} uV) reaches half the smallest "
                           f"magnitude ({np.min(m) * 1e6:.2f} uV)")
    _, c, r = solve(k)
    return float(c[0]), float(c[1]), float(k), r


def fit_smallest(points, key, k_fixed=None):
    """The fit over the smallest magnitudes: the three smallest, then the next while the largest
    residual stays within RESID_PS. points: records with "m", "s" and key (seconds).
    Returns (t0, tau, k, used points, largest residual) in seconds."""
    mags = sorted({p["m"] for p in points})
    if len(mags) < MIN_MAGNITUDES:
        raise MeasureError(f"{len(mags)} magnitudes for the fit, at least {MIN_MAGNITUDES} needed")
    best = None
    for n in range(MIN_MAGNITUDES, len(mags) + 1):
        use = [p for p in points if p["m"] <= mags[n - 1]]
        t0, tau, k, r = fit_regeneration([p["m"] for p in use], [p["s"] for p in use], [p[key] for p in use],
                                         k_fixed)
        worst = float(np.max(np.abs(r)))
        if n == MIN_MAGNITUDES or worst <= RESID_PS * 1e-12:
            if worst > RESID_PS * 1e-12:
                raise MeasureError(f"the delay is not log-linear over the {MIN_MAGNITUDES} smallest magnitudes "
                                   f"(largest residual {worst * 1e12:.1f} ps)")
            best = (t0, tau, k, use, worst)
        else:
            break
    t0, tau, k, use, worst = best
    if not 0 < tau <= TAU_MAX_PS * 1e-12:
        raise MeasureError(f"the fitted tau ({tau * 1e12:.1f} ps) lies outside (0, {TAU_MAX_PS:g}] ps")
    return best


def mtbf_years(t0, tau, t_large, t_avail, v_code, f_clk=F_CLK):
    """(MTBF in years, its log10, T_r, window 2 dV_m) of the module's formula."""
    if not (tau > 0 and v_code > 0 and f_clk > 0 and t_avail > t_large):
        raise MeasureError("the failure rate needs tau, V_code, f_clk > 0 and T_avail beyond the large-input delay")
    t_r = t_avail - t_large
    w = 2 * V0 * math.exp(-(t_large - t0) / tau)
    log_mtbf_s = t_r / tau / math.log(10) - math.log10(w / v_code * f_clk)
    log_years = log_mtbf_s - math.log10(SECONDS_A_YEAR)
    years = 10 ** log_years if log_years < 300 else float("inf")
    return years, log_years, t_r, w * math.exp(-t_r / tau)


def corner_key():
    process = (os.environ.get("SIGNOFF_PROCESS") or "").lower()
    if not process:
        corner = (os.environ.get("SIGNOFF_CORNER") or "").lower()
        process = corner[:2]
    if process not in FLOP_BUDGET_PS:
        raise MeasureError(f"no logic budget and code step for the process {process!r} (tt, ss, ff)")
    return process


def measure(folder, process=None):
    clk, d = read_seg(os.path.join(folder, "cmpdelay_seg.txt"))
    data = read_columns(os.path.join(folder, "cmpdelay.dat"), COLUMNS)
    recs = decisions(data, clk, d)
    process = process or corner_key()
    mags = sorted({abs(r["d"]) for r in recs})
    values = {}
    late, late_split = [], []
    both_max = 0.0
    for mg in mags:
        at = [r for r in recs if abs(abs(r["d"]) - mg) <= 1e-6 * mg and r["prior"] is not None]
        pc = [r for r in at if r["d"] > 0 and r["prior"] != r["final"]]
        nc = [r for r in at if r["d"] < 0 and r["prior"] != r["final"]]
        nh = [r for r in at if r["d"] < 0 and r["prior"] == r["final"]]
        if not pc or not nc or not nh:
            raise MeasureError(f"the schedule lacks a change decision at +{mg:.3g} V, one at -{mg:.3g} V or a hold "
                               f"decision at -{mg:.3g} V")
        lab = label(mg)
        dp = float(np.mean([r["delay"] for r in pc]))
        dn = float(np.mean([r["delay"] for r in nc]))
        values[f"cmp_delay_p{lab}_ps"] = dp * 1e12
        values[f"cmp_delay_n{lab}_ps"] = dn * 1e12
        values[f"cmp_delay_{lab}_ps"] = max(dp, dn) * 1e12
        held = [r["delay"] for r in nh if r["delay"] is not None]
        if held:
            values[f"cmp_delay_held_n{lab}_ps"] = float(np.mean(held)) * 1e12
        values[f"cmp_split_{lab}_ps"] = float(np.mean([r["split"] for r in at])) * 1e12
        if any(r["both"] for r in at):
            both_max = max(both_max, mg)
        for r in nc:
            late.append({"m": mg, "s": 1.0, "t": r["delay"]})
        for group, sign in ((nc, 1.0), (nh, -1.0)):
            for r in group:
                late_split.append({"m": mg, "s": sign, "t": r["split"]})
    # the latch's own resolution, against and with the stored state: tau, t0 and the stored
    # state's input k; then OUT's late edges (negative change decisions, against the stored
    # state) with that k
    t0_l, tau_l, k, used_l, worst_l = fit_smallest(late_split, "t")
    t0, tau, _, used, worst = fit_smallest(late, "t", k_fixed=k)
    for p in used:
        print(f"cmpdelay: fit point: d -{p['m'] * 1e6:.1f} uV, OUT falls {p['t'] * 1e12:.1f} ps after CLK")
    print(f"cmpdelay: latch fit over {len(used_l)} decisions up to {max(p['m'] for p in used_l) * 1e6:.0f} uV, "
          f"largest residual {worst_l * 1e12:.2f} ps")
    values["cmp_tau_ps"] = tau * 1e12
    values["cmp_t0_ps"] = t0 * 1e12
    values["cmp_kick_uv"] = k * 1e6
    values["cmp_fit_points"] = len(used)
    values["cmp_fit_max_uv"] = max(p["m"] for p in used) * 1e6
    values["cmp_fit_resid_ps"] = worst * 1e12
    values["cmp_tau_latch_ps"] = tau_l * 1e12
    values["cmp_t0_latch_ps"] = t0_l * 1e12
    values["cmp_fit_latch_max_uv"] = max(p["m"] for p in used_l) * 1e6
    if both_max > 0:
        values["cmp_both_max_uv"] = both_max * 1e6
    else:
        print("cmpdelay: no decision raised both SX and RX")
    t_large = values[f"cmp_delay_{label(mags[-1])}_ps"] * 1e-12
    t_avail = T_REF - FLOP_BUDGET_PS[process] * 1e-12
    years, log_years, t_r, window = mtbf_years(t0, tau, t_large, t_avail, CODE_STEP_V[process])
    values["cmp_tavail_ps"] = t_avail * 1e12
    values["cmp_tr_ps"] = t_r * 1e12
    values["cmp_window_log10_v"] = math.log10(window)
    if math.isfinite(years):
        values["cmp_mtbf_years"] = years
    else:
        print("cmpdelay: cmp_mtbf_years beyond 1e300, its log10 printed")
    values["cmp_mtbf_log10_years"] = log_years
    return values


def main():
    return run_post("cmpdelay", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
