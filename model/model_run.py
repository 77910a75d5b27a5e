"""Runs of the Ugari loop model (model/ugari_model.sp, model/ring_phase.va) with the block
parameters that benches/model.py measured at one corner, and the lock times read from them.

  ring_params     the two rings' Verilog-A parameters from the tuning points
  write_deck      the model deck: parameters, ring models, control block, run length
  compile_ring    openvaf: model/ring_phase.va into the run folder
  compile_logic   iverilog: rtl/*.sv and model/ugari_ctrl_cosim.sv into the run folder
  run_model       ngspice on one deck; model.dat read back
  lock_points     the rings' lock phases for these blocks (replica: FB's edge on REF's,
                  moved by the divider delay and the pump's zero-offset charge; main ring:
                  the Adler lock point for its free-running offset at that moment)
  errors          both rings' phase errors (output degrees) against those lock points
  logic_deck      one run with the logic: reset, cold lock, standby, relock
  logic_figures   its cold-lock and relock times
  run_models      two behavioural runs at a time
  bench_relock    relock with the sequence set by the bench (no logic): EN and CP_EN at 0,
                  INJ_EN INJ_AFTER_CYCLES reference cycles later
  run_all         the figures of bench `model`
  step_controls   controls of the reference-step run (bench `loop`): the loop closed and
                  injecting, EN's short dip that moves both rings' phases
  step_run        the model's reference phase step, started at lock (bench `loop`)

Lock: both rings within LOCK_DEG of their lock points from that time to the end of the
segment, which goes on for at least HOLD_US after it.
"""
import os
import subprocess

import numpy as np

from ugari_meas import MeasureError
from ugari_meas import blocks
from ugari_meas.spice import run_deck, wait_cpu
from ugari_meas.waveform import read_columns

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FREF = 100e6
N_DIV = 8
LOCKS = 2.0                 # lock points of the injected ring an output cycle
LOCK_DEG = 5.0              # the specification's lock tolerance (output degrees)
HOLD_US = 0.4               # a lock time needs this much record after it, within tolerance
TSTEP = 10e-12              # largest time step: an FB edge is placed within one step
TOUT = 1e-9                 # the record's grid (the phases are smooth at this scale)
TREF0 = 5e-9                # REF's first rising edge
COLUMNS = ["thr", "thm", "dfm", "vctrl", "inj", "cpen", "en", "lfpre", "b0", "b1", "b2", "b3"]
# logic runs: reset released at T_RST; standby from T_SB_ON for T_SB; the run ends T_AFTER
# after standby. Each segment is long enough that a lock time past its limit is measured, not
# refused for want of record (HOLD_US after it): cold lock up to 20.1 us (the stretch row's
# 20 us), relock up to 4 us (twice the specification's 2 us). With 12 and 2.4 us, a loop at
# half its pump current (the fault cpb_diode_doubled) at ff_n40C_1v89 ran out of record.
T_RST = 20e-9
T_SB_ON = 20.5e-6
T_SB = 0.5e-6
T_AFTER = 4.4e-6
# starting phases: the replica's divider against REF (reference cycles) and the main ring's
# start against its nearer lock point (output degrees), one pair for the cold start and one
# for the restart after standby in each run
LOGIC_STARTS = ((0.125, 80.0, 0.625, -80.0), (0.375, -80.0, 0.875, 80.0),
                (0.625, 80.0, 0.125, -80.0), (0.875, -80.0, 0.375, 80.0))
# bench-sequenced relock (no logic)
INJ_AFTER_CYCLES = 64
RELOCK_US = 3.0
RELOCK_STARTS = ((0.125, 80.0), (0.375, -80.0), (0.625, 80.0), (0.875, -80.0))


