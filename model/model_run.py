"""Runs of the Ugari loop model (model/ugari_model.sp, model/ring_phase.va) with the block
parameters that benches/model.py measured at one corner, and the lock times read from them.

  ring_params     the two rings' Verilog-A parameters from the tuning points
  wake_table      a wake profile of the bias cell (benches/model.py's wake decks) on the
                  model's grid: the rings' frequency deficit, the pump's up and down ratios
  wake_lines      the model's wake: the time since EN's last rise and the profile for it
                  (the cold wake, then the wake after the run's standby), or none
  need_wake       the wake tables that a run with standbys needs (p["wake"])
  write_deck      the model deck: parameters, ring models, wake, control block, run length
  compile_ring    openvaf: model/ring_phase.va into the run folder
  compile_logic   Verilator (ngspice's vlnggen) or iverilog: rtl/*.sv and
                  model/ugari_ctrl_cosim.sv into the run folder
  run_model       ngspice on one deck; model.dat read back
  lock_points     the rings' lock phases for these blocks (replica: FB's edge on REF's,
                  moved by the divider delay and the pump's zero-offset charge; main ring:
                  the Adler lock point for its free-running offset at that moment)
  errors          both rings' phase errors (output degrees) against those lock points
  logic_deck      one run with the logic: reset, cold lock (band search, trim search of the
                  main ring's free-running offset MOFF, injection), standby, relock
  logic_figures   its cold-lock and relock times and the trim code the logic chose
  detector_lines  the I/Q detector (with the logic): iq_out and iqb_out, the signs of the
                  errors e0 + step (code - 16) of the logic's Q and QB codes, latched at
                  iq_clk's rising edges (need_iq: p["iq"], benches/model.py's I/Q errors)
  quad_reading    the quadrature searches in a logic run's record (done, qtrim_limit, codes)
  quad_figures    their figures (no row reads them), the codes against iq_search_end, where
                  the detector's error changes sign
  register_port   the logic's register port: idle, or writes (override_writes: the band and
                  the trim on override)
  reference_wave  REF's edges as a PWL for a REF phase phi_ref(t) (a phase move, a frequency
                  step) or a REF that stops for a while (reference_lines)
  disturb_deck    one run with the logic from lock (band and trim on override), then a
                  disturbance of REF
  disturb_figures its recovery time, whether `locked` fell, the main ring's net slip
  short_deck      one run with the logic from lock, then a short standby (SHORT_CYCLES)
  short_figures   its relock time from the standby's end (the rings locked before it)
  run_models      behavioural runs, four at a time
  bench_relock    relock with the sequence set by the bench (no logic): EN and CP_EN at 0,
                  INJ_EN INJ_AFTER_CYCLES reference cycles later
  cold_choice     the band and trim code at a logic run's cold-lock end
  run_all         the figures of bench `model`
  step_controls   controls of the reference-step run (bench `loop`): the loop closed and
                  injecting
  step_reference  REF earlier by the step (phi_ref's ramp and REF's edges)
  step_run        the model's reference phase step, started at lock (bench `loop`)

Lock: both rings within LOCK_DEG of their lock points from that time to the end of the
segment, which goes on for at least HOLD_US after it.

The main ring's free-running offset MOFF of each logic run (LOGIC_MOFF, DISTURB_MOFF) is a
parameter of the model, a mismatch that the logic's trim search has to correct (about 2.6
times the untrimmed sigma of the schematic's mismatch run), not a measured figure; the trim's
step a code (p["trim_step"]) is measured (benches/model.py, trim_step_pct).
"""
import os
import shutil
import subprocess

import numpy as np

from ugari_meas import MeasureError
from ugari_meas import blocks
from ugari_meas.reference import fref_hz
from ugari_meas.spice import run_deck, wait_cpu
from ugari_meas.waveform import read_columns

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# REF: 100 MHz (the 800 MHz case), or signoff's parameter fref_mhz (ugari_meas.reference)
FREF = fref_hz()
N_DIV = 8
LOCKS = 2.0                 # lock points of the injected ring an output cycle
LOCK_DEG = 5.0              # the specification's lock tolerance (output degrees)
HOLD_US = 0.4               # a lock time needs this much record after it, within tolerance
# largest time step: REF's edges are breakpoints, each half cycle's charge is integrated between
# them and FB's and MFB's edges keep their order against REF's (model/ugari_model.sp), so the
# step follows the loop's pace (the phases, the filter), not where an edge falls
# (model/README.md, time step)
T_MAX_STEP = 1e-9
TOUT = 1e-9                 # the record's grid (the phases are smooth at this scale)
TREF0 = 5e-9                # REF's first rising edge
COLUMNS = ["thr", "thm", "dfm", "vctrl", "inj", "cpen", "en", "lfpre", "b0", "b1", "b2", "b3",
           "mt0", "mt1", "mt2", "mt3", "mt4", "mt5", "mt6", "locked", "refon", "phr",
           "qcode", "qbcode", "qdone", "qlim"]
TRIM_MID = 64               # the replica's trim code (the main ring's before its trim search)
# logic runs: reset released at T_RST; standby from T_SB_ON for T_SB; the run ends T_AFTER
# after standby. Each segment is long enough that a lock time past its limit is measured, not
# refused for want of record (HOLD_US after it): cold lock up to 40.1 us (the band search, the
# trim search, the lock windows: in a scratch run at tt with MOFF +2 % the trim search ran from
# 7.4 us and was still on its last bit at 22 us, each of its last bits up to 512 reference
# cycles; without the trim search the cold lock ended by 20.5 us), relock up to 4 us (twice the
# specification's 2 us). With 12 and 2.4 us, a loop at half its pump current (the fault
# cpb_diode_doubled) at ff_n40C_1v89 ran out of record.
T_RST = 20e-9
T_SB_ON = 40.5e-6
T_SB = 0.5e-6
T_AFTER = 4.4e-6
# the bias cell's wake (wake_lines): its profiles on a grid of times since EN's rise, every
# 5 ns to 0.5 us, then every 25 ns to 1.5 us (the wake decks' record; the last value held after)
WAKE_FINE_S, WAKE_FINE_TO_S, WAKE_COARSE_S, WAKE_TO_S = 5e-9, 0.5e-6, 25e-9, 1.5e-6
# short standbys (standby_deck): from lock, each for a whole number of REF cycles, shorter than
# the 0.5 us of the logic runs: one cycle (the least the logic's EN makes), and lengths about the
# bias cell's start-up delay (ENDL's fall to its inverter's threshold through RDLY alone, 173 to
# 288 ns over the corners before its fast reset MNDR: failure note 243), at T_SBS from the run's
# start, T_AFTER of record after each; two restart phases each (SHORT_STARTS: the replica's
# divider against REF, the main ring against its nearer lock point)
SHORT_CYCLES = (1, 5, 14, 18, 21)
T_SBS = 6e-6
SHORT_STARTS = ((0.625, -80.0), (0.875, 80.0))
# starting phases: the replica's divider against REF (reference cycles) and the main ring's
# start against its nearer lock point (output degrees), one pair for the cold start and one
# for the restart after standby in each run
LOGIC_STARTS = ((0.125, 80.0, 0.625, -80.0), (0.375, -80.0, 0.875, 80.0),
                (0.625, 80.0, 0.125, -80.0), (0.875, -80.0, 0.375, 80.0))
