"""Charge-pump gain from the bench benches/cp_gain.sp: the charge per reference cycle that
ugari_pfd + ugari_cp put into ugari_lf at a fixed REF-to-FB offset, biased by ugari_bias.

  cycle_charges   charge (C) of a current waveform in each window [edge - lead, edge - lead + T)
  charge_gain     I_CP (A) = (q_late - q_early) / (2 toff), the mean over the steady cycles;
                  q_late from the slice whose FB lags REF (up charge), q_early from the one
                  whose FB leads
  startup         VCTRL of the zero-offset slice against its preset over the first cycles after
                  CP_EN rises: the largest departure and the change per cycle
  band_bits       BAND0..BAND3 levels (0/1) of a band code
  run_cp_gain     writes the deck (kit header, leaf netlists, .param vdd, the preset) in a
                  folder, runs ngspice on one thread and returns the measured figures
  icp             run_cp_gain's I_CP alone, in A

Every function raises MeasureError on input it cannot judge (missing or garbled data, a run
that does not cover the cycles asked for, a gain that is not positive: FB's late and early
slices swapped or the pump's directions crossed).
"""
import os
import re

import numpy as np

from . import MeasureError
from .spice import own_data, run_deck
from .waveform import crossings, finite, read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "cp_gain.sp")
COLUMNS = ["refs", "i0", "ip", "im", "vc0", "vcp", "vcm", "cp_en"]

FREF = 100e6            # Hz, the deck's reference
LEAD = 1e-9             # s, each cycle's window starts this long before the REF edge
T_CP = 20e-9             # s, CP_EN rises here (the deck's t_cp)
TOFF = 50e-12           # s, FB lags (slice P) or leads (slice M) REF by this much
STEADY = (3, 8)         # cycles after CP_EN over which the gain is averaged (first, last)
START_CYCLES = 5        # cycles after CP_EN over which VCTRL's start is judged