def ring_params(p, vdd, f_nom):
    """Verilog-A parameters of a ring: band frequencies at mid-range VCTRL and the normalised
    tuning curve of the band nearest f_nom.  The band search's short segments read a little
    off the VCTRL search's settled ones: every band is scaled by the measured band's ratio."""
    if abs(f_nom - N_DIV * FREF) < 1.0:
        band, f_curve = p["band"], p["f_hi"]
    else:
        band, f_curve = p["band_low"], p["f_lo"]
    v = np.asarray(p["v_points"], dtype=float)
    f_curve = np.asarray(f_curve, dtype=float)
    mid = 0.5 * vdd
    if v.size != 5 or abs(v[2] - mid) > 1e-6:
        raise MeasureError("the tuning curve needs five points with the middle one at vdd/2")
    f_mid = f_curve[2]
    scale = f_mid / p["f_bands"][band]
    out = {f"F{b}": float(f) * scale for b, f in enumerate(p["f_bands"])}
    for k in range(5):
        out[f"V{k + 1}"] = float(v[k])
        out[f"R{k + 1}"] = float(f_curve[k] / f_mid)
    out.update(FNOM=f_nom, VDD=vdd, VMID=mid)
    return out


def injection_strengths(p, f_nom):
    """K_HIGH, K_LOW (Hz).  The measured range is in offsets of REF x N against the free-running
    ring: inj_low_pct is how far REF x N may lie below the ring (the ring free-runs above:
    it is pulled down, K_HIGH), inj_high_pct how far above (K_LOW)."""
    low, high = p["inj"]
    if not (low > 0 and high > 0):
        raise MeasureError(f"the injection lock range is empty on one side ({low} %, {high} %): "
                           "the main ring has no lock point on that side")
    return low / 100.0 * f_nom, high / 100.0 * f_nom


def lock_range_ok(p):
    low, high = p["inj"]
    return low > 0 and high > 0


def model_line(name, params):
    words = " ".join(f"{k}={v:.12g}" for k, v in params.items())
    return f".model {name} ugari_ring_phase {words}"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def write_deck(folder, name, p, vdd, controls, ic, tstop, f_off=(0.0, 0.0), fref=FREF):
    f_nom = N_DIV * fref
    ringr = ring_params(p, vdd, f_nom)
    ringr["F_OFF"] = f_off[0]
    ringm = dict(ringr)
    # an empty side leaves the main ring unpulled there (K = 0): the model still runs, and
    # only the replica's lock is read from it
    low, high = p["inj"]
    ringm.update(K_LOW=high / 100.0 * f_nom, K_HIGH=low / 100.0 * f_nom, LOCKS=LOCKS, THETA0=0.0,
                 F_OFF=f_off[1])
    r_pre = max(p["r_pre"] - p["r"], 100.0)
    params = dict(FREF=fref, N=N_DIV, VDD=vdd, TREF0=TREF0, T_DIV=p["div_delay"],
                  T_RST=p["pfd_overlap"], CP_I=p["icp"], Q0=p["q0"], R_LF=p["r"], C1_LF=p["c1"],
                  C2_LF=p["c2"], V_PRE=p["v_pre"], R_PRE=r_pre, TSTEP=TSTEP, TOUT=TOUT, TSTOP=tstop)
    body = open(os.path.join(HERE, "ugari_model.sp")).read()
    if body.count("* CONTROL\n") != 1:
        raise MeasureError("model/ugari_model.sp must hold one line '* CONTROL'")
    body = body.replace("* CONTROL\n", "\n".join(controls) + "\n")
    lines = [f"* Ugari loop model run {name} (written by model/model_run.py)",
             ".control", "pre_osdi ring_phase.osdi", ".endc",
             *(f".param {k}={v:.12g}" for k, v in params.items()),
             model_line("ringr", ringr), model_line("ringm", ringm),
             ".ic " + " ".join(f"v({k})={v:.12g}" for k, v in ic.items())]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    return path