# the main ring's free-running offset (relative) in each logic run: +-2 %, about 2.6 times the
# untrimmed sigma (0.76 %) of the schematic's mismatch run, beyond the injection's lock range
# (about -0.9 / +1.25 % at 800 MHz), so that the cold lock needs the trim search
LOGIC_MOFF = (+0.02, -0.02, +0.02, -0.02)
# disturbances of REF after lock (each one logic run, no standby), at the first rising edge of
# REF from T_DIST on; the run goes on T_RECOVER after the disturbance's end. Each starts from
# lock, not from a cold lock: both rings at their lock phases and VCTRL at the tuning search's,
# and the band and trim code that the logic chose in the same bench's cold lock with the same
# MOFF (DISTURB_FROM) written to its override registers after reset (override_writes), so that
# the logic goes from PRE to CLOSE and from its lock windows to LOCKED, INJ_EN high, without
# a band or trim search: T_EN + T_PRE + T_LOCK + two windows of 32, about 336 REF cycles
# after reset (INJ_EN at 3.46 us at tt); T_DIST leaves 2.5 us more for the main ring.
#   ref_late / ref_early: REF's phase moves by -/+ half a reference cycle over half a cycle
#     (REF frozen for half a cycle, or at twice its frequency: no glitch; every later edge
#     comes half a cycle late or early), a ramp of phi_ref;
#   ref_up1 / ref_dn1: REF's frequency steps by +/-FSTEP (phi_ref ramps at +/-FSTEP FREF);
#   ref_stop: REF held low for T_STOP from the falling edge after T_DIST, back on its own grid
#     at its first rising edge after that (no injection while it is stopped); its recovery is
#     read from REF's return.
T_DIST = 6e-6
T_RECOVER = 6e-6
T_STOP = 2e-6
FSTEP = 0.01
DISTURB_CASES = ("ref_late", "ref_early", "ref_up1", "ref_dn1", "ref_stop")
DISTURB_MOFF = {"ref_late": +0.02, "ref_early": -0.02, "ref_up1": +0.02, "ref_dn1": -0.02,
                "ref_stop": +0.02}
# the logic run whose cold lock gives each MOFF's band and trim code (LOGIC_MOFF)
DISTURB_FROM = {+0.02: "s0", -0.02: "s1"}
DISTURB_CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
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


V_SAT = 0.1                 # the pump's current falls to zero over this much of each rail (assumed)


def default_reference():
    """REF as a pulse from TREF0 on, its phase PHR at 0, REFON high."""
    return ["VREF REFA 0 PULSE(0 1 {TREF0} 1p 1p {0.5/FREF - 1p} {1/FREF})",
            "VPHR PHR 0 DC 0", "VREFON REFON 0 DC 1"]


def trim_sources(vdd, code=TRIM_MID):
    """Sources that hold the main ring's trim inputs MT0..MT6 at a code (0 or VDD each)."""
    if not 0 <= int(code) <= 127:
        raise MeasureError(f"trim code {code} outside 0..127")
    return [f"VMT{k} MT{k} 0 DC {vdd * ((int(code) >> k) & 1)}" for k in range(7)]


def wake_grid():
    """Times since EN's rise (s) at which the wake's profiles are given to the model: every
    WAKE_FINE_S up to WAKE_FINE_TO_S, then every WAKE_COARSE_S up to WAKE_TO_S."""
    fine = np.arange(0.0, WAKE_FINE_TO_S, WAKE_FINE_S)
    return np.concatenate((fine, np.arange(WAKE_FINE_TO_S, WAKE_TO_S + 0.5 * WAKE_COARSE_S, WAKE_COARSE_S)))


def wake_table(profile):
    """A wake profile for the model ({"t_s", "df_hz", "t_up", "c_up", "t_dn", "c_dn"}, as
    benches/model.py measures it) on wake_grid(): {"t_us", "df_mhz", "c_up", "c_dn"}. The pump's
    ratios must lie in [0, 1.5] and the frequency deficit must be finite."""
    from ugari_meas import wake

    grid = wake_grid()
    out = {"t_us": grid * 1e6,
           "df_mhz": wake.resample(profile["t_s"], profile["df_hz"], grid) / 1e6,
           "c_up": wake.resample(profile["t_up"], profile["c_up"], grid),
           "c_dn": wake.resample(profile["t_dn"], profile["c_dn"], grid)}
    for key in ("c_up", "c_dn"):
        if np.any(out[key] < -0.05) or np.any(out[key] > 1.5):
            raise MeasureError(f"the wake's pump ratio {key} leaves [0, 1.5]: "
                               f"{out[key].min():.3f} to {out[key].max():.3f}")
    return out


def _pwl_of_tw(t_us, v):
    """ngspice's pwl() of V(TW) through the points, held flat before the first and after the
    last (pwl() extends its end pieces)."""
    pts = [(-1.0, v[0])] + list(zip(t_us, v)) + [(1e6, v[-1])]
    return "pwl(V(TW), " + ", ".join(f"{t:.6g}, {x:.6g}" for t, x in pts) + ")"


def wake_lines(wake=None):
    """The model's lines of the bias cell's wake (model/ugari_model.sp, its header).

    wake None: WK = 0 (no frequency deficit), CWU = CWD = 1 (the pump at its steady current):
    the runs that start at lock and keep EN high (the step run, the bench-sequenced relock).
    Else (first, after): each a wake_table, first for EN's first rise (the cold wake), after for
    its rise after the run's standby (None where the run has no standby). TW (us) counts the
    time since EN's last rise (0 within a nanosecond of EN's fall); WSEL (0, then 1 after EN's
    first fall: a toggle flip-flop clocked by EN's falling edge) picks the profile."""
    if wake is None:
        return ["VWK WK 0 DC 0", "VCWU CWU 0 DC 1", "VCWD CWD 0 DC 1"]
    first, after = wake
    # TW's current is smooth in EN (0..1): a switch on EN's level stalled the time step at EN's edge
    lines = ["CTW TW 0 1", "BTW 0 TW I={1e6*V(EN) - 1e9*(1 - V(EN))*V(TW)}",
             "AWEN [EN] [WEND] adch", "AWENF WEND WENF invw",
             "AWSEL HI WENF LO LO WSELD WSELND tff", "AWSELA [WSELD] [WSEL] dacb", "RWSEL WSEL 0 1e6"]
    for node, key in (("WK", "df_mhz"), ("CWU", "c_up"), ("CWD", "c_dn")):
        cold = _pwl_of_tw(first["t_us"], first[key])
        if after is None:
            expr = cold
        else:
            expr = f"V(WSEL) < 0.5 ? {cold} : {_pwl_of_tw(after['t_us'], after[key])}"
        text = f"B{node} {node} 0 V={{{expr}}}"
        # continuation lines of at most about 100 characters
        words, line, out = text.split(" "), "", []
        for w in words:
            if line and len(line) + len(w) > 100:
                out.append(line)
                line = "+ " + w
            else:
                line = f"{line} {w}" if line else w
        out.append(line)
        lines += out + [f"R{node} {node} 0 1e6"]
    return lines


def write_deck(folder, name, p, vdd, controls, ic, tstop, f_off=(0.0, 0.0), fref=FREF,
               moff=0.0, reference=None, trim_step=None, wake=None):
    """The model deck NAME.sp: the parameters of p, the two rings' model lines (the main ring
    with the free-running offset moff and the trim step trim_step, or p["trim_step"]; 0 when
    p holds none, for the runs whose trim stays at TRIM_MID), the control lines, REF's lines
    (default_reference when None) and the bias cell's wake (wake_lines(wake): none when wake
    is None)."""
    f_nom = N_DIV * fref
    ringr = ring_params(p, vdd, f_nom)
    step = trim_step if trim_step is not None else p.get("trim_step", 0.0)
    ringr.update(F_OFF=f_off[0], TSTEP=step, TMID=float(TRIM_MID), MOFF=0.0, N=float(N_DIV))
    ringm = dict(ringr)
    # an empty side leaves the main ring unpulled there (K = 0): the model still runs, and
    # only the replica's lock is read from it
    low, high = p["inj"]
    ringm.update(K_LOW=high / 100.0 * f_nom, K_HIGH=low / 100.0 * f_nom, LOCKS=LOCKS, THETA0=0.0,
                 F_OFF=f_off[1], MOFF=moff)
    r_pre = max(p["r_pre"] - p["r"], 100.0)
    y_max = 1.0 - fref * p["pfd_overlap"]
    if not 0.5 < y_max < 1.0:
        raise MeasureError(f"the PFD's reset overlap ({p['pfd_overlap'] * 1e12:.1f} ps) leaves it a "
                           f"range of {y_max:.3f} reference cycles a side (0.5 to 1 expected)")
    params = dict(FREF=fref, N=N_DIV, VDD=vdd, TREF0=TREF0, T_DIV=p["div_delay"],
                  Y_MAX=y_max, CP_I=p["icp"], Q0=p["q0"], R_LF=p["r"], C1_LF=p["c1"],
                  C2_LF=p["c2"], V_PRE=p["v_pre"], R_PRE=r_pre, V_SAT=V_SAT, T_MAX_STEP=T_MAX_STEP,
                  TOUT=TOUT, TSTOP=tstop)
    if p.get("iq") is not None:
        # the I/Q detector's errors (the logic's runs; logic_controls)
        params.update(IQ_E0=p["iq"]["e0_q"], IQ_STEP=p["iq"]["step_q"],
                      IQB_E0=p["iq"]["e0_qb"], IQB_STEP=p["iq"]["step_qb"])
    body = open(os.path.join(HERE, "ugari_model.sp")).read()
    for mark in ("* CONTROL\n", "* REFERENCE\n", "* WAKE\n"):
        if body.count(mark) != 1:
            raise MeasureError(f"model/ugari_model.sp must hold one line '{mark.strip()}'")
    body = body.replace("* CONTROL\n", "\n".join(controls) + "\n")
    body = body.replace("* WAKE\n", "\n".join(wake_lines(wake)) + "\n")
    body = body.replace("* REFERENCE\n", "\n".join(reference or default_reference()) + "\n")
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


