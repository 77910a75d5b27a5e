#!/usr/bin/env python3
"""Command of the signoff bench `loop`: ugari_core locking at 800 MHz from preset codes.

Everything it presets comes from its own runs at the corner it is given; nothing is carried
over from earlier runs. It writes its decks in $SIGNOFF_DIR from the kit header
($SIGNOFF_HEADER), the leaf cells ($SIGNOFF_NETLIST), the SPICE levels in spice/ and the decks
benches/loop_search.sp and benches/loop.sp, runs ngspice on one thread for each, and prints
the figures of ugari_meas.loop, the presets, both starting errors and the minutes it took.
It exits non-zero when ngspice or a measure fails.

Five runs, in order:
1. band search (loop_search.sp: one ring with its bias, buffers and pulse generator, REF held
   low so that its switch stays off, as the replica's dummy): the band code stepped 0..15 at
   mid-range VCTRL (vdd/2, where LF_PRE puts it); the band whose frequency is nearest
   8 x REF is taken;
2. VCTRL search (the same deck): that band at five VCTRL values around mid-range, each held
   16 ns; the VCTRL for 8 x REF by interpolation, and the local K_VCO;
3. two open-loop runs of ugari_core itself (loop.sp, REF held low, CP_EN and INJ_EN low):
   with VCTRL preset at that value, the replica's frequency, read from its taps over the
   run's last 12 ns, corrects the preset by (8 x REF - f) / K_VCO (the search deck and the
   core agreed within 0.02 % at tt and ss); then at the corrected preset, up to the time the
   loop will close, the FB rising edges and the main ring's tap-0 crossings are read off
   (the loop run is this run until it closes);
4. the lock-point run (loop_search.sp again, REF running and injecting from 40 ns on, at the
   corrected preset; side by side with the second open-loop run of 3): the phase of the ring's tap 0 against REF once injection-locked, which
   places the main ring's two lock points (180 degrees apart) against REF;
5. the loop run (loop.sp): VCTRL preset at the corrected value, REF's rising edges placed
   ahead of the free-running FB edges by the replica's start,
   the loop closed and injection enabled together at t_cp, 3 ns before such an edge. Both
   rings are kicked alike, so REF's placement sets both starting errors: the replica's start
   is chosen at REPLICA_START_MIN_DEG or up to 180 degrees more, so that the main ring's tap,
   predicted from the open-loop run, starts MAIN_START_DEG past one of its two lock points
   (near midway; the midpoint itself is the injection's unstable balance, from which the
   pull-in would start arbitrarily slowly). The run lasts the settling time of the linear loop for the replica's start
   (model/loop_design.py, with the searched K_VCO and the loop's drawn values), within
   SETTLE_MIN_US .. SETTLE_MAX_US, plus the hold window of HOLD_CYCLES reference cycles.
   Both starting errors are measured in the run and printed (the main ring's also against
   the nearer lock point, failure note 66).
"""
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import loop, presets, spice  # noqa: E402
from ugari_meas.waveform import crossings, read_columns  # noqa: E402
import loop_design  # noqa: E402

LEVELS = ["ugari_ring.spice", "ugari_rings.spice", "ugari_core.spice"]
FREF = 100e6
F_TARGET = loop.DIVIDE * FREF
BANDS = 16
# Search runs: start-up, then segments, each measured over its last part. The ring's
# frequency rises about 1.5 % over its first 40 ns (failure note 67); after a band step it
# creeps for about 10 ns (0.25 % at 3 ns), after a VCTRL step for 10 to 30 ns (failure note
# 68). The band search only ranks the bands (short segments); the VCTRL search gives the
# preset and K_VCO (long ones).
SEARCH_START_NS = 40.0
BAND_SEG_NS, BAND_READ_NS = 6.0, 4.5
VCTRL_SEG_NS, VCTRL_READ_NS = 16.0, 6.0
VCTRL_STEPS_V = (-0.24, -0.12, 0.0, 0.12, 0.24)   # around vdd/2, inside the chosen band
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
# The loop run.
REPLICA_START_MIN_DEG = 55.0  # REF at least this far ahead of the free-running FB edges, output degrees
MAIN_START_DEG = 87.0       # the main ring's start past its lock point: near midway between its two
CLOSE_BEFORE_NS = 3.0       # the loop closes this long before that FB edge
INJ_AFTER_CP_NS = 0.0       # injection enabled with the loop (its start error is then the kick's)
SETTLED_DEG = 1.0           # the linear loop's error within this: the hold window may start. The
                            # measured start is the set one plus the replica's static lock offset
                            # (about 20 degrees at tt), and the transistor loop's tail after the
                            # overshoot is slower than the linear loop's: with 3 degrees the tt
                            # replica still moved 5.06 degrees over the hold window (note 60)
