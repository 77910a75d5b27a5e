#!/usr/bin/env python3
"""Command of the signoff bench `injection`: injection lock range of the main ring.

The main ring of ugari_rings (both rings with their tap loads as in ugari_core: ugari_buf on
main ring taps 0, 1 and 2 and replica tap 0, 50 fF on each I/Q buffer output, ugari_bufdum on
the other taps; and ugari_bias; the replica free-running beside it), injected by the real
ugari_pulse from a reference through 50 ohm with 100 ps edges (benches/injection.sp).
Everything it presets comes from its own runs at the corner it is given:

1. band search (Bench.presets), injection off: a scan of the band code 0..15 at mid-range VCTRL
   (vdd/2), BAND_SCAN_SEG_NS a band, gives each target (640 and 800 MHz) its nearest band b0;
   the band search proper then holds b0 - 1, b0 and b0 + 1 at mid-range for BAND_SEG_NS each
   and reads the last BAND_READ_NS, and the band nearest the target among those is its band
   (the window moves on where the target lies beyond it). The scan's short segments read low
   (after a band step the ring's frequency settles with a time constant of about 4.6 ns, so a
   6 ns segment read after 1.5 ns reads 4 to 5.5 % under the settled ring: tt_025C_1v80,
   drawn rings): they only narrow the choice. The band search's segments are as long as the
   VCTRL search's, so that both read a band at mid-range alike: they must agree within
   SEARCH_AGREE_PCT, else the presets fail;
2. VCTRL search: for each target its band at five VCTRL values around mid-range, held
   VCTRL_SEG_NS each and read over the last VCTRL_READ_NS; where the target is not inside
   the measured points, more points widen the span (never an extrapolation); the VCTRL for the
   target by interpolation between the two points that bracket it;
3. the lock range at each target's band and VCTRL, one run (Bench.lock_range, which the model
   and loop benches call at their own 800 MHz preset): the ring free-runs with injection off
   for FREE_NS (its start-up, note 67) and f_free is read over the last FREE_READ_NS of it;
   INJ_EN then rises between two REF edges, and REF, each of its edges placed by a
   piecewise-linear source, holds target / 8 for HOLD_REF periods and is ramped out to
   +RAMP_PCT over RAMP_REF periods, then holds target / 8 again and is ramped out to
   -RAMP_PCT (ramp_offsets). ugari_meas.injection reads the phase correction of each pulse
   from the ring's zero crossings before and after it, and the lock range from the curve's
   two extremes. On each ramp the ring follows its lock point out to the edge of its range and
   slips there; where it lingers, near the edge, the pulses sample the curve's extreme. The
   ramps' step, RAMP_PCT / RAMP_REF = 0.21 % of offset a period, sets how densely: on known
   curves the extremes read within 0.002 cycles a pulse, 0.025 % of offset
   (tests/test_injection.py), and at tt_025C_1v80 a ramp three times as slow moved the range by
   0.011 % (failure note 135). One run of about 375 ns at 800 MHz, 450 ns at 640 MHz. Where
   the range reaches past a ramp's end (the ring did not slip on that side: the offset from
   its free-running frequency to the target takes part of the ramp), the run is made again
   with both ramps RAMP_WIDEN times as far at the same step a period, at most RAMP_WIDENINGS
   times (inj_ramp_640_pct, inj_ramp_800_pct: the ramp that found both sides).

Figures: inj_low_pct / inj_high_pct (the magnitudes of the range below and above the
free-running ring, the worse of 640 and 800 MHz), each target's pair (inj_low_640_pct, ...),
its curve's extremes (inj_c_max_640_cyc, inj_c_min_640_cyc: output cycles a pulse) and the
steepest slope between them (inj_slope_640), the presets, f_free, pulses read, sim_minutes
and cpu_minutes. It exits non-zero when ngspice or a measure fails.

measure(folder, header, netlist, corner, vdd) runs it all and returns the figures, for use by
other scripts.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import injection, presets, spice  # noqa: E402
from ugari_meas import levels as levels_of  # noqa: E402
from ugari_meas.script import run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402

TARGETS_MHZ = (640.0, 800.0)
BANDS = 16
SEARCH_START_NS = 40.0
# the band scan (short segments: it only narrows the choice) and the band and VCTRL searches
# (24 ns a point read over the last 6: 18 ns or more after a step, about four of the 4.6 ns
# with which the ring's frequency settles after a band step, so that a step of one band leaves
# under 0.1 % in the reading)
BAND_SCAN_SEG_NS, BAND_SCAN_READ_NS = 6.0, 4.5
BAND_SEG_NS, BAND_READ_NS = 24.0, 6.0
VCTRL_SEG_NS, VCTRL_READ_NS = 24.0, 6.0
VCTRL_STEPS_V = (-0.24, -0.12, 0.0, 0.12, 0.24)
VCTRL_WIDEN_V = 0.12      # each widening of a VCTRL search that does not bracket its target
VCTRL_MARGIN_V = 0.4      # VCTRL searched within [VCTRL_MARGIN_V, vdd - VCTRL_MARGIN_V]
SEARCH_AGREE_PCT = 0.2    # the band search and the VCTRL search at the same band and VCTRL
BAND_MOVES = 3            # moves of the band search's window before it fails
# lock-range run: the ring's frequency still rises 0.03 % from 35 to 45 ns after the kick and
# holds within 0.01 % after that (tt_025C_1v80, schematic; note 67)
FREE_NS, FREE_READ_NS = 72.0, 14.0
# REF's ramps, percent about target / 8: past the +/-2 % the design aims at, with room for the
# main ring's free-running offset against the target
RAMP_PCT = 2.5
RAMP_REF = 12            # reference periods of each ramp (0.208 % of offset a period)
# A range that reaches past a ramp's end on either side (the ring did not slip there:
# ugari_meas.injection.RampShort) is run again with both ramps RAMP_WIDEN times as far and as
# many periods longer, the same 0.208 % a period, at most RAMP_WIDENINGS times
RAMP_WIDEN = 1.6
RAMP_WIDENINGS = 2
HOLD_REF = 3             # periods at 0 offset before each ramp
REF_EDGE_NS = 0.1
REF_FIRST_NS = 2.0       # REF's first rising edge
KICK_V = 0.2
COLUMNS = ["mp0", "mn0", "ref"]     # inj.dat: the main ring's tap 0, REF
LEVELS = ["ugari_ring", "ugari_rings"]  # the SPICE levels above the leaf cells


def deck(corner, vdd, header, netlist, levels, stimulus, params):
    body = open(os.path.join(ROOT, "benches", "injection.sp")).read().split("\n", 1)[1]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/injection.sp must hold one line '* STIMULUS'")
    body = body.replace("* STIMULUS\n", "\n".join(stimulus) + "\n")
    body = spice.set_params(body, params, "benches/injection.sp")
    mid = 0.5 * vdd
    lines = [f"* Ugari injection bench at {corner} (written by benches/injection.py)",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{path}"' for path in levels),
             f".param vdd={vdd}",
             f".ic v(MP0)={mid + KICK_V:.3f} v(MN0)={mid - KICK_V:.3f} "
             f"v(RP0)={mid + KICK_V:.3f} v(RN0)={mid - KICK_V:.3f}"]
    return "\n".join(lines) + "\n" + body


def search_reference(vdd, tref_ns=10.0, tdel_ns=20.0):
    """REF for the searches (injection off): a pulse train, INJ_EN low."""
    return [f"VREF REFS 0 PULSE(0 {vdd} {tdel_ns}n {REF_EDGE_NS}n {REF_EDGE_NS}n "
            f"{tref_ns / 2 - REF_EDGE_NS}n {tref_ns}n)", "VIE IES 0 0"]


def stepped(vdd, segments, seg_ns):
    """Sources for [(band, vctrl), ...] held seg_ns each after the start-up."""
    stim = [f"VCS VCS 0 {spice.pwl([v for _, v in segments], SEARCH_START_NS, seg_ns)}"]
    for bit in range(4):
        stim.append(f"VB{bit} B{bit}S 0 {spice.pwl([vdd * ((b >> bit) & 1) for b, _ in segments], SEARCH_START_NS, seg_ns)}")
    return stim + search_reference(vdd)


def constant(vdd, band, vctrl):
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    return stim


def ramp_offsets(ramp_pct=None, periods=None, hold=None):
    """REF's offset (a fraction of f_target / N) in each reference period of the injected part:
    `hold` periods at 0, a ramp out to +ramp_pct over `periods` periods, `hold` at 0 again and
    a ramp out to -ramp_pct. Each ramp leaves the lock range from inside it, so that the ring
    follows its lock point to that edge and slips there. The defaults are RAMP_PCT, RAMP_REF
    and HOLD_REF."""
    ramp_pct = RAMP_PCT if ramp_pct is None else ramp_pct
    periods = RAMP_REF if periods is None else periods
    hold = HOLD_REF if hold is None else hold
    if periods < 2 or hold < 1 or not ramp_pct > 0:
        raise MeasureError("ramp_offsets: each ramp needs two or more periods, a hold and a span")
    out = np.linspace(0.0, ramp_pct / 100.0, periods + 1)[1:]
    zero = np.zeros(hold)
    return np.concatenate([zero, out, zero, -out])


def ramp_edges(f_target, free_ns=None, offsets=None):
    """REF's rising edges (s) of the lock-range run and the time INJ_EN rises: REF at
    f_target / N from REF_FIRST_NS on, then one period at each of `offsets` (ramp_offsets()
    by default) and a last edge that ends the last period. INJ_EN rises midway through the
    period before the first of `offsets`, at free_ns (default FREE_NS) or later."""
    free_ns = FREE_NS if free_ns is None else free_ns
    offsets = ramp_offsets() if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not f_target > 0:
        raise MeasureError("ramp_edges: two or more periods and a target are needed")
    t_refs = injection.N_DIV / (f_target * (1.0 + offsets))
    t_free = injection.N_DIV / f_target
    t = REF_FIRST_NS * 1e-9
    edges = []
    while t < free_ns * 1e-9 + 0.5 * t_free:
        edges.append(t)
        t += t_free
    t_on = t - 0.5 * t_free
    for period in t_refs:
        edges.append(t)
        t += period
    edges.append(t)
    return np.array(edges), t_on


def ramp_sources(vdd, edges, t_on):
    """REF as a piecewise-linear source with every rising edge given (high for half of the
    period that follows it), and INJ_EN rising at t_on."""
    points = [(0.0, 0.0)]
    periods = np.diff(edges)
    for e, period in zip(edges, np.append(periods, periods[-1])):
        points += [(e, 0.0), (e + REF_EDGE_NS * 1e-9, vdd),
                   (e + 0.5 * period, vdd), (e + 0.5 * period + REF_EDGE_NS * 1e-9, 0.0)]
    ref = "VREF REFS 0 PWL(" + " ".join(f"{a * 1e9:.5f}n {v:.4f}" for a, v in points) + ")"
    inj = (f"VIE IES 0 PWL(0 0 {t_on * 1e9:.4f}n 0 {t_on * 1e9 + REF_EDGE_NS:.4f}n {vdd:.4f})")
    return [ref, inj]


def ngspice(folder, name, text):
    # each run writes a data file of its own name, so that runs side by side in one folder
    # do not share one
    text, data = spice.own_data(text, "inj.dat", name)
    kept = spice.run_deck(folder, name, text, [data], kept={data: f"{name}.dat"})
    return read_columns(kept[data], COLUMNS)


class Bench:
    """One corner's runs; levels are the SPICE files above the leaf cells (by default those of
    LEVELS that the netlist does not supply, ugari_meas.levels.above)."""

    def __init__(self, folder, header, netlist, corner, vdd, levels=None, log=print):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.corner, self.vdd = corner, float(vdd)
        self.levels = levels or levels_of.above(netlist, LEVELS)
        self.log = log

    def run(self, name, stimulus, params):
        return ngspice(self.folder, name, deck(self.corner, self.vdd, self.header, self.netlist,
                                               self.levels, stimulus, params))

    def search(self, name, segments, seg_ns, read_ns):
        tstop = SEARCH_START_NS + len(segments) * seg_ns + 0.5
        data = self.run(name, stepped(self.vdd, segments, seg_ns), {"tstop": f"{tstop:.4f}n"})
        d = data["mp0"] - data["mn0"]
        out = []
        for k in range(len(segments)):
            t1 = (SEARCH_START_NS + (k + 1) * seg_ns) * 1e-9
            out.append(presets.segment_frequency(data["t"], d, t1 - read_ns * 1e-9, t1))
        return np.array(out)

    def presets(self, targets_hz):
        """{target: (band, vctrl)} from the band and VCTRL searches (the module's steps 1 and
        2). What each target's searches read is kept in self.found[target] (a dict: band,
        vctrl, f_band_hz (the band search at mid-range), f_vctrl_mid_hz (the VCTRL search
        there), agree_pct, points)."""
        mid = 0.5 * self.vdd
        targets_hz = [float(f) for f in targets_hz]
        f_scan = self.search("search_band_scan", [(b, mid) for b in range(BANDS)],
                             BAND_SCAN_SEG_NS, BAND_SCAN_READ_NS)
        for b, f in enumerate(f_scan):
            self.log(f"injection: band scan: band {b:2d} at {mid:.3f} V: {f / 1e6:8.2f} MHz")
        bands, f_bands = self.band_search(targets_hz, [presets.choose_band(f_scan, f) for f in targets_hz])
        curves = self.vctrl_search(targets_hz, bands)
        self.found = {}
        out = {}
        for f_t, b, f_b in zip(targets_hz, bands, f_bands):
            v_pts, f_pts = curves[f_t]
            v_t, _ = presets.vctrl_for(v_pts, f_pts, f_t)
            f_mid = dict(zip(np.round(v_pts, 6), f_pts))[round(mid, 6)]
            agree = 100.0 * (f_b / f_mid - 1.0)
            self.log(f"injection: band {b} at {mid:.3f} V reads {f_b / 1e6:.3f} MHz in the band search "
                     f"and {f_mid / 1e6:.3f} MHz in the VCTRL search ({agree:+.3f} %)")
            if abs(agree) > SEARCH_AGREE_PCT:
                raise MeasureError(f"the band search and the VCTRL search read band {b} at {mid:.3f} V "
                                   f"{agree:+.3f} % apart, more than {SEARCH_AGREE_PCT} %: a search is "
                                   "not settled")
            info = {"band": b, "vctrl": v_t, "f_band_hz": f_b, "f_vctrl_mid_hz": f_mid,
                    "agree_pct": agree, "points": len(v_pts)}
            self.found[f_t] = info
            out[f_t] = (b, v_t)
        return out

    def band_search(self, targets_hz, starts):
        """Each target's band: the nearest among b0 - 1, b0, b0 + 1 (b0 from `starts`) at
        mid-range, read with the VCTRL search's settling; a window whose nearest band lies at
        its edge with the target beyond moves that way (at most BAND_MOVES times).
        Returns (bands, their frequencies at mid-range)."""
        mid = 0.5 * self.vdd
        centres = list(starts)
        done = [None] * len(targets_hz)
        for move in range(BAND_MOVES + 1):
            todo = [k for k, d in enumerate(done) if d is None]
            if not todo:
                break
            windows = {k: [b for b in (centres[k] - 1, centres[k], centres[k] + 1) if 0 <= b < BANDS]
                       for k in todo}
            segments = [(b, mid) for k in todo for b in windows[k]]
            f_seg = self.search(f"search_band{'' if move == 0 else move}", segments, BAND_SEG_NS, BAND_READ_NS)
            pos = 0
            for k in todo:
                w = windows[k]
                f_w = f_seg[pos:pos + len(w)]
                pos += len(w)
                for b, f in zip(w, f_w):
                    self.log(f"injection: band search: band {b:2d} at {mid:.3f} V: {f / 1e6:8.2f} MHz")
                j = presets.choose_band(f_w, targets_hz[k])
                beyond = ((j == len(w) - 1 and f_w[j] < targets_hz[k] and w[j] < BANDS - 1)
                          or (j == 0 and f_w[j] > targets_hz[k] and w[j] > 0))
                if beyond:
                    centres[k] = w[j] + (1 if f_w[j] < targets_hz[k] else -1)
                else:
                    done[k] = (w[j], float(f_w[j]))
        if any(d is None for d in done):
            raise MeasureError(f"the band search's window moved {BAND_MOVES} times without "
                               "holding the target")
        return [d[0] for d in done], [d[1] for d in done]

    def vctrl_search(self, targets_hz, bands):
        """Each target's measured tuning curve at its band, {target: (vctrl points, freqs)}:
        VCTRL_STEPS_V about mid-range, widened by VCTRL_WIDEN_V at the side the target lies
        beyond until the points bracket it (within VCTRL_MARGIN_V of the rails)."""
        mid = 0.5 * self.vdd
        lo_v, hi_v = VCTRL_MARGIN_V, self.vdd - VCTRL_MARGIN_V
        points = {f_t: [mid + dv for dv in VCTRL_STEPS_V] for f_t in targets_hz}
        curves = {f_t: ([], []) for f_t in targets_hz}
        new = dict(points)
        run = 0
        while new:
            segments = [(b, v) for f_t, b in zip(targets_hz, bands) if f_t in new for v in new[f_t]]
            f_seg = self.search(f"search_vctrl{'' if run == 0 else run}", segments, VCTRL_SEG_NS, VCTRL_READ_NS)
            pos = 0
            for f_t, b in zip(targets_hz, bands):
                if f_t not in new:
                    continue
                for v in new[f_t]:
                    curves[f_t][0].append(v)
                    curves[f_t][1].append(float(f_seg[pos]))
                    self.log(f"injection: VCTRL search: band {b} at {v:.3f} V: {f_seg[pos] / 1e6:8.2f} MHz")
                    pos += 1
            more = {}
            for f_t in new:
                v, f = np.array(curves[f_t][0]), np.array(curves[f_t][1])
                if f[np.argmin(v)] > f_t:
                    step = v.min() - VCTRL_WIDEN_V
                    if step < lo_v - 1e-9:
                        raise MeasureError(f"{f_t / 1e6:.1f} MHz lies below the VCTRL search's curve "
                                           f"down to {v.min():.3f} V ({f[np.argmin(v)] / 1e6:.2f} MHz)")
                    more[f_t] = [step]
                elif f[np.argmax(v)] < f_t:
                    step = v.max() + VCTRL_WIDEN_V
                    if step > hi_v + 1e-9:
                        raise MeasureError(f"{f_t / 1e6:.1f} MHz lies above the VCTRL search's curve "
                                           f"up to {v.max():.3f} V ({f[np.argmax(v)] / 1e6:.2f} MHz)")
                    more[f_t] = [step]
            new = more
            run += 1
        return {f_t: (np.array(c[0]), np.array(c[1])) for f_t, c in curves.items()}

    def lock_range(self, name, band, vctrl, f_target):
        """The lock range at one band and VCTRL from one run (the module's step 3), or from a
        run with wider ramps where the range reached past an end of them (RAMP_WIDEN, at most
        RAMP_WIDENINGS more runs, NAME_wide1, ...): ugari_meas.injection.measure's dict
        (inj_low_pct, inj_high_pct, f_free, ..., ramp_pct)."""
        ramp = RAMP_PCT
        for widening in range(RAMP_WIDENINGS + 1):
            run_name = name if widening == 0 else f"{name}_wide{widening}"
            periods = int(round(RAMP_REF * ramp / RAMP_PCT))
            edges, t_on = ramp_edges(f_target, offsets=ramp_offsets(ramp, periods))
            tstop = edges[-1] + 0.3e-9
            data = self.run(run_name, constant(self.vdd, band, vctrl) + ramp_sources(self.vdd, edges, t_on),
                            {"tstop": f"{tstop * 1e9:.4f}n"})
            d = data["mp0"] - data["mn0"]
            free = (FREE_NS - FREE_READ_NS) * 1e-9, FREE_NS * 1e-9
            if not free[1] < t_on:
                raise MeasureError("the free-running window ends after injection starts")
            try:
                out = injection.measure(data["t"], d, data["ref"], self.vdd, t_on, free)
                break
            except injection.RampShort as short:
                if widening == RAMP_WIDENINGS:
                    raise
                self.log(f"injection: {run_name}: the lock range reaches past the +/-{ramp:.2f} % "
                         f"ramp on its {short.side} side: again with +/-{ramp * RAMP_WIDEN:.2f} %")
                ramp *= RAMP_WIDEN
        out["ramp_pct"] = ramp
        self.log(f"injection: {name}: band {band}, VCTRL {vctrl:.4f} V: f_free {out['f_free'] / 1e6:.4f} MHz, "
                 f"{out['pulses']} pulses, phase correction {out['c_min']:+.4f} to {out['c_max']:+.4f} "
                 f"cycles (at {out['psi_min']:.3f} and {out['psi_max']:.3f}), steepest slope "
                 f"{out['slope_min']:.2f}: lock range -{out['inj_low_pct']:.3f} % to "
                 f"+{out['inj_high_pct']:.3f} %")
        return out


def worst(ranges):
    """The narrower side of each over several ranges [(low_pct, high_pct), ...]: (low, high)."""
    ranges = list(ranges)
    if not ranges:
        raise MeasureError("worst: no lock range")
    return min(r[0] for r in ranges), min(r[1] for r in ranges)


def measure(folder, header, netlist, corner, vdd, levels=None, log=print):
    """All figures of the bench at one corner (a dict of name -> number)."""
    bench = Bench(folder, header, netlist, corner, vdd, levels, log)
    figures = {}
    found = bench.presets([f * 1e6 for f in TARGETS_MHZ])
    ranges = []
    for f_t in TARGETS_MHZ:
        band, vctrl = found[f_t * 1e6]
        tag = f"{f_t:.0f}"
        got = bench.lock_range(f"lock_{tag}", band, vctrl, f_t * 1e6)
        figures[f"band_{tag}"] = float(band)
        figures[f"vctrl_{tag}_v"] = vctrl
        figures[f"f_free_{tag}_mhz"] = got["f_free"] / 1e6
        figures[f"inj_low_{tag}_pct"] = got["inj_low_pct"]
        figures[f"inj_high_{tag}_pct"] = got["inj_high_pct"]
        figures[f"inj_c_max_{tag}_cyc"] = got["c_max"]
        figures[f"inj_c_min_{tag}_cyc"] = got["c_min"]
        figures[f"inj_slope_{tag}"] = got["slope_min"]
        figures[f"inj_pulses_{tag}"] = float(got["pulses"])
        figures[f"inj_ramp_{tag}_pct"] = got["ramp_pct"]
        ranges.append((got["inj_low_pct"], got["inj_high_pct"]))
    figures["inj_low_pct"], figures["inj_high_pct"] = worst(ranges)
    return figures


def main():
    corner, vdd, folder, header, netlist = signoff_env("injection", "corner", "vdd", "dir", "header", "netlist")
    return run_command_bench("injection", lambda: measure(folder, header, netlist, corner, vdd,
                                                          log=lambda s: print(s, flush=True)))


if __name__ == "__main__":
    sys.exit(main())
