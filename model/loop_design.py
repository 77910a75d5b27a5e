#!/usr/bin/env python3
"""Loop design of the Ugari replica loop: a type-II, third-order charge-pump PLL.

Blocks (linear, continuous-time model; valid while the loop bandwidth is far below the
reference, here fc / fref = 0.02 .. 0.025):

    PFD + CP       K_pd  = I_CP / (2 pi)                         [A / rad]
    loop filter    Z(s)  = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    ring           K_v / s,   K_v = 2 pi K_VCO                   [rad / s / V]
    divider        1 / N

    open loop      G(s)  = K_pd Z(s) K_v / (N s) = I_CP K_VCO Z(s) / (N s)

Zero and pole of the filter:  w_z = 1 / (R C1),   w_p = (C1 + C2) / (R C1 C2) = b w_z,
with b = 1 + C1 / C2.  The phase of G at w is  atan(w / w_z) - atan(w / w_p)  above -180 deg;
it peaks at  w_c = sqrt(w_z w_p) = w_z sqrt(b), where the phase margin is

    PM = atan(sqrt(b)) - atan(1 / sqrt(b)).

Placing the unity gain there, |Z(j w_c)| = sqrt(b) / (w_c (C1 + C2)), so

    C1 + C2 = I_CP K_VCO sqrt(b) / (N w_c^2),   C1 = (C1 + C2)(b - 1) / b,
    C2 = (C1 + C2) / b,                         R  = sqrt(b) / (w_c C1).

The loop gain is the product I_CP K_VCO.  The charge pump's current follows the band code
(ugari_cp):

    I_CP = (2 + 0.75 BAND) I_u,

I_u being one unit of the pump (a copy of the bias cell's CPB current per direction): two
always-on units and binary weights of 0.75 unit switched by BAND0..3.  The rings' current is
(2 + BAND) units of the bias cell's reference plus the fine current, times the sinks' ratio.  In a
current-starved ring f rises with the starve current I, and K_VCO = (df/dI)(dI_fine/dV): at a
given frequency a slow corner needs a higher band, that is more current, and its K_VCO is
lower by nearly that factor, so K_VCO I_CP stays nearly the same over the corners at a given
frequency.  Between 640 and 800 MHz it still moves: the band steps by whole codes.  The
weights follow the pump current that puts each corner's measured point (K_VCO from the
settled VCTRL search of the model bench, the filter as measured at that corner) at 2 MHz:
about 1.2 units at band 0 (ff), 2.2 and 2.5 at bands 1 and 2 (tt), 4.0 and 4.8 at bands 3
and 5 (ss), a line of slope near 0.75 unit a band through about 1.1 units at band 0
(model/README.md, "Loop design").

The filter is then chosen for the whole set of operating points, (I_CP, K_VCO) measured at
each corner at 640 and 800 MHz: a grid over b and over the design's centre gain, each
candidate rounded to what the kit draws, keeping the one whose worst bandwidth error over
the set is least while every phase margin stays at or above PM_MIN and C1 + C2 within
C_TOTAL_AIM.  The band at each frequency is the one the band search takes: the band whose
frequency at mid-range VCTRL (vdd / 2, where LF_PRE puts it) is nearest the target; VCTRL by
interpolation of that band's tuning curve, K_VCO its local slope there.

The passive second-order filter and the loop's crossover follow "Study on Phase Locked Loop
using Injection-Locked Ring Oscillator" (J. Han), sections 2.3.2, 2.3.3 and 2.3.5 (eq. 2.34,
2.37, 2.43); the loop is the replica loop of section 4.3.  Values are rounded to what the kit
draws (MIM capacitor of whole 30 x 30 um unit squares for C1, a 30 um wide rectangle for C2,
a 0.35 um wide high-sheet poly resistor in 0.1 um steps of length), and the bandwidth and
phase margin are recomputed from the rounded values.

Prints every result as a `name = value` line; other lines carry no ` = `.  Usage:
    python3 model/loop_design.py                          drawn filter at the nominal point
    python3 model/loop_design.py --kvco MHZ_PER_V --icp UA   design for one point
    python3 model/loop_design.py --tuning DIR --icp-table FILE
        DIR holds CORNER/tuning.dat (benches/tuning.sp, one folder per corner, named as
        signoff names corners, e.g. tt_025C_1v80); FILE holds the pump's measured I_CP,
        rows "corner band vctrl_v icp_ua" (python3 -m ugari_meas.pump).  Designs the filter
        for all corners at 640 and 800 MHz and prints the table; exits 1 when a point
        misses the bandwidth window or the phase margin.
    python3 model/loop_design.py --point NAME:KVCO:ICP[:R_KOHM:C1_PF:C2_PF] ... [--design]
        Operating points given directly (K_VCO in MHz/V, I_CP in uA, and optionally the
        filter as measured at that corner, e.g. by the model bench): the drawn filter at
        each point (its nominal values scaled by the measured ones' ratio to nominal where
        given), or with --design the filter chosen for those points.  Exits 1 as above.
"""
import argparse
import glob
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq

# --- Specification of the loop ---------------------------------------------------------
F_REF = 100e6          # Hz, reference at the top of the 80-100 MHz range (the 800 MHz case)
N_DIV = 8              # divider ratio
F_C = 2e6              # Hz, loop bandwidth: unity gain of the open loop
F_C_TOL = 0.30         # the bandwidth's window: F_C within +-30 % at every corner and frequency
PM_MIN = 50.0          # deg, least phase margin at every corner and frequency
PM_TARGET = 60.0       # deg, designed phase margin of the one-point design
F_TARGETS = (640e6, 800e6)   # Hz, output frequencies the table is made at

# --- Nominal point: tt_025C_1v80, 800 MHz (the one-point design and the loop bench) ---------
# K_VCO of the replica ring at tt, 800 MHz: band 5, VCTRL 0.949 V, from the loopgain bench's
# settled VCTRL search on the sink-fed rings (benches/model.py, tt_025C_1v80, schematic).
KVCO_MHZ_PER_V = 216.0
BAND_NOMINAL = 5

# --- Charge pump: (PUMP_OFFSET_UNITS + PUMP_STEP_UNITS BAND) units, each a copy of the bias
# cell's CPB.  The loop gain is the charge the CP delivers per unit of phase error, measured on
# the transistor bias + PFD + CP + filter (benches/cp_gain.sp: FB +-50 ps from REF, net charge
# per reference cycle, divided by the offset): per unit, I_CP_EFF_PER_UNIT at tt (schematic).
# It sets only the loop bench's run length (its settling estimate).  The design itself
# takes I_CP measured at each corner, band and VCTRL (model/pump_icp.dat), not this figure.
PUMP_OFFSET_UNITS = 2.0        # the pump's always-on units (ugari_cp: MNCS, MNCSH and MPCS, MPCSH)
PUMP_STEP_UNITS = 0.75         # units per band code step (ugari_cp: binary weights of 0.75 unit)
I_CP_UNIT = 10e-6              # A, CPB reference current of the bias cell at tt
I_CP_EFF_PER_UNIT = 5.42e-6    # A, charge per phase error per unit, tt (31.19 uA / 5.75 units at
                               # band 5, loopgain bench at tt_025C_1v80 on the sink-fed rings)
C_TOTAL_MAX = 30e-12   # F, area budget of C1 + C2 (kit MIM, about 2 fF/um^2)
C_TOTAL_AIM = 25e-12   # F, largest total that is chosen, 5 pF below the budget

# --- Drawn filter (cells/ugari_lf.sch) -------------------------------------------------------
R_LEN_UM = 15.5        # um, R1: res_high_po_0p35
C1_MF = 8             # C1: MIM squares of 30 x 30 um
C2_L_UM = 23.0         # um, C2: one MIM of 30 um x C2_L_UM

# --- Kit devices (tt, transistor-level runs of single devices) ---------------------------
MIM_F_PER_UM2 = 2.03e-15     # F/um^2, sky130_fd_pr__cap_mim_m3_1 (20 x 20 um -> 0.812 pF)
MIM_UNIT_UM = 30.0           # um, unit square side of the MIM array
RES_OHM_PER_UM = 995.0       # ohm/um, sky130_fd_pr__res_high_po_0p35 (10 um -> 10.91 kohm,
RES_END_OHM = 963.0          # ohm      30 um -> 30.81 kohm: 995 ohm/um plus 963 ohm of heads)


def pump_units(band):
    """Units of the band-weighted pump at a band code: PUMP_OFFSET_UNITS + PUMP_STEP_UNITS BAND."""
    band = int(band)
    if not 0 <= band <= 15:
        raise ValueError(f"band code {band} outside 0..15")
    return PUMP_OFFSET_UNITS + PUMP_STEP_UNITS * band