SETTLE_MIN_US = 0.4
SETTLE_MAX_US = 1.1
# The loop's drawn values, for the run length only, come from model/loop_design.py: the pump's
# units at the band (PUMP_OFFSET_UNITS + BAND, I_CP_EFF_PER_UNIT each) and the filter's R, C1
# and C2 (drawn()).
KICK_V = 0.2                # each ring's tap 0 starts this far either side of vdd/2
RING_COLUMNS = ["rp0", "rn0", "mp0", "mn0"]
TREF_NS = 1e9 / FREF


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: error: ${name} is not set (run this through signoff)")
    return value


def set_param(text, name, value, deck="benches/loop.sp"):
    """Rewrite the deck's own `.param NAME=...` line."""
    new, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
    if count != 1:
        raise SystemExit(f"loop: error: {deck} has {count} lines '.param {name}=...', expected one")
    return new


def body_of(name):
    return open(os.path.join(ROOT, "benches", name)).read().split("\n", 1)[1]


def head(title, header, netlist, vdd, levels):
    return [
        f"* {title} (written by benches/loop.py)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{os.path.join(ROOT, "spice", name)}"' for name in levels),
        f".param vdd={vdd}",
    ]


def pwl(levels, start_ns, seg_ns, edge_ns=0.1):
    """PWL points: levels[0] until start_ns, then levels[k] from start_ns + k*seg_ns on."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start_ns + k * seg_ns
        points += [(t, levels[k - 1]), (t + edge_ns, levels[k])]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def search_deck(corner, vdd, header, netlist, segments, seg_ns, ref_start_ns=None, tstop_ns=None,
                name=None):
    """The search deck for [(band, vctrl), ...], one segment of seg_ns each after the start-up.
    REF is held low, unless ref_start_ns is given: then REF runs at FREF from that time on and
    the ring's pulse generator injects (the lock-point run). Given the run's name, it writes
    NAME.search.dat (runs side by side need files of their own; ugari_meas.spice.own_data)."""
    bands = [b for b, _ in segments]
    vctrls = [v for _, v in segments]
    stim = [f"VCS VCS 0 {pwl(vctrls, SEARCH_START_NS, seg_ns)}"]
    for bit in range(4):
        levels = [vdd * ((b >> bit) & 1) for b in bands]
        stim.append(f"VB{bit} B{bit}S 0 {pwl(levels, SEARCH_START_NS, seg_ns)}")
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
    lines = head(f"Ugari loop preset search at {corner}", header, netlist, vdd, ["ugari_ring.spice"])
    lines.append(f".ic v(P0)={mid + KICK_V:.3f} v(N0)={mid - KICK_V:.3f}")
    return "\n".join(lines) + "\n" + body


def search(folder, name, corner, vdd, header, netlist, segments, seg_ns, read_ns):
    """The ring's frequency (Hz) in each segment, over the last read_ns of it."""
    file = f"{name}.search.dat"
    data = ngspice(folder, name, search_deck(corner, vdd, header, netlist, segments, seg_ns, name=name),
                   {file: ["p0", "n0", "ref"]}, kept={file: file})[file]
    d = data["p0"] - data["n0"]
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
                   {file: ["p0", "n0", "ref"]}, kept={file: file})[file]
    ref = crossings(data["t"], data["ref"], 0.5 * vdd)
    tap = crossings(data["t"], data["p0"] - data["n0"], 0.0)
    lock_deg, pp = presets.lock_phase(ref, tap, TREF_NS * 1e-9 / loop.DIVIDE, LOCK_READ_CYCLES, LOCK_MAX_PP_DEG)
    # REF's mid-supply crossing lags its source's start by half its edge and the 50 ohm's delay
    starts = (SEARCH_START_NS + TREF_NS * np.arange(ref.size)) * 1e-9
    lag = ref - starts
    if ref.size < 2 or np.ptp(lag) > 2e-12 or not 0.0 < lag.mean() < 0.5e-9:
        raise MeasureError(f"REF's edges in {name} do not follow its source (lags {lag[:3]} s)")
    return lock_deg, pp, float(lag.mean())


def loop_deck(corner, vdd, header, netlist, band, vctrl, params):
    mid = 0.5 * vdd
    body = body_of("loop.sp")
    body = set_param(body, "band_pre", band)
    body = set_param(body, "vctrl_pre", f"{vctrl:.5f}")
    for name, value in params.items():
        body = set_param(body, name, value)
    lines = head(f"Ugari loop bench at {corner}", header, netlist, vdd, LEVELS)
    lines += [
        f".ic v(xdut.VCTRL)={vctrl:.5f} v(xdut.xlf.VC1)={vctrl:.5f}",
        f".ic v(xdut.RP0)={mid + KICK_V:.3f} v(xdut.RN0)={mid - KICK_V:.3f} "
        f"v(xdut.MP0)={mid + KICK_V:.3f} v(xdut.MN0)={mid - KICK_V:.3f}",
    ]
    return "\n".join(lines) + "\n" + body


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


