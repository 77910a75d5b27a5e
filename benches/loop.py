#!/usr/bin/env python3
"""Command of the signoff bench `loop`: ugari_core locking at 800 MHz from preset codes, then a
reference phase step, and the loop model against it on that step.

Everything it presets comes from its own runs at the corner it is given; nothing is carried
over from earlier runs. It writes its decks in $SIGNOFF_DIR from the kit header
($SIGNOFF_HEADER), the leaf cells ($SIGNOFF_NETLIST), the SPICE levels in spice/ and the decks
benches/loop_search.sp and benches/loop.sp, runs ngspice on one thread for each, and prints
the figures of ugari_meas.loop and ugari_meas.agreement, the presets, both starting errors,
the minutes and the CPU minutes it took. It exits non-zero when ngspice or a measure fails.

Runs, each block once (benches/model.py's block measurements are the model's parameters):
1. the model bench's tuning points (loop_search.sp: one ring with its bias, buffers and pulse
   generator, REF held low so that its switch stays off, as the replica's dummy): the band
   code stepped 0..15 at mid-range VCTRL (vdd/2, where LF_PRE puts it), the band whose
   frequency is nearest 8 x REF; that band at five VCTRL values around mid-range, 24 ns each;
   the VCTRL for 8 x REF by interpolation, and the local K_VCO; the pulse and the divider
   beside it;
2. the own pump deck (benches/model.py) beside the first open-loop run of 3: the loop run's
   start and length need its I_CP and zero-offset charge; the model's other blocks (filter,
   injection lock range) side by side with 3-5;
3. two open-loop runs of ugari_core itself (loop.sp, REF held low, CP_EN and INJ_EN low):
   with VCTRL preset at that value, the replica's frequency, read from its taps over the
   run's last 12 ns, corrects the preset by (8 x REF - f) / K_VCO; then at the corrected
   preset, up to the time the loop will close, the FB rising edges and the main ring's tap-0
   crossings are read off (the loop run is this run until it closes);
4. the lock-point run (loop_search.sp again, REF running and injecting from 40 ns on, at the
   corrected preset; side by side with the second open-loop run of 3): the phase of the ring's
   tap 0 against REF once injection-locked, which places the main ring's two lock points (180
   degrees apart) against REF;
5. the loop run (loop.sp, REF's source a PWL of every edge): first the lock run. VCTRL preset
   at the corrected value, REF's rising edges placed against the free-running FB edges, the
   loop closed and injection enabled together at t_cp, 3 ns before such an edge. The replica
   locks with REF ahead of FB by the pump's static offset (-q0 / I_CP, the own pump deck), and
   its start is taken against that lock phase. Both rings are kicked alike, so REF's
   placement sets both starting errors: the replica's start is the least, of either sign,
   from REPLICA_START_MIN_DEG on, that puts the main ring's tap, predicted from the open-loop
   run, MAIN_START_MIN_DEG to MAIN_START_MAX_DEG from the nearer of its two lock points
   (ugari_meas.presets.start_choice; the midpoint between them is the injection's unstable
   balance, failure note 66). The PFD starts with the leading edge pending (UP where REF
   leads FB, DN where FB leads; failure note 121). The lock run lasts SETTLE_MARGIN times the
   settling time of the linear loop for the replica's start to SETTLED_DEG
   (model/loop_design.py, with the measured K_VCO and I_CP and the filter's drawn values),
   within SETTLE_MIN_US .. SETTLE_MAX_US, plus the hold window of HOLD_CYCLES reference
   cycles, from which the lock rows are read (both starting errors too, the main ring's also
   against the nearer lock point). Then the step: from REF's first edge after the hold window
   every edge comes STEP_DEG output degrees earlier, and the run goes on WINDOW_CYCLES
   reference cycles. The settling is measured before the window is judged: each ring's drift
   over the hold window (ugari_meas.loop.settling: the mean phase of its last ten cycles less
   that of its first ten) must lie within SETTLE_DRIFT_DEG; where it does not, the run is made
   again with a settling time RERUN_FACTOR times longer (loop_longer), at most LOCK_RERUNS
   times (not where a drift past UNLOCKED_DEG shows a loop that has not locked), and the
   drifts, `settled` and `lock_runs` are printed with the lock figures;
6. the model's same step (model/model_run.py step_run, beside the loop run): the model with
   this corner's block parameters, started at lock (the replica's lock phase modulo 2N, on
   its PFD memory's side: failure note 240), both rings moved back by the step after
   MODEL_PRE_CYCLES reference cycles, read for WINDOW_CYCLES; where either ring's phase moved
   by more than MODEL_STEADY_DEG peak-to-peak before the step, again after twice as many
   cycles (model_step_longer);
7. the comparison (ugari_meas.agreement): each ring's phase once a reference cycle against
   REF's pre-step grid (transistors: the main ring's I, the circular mean of its rising edges in
   the cycle, and the divided replica's FB edge; model: the main ring's theta averaged over the
   cycle, the replica's theta at the grid time), less its mean over the cycles before the step,
   as a share of the step. step_err_pct = 100 x the largest |model - transistors| of the main
   ring's I over the WINDOW_CYCLES after the step; replica_step_err_pct the same for the
   replica at the PFD. Plot: agreement.png in the run folder (a copy in
   docs/img/agreement_tt.png at tt_025C_1v80 with the nominal devices, REF 100 MHz). A failure
   of the model's runs or of the comparison fails model_agreement alone: the bench prints the
   error, leaves the comparison's figures out (so that row has no value, and fails) and prints
   every transistor figure.
The reference: 100 MHz (800 MHz out), or the frequency that signoff's parameter fref_mhz sets
within the specification's 80-100 MHz (`--at fref_mhz=80`: the 640 MHz case;
ugari_meas.reference), for the bench's runs and the model's alike.
Why a REF step after the hold window: the step of the phase error that the loop closes with
was tried and failed (failure note 116). Why 135 degrees (the row asks for 90 or more): the
sink-fed main ring's unstable balance lies within a few degrees of 90 from its lock point, so
a 90-degree step left the comparison to which way each ring leaves that balance (failure note
124); after 135 degrees the main ring lies 45 degrees ahead of its other lock point and is
pulled back to it, against the loop, which after an earlier REF speeds both rings up.
"""
import os
import re
import shutil
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import levels, loop, presets, reference, spice  # noqa: E402
from ugari_meas.script import load_script, run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import crossings, read_columns  # noqa: E402
import loop_design  # noqa: E402

