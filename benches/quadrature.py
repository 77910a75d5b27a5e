#!/usr/bin/env python3
"""Command of the signoff bench `quadrature`: the main ring's I/Q error before and after the
trim search of the logic's integrator, on transistors (benches/quadrature.sp).

The circuit is the main ring of ugari_rings (the replica beside it on one VBNR), every tap
pair loaded as in ugari_core, ugari_bias, the real ugari_pulse from REF (through 50 ohm, 100 ps
edges) with injection on, and the quadrature stage as in ugari_core in transistors: ugari_iqdet
on I, IB, Q, QB, ugari_cmp from DP/DN clocked by IQ_CLK, ugari_qtrim on Q/QB at the
integrator's code and on I/IB at code 16. Everything it presets comes from its own runs at the
corner it is given:

1. the band and VCTRL for 800 MHz: benches/injection.py's band and VCTRL searches (its
   Bench.presets: the main ring, injection off) run on this bench's own circuit, the deck with
   the integrator's lines replaced by ties (the Q trim at code 16, IQ_CLK low), so that a
   mismatch sample is the same devices in the searches and the transient (failure note 218);
2. one transient at that band and VCTRL with REF at 800 MHz / 8, so that the main ring is
   injection-locked from the start (both rings kicked at t = 0), and the integrator
   rtl/ugari_qcal.sv co-simulated in d_cosim (built in the run folder with Verilator, around
   the wrapper ugari_qcal_cosim written there): reset released at 1 ns, start raised at
   START_NS, once the ring is locked and the buffers' coupling has settled (failure note on
   the buffers' settling); SETTLE and VOTES at SETTLE_LOG2 and VOTES_LOG2 (below: why those).
   The integrator's first trial code is 16, its reset code, so the span of code 16 from reset
   to its first decision is the untrimmed state; it then sets the five bits from the MSB, one
   step of SETTLE + 2 VOTES + 1 REF cycles (ugari_qcal's timing) each, and done rises with
   the code it ends on, which holds for the next step (the first step of tracking). The
   transient ends TAIL_REF REF cycles after that step's decision would fall.

Reading (ugari_meas.quadrature): the code in each span from the recorded QT0..QT4; in each
span, over its last whole REF periods after SKIP_REF (the trim's gates through 1 kohm and the
output edges settle within one), the I/Q error from the rising edges of I and Q (their mean
delay over 8 output periods a REF period) and from the falling edges; the mean of DP - DN over
the same window.

Figures: untrimmed_err_deg (|e| from the rising edges at code 16 before the search) and
untrimmed_err_signed_deg, untrimmed_fall_err_signed_deg; trimmed_err_deg (|e| from the rising
edges at the code the search ends on), trimmed_err_signed_deg, trimmed_fall_err_signed_deg and
trimmed_err_worst_deg (the larger of the rising and falling edges' magnitudes); qtrim_code;
qtrim_step_deg (the least-squares slope of e, the mean of the rising and falling edges'
figures, against the code over the codes visited) and qtrim_range_deg (31 steps);
det_gain_mv_deg (the slope of DP - DN against that e over the same codes); periods_read (output
periods a window), the presets, qtrim_limit, sim_minutes and cpu_minutes. It exits non-zero
when ngspice, the logic's build or a measure fails, or the search does not end in the run.
"""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import quadrature, spice  # noqa: E402
from ugari_meas import levels as levels_of  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402