LOGIC_SO = "ugari_ctrl_cosim.so"


def compile_logic(folder):
    """The logic for d_cosim, built in the run folder: with Verilator through ngspice's
    vlnggen script (LOGIC_SO, loaded by d_cosim in the model's own thread) where verilator is
    on the PATH, else with Icarus (iverilog, "ivlng": the logic in a thread of its own, each
    input event a hand-over between the two threads). One logic deck of 6.5 us (tt, MOFF
    +2 %) took 81.8 CPU s with the Icarus build and 35.8 with the Verilator build, and gave
    the same record (the rings' phases within 7e-5 output cycles) but for the outputs' levels
    before REF's first edge. Returns (the ctrl model line's simulation arguments, the built
    file)."""
    files = logic_sources()
    if files is None:
        raise MeasureError("rtl/ugari_ctrl.sv is not there")
    if shutil.which("verilator") is not None:
        # vlnggen names its library after the first .v file among its arguments
        wrapper = os.path.join(folder, "ugari_ctrl_cosim.v")
        shutil.copyfile(files[0], wrapper)
        so = os.path.join(folder, LOGIC_SO)
        if os.path.exists(so):
            os.remove(so)
        done = subprocess.run(["ngspice", "vlnggen", os.path.join(HERE, "ugari_ctrl_cosim.vlt"),
                               "ugari_ctrl_cosim.v", *files[1:]], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0 or not os.path.isfile(so):
            raise MeasureError(f"verilator (ngspice vlnggen) failed on the logic: "
                               f"{(done.stdout + done.stderr).strip()[-400:]}")
        return f'simulation="./{LOGIC_SO}"', so
    out = os.path.join(folder, "ugari_ctrl")
    done = subprocess.run(["iverilog", "-g2012", "-s", "ugari_ctrl_cosim", "-o", out, *files],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(out):
        raise MeasureError(f"iverilog failed on the logic: {(done.stdout + done.stderr).strip()[-400:]}")
    return 'simulation="ivlng" sim_args=["ugari_ctrl"]', out


def run_model(folder, name, deck):
    """ngspice on one model deck (ugari_meas.spice.run_deck); model.dat kept as NAME.dat."""
    own = os.path.join(folder, f"{name}.sp")
    text = None if os.path.abspath(deck) == os.path.abspath(own) else open(deck).read()
    kept = run_deck(folder, name, text, ["model.dat"], kept={"model.dat": f"{name}.dat"})
    return read_columns(kept["model.dat"], COLUMNS)


def replica_lock_theta(p, fref=FREF, rate=0.0):
    """The replica's lock phase (output cycles against REF's grid, modulo N): FB's edge, late
    by the divider delay, on REF's edge at TREF0; moved earlier by the time in which the pump's
    charge gain cancels its zero-offset charge (Q0 / I_CP). rate (Hz, scalar or array) is
    d(phi_ref)/dt, REF's frequency above fref: over those two times the ring then runs
    N x rate faster than the nominal grid."""
    f_nom = N_DIV * fref
    t_lead = p["div_delay"] + p["q0"] / p["icp"]
    out = (f_nom * (p["div_delay"] - TREF0) + f_nom * p["q0"] / p["icp"]
           + N_DIV * np.asarray(rate, dtype=float) * t_lead) % N_DIV
    return float(out) if np.ndim(out) == 0 else out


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


def errors(run, p, rate=0.0):
    """Output-degree errors of the replica (modulo a reference cycle) and of the main ring
    (modulo 1/LOCKS of an output cycle: against the nearer of its lock points). The rings'
    phases are against REF's grid; rate (Hz, d(phi_ref)/dt, scalar or one a sample) is REF's
    frequency above FREF: the main ring's offset against N x REF is DFM less N x rate."""
    rate = np.asarray(rate, dtype=float)
    e_r = 360.0 * wrap(run["thr"] - replica_lock_theta(p, rate=rate), float(N_DIV))
    e_m = 360.0 * wrap(run["thm"] - main_lock_theta(run["dfm"] - N_DIV * rate * 1e-6, p), 1.0 / LOCKS)
    return e_r, e_m


def lock_error(run, p, main=True, rate=0.0):
    """The larger of the two rings' |errors| (output degrees), or the replica's alone."""
    e_r, e_m = errors(run, p, rate)
    return np.maximum(np.abs(e_r), np.abs(e_m)) if main else np.abs(e_r)


def lock_time(run, p, t0, t1, main=True, rate=0.0):
    """Lock time (s, from t0) inside the segment [t0, t1] of a run: both rings, or the replica
    alone (main=False)."""
    t = run["t"]
    sel = (t >= t0) & (t <= t1)
    e = lock_error(run, p, main, rate)
    return blocks.settle_time(t[sel], e[sel], LOCK_DEG, t_start=t0, hold=HOLD_US * 1e-6)


def lock_time_or_best(run, p, t0, t1, main=True, rate=0.0):
    """(lock time (s, from t0) or None, and a reading when there is none): the reading says
    how the segment ends (the error at its end, the longest stretch within LOCK_DEG and when
    it began), for a record that does not settle."""
    try:
        return lock_time(run, p, t0, t1, main, rate), ""
    except MeasureError as error:
        t = run["t"]
        sel = (t >= t0) & (t <= t1)
        e = lock_error(run, p, main, rate)[sel]
        ts = t[sel]
        inside = e <= LOCK_DEG
        best, best_at, k = 0.0, None, 0
        while k < inside.size:
            if inside[k]:
                j = k
                while j < inside.size and inside[j]:
                    j += 1
                if ts[j - 1] - ts[k] > best:
                    best, best_at = ts[j - 1] - ts[k], ts[k]
                k = j
            else:
                k += 1
        where = (f"longest stretch within {LOCK_DEG:g} deg {best * 1e6:.3f} us from "
                 f"{(best_at - t0) * 1e6:.3f} us" if best_at is not None
                 else f"never within {LOCK_DEG:g} deg")
        end = float(e[-1]) if e.size else float("nan")
        return None, f"not settled ({error}); error at the end {end:.1f} deg, {where}"


ICARUS_SIM = 'simulation="ivlng" sim_args=["ugari_ctrl"]'


# register writes (model/ugari_ctrl_cosim.sv's port): the first at REF's rising edge
# WRITE_EDGE (85 ns, after the reset synchroniser has released the register block), one a
# cycle, each word set up from the falling edge before
WRITE_EDGE = 8
A_BAND_OVR, A_TRIM = 0x1, 0xB
OVERRIDE = 0x80


def override_writes(band, code):
    """The register writes that put the band and the main ring's trim on override
    (rtl/README.md, register map): BAND_OVR and TRIM with bit 7 set."""
    if not 0 <= int(band) <= 15:
        raise MeasureError(f"band {band} outside 0..15")
    if not 0 <= int(code) <= 127:
        raise MeasureError(f"trim code {code} outside 0..127")
    return [(A_BAND_OVR, OVERRIDE | int(band)), (A_TRIM, OVERRIDE | int(code))]


def register_port(writes=(), fref=FREF):
    """(lines, digital nets MSB first) of the register port's 13 inputs, din's reg_we,
    reg_addr[3:0] and reg_wdata[7:0]: idle (low) without writes, else each write's word held
    from the falling edge of REF before its rising edge (WRITE_EDGE on, one a cycle) to the
    falling edge after it."""
    names = ["WE"] + [f"RA{k}" for k in range(3, -1, -1)] + [f"RD{k}" for k in range(7, -1, -1)]
    nets = [f"REG{n}D" for n in names]
    if not writes:
        return [], ["LO"] * len(nets)
    t_ref = 1.0 / fref
    levels = {n: [(0.0, 0)] for n in names}
    for i, (addr, data) in enumerate(writes):
        if not (0 <= addr <= 15 and 0 <= data <= 255):
            raise MeasureError(f"register write {addr:#x} <- {data:#x} out of range")
        t_a = TREF0 + (WRITE_EDGE + i - 0.5) * t_ref
        bits = {"WE": 1, **{f"RA{k}": (addr >> k) & 1 for k in range(4)},
                **{f"RD{k}": (data >> k) & 1 for k in range(8)}}
        for n in names:
            levels[n].append((t_a, bits[n]))
    t_end = TREF0 + (WRITE_EDGE + len(writes) - 0.5) * t_ref
    lines = []
    for n in names:
        points = [(0.0, 0.0)]
        last = 0
        for t, v in levels[n][1:] + [(t_end, 0)]:
            if v != last:
                points += [(t, last), (t + 100e-12, v)]
                last = v
        lines.append(f"VREG{n} REG{n}A 0 {pwl(points)}")
    lines.append("AREG [" + " ".join(f"REG{n}A" for n in names) + "] [" + " ".join(nets) + "] adch")
    return lines, nets


def detector_lines():
    """The I/Q detector's lines (model/ugari_model.sp, its header): the logic's qtrim and
    qbtrim (QT4D..QT0D, QBT4D..QBT0D) as codes QCODE and QBCODE, the errors
    EQ = IQ_E0 + IQ_STEP (QCODE - 16) and EQB = IQB_E0 + IQB_STEP (QBCODE - 16) (degrees, > 0:
    late; write_deck's parameters from the block measurement, p["iq"]), their signs (1 =
    late) latched by a flip-flop each at the rising edge of the logic's iq_clk (IQCD) into
    iq_out (IQOD) and iqb_out (IQBOD), as the clocked comparators decide and hold; the
    searches' done and qtrim_limit (QDOND, QLIMD) to QDONE and QLIM for the record."""
    bits = [f"QT{k}" for k in range(5)] + [f"QBT{k}" for k in range(5)]
    return [
        "AQSTATE [" + " ".join(f"{b}D" for b in bits) + " QDOND QLIMD] ["
        + " ".join(bits) + " QDONE QLIM] dacb",
        "BQCODE QCODE 0 V={V(QT0) + 2*V(QT1) + 4*V(QT2) + 8*V(QT3) + 16*V(QT4)}",
        "BQBCODE QBCODE 0 V={V(QBT0) + 2*V(QBT1) + 4*V(QBT2) + 8*V(QBT3) + 16*V(QBT4)}",
        "BEQ EQ 0 V={IQ_E0 + IQ_STEP*(V(QCODE) - 16)}",
        "BEQB EQB 0 V={IQB_E0 + IQB_STEP*(V(QBCODE) - 16)}",
        "AEQ [EQ EQB] [EQD EQBD] adcb",
        "AIQ EQD IQCD LO LO IQOD IQODN dff",
        "AIQB EQBD IQCD LO LO IQBOD IQBODN dff",
    ]


def logic_controls(standby=(T_SB_ON, T_SB), sim=ICARUS_SIM, writes=()):
    """The logic's lines: reset released at T_RST, standby from standby[0] for standby[1]
    seconds (none when standby is None), d_cosim on din = {REF, rst_n, FB, MFB, standby, iq_out, iqb_out,
    reg_we, reg_addr[3:0], reg_wdata[7:0]} and dout = {en, cp_en, inj_en, lf_pre, band[3:0],
    mtrim[6:0], locked, cal_fail, iq_clk, qtrim[4:0], qbtrim[4:0], qcal_done, qtrim_limit},
    the bridges to the model's controls (mtrim to the main ring's trim inputs MT0..MT6, 0 or
    VDD like the band), the I/Q detector (detector_lines: iq_out and iqb_out from qtrim,
    qbtrim and iq_clk), and the register port: idle, or `writes` [(addr, data), ...]
    (register_port). sim: the ctrl model's simulation arguments (compile_logic's first
    result). The deck needs the detector's parameters (write_deck with p["iq"])."""
    if standby is not None:
        t_on, t_off = standby[0], standby[0] + standby[1]
        sb = [(0, 0), (t_on, 0), (t_on + 100e-12, 1), (t_off, 1), (t_off + 100e-12, 0)]
    else:
        sb = [(0, 0), (1e-9, 0)]
    trim_d = " ".join(f"MT{k}D" for k in range(6, -1, -1))
    q_d = " ".join(f"QT{k}D" for k in range(4, -1, -1))
    qb_d = " ".join(f"QBT{k}D" for k in range(4, -1, -1))
    reg_lines, reg_nets = register_port(writes)
    return reg_lines + [
        f"VRST RSTA 0 {pwl([(0, 0), (T_RST, 0), (T_RST + 100e-12, 1)])}",
        f"VSB SBA 0 {pwl(sb)}",
        "ACTLIN [RSTA SBA] [RSTD SBD] adch",
        f"ACTRL [REFD RSTD FBD MFBD SBD IQOD IQBOD {' '.join(reg_nets)}] [END CPEND INJD LFPRED "
        f"B3D B2D B1D B0D {trim_d} LOCKD CALFD IQCD {q_d} {qb_d} QDOND QLIMD] null ctrl",
        f".model ctrl d_cosim {sim} delay=10e-12",
        "ACTLOUT [END CPEND INJD LFPRED LOCKD CALFD] [EN CPEN INJ LFPRE LOCKED CALFAIL] dacb",
        "ABAND [B0D B1D B2D B3D] [B0 B1 B2 B3] dacv",
        "AMTRIM [" + " ".join(f"MT{k}D" for k in range(7)) + "] ["
        + " ".join(f"MT{k}" for k in range(7)) + "] dacv",
    ] + detector_lines()


def need_trim_step(p):
    step = p.get("trim_step")
    if step is None or not np.isfinite(step) or not step > 0:
        raise MeasureError(f"the logic runs need the main ring's measured trim step a code "
                           f"(p['trim_step'] = {step}): a higher code must run faster")
    return float(step)


IQ_MID = 16                 # the quadrature codes' reset value (rtl/ugari_qcal.sv)
IQ_CODES = 32


def need_iq(p):
    """The I/Q detector's parameters p["iq"] (benches/model.py, the I/Q errors): e0 finite and
    the step a code positive (a higher code makes the edge later), for Q and QB."""
    iq = p.get("iq")
    keys = ("e0_q", "step_q", "e0_qb", "step_qb")
    if iq is None or any(k not in iq or not np.isfinite(iq[k]) for k in keys):
        raise MeasureError(f"the logic runs need the I/Q detector's measured errors (p['iq'] = {iq})")
    if not (iq["step_q"] > 0 and iq["step_qb"] > 0):
        raise MeasureError(f"the I/Q detector's steps a code must be positive: {iq}")
    return iq


def iq_error_at(iq, side, code):
    """The detector's error (degrees, > 0: late) of side "q" or "qb" at a code."""
    return iq[f"e0_{side}"] + iq[f"step_{side}"] * (code - IQ_MID)


def iq_search_end(iq, side):
    """The code that the binary search from the MSB ends on with this detector: the highest
    code whose error is not late (e <= 0), 0 where every code is late (rtl/ugari_qcal.sv: a
    trial bit cleared on "late")."""
    early = [c for c in range(IQ_CODES) if iq_error_at(iq, side, c) <= 0.0]
    return max(early) if early else 0


def need_wake(p, *lengths):
    """The bias cell's wake tables for EN's first rise (the cold wake) and, for each standby
    length (s) given, for its rise after that standby (p["wake"], benches/model.py's wake decks:
    {standby in ns, or None for the cold wake: wake_table})."""
    w = p.get("wake")
    keys = [None] + [wake_key(L) for L in lengths]
    if w is None or any(k not in w for k in keys):
        have = sorted(str(k) for k in (w or {}))
        raise MeasureError(f"the logic runs need the bias cell's wake measured after the standbys "
                           f"{[str(k) for k in keys]} (p['wake'] has {have})")
    return [w[k] for k in keys]


def wake_key(length_s):
    """The wake tables' key of a standby length (s): whole nanoseconds."""
    return int(round(length_s * 1e9))


def logic_deck(folder, p, vdd, starts, tag, moff=0.0, sim=ICARUS_SIM):
    """The deck of one run with the logic: reset released at T_RST (VCTRL and C1 empty, rings
    stopped at the cold starting phases, the main ring with the free-running offset moff),
    cold lock, standby from T_SB_ON for T_SB, relock. The rings restart after standby at the
    second pair of starting phases (F_OFF moves them there during standby); the bias cell's
    wake after reset (the cold wake) and after the standby (p["wake"], need_wake)."""
    u_c, m_c, u_r, m_r = starts
    theta_r = replica_lock_theta(p)
    # during standby theta moves at -F_OFF: from the lock point to the restart phase
    f_off = (-(u_r * N_DIV) / T_SB, -(m_r / 360.0) / T_SB)
    ic = {"THR": theta_r + u_c * N_DIV, "THM": m_c / 360.0, "VCTRL": 0.0, "VC1": 0.0}
    t_end = T_SB_ON + T_SB + T_AFTER
    name = f"model_logic_{tag}"
    need_iq(p)
    cold, after = need_wake(p, T_SB)
    return name, write_deck(folder, name, p, vdd, logic_controls(sim=sim), ic, t_end, f_off, moff=moff,
                            trim_step=need_trim_step(p), wake=(cold, after))


def trim_code(run, vdd, at=None):
    """The main ring's trim code in the record (MT0..MT6 against vdd/2) at time `at`, or at
    the record's end."""
    k = -1 if at is None else int(np.searchsorted(run["t"], at))
    k = min(k, run["t"].size - 1)
    return sum(int(run[f"mt{b}"][k] > 0.5 * vdd) << b for b in range(7))


def trim_expected(p, moff):
    """The trim code that cancels a free-running offset moff (relative), unrounded."""
    return TRIM_MID - moff / p["trim_step"]


def record_code(value, what):
    """A code read from the record's QCODE or QBCODE (the sum of its bits at 0 or 1)."""
    code = int(round(float(value)))
    if not abs(float(value) - code) < 0.1 or not 0 <= code < IQ_CODES:
        raise MeasureError(f"{what} reads {float(value):.3f} in the record, not a code 0..31")
    return code


def quad_reading(run, name):
    """The quadrature searches in one logic run's record: a dict with t_locked (s, `locked`'s
    first rise after reset, where the searches start; None where it does not rise before
    standby), t_done (done's first rise after reset; None where it does not rise before
    standby), q and qb (the codes the searches ended on, read 2 ns after done rose), and at the
    cold lock's end (1 ns before standby) and at the record's end: done, limit (qtrim_limit)
    and the codes."""
    t = run["t"]
    cold = (t > T_RST) & (t < T_SB_ON)

    def first(flag):
        idx = np.nonzero(cold & (flag > 0.5))[0]
        return float(t[idx[0]]) if idx.size else None

    def state(k):
        return {"done": bool(run["qdone"][k] > 0.5), "limit": bool(run["qlim"][k] > 0.5),
                "q": record_code(run["qcode"][k], f"{name}: QCODE"),
                "qb": record_code(run["qbcode"][k], f"{name}: QBCODE")}

    out = {"name": name, "t_locked": first(run["locked"]), "t_done": first(run["qdone"]),
           "q": None, "qb": None}
    if out["t_done"] is not None:
        k = min(int(np.searchsorted(t, out["t_done"] + 2e-9)), t.size - 1)
        at = state(k)
        out["q"], out["qb"] = at["q"], at["qb"]
    out["cold_end"] = state(min(int(np.searchsorted(t, T_SB_ON - 1e-9)), t.size - 1))
    out["end"] = state(t.size - 1)
    return out


def quad_figures(readings, iq):
    """The model's quadrature figures from the logic runs' readings (quad_reading), printed
    with a line a run (no row reads them): model_qcal_done (1 where every run's searches were
    done at its cold lock's end and at its record's end, else 0), model_qtrim_limit (1 where
    qtrim_limit was high at either time in any run, else 0), model_qtrim_code and
    model_qbtrim_code (the codes the searches ended on, where every run's did, on the same
    codes) and model_qcal_us (the longest time from `locked`'s rise to done's). The codes are
    set against where the detector's error changes sign (iq_search_end)."""
    expect = {side: iq_search_end(iq, side) for side in ("q", "qb")}
    for side, code in expect.items():
        lo, hi = iq_error_at(iq, side, code), iq_error_at(iq, side, code + 1)
        print(f"model: I/Q detector {side.upper()}: e {lo:+.3f} deg at code {code}, {hi:+.3f} at "
              f"{code + 1} (zero at {IQ_MID - iq[f'e0_{side}'] / iq[f'step_{side}']:.2f}): the search "
              f"ends on {code} where e changes sign there", flush=True)
    out = {}
    done_all, limit_any, times = True, False, []
    for r in readings:
        ce, en = r["cold_end"], r["end"]
        done_all &= ce["done"] and en["done"] and r["t_done"] is not None
        limit_any |= ce["limit"] or en["limit"]
        if r["t_done"] is None:
            print(f"model: {r['name']}: the quadrature searches did not end before standby", flush=True)
            continue
        took = None if r["t_locked"] is None else r["t_done"] - r["t_locked"]
        if took is not None:
            times.append(took)
        where = "where e changes sign" if (r["q"], r["qb"]) == (expect["q"], expect["qb"]) else             f"NOT where e changes sign ({expect['q']}, {expect['qb']})"
        print(f"model: {r['name']}: quadrature searches done at {r['t_done'] * 1e6:.3f} us"
              + (f" ({took * 1e6:.3f} us after locked rose)" if took is not None else "")
              + f", on codes Q {r['q']} QB {r['qb']} ({where}); at the cold lock's end codes "
              f"{ce['q']}, {ce['qb']}, done {int(ce['done'])}, qtrim_limit {int(ce['limit'])}; at the "
              f"end codes {en['q']}, {en['qb']}, done {int(en['done'])}, qtrim_limit "
              f"{int(en['limit'])}", flush=True)
    out["model_qcal_done"] = 1.0 if done_all and readings else 0.0
    out["model_qtrim_limit"] = 1.0 if limit_any else 0.0
    ends = {(r["q"], r["qb"]) for r in readings if r["t_done"] is not None}
    if len(ends) == 1 and all(r["t_done"] is not None for r in readings):
        q, qb = ends.pop()
        out["model_qtrim_code"], out["model_qbtrim_code"] = float(q), float(qb)
    else:
        print(f"model: the runs' quadrature searches did not all end, on one pair of codes "
              f"({sorted(ends)}): model_qtrim_code and model_qbtrim_code are not printed", flush=True)
    if times and len(times) == len(readings):
        out["model_qcal_us"] = max(times) * 1e6
    return out


def logic_figures(run, p, vdd, name, starts, moff=0.0):
    """(cold lock, relock) times (s; None where the segment does not settle, with its best
    reading printed), the band and the trim code at the end of one logic run."""
    t_end = T_SB_ON + T_SB + T_AFTER
    main = lock_range_ok(p)
    band_end = sum(int(run[f"b{k}"][-1] > 0.5 * vdd) << k for k in range(4))
    code_cold, code_end = trim_code(run, vdd, T_SB_ON), trim_code(run, vdd)
    trim = (f"trim {code_cold} before standby, {code_end} at the end (MOFF {moff * 100:+.2f} %: "
            f"{trim_expected(p, moff):.1f} would cancel it)")
    if np.max(run["inj"][run["t"] < T_SB_ON]) < 0.5:
        print(f"model: {name}: the logic did not enable injection before standby "
              f"({T_SB_ON * 1e6:.1f} us); {trim}", flush=True)
        return None, None, band_end, code_end
    cold, why_c = lock_time_or_best(run, p, T_RST, T_SB_ON, main)
    relock, why_r = lock_time_or_best(run, p, T_SB_ON + T_SB, t_end, main)
    text_c = f"{cold * 1e6:.3f} us" if cold is not None else why_c
    text_r = f"{relock * 1e6:.3f} us" if relock is not None else why_r
    print(f"model: {name}: starts {starts}: band {band_end}, {trim}, cold lock {text_c}, "
          f"relock {text_r}", flush=True)
    return cold, relock, band_end, code_end


# --- disturbances of REF after lock ---------------------------------------------------

def disturb_times(case, fref=FREF):
    """(t_k, t_end of the disturbance): t_k the first rising edge of REF from T_DIST on."""
    t_ref = 1.0 / fref
    k = int(np.ceil((T_DIST - TREF0) * fref - 1e-9))
    t_k = TREF0 + k * t_ref
    if case in ("ref_late", "ref_early"):
        return t_k, t_k + 0.5 * t_ref
    if case in ("ref_up1", "ref_dn1"):
        return t_k, t_k
    if case == "ref_stop":
        return t_k, None            # REF's return: from its edges (reference_wave)
    raise MeasureError(f"unknown disturbance {case!r}")


def phase_points(case, tstop, fref=FREF):
    """phi_ref(t) (reference cycles) of a disturbance as PWL points [(t, phi), ...]."""
    t_k, t_e = disturb_times(case, fref)
    if case == "ref_late":
        return [(0.0, 0.0), (t_k, 0.0), (t_e, -0.5), (tstop, -0.5)]
    if case == "ref_early":
        return [(0.0, 0.0), (t_k, 0.0), (t_e, 0.5), (tstop, 0.5)]
    if case in ("ref_up1", "ref_dn1"):
        sign = 1.0 if case == "ref_up1" else -1.0
        return [(0.0, 0.0), (t_k, 0.0), (tstop, sign * FSTEP * fref * (tstop - t_k))]
    return [(0.0, 0.0), (tstop, 0.0)]


def ref_transitions(points, tstop, fref=FREF):
    """REF's level changes [(t, level), ...] for the phase phi_ref given as PWL points: REF is
    high while frac(FREF (t - TREF0) + phi_ref) < 1/2 (a rising edge where that phase passes an
    integer). The phase must not fall (phi_ref may fall by at most FREF a second)."""
    pts = [(float(t), float(v)) for t, v in points]
    if any(b[0] < a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("phi_ref's points must be in time order")
    out = []
    for (a, pa), (b, pb) in zip(pts, pts[1:]):
        if b <= a:
            continue
        ph_a, ph_b = fref * (a - TREF0) + pa, fref * (b - TREF0) + pb
        if ph_b < ph_a - 1e-12:
            raise MeasureError(f"REF's phase falls between {a:.4g} and {b:.4g} s: no edge order")
        if ph_b <= ph_a:
            continue
        for m in range(int(np.floor(2 * ph_a)) + 1, int(np.floor(2 * ph_b + 1e-12)) + 1):
            t = a + (0.5 * m - ph_a) / (ph_b - ph_a) * (b - a)
            if t <= tstop:
                out.append((t, 1 if m % 2 == 0 else 0))
    return out


def reference_wave(case, tstop, fref=FREF):
    """REF's lines for a disturbance (REFA as a PWL of its edges, 1 ps each as the pulse's,
    PHR as the PWL of phi_ref, REFON) and (t_dist, t_from, phi_move): the disturbance's start,
    the time its recovery is read from (its end; REF's return for ref_stop) and the phase
    move (reference cycles) that the rings need not follow (half a cycle is four output cycles,
    a whole number of the main ring's lock periods)."""
    points = phase_points(case, tstop, fref)
    edges = ref_transitions(points, tstop, fref)
    t_k, t_e = disturb_times(case, fref)
    refon = "VREFON REFON 0 DC 1"
    if case == "ref_stop":
        t_s = next(t for t, lv in edges if lv == 0 and t > t_k)
        t_r = next(t for t, lv in edges if lv == 1 and t >= t_s + T_STOP)
        edges = [(t, lv) for t, lv in edges if not t_s < t < t_r]
        refon = f"VREFON REFON 0 {pwl([(0, 1), (t_s, 1), (t_s + 100e-12, 0), (t_r, 0), (t_r + 100e-12, 1)])}"
        t_e = t_r
    lines = reference_lines(edges, points, refon)
    move = {"ref_late": -0.5, "ref_early": 0.5}.get(case, 0.0)
    return lines, (t_k, t_e, move), points


def reference_lines(edges, points, refon="VREFON REFON 0 DC 1"):
    """REF's lines: REFA as a PWL of its level changes [(t, level), ...] (1 ps edges, as the
    pulse's), PHR as the PWL of phi_ref's points, and the REFON line."""
    wave = [(0.0, 0.0)]
    level = 0
    for t, lv in edges:
        if lv == level:
            raise MeasureError(f"REF's edges do not alternate at {t:.6g} s")
        wave += [(t, level), (t + 1e-12, lv)]
        level = lv
    chunks = [wave[k:k + 8] for k in range(0, len(wave), 8)]
    lines = ["VREF REFA 0 PWL(" + " ".join(f"{t:.12e} {v}" for t, v in chunks[0])]
    lines += ["+ " + " ".join(f"{t:.12e} {v}" for t, v in c) for c in chunks[1:]]
    lines[-1] += ")"
    lines += [f"VPHR PHR 0 PWL(" + " ".join(f"{t:.12e} {v:.9g}" for t, v in points) + ")", refon]
    return lines


def phase_rate(points, t):
    """d(phi_ref)/dt (Hz) at the times t of PWL points (the slope of the piece each time lies in)."""
    tp = np.array([q[0] for q in points])
    vp = np.array([q[1] for q in points])
    slope = np.diff(vp) / np.maximum(np.diff(tp), 1e-30)
    k = np.clip(np.searchsorted(tp, t, side="right") - 1, 0, slope.size - 1)
    return slope[k]


def disturb_deck(folder, p, vdd, case, band, code, sim=ICARUS_SIM):
    """The deck of one disturbance run: from lock (the rings at their lock phases, VCTRL and
    C1 at the tuning search's VCTRL, the main ring at DISTURB_MOFF[case]; the logic from reset
    with `band` and the trim `code` on override, override_writes), no standby, the
    disturbance from T_DIST on, T_RECOVER of record after its end. Returns (name, deck,
    (t_dist, t_from, phi_move), phi points)."""
    t_ref = 1.0 / FREF
    tstop = T_DIST + t_ref + (T_STOP if case == "ref_stop" else 0.0) + T_RECOVER
    reference, times, points = reference_wave(case, tstop)
    ic = {"THR": replica_lock_theta(p), "THM": 0.0, "VCTRL": p["vctrl"], "VC1": p["vctrl"]}
    name = f"model_{case}"
    need_iq(p)
    controls = logic_controls(standby=None, sim=sim, writes=override_writes(band, code))
    deck = write_deck(folder, name, p, vdd, controls, ic, tstop, moff=DISTURB_MOFF[case],
                      reference=reference, trim_step=need_trim_step(p),
                      wake=(need_wake(p)[0], None))
    return name, deck, times, points


def disturb_figures(run, p, vdd, case, times, points):
    """The figures of one disturbance run, {name: value}: recover_<case>_us (from the
    disturbance's end, REF's return for ref_stop, until both rings stay within LOCK_DEG of
    their lock points, HOLD_US held; not given where the record does not settle: its best
    reading is printed), locked_fell_<case> (1 where `locked` fell after the disturbance's
    start, 0 where it stayed high) and slip_<case>_deg (the main ring's net move against its
    lock point, its phase against REF's actual grid, from 10 ns before the disturbance to the
    end of the record, output degrees: near 0 where it came back to the lock point it held
    against REF's edges, near a multiple of 180 where it slipped lock points; a move of REF by
    half a reference cycle is four output cycles, a whole number of lock periods, so the lock
    point that a ring keeps through it is the one it held)."""
    t_d, t_from, move = times
    t = run["t"]
    main = lock_range_ok(p)
    tag = case
    rate = phase_rate(points, t)
    out = {}
    pre, why_pre = lock_time_or_best(run, p, T_RST, t_d - 1e-9, main, rate)
    code = trim_code(run, vdd, t_d)
    if pre is None:
        print(f"model: {case}: not locked before the disturbance at {t_d * 1e6:.3f} us ({why_pre}); "
              f"trim {code}", flush=True)
    rec, why = lock_time_or_best(run, p, t_from, t[-1], main, rate)
    sel_before = (t >= t_d - 20e-9) & (t < t_d)
    locked_before = bool(np.all(run["locked"][sel_before] > 0.5)) if np.any(sel_before) else False
    after = t >= t_d
    low = np.nonzero(run["locked"][after] < 0.5)[0]
    fell = locked_before and low.size > 0
    if fell:
        t_fell = t[after][low[0]]
        back = np.nonzero((t > t_fell) & (run["locked"] > 0.5))[0]
        text_l = (f"locked fell {(t_fell - t_d) * 1e6:.3f} us after the disturbance's start"
                  + (f", high again {(t[back[0]] - t_d) * 1e6:.3f} us after it" if back.size
                     else ", not high again by the end"))
    elif locked_before:
        text_l = "locked stayed high"
    else:
        text_l = "locked was low before the disturbance"
    # the main ring's unwrapped error against its lock point, against REF's actual grid
    e_m = run["thm"] - main_lock_theta(run["dfm"] - N_DIV * rate * 1e-6, p)
    k0 = int(np.searchsorted(t, t_d - 10e-9))
    slip = 360.0 * (e_m[-1] - e_m[k0])
    if rec is not None:
        out[f"recover_{tag}_us"] = rec * 1e6
        text_r = f"recovered {rec * 1e6:.3f} us after {'REF returned' if case == 'ref_stop' else 'the disturbance'}"
    else:
        text_r = f"best reading: {why}"
    out[f"locked_fell_{tag}"] = 1.0 if fell else 0.0
    out[f"slip_{tag}_deg"] = slip
    print(f"model: {case}: MOFF {DISTURB_MOFF[case] * 100:+.1f} %, trim {code}, REF moved by "
          f"{N_DIV * move:+g} output cycles, {text_r}; {text_l}; main ring's net move against its "
          f"lock point {slip:+.1f} output degrees ({slip / 180.0:+.2f} lock periods)", flush=True)
    return out


# --- short standbys from lock ---------------------------------------------------------

def short_lengths(fref=FREF):
    """The short standbys' lengths (s): SHORT_CYCLES reference cycles."""
    return [c / fref for c in SHORT_CYCLES]


def short_deck(folder, p, vdd, length, k_start, band, code, moff, sim=ICARUS_SIM):
    """The deck of one short standby: from lock as the disturbances (the rings at their lock
    phases, VCTRL and C1 at the tuning search's VCTRL, the main ring at moff, the logic from
    reset with `band` and the trim `code` on override; INJ_EN rises at about 3.5 us), standby
    from T_SBS for `length` (s), T_AFTER of record after it; the rings restart at the pair
    SHORT_STARTS[k_start] (F_OFF moves them there during standby); the bias cell's cold wake
    after reset and its wake after a standby of that length (need_wake). Returns (name, deck)."""
    u_r, m_r = SHORT_STARTS[k_start]
    f_off = (-(u_r * N_DIV) / length, -(m_r / 360.0) / length)
    ic = {"THR": replica_lock_theta(p), "THM": 0.0, "VCTRL": p["vctrl"], "VC1": p["vctrl"]}
    name = f"model_short_{wake_key(length)}ns_r{k_start}"
    need_iq(p)
    cold, after = need_wake(p, length)
    controls = logic_controls(standby=(T_SBS, length), sim=sim, writes=override_writes(band, code))
    deck = write_deck(folder, name, p, vdd, controls, ic, T_SBS + length + T_AFTER, f_off, moff=moff,
                      trim_step=need_trim_step(p), wake=(cold, after))
    return name, deck


def en_low_time(run, t0, t1):
    """How long EN was low (s) inside [t0, t1] of a record."""
    t = run["t"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("en_low_time: the window holds fewer than two samples")
    low = (run["en"][sel] < 0.5).astype(float)
    return float(np.trapezoid(low, t[sel]))


def short_figures(run, p, name, length, k_start):
    """(relock time (s, from the standby's end) or None, the line that says it): the rings
    must be locked before the standby (both within LOCK_DEG from some time after reset to
    1 ns before it), and EN must have gone low in it."""
    main = lock_range_ok(p)
    t_end = T_SBS + length + T_AFTER
    pre, why_pre = lock_time_or_best(run, p, T_RST, T_SBS - 1e-9, main)
    low = en_low_time(run, T_SBS, T_SBS + length + 20.0 / FREF)
    head = (f"model: {name}: standby {length * 1e9:.1f} ns ({length * FREF:.0f} REF cycles; EN low "
            f"{low * 1e9:.1f} ns), restart at {SHORT_STARTS[k_start]}")
    if pre is None:
        return None, f"{head}: not locked before the standby ({why_pre})"
    if not low > 0:
        return None, f"{head}: EN did not go low"
    rel, why = lock_time_or_best(run, p, T_SBS + length, t_end, main)
    if rel is None:
        return None, f"{head}: relock {why}"
    return rel, f"{head}: relock {rel * 1e6:.3f} us"


def run_models(folder, decks, parallel=4):
    """Run [(name, deck), ...], at most `parallel` ngspice processes at a time (behavioural
    runs, one thread each; a run starts as soon as one ends); returns {name: record}. Each
    run's CPU seconds end its log NAME.log and are printed."""
    from concurrent.futures import ThreadPoolExecutor

    def one(name, deck):
        data = os.path.join(folder, f"{name}.out.dat")
        text = open(deck).read().replace("wrdata model.dat", f"wrdata {name}.out.dat")
        with open(deck, "w") as handle:
            handle.write(text)
        if os.path.exists(data):
            os.remove(data)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
            rc, cpu_s = wait_cpu(proc)
            log.write(f"\ncpu seconds of this run (ngspice, user + system): {cpu_s:.2f}\n")
        text = open(log.name, errors="replace").read()
        bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
        if rc != 0 or bad or not os.path.isfile(data):
            raise MeasureError(f"ngspice failed on {name}.sp (exit {rc}): {bad[:2]}; see {log.name}")
        print(f"model: {name} took {cpu_s:.1f} CPU seconds", flush=True)
        return read_columns(data, COLUMNS)

    decks = list(decks)
    with ThreadPoolExecutor(max(1, min(parallel, len(decks) or 1))) as pool:
        futures = [(name, pool.submit(one, name, deck)) for name, deck in decks]
    return {name: future.result() for name, future in futures}


def bench_relock(folder, p, vdd):
    """Relock from standby with the bench's sequence (no logic): VCTRL and the band kept, the
    rings restart at each pair of starting phases.  Returns {run: lock time (s)}."""
    t_inj = INJ_AFTER_CYCLES / FREF
    band = p["band"]
    controls = ["VEN EN 0 DC 1", "VCPEN CPEN 0 DC 1",
                f"VINJ INJ 0 {pwl([(0, 0), (t_inj, 0), (t_inj + 100e-12, 1)])}", "VLFPRE LFPRE 0 DC 0"]
    controls += [f"VB{k} B{k} 0 DC {vdd * ((band >> k) & 1)}" for k in range(4)]
    controls += trim_sources(vdd)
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

STEP_RAMP = 40e-12          # REF's phase move in the step run takes this long (s)


def step_controls(p, vdd):
    """Controls of the step run: EN, CP_EN and INJ_EN high, LF_PRE low, the band of the tuning
    search, the main ring's trim at TRIM_MID."""
    controls = ["VEN EN 0 DC 1", "VCPEN CPEN 0 DC 1", "VINJ INJ 0 DC 1", "VLFPRE LFPRE 0 DC 0"]
    controls += [f"VB{k} B{k} 0 DC {vdd * ((p['band'] >> k) & 1)}" for k in range(4)]
    controls += trim_sources(vdd)
    return controls


def step_reference(t_move, step, tstop, fref=FREF):
    """REF's lines of the step run: REF's phase phi_ref rises by step / N reference cycles
    (REF `step` output cycles earlier) over STEP_RAMP from t_move; REF's edges from that phase
    (ref_transitions), PHR the same ramp. Returns (lines, phi points)."""
    points = [(0.0, 0.0), (t_move, 0.0), (t_move + STEP_RAMP, step / N_DIV), (tstop, step / N_DIV)]
    return reference_lines(ref_transitions(points, tstop, fref), points), points


def step_run(folder, p, vdd, k_step, step, window_cycles, name="model_step"):
    """The model's reference phase step of `step` output cycles (REF earlier) at REF's rising
    edge k_step, read for window_cycles reference cycles after it.

    Start at lock: the replica at replica_lock_theta + N (modulo 2N), the main ring at its Adler lock point
    for a free-running offset of zero (THETA0, whatever the two strengths: in the model both
    rings share f_free, so once the replica holds N x REF the main ring's offset is zero),
    VCTRL and C1 at the VCTRL of the tuning search, where f_free is N x REF.

    The step: REF's phase phi_ref (node PHR) rises by step / N over STEP_RAMP, a quarter of a
    reference cycle before REF's edge k_step less the divider delay, where REF is low, so
    that edge k_step and every later one come `step` output cycles earlier (step_reference).
    The rings' phases are held against REF's actual grid: each theta falls by `step` there,
    the rings themselves (and FB, MFB) do not move; PFD and injection see REF's move from
    edge k_step on. Returns (record, t_move): thr and thm against REF's moved grid after the
    step, as the comparison reads them."""
    t_ref = 1.0 / FREF
    t_move = TREF0 + k_step * t_ref - 0.25 * t_ref - p["div_delay"]
    # the replica's lock phase taken modulo 2N (one more N): the model's PFD memory then starts
    # on its own side of lock, whichever sign the pump's zero-offset charge has (modulo N, a
    # negative charge put it on the DN side, and DN pulled VCTRL off lock before the step:
    # failure note 240)
    ic = {"THR": replica_lock_theta(p) + N_DIV, "THM": 0.0, "VCTRL": p["vctrl"], "VC1": p["vctrl"]}
    tstop = TREF0 + (k_step + window_cycles + 1) * t_ref
    reference, _ = step_reference(t_move, step, tstop)
    deck = write_deck(folder, name, p, vdd, step_controls(p, vdd), ic, tstop, reference=reference)
    run = run_model(folder, name, deck)
    # the move must be the step: theta either side of it, 1 ns out (in lock the loop moves
    # the replica by well under 1e-3 output cycles in 2 ns; the main ring's injection may
    # move it by up to its two strengths times 2 ns)
    f_nom = N_DIV * FREF
    k_sum = (p["inj"][0] + p["inj"][1]) / 100.0 * f_nom
    for ring, slack in (("thr", 0.0), ("thm", k_sum * 2e-9)):
        before = float(np.interp(t_move - 1e-9, run["t"], run[ring]))
        after = float(np.interp(t_move + 1e-9, run["t"], run[ring]))
        if abs((before - after) - step) > 0.02 * step + slack:
            raise MeasureError(f"{name}: the model's {ring} moved by {before - after:.4f} output "
                               f"cycles in the step, not {step:.4f}")
    return run, t_move


def cold_choice(run, vdd, t_at=T_SB_ON - 1e-9):
    """(band, trim code) on the logic's outputs at t_at, the cold lock's end in a logic run,
    or None where INJ_EN had not risen by then (no trim chosen)."""
    if np.max(run["inj"][run["t"] < t_at]) < 0.5:
        return None
    k = min(int(np.searchsorted(run["t"], t_at)), run["t"].size - 1)
    band = sum(int(run[f"b{b}"][k] > 0.5 * vdd) << b for b in range(4))
    return band, trim_code(run, vdd, t_at)


def run_all(folder, corner, vdd, p):
    """Figures of bench `model`: with the logic when rtl/ugari_ctrl.sv is there (relock_us and
    cold_lock_us, the worst over LOGIC_STARTS with the main ring at LOGIC_MOFF; then, at
    DISTURB_CORNERS, each disturbance's figures, disturb_figures, each run from lock with the
    band and trim code of the cold lock of DISTURB_FROM), else the bench-sequenced relock
    alone (bench_relock_us; relock_us and cold_lock_us need the logic and are not printed).
    Where a logic run's cold lock or relock does not settle, the disturbances' figures are
    printed and MeasureError is raised (relock_us and cold_lock_us are not printed)."""
    compile_ring(folder)
    out = {}
    if logic_sources() is None:
        print("model: rtl/ugari_ctrl.sv is not there: relock with the bench's sequence only")
        name, t = blocks.worst(bench_relock(folder, p, vdd))
        out["bench_relock_us"] = t * 1e6
        return out
    sim, built = compile_logic(folder)
    print(f"model: the logic for d_cosim: {os.path.basename(built)}", flush=True)
    colds, relocks, unsettled, chosen = {}, {}, [], {}
    tags = [f"s{k}" for k in range(len(LOGIC_STARTS))]
    decks = [logic_deck(folder, p, vdd, starts, tag, LOGIC_MOFF[k], sim)
             for k, (starts, tag) in enumerate(zip(LOGIC_STARTS, tags))]
    runs = run_models(folder, decks)
    for (name, _), starts, moff, tag in zip(decks, LOGIC_STARTS, LOGIC_MOFF, tags):
        cold, relock, band, _ = logic_figures(runs[name], p, vdd, name, starts, moff)
        chosen[tag] = cold_choice(runs[name], vdd)
        if band != p["band"]:
            print(f"model: the logic chose band {band}; the tuning search's band is {p['band']}")
        if cold is None or relock is None:
            unsettled.append(name)
            continue
        colds[name], relocks[name] = cold, relock
    # the quadrature searches of the same runs (the model's I/Q detector; no row reads them)
    figures = quad_figures([quad_reading(runs[name], name) for name, _ in decks], need_iq(p))
    if corner in DISTURB_CORNERS:
        disturbs = {}
        for case in DISTURB_CASES:
            tag = DISTURB_FROM[DISTURB_MOFF[case]]
            if chosen[tag] is None:
                print(f"model: {case} not run: the cold lock of model_logic_{tag} chose no trim "
                      "(INJ_EN never rose)", flush=True)
                unsettled.append(f"{case} (no band and trim from model_logic_{tag})")
                continue
            band, code = chosen[tag]
            print(f"model: {case} from lock: band {band} and trim {code} on override (the cold "
                  f"lock of model_logic_{tag}, MOFF {DISTURB_MOFF[case] * 100:+.0f} %)", flush=True)
            disturbs[case] = disturb_deck(folder, p, vdd, case, band, code, sim)
        druns = run_models(folder, [(d[0], d[1]) for d in disturbs.values()])
        for case, (name, _, times, points) in disturbs.items():
            figures.update(disturb_figures(druns[name], p, vdd, case, times, points))
    else:
        print(f"model: the disturbances of REF are not run at {corner} (they run at "
              f"{', '.join(DISTURB_CORNERS)} only)", flush=True)
    # the short standbys, each from lock with the band and trim code of a cold lock above
    # (restart pair 0 with MOFF +2 %, pair 1 with -2 %)
    shorts, short_times, short_missing = [], {}, []
    for length in short_lengths():
        for k_start, moff in enumerate((+0.02, -0.02)):
            tag = DISTURB_FROM[moff]
            if chosen[tag] is None:
                short_missing.append(f"{length * 1e9:.0f} ns (no band and trim from model_logic_{tag})")
                continue
            band, code = chosen[tag]
            shorts.append((length, k_start) + short_deck(folder, p, vdd, length, k_start, band, code, moff, sim))
    sruns = run_models(folder, [(name, deck) for _, _, name, deck in shorts])
    for length, k_start, name, _ in shorts:
        rel, line = short_figures(sruns[name], p, name, length, k_start)
        print(line, flush=True)
        if rel is None:
            short_missing.append(name)
        else:
            short_times[name] = rel
    if short_missing or not short_times:
        print(f"model: relock_short_us is not printed: no relock in {', '.join(short_missing) or 'any run'}",
              flush=True)
    elif lock_range_ok(p):
        name_s, t_short = blocks.worst(short_times)
        print(f"model: worst relock after a short standby in run {name_s}", flush=True)
        figures["relock_short_us"] = t_short * 1e6
    if unsettled:
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)
        raise MeasureError(f"the cold lock or the relock did not settle in {', '.join(unsettled)}: "
                           "relock_us and cold_lock_us are not printed")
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
    out.update(figures)
    return out