# The SPICE levels above the leaf cells (ugari_meas.levels drops those the netlist supplies):
# the loop deck's ugari_core, the search deck's ring pair
LEVELS = ["ugari_ring", "ugari_rings", "ugari_core"]
SEARCH_LEVELS = ["ugari_ring", "ugari_rings"]
# the search deck's search.dat: the replica's tap 0, the main ring's tap 0, REF
SEARCH_COLUMNS = ["rp0", "rn0", "mp0", "mn0", "ref"]
# REF: 100 MHz, the 800 MHz case, or signoff's parameter fref_mhz (`--at fref_mhz=80`: the
# 640 MHz case; ugari_meas.reference)
FREF = reference.fref_hz()
F_TARGET = loop.DIVIDE * FREF
BANDS = 16
# Search runs (search_deck, run by benches/model.py's tuning points and by the band-code
# bench): start-up, then segments, each measured over its last part. The ring's frequency
# rises about 1.5 % over its first 40 ns (failure note 67); after a band step it creeps for
# about 10 ns (0.25 % at 3 ns), after a VCTRL step for 10 to 30 ns (failure note 68). The band
# search only ranks the bands (short segments); the VCTRL points give the preset and K_VCO
# (benches/model.py's long segments).
SEARCH_START_NS = 40.0
BAND_SEG_NS, BAND_READ_NS = 6.0, 4.5
# Open-loop run of the core: its length, the window over which the replica's frequency is
# read (the last PRE_FREQ_NS), and the earliest FB edge that REF is placed against.
PRE_NS = 80.0                # at ff_n40C_1v89 the first FB edge after 45 ns came at 61.5 ns
PRE_FREQ_NS = 12.0
PRESET_RUN_NS = 70.0         # the second open-loop run, at the corrected preset: past FB_AFTER_NS + TREF
FB_AFTER_NS = 55.0
# The lock-point run: the search deck's ring injection-locked to REF at the preset, read over
# its last cycles (it must hold within LOCK_MAX_PP_DEG there).
LOCK_RUN_NS = 200.0
LOCK_READ_CYCLES = 4
LOCK_MAX_PP_DEG = 6.0
# The loop run. The replica starts REPLICA_START_MIN_DEG or more from its lock phase (the
# pump's static offset included), of either sign, the least start that puts the main ring
# MAIN_START_MIN_DEG to MAIN_START_MAX_DEG from the nearer of its two lock points: both rings are
# kicked alike, so REF's placement sets both starts, and a span of 60 degrees for the main ring
# is reached by some start within 25 degrees of either sign (ugari_meas.presets.start_choice).
# 20 degrees is four times the lock rows' 5 degrees; the main ring starts at least 25 degrees
# from a lock point and clear of the injection's unstable balance midway (failure note 66).
# A smaller start settles sooner: the linear loop's error decays with its complex pair's time
# constant (about 0.13 us at tt), so each halving of the start saves about 0.09 us.
REPLICA_START_MIN_DEG = 20.0
MAIN_START_MIN_DEG = 25.0
MAIN_START_MAX_DEG = 85.0
# The reference phase step after the hold window (the model's comparison): every REF edge from
# the first after the hold window on comes STEP_DEG output degrees (468.75 ps) earlier, and the
# run goes on WINDOW_CYCLES reference cycles; the model runs MODEL_PRE_CYCLES at lock first.
# 135 degrees, not 90: the sink-fed main ring's unstable balance lies within a few degrees of
# 90 from its lock point (its lock range is near symmetric), so a 90-degree step left the
# comparison to which way and how late each ring leaves that balance (failure note 124).
# After 135 degrees the main ring lies 45 degrees ahead of its other lock point and is pulled
# back to it against the loop's push; 120 degrees left the model's ring at ff_n40C_1v89 within
# 8 degrees of its balance on that side, and it slipped (note 124).
# 20 cycles: the step's own cycle, where the largest difference of the main ring's responses
# fell at every corner (the pulse moves the transistors' ring within the cycle, the model's
# phase-averaged pull over several), the main ring's return to its other lock point within
# the first few cycles, and the loop's push on it while the replica catches up (the linear
# loop crosses the step 0.12-0.15 us after it and is near its overshoot peak at 0.2 us).
STEP_DEG = 135.0
WINDOW_CYCLES = 20
MODEL_PRE_CYCLES = 12
CLOSE_BEFORE_NS = 3.0       # the loop closes this long before that FB edge
INJ_AFTER_CP_NS = 0.0       # injection enabled with the loop (its start error is then the kick's)
SETTLED_DEG = 1.0           # the linear loop's error within this: the hold window may start.
                            # A fifth of the lock rows' 5 degrees: the transistor loop's tail
                            # after its overshoot runs about 1.2 times the linear loop's
                            # (failure note 60), and the replica's steady wander comes on top
                            # of it; with 2 degrees the drawn rings' replica at ff_n40C_1v89
                            # was still creeping back through the hold window (5.9 degrees
                            # p-p; failure note 209)
