#!/usr/bin/env python3
"""Noise budget of the Ugari PLL: the phase noise of each source at the main ring's I output,
and the integrated jitter. An estimate: ngspice has no periodic noise analysis and its devices
are silent in transient, so every source's spectrum comes from `.noise` at operating points and
every conversion to phase from simulated sensitivities (the ring's ISF from charge kicks, K_VCO
and the bias cell's gain), in bench `jitter` (benches/jitter.py).

Spectra are single-sided: S_phi(f) in rad^2/Hz (L(f) = S_phi(f) / 2 in dBc/Hz), noise
currents in A^2/Hz, voltages in V^2/Hz. f is the offset from the carrier.

Loop (model/loop_design.py): the replica loop's open-loop gain
    G(f) = I_CP K_VCO Z(f) / (N s),  s = j 2 pi f,
    Z(f) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))),
and T = G / (1 + G), the replica's tracking of REF.

Main ring: outside the loop, on the same VCTRL and VBNR, pulled to REF at every reference edge
by its injection switch. Its phase tracks REF's (times N) through a first-order low-pass and
its own phase error decays through the complementary high-pass (Adler's equation linearised
about the lock point, "A Study of Locking Phenomena in Oscillators", R. Adler):
    LP(f) = f_inj / (j f + f_inj),   HP(f) = j f / (j f + f_inj),
with the pole f_inj = f0 sqrt(r_low r_high), r_low and r_high the measured lock range below
and above the free-running ring as fractions of f0: for dphi/dt = dw - (a + b sin phi), with
a lock range of w_H above and w_L below (a = (w_H - w_L)/2, b = (w_H + w_L)/2), the restoring
slope at the lock point dw = 0 is b cos(phi0) = sqrt(w_H w_L).

Sources at the I output (each term's path):
  ring thermal, ring flicker  the main ring's own (HP), and the replica's, which the loop
                              puts on VCTRL (T) and so on the main ring: S x (1 + |T|^2) |HP|^2.
                              S from the ISF (ugari_meas.isf): the 2 x 4 taps of a ring, each
                              with its stage's devices' noise current into it.
  ring sinks                  the main ring's sink (a frequency modulation by its current,
                              K_I = df/dI_sink) and the replica's through the loop:
                              K_I^2 S_sink / f^2 (1 + |T|^2) |HP|^2.
  bias cell                   its noise on VBNR moves both rings' sinks alike; the loop takes
                              it out of the replica, and so of the main ring, below the loop's
                              bandwidth: K_I^2 S_bias / f^2 |1 / (1 + G)|^2 |HP|^2.
  charge pump                 its current noise (on while UP and DN overlap at lock: duty
                              t_overlap / T_REF) into the filter:
                              VCTRL: S_cp duty |Z / (1 + G)|^2; phase K_VCO^2 S_VCTRL / f^2 |HP|^2.
  filter resistor             4 k T R in series with R, to VCTRL through C1 / (C1 + C2 + s R C1 C2),
                              closed loop / (1 + G); phase as the pump's.
  reference                   REF's phase noise (an input requirement, REF_L_DBC) times N:
                              N^2 S_ref |LP + HP T|^2.

Integrated jitter: sigma_t = sqrt(int S_phi df) / (2 pi f0) over 10 kHz to 40 MHz.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_design  # noqa: E402

K_BOLTZ = 1.380649e-23
N_DIV = 8
F_OUT = 800e6                  # Hz, the I output
F_INT = (10e3, 40e6)           # Hz, the specification's integration band
F_PLOT = (1e3, 100e6)          # Hz, the budget's span
# The reference's phase noise, an input requirement of the datasheet (at 100 MHz): offset (Hz),
# L (dBc/Hz); log-linear between the points, flat beyond the ends.
REF_L_DBC = ((1e3, -120.0), (1e4, -135.0), (1e5, -145.0), (1e6, -150.0), (1e8, -150.0))
SOURCES = ("ring_thermal", "ring_flicker", "ring_sinks", "bias_cell", "charge_pump",
           "filter_resistor", "reference")


class BudgetError(Exception):
    """An input of the budget is missing or is not a usable number."""


def grid(f_lo=F_PLOT[0], f_hi=F_PLOT[1], per_decade=10):
    n = int(round(per_decade * math.log10(f_hi / f_lo)))
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n + 1)


def open_loop(f, icp, kvco, r, c1, c2, n=N_DIV):
    return loop_design.open_loop(np.asarray(f, dtype=float), icp, kvco, r, c1, c2, n)


def injection_pole(f0, low_pct, high_pct):
    """The main ring's tracking pole (Hz) from its lock range (percent below and above)."""
    if not (low_pct > 0 and high_pct > 0):
        raise BudgetError(f"the lock range must be open on both sides ({low_pct}, {high_pct} %)")
    return f0 * math.sqrt(low_pct * high_pct) / 100.0


