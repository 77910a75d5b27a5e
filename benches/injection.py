#!/usr/bin/env python3
"""Command of the signoff bench `injection`: injection lock range of the main ring.

The main ring (ugari_ring with its tap loads as in ugari_core: ugari_buf on taps 0 and 2,
50 fF on each buffer output, ugari_bufdum on taps 1 and 3; and ugari_bias), injected by the real ugari_pulse from a reference through 50 ohm with 100 ps
edges, INJ_EN high (benches/injection.sp). Everything it presets comes from its own runs at
the corner it is given:

1. band search: the band code stepped 0..15 at mid-range VCTRL (vdd/2), injection off; for each
   target (640 and 800 MHz) the band nearest it (ugari_meas.presets, as the loop bench does);
2. VCTRL search: for each target its band at five VCTRL values around mid-range, held 16 ns
   each; the VCTRL for the target by interpolation;
3. free run at both presets (injection off): the ring's free-running frequency f_free over
   the last 12 ns of 50 ns, the figure the offsets are taken from;
4. lock runs: REF at (1 + offset) x f_free / 8 with injection on from the start, START_NS of
   start-up and then RUN_REF reference periods; ugari_meas.injection judges lock over the last
   WINDOW of them (bounded phase against REF). On each side of 0 a search of SEARCH_STEPS runs:
   first FIRST_PCT, then STEP_PCT further out while locked, and bisection between the furthest
   locked offset (0 at first) and the nearest failed one after a failure (1 % -> 2 % or
   0.5 % -> 3 %, 1.5 %, 0.75 % or 0.25 % -> 4 %, 2.5 %, 1.75 %, 1.25 %, 0.875 %, 0.625 %,
   0.375 % or 0.125 %: an eighth of a percent near 0, where the ring's range on its weak side
   ends, and a quarter above 1 %); the figure is the furthest locked offset of that side
   (every nearer offset tried locked too). Sixteen lock runs a corner.

Figures: inj_low_pct / inj_high_pct (the magnitudes of the furthest locked offsets below and
above, the worse of 640 and 800 MHz), each target's pair (inj_low_640_pct, ...), the presets,
f_free, a spur estimate from the edge phases of the locked run nearest 0 on each side
(inj_spur_est_dbc, the worse), and sim_minutes. It exits non-zero when ngspice or a measure
fails.

measure(folder, header, netlist, corner, vdd) runs it all and returns the figures, for use by
other scripts (the model's parameters).
"""
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import injection, presets, spice  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402

TARGETS_MHZ = (640.0, 800.0)
BANDS = 16
SEARCH_START_NS = 40.0
BAND_SEG_NS, BAND_READ_NS = 6.0, 4.5
VCTRL_SEG_NS, VCTRL_READ_NS = 16.0, 6.0
VCTRL_STEPS_V = (-0.24, -0.12, 0.0, 0.12, 0.24)
FREE_NS, FREE_READ_NS = 100.0, 30.0   # the ring creeps for about 40 ns after a step (note 67)
START_NS = 40.0          # start-up before the first reference edge is counted (note 67)
RUN_REF = 24             # reference periods after the start-up
FIRST_PCT = 1.0          # the first offset tried on each side
STEP_PCT = 1.0           # then this far out while locked; after a failure, bisection
SEARCH_STEPS = 4         # runs on each side of each target (0.125 % resolution near 0)
KICK_V = 0.2
COLUMNS = ["p0", "n0", "ref"]