SETTLE_MIN_US = 0.3
SETTLE_MAX_US = 1.0
# The run's length comes from model/loop_design.py's linear loop with this corner's measured
# K_VCO and I_CP (the own pump deck) and the filter's drawn R, C1 and C2 (drawn()), times
# SETTLE_MARGIN: the transistor loop's tail runs longer than the linear loop's, 1.2 times
# (failure note 60) and up to 1.37 at ss_105C_1v71, -40 C, where the loop gain at the lock
# point is 0.78 of the bench's figures and the preset is read before the ring has settled
# (failure note 240); at ff_n40C_1v89 the replica still rang through the hold window after
# 1.4 times (its drift +1.27 degrees, against +0.35 to +0.44 at the other corners and ends).
SETTLE_MARGIN = 1.8
# The settling is measured, not assumed: each ring's mean phase over the hold window's last
# ten cycles must lie within SETTLE_DRIFT_DEG of its first ten's (ugari_meas.loop.settling),
# a fifth of the lock rows' 5 degrees. Where it does not, the lock run is run again with the
# settling time RERUN_FACTOR times longer, at most LOCK_RERUNS times; a run still moving after
# those is judged as it is, and its drift is printed with it.
SETTLE_DRIFT_DEG = 1.0
LOCK_RERUNS = 1
RERUN_FACTOR = 1.4
# a drift past UNLOCKED_DEG is no settling tail but a loop that has not locked (a ring slipping
# cycles): it is judged as it is, without the longer run
UNLOCKED_DEG = 90.0
# The model's run of the step is judged only from a steady start: the peak-to-peak of each
# ring's phase over the cycles before the step (ugari_meas.agreement) within
# MODEL_STEADY_DEG, else it is run again from MODEL_PRE_CYCLES twice as long, at most once.
MODEL_STEADY_DEG = 1.0
KICK_V = 0.2                # each ring's tap 0 starts this far either side of vdd/2
RING_COLUMNS = ["rp0", "rn0", "mp0", "mn0"]
TREF_NS = 1e9 / FREF
# The chain of runs that ends the sign-off (ugari_meas.spice's priority): the tuning points,
# the pump, the open-loop runs and the lock-point run, then the loop run. These keep the
# bench's priority; its other decks (pulse, divider, filter, the injection search, the model's
# step), whose results the loop run does not wait for, and every other bench yield to them.
CHAIN_DECKS = ("model_band", "model_vctrl", "model_pump", "open_loop", "open_loop_preset", "lock_point", "loop",
               "loop_longer")


def set_param(text, name, value, deck="benches/loop.sp"):
    """Rewrite the deck's own `.param NAME=...` line."""
    new, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
    if count != 1:
        raise SystemExit(f"loop: error: {deck} has {count} lines '.param {name}=...', expected one")
    return new


def body_of(name):
    return open(os.path.join(ROOT, "benches", name)).read().split("\n", 1)[1]


def head(title, header, netlist, vdd, names):
    """The deck's first lines: the kit header, the netlist of the listed cells, and those of the
    SPICE levels `names` that the netlist does not supply (ugari_meas.levels.above)."""
    return [
        f"* {title} (written by benches/loop.py)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in levels.above(netlist, names)),
        f".param vdd={vdd}",
    ]


def search_deck(corner, vdd, header, netlist, segments, seg_ns, ref_start_ns=None, tstop_ns=None,
                name=None):
    """The search deck for [(band, vctrl), ...], one segment of seg_ns each after the start-up.
    REF is held low, unless ref_start_ns is given: then REF runs at FREF from that time on and
    the ring's pulse generator injects (the lock-point run). Given the run's name, it writes
    NAME.search.dat (runs side by side need files of their own; ugari_meas.spice.own_data)."""
    bands = [b for b, _ in segments]
    vctrls = [v for _, v in segments]
    stim = [f"VCS VCS 0 {spice.pwl(vctrls, SEARCH_START_NS, seg_ns)}"]
    for bit in range(4):
        levels = [vdd * ((b >> bit) & 1) for b in bands]
        stim.append(f"VB{bit} B{bit}S 0 {spice.pwl(levels, SEARCH_START_NS, seg_ns)}")
    if ref_start_ns is None:
        stim.append("VREFS REFS 0 0")
    else:
        stim.append(f"VREFS REFS 0 PULSE(0 {vdd} {ref_start_ns:.4f}n 100p 100p {TREF_NS / 2 - 0.1:.4f}n {TREF_NS:.4f}n)")
    body = body_of("loop_search.sp")
    if body.count("* STIMULUS\n") != 1:
        raise SystemExit("loop: error: benches/loop_search.sp must hold one line '* STIMULUS'")
    body = body.replace("* STIMULUS\n", "\n".join(stim) + "\n")
    if name is not None:
        body, _ = spice.own_data(body, "search.dat", name)
    tstop = tstop_ns if tstop_ns is not None else SEARCH_START_NS + len(segments) * seg_ns + 0.5
    body = set_param(body, "tstop", f"{tstop:.4f}n", "benches/loop_search.sp")
    mid = 0.5 * vdd
    lines = head(f"Ugari loop preset search at {corner}", header, netlist, vdd, SEARCH_LEVELS)
    lines.append(f".ic v(RP0)={mid + KICK_V:.3f} v(RN0)={mid - KICK_V:.3f} "
                 f"v(MP0)={mid + KICK_V:.3f} v(MN0)={mid - KICK_V:.3f}")
    return "\n".join(lines) + "\n" + body


def search(folder, name, corner, vdd, header, netlist, segments, seg_ns, read_ns):
    """The replica's frequency (Hz) in each segment, over the last read_ns of it."""
    file = f"{name}.search.dat"
    data = ngspice(folder, name, search_deck(corner, vdd, header, netlist, segments, seg_ns, name=name),
                   {file: SEARCH_COLUMNS}, kept={file: file})[file]
    d = data["rp0"] - data["rn0"]
    freqs = []
    for k in range(len(segments)):
        t1 = (SEARCH_START_NS + (k + 1) * seg_ns) * 1e-9
        freqs.append(presets.segment_frequency(data["t"], d, t1 - read_ns * 1e-9, t1))
    return np.array(freqs)


