#!/usr/bin/env python3
"""Command of the signoff bench `jitter`: the integrated jitter of the I output at 800 MHz,
10 kHz to 40 MHz, an ESTIMATE from `.noise` and the impulse sensitivity function (ngspice has no
periodic noise analysis and its devices are silent in transient; no noiseless transient's
jitter is given as random jitter).

Usage (through signoff, which sets $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_DIR,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST):  python3 benches/jitter.py

Runs, each a transistor-level ngspice run of the leaf cells at this corner (nothing carried
over from other runs or benches):
1. the tuning points (benches/model.py's step 1, the replica ring with its bias and tap
   buffers): every band at mid-range VCTRL, then five VCTRL points in the band nearest 800 MHz;
   the band, VCTRL and K_VCO there;
2. side by side, two threads:
   a. the ISF run (benches/jitter_isf.sp): ugari_rings, both rings on one VBNR from ugari_bias
      at that band and VCTRL, injection off, every tap pair of both rings loaded as the main
      ring's in ugari_core; KICKS charge kicks into the main ring's tap MP0, KICK_SPACING
      periods apart (the ring settles between them), the replica an unkicked twin; the ISF of
      the tap from the kicks' phase shifts (ugari_meas.isf), its sign and its linearity
      checked by kicks of the opposite sign and of twice the charge; then `.noise` (the
      sparse solver: the header's `klu` dropped) of one ugari_delay stage with its inputs,
      outputs and source held at the replica's voltages at NOISE_POINTS points of one cycle
      (the noise current into the tap OUTP, white and flicker, by device), and of the bias
      cell with both rings' sinks on VBNR, their NS held at the run's mean (the first sink's
      current noise, split into the sink's own devices and the rest, each bias FET's part
      read, and the sink current's gain from VCTRL);
   b. the charge pump (benches/model.py's own pump deck: I_CP and the PFD's reset overlap),
      the loop filter (its R, C1, C2), `.noise` of the pump and its bias with UP and DN on (the
      overlap at lock) into VCTRL held at the preset, and the injection lock range at the
      800 MHz band and VCTRL (benches/injection.py's lock-range run, as the model bench).
3. the noise budget (model/noise_budget.py): each source's phase noise at the I output,
   1 kHz to 100 MHz, and its integral from 10 kHz to 40 MHz.

The noise is taken cyclostationary: the ISF is weighted by each device's noise at each point
of the cycle (Gamma_eff = Gamma alpha), not by its mean over the cycle. The tap MP0's ISF and
noise stand for all eight taps of the ring (the four stages and the two sides of each are the
same circuit, equally loaded).

Figures (`name = value`): rms_ps and each source's part (rms_ring_thermal_ps,
rms_ring_flicker_ps, rms_ring_sinks_ps, rms_bias_cell_ps, rms_charge_pump_ps,
rms_filter_resistor_ps, rms_reference_ps), the inputs (gamma_rms, gamma_dc, q_max_fc, c_tap_ff,
v_swing_v, kvco_mhz_per_v, icp_ua, lf_*, inj_low_pct, inj_high_pct, f_inj_mhz, k_i_mhz_per_ua,
cp_duty_pct), the ISF's checks (isf_linearity_pct, isf_settle_pct), the phase noise at 1 MHz,
each stage device's share of the ring's flicker and thermal jitter (flicker_share_<device>_pct,
thermal_share_<device>_pct; shares under 0.1 % are not printed), each
bias-cell FET's share of the bias cell's jitter and the flicker's (bias_share_<device>_pct,
bias_share_flicker_pct),
sim_minutes and cpu_minutes. The spectra go to phase_noise.dat in $SIGNOFF_DIR
(scripts/plot_phase_noise.py draws them). It exits non-zero when a run or a measure fails.
"""
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import isf, levels, spice  # noqa: E402
from ugari_meas.script import load_bench, run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402
import noise_budget  # noqa: E402


MODEL = load_bench("model")        # the block measurements (tuning points, pump, filter, lock range)