def hp_lp(f, f_inj):
    jf = 1j * np.asarray(f, dtype=float)
    return jf / (jf + f_inj), f_inj / (jf + f_inj)


def ref_phase(f, points=REF_L_DBC):
    """S_phi of REF (rad^2/Hz, single-sided: 2 x 10^(L/10))."""
    lf = np.log10([p[0] for p in points])
    ll = np.array([p[1] for p in points])
    l_dbc = np.interp(np.log10(np.asarray(f, dtype=float)), lf, ll)
    return 2.0 * 10.0 ** (l_dbc / 10.0)


def fm_phase(f, k_hz_per_unit, s_in):
    """Phase spectrum of a frequency modulation k (Hz per A or V) by a noise of density s_in."""
    f = np.asarray(f, dtype=float)
    return k_hz_per_unit ** 2 * np.asarray(s_in, dtype=float) / f ** 2


def integrate(f, s, f_lo=F_INT[0], f_hi=F_INT[1]):
    """int S df over [f_lo, f_hi], S taken as a power law between grid points (exact for
    1/f^n). The band must lie inside the grid."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise BudgetError("integrate: frequency and spectrum must be equal arrays of two or more points")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise BudgetError("integrate: the frequencies must be positive and rise")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise BudgetError("integrate: the spectrum holds a negative value, nan or inf")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or not f_hi > f_lo:
        raise BudgetError(f"integrate: the band {f_lo:g}..{f_hi:g} Hz is not inside the grid "
                          f"{f[0]:g}..{f[-1]:g} Hz")
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-300))
    edges = np.unique(np.clip(np.concatenate([[f_lo, f_hi], f]), f_lo, f_hi))
    total = 0.0
    for a, b in zip(edges[:-1], edges[1:]):
        # the power law of the grid interval holding [a, b]
        k = min(max(int(np.searchsorted(f, a, side="right")) - 1, 0), f.size - 2)
        slope = (ls[k + 1] - ls[k]) / (lf[k + 1] - lf[k])
        s_a = math.exp(ls[k] + slope * (math.log(a) - lf[k]))
        if abs(slope + 1.0) < 1e-9:
            total += s_a * a * math.log(b / a)
        else:
            total += s_a * a / (slope + 1.0) * ((b / a) ** (slope + 1.0) - 1.0)
    return total


def jitter_ps(f, s, f0=F_OUT, f_lo=F_INT[0], f_hi=F_INT[1]):
    return math.sqrt(integrate(f, s, f_lo, f_hi)) / (2 * math.pi * f0) * 1e12


REQUIRED = ("ring_thermal_free", "ring_flicker_free", "s_sink", "s_bias", "k_i",
            "s_cp_on", "cp_duty", "kvco", "icp", "r", "c1", "c2", "inj_low_pct",
            "inj_high_pct", "temp_k")


def budget(f, p, f0=F_OUT):
    """Each source's S_phi (rad^2/Hz) at the I output on the grid f, from the inputs p:
      ring_thermal_free, ring_flicker_free  one ring's free-running S_phi of its taps' noise
      s_sink, s_bias     noise current density of one ring's sink (its own devices) and of the
                         bias cell through that sink (A^2/Hz, arrays on f)
      k_i                df / dI_sink (Hz/A)
      s_cp_on, cp_duty   the pump's output current density with UP and DN on (A^2/Hz), the
                         fraction of a REF period they are on
      kvco (Hz/V), icp (A), r, c1, c2     the loop
      inj_low_pct, inj_high_pct           the injection lock range
      temp_k             the corner's temperature in kelvin (the resistor's 4 k T R)
    Returns ({source: S_phi}, {name: derived number})."""
    missing = [k for k in REQUIRED if k not in p]
    if missing:
        raise BudgetError(f"budget: inputs missing: {', '.join(missing)}")
    f = np.asarray(f, dtype=float)
    for k in REQUIRED:
        v = np.asarray(p[k], dtype=float)
        if v.shape not in ((), f.shape):
            raise BudgetError(f"budget: {k} is neither a number nor an array on the grid")
        if not np.all(np.isfinite(v)) or np.any(v < 0):
            raise BudgetError(f"budget: {k} is negative, nan or inf")
    for k in ("kvco", "icp", "r", "c1", "c2", "k_i", "temp_k"):
        if not float(p[k]) > 0:
            raise BudgetError(f"budget: {k} must be positive")
    g = open_loop(f, p["icp"], p["kvco"], p["r"], p["c1"], p["c2"])
    t = g / (1 + g)
    e = 1 / (1 + g)
    f_inj = injection_pole(f0, p["inj_low_pct"], p["inj_high_pct"])
    hp, lp = hp_lp(f, f_inj)
    hp2 = np.abs(hp) ** 2
    s = 1j * 2 * math.pi * f
    z = loop_design.loop_filter(s, p["r"], p["c1"], p["c2"])
    r, c1, c2 = p["r"], p["c1"], p["c2"]
    s_vc_cp = p["s_cp_on"] * p["cp_duty"] * np.abs(z * e) ** 2
    s_vr = 4 * K_BOLTZ * p["temp_k"] * r
    s_vc_r = s_vr * np.abs(c1 / (c1 + c2 + s * r * c1 * c2) * e) ** 2
    both = 1 + np.abs(t) ** 2
    out = {
        "ring_thermal": p["ring_thermal_free"] * both * hp2,
        "ring_flicker": p["ring_flicker_free"] * both * hp2,
        "ring_sinks": fm_phase(f, p["k_i"], p["s_sink"]) * both * hp2,
        "bias_cell": fm_phase(f, p["k_i"], p["s_bias"]) * np.abs(e) ** 2 * hp2,
        "charge_pump": fm_phase(f, p["kvco"], s_vc_cp) * hp2,
        "filter_resistor": fm_phase(f, p["kvco"], s_vc_r) * hp2,
        "reference": N_DIV ** 2 * ref_phase(f) * np.abs(lp + hp * t) ** 2,
    }
    out = {k: np.broadcast_to(np.asarray(v, dtype=float), f.shape).copy() for k, v in out.items()}
    out["total"] = sum(out[k] for k in SOURCES)
    return out, {"f_inj_hz": f_inj}


def rms_table(f, spectra, f0=F_OUT):
    """{source: rms jitter (ps) over the integration band}, and the total."""
    return {k: jitter_ps(f, v, f0) for k, v in spectra.items()}


def write_spectra(path, f, spectra, header_lines=()):
    """The spectra as L(f) (dBc/Hz) columns: frequency, then each source and the total."""
    names = list(SOURCES) + ["total"]
    with open(path, "w") as out:
        out.write("# phase noise at the I output, L(f) in dBc/Hz (S_phi / 2), single sideband; "
                  "written by benches/jitter.py (model/noise_budget.py)\n")
        for line in header_lines:
            out.write(f"# {line}\n")
        out.write("# f_hz " + " ".join(names) + "\n")
        for k, fk in enumerate(f):
            vals = [10 * math.log10(max(spectra[n][k] / 2, 1e-300)) for n in names]
            out.write(f"{fk:.6e} " + " ".join(f"{v:.3f}" for v in vals) + "\n")


def read_spectra(path):
    """(f, {name: L dBc/Hz}) from write_spectra's file."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: no such file")
    names = None
    rows = []
    for number, line in enumerate(open(path), 1):
        if line.startswith("# f_hz"):
            names = line.split()[2:]
            continue
        if line.startswith("#") or not line.strip():
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            raise BudgetError(f"{path}:{number}: not a row of numbers") from None
        if names is None or len(row) != len(names) + 1:
            raise BudgetError(f"{path}:{number}: {len(row)} numbers, not one a column")
        rows.append(row)
    if names is None or not rows:
        raise BudgetError(f"{path}: no column line or no rows")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise BudgetError(f"{path}: rows of unequal width or not one column a name")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}
