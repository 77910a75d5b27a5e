"""Bench `agreement`: the loop model against the corner's whole transistor loop, one
reference phase step. Run through `python3 benches/model.py agreement`, which first makes the
model bench's block measurements at the corner (their parameters are the model's) and then
calls run() here.

Transistor run (ugari_core on benches/loop.sp, every block in transistors, the loop bench's
25 ps step: 50 steps an output cycle). Its presets come from this bench's own runs at the
corner, through benches/loop.py's functions and the kick deck:
1. band, VCTRL and K_VCO: the model bench's tuning search (its first block measurement; only
   the band nearest 800 MHz is searched in VCTRL here);
2. an open-loop run of the core at that VCTRL (REF low, CP_EN and INJ_EN low): the
   replica's frequency corrects the preset by (8 x REF - f) / K_VCO;
3. the lock-point run (the search deck's ring injection-locked at the corrected preset):
   where the main ring's tap 0 sits against REF in lock (two lock points 180 degrees apart),
   and REF's lag from its source to its mid-supply crossing;
4. the kick deck (kick_deck, at the corrected preset): the core's two rings, open loop, once
   for each kick of MAIN_KICKS (the main ring kicked so, the replica on tap 0, each pair with
   its own bias cell, the core's buffers and loads): each kick's shift, how far the main
   ring's tap 0 comes after its replica's on their first rising crossings after KICK_READ_NS,
   less the same with the tap-0 kick (printed as kick_shift_K_deg, K the kick's place in
   MAIN_KICKS);
5. an open-loop run at the corrected preset, up to the loop's closing (the loop run is this
   run until then), with the main ring kicked on the taps that start_kick chooses; repeated
   (at most OPEN_TRIES runs) with the preset corrected again while the replica runs more than
   PRESET_TOL from 8 x REF, or with another kick while the main ring starts outside
   MAIN_LEAST_DEG .. MAIN_MOST_DEG behind its lock point.
Placement: REF's rising edges are put Q0 / I_CP behind the free-running FB edges (the
replica's lock point: FB leads by the time in which the pump's gain cancels its zero-offset
charge, both from the model bench's pump deck), and the main ring, whose phase against REF
is then fixed by the two rings' kicks, is kicked on the taps (MAIN_KICKS) that put it a
little behind one of its lock points (at least MAIN_AIM_DEG; guessed from the first open-loop
run, with the tap-0 kick, and the kick's measured shift): behind, so that it locks by
advancing, the direction in which its injection pulls hard (failure notes 13 and 100: REF x 8
up to 1.5-1.75 % above the free-running ring locks, 0.375 % below). The loop closes and
injection starts together 3 ns before that FB edge.
6. The loop run: REF from a PWL of every edge (0..vdd, 100 ps edges, the same 50 ohm), the
   pre-step grid until REF's rising edge k_step, PRE_SETTLE_NS after the loop closes; from
   that edge on every edge STEP_DEG output degrees earlier (REF leads: both rings must
   advance). Why earlier: the main ring's two lock points are 180 degrees apart, so a
   90-degree step leaves it at the midpoint; its injection pulls it forward far harder than
   back, and the loop itself speeds the rings up after an earlier REF, so both push it to the
   lock point ahead. A later REF would leave it on the weak side, near the unstable point
   (w of a lock period ahead of the lock point in the model's half-sine pull), where the
   model and the transistors could choose different lock points.
   The run lasts WINDOW_CYCLES reference cycles after the step: the loop (about 2 MHz, phase
   margin 55-57 degrees in the model bench's figures) is past its overshoot by then and the
   main ring within 1.5 % of the step (measured at the three corners; the replica within 8 %).

Steps 2-4 (prepare) need only step 1: benches/model.py runs them side by side with its other
block measurements; steps 5 and 6 (transistor_run) follow them. The model's step runs beside
the loop run of step 6.

Model run (model/model_run.py step_run): the model with this corner's block parameters,
started at lock, the same controls held (EN, CP_EN, INJ_EN high, the same band), the same step
the same number of reference cycles after its start as the transistors' step after the loop
closes.

Comparison (ugari_meas.agreement): each ring's phase once a reference cycle against REF's
pre-step grid (transistors: the main ring's I, the circular mean of its rising edges in the
cycle, and the divided replica's FB edge; model: the main ring's theta averaged over the
cycle, the replica's theta at the grid time), minus its own mean over the PRE_CYCLES before
the step, divided by the step. step_err_pct = 100 x the largest |model - transistors| of the
main ring's I over the WINDOW_CYCLES after the step; replica_step_err_pct the same for the
replica at the PFD. A run with a ring not steady before the step, a missing edge or a failed
ngspice run exits non-zero.

Figures: step_err_pct, replica_step_err_pct, step_deg (REF's measured step), the settled
values of the four responses (share of the step, %), the presets and placements, the kicks'
shifts, the pre-step steadiness of both rings in both runs, loop_run_ns, agree_minutes (the transistor and
model runs of this bench) and, from benches/model.py, sim_minutes. Plot: agreement.png in the
run folder (a copy in docs/img/agreement_tt.png at tt_025C_1v80).
"""
import importlib.util
import os
import shutil
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import agreement, loop, spice  # noqa: E402
from ugari_meas.waveform import crossings, wrap_deg  # noqa: E402
import model_run  # noqa: E402