F_TARGET = MODEL.F_TARGET          # 800 MHz
FREF = MODEL.FREF
LEVELS = ["ugari_ring.spice", "ugari_rings.spice"]
# ISF run: the rings start from a kick on tap 0; their amplitude has settled by DRIFT_FROM_NS,
# the two rings' numerical drift is read from there to the first kick
KICK_V = 0.2
DRIFT_FROM_NS, FIRST_KICK_NS = 10.0, 22.0
KICKS_MAIN = 24                    # kicks of KICK_Q for the ISF
KICKS_CHECK = (-1.0, -1.0, -1.0, 2.0, 2.0, 2.0)   # then these multiples of KICK_Q (sign, linearity)
# 3 + 7/24 periods apart: the 24 kicks of KICK_Q fall on 24 phases 15 degrees apart (7 and 24
# coprime), the check kicks between them; the delay between the rings holds within about 1 %
# of the kicks' rms shift after two periods (tt_025C_1v80, schematic)
KICK_SPACING = 3.0 + 7.0 / 24.0
KICK_EDGE_PS, KICK_FLAT_PS = 2.0, 8.0
KICK_Q = 0.2e-15                   # C: about 0.5 % of the tap's q_max (about 45 fC)
STEP_PS = 6.25                     # 200 steps a cycle at 800 MHz
LINEARITY_MAX = 0.25               # the check kicks' Gamma within 25 % of the ISF's peak
SETTLE_MAX = 0.05                  # the delay's change over the last cycle before a kick
NOISE_POINTS = 12
NOISE_F = (1e3, 1e8, 10)           # .noise: from, to, points a decade (the budget's grid)


def log(text):
    print(f"jitter: {text}", flush=True)