def loop_filter(s, r, c1, c2):
    """Z(s) of R + C1 in series, in parallel with C2."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco_hz_per_v, r, c1, c2, n=N_DIV):
    """G(j 2 pi f) = I_CP K_VCO Z / (N s), with K_VCO in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco_hz_per_v * loop_filter(s, r, c1, c2) / (n * s)


def bw_pm(icp, kvco, r, c1, c2, n=N_DIV):
    """(bandwidth in Hz, phase margin in deg): unity gain of G and 180 deg + its phase there.

    icp in A (charge per phase error), kvco in Hz/V, r in ohm, c1 and c2 in F."""
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2), ("n", n)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"bw_pm: {name} must be a positive number, got {value!r}")
    mag = lambda f: abs(open_loop(f, icp, kvco, r, c1, c2, n)) - 1.0
    fc = brentq(mag, 1.0, 1e12)
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, icp, kvco, r, c1, c2, n)))
    return float(fc), float(pm)


def crossover_and_margin(icp, kvco, r, c1, c2):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop (N = N_DIV)."""
    return bw_pm(icp, kvco, r, c1, c2)


def b_for_margin(pm_deg):
    """b = 1 + C1/C2 from PM = atan(sqrt(b)) - atan(1/sqrt(b))."""
    return brentq(lambda b: np.degrees(np.arctan(np.sqrt(b)) - np.arctan(1 / np.sqrt(b)))
                  - pm_deg, 1.0001, 1e4)


def ideal_values(icp, kvco, fc=F_C, pm=PM_TARGET, n=N_DIV, b=None):
    """R, C1, C2, b that put the unity gain of (icp, kvco) at fc with the peak phase there."""
    wc = 2 * np.pi * fc
    b = b_for_margin(pm) if b is None else b
    c_tot = icp * kvco * np.sqrt(b) / (n * wc ** 2)
    c1 = c_tot * (b - 1) / b
    c2 = c_tot / b
    r = np.sqrt(b) / (wc * c1)
    return r, c1, c2, b


def round_mim(c):
    """Whole MIM unit squares for C1; C2 gets a rectangle with its L rounded to 1 um."""
    unit = MIM_F_PER_UM2 * MIM_UNIT_UM ** 2
    return max(1, int(round(c / unit)))


def realise(r, c1, c2):
    mf1 = round_mim(c1)
    c1_r = mf1 * MIM_F_PER_UM2 * MIM_UNIT_UM ** 2
    l2 = max(2.0, round(c2 / (MIM_F_PER_UM2 * MIM_UNIT_UM)))
    c2_r = MIM_F_PER_UM2 * MIM_UNIT_UM * l2
    lr = max(1.0, round((r - RES_END_OHM) / RES_OHM_PER_UM, 1))
    r_r = lr * RES_OHM_PER_UM + RES_END_OHM
    return dict(r=r_r, r_len_um=lr, c1=c1_r, c1_mf=mf1, c2=c2_r, c2_l_um=l2)


def drawn():
    """The drawn filter's R, C1, C2 (nominal kit values)."""
    return dict(r=R_LEN_UM * RES_OHM_PER_UM + RES_END_OHM, r_len_um=R_LEN_UM,
                c1=C1_MF * MIM_F_PER_UM2 * MIM_UNIT_UM ** 2, c1_mf=C1_MF,
                c2=MIM_F_PER_UM2 * MIM_UNIT_UM * C2_L_UM, c2_l_um=C2_L_UM)


def closed_loop_step(icp, kvco, r, c1, c2, phase_step_out_deg=90.0, tol_out_deg=5.0,
                     t_end=5e-6, npts=200001):
    """Lock time of the linear loop after a reference phase step (output degrees).

    Error transfer E(s) = 1 / (1 + G(s)); the output phase error after a step of size A
    is A e(t), e(t) the step response of E.  Solved as a state-space model by scipy."""
    from scipy import signal
    # G(s) = K (1 + s tz) / (s^2 (1 + s tp)),  K = I_CP K_VCO / (N (C1 + C2))
    c_tot = c1 + c2
    k = icp * kvco / (N_DIV * c_tot)
    tz = r * c1
    tp = r * c1 * c2 / c_tot
    num_g = np.array([k * tz, k])
    den_g = np.array([tp, 1.0, 0.0, 0.0])
    den_e = np.polyadd(den_g, num_g)
    sys_e = signal.lti(den_g, den_e)
    t = np.linspace(0, t_end, npts)
    t, e = signal.step(sys_e, T=t)
    err = phase_step_out_deg * e
    outside = np.nonzero(np.abs(err) > tol_out_deg)[0]
    return t[outside[-1] + 1] if outside.size else 0.0


