#!/usr/bin/env python3
"""Loop design of the Ugari replica loop: a type-II, third-order charge-pump PLL.

Blocks (linear, continuous-time model; valid while the loop bandwidth is far below the
reference, here fc / fref = 0.02):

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

The passive second-order filter and the loop's crossover follow "Study on Phase Locked Loop
using Injection-Locked Ring Oscillator" (J. Han), sections 2.3.2, 2.3.3 and 2.3.5 (eq. 2.34,
2.37, 2.43); the loop is the replica loop of section 4.3.  The chosen values are then rounded
to what the kit draws (MIM capacitor of whole 30 x 30 um unit squares for C1, a 30 um wide
rectangle for C2, a 0.35 um wide high-sheet poly resistor in 0.1 um steps of length), and the bandwidth and phase margin are recomputed from the rounded values.

Prints every result as a `name = value` line.  Usage:
    python3 model/loop_design.py [--kvco MHZ_PER_V] [--icp UA]
"""
import argparse
import sys

import numpy as np
from scipy.optimize import brentq

# --- Specification of the loop ---------------------------------------------------------
F_REF = 100e6          # Hz, reference at the top of the 80-100 MHz range (the 800 MHz case)
N_DIV = 8              # divider ratio
F_C = 2e6              # Hz, loop bandwidth: unity gain of the open loop
PM_MIN = 55.0          # deg, least phase margin
PM_TARGET = 60.0       # deg, designed phase margin (5 deg above the least)

# --- Measured oscillator gain ------------------------------------------------------------
# K_VCO of the replica ring at tt, at the lock point (band 2, VCTRL 0.84 V: secant of the
# tuning bench's 0.8-1.0 V step), from the ring's tuning bench (transistor-level simulation
# of the schematic).  See model/README.md for its source.
KVCO_MHZ_PER_V = 411.0

# --- Charge pump: its unit is the 10 uA reference of the bias cell, mirrored 1:M ----------
# The loop gain is the charge the CP delivers per unit of phase error, measured on the
# transistor PFD + CP (small phase offsets, net charge over one reference cycle, divided by
# the offset): per 10 uA unit, I_CP_EFF_PER_UNIT.  It is lower than the DC current of a
# unit (I_CP_DC_PER_UNIT) because the steering node of each branch settles during the
# pulse.  Both from the PFD + CP bench at tt (transistor-level simulation of the schematic).
I_CP_UNIT = 10e-6              # A, CPB reference current at tt
I_CP_DC_PER_UNIT = 9.15e-6     # A, DC up/down current per unit at VCTRL = 0.9 V, tt (36.6 uA / 4)
I_CP_EFF_PER_UNIT = 8.85e-6    # A, charge per phase error per unit, tt, 0.9 V (35.4 uA / 4)
UNIT_CHOICES = (1, 2, 3, 4)
C_TOTAL_MAX = 30e-12   # F, area budget of C1 + C2 (kit MIM, about 2 fF/um^2)
C_TOTAL_AIM = 25e-12   # F, largest total that is chosen, 5 pF below the budget

# --- Kit devices (tt, transistor-level runs of single devices) ---------------------------
MIM_F_PER_UM2 = 2.03e-15     # F/um^2, sky130_fd_pr__cap_mim_m3_1 (20 x 20 um -> 0.812 pF)
MIM_UNIT_UM = 30.0           # um, unit square side of the MIM array
RES_OHM_PER_UM = 995.0       # ohm/um, sky130_fd_pr__res_high_po_0p35 (10 um -> 10.91 kohm,
RES_END_OHM = 963.0          # ohm      30 um -> 30.81 kohm: 995 ohm/um plus 963 ohm of heads)


def loop_filter(s, r, c1, c2):
    """Z(s) of R + C1 in series, in parallel with C2."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco_hz_per_v, r, c1, c2, n=N_DIV):
    """G(j 2 pi f) = I_CP K_VCO Z / (N s), with K_VCO in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco_hz_per_v * loop_filter(s, r, c1, c2) / (n * s)