def lock_point(folder, name, corner, vdd, header, netlist, band, vctrl):
    """The main ring's tap-0 phase (output degrees against REF, in [0, 360)) when it is
    injection-locked at this band and VCTRL: the search deck's ring with REF running from
    SEARCH_START_NS on, read over the last LOCK_READ_CYCLES reference cycles of LOCK_RUN_NS.
    Its other lock point is 180 degrees away (the short's other zero crossing)."""
    tstop = SEARCH_START_NS + LOCK_RUN_NS
    file = f"{name}.search.dat"
    data = ngspice(folder, name, search_deck(corner, vdd, header, netlist, [(band, vctrl)], LOCK_RUN_NS,
                                             ref_start_ns=SEARCH_START_NS, tstop_ns=tstop, name=name),
                   {file: SEARCH_COLUMNS}, kept={file: file})[file]
    ref = crossings(data["t"], data["ref"], 0.5 * vdd)
    tap = crossings(data["t"], data["mp0"] - data["mn0"], 0.0)
    lock_deg, pp = presets.lock_phase(ref, tap, TREF_NS * 1e-9 / loop.DIVIDE, LOCK_READ_CYCLES, LOCK_MAX_PP_DEG)
    # REF's mid-supply crossing lags its source's start by half its edge and the 50 ohm's delay
    starts = (SEARCH_START_NS + TREF_NS * np.arange(ref.size)) * 1e-9
    lag = ref - starts
    if ref.size < 2 or np.ptp(lag) > 2e-12 or not 0.0 < lag.mean() < 0.5e-9:
        raise MeasureError(f"REF's edges in {name} do not follow its source (lags {lag[:3]} s)")
    return lock_deg, pp, float(lag.mean())


def split_core(folder, lines, body):
    """The loop run's deck lines and body with ugari_core's copy in `folder` that carries a 0 V
    source in each block's supply line (ugari_meas.levels.split_supplies: the same circuit),
    and a wrdata line that writes the blocks' supply currents to power.dat. Returns the lines,
    the body and the block instances, in the order of the columns."""
    core = os.path.join(ROOT, "spice", "ugari_core.spice")
    include = f'.include "{core}"'
    if lines.count(include) != 1:
        raise MeasureError("the loop deck does not include spice/ugari_core.spice once: its blocks' power can't be read")
    text, blocks = levels.split_supplies(open(core).read())
    path = os.path.join(folder, "ugari_core_split.spice")
    with open(path, "w") as f:
        f.write(text)
    lines = [f'.include "{path}"' if line == include else line for line in lines]
    anchor = [line for line in body.splitlines() if line.startswith("wrdata ring.dat ")]
    if len(anchor) != 1:
        raise MeasureError("benches/loop.sp holds no single line 'wrdata ring.dat ...'")
    currents = " ".join(f"i(v.xdut.vam_{inst.lower()})" for inst, _ in blocks)
    body = body.replace(anchor[0], anchor[0] + "\nwrdata power.dat " + currents)
    return lines, body, [inst.lower() for inst, _ in blocks]


def loop_deck(corner, vdd, header, netlist, band, vctrl, params, ref_source=None, pending="up",
              split=None):
    """The loop deck at this preset; ref_source, when given, replaces REF's source line;
    pending ("up" or "down") the PFD's starting state; split, a folder, gives the deck the copy
    of ugari_core that reads each block's supply current (split_core) and returns (deck, the
    blocks) in place of the deck."""
    if pending not in ("up", "down"):
        raise MeasureError(f"the PFD starts with UP or DN pending, not {pending!r}")
    mid = 0.5 * vdd
    body = body_of("loop.sp")
    if ref_source is not None:
        lines = [line for line in body.splitlines() if line.startswith("VREFS ")]
        if len(lines) != 1:
            raise MeasureError(f"benches/loop.sp holds {len(lines)} lines 'VREFS ...', expected one")
        body = body.replace(lines[0], ref_source)
    body = set_param(body, "fref", f"{FREF:.6g}")
    body = set_param(body, "band_pre", band)
    body = set_param(body, "vctrl_pre", f"{vctrl:.5f}")
    for name, value in params.items():
        body = set_param(body, name, value)
    lines = head(f"Ugari loop bench at {corner}", header, netlist, vdd, LEVELS)
    lines += [
        f".ic v(xdut.VCTRL)={vctrl:.5f} v(xdut.xlf.VC1)={vctrl:.5f}",
        f".ic v(xdut.RP0)={mid + KICK_V:.3f} v(xdut.RN0)={mid - KICK_V:.3f} "
        f"v(xdut.MP0)={mid + KICK_V:.3f} v(xdut.MN0)={mid - KICK_V:.3f}",
        # the PFD starts with the edge that leads pending: UP (its state node BU low, BD high)
        # where REF leads FB, DN (BD low, BU high) where FB leads. The DC operating point may
        # leave a tristate PFD in either latched state, and a DN latched by an FB edge before
        # the first REF edge pairs every REF edge with the FB edge before it, so that the loop
        # closes on a 335-degree error (ff_n40C_1v89: DN from the operating point;
        # tt_025C_1v80: FB's first edge 9 ns before REF's). With UP pending, the first FB edge
        # resets it, whether it comes before or after the first REF edge, and every REF edge
        # then pairs with the FB edge after it (failure note 121); with DN pending, the first
        # REF edge resets it and every FB edge pairs with the REF edge after it
        f".ic v(xdut.xpfd.BU)={0.0 if pending == 'up' else vdd:.3f} "
        f"v(xdut.xpfd.BD)={vdd if pending == 'up' else 0.0:.3f}",
    ]
    if split is None:
        return "\n".join(lines) + "\n" + body
    lines, body, blocks = split_core(split, lines, body)
    return "\n".join(lines) + "\n" + body, blocks


def ngspice(folder, name, text, outputs, kept=None):
    """Run one deck; outputs maps each wrdata file it writes to its column names. The files
    are renamed NAME.FILE (or as `kept` names them) so that each run's data stays in the
    folder."""
    kept = spice.run_deck(folder, name, text, list(outputs), kept)
    return {data_name: read_columns(kept[data_name], columns) for data_name, columns in outputs.items()}


def open_loop(folder, name, corner, vdd, header, netlist, band, vctrl, tstop_ns=None):
    """ugari_core with the loop open (REF held low, CP_EN and INJ_EN low) and VCTRL preset:
    the replica's frequency (Hz) over the run's last PRE_FREQ_NS, the FB rising edges after
    FB_AFTER_NS, and the main ring's tap-0 rising zero crossings (MP0 - MN0). The run lasts
    PRE_NS, or tstop_ns."""
    tstop_ns = PRE_NS if tstop_ns is None else tstop_ns
    run = ngspice(folder, name, loop_deck(corner, vdd, header, netlist, band, vctrl, {
        "tdel_ref": "1", "t_cp": "1", "t_inj": "1", "tstop": f"{tstop_ns}n"}),
        {"loop.dat": loop.COLUMNS, "ring.dat": RING_COLUMNS})
    return open_loop_figures(run, name, vdd, tstop_ns)