def compile_ring(folder):
    osdi = os.path.join(folder, "ring_phase.osdi")
    done = subprocess.run(["openvaf", os.path.join(HERE, "ring_phase.va"), "-o", osdi],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(osdi):
        raise MeasureError(f"openvaf failed on model/ring_phase.va: {done.stderr.strip()[-300:]}")
    return osdi


def logic_sources():
    rtl = os.path.join(ROOT, "rtl")
    if not os.path.isdir(rtl):
        return None
    files = sorted(os.path.join(rtl, f) for f in os.listdir(rtl) if f.endswith(".sv"))
    if not any(f.endswith("ugari_ctrl.sv") for f in files):
        return None
    return [os.path.join(HERE, "ugari_ctrl_cosim.sv")] + files


def compile_logic(folder):
    files = logic_sources()
    if files is None:
        raise MeasureError("rtl/ugari_ctrl.sv is not there")
    out = os.path.join(folder, "ugari_ctrl")
    done = subprocess.run(["iverilog", "-g2012", "-s", "ugari_ctrl_cosim", "-o", out, *files],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(out):
        raise MeasureError(f"iverilog failed on the logic: {(done.stdout + done.stderr).strip()[-400:]}")
    return out


def run_model(folder, name, deck):
    """ngspice on one model deck (ugari_meas.spice.run_deck); model.dat kept as NAME.dat."""
    own = os.path.join(folder, f"{name}.sp")
    text = None if os.path.abspath(deck) == os.path.abspath(own) else open(deck).read()
    kept = run_deck(folder, name, text, ["model.dat"], kept={"model.dat": f"{name}.dat"})
    return read_columns(kept["model.dat"], COLUMNS)


def replica_lock_theta(p, fref=FREF):
    """The replica's lock phase (output cycles, modulo N): FB's edge, late by the divider
    delay, on REF's edge at TREF0; moved earlier by the time in which the pump's charge gain
    cancels its zero-offset charge (Q0 / I_CP)."""
    f_nom = N_DIV * fref
    return float(f_nom * (p["div_delay"] - TREF0) + f_nom * p["q0"] / p["icp"]) % N_DIV


def main_lock_theta(dfm_mhz, p, f_nom=N_DIV * FREF):
    """The main ring's lock phase (output cycles, modulo 1/LOCKS) for a free-running offset
    (MHz), where the ring model's half-sine pull (model/ring_phase.va) equals the offset on its
    stable side: theta = w asin(offset / K_HIGH) / (pi LOCKS) ahead of the lock point for an
    offset above 0, (1 - w) asin(offset / K_LOW) / (pi LOCKS) behind it below 0, with
    w = K_HIGH / (K_LOW + K_HIGH); an offset outside the lock range is clipped to the edge of
    lock."""
    k_high, k_low = injection_strengths(p, f_nom)
    w = k_high / (k_low + k_high)
    df = np.asarray(dfm_mhz, dtype=float) * 1e6
    s = np.where(df > 0, df / k_high, df / k_low)
    share = np.where(df > 0, w, 1.0 - w)
    return share * np.arcsin(np.clip(s, -1.0, 1.0)) / (np.pi * LOCKS)


def wrap(x, period):
    return (np.asarray(x, dtype=float) + 0.5 * period) % period - 0.5 * period


def errors(run, p):
    """Output-degree errors of the replica (modulo a reference cycle) and of the main ring
    (modulo 1/LOCKS of an output cycle: against the nearer of its lock points)."""
    e_r = 360.0 * wrap(run["thr"] - replica_lock_theta(p), float(N_DIV))
    e_m = 360.0 * wrap(run["thm"] - main_lock_theta(run["dfm"], p), 1.0 / LOCKS)
    return e_r, e_m


def lock_time(run, p, t0, t1, main=True):
    """Lock time (s, from t0) inside the segment [t0, t1] of a run: both rings, or the replica
    alone (main=False)."""
    t = run["t"]
    sel = (t >= t0) & (t <= t1)
    if main:
        e_r, e_m = errors(run, p)
        e = np.maximum(np.abs(e_r), np.abs(e_m))
    else:
        e = np.abs(360.0 * wrap(run["thr"] - replica_lock_theta(p), float(N_DIV)))
    return blocks.settle_time(t[sel], e[sel], LOCK_DEG, t_start=t0, hold=HOLD_US * 1e-6)


def logic_controls():
    t_off = T_SB_ON + T_SB
    return [
        f"VRST RSTA 0 {pwl([(0, 0), (T_RST, 0), (T_RST + 100e-12, 1)])}",
        f"VSB SBA 0 {pwl([(0, 0), (T_SB_ON, 0), (T_SB_ON + 100e-12, 1), (t_off, 1), (t_off + 100e-12, 0)])}",
        "ACTLIN [RSTA SBA] [RSTD SBD] adch",
        "ACTRL [REFD RSTD FBD SBD LO] [END CPEND INJD LFPRED B3D B2D B1D B0D LOCKD CALFD] null ctrl",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["ugari_ctrl"] delay=10e-12',
        "ACTLOUT [END CPEND INJD LFPRED LOCKD CALFD] [EN CPEN INJ LFPRE LOCKED CALFAIL] dacb",
        "ABAND [B0D B1D B2D B3D] [B0 B1 B2 B3] dacv",
    ]


def logic_deck(folder, p, vdd, starts, tag):
    """The deck of one run with the logic: reset released at T_RST (VCTRL and C1 empty, rings
    stopped at the cold starting phases), cold lock, standby from T_SB_ON for T_SB, relock.
    The rings restart after standby at the second pair of starting phases (F_OFF moves them
    there during standby)."""
    u_c, m_c, u_r, m_r = starts
    theta_r = replica_lock_theta(p)
    # during standby theta moves at -F_OFF: from the lock point to the restart phase
    f_off = (-(u_r * N_DIV) / T_SB, -(m_r / 360.0) / T_SB)
    ic = {"THR": theta_r + u_c * N_DIV, "THM": m_c / 360.0, "VCTRL": 0.0, "VC1": 0.0}
    t_end = T_SB_ON + T_SB + T_AFTER
    name = f"model_logic_{tag}"
    return name, write_deck(folder, name, p, vdd, logic_controls(), ic, t_end, f_off)


def logic_figures(run, p, vdd, name, starts):
    """(cold lock, relock) times (s) and the band in use at the end of one logic run."""
    t_end = T_SB_ON + T_SB + T_AFTER
    if np.max(run["inj"][run["t"] < T_SB_ON]) < 0.5:
        raise MeasureError(f"{name}: the logic did not enable injection before standby "
                           f"({T_SB_ON * 1e6:.1f} us)")
    main = lock_range_ok(p)
    cold = lock_time(run, p, T_RST, T_SB_ON, main)
    relock = lock_time(run, p, T_SB_ON + T_SB, t_end, main)
    band_end = sum(int(run[f"b{k}"][-1] > 0.5 * vdd) << k for k in range(4))
    print(f"model: {name}: starts {starts}: band {band_end}, cold lock {cold * 1e6:.3f} us, "
          f"relock {relock * 1e6:.3f} us", flush=True)
    return cold, relock, band_end


def run_models(folder, decks, parallel=4):
    """Run [(name, deck), ...], `parallel` ngspice processes at a time (behavioural runs, one
    thread each); returns {name: record}."""
    out = {}
    pending = list(decks)
    while pending:
        batch, pending = pending[:parallel], pending[parallel:]
        procs = []
        for name, deck in batch:
            data = os.path.join(folder, f"{name}.out.dat")
            text = open(deck).read().replace("wrdata model.dat", f"wrdata {name}.out.dat")
            with open(deck, "w") as handle:
                handle.write(text)
            if os.path.exists(data):
                os.remove(data)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            procs.append((name, deck, data, log,
                          subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)))
        for name, deck, data, log, proc in procs:
            rc, cpu_s = wait_cpu(proc)
            log.write(f"\ncpu seconds of this run (ngspice, user + system): {cpu_s:.2f}\n")
            log.close()
            text = open(log.name, errors="replace").read()
            bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
            if rc != 0 or bad or not os.path.isfile(data):
                raise MeasureError(f"ngspice failed on {name}.sp (exit {rc}): {bad[:2]}; see {log.name}")
            out[name] = read_columns(data, COLUMNS)
    return out


def bench_relock(folder, p, vdd):
    """Relock from standby with the bench's sequence (no logic): VCTRL and the band kept, the
    rings restart at each pair of starting phases.  Returns {run: lock time (s)}."""
    t_inj = INJ_AFTER_CYCLES / FREF
    band = p["band"]
    controls = ["VEN EN 0 DC 1", "VCPEN CPEN 0 DC 1",
                f"VINJ INJ 0 {pwl([(0, 0), (t_inj, 0), (t_inj + 100e-12, 1)])}", "VLFPRE LFPRE 0 DC 0"]
    controls += [f"VB{k} B{k} 0 DC {vdd * ((band >> k) & 1)}" for k in range(4)]
    theta_r = replica_lock_theta(p)
    times = {}
    for u, m in RELOCK_STARTS:
        name = f"model_relock_r{int(u * 1000):03d}_m{int(m):+d}"
        ic = {"THR": theta_r + u * N_DIV, "THM": m / 360.0, "VCTRL": p["vctrl"], "VC1": p["vctrl"]}
        deck = write_deck(folder, name, p, vdd, controls, ic, RELOCK_US * 1e-6)
        run = run_model(folder, name, deck)
        times[name] = lock_time(run, p, 0.0, RELOCK_US * 1e-6)
        print(f"model: {name}: relock {times[name] * 1e6:.3f} us (bench sequence)")
    return times


# --- reference phase step (bench `loop`) ----------------------------------------------

STEP_DIP_EDGE = 10e-12      # EN's edges in the model's phase move (s)
STEP_DIP_HOLD = 20e-12      # EN held low between them (s)


def step_controls(p, vdd, t_move, step):
    """Controls of the step run: CP_EN and INJ_EN high, LF_PRE low, the band of the tuning
    search, and EN high but for a dip of STEP_DIP_HOLD + 2 STEP_DIP_EDGE centred on t_move.
    While EN is low each ring's theta moves at -F_OFF; over the dip the integral of (1 - EN)
    is STEP_DIP_HOLD + STEP_DIP_EDGE, so F_OFF = step / that moves both rings back by `step`
    output cycles (trap integrates the piecewise-linear EN exactly). Returns (controls,
    F_OFF)."""
    e, h = STEP_DIP_EDGE, STEP_DIP_HOLD
    t_a = t_move - 0.5 * (h + 2 * e)
    en = pwl([(0, 1), (t_a, 1), (t_a + e, 0), (t_a + e + h, 0), (t_a + 2 * e + h, 1)])
    controls = [f"VEN EN 0 {en}", "VCPEN CPEN 0 DC 1", "VINJ INJ 0 DC 1", "VLFPRE LFPRE 0 DC 0"]
    controls += [f"VB{k} B{k} 0 DC {vdd * ((p['band'] >> k) & 1)}" for k in range(4)]
    return controls, step / (h + e)


def step_run(folder, p, vdd, k_step, step, window_cycles, name="model_step"):
    """The model's reference phase step of `step` output cycles (REF earlier) at REF's rising
    edge k_step, read for window_cycles reference cycles after it.

    Start at lock: the replica at replica_lock_theta, the main ring at its Adler lock point
    for a free-running offset of zero (THETA0, whatever the two strengths: in the model both
    rings share f_free, so once the replica holds N x REF the main ring's offset is zero),
    VCTRL and C1 at the VCTRL of the tuning search, where f_free is N x REF.

    The step: the model's rings are phases against REF's grid (FNOM t), and REF's edges
    enter only through that grid and the PFD; REF moving earlier by D output cycles is, from
    the moved grid, both rings' phases and FB's edges moved back by D. So REF keeps its grid
    here and both rings are moved back by D in EN's dip (step_controls), a quarter of a
    reference cycle before REF's edge k_step less the divider delay: there the divider's
    sine is at its minimum, FB stays low through the dip and the move (D / N of a
    reference cycle), and FB's next edge and REF's edge k_step are the first that the PFD
    sees moved. Returns (record, t_move)."""
    t_ref = 1.0 / FREF
    t_move = TREF0 + k_step * t_ref - 0.25 * t_ref - p["div_delay"]
    controls, f_move = step_controls(p, vdd, t_move, step)
    ic = {"THR": replica_lock_theta(p), "THM": 0.0, "VCTRL": p["vctrl"], "VC1": p["vctrl"]}
    tstop = TREF0 + (k_step + window_cycles + 1) * t_ref
    deck = write_deck(folder, name, p, vdd, controls, ic, tstop, f_off=(f_move, f_move))
    run = run_model(folder, name, deck)
    # the move must be the step: theta either side of the dip, 1 ns out (in lock the loop
    # moves the replica by well under 1e-3 output cycles in 2 ns; the main ring's injection
    # may move it by up to its two strengths times 2 ns)
    f_nom = N_DIV * FREF
    k_sum = (p["inj"][0] + p["inj"][1]) / 100.0 * f_nom
    for ring, slack in (("thr", 0.0), ("thm", k_sum * 2e-9)):
        before = float(np.interp(t_move - 1e-9, run["t"], run[ring]))
        after = float(np.interp(t_move + 1e-9, run["t"], run[ring]))
        if abs((before - after) - step) > 0.02 * step + slack:
            raise MeasureError(f"{name}: the model's {ring} moved by {before - after:.4f} output "
                               f"cycles in the step, not {step:.4f}")
    return run, t_move


def run_all(folder, corner, vdd, p):
    """Figures of bench `model`: with the logic when rtl/ugari_ctrl.sv is there (relock_us and
    cold_lock_us, the worst over LOGIC_STARTS), else the bench-sequenced relock alone
    (bench_relock_us; relock_us and cold_lock_us need the logic and are not printed)."""
    compile_ring(folder)
    out = {}
    if logic_sources() is None:
        print("model: rtl/ugari_ctrl.sv is not there: relock with the bench's sequence only")
        name, t = blocks.worst(bench_relock(folder, p, vdd))
        out["bench_relock_us"] = t * 1e6
        return out
    compile_logic(folder)
    colds, relocks = {}, {}
    decks = [logic_deck(folder, p, vdd, starts, f"s{k}") for k, starts in enumerate(LOGIC_STARTS)]
    runs = run_models(folder, decks)
    for (name, _), starts in zip(decks, LOGIC_STARTS):
        cold, relock, band = logic_figures(runs[name], p, vdd, name, starts)
        if band != p["band"]:
            print(f"model: the logic chose band {band}; the tuning search's band is {p['band']}")
        colds[name], relocks[name] = cold, relock
    name_c, t_cold = blocks.worst(colds)
    name_r, t_relock = blocks.worst(relocks)
    print(f"model: worst cold lock in run {name_c}, worst relock in run {name_r}")
    if lock_range_ok(p):
        out["relock_us"] = t_relock * 1e6
        out["cold_lock_us"] = t_cold * 1e6
    else:
        # the main ring can't be judged: the replica's lock times under their own names, and
        # no relock_us or cold_lock_us (the rows stay unmeasured and the bench fails)
        out["replica_relock_us"] = t_relock * 1e6
        out["replica_cold_lock_us"] = t_cold * 1e6
    return out