def _injection_bench():
    """benches/injection.py (its Bench: the band and VCTRL searches), loaded by path."""
    path = os.path.join(ROOT, "benches", "injection.py")
    spec = importlib.util.spec_from_file_location("ugari_bench_injection", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TARGET_MHZ = 800.0
N_DIV = 8
REF_EDGE_NS = 0.1
REF_FIRST_NS = 2.0
RESET_NS = 1.0
KICK_V = 0.2
# The integrator's start: the ring injection-locked and the buffers' AC coupling settled
# (their duty cycle settles over about 150 ns after the start; benches/buffers.sp); the first
# decision falls a step later still.
START_NS = 100.0
# SETTLE = 2^SETTLE_LOG2 REF cycles, VOTES = 2^VOTES_LOG2 decisions a step
SETTLE_LOG2, VOTES_LOG2 = 2, 0
SKIP_REF = 1             # REF periods left out at the start of each span
TAIL_REF = 2             # REF periods after the first tracking step's decision
CODES = 32
COLUMNS = ["i", "q", "ib", "qb", "dp", "dn", "qt0", "qt1", "qt2", "qt3", "qt4", "iqclk", "iqout", "done", "limit", "ref"]
LEVELS = ["ugari_ring", "ugari_rings"]
RTL = os.path.join(ROOT, "rtl", "ugari_qcal.sv")

# One input vector and one output vector (d_cosim), bits listed from the most significant down
# as the deck's d_cosim instance lists its nodes.
WRAPPER = """`timescale 1ns/1ps
// ugari_qcal_cosim: written by benches/quadrature.py into its run folder (generated; not kept
// in the project); the integrator's
// ports as two vectors for d_cosim.
//   din  = {clk, rst_n, start, iq_out, ovr, ovr_code[4:0], settle_log2[1:0], votes_log2[1:0]}
//   dout = {iq_clk, qtrim[4:0], done, qtrim_limit}
module ugari_qcal_cosim (input logic [13:0] din, output logic [7:0] dout);
  ugari_qcal u_qcal (
    .clk(din[13]), .rst_n(din[12]), .start(din[11]), .iq_out(din[10]), .ovr(din[9]),
    .ovr_code(din[8:4]), .settle_log2(din[3:2]), .votes_log2(din[1:0]),
    .iq_clk(dout[7]), .qtrim(dout[6:2]), .done(dout[1]), .qtrim_limit(dout[0]));
endmodule
"""
# lint warnings do not stop the build (the logic's own lint is its flow's)
VLT = "`verilator_config\nlint_off\n"
LOGIC_SO = "ugari_qcal_cosim.so"


def step_ref(settle_log2, votes_log2):
    """REF cycles of one step of the integrator: k0 + 2 VOTES + 1, k0 = SETTLE | 1."""
    return ((1 << settle_log2) | 1) + 2 * (1 << votes_log2) + 1


def compile_logic(folder):
    """The integrator for d_cosim, built with Verilator through ngspice's vlnggen script in the
    run folder (the library ugari_qcal_cosim.so, loaded by d_cosim in ngspice's own thread):
    the simulation arguments of the deck's model line. Not Icarus: ngspice steps back in time
    after a rejected time point, and the Icarus shim can't follow it (failure note 215)."""
    if not os.path.isfile(RTL):
        raise MeasureError("rtl/ugari_qcal.sv is not there")
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on the PATH (the integrator's build for d_cosim)")
    # vlnggen names its library after the first .v file among its arguments
    with open(os.path.join(folder, "ugari_qcal_cosim.v"), "w") as handle:
        handle.write(WRAPPER)
    with open(os.path.join(folder, "ugari_qcal_cosim.vlt"), "w") as handle:
        handle.write(VLT)
    so = os.path.join(folder, LOGIC_SO)
    if os.path.exists(so):
        os.remove(so)
    done = subprocess.run(["ngspice", "vlnggen", "ugari_qcal_cosim.vlt", "ugari_qcal_cosim.v", RTL],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not os.path.isfile(so):
        raise MeasureError(f"verilator (ngspice vlnggen) failed on the integrator: "
                           f"{(done.stdout + done.stderr).strip()[-400:]}")
    return f'simulation="./{LOGIC_SO}"'


def set_param(text, values):
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise MeasureError(f"benches/quadrature.sp has {count} .param entries {name}=..., expected one")
    return text


def stimulus(vdd, band, vctrl, f_target, t_start, sim):
    t_ref = N_DIV / f_target
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    stim.append(f"VREF REFS 0 PULSE(0 {vdd} {REF_FIRST_NS}n {REF_EDGE_NS}n {REF_EDGE_NS}n "
                f"{t_ref * 1e9 / 2 - REF_EDGE_NS:.6f}n {t_ref * 1e9:.6f}n)")
    # a reset pulse (high, low from RESET_NS / 2 to RESET_NS, high): the integrator's
    # asynchronous reset acts on rst_n's falling edge, which a level low from t = 0 would not give
    stim.append(f"VIE IES 0 {vdd}")
    stim.append(f"VRST RSTS 0 PWL(0 {vdd} {RESET_NS / 2}n {vdd} {RESET_NS / 2 + 0.1}n 0 "
                f"{RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})")
    stim.append(f"VST STS 0 PWL(0 0 {t_start * 1e9:.4f}n 0 {t_start * 1e9 + 0.1:.4f}n {vdd})")
    stim.append(f".model qcal d_cosim {sim} delay=10e-12")
    return stim


# the search decks' ties in place of the integrator: the Q trim at code 16 and IQ_CLK low, each
# through 1 kohm as the integrator's outputs are
SEARCH_TIES = ["VQTL QTL 0 0", "VQTH QTH 0 {vdd}", "RQT0 QTL QT0 1k", "RQT1 QTL QT1 1k",
               "RQT2 QTL QT2 1k", "RQT3 QTL QT3 1k", "RQT4 QTH QT4 1k", "RIQC QTL IQ_CLK 1k"]
SEARCH_CONTROL = [".control", "set num_threads=1", "save MP0 MN0 REF", "run",
                  "wrdata inj.dat v(MP0) v(MN0) v(REF)", ".endc", ".end"]


def deck(corner, vdd, header, netlist, levels, stim, params, search=False):
    """The deck of one run: the transient with the integrator, or (search) the same circuit
    with the integrator's lines replaced by SEARCH_TIES, for injection.py's searches."""
    body = open(os.path.join(ROOT, "benches", "quadrature.sp")).read().split("\n", 1)[1]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/quadrature.sp must hold one line '* STIMULUS'")
    if search:
        m = re.search(r"(?ms)^\* INTEGRATOR .*?^\* END INTEGRATOR\n", body)
        c = re.search(r"(?ms)^\.control\n.*", body)
        if m is None or c is None:
            raise MeasureError("benches/quadrature.sp must hold its integrator's lines between "
                               "'* INTEGRATOR' and '* END INTEGRATOR', and a .control block")
        body = (body[:m.start()] + "\n".join(SEARCH_TIES) + "\n" + body[m.end():c.start()]
                + "\n".join(SEARCH_CONTROL) + "\n")
    body = set_param(body.replace("* STIMULUS\n", "\n".join(stim) + "\n"), params)
    mid = 0.5 * vdd
    lines = [f"* Ugari quadrature bench at {corner} (written by benches/quadrature.py)",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{path}"' for path in levels),
             f".param vdd={vdd}",
             f".ic v(MP0)={mid + KICK_V:.3f} v(MN0)={mid - KICK_V:.3f} "
             f"v(RP0)={mid + KICK_V:.3f} v(RN0)={mid - KICK_V:.3f}"]
    return "\n".join(lines) + "\n" + body


def window(span, t_ref, t_end, skip_ref=SKIP_REF):
    """The last whole REF periods of a span after skip_ref: (t0, t1, REF periods); a span that
    runs to the record's end t_end ends one REF period earlier, so that Q's edge after each
    of I's edges in it lies inside the record."""
    t_a, t_b, _ = span
    if t_b >= t_end:
        t_b -= t_ref
    n = int(np.floor((t_b - t_a) / t_ref + 1e-9)) - skip_ref
    if n < 1:
        raise MeasureError(f"quadrature: the span {t_a * 1e9:.2f} to {t_b * 1e9:.2f} ns holds no whole "
                           "REF period after its settling")
    return t_b - n * t_ref, t_b, n


def read_span(data, span, t_ref, vdd):
    t = data["t"]
    t0, t1, n = window(span, t_ref, t[-1])
    rise = quadrature.iq_error(t, data["i"], data["q"], vdd / 2, t0, t1, rising=True)
    fall = quadrature.iq_error(t, data["i"], data["q"], vdd / 2, t0, t1, rising=False)
    # the complementary pair: QB's lag behind IB (the same convention), from its rising edges
    comp = quadrature.iq_error(t, data["ib"], data["qb"], vdd / 2, t0, t1, rising=True)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("quadrature: no samples of DP - DN in a window")
    d = data["dp"][sel] - data["dn"][sel]
    # time-weighted mean of DP - DN over the window
    dpdn = float(np.trapezoid(d, t[sel]) / (t[sel][-1] - t[sel][0]))
    return {"code": span[2], "t0": t0, "t1": t1, "ref_periods": n, "rise": rise["err_deg"],
            "fall": fall["err_deg"], "comp": comp["err_deg"], "drift": rise["drift_deg"],
            "edges": rise["edges"],
            "dpdn_v": dpdn}


def analyse(data, vdd, f_target, t_start, settle_log2, votes_log2, log=print):
    """The figures of one transient (a dict of name -> number)."""
    t_ref = N_DIV / f_target
    t = data["t"]
    # a code held less than a quarter of a REF period is one passing while bits change together
    spans = quadrature.code_spans(t, [data[f"qt{k}"] for k in range(5)], vdd / 2, min_span=0.25 * t_ref)
    # from the span that holds the start on (before the logic's first event its outputs read 0)
    spans = [s for s in spans if s[1] > t_start]
    if not spans or spans[0][0] > t_start or spans[0][2] != 16:
        raise MeasureError(f"quadrature: the trim code at the start is {spans[0][2] if spans else None}, "
                           "not the reset code 16")
    above = np.nonzero(data["done"] > vdd / 2)[0]
    if above.size == 0:
        raise MeasureError("quadrature: the integrator's search did not end (done never rose) in the run")
    t_done = float(t[above[0]])
    # the span holding done's rise: the code the search ends on (its change and done's rise
    # come at the same REF edge, through different bridges)
    k_end = next((k for k, s in enumerate(spans) if s[0] <= t_done + 0.5 * t_ref <= s[1]), None)
    if k_end is None or k_end < 1:
        raise MeasureError("quadrature: no span of the final code after done rose")
    step = step_ref(settle_log2, votes_log2)
    if len(spans) < 2:
        raise MeasureError("quadrature: the code never changed after the start")
    searched = spans[:k_end + 1]
    for span in searched[:-1]:
        if span is not searched[0] and abs((span[1] - span[0]) / t_ref - step) > 1.0:
            raise MeasureError(f"quadrature: a search step of {(span[1] - span[0]) / t_ref:.1f} REF "
                               f"cycles, expected {step}")
    final = spans[k_end]
    if (final[1] - final[0]) / t_ref < step - 1.0:
        raise MeasureError(f"quadrature: the final code held {(final[1] - final[0]) / t_ref:.1f} REF "
                           f"cycles in the run, a step ({step}) needed")
    # the untrimmed window: code 16's span, as long as a search step's window (the last
    # step - SKIP_REF REF periods before its first decision)
    first = (max(spans[0][1] - step * t_ref, spans[0][0]), spans[0][1], 16)
    reads = [read_span(data, first, t_ref, vdd)]
    reads += [read_span(data, s, t_ref, vdd) for s in searched[1:]]
    for r in reads:
        log(f"quadrature: code {r['code']:2d} over {r['t0'] * 1e9:7.2f} to {r['t1'] * 1e9:7.2f} ns "
            f"({r['ref_periods']} REF periods, {r['edges']} rising edges): e {r['rise']:+.3f} deg rising, "
            f"{r['fall']:+.3f} deg falling, IB/QB {r['comp']:+.3f} deg, drift {r['drift']:+.3f} deg, DP - DN {r['dpdn_v'] * 1e3:+.2f} mV")
    codes = np.array([r["code"] for r in reads], dtype=float)
    e_mean = np.array([0.5 * (r["rise"] + r["fall"]) for r in reads])
    dpdn = np.array([r["dpdn_v"] for r in reads])
    step_deg = quadrature.fit_slope(codes, e_mean, "trim step")
    gain = quadrature.fit_slope(e_mean, dpdn * 1e3, "detector gain")
    untrimmed, trimmed = reads[0], reads[-1]
    limit = float(data["limit"][-1] > vdd / 2)
    return {
        "untrimmed_err_deg": abs(untrimmed["rise"]),
        "untrimmed_err_signed_deg": untrimmed["rise"],
        "untrimmed_fall_err_signed_deg": untrimmed["fall"],
        "untrimmed_ibqb_err_signed_deg": untrimmed["comp"],
        "untrimmed_drift_deg": untrimmed["drift"],
        "trimmed_err_deg": abs(trimmed["rise"]),
        "trimmed_err_signed_deg": trimmed["rise"],
        "trimmed_fall_err_signed_deg": trimmed["fall"],
        "trimmed_err_worst_deg": abs(quadrature.worst([trimmed["rise"], trimmed["fall"]])),
        "trimmed_ibqb_err_signed_deg": trimmed["comp"],
        "trimmed_drift_deg": trimmed["drift"],
        "qtrim_code": float(trimmed["code"]),
        "qtrim_step_deg": step_deg,
        "qtrim_range_deg": step_deg * (CODES - 1),
        "det_gain_mv_deg": gain,
        "codes_visited": float(len(reads)),
        "periods_read": float(N_DIV * untrimmed["ref_periods"]),
        "done_ns": t_done * 1e9,
        "qtrim_limit": limit,
    }


def search_bench(folder, header, netlist, corner, vdd, levels, log):
    """benches/injection.py's Bench (its band and VCTRL searches, presets) on this bench's own
    circuit: its run() writes the search deck of benches/quadrature.sp, so that the searches
    and the transient hold the same transistors in the same order (a mismatch sample's draw
    follows the devices' order in the deck; failure note 218)."""
    inj = _injection_bench()

    class SearchBench(inj.Bench):
        def run(self, name, stimulus, params):
            text = deck(self.corner, self.vdd, self.header, self.netlist, self.levels, stimulus,
                        {"tstop": params["tstop"]}, search=True)
            return inj.ngspice(self.folder, name, text)

    return SearchBench(folder, header, netlist, corner, vdd, levels, log)


def measure(folder, header, netlist, corner, vdd, levels=None, log=print):
    levels = levels or levels_of.above(netlist, LEVELS)
    f_target = TARGET_MHZ * 1e6
    found = search_bench(folder, header, netlist, corner, vdd, levels, log).presets([f_target])
    band, vctrl = found[f_target]
    sim = compile_logic(folder)
    t_ref = N_DIV / f_target
    t_start = START_NS * 1e-9
    step = step_ref(SETTLE_LOG2, VOTES_LOG2)
    # start, five search steps and the final code's step (the first step of tracking)
    tstop = t_start + (6 * step + TAIL_REF) * t_ref
    text = deck(corner, vdd, header, netlist, levels,
                stimulus(vdd, band, vctrl, f_target, t_start, sim),
                {"tstop": f"{tstop * 1e9:.4f}n", "settle_log2": SETTLE_LOG2, "votes_log2": VOTES_LOG2})
    name = "quad"
    text, data_file = spice.own_data(text, "quad.dat", name)
    kept = spice.run_deck(folder, name, text, [data_file], kept={data_file: f"{name}.dat"})
    data = read_columns(kept[data_file], COLUMNS)
    log(f"quadrature: band {band}, VCTRL {vctrl:.4f} V, REF {f_target / N_DIV / 1e6:.3f} MHz, start at "
        f"{START_NS:.0f} ns, SETTLE {1 << SETTLE_LOG2} REF cycles, VOTES {1 << VOTES_LOG2}: a step of {step} "
        f"REF cycles")
    figures = analyse(data, vdd, f_target, t_start, SETTLE_LOG2, VOTES_LOG2, log)
    figures["band_800"] = float(band)
    figures["vctrl_800_v"] = vctrl
    figures["settle_ref"] = float(1 << SETTLE_LOG2)
    figures["votes"] = float(1 << VOTES_LOG2)
    return figures


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"quadrature: error: ${name} is not set (run this through signoff)")
    return value


def main():
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    start = time.monotonic()
    try:
        figures = measure(folder, header, netlist, corner, vdd, log=lambda s: print(s, flush=True))
    except MeasureError as error:
        print(f"quadrature: error: {error}", file=sys.stderr)
        return 1
    figures["sim_minutes"] = (time.monotonic() - start) / 60.0
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