def open_loop_figures(run, name, vdd, tstop_ns):
    """From an open-loop run of the core (its loop.dat and ring.dat): the replica's frequency
    (Hz) over the run's last PRE_FREQ_NS, the FB rising edges after FB_AFTER_NS, and the main
    ring's tap-0 rising zero crossings (MP0 - MN0)."""
    ring = run["ring.dat"]
    f = presets.segment_frequency(ring["t"], ring["rp0"] - ring["rn0"],
                                  (tstop_ns - PRE_FREQ_NS) * 1e-9, tstop_ns * 1e-9)
    if not f > 0:
        raise MeasureError(f"the replica ring did not oscillate in {name}")
    fb = crossings(run["loop.dat"]["t"], run["loop.dat"]["fb"], 0.5 * vdd)
    fb = fb[fb > FB_AFTER_NS * 1e-9]
    if fb.size < 1:
        raise MeasureError(f"the divider gave no FB edge between {FB_AFTER_NS} and {tstop_ns} ns in {name}")
    main_tap = crossings(ring["t"], ring["mp0"] - ring["mn0"], 0.0)
    if main_tap.size < 8:
        raise MeasureError(f"the main ring did not oscillate in {name}")
    return f, fb, main_tap


def main_phase_at(main_tap, first_ref, t_end):
    """The main ring's tap phase against the loop run's REF edges (first_ref + k TREF) in the
    last whole reference cycle before t_end, predicted from the open-loop run at the same
    preset (the loop run is that run until the loop closes)."""
    t_ref = TREF_NS * 1e-9
    edges = np.asarray(main_tap)
    refs = first_ref + t_ref * np.arange(int((t_end - first_ref) / t_ref) + 1)
    refs = refs[refs <= t_end]
    if refs.size < 2:
        raise MeasureError("fewer than two REF edges before injection starts")
    _, phases = presets.tap_phase(refs, edges[edges < t_end], t_ref / loop.DIVIDE)
    return float(phases[-1] % 360.0)


def place_ref(fb_edge, start_deg):
    """The first REF edge (s) of the loop run when REF leads the FB edge at fb_edge by start_deg
    output degrees, moved back by whole reference periods to the run's first nanoseconds."""
    first_ref = fb_edge - start_deg / 360.0 * (1.0 / F_TARGET)
    while first_ref > (1.0 + TREF_NS) * 1e-9:
        first_ref -= TREF_NS * 1e-9
    return first_ref


def settle_us(kvco_hz_per_v, icp, start_deg):
    """The lock run's settling time: SETTLE_MARGIN times the linear loop's after a start_deg
    step, within SETTLED_DEG (the loop equations of model/loop_design.py with this corner's
    measured K_VCO and I_CP and the filter's drawn values), within SETTLE_MIN_US ..
    SETTLE_MAX_US."""
    rc = loop_design.drawn()
    t = loop_design.closed_loop_step(icp, kvco_hz_per_v, rc["r"], rc["c1"], rc["c2"],
                                     phase_step_out_deg=abs(start_deg), tol_out_deg=SETTLED_DEG)
    return float(np.clip(SETTLE_MARGIN * t * 1e6, SETTLE_MIN_US, SETTLE_MAX_US))


def lock_timing(t_cp, first_ref, settle):
    """The lock run's times for a settling time of `settle` us after the loop closes at t_cp:
    the hold window's end, REF's step at its first edge after that (edge k_step counted from
    first_ref), the split between the two and the run's end WINDOW_CYCLES after the step."""
    t_ref = TREF_NS * 1e-9
    t_hold_end = t_cp + settle * 1e-6 + (loop.HOLD_CYCLES + 0.6) * t_ref
    k_step = int(np.ceil((t_hold_end - first_ref) / t_ref))
    return dict(settle=settle, k_step=k_step, t_split=first_ref + (k_step - 0.5) * t_ref,
                t_step=first_ref + k_step * t_ref,
                tstop=first_ref + (k_step + WINDOW_CYCLES) * t_ref + 1e-9)


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def load_model():
    """benches/model.py as a module (its block measurements, the model's parameters)."""
    return load_script("benches/model.py", "ugari_bench_model_for_loop")


