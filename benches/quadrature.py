#!/usr/bin/env python3
"""Command of the signoff bench `quadrature`: the main ring's four rising edges I, Q, IB, QB
before and after the search of the logic's two trims (Q's and QB's rising edges), on
transistors (benches/quadrature.sp).

The circuit is the main ring of ugari_rings (the replica beside it on one VBNR), every tap
pair loaded as in ugari_core, ugari_bias, the real ugari_pulse from REF (through 50 ohm, 100 ps
edges) with injection on, and the quadrature stage as in ugari_core in transistors: ugari_iqdet
on I, IB, Q, QB, two ugari_cmp (QP/QN into IQ_OUT, BP/BN into IQB_OUT) clocked by IQ_CLK,
ugari_qtrim on the Q buffer's drivers' gates (YB at the logic's Q code, YA at its QB code) and
on the I buffer's at the fixed code ICODE. Everything it presets comes from its own runs at the
corner it is given:

1. the band and VCTRL for 800 MHz from one search run and the preset's checks (search_presets;
   the schedule in the comment above SEARCH_BAND_FIRST), on this bench's own circuit, the deck
   with the logic's lines replaced by ties (both Q codes at 16, IQ_CLK low), so that a mismatch
   sample is the same devices in the searches and the transient (failure note 218), injection
   off. The search run is one transient that its control block steers with stop / alter /
   resume: a binary search by the band code, the two bands about the target read again
   settled and the nearer kept, and a tuning curve at that band from mid-range VCTRL towards
   the target; every reading and decision of it is made again from its record (read_search).
   The preset is a measured point: a constant run at the band and VCTRL from t = 0, as the
   transient starts, reads the free-running ring within PRESET_TOL_PCT of 8 x REF
   (preset_err_pct), VCTRL refined from measured points until it does;
2. one transient at that band and VCTRL with REF at 800 MHz / 8, so that the main ring is
   injection-locked from the start (both rings kicked at t = 0), and the quadrature logic
   rtl/ugari_quad.sv (its two synchronisers and two ugari_qcal integrators) co-simulated in
   d_cosim (built in the run folder with Verilator, around the wrapper ugari_quad_cosim
   written there, which holds its register inputs: SETTLE_LOG2 at the register default,
   VOTES_LOG2 at one vote a step (VOTES_LOG2's comment says why), no override, clear low):
   reset released at 1 ns, start raised at START_NS, once the ring is locked and the buffers'
   coupling has mostly settled (START_NS's comment). Both codes' first trial is 16,
   their reset code, so the span of codes (16, 16) from the start to the first decision is the
   untrimmed state; each search then sets its five bits from the MSB, one step of SETTLE +
   2 VOTES + 1 REF cycles (ugari_qcal's timing) each, both step for step, and done rises
   with the codes they end on, which hold for the next step (the first step of tracking). The
   transient ends TAIL_REF REF cycles after that step's decision would fall.

Time step: at most EDGE_STEP_PS in the transient and the preset's checks (the edges, and the
frequency the transient runs at), SEARCH_STEP_PS in the search run (benches/quadrature.sp, on
the time step).

Reading (ugari_meas.quadrature): the codes in each span from the recorded QT0..QT4 and
QBT0..QBT4; in each span, over its last whole REF periods after SKIP_REF, the I/Q error from
the rising edges of I and Q (their mean delay over 8 output periods a REF period) and from the
falling edges, QB's lag behind IB (rising), the four rising edges against their least-squares
90-degree grid in each output period, Q's and QB's rising edges against the midpoints that the
detector reads, each output's duty cycle, and QP - QN and BP - BN at the comparators' clock
edges of the votes' part of the span (from SETTLE | 1 REF cycles after the change to its end:
what the comparators decide on).

Figures, each as untrimmed_NAME (codes 16, 16 before the search) and trimmed_NAME (the codes the
searches end on): err_deg (|e| from the rising edges of I and Q), err_signed_deg,
fall_err_signed_deg, ibqb_err_signed_deg (QB's lag behind IB less 90, rising edges),
q_mid_err_deg and qb_mid_err_deg (Q's and QB's rising edges against the midpoints of I's and
IB's, and of IB's and the next I's), four_edge_err_deg (in each output period the largest
distance of I, Q, IB, QB from their least-squares 90-degree grid; the mean over the window),
four_edge_cycle_err_deg (the worst single period), four_edge_i_deg ... four_edge_qb_deg (each
edge's mean signed distance from the grid, > 0 late), duty_i_pct ... duty_qb_pct, drift_deg;
trimmed_err_worst_deg (the larger of the trimmed rising and falling I/Q magnitudes). Then
qtrim_code and qbtrim_code; qtrim_step_deg (the least-squares slope of the rising-edge I/Q
error against the Q code over the spans) and qbtrim_step_deg (QB's lag behind IB against the
QB code), their ranges over 31 steps; det_gain_mv_deg and detb_gain_mv_deg (QP - QN against
Q's midpoint error, BP - BN against QB's: least-squares slopes over the spans) and
det_offset_deg, detb_offset_deg (the error at which the detector reads 0, interpolated between
the two codes visited that read it on either side, nearest in error: where the search's
decisions turn; not printed, and said so, where no two codes do); inj_sawtooth_deg (the main ring's
phase against REF within a REF period, peak to peak, over the untrimmed window); the presets
(band_800, vctrl_800_v, preset_err_pct, preset_checks, search_ns: the search run's length), icode,
codes_visited, periods_read, done_ns, qtrim_limit, sim_minutes and cpu_minutes. It exits
non-zero when ngspice, the logic's build or a measure fails, or the searches do not end in the
run.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import presets, quadrature, spice  # noqa: E402
from ugari_meas import levels as levels_of  # noqa: E402
from ugari_meas.script import run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import crossings, read_columns  # noqa: E402


TARGET_MHZ = 800.0
N_DIV = 8
REF_EDGE_NS = 0.1
REF_FIRST_NS = 2.0
RESET_NS = 1.0
KICK_V = 0.2
# The logic's start: the ring injection-locked and the buffers' AC coupling settling (their duty
# cycle settles over about 150 ns after the start; benches/buffers.sp); the first decision
# falls a step later still. The untrimmed window (the step before it) still moves with the
# coupling: over 7 REF periods ending at 142 and at 182 ns the I/Q rising error read 1.03 and
# 0.81 degree at tt_025C_1v80, 3.18 and 2.50 at ss_105C_1v71, -0.42 and -0.47 at ff_n40C_1v89
# (the record of the CI run of 3553e58), so an earlier start moves the untrimmed figures.
START_NS = 100.0
# SETTLE = 2^SETTLE_LOG2 REF cycles, VOTES = 2^VOTES_LOG2 decisions a step. SETTLE is the
# register default (QCFG settle_log2 2: the detector's ladder settles a 3-degree step in 24 to
# 38 ns, iqcells). VOTES is 1, not the register default 4: the votes of a step guard the chip's
# decisions against noise, and this transient has none, so the four votes of every step repeat
# one decision. In the 13 runs of the CI run of 22b181a (VOTES 4, 78 search steps of both
# integrators read from their records at IQ_CLK's rising edges) every vote of every step agreed
# with the step's first, made SETTLE | 1 REF cycles after the change as the single vote is
# here; VOTES 1 gives the same decisions in a step of 8 REF cycles against 14.
SETTLE_LOG2, VOTES_LOG2 = 2, 0
# the I buffer's fixed trim code on its drivers' gates (ugari_core ties the same)
ICODE = 8
SKIP_REF = 1             # REF periods left out at the start of each span
TAIL_REF = 2             # REF periods after the first tracking step's decision
CODES = 32
COLUMNS = (["i", "q", "ib", "qb", "qp", "qn", "bp", "bn"] + [f"qt{k}" for k in range(5)]
           + [f"qbt{k}" for k in range(5)] + ["iqclk", "iqout", "iqbout", "done", "limit", "ref"])
LEVELS = ["ugari_ring", "ugari_rings"]
RTL = [os.path.join(ROOT, "rtl", name) for name in ("ugari_sync.sv", "ugari_qcal.sv", "ugari_quad.sv")]
# d_cosim's output delay: about a flip-flop's clock to output
COSIM_DELAY_S = 100e-12
# the largest time step: the search run reads frequencies (50 steps a cycle); the transient and
# the preset's checks the edges and the frequency the transient runs at (75 a cycle:
# benches/quadrature.sp, on the time step)
SEARCH_STEP_PS, EDGE_STEP_PS = 25.0, 16.667

# One input vector and one output vector (d_cosim), bits listed from the most significant down
# as the deck's d_cosim instance lists its nodes; the register inputs held at their values.
WRAPPER = """`timescale 1ns/1ps
// ugari_quad_cosim: written by benches/quadrature.py into its run folder (generated; not kept
// in the project); the quadrature logic's ports as two vectors for d_cosim, its register
// inputs held: no override (codes 16), clear low, settle_log2 {settle}, votes_log2 {votes}.
//   din  = {{clk, rst_n, start, iq_out, iqb_out}}
//   dout = {{iq_clk, qtrim[4:0], qbtrim[4:0], done, qtrim_limit}}
module ugari_quad_cosim (input logic [4:0] din, output logic [12:0] dout);
  logic iq_sync, iqb_sync;
  ugari_quad u_quad (
    .clk(din[4]), .rst_n(din[3]), .start(din[2]), .clear(1'b0), .iq_out(din[1]), .iqb_out(din[0]),
    .qovr(1'b0), .qovr_code(5'd16), .qbovr(1'b0), .qbovr_code(5'd16),
    .settle_log2(2'd{settle}), .votes_log2(2'd{votes}),
    .iq_clk(dout[12]), .qtrim(dout[11:7]), .qbtrim(dout[6:2]), .done(dout[1]),
    .qtrim_limit(dout[0]), .iq_sync(iq_sync), .iqb_sync(iqb_sync));
endmodule
"""
# lint warnings do not stop the build (the logic's own lint is its flow's)
VLT = "`verilator_config\nlint_off\n"
LOGIC_SO = "ugari_quad_cosim.so"