# --- Operating points from measured tuning and pump data -----------------------------------

def corner_vdd(corner):
    """Supply of a corner named as signoff names it (..._1v80 -> 1.80 V)."""
    m = re.search(r"(\d)v(\d\d)$", corner)
    if not m:
        raise ValueError(f"corner name {corner!r} does not end in its supply (e.g. _1v80)")
    return int(m.group(1)) + int(m.group(2)) / 100.0


def operating_point(bands, vdd, f_target):
    """(band, VCTRL, K_VCO in Hz/V) at which the ring holds f_target (Hz).

    bands: {band: (vctrl array, freq array in MHz)} as ugari_meas.tuning.read gives it.
    The band is the one whose frequency at vdd / 2 is nearest f_target (the band search);
    VCTRL by linear interpolation of that band's curve; K_VCO its local slope, the secant
    slopes of the neighbouring points interpolated at that VCTRL."""
    if not bands:
        raise ValueError("no tuning data")
    mid = 0.5 * vdd
    f_mid = {b: float(np.interp(mid, v, f)) for b, (v, f) in bands.items()}
    band = min(f_mid, key=lambda b: abs(f_mid[b] * 1e6 - f_target))
    v, f = bands[band]
    ft = f_target / 1e6
    if not (f.min() <= ft <= f.max()):
        raise ValueError(f"band {band} does not hold {ft:.1f} MHz ({f.min():.1f}-{f.max():.1f} MHz)")
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"band {band}: frequency does not rise with VCTRL")
    vctrl = float(np.interp(ft, f, v))
    slopes = np.diff(f) / np.diff(v)
    kvco = float(np.interp(vctrl, 0.5 * (v[1:] + v[:-1]), slopes)) * 1e6
    if not kvco > 0:
        raise ValueError(f"band {band}: K_VCO at {vctrl:.3f} V is not positive")
    return band, vctrl, kvco


def read_icp_table(path):
    """{corner: {band: (vctrl array, icp array in A)}} from rows 'corner band vctrl_v icp_ua'
    ('#' starts a comment)."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 4:
                raise ValueError(f"{path}:{number}: expected 'corner band vctrl_v icp_ua'")
            try:
                band, vctrl, icp = int(words[1]), float(words[2]), float(words[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: not numbers: {line.strip()[:60]!r}") from None
            if not (np.isfinite(vctrl) and np.isfinite(icp) and icp > 0):
                raise ValueError(f"{path}:{number}: garbled point: {line.strip()[:60]!r}")
            table.setdefault(words[0], {}).setdefault(band, []).append((vctrl, icp * 1e-6))
    if not table:
        raise ValueError(f"{path}: no points")
    out = {}
    for corner, bands in table.items():
        out[corner] = {}
        for band, points in bands.items():
            points.sort()
            out[corner][band] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return out


def icp_at(table, corner, band, vctrl):
    """Measured I_CP (A) of that corner and band at vctrl (linear in VCTRL between the
    measured points, the nearest end outside them)."""
    if corner not in table or band not in table[corner]:
        raise ValueError(f"no measured I_CP for {corner} band {band}: run "
                         f"python3 -m ugari_meas.pump at that corner, band and VCTRL {vctrl:.3f} V")
    v, i = table[corner][band]
    return float(np.interp(vctrl, v, i))


def table_points(tuning_dir, icp_path, f_targets=F_TARGETS):
    """Operating points of every corner under tuning_dir at each target frequency:
    dicts of corner, f, band, vctrl, kvco (Hz/V), icp (A)."""
    from ugari_meas import tuning  # noqa: E402  (the tuning bench's reader)
    files = sorted(glob.glob(os.path.join(tuning_dir, "*", "tuning.dat")))
    if not files:
        raise ValueError(f"no */tuning.dat under {tuning_dir}")
    icps = read_icp_table(icp_path)
    points = []
    for path in files:
        corner = os.path.basename(os.path.dirname(path))
        vdd = corner_vdd(corner)
        bands = tuning.read(path)
        for f in f_targets:
            band, vctrl, kvco = operating_point(bands, vdd, f)
            points.append(dict(corner=corner, f=f, band=band, vctrl=vctrl, kvco=kvco,
                               icp=icp_at(icps, corner, band, vctrl)))
    return points


def evaluate(points, rz):
    """Bandwidth and phase margin of the filter rz at each point (added to copies).  A point
    may carry r_scale, c1_scale, c2_scale: its corner's R, C1, C2 over their nominal values."""
    out = []
    for p in points:
        bw, pm = bw_pm(p["icp"], p["kvco"], rz["r"] * p.get("r_scale", 1.0),
                       rz["c1"] * p.get("c1_scale", 1.0), rz["c2"] * p.get("c2_scale", 1.0))
        out.append(dict(p, bw=bw, pm=pm))
    return out