def presets_from(folder, corner, vdd, header, netlist, band, v_search, kvco, pump):
    """Steps 3 and 4: the open-loop runs of the core and the lock-point run; the loop run's
    placement from them, and its length from the linear loop with the pump's measured gain.
    pump is the own pump deck's (I_CP, zero-offset charge, reset overlap). Returns its presets
    as a dict."""
    # 3. the core, open loop, at the searched VCTRL; the replica's frequency corrects the preset
    f_open, _, _ = open_loop(folder, "open_loop", corner, vdd, header, netlist, band, v_search)
    vctrl = v_search + (F_TARGET - f_open) / kvco
    # ... and again at the corrected preset, up to the loop's closing: the loop run is this
    # run until then (at ff_n40C_1v89 the divider's count at start-up moved by one ring
    # cycle between presets 5 mV apart, so FB's edges are not scaled from another preset)
    # 4. where the main ring's tap sits against REF when injection-locked at that preset:
    # side by side with the open-loop run (neither needs the other)
    (f_preset, fb, main_tap), (lock_deg, lock_pp, ref_lag) = spice.side_by_side([
        lambda: open_loop(folder, "open_loop_preset", corner, vdd, header, netlist, band, vctrl,
                          tstop_ns=PRESET_RUN_NS),
        lambda: lock_point(folder, "lock_point", corner, vdd, header, netlist, band, vctrl)], workers=2)
    # 5. the replica's start against its lock phase (REF static_deg ahead of FB at lock, from
    # the pump's zero-offset charge) is the least, from REPLICA_START_MIN_DEG on, that puts the
    # main ring, kicked as the replica, MAIN_START_MIN_DEG to MAIN_START_MAX_DEG from a lock point
    icp, q0, _ = pump
    static_deg = presets.static_offset_deg(q0, icp, F_TARGET)
    fb_edge = fb[0]
    t_cp = fb_edge - CLOSE_BEFORE_NS * 1e-9
    t_inj = t_cp + INJ_AFTER_CP_NS * 1e-9
    main_at_zero = main_phase_at(main_tap, place_ref(fb_edge, 0.0), t_inj)
    set_deg, start_deg, _ = presets.start_choice(main_at_zero, lock_deg, static_deg, REPLICA_START_MIN_DEG,
                                                 MAIN_START_MIN_DEG, MAIN_START_MAX_DEG)
    first_ref = place_ref(fb_edge, set_deg)
    main_pred = main_phase_at(main_tap, first_ref, t_inj)
    # the lock run ends with the hold window; REF's step comes at its first edge after that
    pre = dict(f_open=f_open, f_preset=f_preset, vctrl=vctrl, lock_deg=lock_deg, lock_pp=lock_pp,
               ref_lag=ref_lag, static_deg=static_deg, set_deg=set_deg, start_deg=start_deg,
               pending="up" if set_deg >= 0.0 else "down",
               main_pred=presets.nearer_lock_distance(main_pred, lock_deg),
               t_cp=t_cp, t_inj=t_inj, first_ref=first_ref)
    pre.update(lock_timing(t_cp, first_ref, settle_us(kvco, icp, start_deg)))
    return pre


def ref_pwl(vdd, first_source, k_step, n_edges, shift):
    """PWL of REF's source: rising edges at first_source + k T_REF (k = 0 .. n_edges - 1),
    each 100 ps, high for half a period less 100 ps, then a 100 ps fall (benches/loop.sp's
    PULSE), every edge from rising edge k_step on `shift` seconds earlier."""
    t_ref = TREF_NS * 1e-9
    points = [(0.0, 0.0)]
    for k in range(n_edges):
        t0 = first_source + k * t_ref - (shift if k >= k_step else 0.0)
        points += [(t0, 0.0), (t0 + 100e-12, vdd), (t0 + 0.5 * t_ref, vdd), (t0 + 0.5 * t_ref + 100e-12, 0.0)]
    if points[1][0] <= 0.0:
        raise MeasureError("REF's first edge would start before t = 0")
    words = [f"{t * 1e9:.5f}n {v:.4f}" for t, v in points]
    lines = ["VREFS REFS 0 PWL("]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def transistor_responses(run, vdd, pre):
    """Both rings' responses to REF's step in the transistor run (ugari_meas.agreement), the
    measured step (output cycles) and the pre-step steadiness (p-p output degrees)."""
    from ugari_meas import agreement
    t_ref = TREF_NS * 1e-9
    ref = crossings(run["t"], run["ref"], 0.5 * vdd)
    g0, t_ref, step = agreement.ref_grid(ref, pre["t_split"], t_ref)
    if abs(step * 360.0 - STEP_DEG) > 0.02 * STEP_DEG:
        raise MeasureError(f"REF moved by {step * 360:.2f} output degrees at the step, "
                           f"not the {STEP_DEG} set")
    j, main, rep = agreement.transistor_phases(run["t"], run["fb"], run["i"], 0.5 * vdd, g0, t_ref,
                                               pre["t_split"], agreement.PRE_CYCLES, WINDOW_CYCLES)
    r_main, pp_main = agreement.response(j, main, step, "transistors, main ring (I)")
    r_rep, pp_rep = agreement.response(j, rep, step, "transistors, replica (FB)")
    return dict(main=r_main, rep=r_rep, step=step, pp_main=pp_main, pp_rep=pp_rep)


def model_responses(folder, p, vdd, pre_cycles=MODEL_PRE_CYCLES, name="model_step"):
    """Both rings' responses to the same step in the model (model/model_run.py step_run),
    the step pre_cycles reference cycles after the model's start at lock."""
    from ugari_meas import agreement
    import model_run  # noqa: E402  (model/model_run.py)
    step = STEP_DEG / 360.0
    model_run.compile_ring(folder)
    rec, _ = model_run.step_run(folder, p, vdd, pre_cycles, step, WINDOW_CYCLES, name=name)
    j, main, rep = agreement.model_phases(rec["t"], rec["thr"], rec["thm"], model_run.TREF0,
                                          TREF_NS * 1e-9, pre_cycles, step,
                                          agreement.PRE_CYCLES, WINDOW_CYCLES)
    r_main, pp_main = agreement.response(j, main, step, "model, main ring")
    r_rep, pp_rep = agreement.response(j, rep, step, "model, replica")
    return dict(main=r_main, rep=r_rep, pp_main=pp_main, pp_rep=pp_rep, pre_cycles=pre_cycles)


def steady_model(folder, p, vdd):
    """The model's step from a steady start: run from MODEL_PRE_CYCLES at lock, and again from
    twice as many where either ring's phase before the step moved by more than
    MODEL_STEADY_DEG peak-to-peak. Returns model_responses' dict with `steady` (1 or 0)."""
    mo = model_responses(folder, p, vdd)
    if max(mo["pp_main"], mo["pp_rep"]) > MODEL_STEADY_DEG:
        print(f"loop: the model's rings moved {mo['pp_main']:.3f} (main) and {mo['pp_rep']:.3f} "
              f"(replica) degrees peak-to-peak before the step, more than {MODEL_STEADY_DEG}: its "
              f"step again from {2 * MODEL_PRE_CYCLES} cycles at lock", flush=True)
        mo = model_responses(folder, p, vdd, 2 * MODEL_PRE_CYCLES, name="model_step_longer")
    mo["steady"] = float(max(mo["pp_main"], mo["pp_rep"]) <= MODEL_STEADY_DEG)
    return mo