def cycle_charges(t, i, edges, period, lead=LEAD):
    """Charge of i(t) over [e - lead, e - lead + period) for each edge e (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.size < 2 or t.size != i.size:
        raise MeasureError("a current waveform needs two or more points of equal count")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("the current waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards in the current waveform")
    if not period > 0:
        raise MeasureError("the reference period must be positive")
    out = []
    for e in np.asarray(edges, dtype=float):
        t0, t1 = e - lead, e - lead + period
        if t0 < t[0] or t1 > t[-1]:
            raise MeasureError(f"the run does not cover the cycle {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
        sel = (t > t0) & (t < t1)
        tt = np.concatenate([[t0], t[sel], [t1]])
        ii = np.concatenate([[np.interp(t0, t, i)], i[sel], [np.interp(t1, t, i)]])
        out.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return np.array(out)


def charge_gain(q_late, q_early, toff):
    """I_CP (A) from the charges of the late-FB and early-FB slices over the same cycles."""
    q_late = np.asarray(q_late, dtype=float)
    q_early = np.asarray(q_early, dtype=float)
    if q_late.size == 0 or q_late.size != q_early.size:
        raise MeasureError("the late and early slices need the same, non-zero number of cycles")
    if not toff > 0:
        raise MeasureError("the offset must be positive")
    gain = float(np.mean(q_late - q_early) / (2.0 * toff))
    if not gain > 0:
        raise MeasureError(f"charge gain {gain * 1e6:.3g} uA is not positive: late and early "
                           "slices swapped, or the pump's directions crossed")
    return finite("icp", gain)


def startup(t, vc, edges, vpre, cycles=START_CYCLES):
    """VCTRL of the zero-offset slice after CP_EN: (largest |VCTRL - vpre| up to the end of
    cycle `cycles`, VCTRL change per cycle over those cycles), both in V."""
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} REF edges after CP_EN, {cycles + 1} needed")
    t_end = edges[cycles] - LEAD
    if t_end > t[-1]:
        raise MeasureError("the run ends before the start-up window does")
    sel = t <= t_end
    dev = float(np.max(np.abs(vc[sel] - vpre)))
    v_first = float(np.interp(edges[0] - LEAD, t, vc))
    v_last = float(np.interp(t_end, t, vc))
    return finite("startup_dev", dev), finite("startup_slope", (v_last - v_first) / cycles)


def band_bits(band):
    band = int(band)
    if not 0 <= band <= 15:
        raise MeasureError(f"band code {band} outside 0..15")
    return [(band >> k) & 1 for k in range(4)]


def measure(path, vpre, fref=FREF, t_cp=T_CP, toff=TOFF, steady=STEADY):
    """Figures of one cp_gain.dat (see COLUMNS)."""
    d = read_columns(path, COLUMNS)
    t = d["t"]
    vdd = float(np.max(d["refs"]))
    if not vdd > 0.5:
        raise MeasureError(f"{path}: REF never rises")
    edges = crossings(t, d["refs"], 0.5 * vdd, rising=True)
    edges = edges[edges > t_cp + LEAD]
    period = 1.0 / fref
    first, last = steady
    if edges.size < last + 1:
        raise MeasureError(f"{path}: {edges.size} REF edges after CP_EN, {last + 1} needed")
    q0 = cycle_charges(t, d["i0"], edges[: last + 1], period)
    qp = cycle_charges(t, d["ip"], edges[: last + 1], period)
    qm = cycle_charges(t, d["im"], edges[: last + 1], period)
    icp = charge_gain(qp[first:last + 1], qm[first:last + 1], toff)
    dev, slope = startup(t, d["vc0"], edges, vpre)
    q_first = q0[:START_CYCLES]
    return {
        "icp": icp,
        "q_zero": float(np.mean(q0[first:last + 1])),
        "static_offset": float(-np.mean(q0[first:last + 1]) / icp),
        "q_first_max_dev": float(np.max(np.abs(q_first - np.mean(q0[first:last + 1])))),
        "startup_dev": dev,
        "startup_slope": slope,
    }


def set_param(text, name, value):
    pattern = re.compile(rf"^\.param {name}=.*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"benches/cp_gain.sp must hold one line '.param {name}=...'")
    return pattern.sub(f".param {name}={value}", text)


def run_cp_gain(folder, header, netlist, vdd, band, vctrl=None, toff=TOFF, tstop=120e-9,
                name="cp_gain"):
    """Run benches/cp_gain.sp in folder at one band code and VCTRL preset (default vdd/2).

    header: the kit header of the corner (models, .temp, options); netlist: a file, or a list
    of files, holding the leaf cells. Returns measure()'s figures; raises MeasureError when
    ngspice fails or writes no data."""
    vctrl = 0.5 * vdd if vctrl is None else float(vctrl)
    os.makedirs(folder, exist_ok=True)
    netlists = [netlist] if isinstance(netlist, str) else list(netlist)
    for path in [header, *netlists]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    body = open(DECK).read().split("\n", 1)[1]
    for bit, level in enumerate(band_bits(band)):
        body = set_param(body, f"b{bit}", level)
    body = set_param(body, "vctrl_pre", f"{vctrl:.5f}")
    body = set_param(body, "toff", f"{toff * 1e12:.3f}p")
    body = set_param(body, "tstop", f"{tstop * 1e9:.3f}n")
    ic = " ".join(f"v({node})={vctrl:.5f}" for node in
                  ("VC0", "x0.xlf.VC1", "VCP", "xp.xlf.VC1", "VCM", "xm.xlf.VC1"))
    lines = [f"* Ugari charge-pump gain bench, band {int(band)}, VCTRL {vctrl:.3f} V "
             "(written by ugari_meas/pump.py)",
             f'.include "{header}"', *(f'.include "{p}"' for p in netlists),
             f".param vdd={vdd}", f".ic {ic}"]
    # each run writes a data file of its own name, so that runs side by side do not share one
    body, data = own_data(body, "cp_gain.dat", name)
    kept = run_deck(folder, name, "\n".join(lines) + "\n" + body, [data],
                    kept={data: f"{name}.dat"})[data]
    return measure(kept, vctrl, toff=toff)


def icp(folder, header, netlist, vdd, band, vctrl=None, **kw):
    """I_CP (A) of the pump at one band code and VCTRL."""
    return run_cp_gain(folder, header, netlist, vdd, band, vctrl, **kw)["icp"]


def main(argv=None):
    """python3 -m ugari_meas.pump --header H --netlist F [F ...] --vdd V --band B
    [--vctrl V] [--folder DIR] [--corner NAME --table FILE]: one run of the bench; prints its
    figures as `name = value` and, with --table, appends 'corner band vctrl_v icp_ua'."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="charge-pump gain bench (benches/cp_gain.sp)")
    ap.add_argument("--header", required=True, help="kit header of the corner")
    ap.add_argument("--netlist", required=True, nargs="+",
                    help="leaf netlists: ugari_bias, ugari_pfd, ugari_cp, ugari_lf")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vctrl", type=float, default=None, help="VCTRL preset (default vdd/2)")
    ap.add_argument("--folder", default="cp_gain_run")
    ap.add_argument("--corner", default=None, help="corner name for the table row")
    ap.add_argument("--table", default=None, help="file the row is appended to")
    a = ap.parse_args(argv)
    if a.table and not a.corner:
        ap.error("--table needs --corner")
    try:
        r = run_cp_gain(a.folder, a.header, a.netlist, a.vdd, a.band, a.vctrl)
    except MeasureError as error:
        print(f"pump: error: {error}", file=sys.stderr)
        return 1
    vctrl = 0.5 * a.vdd if a.vctrl is None else a.vctrl
    print(f"icp_ua = {r['icp'] * 1e6:.5g}")
    print(f"q_zero_fc = {r['q_zero'] * 1e15:.4g}")
    print(f"static_offset_ps = {r['static_offset'] * 1e12:.4g}")
    print(f"q_first_max_dev_fc = {r['q_first_max_dev'] * 1e15:.4g}")
    print(f"startup_dev_mv = {r['startup_dev'] * 1e3:.4g}")
    print(f"startup_slope_mv_per_cycle = {r['startup_slope'] * 1e3:.4g}")
    if a.table:
        with open(a.table, "a") as handle:
            handle.write(f"{a.corner} {a.band} {vctrl:.4f} {r['icp'] * 1e6:.4f}\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