def parse_point(text):
    """A point 'NAME:KVCO_MHZ_PER_V:ICP_UA[:R_KOHM:C1_PF:C2_PF]' as a dict of corner (the
    name), kvco (Hz/V), icp (A) and, with the measured filter, its scales against the drawn
    filter's nominal values."""
    words = text.split(":")
    if len(words) not in (3, 6):
        raise ValueError(f"point {text!r}: expected NAME:KVCO:ICP or NAME:KVCO:ICP:R:C1:C2")
    try:
        nums = [float(w) for w in words[1:]]
    except ValueError:
        raise ValueError(f"point {text!r}: not numbers") from None
    if not all(np.isfinite(x) and x > 0 for x in nums):
        raise ValueError(f"point {text!r}: every value must be a positive number")
    p = dict(corner=words[0], f=float("nan"), band=-1, vctrl=float("nan"),
             kvco=nums[0] * 1e6, icp=nums[1] * 1e-6)
    if len(nums) == 5:
        d = drawn()
        p.update(r_scale=nums[2] * 1e3 / d["r"], c1_scale=nums[3] * 1e-12 / d["c1"],
                 c2_scale=nums[4] * 1e-12 / d["c2"])
    return p


def worst_bw_error(evaluated):
    return max(abs(e["bw"] / F_C - 1.0) for e in evaluated)


def design_for_points(points, b_grid=np.arange(6.0, 30.01, 0.25),
                      centre_grid=np.linspace(-0.5, 0.5, 101)):
    """The realised filter whose worst bandwidth error over points is least, with every
    phase margin >= PM_MIN and C1 + C2 <= C_TOTAL_AIM.  The candidates put the unity gain of
    a centre gain (the geometric mean of I_CP K_VCO over the points, times e^centre) at F_C
    with the peak phase there, for each b.  Returns (realised filter, its evaluated points)."""
    if not points:
        raise ValueError("no operating points")
    gains = np.array([p["icp"] * p["kvco"] for p in points])
    g0 = float(np.exp(np.mean(np.log(gains))))
    best = None
    for b in b_grid:
        for c in centre_grid:
            r, c1, c2, _ = ideal_values(g0 * np.exp(c), 1.0, b=b)
            rz = realise(r, c1, c2)
            if rz["c1"] + rz["c2"] > C_TOTAL_AIM:
                continue
            ev = evaluate(points, rz)
            if min(e["pm"] for e in ev) < PM_MIN:
                continue
            score = (round(worst_bw_error(ev), 3), rz["c1"] + rz["c2"])
            if best is None or score < best[0]:
                best = (score, rz, ev)
    if best is None:
        raise ValueError("no filter within the capacitor aim keeps the phase margin at every point")
    return best[1], best[2]


def print_filter(rz):
    for name, val in (
        ("r_kohm", rz["r"] / 1e3), ("r_len_um", rz["r_len_um"]), ("c1_pf", rz["c1"] * 1e12),
        ("c1_mf_30x30", rz["c1_mf"]), ("c2_pf", rz["c2"] * 1e12), ("c2_l_um_w30", rz["c2_l_um"]),
        ("c_total_pf", (rz["c1"] + rz["c2"]) * 1e12),
        ("fz_mhz", 1 / (2 * np.pi * rz["r"] * rz["c1"]) / 1e6),
        ("fp_mhz", (rz["c1"] + rz["c2"]) / (2 * np.pi * rz["r"] * rz["c1"] * rz["c2"]) / 1e6),
    ):
        print(f"{name} = {val:.6g}")