def model_part(folder, p, vdd, start):
    """The model's blocks' figures, then its step (steady_model); p holds the tuning points and
    the blocks' measurements."""
    model = load_model()
    model.print_vctrl(p)
    report({**model.block_figures(p), "block_minutes": (time.monotonic() - start) / 60.0})
    if p["inj"] is None:
        raise MeasureError("the injection lock range is not measured (benches/injection.py "
                           "is not there): the model's main ring can't be run")
    report({"inj_low_pct": p["inj"][0], "inj_high_pct": p["inj"][1]})
    return steady_model(folder, p, vdd)


def run_lock(folder, corner, vdd, header, netlist, band, pre, name="loop"):
    """The loop run (step 5) at these presets and times: the lock run, then REF's step (its
    source a PWL of every edge); it reads each block's supply current too (the power by
    block). Returns ngspice's dict of its data files."""
    shift = STEP_DEG / 360.0 / F_TARGET
    source = ref_pwl(vdd, pre["first_ref"] - pre["ref_lag"], pre["k_step"],
                     pre["k_step"] + WINDOW_CYCLES + 2, shift)
    text, blocks_on_supply = loop_deck(
        corner, vdd, header, netlist, band, pre["vctrl"], {
            "t_cp": f"{pre['t_cp'] * 1e9:.4f}n", "t_inj": f"{pre['t_inj'] * 1e9:.4f}n",
            "tstop": f"{pre['tstop'] * 1e9:.2f}n"}, ref_source=source, pending=pre["pending"],
        split=folder)
    return ngspice(folder, name, text, {"loop.dat": loop.COLUMNS, "ring.dat": RING_COLUMNS,
                                        "power.dat": blocks_on_supply})


def settled_lock(folder, corner, vdd, header, netlist, band, pre, runs):
    """The lock run judged only once settled: its rings' drift over the hold window
    (ugari_meas.loop.settling) within SETTLE_DRIFT_DEG, else run again with the settling time
    RERUN_FACTOR times longer, at most LOCK_RERUNS times. Returns (runs, pre, drift figures)."""
    for rerun in range(LOCK_RERUNS + 1):
        drift = loop.settling(runs["loop.dat"], vdd, t_end=pre["t_split"])
        moving = {k: v for k, v in drift.items() if abs(v) > SETTLE_DRIFT_DEG}
        if not moving or rerun == LOCK_RERUNS:
            break
        if max(abs(v) for v in drift.values()) > UNLOCKED_DEG:
            print(f"loop: over the hold window the rings moved {drift['replica_drift_deg']:+.3f} "
                  f"(replica) and {drift['main_drift_deg']:+.3f} (main) degrees: the loop has not "
                  f"locked, and a longer run is not made", flush=True)
            break
        longer = pre["settle"] * RERUN_FACTOR
        print(f"loop: over the hold window after {pre['settle']:.3f} us of settling the rings moved "
              f"{drift['replica_drift_deg']:+.3f} (replica) and {drift['main_drift_deg']:+.3f} (main) "
              f"degrees, more than {SETTLE_DRIFT_DEG}: the lock run again with {longer:.3f} us",
              flush=True)
        pre = dict(pre, **lock_timing(pre["t_cp"], pre["first_ref"], longer))
        report({"settle_us": pre["settle"], "t_step_ns": pre["t_step"] * 1e9, "loop_run_ns": pre["tstop"] * 1e9})
        runs = run_lock(folder, corner, vdd, header, netlist, band, pre, name="loop_longer")
    if moving:
        print(f"loop: the rings still moved {drift['replica_drift_deg']:+.3f} (replica) and "
              f"{drift['main_drift_deg']:+.3f} (main) degrees over the hold window after "
              f"{LOCK_RERUNS} longer run(s): the lock rows are read from a window not settled",
              flush=True)
    figures = dict(drift, settled=float(not moving), lock_runs=float(rerun + 1))
    return runs, pre, figures


def comparison(tr, mo):
    """The figures of the model against the transistors on the step."""
    from ugari_meas import agreement
    t_ref = TREF_NS * 1e-9
    err, k_err, set_m, set_t = agreement.compare(mo["main"], tr["main"])
    rerr, rk_err, rset_m, rset_t = agreement.compare(mo["rep"], tr["rep"])
    return {
        "step_deg": tr["step"] * 360.0,
        "step_err_pct": 100.0 * err, "replica_step_err_pct": 100.0 * rerr,
        "step_err_at_us": k_err * t_ref * 1e6, "replica_step_err_at_us": rk_err * t_ref * 1e6,
        "main_settled_model_pct": 100.0 * set_m, "main_settled_transistors_pct": 100.0 * set_t,
        "replica_settled_model_pct": 100.0 * rset_m, "replica_settled_transistors_pct": 100.0 * rset_t,
        "main_pre_pp_transistors_deg": tr["pp_main"], "replica_pre_pp_transistors_deg": tr["pp_rep"],
        "main_pre_pp_model_deg": mo["pp_main"], "replica_pre_pp_model_deg": mo["pp_rep"],
    }