def crossover_and_margin(icp, kvco, r, c1, c2):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    mag = lambda f: abs(open_loop(f, icp, kvco, r, c1, c2)) - 1.0
    fc = brentq(mag, 1e3, 1e9)
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, icp, kvco, r, c1, c2)))
    return fc, pm


def b_for_margin(pm_deg):
    """b = 1 + C1/C2 from PM = atan(sqrt(b)) - atan(1/sqrt(b))."""
    return brentq(lambda b: np.degrees(np.arctan(np.sqrt(b)) - np.arctan(1 / np.sqrt(b)))
                  - pm_deg, 1.0001, 1e4)


def ideal_values(icp, kvco, fc=F_C, pm=PM_TARGET, n=N_DIV):
    wc = 2 * np.pi * fc
    b = b_for_margin(pm)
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
    lr = round((r - RES_END_OHM) / RES_OHM_PER_UM, 1)
    r_r = lr * RES_OHM_PER_UM + RES_END_OHM
    return dict(r=r_r, r_len_um=lr, c1=c1_r, c1_mf=mf1, c2=c2_r, c2_l_um=l2)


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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kvco", type=float, default=KVCO_MHZ_PER_V,
                    help="measured oscillator gain, MHz/V")
    ap.add_argument("--icp", type=float, default=None,
                    help="effective charge-pump current (charge per phase error), uA")
    a = ap.parse_args(argv)
    kvco = a.kvco * 1e6
    if a.icp is not None:
        icp = a.icp * 1e-6
        units = icp / I_CP_EFF_PER_UNIT
    else:
        # most units whose capacitors stay within the aimed area: more current means less
        # relative effect of leakage and switch charge, and less R noise for a given C
        units = UNIT_CHOICES[0]
        for m in UNIT_CHOICES:
            r_, c1_, c2_, _ = ideal_values(m * I_CP_EFF_PER_UNIT, kvco)
            if c1_ + c2_ <= C_TOTAL_AIM:
                units = m
        icp = units * I_CP_EFF_PER_UNIT
    r, c1, c2, b = ideal_values(icp, kvco)
    rz = realise(r, c1, c2)
    fc, pm = crossover_and_margin(icp, kvco, rz["r"], rz["c1"], rz["c2"])
    t_lock = closed_loop_step(icp, kvco, rz["r"], rz["c1"], rz["c2"])
    if pm < PM_MIN or rz["c1"] + rz["c2"] > C_TOTAL_MAX:
        print("loop design misses its phase margin or its capacitor budget", file=sys.stderr)
        rc = 1
    else:
        rc = 0
    out = [
        ("kvco_mhz_per_v", a.kvco),
        ("fref_mhz", F_REF / 1e6),
        ("n_div", N_DIV),
        ("cp_units", units),
        ("icp_nominal_ua", units * I_CP_UNIT * 1e6),
        ("icp_dc_ua", units * I_CP_DC_PER_UNIT * 1e6),
        ("icp_ua", icp * 1e6),
        ("b_c1_over_c2_plus_1", b),
        ("r_ideal_kohm", r / 1e3),
        ("c1_ideal_pf", c1 * 1e12),
        ("c2_ideal_pf", c2 * 1e12),
        ("r_kohm", rz["r"] / 1e3),
        ("r_len_um", rz["r_len_um"]),
        ("c1_pf", rz["c1"] * 1e12),
        ("c1_mf_30x30", rz["c1_mf"]),
        ("c2_pf", rz["c2"] * 1e12),
        ("c2_l_um_w30", rz["c2_l_um"]),
        ("c_total_pf", (rz["c1"] + rz["c2"]) * 1e12),
        ("fz_mhz", 1 / (2 * np.pi * rz["r"] * rz["c1"]) / 1e6),
        ("fp_mhz", (rz["c1"] + rz["c2"]) / (2 * np.pi * rz["r"] * rz["c1"] * rz["c2"]) / 1e6),
        ("bandwidth_mhz", fc / 1e6),
        ("phase_margin_deg", pm),
        ("lock_time_linear_us", t_lock * 1e6),
    ]
    for name, val in out:
        print(f"{name} = {val:.6g}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
