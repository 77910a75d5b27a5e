#!/usr/bin/env python3
"""Command of the signoff benches `model`, `loopgain` and `bands`: the blocks measured at the
corner, then the behavioural loop model (model/) run with those parameters. benches/loop.py
(bench `loop`) makes the same block measurements through this module's functions.

Usage (through signoff, which sets $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_DIR,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST):  python3 benches/model.py model|loopgain|bands

The one argument names the bench. `model`: block measurements, then the model's relock and
cold-lock runs. `loopgain`: steps 1-3 alone (tuning points with the 640 MHz point, the
own pump deck at each frequency's band, the filter) and the loop's bandwidth and phase
margin from them, for the rows that judge the loop's design; no model run. `bands`: the
tuning points' first search alone (every band code at mid-range VCTRL), for the row on the
order of the bands.

Block measurements, each a short transistor-level run of the leaf cells at this corner, in
$SIGNOFF_DIR (every parameter of the model comes from these runs; nothing is carried over).
Each block is measured once in a bench, each run on one thread and writing data files of its
own: the pulse and the divider beside step 1, then steps 2 (and 8 after it, bench `model`), 3
(and 7 after it, bench `model`) and 6 side by side (ugari_meas.spice.side_by_side), at most four
ngspice runs at once (the loop bench starts step 2 itself, beside its first open-loop run, and
after_tuning takes it from there):
1. tuning points (benches/loop_search.sp through benches/loop.py's search: ugari_rings, both
   rings with their tap loads as in ugari_core and the bias cell, the replica read): every band
   at mid-range VCTRL, then five VCTRL points in
   the band nearest 800 MHz and (loopgain only) in the band nearest 640 MHz, 24 ns each, each
   set after one extra segment at its first point; the VCTRL of each target and K_VCO there
   (ugari_meas.presets);
2. the charge pump at the 800 MHz band and VCTRL: for the model, the own pump deck
   (ugari_bias + ugari_pfd + ugari_cp into a source at that VCTRL; REF from a source through
   50 ohm, FB from a source whose edges are set per cycle at -60..+60 ps from REF) gives the
   charge at zero offset, the PFD's reset overlap (UP's width at zero offset) and its
   least-squares I_CP (the model's and the loop rows'); for the loopgain bench the same deck
   is run again at the 640 MHz band
   and VCTRL when that band differs (the pump's current follows the band). The pump-gain
   bench (ugari_meas.pump.run_cp_gain, benches/cp_gain.sp: three pump and filter slices, 3.4
   times the own deck's CPU time at tt_025C_1v80) is no longer run here: the own deck's I_CP
   was within 0.4 % of it at tt, ss and ff in the CI run of 5b72426 (schematic);
3. the loop filter (ugari_lf at the lock point): R, C1, C2 from its admittance at 1 kHz and
   1 GHz with LF_PRE low; the preset voltage (operating point, LF_PRE high, VCTRL open) and
   the preset's resistance (admittance at 1 kHz with LF_PRE high);
4. the pulse (ugari_pulse driven by REF from a source through 50 ohm, INJ_EN high, loading a
   ugari_injsw): its width and its delay from REF;
5. the divider (ugari_div8 clocked by a ugari_buf driven by an 800 MHz differential sine, FB
   loading a ugari_pfd and 5 fF): the delay of FB's rising edge from the clock edge that
   launched it;
6. the injection lock range: benches/injection.py's Bench at the 800 MHz band and VCTRL (one
   run of the main ring with its loads: a free run for f_free, then REF ramped out of the lock
   range on each side in turn, the range from the extremes of each pulse's phase correction,
   ugari_meas.injection); without that bench it is reported as not
   measured, no figure is printed for it, and the model's lock figures, which need it, are not
   printed (the bench fails). A range that is empty on one side leaves the main ring without a
   lock point there: the model then prints the replica's lock times (replica_relock_us,
   replica_cold_lock_us) and not relock_us or cold_lock_us, and the bench fails;
7. (bench `model` only, after step 3 in its thread, beside steps 2 and 6) the trim's step: the search deck
   (benches/loop_search.sp, the ring pair as in step 1) at the 800 MHz band and VCTRL with the
   main ring's trim inputs MT0..MT6 driven through 1 kohm, one transient in segments of
   VCTRL_SEG_NS at codes 64 (start-up, dropped), 48, 64 and 80, the main ring read over each
   segment's last VCTRL_READ_NS: trim_step = (f_80 - f_48) / (32 f_64), the relative
   frequency step a code around code 64, the replica's fixed code (48 and 80 are whole segments of
   ugari_sink's segmented trim, so no binary bit's error enters), the model's TSTEP;
8. (bench `model` only, after step 2 in its thread) the I/Q errors, the model's I/Q detector
   (iq_deck): benches/quadrature.sp's circuit (the ring pair with its tap loads, the pulse
   with injection on, the I, Q and dummy buffers, ugari_iqdet, the comparators with IQ_CLK
   low, the four ugari_qtrim, as in ugari_core) at the 800 MHz band and VCTRL with REF at
   100 MHz, the logic's lines replaced by sources of Q's and QB's codes: one transient of
   IQ_SEG_NS segments at IQ_CODES (20, 12, 16), the rings started from the operating point,
   each segment read over its last IQ_READ_REF REF periods (ugari_meas.quadrature.iq_error,
   rising edges: Q's error I to Q, QB's IB to QB): e0 = the error at code 16, step = the
   least-squares slope a code (iq_params_from), for Q and for QB;
9. (bench `model` only, after step 6 in its thread) the bias cell's wake (wake_profiles): one
   deck for each standby length of the model's runs and one for the cold wake, each ugari_bias
   at the 800 MHz band and VCTRL with both rings' sinks on VBNR and the charge pump on CPB (its
   UP and DN pulsed in turn into a source at VCTRL), EN from a source through 1 kohm, low for
   the standby: the sinks' current deficit and the pump's up and down currents against their
   steady values after EN rises (ugari_meas.wake), and the sink current's slope with VCTRL;
   the model's DF_W, C_UP and C_DN (model/README.md, the bias cell's wake).

Model runs (model/ugari_model.sp written with these parameters, model/ring_phase.va compiled
by openvaf and the logic by Verilator into $SIGNOFF_DIR; the model's PFD and pump in the phase
domain, its time step at most 1 ns): four runs with the logic (cold lock with the trim search
of a main ring MOFF +-2 % off, standby, relock), four at a time, then five disturbances of REF
and ten short standbys (five lengths, two restart phases), each from lock with the band and
trim code of a cold lock above on the logic's override registers; every run with the bias
cell's wake after each rise of EN; see model/README.md.

Figures (`name = value`): the measured parameters, bw_mhz and pm_deg (model/loop_design.py's
bw_pm with the measured K_VCO and I_CP at 800 MHz and the filter's measured R, C1, C2),
bw_640_mhz and pm_640_deg (loopgain: K_VCO and I_CP at 640 MHz, icp_640_ua), inj_low_pct,
inj_high_pct, trim_step_pct (step 7, percent a code), model_iq_e0_deg, model_iq_step_deg,
model_iqb_e0_deg and model_iqb_step_deg (step 8), wake_<L>_sink_1pct_ns and
wake_<L>_sink_0p2pct_ns (step 9: when the sinks' current stays within 1 and 0.2 % after the wake
that follows a standby of L ns, or the cold wake), wake_sink_rel_per_v and wake_alpha,
relock_us and cold_lock_us (the worst of the model's runs with the logic, model/model_run.py),
relock_short_us (the worst relock after the short standbys), the quadrature searches of those runs with
the model's detector (model_qtrim_code, model_qbtrim_code, model_qtrim_limit,
model_qcal_done, model_qcal_us: model/model_run.py quad_figures; no row reads them, nor the
four detector parameters), the disturbances' recover_<case>_us,
locked_fell_<case> and slip_<case>_deg (model/model_run.py disturb_figures; no row judges
them), the bands' frequencies and step_min_pct (bands), block_minutes,
sim_minutes and cpu_minutes (the CPU minutes of the bench's command and every run it waited
for); each step's minutes on a line of its own ("model: the pulse took ... minutes").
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
from ugari_meas import blocks, levels, presets, reference, spice  # noqa: E402
from ugari_meas.script import load_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import crossings  # noqa: E402
import loop_design  # noqa: E402


LOOP = load_bench("loop", missing_ok=True)   # its search decks and ngspice runner

# Hz: the 800 MHz case (100 MHz, the top of the reference range), or the reference that
# signoff's parameter fref_mhz sets (ugari_meas.reference: `--at fref_mhz=80`, the 640 MHz case)
FREF = reference.fref_hz()
FREF_640 = 80e6                    # Hz, the 640 MHz case
N_DIV = 8
F_TARGET = N_DIV * FREF
F_LOW = N_DIV * FREF_640
BANDS = 16
VCTRL_STEPS_V = (-0.24, -0.12, 0.0, 0.12, 0.24)   # around vdd/2
# VCTRL search segments: at ff_n40C_1v89 the same band and VCTRL read 735 MHz after the
# start-up and 773 MHz after a step down with 16 ns segments (failure note 101)
VCTRL_SEG_NS, VCTRL_READ_NS = 24.0, 6.0
# pump deck: REF-FB offsets (ps) per reference cycle, each held two cycles; the second is read
PUMP_OFFSETS_PS = (0, 0, -60, -60, -30, -30, 0, 0, 30, 30, 60, 60, 30, 30, 0, 0)
PUMP_T0_NS = 5.0
# divider deck: clock frequency and swing of the differential sine into the buffer
DIV_F = F_TARGET
DIV_SWING_V = 0.4
DIV_NS, DIV_AFTER_NS = 40.0, 12.0
# pulse deck
PULSE_CYCLES, PULSE_AFTER_NS = 5, 15.0
# filter admittance frequencies
LF_F_LOW, LF_F_HIGH = 1e3, 1e9


def head(title, header, netlist, vdd):
    return [f"* {title} (written by benches/model.py)", f'.include "{header}"',
            f'.include "{netlist}"', f".param vdd={vdd}"]


def ngspice(folder, name, text, outputs):
    return LOOP.ngspice(folder, name, text, outputs)


# --- 1. tuning points ---------------------------------------------------------------------

def tuning(folder, corner, vdd, header, netlist, with_640=True):
    """The tuning points: every band at mid-range VCTRL, then the VCTRL points in the band
    nearest 800 MHz and, with_640, in the band nearest 640 MHz (the model and the loop bench
    work at 800 MHz and need only the first)."""
    mid = 0.5 * vdd
    f_bands = LOOP.search(folder, "model_band", corner, vdd, header, netlist,
                          [(b, mid) for b in range(BANDS)], LOOP.BAND_SEG_NS, LOOP.BAND_READ_NS)
    band = presets.choose_band(f_bands, F_TARGET)
    band_low = presets.choose_band(f_bands, F_LOW)
    v_points = [mid + dv for dv in VCTRL_STEPS_V]
    # each set starts with its first point held one segment more (read and dropped): the
    # ring's start-up settles there
    n = len(v_points)
    # the two bands' sets in decks of their own, side by side
    sets = {"model_vctrl": band}
    if with_640:
        sets["model_vctrl_640"] = band_low
    found = spice.side_by_side(
        [lambda name=name, b=b: LOOP.search(folder, name, corner, vdd, header, netlist,
                                            [(b, v_points[0])] + [(b, v) for v in v_points],
                                            VCTRL_SEG_NS, VCTRL_READ_NS)
         for name, b in sets.items()], workers=2)
    f_hi = found[0][1:n + 1]
    f_lo = found[1][1:n + 1] if with_640 else None
    band, f_hi = settled_band(folder, "model_vctrl_next", corner, vdd, header, netlist, band,
                              v_points, f_hi, F_TARGET)
    if with_640:
        band_low, f_lo = settled_band(folder, "model_vctrl_640_next", corner, vdd, header, netlist,
                                      band_low, v_points, f_lo, F_LOW)
    v_hi, k_hi = presets.vctrl_for(v_points, f_hi, F_TARGET)
    if not with_640:
        return dict(f_bands=np.asarray(f_bands), band=band, band_low=band_low, v_points=v_points,
                    f_hi=np.asarray(f_hi), f_lo=None, vctrl=v_hi, kvco=k_hi,
                    vctrl_low=None, kvco_low=None)
    try:
        v_lo, k_lo = presets.vctrl_for(v_points, f_lo, F_LOW)
    except MeasureError as error:
        # said, and left out: bw_640_mhz is then not printed (its row has no value and fails)
        print(f"model: the 640 MHz point is not reached in band {band_low}: {error}")
        v_lo, k_lo = None, None
    return dict(f_bands=np.asarray(f_bands), band=band, band_low=band_low, v_points=v_points,
                f_hi=np.asarray(f_hi), f_lo=np.asarray(f_lo), vctrl=v_hi, kvco=k_hi,
                vctrl_low=v_lo, kvco_low=k_lo)


def settled_band(folder, name, corner, vdd, header, netlist, band, v_points, f_points, target):
    """(band, its VCTRL points' frequencies) for the target: the band of the stepped search if
    its settled VCTRL points reach the target (presets.vctrl_for), else the next band towards it,
    read in one more deck. The stepped band search reads the pair a few per cent below its settled frequency
    (failure notes 191 and 208), so near the edge of a band it can pick a code whose VCTRL
    range misses the target; one step more is tried, and then the caller's reading fails."""
    f = np.asarray(f_points, dtype=float)
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise MeasureError(f"{name}: the VCTRL points of band {band} were not read")
    try:
        presets.vctrl_for(v_points, f, target)
        return band, f_points
    except MeasureError:
        pass
    step = -1 if target < f.min() else 1
    nxt = band + step
    if not 0 <= nxt < BANDS:
        return band, f_points
    print(f"model: {target / 1e6:.1f} MHz lies outside band {band}'s VCTRL points "
          f"({f.min() / 1e6:.1f}-{f.max() / 1e6:.1f} MHz); band {nxt} read as well")
    found = LOOP.search(folder, name, corner, vdd, header, netlist,
                        [(nxt, v_points[0])] + [(nxt, v) for v in v_points],
                        VCTRL_SEG_NS, VCTRL_READ_NS)
    return nxt, found[1:len(v_points) + 1]


# --- 2. charge pump -----------------------------------------------------------------------

def ports_of(netlist, cell):
    """The port names of a subcircuit in a netlist file (continuation lines joined)."""
    text = open(netlist).read().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    return [w for w in found.group(1).split() if "=" not in w]


def instance(netlist, cell, name, nets=None):
    """An instance line that connects each port of the cell to the net of the same name
    (VSS to 0), or to nets[port]."""
    nets = nets or {}
    ports = ports_of(netlist, cell)
    return f"{name} " + " ".join(nets.get(q, "0" if q == "VSS" else q) for q in ports) + f" {cell}"


def pump_deck(corner, vdd, header, netlist, vctrl, band, data="pump.dat"):
    tref = 1e9 / FREF
    n = len(PUMP_OFFSETS_PS)
    fb = ["0 0"]
    for k, off in enumerate(PUMP_OFFSETS_PS):
        t_up = PUMP_T0_NS + k * tref + off * 1e-3
        t_dn = t_up + 0.5 * tref
        fb += [f"{t_up:.4f}n 0", f"{t_up + 0.1:.4f}n {vdd}", f"{t_dn:.4f}n {vdd}", f"{t_dn + 0.1:.4f}n 0"]
    tstop = PUMP_T0_NS + (n + 0.5) * tref
    lines = head(f"Ugari model bench: PFD and charge pump at {corner}", header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VREFS REFS 0 PULSE(0 {vdd} {PUMP_T0_NS}n 100p 100p {tref / 2 - 0.1:.4f}n {tref}n)",
        "RREF REFS REF 50",
        "VFBS FBS 0 PWL(" + " ".join(fb) + ")",
        "RFB FBS FB 50",
        "VEN ENS 0 {vdd}", "REN ENS EN 1k",
        "VCPEN CPS 0 {vdd}", "RCPEN CPS CP_EN 1k",
        f"VVC VCTRL 0 {vctrl:.5f}",
        "XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias",
        "XPFD REF FB UP UPB DN DNB VDD 0 ugari_pfd",
        instance(netlist, "ugari_cp", "XCP"),
        *(f"VB{k} BAND{k} 0 {vdd * ((band >> k) & 1)}" for k in range(4)),
        ".options method=trap",
        f".tran 5p {tstop:.4f}n 0 5p",
        ".control", "set num_threads=1", "run",
        f"wrdata {data} v(REF) v(UP) v(DN) i(VVC)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def own_pump(folder, corner, vdd, header, netlist, vctrl, band, tag=""):
    """Effective I_CP (A), zero-offset charge (C) and PFD reset overlap (s) from the pump deck."""
    data = f"pump{tag}.dat"      # its own name: the pumps of the two bands run side by side
    run = ngspice(folder, f"model_pump{tag}", pump_deck(corner, vdd, header, netlist, vctrl, band, data),
                  {data: ["ref", "up", "dn", "i"]})[data]
    tref = 1.0 / FREF
    ref_edges = crossings(run["t"], run["ref"], 0.5 * vdd)
    if ref_edges.size < len(PUMP_OFFSETS_PS):
        raise MeasureError(f"the pump deck gave {ref_edges.size} REF edges, {len(PUMP_OFFSETS_PS)} expected")
    read = list(range(1, len(PUMP_OFFSETS_PS), 2))          # the second cycle of each pair
    starts = ref_edges[read] - 0.5 * tref
    # the source's current flows out of the pump into VVC: a positive charge raises VCTRL
    q = blocks.cycle_charges(run["t"], run["i"], starts, tref)
    offsets = np.array([PUMP_OFFSETS_PS[k] for k in read]) * 1e-12
    icp, q0 = blocks.pump_gain(offsets, q)
    if not icp > 0:
        raise MeasureError(f"the pump's charge falls with REF leading FB (slope {icp:.3g} A): "
                           "UP and DN swapped or the pump's sign is wrong")
    zero = [k for k in read if PUMP_OFFSETS_PS[k] == 0]
    overlap = np.mean([blocks.pulse_width(run["t"], run["up"], 0.5 * vdd,
                                          ref_edges[k] - 1e-9, ref_edges[k] + 1e-9, least=1)
                       for k in zero])
    return icp, q0, float(overlap)


def pump_gain(folder, corner, vdd, header, netlist, band, vctrl, tag=""):
    """(I_CP (A), the zero-offset charge (C), the PFD's reset overlap (s)) from the own pump
    deck at this band and VCTRL, measured once."""
    icp, q0, overlap = own_pump(folder, corner, vdd, header, netlist, vctrl, band, tag)
    print(f"model: I_CP{tag} from the own pump deck")
    return icp, q0, overlap


# --- 3. loop filter -----------------------------------------------------------------------

def filter_deck(corner, vdd, header, netlist, vctrl, preset):
    pre = vdd if preset else 0.0
    lines = head(f"Ugari model bench: loop filter at {corner}, LF_PRE {'high' if preset else 'low'}",
                 header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VPRE LF_PRE 0 {pre}",
        f"VVC VCS 0 {vctrl:.5f} AC 1",
        "VAM VCS VCTRL 0",
        "XLF VCTRL LF_PRE VDD 0 ugari_lf",
        ".control", "set num_threads=1",
        f"ac lin 1 {LF_F_LOW} {LF_F_LOW}",
        "wrdata lf_low.dat real(i(VAM)) imag(i(VAM))",
        f"ac lin 1 {LF_F_HIGH} {LF_F_HIGH}",
        "wrdata lf_high.dat real(i(VAM)) imag(i(VAM))",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def open_deck(corner, vdd, header, netlist):
    lines = head(f"Ugari model bench: loop filter preset voltage at {corner}", header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}", "VPRE LF_PRE 0 {vdd}", "RLEAK VCTRL 0 1e12",
        "XLF VCTRL LF_PRE VDD 0 ugari_lf",
        ".control", "set num_threads=1", "op",
        "let vpre = v(VCTRL)", "wrdata lf_op.dat vpre", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_filter(folder, corner, vdd, header, netlist, vctrl):
    out = {}
    for preset in (False, True):
        name = "model_lf_pre" if preset else "model_lf"
        # one-point ac files hold a single row: read them without read_columns' two-row rule
        run = ngspice_rows(folder, name, filter_deck(corner, vdd, header, netlist, vctrl, preset),
                           ["lf_low.dat", "lf_high.dat"], 4)
        # i(VAM) flows from the source into the filter: Y = i / 1 V
        y_low = complex(run["lf_low.dat"][1], run["lf_low.dat"][3])
        y_high = complex(run["lf_high.dat"][1], run["lf_high.dat"][3])
        out[preset] = (y_low, y_high)
    r, c1, c2 = blocks.filter_values(LF_F_LOW, out[False][0], LF_F_HIGH, out[False][1])
    g_pre = out[True][0].real
    if not g_pre > 0:
        raise MeasureError("the filter's preset path shows no conductance with LF_PRE high")
    op = ngspice_rows(folder, "model_lf_op", open_deck(corner, vdd, header, netlist), ["lf_op.dat"], 2)
    return dict(r=r, c1=c1, c2=c2, r_pre=1.0 / g_pre, v_pre=float(op["lf_op.dat"][1]))


def ngspice_rows(folder, name, text, files, width):
    """Run a deck whose wrdata files each hold one row of `width` numbers
    (ugari_meas.spice.run_deck; each file kept as NAME.FILE)."""
    kept = spice.run_deck(folder, name, text, files)
    out = {}
    for f in files:
        words = open(kept[f]).read().split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"{kept[f]}: not numbers") from None
        if len(values) != width or not np.all(np.isfinite(values)):
            raise MeasureError(f"{kept[f]}: {len(values)} numbers, expected {width} finite ones")
        out[f] = values
    return out


# --- 4. pulse -----------------------------------------------------------------------------

def pulse_deck(corner, vdd, header, netlist, c_wire=0.0):
    tref = 1e9 / FREF
    tstop = 2.0 + PULSE_CYCLES * tref
    lines = head(f"Ugari model bench: injection pulse at {corner}", header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VREFS REFS 0 PULSE(0 {vdd} 2n 100p 100p {tref / 2 - 0.1:.4f}n {tref}n)",
        "RREF REFS REF 50",
        "VIE IES 0 {vdd}", "RIE IES INJ_EN 1k",
        "VMID MID 0 {vdd/2}",
        "XPUL REF INJ_EN PULSE VDD 0 ugari_pulse",
        "XSW MID MID PULSE VDD 0 ugari_injsw",
        f"CWP PULSE 0 {c_wire * 1e15:.3f}f",
        ".options method=trap",
        f".tran 2p {tstop:.4f}n 0 2p",
        ".control", "set num_threads=1", "run",
        "wrdata pulse.dat v(REF) v(PULSE)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse(folder, corner, vdd, header, netlist):
    # the pulse into one switch's gate: the drawn block's flat extraction holds no ugari_injsw of
    # its own, so that load is the switch's schematic netlist (ugari_meas.levels.with_leaves)
    # and the drawn PULSE net's wire, the extraction's capacitance on it (none in the schematic)
    c_wire = levels.net_capacitance(netlist, "ugari_rings", "PULSE")
    netlist = levels.with_leaves(netlist, ["ugari_injsw"], folder)
    run = ngspice(folder, "model_pulse", pulse_deck(corner, vdd, header, netlist, c_wire),
                  {"pulse.dat": ["ref", "pulse"]})["pulse.dat"]
    t0 = PULSE_AFTER_NS * 1e-9
    width = blocks.pulse_width(run["t"], run["pulse"], 0.5 * vdd, t0=t0)
    delay = blocks.divider_delay(run["t"], run["ref"], run["pulse"], 0.5 * vdd, t0=t0)
    return width, delay


# --- 5. divider ---------------------------------------------------------------------------

def divider_deck(corner, vdd, header, netlist):
    a = DIV_SWING_V
    lines = head(f"Ugari model bench: divider at {corner}", header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VP INP 0 SIN({vdd / 2} {a} {DIV_F:.6g} 0 0 0)",
        f"VN INN 0 SIN({vdd / 2} {-a} {DIV_F:.6g} 0 0 0)",
        "XB INP INN CLK CLKB XB_YA XB_YB VDD VDD 0 ugari_buf",
        "XDIV CLK FB VDD 0 ugari_div8",
        "XPFD 0 FB UP UPB DN DNB VDD 0 ugari_pfd",
        "CFB FB 0 5f",
        ".options method=trap",
        f".tran 10p {DIV_NS}n 0 10p",
        ".control", "set num_threads=1", "run",
        "wrdata div.dat v(CLK) v(FB)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider(folder, corner, vdd, header, netlist):
    run = ngspice(folder, "model_div", divider_deck(corner, vdd, header, netlist),
                  {"div.dat": ["clk", "fb"]})["div.dat"]
    fb = crossings(run["t"], run["fb"], 0.5 * vdd)
    fb = fb[fb > DIV_AFTER_NS * 1e-9]
    if fb.size >= 2:
        ratio = np.mean(np.diff(fb)) * DIV_F
        if abs(ratio - N_DIV) > 0.05:
            raise MeasureError(f"the divider divides by {ratio:.2f}, not {N_DIV}")
    return blocks.divider_delay(run["t"], run["clk"], run["fb"], 0.5 * vdd, t0=DIV_AFTER_NS * 1e-9)


# --- 6. injection lock range --------------------------------------------------------------

def lock_range(folder, corner, vdd, header, netlist, band, vctrl):
    """(inj_low_pct, inj_high_pct, f_free) at the 800 MHz preset from benches/injection.py's
    measurement (its Bench.lock_range: one run of the main ring with its loads at this band and
    VCTRL, free-running first (f_free), then injected while REF's frequency is ramped across
    the lock range; the range from the two extremes of the pulses' phase correction,
    ugari_meas.injection), or None when that bench is not there.  inj_low_pct: REF x 8 below
    the free-running ring (the ring is pulled down); inj_high_pct: above."""
    bench_module = load_bench("injection", missing_ok=True)
    cls = getattr(bench_module, "Bench", None) if bench_module is not None else None
    if cls is None or not hasattr(cls, "lock_range"):
        return None
    bench = cls(folder, header, netlist, corner, vdd, log=lambda s: print(s, flush=True))
    got = bench.lock_range(f"inj_lock_{F_TARGET / 1e6:.0f}", band, vctrl, F_TARGET)
    return float(got["inj_low_pct"]), float(got["inj_high_pct"]), float(got["f_free"])


# --- 7. the trim's step ---------------------------------------------------------------------

TRIM_CODES = (64, 48, 64, 80)      # the first segment is the ring's start-up, read and dropped
# the search deck's seven sources of the main ring's trim at code 64 (benches/loop_search.sp)
TRIM_SOURCES = [f"VMT{k} MT{k} 0 {{vdd}}" if k == 6 else f"VMT{k} MT{k} 0 0" for k in range(7)]


def trim_step_from(codes, freqs, mid=64):
    """The relative frequency step a code (1/code) from readings at codes below and above
    `mid` and at `mid`: (f_hi - f_lo) / ((c_hi - c_lo) f_mid), c_lo and c_hi the lowest and
    highest codes. A higher code sinks more current and must run faster."""
    codes = [int(c) for c in codes]
    freqs = np.asarray(freqs, dtype=float)
    if len(codes) != freqs.size or freqs.size < 3:
        raise MeasureError(f"the trim step needs three or more readings, one a code "
                           f"({len(codes)} codes, {freqs.size} frequencies)")
    if not np.all(np.isfinite(freqs)) or not np.all(freqs > 0):
        raise MeasureError(f"a trim reading did not oscillate or is not finite: {freqs}")
    if mid not in codes:
        raise MeasureError(f"no reading at code {mid}")
    lo, hi = min(codes), max(codes)
    if not lo < mid < hi:
        raise MeasureError(f"the trim readings ({codes}) do not lie either side of code {mid}")
    f_mid = float(np.mean([f for c, f in zip(codes, freqs) if c == mid]))
    f_lo = float(np.mean([f for c, f in zip(codes, freqs) if c == lo]))
    f_hi = float(np.mean([f for c, f in zip(codes, freqs) if c == hi]))
    step = (f_hi - f_lo) / ((hi - lo) * f_mid)
    if not step > 0:
        raise MeasureError(f"the ring runs slower at trim code {hi} ({f_hi / 1e6:.3f} MHz) than at "
                           f"{lo} ({f_lo / 1e6:.3f} MHz): the trim bits are swapped or inverted")
    return step


def trim_deck(corner, vdd, header, netlist, band, vctrl, name):
    """The search deck (benches/loop_search.sp through benches/loop.py's search_deck) at one
    band and VCTRL with the main ring's trim inputs MT0..MT6 driven through 1 kohm, a code a
    segment (TRIM_CODES), in place of its seven sources at code 64."""
    segments = [(band, vctrl)] * len(TRIM_CODES)
    text = LOOP.search_deck(corner, vdd, header, netlist, segments, VCTRL_SEG_NS, name=name)
    for k, line in enumerate(TRIM_SOURCES):
        found = len(re.findall(rf"(?m)^{re.escape(line)}$", text))
        if found != 1:
            raise MeasureError(f"benches/loop_search.sp holds {found} lines '{line}' (the main ring's "
                               "trim at code 64), expected one: the trim can't be driven")
        levels = [vdd * ((c >> k) & 1) for c in TRIM_CODES]
        text = re.sub(rf"(?m)^{re.escape(line)}$",
                      f"VTRIM{k} TRIMS{k} 0 {spice.pwl(levels, LOOP.SEARCH_START_NS, VCTRL_SEG_NS)}\n"
                      f"RTRIM{k} TRIMS{k} MT{k} 1k", text)
    return text


def trim_step(folder, corner, vdd, header, netlist, band, vctrl):
    """(trim_step, {code: f (Hz)}) from the trim deck: each segment read over its last
    VCTRL_READ_NS (the VCTRL search's reading), the start-up segment dropped."""
    name = "model_trim"
    file = f"{name}.search.dat"
    data = LOOP.ngspice(folder, name, trim_deck(corner, vdd, header, netlist, band, vctrl, name),
                        {file: LOOP.SEARCH_COLUMNS}, kept={file: file})[file]
    d = data["mp0"] - data["mn0"]
    freqs = []
    for k in range(len(TRIM_CODES)):
        t1 = (LOOP.SEARCH_START_NS + (k + 1) * VCTRL_SEG_NS) * 1e-9
        freqs.append(presets.segment_frequency(data["t"], d, t1 - VCTRL_READ_NS * 1e-9, t1))
    codes, freqs = list(TRIM_CODES[1:]), freqs[1:]
    for c, f in zip(codes, freqs):
        print(f"model: trim step: code {c:3d}: {f / 1e6:9.3f} MHz", flush=True)
    return trim_step_from(codes, freqs), dict(zip(codes, freqs))


# --- 8. the I/Q detector's errors ---------------------------------------------------------

# Q's and QB's codes (both alike) a segment of one transient, and each segment's length. The
# first holds the rings' start (about 20 ns at tt), their injection lock and most of the
# buffers' settling from the operating point: the I/Q error then still moves by about 0.01
# degree a REF period for Q and 0.03 for QB (a scratch run of this deck at tt, codes 16
# throughout: +0.590, +0.621, +0.639, +0.645 degrees over the REF periods from 51, 61, 71 and
# 81 ns; a 200 ns run started from the quadrature bench's initial condition, settling from
# above, read +0.650 at 181 ns). A code change moves the trimmed edges within a nanosecond (the
# REF period from 1 ns after it reads as the next). So the reset code, e0's reading, comes
# last, where the error has settled most, and the step comes from codes 20 and 12 either side
# of it: 108 ns of transient, about 62 CPU s at the 0.57 CPU s a ns of a 160 ns scratch run at
# tt; 86 / 75 / 96 CPU s at tt / ss / ff in the bench's runs on a loaded machine.
IQ_CODES = (20, 12, 16)
IQ_SEG_NS = (64.0, 22.0, 22.0)
IQ_READ_REF = 2                    # REF periods read at each segment's end
IQ_GUARD_NS = 1.0                  # the read ends this long before the segment's end
IQ_MID = 16                        # the codes' reset value, where e0 is read
IQ_COLUMNS = ["i", "q", "ib", "qb"]
IQ_LEVELS = ["ugari_ring", "ugari_rings"]
IQ_STEP_PS = 16.667                # the quadrature bench's transient step (its deck, on the time step)
IQ_KICK_UA, IQ_KICK_NS = 100.0, 0.2   # the rings' start: a current pulse into tap 0


def iq_deck(corner, vdd, header, netlist, band, vctrl, codes=IQ_CODES, seg_ns=IQ_SEG_NS):
    """The quadrature bench's circuit (benches/quadrature.sp: the ring pair with its tap loads,
    the pulse with injection on, the I, Q and dummy buffers, ugari_iqdet, the two comparators
    and the four ugari_qtrim, as in ugari_core) at one band and VCTRL with REF at 800 MHz / 8,
    the logic's lines (between '* INTEGRATOR' and '* END INTEGRATOR') replaced by sources:
    Q's and QB's codes (QT0..QT4, QBT0..QBT4, both at codes[k] in segment k of seg_ns[k] ns,
    through 1 kohm as the logic's outputs are) and IQ_CLK low; I, Q, IB and QB written.

    The rings start from the operating point (every buffer self-biased at its trip point, its
    coupling capacitors charged to it) by a current pulse of IQ_KICK_UA for IQ_KICK_NS into
    each ring's tap 0, not from the quadrature bench's initial condition on tap 0, whose
    operating point holds tap 0 (the I buffer's input) 0.2 V either side of vdd/2 and tap 2
    (the Q buffer's) not: from it the rising-edge I/Q error read +20.6 degrees over 11-21 ns
    and +0.78 over 111-121 ns, settling with a time constant of about 25 ns, and from the
    operating point +0.13 over 21-31 ns and +0.645 over 81-91 ns (scratch runs of this deck at
    tt_025C_1v80, codes 16, band 7, VCTRL 0.786 V)."""
    if len(codes) != len(seg_ns) or len(codes) < 2:
        raise MeasureError("the I/Q deck needs one length a code segment, two or more segments")
    if any(not 0 <= int(c) <= 31 for c in codes):
        raise MeasureError(f"Q codes {codes} outside 0..31")
    body = open(os.path.join(ROOT, "benches", "quadrature.sp")).read().split("\n", 1)[1]
    t_ref_ns = 1e9 / FREF
    stim = [f"VCS VCS 0 {vctrl:.5f}"]
    stim += [f"VB{bit} B{bit}S 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    stim.append(f"VREF REFS 0 PULSE(0 {vdd} 2n 0.1n 0.1n {t_ref_ns / 2 - 0.1:.6f}n {t_ref_ns:.6f}n)")
    stim.append(f"VIE IES 0 {vdd}")
    kick = (f"PWL(0 0 0.1n 0 0.15n {IQ_KICK_UA}u {0.15 + IQ_KICK_NS:.3f}n {IQ_KICK_UA}u "
            f"{0.2 + IQ_KICK_NS:.3f}n 0)")
    stim += [f"IKICKM MN0 MP0 {kick}", f"IKICKR RN0 RP0 {kick}"]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/quadrature.sp must hold one line '* STIMULUS'")
    body = body.replace("* STIMULUS\n", "\n".join(stim) + "\n")
    tstop = float(np.sum(seg_ns))
    body = spice.set_params(body, {"tstop": f"{tstop:.4f}n", "tmax": f"{IQ_STEP_PS}p"},
                            "benches/quadrature.sp")
    m = re.search(r"(?ms)^\* INTEGRATOR .*?^\* END INTEGRATOR\n", body)
    c = re.search(r"(?ms)^\.control\n.*", body)
    if m is None or c is None:
        raise MeasureError("benches/quadrature.sp must hold its logic's lines between "
                           "'* INTEGRATOR' and '* END INTEGRATOR', and a .control block")
    ties = ["VQTL QTL 0 0", "RIQC QTL IQ_CLK 1k"]
    for k in range(5):
        lv = [vdd * ((int(code) >> k) & 1) for code in codes]
        points = [(0.0, lv[0])]
        t = 0.0
        for j in range(1, len(codes)):
            t += seg_ns[j - 1]
            points += [(t, lv[j - 1]), (t + 0.1, lv[j])]
        wave = "PWL(" + " ".join(f"{a:.4f}n {b:.4f}" for a, b in points) + ")"
        ties += [f"VQTS{k} QTS{k} 0 {wave}", f"RQT{k} QTS{k} QT{k} 1k",
                 f"VQBTS{k} QBTS{k} 0 {wave}", f"RQBT{k} QBTS{k} QBT{k} 1k"]
    control = [".control", "set num_threads=1", "save I Q IB QB", "run",
               "wrdata iq.dat v(I) v(Q) v(IB) v(QB)", ".endc", ".end"]
    lines = [f"* Ugari model bench: I/Q errors at Q/QB codes at {corner} (written by benches/model.py "
             "from benches/quadrature.sp)",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{path}"' for path in levels.above(netlist, IQ_LEVELS)),
             f".param vdd={vdd}"]
    return ("\n".join(lines) + "\n" + body[:m.start()] + "\n".join(ties) + "\n"
            + body[m.end():c.start()] + "\n".join(control) + "\n")


def iq_windows(seg_ns=IQ_SEG_NS, read_ref=IQ_READ_REF, guard_ns=IQ_GUARD_NS):
    """(t0, t1) in s of each segment's read: its last read_ref REF periods, ending guard_ns
    before the segment ends (Q's edge after I's last one then lies in the same segment)."""
    out, t_end = [], 0.0
    for seg in seg_ns:
        t_end += seg
        t1 = (t_end - guard_ns) * 1e-9
        t0 = t1 - read_ref / FREF
        if t0 <= (t_end - seg) * 1e-9:
            raise MeasureError(f"a segment of {seg} ns is shorter than its read of {read_ref} REF "
                               "periods")
        out.append((t0, t1))
    return out


def iq_params_from(codes, e_q, e_qb, mid=IQ_MID):
    """The model's detector parameters from the I/Q errors read at Q/QB codes: a dict with
    e0_q and e0_qb (degrees, the errors read at code `mid`, the mean where it was read more
    than once) and step_q and step_qb (degrees a code, least-squares slopes over every code
    read), so that e = e0 + step (code - mid). e_q is Q's rising-edge I/Q error (> 0: Q late),
    e_qb QB's lag behind IB less 90 (> 0: QB late). A higher code makes the edge later, so a
    step that is not positive fails (the trim bits swapped or inverted), as do readings that
    are not finite, of unequal counts, with no code `mid` or fewer than two distinct codes."""
    codes = np.asarray(codes, dtype=float)
    out = {}
    for name, e in (("q", e_q), ("qb", e_qb)):
        e = np.asarray(e, dtype=float)
        if e.shape != codes.shape or codes.ndim != 1:
            raise MeasureError(f"the {name.upper()} errors ({e.size}) are not one a code ({codes.size})")
        if not (np.all(np.isfinite(e)) and np.all(np.isfinite(codes))):
            raise MeasureError(f"a {name.upper()} error or code is not finite: {e}, {codes}")
        if not np.any(codes == mid):
            raise MeasureError(f"no {name.upper()} reading at code {mid}")
        if np.unique(codes).size < 2:
            raise MeasureError(f"the {name.upper()} step needs two or more distinct codes")
        step = float(np.polyfit(codes, e, 1)[0])
        if not step > 0:
            raise MeasureError(f"{name.upper()}'s edge comes earlier at higher codes ({step:+.3f} "
                               "degrees a code): the trim bits are swapped or inverted")
        out[f"e0_{name}"] = float(np.mean(e[codes == mid]))
        out[f"step_{name}"] = step
    return out


def iq_detector(folder, corner, vdd, header, netlist, band, vctrl):
    """({e0_q, step_q, e0_qb, step_qb}, [(code, e_q, e_qb), ...]) from the I/Q deck at this band
    and VCTRL: each segment's errors over its read window (ugari_meas.quadrature.iq_error,
    rising edges: I to Q, and IB to QB)."""
    from ugari_meas import quadrature

    name = "model_iq"
    run = ngspice(folder, name, iq_deck(corner, vdd, header, netlist, band, vctrl),
                  {"iq.dat": IQ_COLUMNS})["iq.dat"]
    level = 0.5 * vdd
    reads = []
    for code, (t0, t1) in zip(IQ_CODES, iq_windows()):
        e_q = quadrature.iq_error(run["t"], run["i"], run["q"], level, t0, t1)["err_deg"]
        e_qb = quadrature.iq_error(run["t"], run["ib"], run["qb"], level, t0, t1)["err_deg"]
        print(f"model: I/Q detector: codes Q = QB = {code:2d} over {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: "
              f"e {e_q:+.3f} deg (I/Q, rising), {e_qb:+.3f} deg (IB/QB, rising)", flush=True)
        reads.append((code, e_q, e_qb))
    params = iq_params_from([r[0] for r in reads], [r[1] for r in reads], [r[2] for r in reads])
    return params, reads


# --- 9. the bias cell's wake after a standby ------------------------------------------------

# One deck a standby length (ns) and one for the cold wake (EN low in the operating point, the
# bias cell as at power-up). ugari_bias at the 800 MHz band and VCTRL, both rings' sinks on VBNR
# (ugari_sink's schematic netlist, trim code 64, NS held at WAKE_NS_V: the sink saturated, as in
# the running ring) and ugari_pump on CPB, its output into a source at VCTRL, CP_EN high (it gates
# only the pump's steering, not its mirrors), UP and DN pulsed in turn (WAKE_PULSE_NS each,
# every WAKE_PERIOD_NS, DN half a period after UP) so that both directions' currents are read
# on the one pump that loads CPB. EN from a source through 1 kohm (the logic's output, as in the
# pump deck): high from the operating point, low from WAKE_T0_NS for the standby, high again;
# WAKE_AFTER_NS of record after EN rises. The standby decks' steady values are their readings
# before EN falls; the cold deck takes those of the first standby deck (the same circuit,
# band and VCTRL). The sink current's slope with VCTRL (a DC sweep of WAKE_DV_V either side of
# the lock VCTRL in the first standby deck) turns its deficit d = 1 - I / I0 into the rings'
# frequency: f = F (I / I0)^alpha, F = 8 x REF, with alpha = K_VCO / (g F) from K_VCO of the
# tuning points and g = (dI / dVCTRL) / I at the lock point (the local slope of f against I;
# a ring with no current stands still), so df = F (1 - (1 - d)^alpha).
WAKE_T0_NS = 200.0
WAKE_AFTER_NS = 1500.0
WAKE_NS_V = 0.45
WAKE_PULSE_NS, WAKE_PERIOD_NS, WAKE_UP0_NS, WAKE_MARGIN_NS = 12.0, 80.0, 5.0, 3.0
WAKE_DV_V = 0.05
WAKE_MAX_STEP_NS = 2.0
WAKE_SINK_SPAN_NS = 20.0       # the steady sink current: its mean over this before EN falls


def wake_deck(corner, vdd, header, netlist, band, vctrl, standby_ns, data, with_dc=False):
    """The wake deck: a standby of standby_ns from WAKE_T0_NS (None: the cold wake, EN low in
    the operating point and rising at WAKE_T0_NS); writes `data` (EN, the first sink's current,
    the pump's output current) and, with_dc, wake_dc.dat (the sink current at VCTRL - WAKE_DV_V,
    VCTRL, VCTRL + WAKE_DV_V, EN high)."""
    t0 = WAKE_T0_NS
    if standby_ns is None:
        en = f"PWL(0 0 {t0}n 0 {t0 + 0.1:.4f}n {vdd})"
        t_rise = t0
    else:
        t_rise = t0 + standby_ns
        en = (f"PWL(0 {vdd} {t0}n {vdd} {t0 + 0.1:.4f}n 0 {t_rise:.4f}n 0 "
              f"{t_rise + 0.1:.4f}n {vdd})")
    tstop = t_rise + WAKE_AFTER_NS
    w, per = WAKE_PULSE_NS, WAKE_PERIOD_NS
    up0, dn0 = WAKE_UP0_NS, WAKE_UP0_NS + 0.5 * per
    pulse = lambda lo, hi, d: f"PULSE({lo} {hi} {d}n 100p 100p {w - 0.1:.4f}n {per}n)"  # noqa: E731
    sink = "0 0 0 0 0 0 T6 VDD 0 ugari_sink"
    title = "the cold wake" if standby_ns is None else f"the wake after a standby of {standby_ns:g} ns"
    dc = []
    if with_dc:
        dc = [f"dc VVC {vctrl - WAKE_DV_V:.5f} {vctrl + WAKE_DV_V + 1e-6:.5f} {WAKE_DV_V:.5f}",
              "wrdata wake_dc.dat i(VNA)", "destroy all"]
    lines = head(f"Ugari model bench: the bias cell's wake, {title}, at {corner}", header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VENS ENS 0 {en}", "REN ENS EN 1k",
        "VCPEN CPS 0 {vdd}", "RCPEN CPS CP_EN 1k",
        f"VVC VCTRL 0 {vctrl:.5f}",
        *(f"VB{k} BAND{k} 0 {vdd * ((band >> k) & 1)}" for k in range(4)),
        "VT6 T6 0 {vdd}",
        "XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias",
        f"XSA NSA VBNR {sink}", f"VNA NSA 0 {WAKE_NS_V}",
        f"XSB NSB VBNR {sink}", f"VNB NSB 0 {WAKE_NS_V}",
        f"VUPS UPS 0 {pulse(0, vdd, up0)}", "RUP UPS UP 50",
        f"VUPBS UPBS 0 {pulse(vdd, 0, up0)}", "RUPB UPBS UPB 50",
        f"VDNS DNS 0 {pulse(0, vdd, dn0)}", "RDN DNS DN 50",
        f"VDNBS DNBS 0 {pulse(vdd, 0, dn0)}", "RDNB DNBS DNB 50",
        f"VCP CPO 0 {vctrl:.5f}",
        instance(netlist, "ugari_cp", "XCP", {"VCTRL": "CPO"}),
        ".options method=trap",
        f".tran 0.5n {tstop:.4f}n 0 {WAKE_MAX_STEP_NS}n",
        ".control", "set num_threads=1", *dc, "run",
        f"wrdata {data} v(EN) i(VNA) i(VCP)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", t_rise * 1e-9


def wake_windows(t_end):
    """The up and down reading windows of the wake deck's pulses (s), up to t_end."""
    from ugari_meas import wake

    ns = 1e-9
    up = wake.pulse_windows(WAKE_UP0_NS * ns, WAKE_PERIOD_NS * ns, WAKE_PULSE_NS * ns, t_end,
                            WAKE_MARGIN_NS * ns)
    dn = wake.pulse_windows((WAKE_UP0_NS + 0.5 * WAKE_PERIOD_NS) * ns, WAKE_PERIOD_NS * ns,
                            WAKE_PULSE_NS * ns, t_end, WAKE_MARGIN_NS * ns)
    return up, dn


def wake_run(folder, corner, vdd, header, netlist, band, vctrl, standby_ns, with_dc=False):
    """One wake deck's record, EN's edges checked (a standby deck: one fall at WAKE_T0_NS and
    one rise after it; the cold deck: one rise, no fall), and the time EN rose (s)."""
    from ugari_meas import wake

    tag = "cold" if standby_ns is None else f"{standby_ns:g}".replace(".", "p")
    name, data = f"model_wake_{tag}", f"wake_{tag}.dat"
    text, t_rise = wake_deck(corner, vdd, header, netlist, band, vctrl, standby_ns, data, with_dc)
    files = {data: ["en", "i_sink", "i_cp"]}
    if with_dc:
        files["wake_dc.dat"] = ["i_dc"]
    run = ngspice(folder, name, text, files)
    rec = run[data]
    falls, rises = wake.en_edges(rec["t"], rec["en"], vdd)
    want_falls = 0 if standby_ns is None else 1
    if falls.size != want_falls or rises.size != 1 or abs(rises[0] - t_rise) > 1e-9:
        raise MeasureError(f"{name}: EN fell {falls.size} and rose {rises.size} times "
                           f"({want_falls} and 1 at {t_rise * 1e9:.1f} ns expected)")
    return rec, float(rises[0]), run.get("wake_dc.dat")


def wake_profiles(folder, corner, vdd, header, netlist, band, vctrl, kvco, lengths_ns):
    """The bias cell's wake at this band and VCTRL: {standby (ns, or None for the cold wake):
    profile} with each profile a dict of t_s, deficit, t_up, c_up, t_dn, c_dn (ugari_meas.wake
    wake_profile) and df_hz (the rings' frequency deficit on t_s: F (1 - (1 - deficit)^alpha)), and the
    figures of the wake. The standby decks run first (the first with the DC sweep), then the
    cold deck with the first's steady values."""
    from ugari_meas import wake

    lengths = list(lengths_ns)
    if not lengths or any(not L > 0 for L in lengths):
        raise MeasureError(f"the wake needs one or more positive standby lengths ({lengths})")
    figures, profiles, ref = {}, {}, None
    g = None
    for k, L in enumerate([*lengths, None]):
        rec, t_rise, dc = wake_run(folder, corner, vdd, header, netlist, band, vctrl, L, with_dc=k == 0)
        up, dn = wake_windows(rec["t"][-1])
        if L is not None:
            t_fall = (WAKE_T0_NS - 1.0) * 1e-9      # 1 ns before EN starts to fall
            here = wake.steady(rec["t"], rec["i_sink"], rec["i_cp"], t_fall, up, dn,
                               WAKE_SINK_SPAN_NS * 1e-9)
            ref = ref or here
        if dc is not None:
            i = np.asarray(dc["i_dc"], dtype=float)
            if i.size != 3:
                raise MeasureError(f"the wake deck's DC sweep gave {i.size} points, 3 expected")
            # the sink draws its current out of the source VNA (a negative reading): the slope of
            # the current's magnitude, relative to it at the lock VCTRL
            g = float((i[2] - i[0]) / (2 * WAKE_DV_V) / i[1])
            if not g > 0:
                raise MeasureError(f"the sink current falls as VCTRL rises (g = {g:.4g} /V)")
        prof = wake.wake_profile(rec["t"], rec["i_sink"], rec["i_cp"], t_rise,
                                 here if L is not None else ref, up, dn)
        alpha = kvco / (g * F_TARGET)
        prof["df_hz"] = F_TARGET * (1.0 - np.clip(1.0 - prof["deficit"], 0.0, None) ** alpha)
        profiles[L] = prof
        tag = "cold" if L is None else f"{L:g}".replace(".", "p")
        for tol, key in ((0.01, "1pct"), (0.002, "0p2pct")):
            settled = wake.settle_after(prof["t_s"], prof["deficit"], tol)
            if settled is None:
                print(f"model: wake {tag}: the sink current is not within {tol * 100:g} % of its "
                      f"steady value at the record's end ({WAKE_AFTER_NS:g} ns after EN rose)", flush=True)
            else:
                figures[f"wake_{tag}_sink_{key}_ns"] = settled * 1e9
        at = lambda ts, v, x: float(np.interp(x, ts, v))  # noqa: E731
        print(f"model: wake {tag}: sink current deficit "
              + ", ".join(f"{at(prof['t_s'], prof['deficit'], x * 1e-9) * 100:+.2f} %" for x in (50, 100, 200, 500, 1000))
              + " at 50, 100, 200, 500, 1000 ns after EN rose; pump up / down "
              + ", ".join(f"{at(prof['t_up'], prof['c_up'], x * 1e-9):.3f} / {at(prof['t_dn'], prof['c_dn'], x * 1e-9):.3f}"
                          for x in (100, 200, 1000)) + " of steady at 100, 200, 1000 ns", flush=True)
    figures["wake_sink_rel_per_v"] = g
    figures["wake_alpha"] = kvco / (g * F_TARGET)
    return profiles, figures


# --- loop equations -----------------------------------------------------------------------

def bw_pm(icp, kvco, r, c1, c2):
    """Bandwidth (Hz) and phase margin (deg): model/loop_design.py's bw_pm where it exists,
    else its crossover_and_margin (the same equations)."""
    func = getattr(loop_design, "bw_pm", None)
    if callable(func):
        return func(icp, kvco, r, c1, c2)
    return loop_design.crossover_and_margin(icp, kvco, r, c1, c2)


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


MODEL_PARTS = ("pulse", "divider", "injection")
# bench `model` alone: the trim step and the I/Q errors too
MODEL_BENCH_PARTS = MODEL_PARTS + ("trim", "iq", "wake")
LOOPGAIN_PARTS = ("pump_640",)


def _took(step, since):
    print(f"model: {step} took {(time.monotonic() - since) / 60.0:.2f} minutes", flush=True)


def _timed(step, call):
    def run():
        since = time.monotonic()
        out = call()
        _took(step, since)
        return out
    return run


def early_jobs(folder, corner, vdd, header, netlist, parts):
    """The block measurements of `parts` that need no tuning point (the pulse, the divider),
    as {name: call}: they run side by side with the tuning points."""
    jobs = {}
    if "pulse" in parts:
        jobs["pulse"] = _timed("the pulse", lambda: pulse(folder, corner, vdd, header, netlist))
    if "divider" in parts:
        jobs["divider"] = _timed("the divider", lambda: divider(folder, corner, vdd, header, netlist))
    return jobs


def after_tuning(folder, corner, vdd, header, netlist, tun, parts=MODEL_PARTS, early=None):
    """Steps 2-6 after the tuning points tun, side by side, each block once: the pump (the
    own pump deck's I_CP, zero-offset charge and PFD reset overlap), the filter, and those of `parts` among
    the pump at the 640 MHz band ("pump_640", when that band differs), the pulse, the divider
    and the injection lock range. `early` ({name: future}) holds the ones already started
    beside the tuning points (early_jobs, or the loop bench's pump): those are not run again.
    Returns the parameters as a dict."""
    p = {}
    # the pump's current follows the band: the 640 MHz point has its own I_CP when its band differs
    own_640 = ("pump_640" in parts and tun["kvco_low"] is not None
               and tun["band_low"] != tun["band"])
    jobs = {
        "pump": pump_job(folder, corner, vdd, header, netlist, tun),
        "filter": _timed("the loop filter", lambda: loop_filter(
            folder, corner, vdd, header, netlist, tun["vctrl"])),
    }
    if own_640:
        jobs["pump_640"] = _timed("the charge pump at the 640 MHz band", lambda: pump_gain(
            folder, corner, vdd, header, netlist, tun["band_low"], tun["vctrl_low"], tag="_640"))
    if "injection" in parts:
        jobs["injection"] = _timed("the injection lock range", lambda: lock_range(
            folder, corner, vdd, header, netlist, tun["band"], tun["vctrl"]))
    if "trim" in parts:
        # after the filter's short runs, in its thread: at most four ngspice runs at once
        trim = _timed("the trim step", lambda: trim_step(
            folder, corner, vdd, header, netlist, tun["band"], tun["vctrl"]))
        lf = jobs["filter"]
        jobs["filter"] = lambda: (lf(), trim())
    if "wake" in parts:
        # after the injection lock range, in its thread: at most four ngspice runs at once
        import model_run  # noqa: E402  (model/model_run.py: the model's standby lengths)
        lengths = [L * 1e9 for L in model_run.short_lengths()] + [model_run.T_SB * 1e9]
        wk = _timed("the bias cell's wake", lambda: wake_profiles(
            folder, corner, vdd, header, levels.with_leaves(netlist, ["ugari_sink"], folder),
            tun["band"], tun["vctrl"], tun["kvco"], lengths))
        inj = jobs["injection"]
        jobs["injection"] = lambda: (inj(), wk())
    iq_after_pump = False
    if "iq" in parts:
        # after the pump, in its thread (a run of its own where the pump was started early)
        iq = _timed("the I/Q errors", lambda: iq_detector(
            folder, corner, vdd, header, netlist, tun["band"], tun["vctrl"]))
        if "pump" in (early or {}):
            jobs["iq"] = iq
        else:
            pump = jobs["pump"]
            jobs["pump"] = lambda: (pump(), iq())
            iq_after_pump = True
    # a block already started (early) is not measured again
    jobs = {name: call for name, call in jobs.items() if name not in (early or {})}
    done = dict(zip(jobs, spice.side_by_side(list(jobs.values()), workers=len(jobs))))
    if "trim" in parts:
        done["filter"], done["trim"] = done["filter"]
    if "wake" in parts:
        done["injection"], done["wake"] = done["injection"]
    if iq_after_pump:
        done["pump"], done["iq"] = done["pump"]
    for name, future in (early or {}).items():
        done[name] = future.result()
    icp, q0, overlap = done["pump"]
    p.update(icp=icp, q0=q0, pfd_overlap=overlap)
    if "pump_640" in parts:
        p["icp_low"] = done["pump_640"][0] if own_640 else icp
    p.update(done["filter"])
    if "pulse" in parts:
        p["pulse_width"], p["pulse_delay"] = done["pulse"]
    if "divider" in parts:
        p["div_delay"] = done["divider"]
    if "injection" in parts:
        inj = done["injection"]
        p["inj"] = None if inj is None else inj[:2]
        p["f_free_main"] = None if inj is None else inj[2]
    if "trim" in parts:
        p["trim_step"], p["trim_freqs"] = done["trim"]
    if "iq" in parts:
        p["iq"], p["iq_reads"] = done["iq"]
    if "wake" in parts:
        profiles, p["wake_figures"] = done["wake"]
        p["wake"] = {(None if L is None else model_run.wake_key(L * 1e-9)): model_run.wake_table(prof)
                     for L, prof in profiles.items()}
    return p


def pump_job(folder, corner, vdd, header, netlist, tun):
    """The own pump deck at the 800 MHz band and VCTRL of the tuning points tun, as a call
    (after_tuning's "pump"; the loop bench starts it early, for its run's start and length)."""
    return _timed("the charge pump at the 800 MHz band", lambda: pump_gain(
        folder, corner, vdd, header, netlist, tun["band"], tun["vctrl"]))


def start_early(pool, folder, corner, vdd, header, netlist, parts):
    """early_jobs started in the pool: {name: future}."""
    return {name: pool.submit(call)
            for name, call in early_jobs(folder, corner, vdd, header, netlist, parts).items()}


def print_bands(tun, vdd):
    for b, f in enumerate(tun["f_bands"]):
        print(f"model: band search: band {b:2d} at {0.5 * vdd:.3f} V: {f / 1e6:8.2f} MHz", flush=True)


def measure_blocks(folder, corner, vdd, header, netlist, parts=MODEL_PARTS, with_640=True):
    """The block measurements, each once: step 1 (the tuning points) with the pulse and the
    divider beside it (they need no tuning point), then steps 2-3 and the injection lock range
    side by side (after_tuning). Each step's minutes are printed as it ends. Each is one
    ngspice run on one thread."""
    from concurrent.futures import ThreadPoolExecutor

    start = time.monotonic()
    with ThreadPoolExecutor(2) as pool:
        early = start_early(pool, folder, corner, vdd, header, netlist, parts)
        tun = tuning(folder, corner, vdd, header, netlist, with_640)
        print_bands(tun, vdd)
        _took("the tuning points", start)
        p = dict(tun)
        p.update(after_tuning(folder, corner, vdd, header, netlist, tun, parts, early))
    return p


def loop_gain_figures(p):
    """The loop-gain figures of the block parameters p: the searched band, VCTRL and K_VCO,
    the pump, the filter, and bandwidth and phase margin at 800 (and, where measured, 640) MHz
    from the loop equations."""
    bw, pm = bw_pm(p["icp"], p["kvco"], p["r"], p["c1"], p["c2"])
    low = {}
    if p["kvco_low"] is not None and "icp_low" in p:
        bw_lo, pm_lo = bw_pm(p["icp_low"], p["kvco_low"], p["r"], p["c1"], p["c2"])
        low = {"vctrl_640_v": p["vctrl_low"], "kvco_640_mhz_per_v": p["kvco_low"] / 1e6,
               "icp_640_ua": p["icp_low"] * 1e6,
               "bw_640_mhz": bw_lo / 1e6, "pm_640_deg": pm_lo}
    own = {"cp_zero_charge_fc": p["q0"] * 1e15, "pfd_overlap_ps": p["pfd_overlap"] * 1e12}
    return {
        "band_800": float(p["band"]), "vctrl_800_v": p["vctrl"], "kvco_mhz_per_v": p["kvco"] / 1e6,
        "band_640": float(p["band_low"]), "icp_ua": p["icp"] * 1e6, **own,
        "lf_r_kohm": p["r"] / 1e3, "lf_c1_pf": p["c1"] * 1e12, "lf_c2_pf": p["c2"] * 1e12,
        "lf_preset_v": p["v_pre"], "lf_preset_kohm": p["r_pre"] / 1e3,
        "bw_mhz": bw / 1e6, "pm_deg": pm, **low}


def print_vctrl(p):
    for k, (v, fh) in enumerate(zip(p["v_points"], p["f_hi"])):
        other = "" if p["f_lo"] is None else f", band {p['band_low']} {p['f_lo'][k] / 1e6:8.2f} MHz"
        print(f"model: VCTRL search at {v:.3f} V: band {p['band']} {fh / 1e6:8.2f} MHz{other}")


def block_figures(p):
    """The model's block figures (the loop bench prints them too)."""
    trim = {"trim_step_pct": p["trim_step"] * 100.0} if "trim_step" in p else {}
    iq = {}
    if "iq" in p:
        iq = {"model_iq_e0_deg": p["iq"]["e0_q"], "model_iq_step_deg": p["iq"]["step_q"],
              "model_iqb_e0_deg": p["iq"]["e0_qb"], "model_iqb_step_deg": p["iq"]["step_qb"]}
    return {**loop_gain_figures(p),
            "pulse_width_ps": p["pulse_width"] * 1e12, "pulse_delay_ps": p["pulse_delay"] * 1e12,
            "div_delay_ps": p["div_delay"] * 1e12, **trim, **iq, **p.get("wake_figures", {})}


def bands(folder, corner, vdd, header, netlist):
    """The band-code bench: every band code's frequency at mid-range VCTRL (the tuning points'
    first search, at this corner's temperature) and the least rise from one code to the next."""
    mid = 0.5 * vdd
    f_bands = LOOP.search(folder, "bands", corner, vdd, header, netlist,
                          [(b, mid) for b in range(BANDS)], LOOP.BAND_SEG_NS, LOOP.BAND_READ_NS)
    for b, f in enumerate(f_bands):
        print(f"bands: band {b:2d} at {mid:.3f} V: {f / 1e6:8.2f} MHz", flush=True)
    out = {f"f_band_{b:02d}_mhz": f / 1e6 for b, f in enumerate(f_bands)}
    least, code = presets.band_step_least(f_bands)
    out.update(step_min_pct=least, step_min_from_band=float(code))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "loopgain", "bands"):
        print("model: error: usage: benches/model.py model|loopgain|bands", file=sys.stderr)
        return 2
    mode = argv[0]
    corner, vdd, folder, header, netlist = signoff_env("model", "corner", "vdd", "dir", "header", "netlist")
    start = time.monotonic()
    # not on the loop bench's chain of runs: this bench's runs yield to it (ugari_meas.spice)
    spice.yield_priority()
    try:
        if mode == "bands":
            report(bands(folder, corner, vdd, header, netlist))
            report({"sim_minutes": (time.monotonic() - start) / 60.0,
                    "cpu_minutes": spice.cpu_minutes()})
            return 0
        # the model's runs take I_CP at the 800 MHz band and need no 640 MHz point
        p = measure_blocks(folder, corner, vdd, header, netlist,
                           parts=LOOPGAIN_PARTS if mode == "loopgain" else MODEL_BENCH_PARTS,
                           with_640=mode == "loopgain")
        t_blocks = (time.monotonic() - start) / 60.0
        print_vctrl(p)
        if mode == "loopgain":
            report({**loop_gain_figures(p), "block_minutes": t_blocks,
                    "sim_minutes": (time.monotonic() - start) / 60.0,
                    "cpu_minutes": spice.cpu_minutes()})
            return 0
        report({**block_figures(p), "block_minutes": t_blocks})
        if p["inj"] is None:
            print("model: error: the injection lock range is not measured (benches/injection.py "
                  "is not there); the main ring's lock can't be modelled, so relock and "
                  "cold lock are not printed", file=sys.stderr)
            return 1
        report({"inj_low_pct": p["inj"][0], "inj_high_pct": p["inj"][1],
                "f_free_main_mhz": p["f_free_main"] / 1e6})
        import model_run  # noqa: E402  (model/model_run.py)
        figures = model_run.run_all(folder, corner, vdd, p)
        report(figures)
        if "relock_us" not in figures and model_run.lock_range_ok(p):
            print("model: error: rtl/ugari_ctrl.sv is not there: relock_us and cold_lock_us need "
                  "the logic's sequence and are not printed", file=sys.stderr)
            return 1
        if "relock_us" not in figures:
            print(f"model: error: the injection lock range is empty on one side "
                  f"(inj_low_pct {p['inj'][0]}, inj_high_pct {p['inj'][1]}): the main ring has no "
                  "lock point there, so its lock can't be judged; relock_us and cold_lock_us are "
                  "not printed (the replica's lock times are)", file=sys.stderr)
            return 1
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    report({"sim_minutes": (time.monotonic() - start) / 60.0, "cpu_minutes": spice.cpu_minutes()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