def plot_agreement(path, tr, mo, corner):
    """agreement.png (scripts/plot_agreement.py, which redraws it from agreement_responses.dat):
    the legend's view from this run's cells ($SIGNOFF_NETLIST, signoff's cells.spice)."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_agreement as drawing
    import plot_labels
    folder, netlist = signoff_env("loop", "dir", "netlist")
    responses = {"cycle": np.arange(len(tr["main"]), dtype=float),
                 "main_transistors": tr["main"], "main_model": mo["main"],
                 "replica_transistors": tr["rep"], "replica_model": mo["rep"]}
    try:
        view = plot_labels.view_label(netlist)
        drawing.draw(path, responses, corner, tr["step"] * 360.0, view,
                     os.path.relpath(folder, ROOT) if folder.startswith(ROOT) else folder)
    except plot_labels.LabelError as error:
        raise MeasureError(f"agreement.png: {error}") from None


def nominal_devices():
    """Whether this run's kit header holds the nominal devices (MC_MM_SWITCH 0: not a mismatch
    sample); a header that says neither fails."""
    header, = signoff_env("loop", "header")
    m = re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*(\S+)", open(header).read())
    if m is None:
        raise MeasureError(f"the kit header {header} sets no MC_MM_SWITCH: nominal or mismatch is not known")
    return float(m.group(1)) == 0.0


def agreement_figures(folder, corner, run, vdd, pre, mo):
    """Step 7: the model against the transistors on REF's step, its plot (agreement.png; a copy
    in docs/img/agreement_tt.png at tt_025C_1v80 with the nominal devices and REF at 100 MHz)
    and responses (agreement_responses.dat)."""
    tr = transistor_responses(run, vdd, pre)
    values = comparison(tr, mo)
    values["model_pre_cycles"] = float(mo["pre_cycles"])
    values["model_steady"] = mo["steady"]
    path = os.path.join(folder, "agreement.png")
    plot_agreement(path, tr, mo, corner)
    if corner.startswith("tt_") and FREF == reference.DEFAULT_MHZ * 1e6 and nominal_devices():
        shutil.copyfile(path, os.path.join(ROOT, "docs", "img", "agreement_tt.png"))
    np.savetxt(os.path.join(folder, "agreement_responses.dat"),
               np.column_stack([np.arange(WINDOW_CYCLES), tr["main"], mo["main"], tr["rep"], mo["rep"]]),
               header="cycle_after_step main_transistors main_model replica_transistors "
                      "replica_model (share of the step)")
    return values


def measure(corner, vdd, folder, header, netlist):
    """Every run of the bench at one corner and its figures (a dict of name -> number); the
    presets and the blocks' figures are printed as they come."""
    start = time.monotonic()
    values = {}
    model = load_model()
    spice.urgent_only(CHAIN_DECKS)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(5) as pool:
        # 1-2. the model bench's tuning points (band search at mid-range VCTRL, then five
        # VCTRL points in the band nearest 800 MHz), the pulse and the divider beside them
        early = model.start_early(pool, folder, corner, vdd, header, netlist, model.MODEL_PARTS)
        tun = model.tuning(folder, corner, vdd, header, netlist, with_640=False)
        model.print_bands(tun, vdd)
        band, v_search, kvco = tun["band"], tun["vctrl"], tun["kvco"]
        # the pump first, beside the first open-loop run: the loop run's start and length
        # need its gain and zero-offset charge; the model's other blocks beside the presets'
        # runs and the loop run (after_tuning takes the pump from `early`, measured once)
        early["pump"] = pool.submit(model.pump_job(folder, corner, vdd, header, netlist, tun))
        blocks = pool.submit(model.after_tuning, folder, corner, vdd, header, netlist, tun,
                             model.MODEL_PARTS, early)
        pre = presets_from(folder, corner, vdd, header, netlist, band, v_search, kvco,
                           early["pump"].result())
        # the presets go out before the long run, so that a run stopped by its time-out
        # still leaves them in its log
        report({
            "band_preset": float(band), "vctrl_search_v": v_search, "kvco_mhz_per_v": kvco / 1e6,
            "f_open_loop_mhz": pre["f_open"] / 1e6, "f_preset_mhz": pre["f_preset"] / 1e6,
            "vctrl_preset_v": pre["vctrl"], "main_lock_phase_deg": pre["lock_deg"],
            "main_lock_point_pp_deg": pre["lock_pp"], "ref_lag_ps": pre["ref_lag"] * 1e12,
            "replica_static_offset_deg": pre["static_deg"],
            "replica_start_aimed_deg": pre["start_deg"], "replica_start_set_deg": pre["set_deg"],
            "main_start_predicted_deg": pre["main_pred"],
            "settle_us": pre["settle"], "t_cp_ns": pre["t_cp"] * 1e9, "t_inj_ns": pre["t_inj"] * 1e9,
            "t_step_ns": pre["t_step"] * 1e9, "loop_run_ns": pre["tstop"] * 1e9,
        })
        print(f"loop: the PFD starts with {pre['pending'].upper()} pending", flush=True)
        # 5. the loop run: the lock run, then REF's step
        loop_run = pool.submit(run_lock, folder, corner, vdd, header, netlist, band, pre)
        # 6. the model's blocks, then its run of the same step beside the loop run. A
        # failure of the model or of the comparison fails the agreement row alone: its
        # figures are not printed, and every transistor figure still is
        mo, model_error = None, None
        try:
            p = dict(tun)
            p.update(blocks.result())
            mo = model_part(folder, p, vdd, start)
        except MeasureError as error:
            model_error = error
        runs, pre, settling = settled_lock(folder, corner, vdd, header, netlist, band, pre,
                                           loop_run.result())
        run = runs["loop.dat"]
    # the lock rows: the hold window of the lock run, the 50 cycles before REF's step
    values.update(settling)
    values.update(loop.figures(run, vdd, t_end=pre["t_split"]))
    # the power of each block of ugari_core over the same hold window
    _, hold = loop.hold_edges(run, vdd, t_end=pre["t_split"])
    by_block = loop.block_power(runs["power.dat"], vdd, float(hold[0]), float(hold[-1]))
    for inst, p_mw in by_block.items():
        values[f"power_{inst}_mw"] = p_mw
    values["power_blocks_sum_mw"] = sum(by_block.values())
    values.update(loop.start_errors(run, vdd, pre["t_cp"], pre["t_inj"], t_end=pre["t_split"]))
    # against the nearer of the main ring's two lock points (180 degrees apart)
    error = values["main_start_error_deg"]
    values["main_start_nearer_deg"] = min(error, 180.0 - error)
    # 7. the model against the transistors on REF's step
    if model_error is None:
        try:
            values.update(agreement_figures(folder, corner, run, vdd, pre, mo))
        except MeasureError as error:
            model_error = error
    if model_error is not None:
        # (no "name = number" in the words: signoff reads such a line as a figure)
        words = str(model_error).replace(" = ", ": ")
        print(f"loop: error: the model's comparison failed, so model_agreement has no value: "
              f"{words}", file=sys.stderr, flush=True)
    return values


def main():
    corner, vdd, folder, header, netlist = signoff_env("loop", "corner", "vdd", "dir", "header", "netlist")
    return run_command_bench("loop", lambda: measure(corner, vdd, folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