def set_param(text, values):
    """Rewrite the deck's `.param` line entries named in values."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise MeasureError(f"benches/injection.sp has {count} .param entries {name}=..., expected one")
    return text


def pwl(levels, start_ns, seg_ns, edge_ns=0.1):
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start_ns + k * seg_ns
        points += [(t, levels[k - 1]), (t + edge_ns, levels[k])]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def deck(corner, vdd, header, netlist, levels, stimulus, params):
    body = open(os.path.join(ROOT, "benches", "injection.sp")).read().split("\n", 1)[1]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/injection.sp must hold one line '* STIMULUS'")
    body = body.replace("* STIMULUS\n", "\n".join(stimulus) + "\n")
    body = set_param(body, params)
    mid = 0.5 * vdd
    lines = [f"* Ugari injection bench at {corner} (written by benches/injection.py)",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{path}"' for path in levels),
             f".param vdd={vdd}",
             f".ic v(P0)={mid + KICK_V:.3f} v(N0)={mid - KICK_V:.3f}"]
    return "\n".join(lines) + "\n" + body


def stepped(vdd, segments, seg_ns):
    """Sources for [(band, vctrl), ...] held seg_ns each after the start-up."""
    stim = [f"VCS VCS 0 {pwl([v for _, v in segments], SEARCH_START_NS, seg_ns)}"]
    for bit in range(4):
        stim.append(f"VB{bit} B{bit}S 0 {pwl([vdd * ((b >> bit) & 1) for b, _ in segments], SEARCH_START_NS, seg_ns)}")
    return stim


def constant(vdd, band, vctrl):
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    return stim


def ngspice(folder, name, text):
    # each run writes a data file of its own name, so that runs side by side (the model
    # bench's two sides) do not share one
    text, data = spice.own_data(text, "inj.dat", name)
    kept = spice.run_deck(folder, name, text, [data], kept={data: f"{name}.dat"})
    return read_columns(kept[data], COLUMNS)


class Bench:
    """One corner's runs; levels are the SPICE files above the leaf cells (ugari_ring)."""

    def __init__(self, folder, header, netlist, corner, vdd, levels=None, log=print):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.corner, self.vdd = corner, float(vdd)
        self.levels = levels or [os.path.join(ROOT, "spice", "ugari_ring.spice")]
        self.log = log

    def run(self, name, stimulus, params):
        return ngspice(self.folder, name, deck(self.corner, self.vdd, self.header, self.netlist,
                                               self.levels, stimulus, params))

    def search(self, name, segments, seg_ns, read_ns):
        tstop = SEARCH_START_NS + len(segments) * seg_ns + 0.5
        data = self.run(name, stepped(self.vdd, segments, seg_ns), {"tstop": f"{tstop:.4f}n", "inj_en": 0})
        d = data["p0"] - data["n0"]
        out = []
        for k in range(len(segments)):
            t1 = (SEARCH_START_NS + (k + 1) * seg_ns) * 1e-9
            out.append(presets.segment_frequency(data["t"], d, t1 - read_ns * 1e-9, t1))
        return np.array(out)

    def presets(self, targets_hz):
        """{target: (band, vctrl, f_free)} from the band, VCTRL and free-run searches."""
        mid = 0.5 * self.vdd
        f_bands = self.search("search_band", [(b, mid) for b in range(BANDS)], BAND_SEG_NS, BAND_READ_NS)
        for b, f in enumerate(f_bands):
            self.log(f"injection: band search: band {b:2d} at {mid:.3f} V: {f / 1e6:8.2f} MHz")
        v_points = [mid + dv for dv in VCTRL_STEPS_V]
        bands = [presets.choose_band(f_bands, f) for f in targets_hz]
        segments = [(b, v) for b in bands for v in v_points]
        f_points = self.search("search_vctrl", segments, VCTRL_SEG_NS, VCTRL_READ_NS)
        out = {}
        vctrls = []
        for k, (f_t, b) in enumerate(zip(targets_hz, bands)):
            f_k = f_points[k * len(v_points):(k + 1) * len(v_points)]
            for v, f in zip(v_points, f_k):
                self.log(f"injection: VCTRL search: band {b} at {v:.3f} V: {f / 1e6:8.2f} MHz")
            v_t, _ = presets.vctrl_for(v_points, f_k, f_t)
            vctrls.append(v_t)
        # free run at each preset: one segment each, FREE_NS long
        segments = list(zip(bands, vctrls))
        f_free = self.search("free_run", segments, FREE_NS, FREE_READ_NS)
        for f_t, b, v, f in zip(targets_hz, bands, vctrls, f_free):
            if not f > 0:
                raise MeasureError(f"the ring did not oscillate at band {b}, VCTRL {v:.3f} V")
            out[f_t] = (b, v, float(f))
        return out

    def lock(self, name, band, vctrl, f_free, offset_pct):
        """Judge lock with REF at (1 + offset) f_free / 8; returns the judgement and the spur
        estimate of a locked run (None when not locked)."""
        tref = injection.N_DIV / (f_free * (1.0 + offset_pct / 100.0))
        tdel = START_NS * 1e-9 - 20 * tref / injection.N_DIV   # first edges during start-up
        tdel = max(tdel, 2e-9)
        tstop = START_NS * 1e-9 + (RUN_REF + 0.3) * tref
        data = self.run(name, constant(self.vdd, band, vctrl), {
            "tstop": f"{tstop * 1e9:.4f}n", "tref": f"{tref * 1e9:.6f}n",
            "tdel": f"{tdel * 1e9:.4f}n", "inj_en": 1})
        d = data["p0"] - data["n0"]
        result = injection.judge(data["t"], d, data["ref"], self.vdd)
        spur = None
        if result["locked"]:
            try:
                spur = injection.spur_from_edges(data["t"], d, data["ref"], self.vdd)
            except MeasureError:
                result["locked"] = False
        self.log(f"injection: {name}: offset {offset_pct:+.3f} %: locked {result['locked']}, "
                 f"span {result['span_deg']:.1f} deg, drift {result['drift_deg']:.1f} deg, "
                 f"f/(8 fref) {result['f_ratio']:.5f}" + (f", spur estimate {spur:.1f} dBc" if spur is not None else ""))
        return result, spur

    def side(self, tag, band, vctrl, f_free, sign):
        """Binary search on one side: the furthest locked offset (magnitude, %) and the spur
        estimate of the locked run nearest 0 (None if none locked)."""
        tried, spurs = {}, {}
        offset, lo, hi = FIRST_PCT, 0.0, None
        for k in range(SEARCH_STEPS):
            result, spur = self.lock(f"lock_{tag}_{'m' if sign < 0 else 'p'}{k}", band, vctrl, f_free,
                                     sign * offset)
            tried[sign * offset] = result["locked"]
            if spur is not None:
                spurs[offset] = spur
            if result["locked"]:
                lo = offset
                offset = offset + STEP_PCT if hi is None else 0.5 * (lo + hi)
            else:
                hi = offset
                offset = 0.5 * (lo + hi)
        locked = sorted(o for o, ok in tried.items() if ok)
        failed = sorted(abs(o) for o, ok in tried.items() if not ok)
        best = max((abs(o) for o in locked if not failed or abs(o) < min(failed)), default=0.0)
        near = spurs[min(spurs)] if spurs else None
        return best, near