def step_ref(settle_log2, votes_log2):
    """REF cycles of one step of an integrator: k0 + 2 VOTES + 1, k0 = SETTLE | 1."""
    return ((1 << settle_log2) | 1) + 2 * (1 << votes_log2) + 1


def compile_logic(folder):
    """The quadrature logic for d_cosim, built with Verilator through ngspice's vlnggen script
    in the run folder (the library ugari_quad_cosim.so, loaded by d_cosim in ngspice's own
    thread): the simulation arguments of the deck's model line. Not Icarus: ngspice steps back
    in time after a rejected time point, and the Icarus shim can't follow it (failure note 215)."""
    missing = [path for path in RTL if not os.path.isfile(path)]
    if missing:
        raise MeasureError(f"the quadrature logic's sources are not there: {missing}")
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on the PATH (the logic's build for d_cosim)")
    # vlnggen names its library after the first .v file among its arguments
    with open(os.path.join(folder, "ugari_quad_cosim.v"), "w") as handle:
        handle.write(WRAPPER.format(settle=SETTLE_LOG2, votes=VOTES_LOG2))
    with open(os.path.join(folder, "ugari_quad_cosim.vlt"), "w") as handle:
        handle.write(VLT)
    so = os.path.join(folder, LOGIC_SO)
    if os.path.exists(so):
        os.remove(so)
    done = subprocess.run(["ngspice", "vlnggen", "ugari_quad_cosim.vlt", "ugari_quad_cosim.v", *RTL],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not os.path.isfile(so):
        raise MeasureError(f"verilator (ngspice vlnggen) failed on the quadrature logic: "
                           f"{(done.stdout + done.stderr).strip()[-400:]}")
    return f'simulation="./{LOGIC_SO}"'


def stimulus(vdd, band, vctrl, f_target, t_start, sim):
    t_ref = N_DIV / f_target
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    stim.append(f"VREF REFS 0 PULSE(0 {vdd} {REF_FIRST_NS}n {REF_EDGE_NS}n {REF_EDGE_NS}n "
                f"{t_ref * 1e9 / 2 - REF_EDGE_NS:.6f}n {t_ref * 1e9:.6f}n)")
    # a reset pulse (high, low from RESET_NS / 2 to RESET_NS, high): the logic's asynchronous
    # reset acts on rst_n's falling edge, which a level low from t = 0 would not give
    stim.append(f"VIE IES 0 {vdd}")
    stim.append(f"VRST RSTS 0 PWL(0 {vdd} {RESET_NS / 2}n {vdd} {RESET_NS / 2 + 0.1}n 0 "
                f"{RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})")
    stim.append(f"VST STS 0 PWL(0 0 {t_start * 1e9:.4f}n 0 {t_start * 1e9 + 0.1:.4f}n {vdd})")
    stim.append(f".model quad d_cosim {sim} delay={COSIM_DELAY_S:.3g}")
    return stim


# the search deck's ties in place of the logic: both Q codes at 16 and IQ_CLK low, each
# through 1 kohm as the logic's outputs are
SEARCH_TIES = (["VQTL QTL 0 0", "VQTH QTH 0 {vdd}"]
               + [f"RQT{k} {'QTH' if k == 4 else 'QTL'} QT{k} 1k" for k in range(5)]
               + [f"RQBT{k} {'QTH' if k == 4 else 'QTL'} QBT{k} 1k" for k in range(5)]
               + ["RIQC QTL IQ_CLK 1k"])
SEARCH_COLUMNS = ["mp0", "mn0", "ref"]

# --- the presets: one search transient and the preset's checks -------------------------------
# The search run is one transient of the search deck, injection off, at SEARCH_STEP_PS (50
# steps a cycle: it reads frequencies only), which its control block stops at the end of each
# segment (stop when time = ...), reads (meas: the main ring's tap 0, the first and the last of
# n + 1 rising zero crossings in a window at the segment's end), sets the band bits and VCTRL
# for the next (alter) and resumes: the ring's 40 ns start-up (failure note 67) is paid once,
# not in each of three runs. Its segments:
#   start  band 15 from the kick, SEARCH_FIRST_NS, read from SEARCH_FIRST_READ_NS on: at band
#          15 the ring runs from the first nanosecond (started by the kick alone at the lowest
#          currents it may stay still; benches/buffers.sp); it must read above the target;
#   probe  a binary search by the band code (lo -1, hi 15 to begin): four probes of PROBE_NS,
#          each read over its last PROBE_READ_NS (three periods: a band at 667 MHz or more
#          always reads; one that reads none counts as below the target), leave lo and hi one
#          code apart about the target. The probes step 8, 4, 2 and 1 bands; after a band step
#          the frequency settles with a time constant of about 4.6 ns, so an early probe read
#          14-20 ns after a large step lies within about 1.1 % of its settled figure and only
#          ranks its band (a band misranked so lies within that of the target, and stays one of
#          the pair);
#   settled, other  the last probe (a step of one band, held HOLD_NS) read again over its last
#          HOLD_READ_NS, and the other band of the pair held HOLD_NS (one band from it) and read
#          alike: both read 16-24 ns after a one-band step, as the 24 ns segments of a band
#          search over three neighbours read. Of the two the one nearer the target is the band
#          (where both reads lie on one side of the target, the nearer must lie within
#          UNBRACKETED_SHARE of their spacing of it, else the run fails);
#   vctrl  the tuning curve at that band: its mid-range point (the other band's segment, or a
#          segment of its own where the band is the last probe's), then VCTRL_STEP_V towards the
#          target, held HOLD_NS and read alike, widened by VCTRL_STEP_V at most VCTRL_WIDENINGS
#          times (within VCTRL_MARGIN_V of the rails) until the target lies within the points or
#          no further beyond them than presets.vctrl_for extrapolates; VCTRL for the target from
#          the last two points (the piece of the measured curve that holds it).
# Every segment's line in the run's log ("quadsearch: ROLE band B vctrl V from T0 to T1 read TR
# periods N freq F") is read back: each reading is made again from the record (search.dat) and
# the run's decisions again from those readings (read_search), so that a garbled log or a
# decision the control block got wrong fails the bench.
# The preset's check is a run of its own (preset_800_K), as the transient starts: constant band
# and VCTRL from the kick at t = 0, injection off, at EDGE_STEP_PS, read from CHECK_FROM_NS to
# CHECK_NS, refined from measured points (the search's slope, then the secant of the last two
# checks) until the ring free-runs within PRESET_TOL_PCT of the target. Not a segment at the
# search run's end: there the ring carries the search's history. At tt_025C_1v80 such a segment
# (band 7 at 0.78767 V, read 20-36 ns after a step of 7.7 mV at the end of a search at
# EDGE_STEP_PS) read 799.50 MHz, where a constant run from t = 0 at that band and VCTRL reads
# 801.31 MHz over 40-56 ns and holds it within 0.004 % to 200 ns (scratch runs of this deck):
# 0.23 % apart. The tolerance is tighter than the 0.1 % of benches/injection.py: the figures
# follow the main ring's free-running offset against 8 x REF (each injection pulse corrects
# about 8 x 360 x offset degrees), and at tt_025C_1v80 the transient at that preset, 0.16 %
# above 800 MHz by the constant run, read the trimmed four-edge figure 0.86 degree (worst
# period 2.75) against 0.28 (0.55) at a preset 0.0015 % off (signoff sim of the bench with the
# check at the search run's end, against the CI run of 3553e58), so a preset anywhere within
# 0.1 % would move them by up to about 0.3 degree from one search to another.
SEARCH_BAND_FIRST = 15
SEARCH_FIRST_NS, SEARCH_FIRST_READ_NS, SEARCH_FIRST_PERIODS = 10.0, 2.0, 3
PROBE_NS = (20.0, 20.0, 20.0, 24.0)
PROBE_READ_NS, PROBE_PERIODS = 6.0, 3
HOLD_NS, HOLD_READ_NS, HOLD_PERIODS = 24.0, 8.0, 4
UNBRACKETED_SHARE = 0.4
VCTRL_STEP_V = 0.12
VCTRL_WIDENINGS = 2
VCTRL_MARGIN_V = 0.4
CHECK_FROM_NS, CHECK_NS = 40.0, 56.0
PRESET_TOL_PCT = 0.02
PRESET_REFINES = 3
# the search run's readings made again from its record agree with the control block's within
# this share (both read the same samples and the log prints six digits; in a segment still
# settling after a step, 1.0e-4 apart at tt_025C_1v80 sample 2); the decisions are made again
# from the logged readings so checked. Where a crossing that the reading uses lies within one
# sample of the window's start or end, ngspice's meas places it apart from the samples' line
# (a start segment's first crossing 9.9 ps after the window's start, on samples 25 ps apart,
# came 3.4 ps earlier in meas than on the line through the samples: 1255.77 against
# 1257.56 MHz; failure note 244), so there the share is that sample's length over the read
# span (read_tolerance)
READ_AGREE = 1e-3
# a VCTRL the control block printed agrees with the one made again from the readings within
VCTRL_AGREE_V = 5e-4
BANDS = 16
SEARCH_ROLES = ("start", "probe", "settled", "other", "vctrl")
SEARCH_LINE = re.compile(r"^quadsearch: (\w+) band (\S+) vctrl (\S+) from (\S+) to (\S+) read (\S+) "
                         r"periods (\d+) freq (\S+)\s*$")
SEARCH_BAND_LINE = re.compile(r"^quadsearch: band chosen (\S+)\s*$")
SEARCH_PRESET_LINE = re.compile(r"^quadsearch: preset band (\S+) vctrl (\S+)\s*$")


def search_tstop_ns():
    """The search run's longest schedule (every widening), plus 1 ns."""
    return SEARCH_FIRST_NS + sum(PROBE_NS) + 2 * HOLD_NS + (1 + VCTRL_WIDENINGS) * HOLD_NS + 1.0


def search_stimulus(vdd):
    """The search run's sources at its start (band 15, VCTRL at vdd/2), REF a 100 MHz pulse
    train (injection off: INJ_EN low)."""
    stim = [f"VCS VCS 0 {0.5 * vdd:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((SEARCH_BAND_FIRST >> bit) & 1):.4f}" for bit in range(4)]
    stim += [f"VREF REFS 0 PULSE(0 {vdd} 20n {REF_EDGE_NS}n {REF_EDGE_NS}n {5.0 - REF_EDGE_NS}n 10n)",
             "VIE IES 0 0"]
    return stim


def search_control(vdd, f_target):
    """The search run's control block (the lines from .control to .end): the schedule above."""
    out = []

    def add(*lines):
        out.extend(lines)

    def fail(text):
        add(f'  echo "quadsearch: error: {text}"', "  quit 1")

    def set_band(var):
        add(f"let s_b0 = s_vdd*({var} - 2*floor({var}/2))",
            f"let s_b1 = s_vdd*(floor({var}/2) - 2*floor({var}/4))",
            f"let s_b2 = s_vdd*(floor({var}/4) - 2*floor({var}/8))",
            f"let s_b3 = s_vdd*floor({var}/8)")
        for bit in range(4):
            add(f'set s_b{bit}v = "$&s_b{bit}"', f"alter VB{bit} dc = $s_b{bit}v")

    def set_vctrl(var):
        add(f"let s_vnow = {var}", 'set s_vv = "$&s_vnow"', "alter VCS dc = $s_vv")

    def hold(seconds):
        add("let s_tprev = s_tnow", f"let s_tnow = s_tnow + {seconds}", 'set s_tv = "$&s_tnow"',
            "stop when time = $s_tv", "resume")

    def read(var, role, window_s, periods, ts=None):
        # the rising crossings between samples inside the window are counted first (a meas
        # that finds no crossing prints an error line, which fails the run), and meas reads
        # the first and the (periods + 1)-th only where they are there: a window that holds
        # fewer reads 0
        add("let s_d = v(MP0) - v(MN0)", f"let s_ts = {ts if ts is not None else f's_tnow - {window_s}'}",
            "let s_i1 = length(s_d) - 1", "let s_i0 = length(s_d) - 2",
            'set s_i1v = "$&s_i1"', 'set s_i0v = "$&s_i0"',
            "let s_da = s_d[0,$s_i0v]", "let s_db = s_d[1,$s_i1v]",
            "let s_t0 = time[0,$s_i0v]", "let s_t1 = time[1,$s_i1v]",
            "let s_up = (s_da lt 0) * (s_db ge 0) * (s_t0 ge s_ts) * (s_t1 le s_tnow)",
            "let s_cnt = mean(s_up)*length(s_up)",
            "let s_ta = 0", "let s_tb = 0", f"if s_cnt > {periods + 0.5}",
            "  meas tran s_ta when s_d=0 rise=1 from=$&s_ts to=$&s_tnow > /dev/null",
            f"  meas tran s_tb when s_d=0 rise={periods + 1} from=$&s_ts to=$&s_tnow > /dev/null", "end",
            f"let {var} = 0", "if s_tb > s_ta", f"  let {var} = {periods}/(s_tb - s_ta)", "end",
            f'echo "quadsearch: {role} band $&s_bnow vctrl $&s_vnow from $&s_tprev to $&s_tnow '
            f'read $&s_ts periods {periods} freq $&{var}"')

    add(".control", "set num_threads=1", "save MP0 MN0 REF",
        f"let s_ft = {f_target:.6e}", f"let s_vdd = {vdd}", f"let s_mid = {0.5 * vdd}",
        f"let s_tol = {PRESET_TOL_PCT}", f"let s_vlo = {VCTRL_MARGIN_V}",
        f"let s_vhi = {vdd - VCTRL_MARGIN_V}",
        f"let s_bnow = {SEARCH_BAND_FIRST}", "let s_vnow = s_mid", "let s_tprev = 0",
        f"let s_tnow = {SEARCH_FIRST_NS}e-9", 'set s_tv = "$&s_tnow"', "stop when time = $s_tv", "run")
    # start: band 15 must run, above the target
    read("s_f15", "start", None, SEARCH_FIRST_PERIODS, ts=f"{SEARCH_FIRST_READ_NS}e-9")
    add("if s_f15 <= s_ft")
    fail("band 15 reads $&s_f15 Hz at vdd/2 from the kick, not above the target (or not running)")
    add("end")
    # probe: the binary search by the band code
    add("let s_lo = -1", "let s_flo = 0", "let s_hi = 15", "let s_fhi = s_f15", "let s_k = 0",
        "while s_k < 4", "let s_bnow = floor((s_lo + s_hi)/2)")
    set_band("s_bnow")
    add(f"let s_tp = {PROBE_NS[0]}e-9")
    for k in range(1, 4):
        add(f"if s_k eq {k}", f"  let s_tp = {PROBE_NS[k]}e-9", "end")
    hold("s_tp")
    read("s_fp", "probe", f"{PROBE_READ_NS}e-9", PROBE_PERIODS)
    add("if s_fp > s_ft", "  let s_hi = s_bnow", "  let s_fhi = s_fp", "else", "  let s_lo = s_bnow",
        "  let s_flo = s_fp", "end", "let s_k = s_k + 1", "end")
    add("if s_lo < 0")
    fail("every probe reads above the target: band 0 is above it")
    add("end")
    # settled, other: both bands of the pair read 16-24 ns after a one-band step
    read("s_fps", "settled", f"{HOLD_READ_NS}e-9", HOLD_PERIODS)
    add("let s_bp = s_bnow", "let s_bo = s_lo", "if s_bp eq s_lo", "  let s_bo = s_hi", "end",
        "let s_bnow = s_bo")
    set_band("s_bnow")
    hold(f"{HOLD_NS}e-9")
    read("s_fo", "other", f"{HOLD_READ_NS}e-9", HOLD_PERIODS)
    add("let s_fl = s_fo", "let s_fh = s_fps", "if s_bp eq s_lo", "  let s_fl = s_fps",
        "  let s_fh = s_fo", "end", "if s_fl <= 0")
    fail("band $&s_lo reads no period in its settled segment")
    add("end", "if s_fh <= s_fl")
    fail("band $&s_hi reads $&s_fh Hz, not above the $&s_fl Hz of band $&s_lo (settled)")
    add("end", "let s_bc = s_hi", "let s_fc = s_fh", "if abs(s_ft - s_fl) < abs(s_fh - s_ft)",
        "  let s_bc = s_lo", "  let s_fc = s_fl", "end",
        "let s_out = 0", "if s_fl >= s_ft", "  let s_out = 1", "end", "if s_fh <= s_ft", "  let s_out = 1",
        "end", "if s_out > 0", f"  if abs(s_fc - s_ft) > {UNBRACKETED_SHARE}*(s_fh - s_fl)")
    fail("the settled reads of bands $&s_lo and $&s_hi lie on one side of the target, the nearer "
         "too far from it")
    add("  end", "end", 'echo "quadsearch: band chosen $&s_bc"')
    # vctrl: the tuning curve at that band from its mid-range point
    add("let s_vl = s_mid", "if s_bc eq s_bo", "  let s_fv = s_fo", "else", "  let s_bnow = s_bc")
    set_band("s_bnow")
    hold(f"{HOLD_NS}e-9")
    read("s_fv", "vctrl", f"{HOLD_READ_NS}e-9", HOLD_PERIODS)
    add("end", "if s_fv <= 0")
    fail("band $&s_bc reads no period at vdd/2")
    add("end", f"let s_vs = -{VCTRL_STEP_V}", "if s_fv < s_ft", f"  let s_vs = {VCTRL_STEP_V}", "end",
        "let s_vmn = s_mid", "let s_vmx = s_mid", "let s_w = 0", "let s_more = 1",
        "while s_more > 0", "let s_vn = s_vl + s_vs", "if s_vn < s_vlo")
    fail("the VCTRL search would leave its span below $&s_vlo V")
    add("end", "if s_vn > s_vhi")
    fail("the VCTRL search would leave its span above $&s_vhi V")
    add("end")
    set_vctrl("s_vn")
    hold(f"{HOLD_NS}e-9")
    read("s_fn", "vctrl", f"{HOLD_READ_NS}e-9", HOLD_PERIODS)
    add("if s_fn <= 0")
    fail("band $&s_bc reads no period at $&s_vn V")
    add("end", "let s_vp = s_vl", "let s_fpp = s_fv", "let s_vl = s_vn", "let s_fv = s_fn",
        "if s_vn < s_vmn", "  let s_vmn = s_vn", "end", "if s_vn > s_vmx", "  let s_vmx = s_vn", "end",
        "let s_sl = (s_fv - s_fpp)/(s_vl - s_vp)", "if s_sl <= 0")
    fail("the frequency does not rise with VCTRL at band $&s_bc")
    add("end", "let s_vt = s_vl + (s_ft - s_fv)/s_sl", "let s_span = s_vmx - s_vmn", "let s_more = 0",
        f"if s_vt < s_vmn - {presets.EXTRAPOLATE_SHARE}*s_span", "  let s_more = 1", "end",
        f"if s_vt > s_vmx + {presets.EXTRAPOLATE_SHARE}*s_span", "  let s_more = 1", "end",
        "if s_more > 0", "  let s_w = s_w + 1", f"  if s_w > {VCTRL_WIDENINGS}")
    fail("the target lies beyond the VCTRL search's points after its widenings")
    add("  end", "end", "end")
    add('echo "quadsearch: preset band $&s_bc vctrl $&s_vt"',
        "wrdata inj.dat v(MP0) v(MN0) v(REF)", ".endc", ".end")
    return out


def periods_frequency(t, d, t0, t1, periods):
    """The frequency (Hz) of d (a differential signal about 0) from the first and the
    (periods + 1)-th rising zero crossing between the samples inside [t0, t1], as the search
    run's meas reads it; 0 where the window holds fewer crossings."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if not t1 > t0 or periods < 1:
        raise MeasureError(f"a search reading needs a window and one or more periods ({t0}, {t1}, {periods})")
    if t.size < 2 or t[0] > t0 or t[-1] < t1 - 1e-13:
        raise MeasureError(f"the search record does not cover the window [{t0:.4g}, {t1:.4g}] s")
    sel = (t >= t0) & (t <= t1 + 1e-13)
    if np.count_nonzero(sel) < 2:
        return 0.0
    up = crossings(t[sel], d[sel], 0.0, rising=True)
    if up.size < periods + 1:
        return 0.0
    return float(periods / (up[periods] - up[0]))


def read_tolerance(t, d, t0, t1, periods):
    """The share within which a reading of the record over [t0, t1] (periods_frequency) and
    the control block's agree: READ_AGREE, or, where the first or the last crossing used lies
    within one sample of the window's start or end, that sample's length over the read span
    (whichever is larger)."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    sel = (t >= t0) & (t <= t1 + 1e-13)
    if np.count_nonzero(sel) < 2:
        return READ_AGREE
    ts = t[sel]
    up = crossings(ts, d[sel], 0.0, rising=True)
    if up.size < periods + 1:
        return READ_AGREE
    first, last = up[0], up[periods]
    k0 = min(int(np.searchsorted(ts, first)), ts.size - 1)
    k1 = min(int(np.searchsorted(ts, last)), ts.size - 1)
    step0 = ts[k0] - ts[max(k0 - 1, 0)]
    step1 = ts[k1] - ts[max(k1 - 1, 0)]
    share = READ_AGREE
    if first - t0 <= step0:
        share = max(share, step0 / (last - first))
    if t1 - last <= step1:
        share = max(share, step1 / (last - first))
    return share


def parse_search_log(text):
    """The search run's log: {"segments": [dict(role, band, vctrl, t0, t1, tr, periods, f)],
    "band": the band chosen, "preset": (band, vctrl), "errors": [the control block's error
    lines]}. A line "quadsearch: ..." of no known form, or a missing choice or preset where
    no error is logged, fails."""
    segments, band, preset, errors = [], None, None, []
    for line in text.splitlines():
        if not line.startswith("quadsearch: "):
            continue
        if line.startswith("quadsearch: error: "):
            errors.append(line[len("quadsearch: error: "):].strip())
            continue
        m = SEARCH_LINE.match(line)
        try:
            if m:
                if m.group(1) not in SEARCH_ROLES:
                    raise ValueError
                v = [float(m.group(k)) for k in (2, 3, 4, 5, 6, 8)]
                segments.append({"role": m.group(1), "band": int(round(v[0])), "vctrl": v[1],
                                 "t0": v[2], "t1": v[3], "tr": v[4], "periods": int(m.group(7)),
                                 "f": v[5]})
                continue
            m = SEARCH_BAND_LINE.match(line)
            if m:
                band = int(round(float(m.group(1))))
                continue
            m = SEARCH_PRESET_LINE.match(line)
            if m:
                preset = (int(round(float(m.group(1)))), float(m.group(2)))
                continue
        except ValueError:
            pass
        raise MeasureError(f"the search run's log holds a garbled line: {line[:100]!r}")
    if not errors and (band is None or preset is None or not segments):
        raise MeasureError("the search run's log holds no band chosen or no preset")
    return {"segments": segments, "band": band, "preset": preset, "errors": errors}


def nearest_band(lo, f_lo, hi, f_hi, f_target):
    """The band of the adjacent pair lo, hi (settled reads f_lo < f_hi) nearer f_target: where
    both reads lie on one side of it, the nearer must lie within UNBRACKETED_SHARE of their
    spacing of it (else the band beyond might be nearer), else this fails."""
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {hi} reads {f_hi / 1e6:.2f} MHz, not above the {f_lo / 1e6:.2f} MHz "
                           f"of band {lo} (settled)")
    band, f = (lo, f_lo) if abs(f_target - f_lo) < abs(f_hi - f_target) else (hi, f_hi)
    if not f_lo < f_target < f_hi and abs(f - f_target) > UNBRACKETED_SHARE * (f_hi - f_lo):
        raise MeasureError(f"the settled reads of bands {lo} and {hi} ({f_lo / 1e6:.2f}, {f_hi / 1e6:.2f} MHz) "
                           f"lie on one side of {f_target / 1e6:.1f} MHz, the nearer too far from it")
    return band


def read_search(log_text, data, f_target):
    """The band and VCTRL from the search run: its log's segments (parse_search_log) read again
    from the record data ({"t", "mp0", "mn0"}) and its decisions made again from those readings:
    the binary path of the probes, the pair's nearer band, the tuning curve's VCTRL for the
    target. Returns (band, vctrl, info): info holds band, vctrl, slope (Hz/V, of the curve's
    piece used), f_band_hz (the band's settled read at mid-range), points and v_points (the
    curve's VCTRL points) and search_ns (the run's length). Any disagreement fails."""
    got = parse_search_log(log_text)
    if got["errors"]:
        raise MeasureError("the search run refused: " + "; ".join(got["errors"]))
    segs = got["segments"]
    t, d = data["t"], data["mp0"] - data["mn0"]
    end = 0.0
    for k, s in enumerate(segs):
        if s["role"] == "settled":
            if k == 0 or (segs[k - 1]["role"], segs[k - 1]["t1"]) != ("probe", s["t1"]):
                raise MeasureError("the search run's settled read does not follow its last probe")
        elif abs(s["t0"] - end) > 1e-12:
            raise MeasureError(f"the search run's segments do not follow each other at {s['t0'] * 1e9:.3f} ns")
        end = s["t1"]
        f = periods_frequency(t, d, s["tr"], s["t1"], s["periods"])
        share = read_tolerance(t, d, s["tr"], s["t1"], s["periods"])
        if (f == 0) != (s["f"] == 0) or abs(f - s["f"]) > share * max(f, s["f"]):
            raise MeasureError(f"the search run's {s['role']} segment at band {s['band']} reads "
                               f"{f / 1e6:.4f} MHz from its record, {s['f'] / 1e6:.4f} MHz in its log")
        s["f_read"] = s["f"]
    roles = [s["role"] for s in segs]
    if roles[:1] != ["start"] or roles[1:5] != ["probe"] * 4 or roles[5:7] != ["settled", "other"]:
        raise MeasureError(f"the search run's segments are not start, four probes, settled, other: {roles[:7]}")
    start, probes, settled, other = segs[0], segs[1:5], segs[5], segs[6]
    if start["band"] != SEARCH_BAND_FIRST or not start["f_read"] > f_target:
        raise MeasureError("the search run's start is not band 15 above the target")
    lo, hi, f_hi = -1, SEARCH_BAND_FIRST, start["f_read"]
    for p in probes:
        want = (lo + hi) // 2
        if p["band"] != want:
            raise MeasureError(f"the search run probed band {p['band']} where its binary search "
                               f"gives band {want}")
        if p["f_read"] >= f_hi:
            raise MeasureError(f"band {p['band']} reads {p['f_read'] / 1e6:.2f} MHz, not below the "
                               f"{f_hi / 1e6:.2f} MHz of band {hi}")
        if p["f_read"] > f_target:
            hi, f_hi = p["band"], p["f_read"]
        else:
            lo = p["band"]
    if lo < 0:
        raise MeasureError("every probe reads above the target: band 0 is above it")
    if settled["band"] != probes[-1]["band"] or other["band"] != ({lo, hi} - {settled["band"]}).pop():
        raise MeasureError("the search run's settled and other segments are not the pair about the target")
    reads = {settled["band"]: settled["f_read"], other["band"]: other["f_read"]}
    band = nearest_band(lo, reads[lo], hi, reads[hi], f_target)
    if got["band"] != band:
        raise MeasureError(f"the search run chose band {got['band']} where its reads give band {band}")
    mid_v = start["vctrl"]
    curve = segs[7:]
    if any(c["role"] != "vctrl" for c in curve):
        raise MeasureError("the search run's segments after the band's are not all VCTRL points")
    points = ([other] if other["band"] == band else []) + curve
    if any(c["band"] != band for c in curve) or abs(points[0]["vctrl"] - mid_v) > 1e-9:
        raise MeasureError("the search run's tuning curve is not at its band from mid-range")
    if not 2 <= len(points) <= 2 + VCTRL_WIDENINGS:
        raise MeasureError(f"the search run's tuning curve holds {len(points)} points")
    v_pts = np.array([c["vctrl"] for c in points])
    f_pts = np.array([c["f_read"] for c in points])
    v_t, slope = presets.vctrl_for(v_pts, f_pts, f_target)
    if got["preset"] is None or got["preset"][0] != band or abs(got["preset"][1] - v_t) > VCTRL_AGREE_V:
        raise MeasureError(f"the search run's preset {got['preset']} is not band {band} at the "
                           f"{v_t:.5f} V that its tuning curve gives")
    info = {"band": band, "vctrl": v_t, "slope": slope, "f_band_hz": reads[band],
            "points": len(points), "v_points": v_pts, "search_ns": end * 1e9}
    return band, v_t, info


def refine_step(v, f, f_target, slope, previous=None):
    """The next VCTRL of the preset's refinement from a check (v, f): by the secant of the last
    two checks (previous, then this) where it rises, else by `slope` (Hz/V, the search's).
    Returns (vctrl, the slope used)."""
    if previous is not None and f != previous[1] and v != previous[0]:
        secant = (f - previous[1]) / (v - previous[0])
        if secant > 0:
            slope = secant
    if not slope > 0:
        raise MeasureError("the preset's refinement has no rising slope")
    return float(v - (f - f_target) / slope), slope


def check_run(folder, header, netlist, corner, vdd, levels, name, band, vctrl):
    """The ring's frequency (Hz) at a constant band and VCTRL from the kick at t = 0 (the
    transient's start), injection off, read from CHECK_FROM_NS to CHECK_NS at EDGE_STEP_PS."""
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    stim += search_stimulus(vdd)[5:]
    control = [".control", "set num_threads=1", "save MP0 MN0 REF", "run",
               "wrdata inj.dat v(MP0) v(MN0) v(REF)", ".endc", ".end"]
    text = deck(corner, vdd, header, netlist, levels, stim,
                {"tstop": f"{CHECK_NS + 0.5:.4f}n", "tmax": f"{EDGE_STEP_PS}p"}, search=True,
                control=control)
    text, data_file = spice.own_data(text, "inj.dat", name)
    kept = spice.run_deck(folder, name, text, [data_file], kept={data_file: f"{name}.dat"})
    data = read_columns(kept[data_file], SEARCH_COLUMNS)
    f = presets.segment_frequency(data["t"], data["mp0"] - data["mn0"], CHECK_FROM_NS * 1e-9,
                                  CHECK_NS * 1e-9)
    if not f > 0:
        raise MeasureError(f"{name}: the ring does not run at band {band}, VCTRL {vctrl:.4f} V")
    return f


def refine(check, f_target, band, vctrl, slope, v_points, log=print):
    """VCTRL for f_target from the preset's checks (check(name, band, vctrl) -> Hz): each
    measured point refines it (refine_step) until the ring is within PRESET_TOL_PCT of
    f_target; a refinement outside the measured VCTRL span (widened by the share that
    presets.vctrl_for extrapolates), or a ring still off after PRESET_REFINES refinements,
    fails. Returns (vctrl, {f_check_hz, preset_err_pct, checks})."""
    lo, hi = float(np.min(v_points)), float(np.max(v_points))
    margin = presets.EXTRAPOLATE_SHARE * (hi - lo)
    v, previous = vctrl, None
    for k in range(PRESET_REFINES + 1):
        f = check(f"preset_{f_target / 1e6:.0f}_{k}", band, v)
        err = 100.0 * (f / f_target - 1.0)
        log(f"quadrature: preset check {k}: band {band} at {v:.5f} V: {f / 1e6:.4f} MHz "
            f"({err:+.4f} % from {f_target / 1e6:.1f} MHz)")
        if abs(err) <= PRESET_TOL_PCT:
            return v, {"f_check_hz": f, "preset_err_pct": err, "checks": k + 1}
        if k == PRESET_REFINES:
            break
        v_next, slope = refine_step(v, f, f_target, slope, previous)
        if not lo - margin <= v_next <= hi + margin:
            raise MeasureError(f"the preset's refinement would leave the measured VCTRL span "
                               f"{lo:.3f} to {hi:.3f} V ({v_next:.4f} V)")
        previous, v = (v, f), v_next
    raise MeasureError(f"the preset's check is still {err:+.4f} % off {f_target / 1e6:.1f} MHz after "
                       f"{PRESET_REFINES} refinements (tolerance {PRESET_TOL_PCT} %)")


def search_presets(folder, header, netlist, corner, vdd, levels, f_target, log=print):
    """The band and VCTRL for f_target from the search run and the preset's checks on this
    bench's own deck (the same transistors in the same order as the transient: failure note
    218): (band, vctrl, info)."""
    name = "search"
    text = deck(corner, vdd, header, netlist, levels, search_stimulus(vdd),
                {"tstop": f"{search_tstop_ns():.4f}n", "tmax": f"{SEARCH_STEP_PS}p"},
                search=True, control=search_control(vdd, f_target))
    text, data_file = spice.own_data(text, "inj.dat", name)
    log_path = os.path.join(folder, f"{name}.log")
    try:
        kept = spice.run_deck(folder, name, text, [data_file], kept={data_file: f"{name}.dat"})
    except MeasureError as error:
        refused = parse_search_log(open(log_path, errors="replace").read())["errors"] \
            if os.path.isfile(log_path) else []
        if refused:
            raise MeasureError("the search run refused: " + "; ".join(refused)) from None
        raise error
    log_text = open(log_path, errors="replace").read()
    for seg in parse_search_log(log_text)["segments"]:
        log(f"quadrature: search: {seg['role']:7s} band {seg['band']:2d} at {seg['vctrl']:.5f} V over "
            f"{seg['t0'] * 1e9:6.1f} to {seg['t1'] * 1e9:6.1f} ns: {seg['f'] / 1e6:9.4f} MHz")
    data = read_columns(kept[data_file], SEARCH_COLUMNS)
    band, v_t, info = read_search(log_text, data, f_target)

    def check(run_name, b, v):
        return check_run(folder, header, netlist, corner, vdd, levels, run_name, b, v)

    vctrl, found = refine(check, f_target, band, v_t, info["slope"], info["v_points"], log)
    info.update(found, vctrl=vctrl)
    return band, vctrl, info


def deck(corner, vdd, header, netlist, levels, stim, params, search=False, control=None):
    """The deck of one run: the transient with the logic, or (search) the same circuit with
    the logic's lines replaced by SEARCH_TIES and its control block by `control` (the lines
    from .control to .end: search_control's)."""
    body = open(os.path.join(ROOT, "benches", "quadrature.sp")).read().split("\n", 1)[1]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/quadrature.sp must hold one line '* STIMULUS'")
    if search:
        m = re.search(r"(?ms)^\* INTEGRATOR .*?^\* END INTEGRATOR\n", body)
        c = re.search(r"(?ms)^\.control\n.*", body)
        if m is None or c is None or not control:
            raise MeasureError("benches/quadrature.sp must hold its logic's lines between "
                               "'* INTEGRATOR' and '* END INTEGRATOR', and a .control block")
        body = (body[:m.start()] + "\n".join(SEARCH_TIES) + "\n" + body[m.end():c.start()]
                + "\n".join(control) + "\n")
    body = spice.set_params(body.replace("* STIMULUS\n", "\n".join(stim) + "\n"), dict(params, icode=ICODE),
                            "benches/quadrature.sp")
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
    runs to the record's end t_end ends one REF period earlier, so that the edges after each
    of I's edges in it lie inside the record."""
    t_a, t_b = span[0], span[1]
    if t_b >= t_end:
        t_b -= t_ref
    n = int(np.floor((t_b - t_a) / t_ref + 1e-9)) - skip_ref
    if n < 1:
        raise MeasureError(f"quadrature: the span {t_a * 1e9:.2f} to {t_b * 1e9:.2f} ns holds no whole "
                           "REF period after its settling")
    return t_b - n * t_ref, t_b, n


def at_clock(t, v, clock_up, t0, t1, what):
    """The mean of v at the rising edges of the comparators' clock inside [t0, t1] (what the
    comparators decide on; between the edges their kickback moves the detector's outputs)."""
    edges = clock_up[(clock_up >= t0) & (clock_up <= t1)]
    if edges.size < 1:
        raise MeasureError(f"quadrature: no rising edge of IQ_CLK to read {what} at in a window")
    return float(np.mean(np.interp(edges, t, v)))


def read_span(data, span, t_ref, vdd, vote_ref):
    """The figures of one span of codes (span: (t_start, t_end, q_code, qb_code)); the
    detectors' outputs are read over the span's last vote_ref REF periods (the votes' part of
    a step, after the detector has settled on the codes), at IQ_CLK's rising edges."""
    t = data["t"]
    level = vdd / 2
    t0, t1, n = window(span, t_ref, t[-1])
    d0 = max(t0, t1 - vote_ref * t_ref)
    clock_up = crossings(t, data["iqclk"], level, True)
    rise = quadrature.iq_error(t, data["i"], data["q"], level, t0, t1, rising=True)
    fall = quadrature.iq_error(t, data["i"], data["q"], level, t0, t1, rising=False)
    # the complementary pair: QB's lag behind IB (the same convention), from its rising edges
    comp = quadrature.iq_error(t, data["ib"], data["qb"], level, t0, t1, rising=True)
    rows, period = quadrature.rising_edge_sets(t, data["i"], data["q"], data["ib"], data["qb"],
                                               level, t0, t1)
    grid = quadrature.four_edge(rows, period)
    e_q, e_qb = quadrature.midpoint_errors(rows, period)
    duty = {name: quadrature.duty(t, data[name], level, t0, t1, period)
            for name in quadrature.EDGE_NAMES}
    return {"q_code": span[2], "qb_code": span[3], "t0": t0, "t1": t1, "ref_periods": n,
            "rise": rise["err_deg"], "fall": fall["err_deg"], "comp": comp["err_deg"],
            "drift": rise["drift_deg"], "edges": rise["edges"], "e_q": e_q, "e_qb": e_qb,
            "grid": grid, "duty": duty,
            "det_v": at_clock(t, data["qp"] - data["qn"], clock_up, d0, t1, "QP - QN"),
            "detb_v": at_clock(t, data["bp"] - data["bn"], clock_up, d0, t1, "BP - BN")}


def step_line(r):
    """The log line of one span (scripts/plot_quadrature.py reads it)."""
    g = r["grid"]["dev_deg"]
    return (f"quadrature: codes Q {r['q_code']:2d} QB {r['qb_code']:2d} over {r['t0'] * 1e9:7.2f} to "
            f"{r['t1'] * 1e9:7.2f} ns ({r['ref_periods']} REF periods, {r['edges']} rising edges): "
            f"e {r['rise']:+.3f} deg rising, {r['fall']:+.3f} deg falling, IB/QB {r['comp']:+.3f} deg, "
            f"four-edge {r['grid']['err_deg']:.3f} deg (I {g['i']:+.3f} Q {g['q']:+.3f} IB {g['ib']:+.3f} "
            f"QB {g['qb']:+.3f}), Q mid {r['e_q']:+.3f} QB mid {r['e_qb']:+.3f} deg, duty I "
            f"{r['duty']['i']:.2f} Q {r['duty']['q']:.2f} IB {r['duty']['ib']:.2f} QB {r['duty']['qb']:.2f} %, "
            f"drift {r['drift']:+.3f} deg, QP - QN {r['det_v'] * 1e3:+.2f} mV, BP - BN {r['detb_v'] * 1e3:+.2f} mV")


def window_figures(prefix, r):
    """The figures of one window under prefix (untrimmed_ or trimmed_)."""
    g = r["grid"]
    out = {"err_deg": abs(r["rise"]), "err_signed_deg": r["rise"], "fall_err_signed_deg": r["fall"],
           "ibqb_err_signed_deg": r["comp"], "q_mid_err_deg": r["e_q"], "qb_mid_err_deg": r["e_qb"],
           "four_edge_err_deg": g["err_deg"], "four_edge_cycle_err_deg": g["cycle_err_deg"]}
    out.update({f"four_edge_{name}_deg": g["dev_deg"][name] for name in quadrature.EDGE_NAMES})
    out.update({f"duty_{name}_pct": r["duty"][name] for name in quadrature.EDGE_NAMES})
    out["drift_deg"] = r["drift"]
    return {prefix + name: value for name, value in out.items()}


def balance(e, v_mv):
    """The edge error (deg) at which a detector's reading crosses zero, interpolated between
    the two reads of opposite sign nearest in error (a read of exactly zero is its own); None
    where no two reads differ in sign."""
    order = np.argsort(e)
    e, v = np.asarray(e, dtype=float)[order], np.asarray(v_mv, dtype=float)[order]
    if np.any(v == 0):
        return float(np.mean(e[v == 0]))
    pairs = [k for k in range(e.size - 1) if v[k] * v[k + 1] < 0 and e[k + 1] > e[k]]
    if not pairs:
        return None
    k = min(pairs, key=lambda j: e[j + 1] - e[j])
    return float(e[k] - v[k] * (e[k + 1] - e[k]) / (v[k + 1] - v[k]))


def analyse(data, vdd, f_target, t_start, settle_log2, votes_log2, log=print):
    """The figures of one transient (a dict of name -> number)."""
    t_ref = N_DIV / f_target
    t = data["t"]
    # a pair of codes held less than a quarter of a REF period is one passing while bits change
    # together
    bits = [data[f"qt{k}"] for k in range(5)] + [data[f"qbt{k}"] for k in range(5)]
    spans = [(a, b, c & 31, c >> 5) for a, b, c in
             quadrature.code_spans(t, bits, vdd / 2, min_span=0.25 * t_ref, width=10)]
    # from the span that holds the start on (before the logic's first event its outputs read 0)
    spans = [s for s in spans if s[1] > t_start]
    if not spans or spans[0][0] > t_start or spans[0][2:] != (16, 16):
        raise MeasureError(f"quadrature: the trim codes at the start are {spans[0][2:] if spans else None}, "
                           "not the reset codes (16, 16)")
    above = np.nonzero(data["done"] > vdd / 2)[0]
    if above.size == 0:
        raise MeasureError("quadrature: the searches did not end (done never rose) in the run")
    t_done = float(t[above[0]])
    # the span holding done's rise: the codes the searches end on (their change and done's rise
    # come at the same REF edge, through different bridges)
    k_end = next((k for k, s in enumerate(spans) if s[0] <= t_done + 0.5 * t_ref <= s[1]), None)
    if k_end is None or k_end < 1:
        raise MeasureError("quadrature: no span of the final codes after done rose")
    step = step_ref(settle_log2, votes_log2)
    searched = spans[:k_end + 1]
    for span in searched[1:-1]:
        if abs((span[1] - span[0]) / t_ref - step) > 1.0:
            raise MeasureError(f"quadrature: a search step of {(span[1] - span[0]) / t_ref:.1f} REF "
                               f"cycles, expected {step}")
    if (spans[0][1] - t_start) / t_ref < step - 1.0:
        raise MeasureError(f"quadrature: the first decision came {(spans[0][1] - t_start) / t_ref:.1f} "
                           f"REF cycles after the start, expected {step}")
    final = spans[k_end]
    if (final[1] - final[0]) / t_ref < step - 1.0:
        raise MeasureError(f"quadrature: the final codes held {(final[1] - final[0]) / t_ref:.1f} REF "
                           f"cycles in the run, a step ({step}) needed")
    # the untrimmed window: the codes' (16, 16) span, as long as a search step's window (the
    # last step - SKIP_REF REF periods before the first decision)
    first = (max(spans[0][1] - step * t_ref, spans[0][0]), spans[0][1], 16, 16)
    # the votes' part of a step: from the first counted decision (k0 = SETTLE | 1 after the
    # change) to the step's end
    vote_ref = step - ((1 << settle_log2) | 1)
    reads = [read_span(data, s, t_ref, vdd, vote_ref) for s in [first] + searched[1:]]
    for r in reads:
        log(step_line(r))
    q_codes = np.array([r["q_code"] for r in reads], dtype=float)
    qb_codes = np.array([r["qb_code"] for r in reads], dtype=float)
    q_step = quadrature.fit_slope(q_codes, [r["rise"] for r in reads], "Q trim step")
    qb_step = quadrature.fit_slope(qb_codes, [r["comp"] for r in reads], "QB trim step")
    det = {}
    for name, key, e_key in (("det", "det_v", "e_q"), ("detb", "detb_v", "e_qb")):
        e = [r[e_key] for r in reads]
        v = [r[key] * 1e3 for r in reads]
        det[f"{name}_gain_mv_deg"] = quadrature.fit_slope(e, v, f"{name} gain")
        at = balance(e, v)
        if at is None:
            log(f"quadrature: {name}: no two codes visited read the detector on either side of "
                "zero; its balance is not read")
        else:
            det[f"{name}_offset_deg"] = at
    untrimmed, trimmed = reads[0], reads[-1]
    # the main ring's sawtooth against REF over the untrimmed window
    ref_up = crossings(t, data["ref"], vdd / 2, True)
    ref_up = ref_up[(ref_up >= untrimmed["t0"] - 0.5 * t_ref) & (ref_up <= untrimmed["t1"])]
    sawtooth = quadrature.sawtooth(ref_up, crossings(t, data["i"], vdd / 2, True), N_DIV)
    figures = {}
    figures.update(window_figures("untrimmed_", untrimmed))
    figures.update(window_figures("trimmed_", trimmed))
    figures["trimmed_err_worst_deg"] = abs(quadrature.worst([trimmed["rise"], trimmed["fall"]]))
    figures.update(det)
    figures.update({
        "qtrim_code": float(trimmed["q_code"]),
        "qbtrim_code": float(trimmed["qb_code"]),
        "qtrim_step_deg": q_step,
        "qbtrim_step_deg": qb_step,
        "qtrim_range_deg": q_step * (CODES - 1),
        "qbtrim_range_deg": qb_step * (CODES - 1),
        "inj_sawtooth_deg": sawtooth,
        "codes_visited": float(len(reads)),
        "periods_read": float(N_DIV * untrimmed["ref_periods"]),
        "done_ns": t_done * 1e9,
        "qtrim_limit": float(data["limit"][-1] > vdd / 2),
    })
    return figures


def measure(folder, header, netlist, corner, vdd, levels=None, log=print):
    levels = levels or levels_of.above(netlist, LEVELS)
    f_target = TARGET_MHZ * 1e6
    band, vctrl, found = search_presets(folder, header, netlist, corner, vdd, levels, f_target, log)
    sim = compile_logic(folder)
    t_ref = N_DIV / f_target
    t_start = START_NS * 1e-9
    step = step_ref(SETTLE_LOG2, VOTES_LOG2)
    # start, five search steps and the final codes' step (the first step of tracking)
    tstop = t_start + (6 * step + TAIL_REF) * t_ref
    text = deck(corner, vdd, header, netlist, levels,
                stimulus(vdd, band, vctrl, f_target, t_start, sim),
                {"tstop": f"{tstop * 1e9:.4f}n", "tmax": f"{EDGE_STEP_PS}p"})
    name = "quad"
    text, data_file = spice.own_data(text, "quad.dat", name)
    kept = spice.run_deck(folder, name, text, [data_file], kept={data_file: f"{name}.dat"})
    data = read_columns(kept[data_file], COLUMNS)
    log(f"quadrature: band {band}, VCTRL {vctrl:.5f} V ({found['f_check_hz'] / 1e6:.4f} MHz free-running, "
        f"{found['preset_err_pct']:+.4f} %), REF {f_target / N_DIV / 1e6:.3f} MHz, start at {START_NS:.0f} ns, "
        f"SETTLE {1 << SETTLE_LOG2} REF cycles, VOTES {1 << VOTES_LOG2}: a step of {step} REF cycles; "
        f"I buffer at code {ICODE}")
    figures = analyse(data, vdd, f_target, t_start, SETTLE_LOG2, VOTES_LOG2, log)
    figures["band_800"] = float(band)
    figures["vctrl_800_v"] = vctrl
    figures["preset_err_pct"] = abs(found["preset_err_pct"])
    figures["preset_checks"] = float(found["checks"])
    figures["search_ns"] = found["search_ns"]
    figures["settle_ref"] = float(1 << SETTLE_LOG2)
    figures["votes"] = float(1 << VOTES_LOG2)
    figures["icode"] = float(ICODE)
    return figures


def main():
    corner, vdd, folder, header, netlist = signoff_env("quadrature", "corner", "vdd", "dir", "header", "netlist")
    return run_command_bench("quadrature", lambda: measure(folder, header, netlist, corner, vdd,
                                                           log=lambda s: print(s, flush=True)))


if __name__ == "__main__":
    sys.exit(main())