def sparse_header(folder, header):
    """A copy of the kit header without `klu` in its options: `.noise` needs the sparse
    solver (KLU breaks it)."""
    text = open(header).read()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith((".option", ".options")):
            line = re.sub(r"(?i)\s+klu\b", "", line)
        lines.append(line)
    path = os.path.join(folder, "header_sparse.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def head(title, header, netlist, vdd, levels=()):
    return ([f"* {title} (written by benches/jitter.py)", f'.include "{header}"',
             f'.include "{netlist}"']
            + [f'.include "{os.path.join(ROOT, "spice", lv)}"' for lv in levels]
            + [f".param vdd={vdd}"])


# --- the ISF run --------------------------------------------------------------------------

def kick_plan(period_s):
    """[(t_start, t_end, dq)] of the kicks, and the run's end (s)."""
    charges = [KICK_Q] * KICKS_MAIN + [KICK_Q * m for m in KICKS_CHECK]
    out = []
    width = (2 * KICK_EDGE_PS + KICK_FLAT_PS) * 1e-12
    for k, q in enumerate(charges):
        t0 = FIRST_KICK_NS * 1e-9 + k * KICK_SPACING * period_s
        out.append((t0, t0 + width, q))
    return out, out[-1][0] + KICK_SPACING * period_s


def kick_source(kicks):
    """IKICK into MP0: trapezoids whose charge is dq (edges KICK_EDGE_PS, flat KICK_FLAT_PS)."""
    pts = ["0 0"]
    e, w = KICK_EDGE_PS * 1e-12, KICK_FLAT_PS * 1e-12
    for t0, _, q in kicks:
        amp = q / (e + w)
        pts += [f"{t0 * 1e9:.6f}n 0", f"{(t0 + e) * 1e9:.6f}n {amp:.6e}",
                f"{(t0 + e + w) * 1e9:.6f}n {amp:.6e}", f"{(t0 + 2 * e + w) * 1e9:.6f}n 0"]
    return "IKICK 0 MP0 PWL(" + " ".join(pts) + ")"


ISF_COLUMNS = ["mp0", "mn0", "rp0", "rn0", "rp3", "rn3", "vbnr", "ns"]


def ns_probe(netlist):
    """The replica's NS node in the ISF run: xrings.xrepl.ns in the schematic, xrings.nsr in the
    drawn block's flat extraction (the label of layout/ugari_rings.tcl's top cell)."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"{netlist}: no such netlist")
    text = open(netlist, errors="replace").read().replace("\n+", " ")
    body = re.search(r"(?ims)^\s*\.subckt\s+ugari_rings\s.*?^\s*\.ends", text)
    if body is None:
        raise MeasureError(f"{netlist}: defines no ugari_rings")
    if re.search(r"(?im)^\s*x\S*\s+xrepl\b|^\s*xrepl\s", body.group(0)):
        return "xrings.xrepl.ns"
    if re.search(r"(?i)\bNSR\b", body.group(0)):
        return "xrings.nsr"
    raise MeasureError(f"{netlist}: ugari_rings has neither an instance XREPL nor a net NSR")


def isf_deck(corner, vdd, header, netlist, band, vctrl, kicks, tstop):
    body = open(os.path.join(ROOT, "benches", "jitter_isf.sp")).read().split("\n", 1)[1]
    if body.count("* STIMULUS\n") != 1:
        raise MeasureError("benches/jitter_isf.sp must hold one line '* STIMULUS'")
    stim = [f"VCS VCS 0 {vctrl:.5f}"] + [f"VB{b} B{b}S 0 {vdd * ((band >> b) & 1):.4f}"
                                          for b in range(4)] + [kick_source(kicks)]
    body = body.replace("* STIMULUS\n", "\n".join(stim) + "\n")
    body = body.replace("xrings.xrepl.ns", ns_probe(netlist))
    body, count = re.subn(r"(?m)^\.param tstop=\S+ step=\S+",
                          f".param tstop={tstop * 1e9:.4f}n step={STEP_PS}p", body)
    if count != 1:
        raise MeasureError("benches/jitter_isf.sp must hold one line '.param tstop=... step=...'")
    mid = 0.5 * vdd
    lines = head(f"Ugari jitter bench: ISF of the main ring at {corner}", header, netlist, vdd, LEVELS)
    lines.append(f".ic v(MP0)={mid + KICK_V:.3f} v(MN0)={mid - KICK_V:.3f} "
                 f"v(RP0)={mid + KICK_V:.3f} v(RN0)={mid - KICK_V:.3f}")
    return "\n".join(lines) + "\n" + body


def isf_run(folder, corner, vdd, header, netlist, band, vctrl):
    kicks, tstop = kick_plan(1.0 / F_TARGET)
    text = isf_deck(corner, vdd, header, netlist, band, vctrl, kicks, tstop)
    kept = spice.run_deck(folder, "jitter_isf", text, ["isf.dat"], kept={"isf.dat": "jitter_isf.dat"})
    return read_columns(kept["isf.dat"], ISF_COLUMNS), kicks


def tap_capacitance(data, kicks):
    """The tap's capacitance (F) from the kicks: dq over the jump of the kicked tap against its
    twin across each kick (the median). The stage drains part of the charge during the 12 ps
    pulse, so this is an upper estimate."""
    t = data["t"]
    diff = data["mp0"] - data["rp0"]
    c = []
    for a, b, q in kicks:
        dv = float(np.interp(b, t, diff) - np.interp(a, t, diff))
        if dv * q > 0:
            c.append(q / dv)
    if len(c) < len(kicks) // 2:
        raise MeasureError("the kicked tap did not move with the kicks' charge (wrong sign or no kick)")
    return float(np.median(c))


def measure_isf(data, kicks):
    t = data["t"]
    d_main, d_ref = data["mp0"] - data["mn0"], data["rp0"] - data["rn0"]
    shifts = isf.kick_shifts(t, d_main, d_ref, kicks, DRIFT_FROM_NS * 1e-9)
    free = (t >= DRIFT_FROM_NS * 1e-9) & (t < FIRST_KICK_NS * 1e-9)
    v_swing = float(data["rp0"][free].max() - data["rp0"][free].min())
    c_tap = tap_capacitance(data, kicks)
    q_max = c_tap * v_swing
    main = slice(0, KICKS_MAIN)
    part = lambda s, sl: {k: (v[sl] if isinstance(v, np.ndarray) else v) for k, v in s.items()}  # noqa: E731
    got = isf.isf(part(shifts, main), q_max)
    isf.check_sign(got["fit"])
    lin = isf.check_linearity(got["fit"], q_max, part(shifts, slice(KICKS_MAIN, None)))
    settle = float(np.max(shifts["settle"]))
    got.update(q_max=q_max, c_tap=c_tap, v_swing=v_swing, period=shifts["period"],
               linearity=lin, settle=settle, drift=shifts["drift"])
    for k in range(len(kicks)):
        log(f"kick {k:2d}: {kicks[k][2] * 1e15:+.2f} fC at {math.degrees(shifts['x'][k]):6.1f} deg: "
            f"phase {shifts['dphi'][k] * 1e3:+.4f} mrad, Gamma {shifts['dphi'][k] * q_max / kicks[k][2]:+.4f}")
    if lin > LINEARITY_MAX:
        raise MeasureError(f"the check kicks (other sign, twice the charge) differ from the ISF by "
                           f"{100 * lin:.1f} % of its peak (at most {100 * LINEARITY_MAX:.0f} %): not linear")
    if settle > SETTLE_MAX:
        raise MeasureError(f"a kick's shift still moved by {100 * settle:.1f} % over the last cycle "
                           f"before the next kick (at most {100 * SETTLE_MAX:.0f} %): not settled")
    return got


def cycle_points(data, n=NOISE_POINTS):
    """The replica's stage-0 voltages at n points of its last full cycle before the first kick
    (x = 0 at the rising zero crossing of RP0 - RN0): {x, inp, inn, outp, outn, ns}."""
    t = data["t"]
    d = data["rp0"] - data["rn0"]
    tr, sr = isf.zero_crossings(t, d)
    rising = tr[(sr > 0) & (tr < FIRST_KICK_NS * 1e-9)]
    if rising.size < 2:
        raise MeasureError("no full cycle of the replica before the first kick")
    a, b = rising[-2], rising[-1]
    ts = a + (b - a) * np.arange(n) / n
    pick = lambda name: np.interp(ts, t, data[name])  # noqa: E731
    # stage 0 takes the crossed connection: INP <- N3, INN <- P3
    return {"x": 2 * math.pi * np.arange(n) / n, "inp": pick("rn3"), "inn": pick("rp3"),
            "outp": pick("rp0"), "outn": pick("rn0"), "ns": pick("ns")}


# --- .noise -------------------------------------------------------------------------------

def fets_of(netlist, cell):
    """[(instance, model)] of the kit FETs of a subcircuit (names as ngspice's noise vectors
    take them: lower case, the model's own instance inside the kit's subcircuit)."""
    text = open(netlist).read().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    out = []
    for line in found.group(0).splitlines():
        m = re.match(r"(?i)^(x\S+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet\S*)", line.strip())
        if m:
            out.append((m.group(1).lower(), m.group(2).lower()))
    if not out:
        raise MeasureError(f"{cell} in {netlist} holds no kit FETs")
    return out


def noise_cmd(out, src):
    a, b, per = NOISE_F
    return f"noise v({out}) {src} dec {per} {a:g} {b:g} 1"


def stage_deck(header, netlist, vdd, pts, fets, name):
    vec = lambda inst, model: f"onoise.m.x0.{inst}.m{model}"  # noqa: E731
    lines = head("Ugari jitter bench: noise current of one stage into its tap OUTP", header,
                 netlist, vdd) + [
        "VDDA VDD 0 {vdd}",
        f"VINP INP 0 DC {pts['inp'][0]:.5f} AC 1",
        f"VINN INN 0 DC {pts['inn'][0]:.5f}",
        f"VNS NS 0 DC {pts['ns'][0]:.5f}",
        "VSP OUTP OPH 0",
        f"VHP OPH 0 DC {pts['outp'][0]:.5f}",
        f"VON OUTN 0 DC {pts['outn'][0]:.5f}",
        "HSP NP 0 VSP 1",
        "X0 INP INN OUTP OUTN NS VDD 0 ugari_delay",
        ".control", "set num_threads=1"]
    for j in range(len(pts["x"])):
        if j:
            lines += [f"alter VINP dc = {pts['inp'][j]:.5f}", f"alter VINN dc = {pts['inn'][j]:.5f}",
                      f"alter VNS dc = {pts['ns'][j]:.5f}", f"alter VHP dc = {pts['outp'][j]:.5f}",
                      f"alter VON dc = {pts['outn'][j]:.5f}"]
        lines += [noise_cmd("NP", "VINP"), f"setplot noise{2 * j + 1}",
                  f"wrdata {name}_{j:02d}.dat onoise_spectrum "
                  + " ".join(vec(i, m) + ".1overf" for i, m in fets) + " "
                  + " ".join(vec(i, m) for i, m in fets)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_noise(folder, header, netlist, vdd, pts):
    """{x, f, s_w (points x f), s_fl {device: points x f}, s_wd {device: points x f}} of the
    noise current into OUTP: white (all but flicker) and flicker, and each device's white."""
    fets = fets_of(netlist, "ugari_delay")
    name = "jitter_stage"
    files = [f"{name}_{j:02d}.dat" for j in range(len(pts["x"]))]
    kept = spice.run_deck(folder, name, stage_deck(header, netlist, vdd, pts, fets, name), files)
    f, s_w, s_fl, s_wd = None, [], {i: [] for i, _ in fets}, {i: [] for i, _ in fets}
    for j, file in enumerate(files):
        data = read_columns(kept[file], ["tot"] + [i for i, _ in fets] + [f"t_{i}" for i, _ in fets])
        if f is None:
            f = data["t"]
        elif data["t"].shape != f.shape or np.max(np.abs(data["t"] / f - 1)) > 1e-9:
            raise MeasureError(f"{kept[file]}: a frequency grid unlike the first point's")
        fl = sum(data[i] ** 2 for i, _ in fets)
        s_w.append(np.maximum(data["tot"] ** 2 - fl, 0.0))
        for i, _ in fets:
            s_fl[i].append(data[i] ** 2)
            s_wd[i].append(np.maximum(data[f"t_{i}"] ** 2 - data[i] ** 2, 0.0))
    return {"x": pts["x"], "f": f, "s_w": np.array(s_w),
            "s_fl": {i: np.array(v) for i, v in s_fl.items()},
            "s_wd": {i: np.array(v) for i, v in s_wd.items()}}


def sink_deck(header, netlist, vdd, band, vctrl, ns, sink_fets, bias_fets):
    sink = "0 0 0 0 0 0 T6 VDD 0 ugari_sink"
    vec = lambda x, inst, model: f"onoise.m.{x}.{inst}.m{model}"  # noqa: E731
    lines = head("Ugari jitter bench: the main ring's sink current noise, its own and the bias cell's",
                 header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}", "VEN EN 0 {vdd}", "VT6 T6 0 {vdd}",
        *(f"VB{k} BAND{k} 0 {vdd * ((band >> k) & 1):.4f}" for k in range(4)),
        f"VCT VCTRL 0 DC {vctrl:.5f} AC 1",
        "XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias",
        # both rings' sinks on VBNR, as in ugari_rings, their NS held at the ISF run's mean;
        # the first one's current is read
        f"XSA NSA VBNR {sink}", "VSA NSA NSAH 0", f"VNA NSAH 0 DC {ns:.5f}", "HA OA 0 VSA 1",
        f"XSA2 NSA2 VBNR {sink}", f"VNA2 NSA2 0 DC {ns:.5f}",
        ".control", "set num_threads=1",
        noise_cmd("OA", "VCT"), "setplot noise1",
        "wrdata sink_noise.dat onoise_spectrum "
        + " ".join(vec("xsa", i, m) for i, m in sink_fets) + " "
        + " ".join(vec("xbias", i, m) for i, m in bias_fets) + " "
        + " ".join(vec("xbias", i, m) + ".1overf" for i, m in bias_fets),
        "ac lin 1 1k 1k", "wrdata sink_gain.dat real(v(OA)) imag(v(OA))",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sink_noise(folder, header, netlist, vdd, band, vctrl, ns):
    """(f, S of the sink's own FETs, S of everything else: the bias cell through the sink
    (A^2/Hz), {bias FET: its S, and "flicker": the bias FETs' flicker alone}, dI_sink/dVCTRL
    (A/V))."""
    sink_fets, bias_fets = fets_of(netlist, "ugari_sink"), fets_of(netlist, "ugari_bias")
    files = ["sink_noise.dat", "sink_gain.dat"]
    kept = spice.run_deck(folder, "jitter_sink",
                          sink_deck(header, netlist, vdd, band, vctrl, ns, sink_fets, bias_fets), files)
    names = (["tot"] + [f"s_{i}" for i, _ in sink_fets] + [f"b_{i}" for i, _ in bias_fets]
             + [f"bf_{i}" for i, _ in bias_fets])
    d = read_columns(kept["sink_noise.dat"], names)
    words = open(kept["sink_gain.dat"]).read().split()
    try:
        gain = abs(complex(float(words[1]), float(words[3])))
    except (IndexError, ValueError):
        raise MeasureError(f"{kept['sink_gain.dat']}: not one row of an ac result") from None
    if not gain > 0:
        raise MeasureError("the sink's current does not follow VCTRL")
    s_sink = sum(d[f"s_{i}"] ** 2 for i, _ in sink_fets)
    s_bias = np.maximum(d["tot"] ** 2 - s_sink, 0.0)
    by_fet = {i: d[f"b_{i}"] ** 2 for i, _ in bias_fets}
    by_fet["flicker"] = sum(d[f"bf_{i}"] ** 2 for i, _ in bias_fets)
    return d["t"], s_sink, s_bias, by_fet, gain


def pump_deck(header, netlist, vdd, band, vctrl):
    lines = head("Ugari jitter bench: the charge pump's current noise with UP and DN on",
                 header, netlist, vdd) + [
        "VDDA VDD 0 {vdd}", "VEN EN 0 {vdd}", "VCPEN CP_EN 0 {vdd}",
        *(f"VB{k} BAND{k} 0 {vdd * ((band >> k) & 1):.4f}" for k in range(4)),
        "VUP UP 0 {vdd}", "VUPB UPB 0 0", "VDN DN 0 {vdd}", "VDNB DNB 0 0",
        "XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias",
        MODEL.instance(netlist, "ugari_cp", "XCP"),
        "VS VCTRL VCH 0", f"VCH VCH 0 DC {vctrl:.5f} AC 1", "HS OC 0 VS 1",
        ".control", "set num_threads=1",
        noise_cmd("OC", "VCH"), "setplot noise1", "wrdata pump_noise.dat onoise_spectrum",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(folder, header, netlist, vdd, band, vctrl):
    kept = spice.run_deck(folder, "jitter_pump", pump_deck(header, netlist, vdd, band, vctrl),
                          ["pump_noise.dat"])
    d = read_columns(kept["pump_noise.dat"], ["s"])
    return d["t"], d["s"] ** 2


# --- the bench ------------------------------------------------------------------------------

def ring_spectra(got, noise, f):
    """One ring's free-running S_phi of its eight taps' noise: white, flicker, and each
    device's flicker."""
    if noise["f"].shape != f.shape or np.max(np.abs(noise["f"] / f - 1)) > 1e-6:
        raise MeasureError("the stage's .noise grid is not the budget's")
    taps = 8
    white = taps * isf.white_phase(got["fit"], got["q_max"], noise["x"], noise["s_w"], f)
    per_dev = {d: taps * isf.flicker_phase(got["fit"], got["q_max"], noise["x"], s, f)
               for d, s in noise["s_fl"].items()}
    white_dev = {d: taps * isf.white_phase(got["fit"], got["q_max"], noise["x"], s, f)
                 for d, s in noise["s_wd"].items()}
    return white, sum(per_dev.values()), per_dev, white_dev


def side_a(folder, corner, vdd, header, sparse, netlist, band, vctrl):
    start = time.monotonic()
    data, kicks = isf_run(folder, corner, vdd, header, netlist, band, vctrl)
    log(f"the ISF run took {(time.monotonic() - start) / 60:.2f} minutes")
    got = measure_isf(data, kicks)
    pts = cycle_points(data)
    # one stage's and one sink's device noise alone: the drawn block's flat extraction defines
    # neither leaf, so these two decks take their schematic netlists (the same devices; the drawn
    # wires add capacitance, not noise) after the listed cells' netlist
    leafnet = levels.with_leaves(netlist, ["ugari_delay", "ugari_sink"], folder)
    noise = stage_noise(folder, sparse, leafnet, vdd, pts)
    free = (data["t"] >= DRIFT_FROM_NS * 1e-9) & (data["t"] < FIRST_KICK_NS * 1e-9)
    vbnr, ns = float(np.mean(data["vbnr"][free])), float(np.mean(data["ns"][free]))
    sink = sink_noise(folder, sparse, leafnet, vdd, band, vctrl, ns)
    return got, noise, sink, (vbnr, ns)


def side_b(folder, corner, vdd, header, sparse, netlist, band, vctrl):
    icp, _, overlap = MODEL.pump_gain(folder, corner, vdd, header, netlist, band, vctrl)
    lf = MODEL.loop_filter(folder, corner, vdd, header, netlist, vctrl)
    pump = pump_noise(folder, sparse, netlist, vdd, band, vctrl)
    start = time.monotonic()
    inj = MODEL.lock_range(folder, corner, vdd, header, netlist, band, vctrl)
    log(f"the injection lock-range run took {(time.monotonic() - start) / 60:.2f} minutes")
    if inj is None:
        raise MeasureError("benches/injection.py is not there: the lock range is not measured")
    return icp, overlap, lf, pump, inj


def measure(corner, vdd, temp, folder, header, netlist):
    """The bench's figures at one corner (see the module's docstring)."""
    start = time.monotonic()
    sparse = sparse_header(folder, header)
    tun = MODEL.tuning(folder, corner, vdd, header, netlist, with_640=False)
    band, vctrl, kvco = tun["band"], tun["vctrl"], tun["kvco"]
    log(f"the tuning points took {(time.monotonic() - start) / 60:.2f} minutes: band {band}, "
        f"VCTRL {vctrl:.4f} V, K_VCO {kvco / 1e6:.1f} MHz/V")
    a, b = spice.side_by_side(
        [lambda: side_a(folder, corner, vdd, header, sparse, netlist, band, vctrl),
         lambda: side_b(folder, corner, vdd, header, sparse, netlist, band, vctrl)], workers=2)
    got, noise, (f_s, s_sink, s_bias, bias_fets, di_dv), (vbnr, ns) = a
    icp, overlap, lf, (f_p, s_cp), (inj_low, inj_high, f_free) = b
    f = noise_budget.grid(NOISE_F[0], NOISE_F[1], NOISE_F[2])
    for name, grid_f in (("sink", f_s), ("pump", f_p)):
        if grid_f.shape != f.shape or np.max(np.abs(grid_f / f - 1)) > 1e-6:
            raise MeasureError(f"the {name}'s .noise grid is not the budget's")
    white, flicker, per_dev, white_dev = ring_spectra(got, noise, f)
    k_i = kvco / di_dv
    duty = overlap * FREF
    p = dict(ring_thermal_free=white, ring_flicker_free=flicker, s_sink=s_sink, s_bias=s_bias,
             k_i=k_i, s_cp_on=s_cp, cp_duty=duty, kvco=kvco, icp=icp, r=lf["r"], c1=lf["c1"],
             c2=lf["c2"], inj_low_pct=inj_low, inj_high_pct=inj_high, temp_k=temp + 273.15)
    spectra, derived = noise_budget.budget(f, p)
    rms = noise_budget.rms_table(f, spectra)
    # each device's share of the ring's flicker jitter at the output (same transfer)
    tr = spectra["ring_flicker"] / np.maximum(flicker, 1e-300)
    fl_total = noise_budget.integrate(f, spectra["ring_flicker"])
    shares = {d: 100 * noise_budget.integrate(f, s * tr) / fl_total for d, s in per_dev.items()}
    th_tr = spectra["ring_thermal"] / np.maximum(white, 1e-300)
    th_total = noise_budget.integrate(f, spectra["ring_thermal"])
    th_shares = {d: 100 * noise_budget.integrate(f, s * th_tr) / th_total for d, s in white_dev.items()}
    # each bias-cell FET's share of the bias cell's jitter (its density over the total's)
    b_total = noise_budget.integrate(f, spectra["bias_cell"])
    b_tr = spectra["bias_cell"] / np.maximum(s_bias, 1e-300)
    b_shares = {d: 100 * noise_budget.integrate(f, s * b_tr) / b_total for d, s in bias_fets.items()}
    noise_budget.write_spectra(
        os.path.join(folder, "phase_noise.dat"), f, spectra,
        [f"corner {corner}: an estimate from .noise (ugari_delay and ugari_sink on their "
         "schematics) and the ISF (the ring pair of the listed cells' netlist)",
         f"gamma_rms {got['gamma_rms']:.4f} gamma_dc {got['gamma_dc']:.4f} "
         f"rms_ps {rms['total']:.3f} f_inj_hz {derived['f_inj_hz']:.4e}"])
    at = lambda s, hz: 10 * math.log10(float(np.interp(math.log10(hz), np.log10(f), s)) / 2)  # noqa: E731
    figures = {
        "rms_ps": rms["total"],
        **{f"rms_{k}_ps": rms[k] for k in noise_budget.SOURCES},
        "gamma_rms": got["gamma_rms"], "gamma_dc": got["gamma_dc"],
        "q_max_fc": got["q_max"] * 1e15, "c_tap_ff": got["c_tap"] * 1e15,
        "v_swing_v": got["v_swing"], "kick_fc": KICK_Q * 1e15,
        "kick_of_q_max_pct": 100 * KICK_Q / got["q_max"],
        "isf_kicks": float(KICKS_MAIN + len(KICKS_CHECK)),
        "isf_linearity_pct": 100 * got["linearity"], "isf_settle_pct": 100 * got["settle"],
        "f_isf_mhz": 1e-6 / got["period"],
        "band_800": float(band), "vctrl_800_v": vctrl, "kvco_mhz_per_v": kvco / 1e6,
        "icp_ua": icp * 1e6, "pfd_overlap_ps": overlap * 1e12, "cp_duty_pct": 100 * duty,
        "lf_r_kohm": lf["r"] / 1e3, "lf_c1_pf": lf["c1"] * 1e12, "lf_c2_pf": lf["c2"] * 1e12,
        "inj_low_pct": inj_low, "inj_high_pct": inj_high, "f_free_main_mhz": f_free / 1e6,
        "f_inj_mhz": derived["f_inj_hz"] / 1e6,
        "vbnr_v": vbnr, "ns_v": ns, "sink_gain_ua_per_v": di_dv * 1e6,
        "k_i_mhz_per_ua": k_i * 1e-12,
        "l_total_1mhz_dbc": at(spectra["total"], 1e6),
        "l_ring_free_1mhz_dbc": at(white + flicker, 1e6),
        **{f"flicker_share_{d}_pct": v for d, v in shares.items() if v >= 0.1},
        **{f"thermal_share_{d}_pct": v for d, v in th_shares.items() if v >= 0.1},
        **{f"bias_share_{d}_pct": v for d, v in b_shares.items() if v >= 1.0},
    }
    return figures


def main():
    settings = signoff_env("jitter", "corner", "vdd", "temp", "dir", "header", "netlist")
    # not on the loop bench's chain of runs: this bench's runs yield to it (ugari_meas.spice)
    spice.yield_priority()
    return run_command_bench(
        "jitter", lambda: measure(*settings), errors=(MeasureError, noise_budget.BudgetError),
        before=lambda: log("an estimate from .noise and the impulse sensitivity function, not a noisy transient"))


if __name__ == "__main__":
    sys.exit(main())