def settle_us(kvco_hz_per_v, band, start_deg):
    """Settling time of the linear loop after a start_deg step, within SETTLED_DEG: the loop
    equations of model/loop_design.py with this corner's measured K_VCO, the pump's units at
    this band and the filter's drawn values."""
    icp = loop_design.I_CP_EFF_PER_UNIT * loop_design.pump_units(band)
    rc = loop_design.drawn()
    t = loop_design.closed_loop_step(icp, kvco_hz_per_v, rc["r"], rc["c1"], rc["c2"],
                                     phase_step_out_deg=start_deg, tol_out_deg=SETTLED_DEG)
    return float(np.clip(t * 1e6, SETTLE_MIN_US, SETTLE_MAX_US))


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    start = time.monotonic()
    mid = 0.5 * vdd
    values = {}
    try:
        # 1. band search at mid-range VCTRL
        f_bands = search(folder, "search_band", corner, vdd, header, netlist, [(b, mid) for b in range(BANDS)],
                         BAND_SEG_NS, BAND_READ_NS)
        band = presets.choose_band(f_bands, F_TARGET)
        # 2. VCTRL search inside that band
        v_points = [mid + dv for dv in VCTRL_STEPS_V]
        f_points = search(folder, "search_vctrl", corner, vdd, header, netlist, [(band, v) for v in v_points],
                          VCTRL_SEG_NS, VCTRL_READ_NS)
        v_search, kvco = presets.vctrl_for(v_points, f_points, F_TARGET)
        # 3. the core, open loop, at that VCTRL; the replica's frequency corrects the preset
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
        # 5. the loop run; the replica's start (at least REPLICA_START_MIN_DEG) is chosen so that
        # the main ring, kicked as the replica, starts near midway between its two lock points
        fb_edge = fb[0]
        t_cp = fb_edge - CLOSE_BEFORE_NS * 1e-9
        t_inj = t_cp + INJ_AFTER_CP_NS * 1e-9
        main_at_floor = main_phase_at(main_tap, place_ref(fb_edge, REPLICA_START_MIN_DEG), t_inj)
        start_deg = presets.replica_start_for(main_at_floor, lock_deg, REPLICA_START_MIN_DEG, MAIN_START_DEG)
        first_ref = place_ref(fb_edge, start_deg)
        main_pred = main_phase_at(main_tap, first_ref, t_inj)
        settle = settle_us(kvco, band, start_deg)
        tstop = t_cp + settle * 1e-6 + (loop.HOLD_CYCLES + 0.6) * TREF_NS * 1e-9
        # the presets go out before the long run, so that a run stopped by its time-out
        # still leaves them in its log
        for b, f in enumerate(f_bands):
            print(f"loop: band search: band {b:2d} at {mid:.3f} V: {f / 1e6:8.2f} MHz")
        for v, f in zip(v_points, f_points):
            print(f"loop: VCTRL search: band {band} at {v:.3f} V: {f / 1e6:8.2f} MHz")
        report({
            "band_preset": float(band),
            "vctrl_search_v": v_search,
            "kvco_mhz_per_v": kvco / 1e6,
            "f_open_loop_mhz": f_open / 1e6,
            "f_preset_mhz": f_preset / 1e6,
            "vctrl_preset_v": vctrl,
            "main_lock_phase_deg": lock_deg,
            "main_lock_point_pp_deg": lock_pp,
            "ref_lag_ps": ref_lag * 1e12,
            "replica_start_set_deg": start_deg,
            "main_start_predicted_deg": presets.nearer_lock_distance(main_pred, lock_deg),
            "settle_us": settle,
            "t_cp_ns": t_cp * 1e9,
            "t_inj_ns": t_inj * 1e9,
        })
        run = ngspice(folder, "loop", loop_deck(corner, vdd, header, netlist, band, vctrl, {
            "tdel_ref": f"{(first_ref - ref_lag) * 1e9:.4f}n", "t_cp": f"{t_cp * 1e9:.4f}n",
            "t_inj": f"{t_inj * 1e9:.4f}n", "tstop": f"{tstop * 1e9:.2f}n"}),
            {"loop.dat": loop.COLUMNS, "ring.dat": RING_COLUMNS})["loop.dat"]
        values.update(loop.figures(run, vdd))
        values.update(loop.start_errors(run, vdd, t_cp, t_inj))
        # against the nearer of the main ring's two lock points (180 degrees apart)
        error = values["main_start_error_deg"]
        values["main_start_nearer_deg"] = min(error, 180.0 - error)
    except MeasureError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    values["sim_minutes"] = (time.monotonic() - start) / 60.0
    report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