def load_loop():
    path = os.path.join(ROOT, "benches", "loop.py")
    spec = importlib.util.spec_from_file_location("ugari_bench_loop_for_agreement", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOOP = load_loop()
FREF = LOOP.FREF
T_REF = 1.0 / FREF
T_OUT = T_REF / loop.DIVIDE
F_TARGET = LOOP.F_TARGET

STEP_DEG = 90.0              # output degrees: 312.5 ps of REF at 100 MHz
PRE_SETTLE_NS = 250.0        # loop closed and injecting before the step
PRE_CYCLES = agreement.PRE_CYCLES
WINDOW_CYCLES = 60           # reference cycles read after the step
PRESET_TOL = 3e-4            # the replica's open-loop frequency within this share of 8 x REF
OPEN_TRIES = 4               # open-loop runs at the preset, at most
MAIN_MOST_DEG = 70.0         # main ring's start behind its lock point accepted: up to this
MAIN_AIM_DEG = 8.0           # main ring's start behind its nearer lock point: at least this
MAIN_LEAST_DEG = -5.0        # ... and at least this (a start further ahead tries another kick,
                             # and after the last try is moved behind by REF, below)
REPLICA_MOVE_MAX_DEG = 45.0  # ... by putting REF up to this far ahead of the replica's FB edge
# Kicks of the main ring's taps at t = 0 (.ic, KICK_V either side of vdd/2 on tap k's pair,
# sign -1 the other way round). How far each moves the main ring's tap 0 against the
# replica's (kicked on tap 0, as benches/loop.py kicks both rings), less the same with the
# tap-0 kick, its shift, is measured in this bench's own run at the corner (kick_shifts, at
# the corrected preset): the ring's start-up is not linear in the kick and not the same at
# every corner (failure note 112). Only a choice rests on the shifts: the open-loop run with
# the chosen kick measures where the main ring starts, and that is what places REF and what
# is printed. The first kick is the reference.
MAIN_KICKS = {
    "tap0": [(0, +1)],
    "tap3": [(3, +1)],
    "tap0+tap1": [(0, +1), (1, +1)],
    "tap0+tap3": [(0, +1), (3, +1)],
    "tap0+tap2": [(0, +1), (2, +1)],
    "tap2": [(2, +1)],
    "tap1": [(1, +1)],
    "tap0-tap3": [(0, +1), (3, -1)],
}
KICK_V = LOOP.KICK_V
# The kick deck (kick_deck, kick_shifts): the core's two rings once for each kick. A kick of
# the main ring also moves the replica that shares its bias cell, and REF is placed against
# the replica's FB, so each main ring is read against its own replica: in open-loop runs of
# the core at tt_025C_1v80 (band 2, the corrected preset 0.9114 V; scratch runs, schematic)
# three of the kicks moved the replica's tap 0 by 19.5-20.3 degrees at 52 ns against the run
# with the tap-0 kick, and one by 7.0. Read on the first rising crossings of tap 0 after
# KICK_READ_NS, the earliest closing of the loop, near which the open-loop runs give the main
# ring's phase (benches/loop.py's main_phase_at); the run lasts KICK_RUN_NS. At that preset
# the deck's shifts and those of the eight open-loop runs agreed within 0.1 degrees, where
# eight main rings two to a bias cell, without replicas, missed six of the seven by 7-37
# degrees. With KLU the deck took 9.2 single-core minutes at tt_025C_1v80, 8.1 at
# ss_105C_1v71 and 14.5 at ff_n40C_1v89, with the default sparse solver 16.9, 15.1 and 26.7
# for the same shifts within 0.05 degrees (scratch runs of kick_shifts at the model bench's
# tuning and the corrected preset, schematic; one deck of eight pairs). The pairs now run as
# KICK_DECKS decks side by side, beside the lock-point run.
KICK_READ_NS = LOOP.FB_AFTER_NS - LOOP.CLOSE_BEFORE_NS
KICK_RUN_NS = KICK_READ_NS + 4.0     # three output cycles and more


def kick_ic(vdd, kicks, ring="xdut.M", copy=""):
    """.ic of a kick on the taps of the ring whose tap nets are {ring}P{tap}{copy} and
    {ring}N{tap}{copy}."""
    mid = 0.5 * vdd
    return " ".join(f"v({ring}P{tap}{copy})={mid + sign * KICK_V:.3f} "
                    f"v({ring}N{tap}{copy})={mid - sign * KICK_V:.3f}" for tap, sign in kicks)


def ref_pwl(vdd, first_source, k_step, n_edges, shift):
    """PWL of REF's source: rising edges at first_source + k T_REF (k = 0 .. n_edges - 1),
    each 100 ps, high for half a period less 100 ps, then a 100 ps fall (benches/loop.sp's
    PULSE), every edge from rising edge k_step on `shift` seconds earlier."""
    points = [(0.0, 0.0)]
    for k in range(n_edges):
        t0 = first_source + k * T_REF - (shift if k >= k_step else 0.0)
        points += [(t0, 0.0), (t0 + 100e-12, vdd), (t0 + 0.5 * T_REF, vdd), (t0 + 0.5 * T_REF + 100e-12, 0.0)]
    if points[1][0] <= 0.0:
        raise MeasureError("REF's first edge would start before t = 0")
    words = [f"{t * 1e9:.5f}n {v:.4f}" for t, v in points]
    lines = ["VREFS REFS 0 PWL("]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def core_deck(corner, vdd, header, netlist, band, vctrl, params, kicks, ref_source=None):
    """benches/loop.py's loop deck with the main ring kicked on `kicks` and, when given, REF's
    source line replaced by ref_source."""
    text = LOOP.loop_deck(corner, vdd, header, netlist, band, vctrl, params)
    standard = kick_ic(vdd, [(0, +1)])
    if text.count(standard) != 1:
        raise MeasureError("benches/loop.py's loop deck does not kick the main ring's tap 0 as expected")
    text = text.replace(standard, kick_ic(vdd, kicks))
    if ref_source is not None:
        lines = [line for line in text.splitlines() if line.startswith("VREFS ")]
        if len(lines) != 1:
            raise MeasureError(f"benches/loop.sp holds {len(lines)} lines 'VREFS ...', expected one")
        text = text.replace(lines[0], ref_source)
    return text.replace("(written by benches/loop.py)", "(written by benches/agreement.py from benches/loop.py)")


def open_run(folder, name, corner, vdd, header, netlist, band, vctrl, kicks, tstop_ns):
    """The core with the loop open (REF low, CP_EN and INJ_EN low) and the main ring kicked on
    `kicks`: the replica's frequency over the last LOOP.PRE_FREQ_NS, FB's rising edges after
    LOOP.FB_AFTER_NS and the main ring's tap-0 rising crossings (as benches/loop.py's open_loop)."""
    run = LOOP.ngspice(folder, name, core_deck(corner, vdd, header, netlist, band, vctrl, {
        "tdel_ref": "1", "t_cp": "1", "t_inj": "1", "tstop": f"{tstop_ns}n"}, kicks),
        {"loop.dat": loop.COLUMNS, "ring.dat": LOOP.RING_COLUMNS})
    return LOOP.open_loop_figures(run, name, vdd, tstop_ns)


def kick_data(which):
    """The data file of the kick deck of these kicks (decks side by side write files of their
    own)."""
    return "kicks_" + "_".join(str(k) for k in which) + ".dat"


def kick_deck(corner, vdd, header, netlist, band, vctrl, which=None):
    """The rings of ugari_core, open loop at this band and VCTRL (held by a source, as the
    loop filter holds it with the pump off), once for each kick of MAIN_KICKS whose index is in
    `which` (every kick when None): pair k is a
    ugari_rings whose main ring (taps MPt_k / MNt_k) is kicked as the k-th kick and whose
    replica (RPt_k / RNt_k) on tap 0, as benches/loop.py kicks it, with its own ugari_bias (EN
    high through 1 kohm) and band bits through 1 kohm, as in the core. PULSE is held low (the
    pulse generator with INJ_EN low); a ugari_buf on each tap pair, 50 fF on each output of
    the main ring's buffers of taps 0 and 2 (I, IB, Q, QB), the replica's buffers unloaded
    (the divider's input is left out)."""
    lines = [f"* Ugari agreement bench: the main ring's kicks at {corner} (written by benches/agreement.py)",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{os.path.join(ROOT, "spice", name)}"'
               for name in ("ugari_ring.spice", "ugari_rings.spice")),
             f".param vdd={vdd}", "VDDA VDD 0 {vdd}", f"VVC VCTRL 0 {vctrl:.5f}", "VEN ENS 0 {vdd}",
             *(f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1)}" for bit in range(4))]
    which = list(range(len(MAIN_KICKS))) if which is None else list(which)
    for k, kicks in enumerate(MAIN_KICKS.values()):
        if k not in which:
            continue
        bias = f"VBNF_{k} VBPF_{k} VBNC_{k} VBPC_{k}"
        bits = " ".join(f"BAND{bit}_{k}" for bit in range(4))
        taps = " ".join(f"{ring}P{t}_{k} {ring}N{t}_{k}" for ring in "MR" for t in range(4))
        lines += [f"REN_{k} ENS EN_{k} 1k",
                  *(f"RB{bit}_{k} B{bit}S BAND{bit}_{k} 1k" for bit in range(4)),
                  f"XBIAS_{k} VCTRL EN_{k} {bias} CPB_{k} VDD 0 ugari_bias",
                  f"XRINGS_{k} {taps} 0 {bias} {bits} VDD 0 ugari_rings"]
        lines += [f"XB{r}{t}_{k} {r}P{t}_{k} {r}N{t}_{k} {r}O{t}_{k} {r}OB{t}_{k} VDD 0 ugari_buf"
                  for r in "MR" for t in range(4)]
        lines += [f"CM{o}{t}_{k} M{o}{t}_{k} 0 50f" for t in (0, 2) for o in ("O", "OB")]
        lines.append(f".ic {kick_ic(vdd, kicks, 'M', f'_{k}')} {kick_ic(vdd, [(0, +1)], 'R', f'_{k}')}")
    taps0 = " ".join(f"v({ring}P0_{k}) v({ring}N0_{k})" for k in which for ring in "MR")
    lines += [".options method=trap klu", f".tran 25p {KICK_RUN_NS}n 0 25p", ".control", "set num_threads=1",
              f"save {taps0}", "run", "rusage all", f"wrdata {kick_data(which)} {taps0}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifts_from(pairs, t_read):
    """The kicks' shifts (output degrees, -180..180, later positive) from the tap-0 rising
    crossings of each pair's (replica, main ring), the first pair the reference: how far
    the main ring's first crossing after t_read comes after its replica's, over the
    replica's period there, less the same of the first pair."""
    offsets = []
    for k, pair in enumerate(pairs):
        firsts = []
        for ring, ups in zip(("replica", "main ring"), pair):
            ups = np.asarray(ups)[np.asarray(ups) > t_read]
            if ups.size < 2:
                raise MeasureError(f"the {ring} of pair {k} has {ups.size} rising crossings after "
                                   f"{t_read * 1e9:.1f} ns; two are needed")
            firsts.append(ups[:2])
        (rep, rep_next), (main, _) = firsts
        offsets.append(360.0 * (main - rep) / (rep_next - rep))
    return [float(wrap_deg(offset - offsets[0])) for offset in offsets]


# The kick deck's pairs are split into KICK_DECKS decks of consecutive kicks, run side by side
# (each pair is a circuit of its own: how the pairs are grouped changes only the time steps)
KICK_DECKS = 4


def kick_shifts(folder, corner, vdd, header, netlist, band, vctrl, log=print):
    """Each kick's shift at this band and VCTRL, {name: output degrees}: how far (later
    positive) it moves the main ring's tap 0 (MP0 - MN0) against its replica's, less the
    same with the first kick, from the kick decks' pairs."""
    names = list(MAIN_KICKS)
    groups = [list(g) for g in np.array_split(np.arange(len(names)), KICK_DECKS) if len(g)]

    def one(d, which):
        columns = [f"{ring}{side}{k}" for k in which for ring in "mr" for side in "pn"]
        run = LOOP.ngspice(folder, f"agree_kicks_{d}",
                           kick_deck(corner, vdd, header, netlist, band, vctrl, which),
                           {kick_data(which): columns})[kick_data(which)]
        return [[crossings(run["t"], run[f"{ring}p{k}"] - run[f"{ring}n{k}"], 0.0) for ring in "rm"]
                for k in which]

    pairs = [pair for found in spice.side_by_side(
        [lambda d=d, which=which: one(d, which) for d, which in enumerate(groups)], workers=KICK_DECKS)
        for pair in found]
    shifts = dict(zip(names, shifts_from(pairs, KICK_READ_NS * 1e-9)))
    for name, shift in shifts.items():
        log(f"agreement: agree_kicks: the kick {name} moves the main ring's tap 0 by {shift:+.1f} "
            f"degrees against the kick {names[0]} (later positive)")
    return shifts


def behind_lock(main_deg, lock_deg):
    """How far (output degrees, -90..90) the main ring's tap lies behind the nearer of its
    two lock points (later positive)."""
    return float((main_deg - lock_deg + 90.0) % 180.0 - 90.0)


def start_kick(main_deg, lock_deg, shifts, exclude=()):
    """The kick of `shifts` ({name: shift}, kick_shifts; those not in exclude) that puts the
    main ring the least distance beyond MAIN_AIM_DEG behind a lock point (behind: it then
    locks by advancing), from its phase with the tap-0 kick."""
    def excess(shift):
        return (behind_lock(main_deg + shift, lock_deg) - MAIN_AIM_DEG) % 180.0
    names = [name for name in shifts if name not in exclude]
    return min(names, key=lambda name: excess(shifts[name]))


def prepare(folder, corner, vdd, header, netlist, tun, log=print):
    """Steps 2-4, which need only the tuning points tun (band, VCTRL and K_VCO at 800 MHz):
    benches/model.py runs them side by side with its other block measurements."""
    band, v_search, kvco = tun["band"], tun["vctrl"], tun["kvco"]
    # 2. open loop at the searched VCTRL: the preset's correction (and the main ring's phase
    # against the replica's with the tap-0 kick)
    f_open, fb0, tap0 = open_run(folder, "agree_open_loop", corner, vdd, header, netlist, band,
                                 v_search, [(0, +1)], LOOP.PRE_NS)
    vctrl = v_search + (F_TARGET - f_open) / kvco
    # 3. the main ring's lock points against REF at the corrected preset, and 4. each kick's
    # shift there (the kick decks), side by side: neither needs the other
    (lock_deg, lock_pp, ref_lag), shifts = spice.side_by_side([
        lambda: LOOP.lock_point(folder, "agree_lock_point", corner, vdd, header, netlist, band, vctrl),
        lambda: kick_shifts(folder, corner, vdd, header, netlist, band, vctrl, log)], workers=2)
    return dict(f_open=f_open, fb0=fb0, tap0=tap0, vctrl=vctrl, lock_deg=lock_deg,
                lock_pp=lock_pp, ref_lag=ref_lag, shifts=shifts)


def transistor_run(folder, corner, vdd, header, netlist, p, pre, log):
    """Steps 5 and 6 after prepare's pre: the open-loop runs with the chosen kick, then the
    loop run, which is returned as a call (run side by side with the model's step)."""
    band, kvco = p["band"], p["kvco"]
    f_open, fb0, tap0, vctrl = pre["f_open"], pre["fb0"], pre["tap0"], pre["vctrl"]
    lock_deg, lock_pp, ref_lag, shifts = pre["lock_deg"], pre["lock_pp"], pre["ref_lag"], pre["shifts"]
    # the kick: from the first open-loop run, its edges' times scaled to the corrected preset's
    # frequency (the rings run 8 x REF / f_open faster or slower there)
    scale = f_open / F_TARGET
    fb_s, tap_s = fb0 * scale, tap0 * scale
    t_close = fb_s[0] - LOOP.CLOSE_BEFORE_NS * 1e-9
    main_guess = LOOP.main_phase_at(tap_s, LOOP.place_ref(fb_s[0], -360.0 * (p["q0"] / p["icp"]) / T_OUT),
                                    t_close)
    # 5. open loop at the corrected preset with the chosen kick, up to the loop's closing.
    # Repeated (at most OPEN_TRIES runs in all) while the replica runs further than
    # PRESET_TOL from 8 x REF (the preset is corrected again: a replica that starts off in
    # frequency drifts from its lock point through the pre-step window), or while the main
    # ring starts outside MAIN_LEAST_DEG .. MAIN_MOST_DEG behind its lock point (the guess
    # rests on the first open-loop run, scaled to the corrected preset, and on the kicks'
    # shifts from the kick deck: the kick's measured miss moves the other kicks' guesses by
    # as much, and the best untried one is run).
    # The replica starts at its lock point: FB's edge ahead of REF's by the time Q0 / I_CP in
    # which the pump's gain cancels its zero-offset charge (the model bench's pump deck at
    # this corner; model_run.replica_lock_theta), i.e. REF that far behind FB.
    rep_lock = -360.0 * (p["q0"] / p["icp"]) / T_OUT
    kick = start_kick(main_guess, lock_deg, shifts)
    tried, miss = {}, 0.0
    for attempt in range(OPEN_TRIES):
        name = "agree_open_loop_preset" + (f"_{attempt}" if attempt else "")
        f_preset, fb, tap = open_run(folder, name, corner, vdd, header, netlist, band, vctrl,
                                     MAIN_KICKS[kick], LOOP.PRESET_RUN_NS)
        last = attempt == OPEN_TRIES - 1
        if abs(f_preset / F_TARGET - 1.0) > PRESET_TOL and not last:
            vctrl += (F_TARGET - f_preset) / kvco
            log(f"agreement: {name}: the replica runs at {f_preset / 1e6:.3f} MHz; preset moved "
                f"to {vctrl:.5f} V")
            continue
        fb_edge = fb[0]
        t_cp = fb_edge - LOOP.CLOSE_BEFORE_NS * 1e-9
        main_at_lock = behind_lock(LOOP.main_phase_at(tap, LOOP.place_ref(fb_edge, rep_lock), t_cp),
                                   lock_deg)
        tried[kick] = main_at_lock
        if MAIN_LEAST_DEG <= main_at_lock <= MAIN_MOST_DEG or last or len(tried) == len(MAIN_KICKS):
            break
        miss = behind_lock(main_at_lock - (main_guess + shifts[kick]), 0.0)
        log(f"agreement: {name}: kicked as {kick} the main ring starts {main_at_lock:.1f} degrees "
            f"behind its lock point ({miss:+.1f} from the guess); trying another kick")
        kick = start_kick(main_guess + miss, lock_deg, shifts, exclude=tried)
    kicks = MAIN_KICKS[kick]
    # a main ring that still starts ahead of its lock point (its weak side) is moved behind
    # by REF up to REPLICA_MOVE_MAX_DEG further ahead (the replica then starts that far from
    # its lock point)
    rep_start = rep_lock
    if main_at_lock < MAIN_LEAST_DEG:
        rep_start = rep_lock + min(MAIN_AIM_DEG - main_at_lock, REPLICA_MOVE_MAX_DEG)
    first_ref = LOOP.place_ref(fb_edge, rep_start)
    main_start = behind_lock(LOOP.main_phase_at(tap, first_ref, t_cp), lock_deg)
    k_cp = int(np.ceil((t_cp - first_ref) / T_REF))
    k_step = k_cp + int(round(PRE_SETTLE_NS * 1e-9 / T_REF))
    n_edges = k_step + WINDOW_CYCLES + 2
    shift = STEP_DEG / 360.0 * T_OUT
    tstop = first_ref + (k_step + WINDOW_CYCLES) * T_REF + 1e-9
    source = ref_pwl(vdd, first_ref - ref_lag, k_step, n_edges, shift)
    figures = {
        "f_open_loop_mhz": f_open / 1e6, "f_preset_mhz": f_preset / 1e6, "vctrl_preset_v": vctrl,
        "main_lock_phase_deg": lock_deg, "main_lock_point_pp_deg": lock_pp,
        "ref_lag_ps": ref_lag * 1e12, "main_kick": float(list(MAIN_KICKS).index(kick)),
        "replica_start_set_deg": rep_start, "replica_lock_offset_deg": rep_lock,
        "main_start_guess_deg": behind_lock(main_guess + shifts[kick], lock_deg),
        "main_start_predicted_deg": main_start, "main_kick_runs": float(len(tried)),
        "t_cp_ns": t_cp * 1e9,
        "t_step_ns": (first_ref + k_step * T_REF) * 1e9, "loop_run_ns": tstop * 1e9,
        **{f"kick_shift_{k}_deg": shifts[name] for k, name in enumerate(MAIN_KICKS)},
    }
    log(f"agreement: main ring kicked as {kick} ({kicks}); the loop run lasts {tstop * 1e9:.1f} ns")
    # the presets go out before the long run
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    # 6. the loop run with the step
    def loop_run():
        return LOOP.ngspice(folder, "agree_loop", core_deck(corner, vdd, header, netlist, band, vctrl, {
            "tdel_ref": "1n", "t_cp": f"{t_cp * 1e9:.4f}n", "t_inj": f"{t_cp * 1e9:.4f}n",
            "tstop": f"{tstop * 1e9:.2f}n"}, kicks, ref_source=source),
            {"loop.dat": loop.COLUMNS, "ring.dat": LOOP.RING_COLUMNS})["loop.dat"]
    return loop_run, dict(k_step=k_step, k_cp=k_cp, first_ref=first_ref, figures=figures)


def transistor_responses(run, vdd, k_step, first_ref):
    """Both rings' responses in the transistor run, the measured step (output cycles) and the
    pre-step steadiness (p-p output degrees)."""
    t_split = first_ref + (k_step - 0.5) * T_REF
    ref = crossings(run["t"], run["ref"], 0.5 * vdd)
    g0, t_ref, step = agreement.ref_grid(ref, t_split, T_REF)
    if abs(step * 360.0 - STEP_DEG) > 0.02 * STEP_DEG:
        raise MeasureError(f"REF moved by {step * 360:.2f} output degrees at the step, "
                           f"not the {STEP_DEG} set")
    j, main, rep = agreement.transistor_phases(run["t"], run["fb"], run["i"], 0.5 * vdd, g0, t_ref,
                                               t_split, PRE_CYCLES, WINDOW_CYCLES)
    r_main, pp_main = agreement.response(j, main, step, "transistors, main ring (I)")
    r_rep, pp_rep = agreement.response(j, rep, step, "transistors, replica (FB)")
    return dict(main=r_main, rep=r_rep, step=step, pp_main=pp_main, pp_rep=pp_rep)


def model_responses(folder, p, vdd, k_pre):
    step = STEP_DEG / 360.0
    model_run.compile_ring(folder)
    rec, _ = model_run.step_run(folder, p, vdd, k_pre, step, WINDOW_CYCLES)
    j, main, rep = agreement.model_phases(rec["t"], rec["thr"], rec["thm"], model_run.TREF0, T_REF,
                                          k_pre, step, PRE_CYCLES, WINDOW_CYCLES)
    r_main, pp_main = agreement.response(j, main, step, "model, main ring")
    r_rep, pp_rep = agreement.response(j, rep, step, "model, replica")
    return dict(main=r_main, rep=r_rep, pp_main=pp_main, pp_rep=pp_rep)


def plot(path, tr, mo, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t_us = np.arange(WINDOW_CYCLES) * T_REF * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for ax, key, title in ((axes[0], "main", "main ring, I (the IP's output)"),
                           (axes[1], "rep", "replica, divided, at the PFD")):
        ax.plot(t_us, 100 * tr[key], "o-", ms=2.5, lw=1, label="transistors (schematic)")
        ax.plot(t_us, 100 * mo[key], "s-", ms=2.5, lw=1, label="model")
        ax.axhline(100, color="grey", lw=0.6)
        ax.set_ylabel("phase, % of the step")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    axes[1].set_xlabel("time after REF's step (us), one point a reference cycle")
    fig.suptitle(f"Reference phase step of {STEP_DEG:.0f} output degrees (REF earlier), {corner}", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def run(folder, corner, vdd, header, netlist, p, pre=None, log=print):
    """The agreement bench after the block measurements p (benches/model.py) and prepare's
    pre (run here when None); returns its figures. Raises MeasureError where a run can't be
    measured."""
    start = time.monotonic()
    if pre is None:
        pre = prepare(folder, corner, vdd, header, netlist, p, log)
    loop_run, info = transistor_run(folder, corner, vdd, header, netlist, p, pre, log)
    # the model's step comes as many reference cycles after its start (at lock) as the
    # transistors' after the loop closes; it runs beside the transistor loop run
    trun, mo = spice.side_by_side(
        [loop_run, lambda: model_responses(folder, p, vdd, info["k_step"] - info["k_cp"])], workers=2)
    tr = transistor_responses(trun, vdd, info["k_step"], info["first_ref"])
    err, k_err, set_m, set_t = agreement.compare(mo["main"], tr["main"])
    rerr, rk_err, rset_m, rset_t = agreement.compare(mo["rep"], tr["rep"])
    path = os.path.join(folder, "agreement.png")
    plot(path, tr, mo, corner)
    if corner.startswith("tt_"):
        shutil.copyfile(path, os.path.join(ROOT, "docs", "img", "agreement_tt.png"))
    log(f"agreement: largest main-ring difference at cycle {k_err} after the step, replica's at "
        f"cycle {rk_err}; plot {path}")
    # (the presets were printed before the loop run; benches/model.py printed the band,
    # the searched VCTRL and K_VCO with the block figures)
    out = {}
    out.update({
        "step_deg": tr["step"] * 360.0,
        "step_err_pct": 100.0 * err,
        "replica_step_err_pct": 100.0 * rerr,
        "step_err_at_us": k_err * T_REF * 1e6,
        "replica_step_err_at_us": rk_err * T_REF * 1e6,
        "main_settled_model_pct": 100.0 * set_m, "main_settled_transistors_pct": 100.0 * set_t,
        "replica_settled_model_pct": 100.0 * rset_m, "replica_settled_transistors_pct": 100.0 * rset_t,
        "main_pre_pp_transistors_deg": tr["pp_main"], "replica_pre_pp_transistors_deg": tr["pp_rep"],
        "main_pre_pp_model_deg": mo["pp_main"], "replica_pre_pp_model_deg": mo["pp_rep"],
        "agree_minutes": (time.monotonic() - start) / 60.0,
    })
    np.savetxt(os.path.join(folder, "agreement_responses.dat"),
               np.column_stack([np.arange(WINDOW_CYCLES), tr["main"], mo["main"], tr["rep"], mo["rep"]]),
               header="cycle_after_step main_transistors main_model replica_transistors replica_model "
                      "(share of the step)")
    return out