def main_table(tuning_dir, icp_path, check_drawn, points=None):
    points = table_points(tuning_dir, icp_path) if points is None else points
    if check_drawn:
        rz = drawn()
        ev = evaluate(points, rz)
        print("drawn filter (cells/ugari_lf.sch) at the measured points")
    else:
        rz, ev = design_for_points(points)
        print("filter designed for the measured points")
    print_filter(rz)
    print("corner | f MHz | band | VCTRL V | K_VCO MHz/V | I_CP uA | bandwidth MHz | PM deg")
    for e in ev:
        f = f"{e['f'] / 1e6:.0f}" if np.isfinite(e["f"]) else "-"
        band = str(e["band"]) if e["band"] >= 0 else "-"
        vctrl = f"{e['vctrl']:.3f}" if np.isfinite(e["vctrl"]) else "-"
        print(f"{e['corner']} | {f} | {band} | {vctrl} | "
              f"{e['kvco'] / 1e6:.1f} | {e['icp'] * 1e6:.2f} | {e['bw'] / 1e6:.3f} | {e['pm']:.1f}")
    for e in ev:
        tag = (e["corner"] if not np.isfinite(e["f"])
               else f"{e['corner'].split('_')[0]}_{e['f'] / 1e6:.0f}")
        print(f"bandwidth_mhz_{tag} = {e['bw'] / 1e6:.4g}")
        print(f"phase_margin_deg_{tag} = {e['pm']:.4g}")
    err = worst_bw_error(ev)
    pm = min(e["pm"] for e in ev)
    print(f"bandwidth_error_worst_pct = {100 * err:.3g}")
    print(f"phase_margin_least_deg = {pm:.4g}")
    if err > F_C_TOL or pm < PM_MIN:
        print("loop design misses the bandwidth window or the phase margin", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kvco", type=float, default=None, help="oscillator gain, MHz/V (one point)")
    ap.add_argument("--icp", type=float, default=None,
                    help="effective charge-pump current (charge per phase error), uA (one point)")
    ap.add_argument("--tuning", default=None, help="folder of CORNER/tuning.dat")
    ap.add_argument("--icp-table", default=None, help="measured I_CP rows 'corner band vctrl_v icp_ua'")
    ap.add_argument("--drawn", action="store_true",
                    help="with --tuning: evaluate the drawn filter instead of designing one")
    ap.add_argument("--point", action="append", default=None,
                    help="operating point NAME:KVCO_MHZ_PER_V:ICP_UA[:R_KOHM:C1_PF:C2_PF] (repeat)")
    ap.add_argument("--design", action="store_true",
                    help="with --point: design the filter for the points instead of the drawn one")
    a = ap.parse_args(argv)
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    if a.point:
        if a.tuning or a.icp_table or a.kvco is not None or a.icp is not None:
            ap.error("--point goes alone (with --design)")
        try:
            return main_table(None, None, not a.design, [parse_point(t) for t in a.point])
        except ValueError as error:
            print(f"loop_design: error: {error}", file=sys.stderr)
            return 1
    if a.tuning or a.icp_table:
        if not (a.tuning and a.icp_table):
            ap.error("--tuning and --icp-table go together")
        try:
            return main_table(a.tuning, a.icp_table, a.drawn)
        except ValueError as error:
            print(f"loop_design: error: {error}", file=sys.stderr)
            return 1
    kvco = (KVCO_MHZ_PER_V if a.kvco is None else a.kvco) * 1e6
    icp = pump_units(BAND_NOMINAL) * I_CP_EFF_PER_UNIT if a.icp is None else a.icp * 1e-6
    if a.kvco is None and a.icp is None:
        rz = drawn()
        print("drawn filter (cells/ugari_lf.sch) at the nominal point")
    else:
        r, c1, c2, b = ideal_values(icp, kvco)
        rz = realise(r, c1, c2)
        print(f"b_c1_over_c2_plus_1 = {b:.6g}")
    fc, pm = bw_pm(icp, kvco, rz["r"], rz["c1"], rz["c2"])
    t_lock = closed_loop_step(icp, kvco, rz["r"], rz["c1"], rz["c2"])
    print(f"kvco_mhz_per_v = {kvco / 1e6:.6g}")
    print(f"fref_mhz = {F_REF / 1e6:.6g}")
    print(f"n_div = {N_DIV}")
    print(f"icp_ua = {icp * 1e6:.6g}")
    print_filter(rz)
    print(f"bandwidth_mhz = {fc / 1e6:.6g}")
    print(f"phase_margin_deg = {pm:.6g}")
    print(f"lock_time_linear_us = {t_lock * 1e6:.6g}")
    if pm < PM_MIN or rz["c1"] + rz["c2"] > C_TOTAL_MAX:
        print("loop design misses its phase margin or its capacitor budget", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