def measure(folder, header, netlist, corner, vdd, levels=None, log=print):
    """All figures of the bench at one corner (a dict of name -> number)."""
    bench = Bench(folder, header, netlist, corner, vdd, levels, log)
    figures = {}
    found = bench.presets([f * 1e6 for f in TARGETS_MHZ])
    lows, highs, spurs = [], [], []
    for f_t in TARGETS_MHZ:
        band, vctrl, f_free = found[f_t * 1e6]
        tag = f"{f_t:.0f}"
        figures[f"band_{tag}"] = float(band)
        figures[f"vctrl_{tag}_v"] = vctrl
        figures[f"f_free_{tag}_mhz"] = f_free / 1e6
        low, s_low = bench.side(tag, band, vctrl, f_free, -1)
        high, s_high = bench.side(tag, band, vctrl, f_free, +1)
        figures[f"inj_low_{tag}_pct"] = low
        figures[f"inj_high_{tag}_pct"] = high
        lows.append(low)
        highs.append(high)
        spurs += [s for s in (s_low, s_high) if s is not None]
    figures["inj_low_pct"] = min(lows)
    figures["inj_high_pct"] = min(highs)
    if spurs:
        figures["inj_spur_est_dbc"] = max(spurs)
    return figures


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"injection: error: ${name} is not set (run this through signoff)")
    return value


def main():
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    start = time.monotonic()
    try:
        figures = measure(folder, header, netlist, corner, vdd, log=lambda s: print(s, flush=True))
    except MeasureError as error:
        print(f"injection: error: {error}", file=sys.stderr)
        return 1
    figures["sim_minutes"] = (time.monotonic() - start) / 60.0
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
