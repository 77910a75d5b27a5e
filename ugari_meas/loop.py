"""Loop bench figures: lock of the replica and of the main ring, reference spur, power.

Input: the `wrdata` file of benches/loop.sp with the vectors COLUMNS (time column before each).
The hold window is the last HOLD_CYCLES whole reference cycles of the run (rising REF edges),
or, where the run goes on past the lock run with a reference phase step (the loop bench), the
last of them before t_end: what follows is not read.

  replica_wander_deg  peak-to-peak over the hold window of the divided replica's phase at the
                      PFD: each rising FB edge against the nearest rising REF edge, in output
                      degrees (360 degrees = one period of 8 x REF)
  main_wander_deg     peak-to-peak over the hold window of the main ring's I phase against
                      the reference: in each reference cycle, the circular mean of the phases of
                      its eight rising I edges on the grid of 8 x REF started at that REF edge
  main_edge_pp_deg    peak-to-peak of the phase of every single rising I edge in the window on
                      that grid (the pattern within a reference cycle included; reported only)
  ref_spur_dbc        largest of the two spurs at one reference offset from the carrier, in the
                      spectrum of I sliced at VDD/2 over the hold window (whole reference cycles
                      of edges), against the carrier, from the edge times (ugari_meas.spur); where
                      both lie below the floor the edge times resolve, it is that floor and a
                      words line says so
  power_mw            mean supply power of the IP over the hold window
  replica_lock_us / main_lock_us
                      the time after which the per-cycle phase stays within 2.5 output degrees
                      of its hold-window mean (reported only)
  replica_drift_deg / main_drift_deg (settling)
                      the mean phase over the hold window's last SETTLE_PART cycles less that
                      over its first SETTLE_PART: how far the ring still moves in the window
                      (the loop bench reruns a lock run whose rings have not settled)

Usage: python3 -m ugari_meas.loop FILE --vdd VOLTS [--cycles N]
"""
import argparse
import sys

import numpy as np

from . import MeasureError, print_figures
from .spur import ref_spur
from .waveform import crossings, finite, read_columns, wrap_deg

COLUMNS = ["ref", "fb", "i", "ib", "vctrl", "ivdd"]
HOLD_CYCLES = 50
DIVIDE = 8
SETTLED_DEG = 2.5
SETTLE_PART = 10        # cycles at each end of the hold window that settling compares


def ref_period(ref_edges):
    if len(ref_edges) < 3:
        raise MeasureError("fewer than three reference edges")
    return float(np.mean(np.diff(ref_edges)))


def replica_phases(ref_edges, fb_edges, t_out):
    """Phase of each FB edge against the nearest REF edge, output degrees; one per REF edge
    that has an FB edge within half a reference period (FB late is positive)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise MeasureError("no FB edges")
    t_ref = t_out * DIVIDE
    times, phases = [], []
    for r in ref_edges:
        k = int(np.argmin(np.abs(fb_edges - r)))
        if abs(fb_edges[k] - r) < 0.5 * t_ref:
            times.append(r)
            phases.append(360.0 * (fb_edges[k] - r) / t_out)
    return np.array(times), np.array(phases)


def main_phases(ref_edges, sig_edges, t_out):
    """Per reference cycle: the circular mean phase of the signal's rising edges in that cycle on
    the 8 x REF grid started at the cycle's REF edge, and every single edge phase.
    Returns (cycle start times, cycle phases unwrapped, edge phases on the first cycle's branch)."""
    sig_edges = np.asarray(sig_edges, dtype=float)
    starts, means, singles = [], [], []
    for r0, r1 in zip(ref_edges[:-1], ref_edges[1:]):
        inside = sig_edges[(sig_edges >= r0) & (sig_edges < r1)]
        if inside.size == 0:
            continue
        theta = np.deg2rad(360.0 * (inside - r0) / t_out)
        vector = np.mean(np.exp(1j * theta))
        if abs(vector) < 1e-6:
            raise MeasureError("the output's edges in a reference cycle have no mean phase")
        starts.append(r0)
        means.append(np.rad2deg(np.angle(vector)))
        singles.extend(np.rad2deg(theta))
    if len(means) < 2:
        raise MeasureError("fewer than two reference cycles hold output edges")
    means = np.array(means)
    unwrapped = means[0] + np.concatenate([[0.0], np.cumsum(wrap_deg(np.diff(means)))])
    singles = np.array(singles)
    singles = unwrapped.mean() + wrap_deg(singles - unwrapped.mean())
    return np.array(starts), unwrapped, singles


def peak_to_peak(x):
    x = np.asarray(x, dtype=float)
    if x.size < 2:
        raise MeasureError("fewer than two values for a peak-to-peak")
    return float(x.max() - x.min())


def settle_time(times, phases, hold_start):
    """The time after which the phase stays within SETTLED_DEG of its mean in the hold window."""
    ref = float(np.mean(phases[times >= hold_start]))
    outside = np.nonzero(np.abs(phases - ref) > SETTLED_DEG)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    return float(times[last + 1]) if last + 1 < len(times) else float("inf")


def power_mw(t, i_vdd, vdd, t0, t1):
    """Mean power delivered by the supply source (ngspice's source current is negative when
    the source delivers power), mW."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError("the power window holds fewer than two samples")
    mean_i = np.trapezoid(i_vdd[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    p = -mean_i * vdd * 1e3
    if p <= 0:
        raise MeasureError(f"the supply delivers no power ({p:.3g} mW): wrong current or sign")
    return float(p)


def _before(data, t_end):
    """The record up to t_end (all of it when t_end is None)."""
    if t_end is None:
        return data
    keep = data["t"] <= t_end
    if keep.sum() < 2:
        raise MeasureError(f"the run holds no record before {t_end:.4g} s")
    return {name: np.asarray(values)[keep] for name, values in data.items()}


def hold_edges(data, vdd, cycles=HOLD_CYCLES, t_end=None):
    """REF's rising edges of the run up to t_end, and those of the hold window: the last
    cycles + 1 of them."""
    data = _before(data, t_end)
    ref_edges = crossings(data["t"], data["ref"], 0.5 * vdd)
    if len(ref_edges) < cycles + 2:
        raise MeasureError(f"the run holds {len(ref_edges)} reference edges; the hold window needs {cycles + 2}")
    return ref_edges, ref_edges[-(cycles + 1):]


def block_power(currents, vdd, t0, t1):
    """{block: mean power (mW)} over t0..t1 from each block's supply current (an ammeter's
    current, positive into the block: ugari_meas.levels.split_supplies), in a dict with "t"."""
    t = np.asarray(currents["t"])
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError("the power window holds fewer than two samples")
    out = {}
    for name, i in currents.items():
        if name == "t":
            continue
        mean_i = np.trapezoid(np.asarray(i)[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        out[name] = finite(f"power of {name}", float(mean_i * vdd * 1e3))
    if not out:
        raise MeasureError("no block currents to read")
    return out


def figures(data, vdd, cycles=HOLD_CYCLES, t_end=None):
    ref_edges, hold = hold_edges(data, vdd, cycles, t_end)
    data = _before(data, t_end)
    t = data["t"]
    half = 0.5 * vdd
    t_ref = ref_period(hold)
    t_out = t_ref / DIVIDE
    hold_start, hold_end = float(hold[0]), float(hold[-1])

    fb_times, fb_phase = replica_phases(ref_edges, crossings(t, data["fb"], half), t_out)
    in_hold = (fb_times >= hold_start) & (fb_times <= hold_end)
    if in_hold.sum() < cycles:
        raise MeasureError(f"only {in_hold.sum()} REF edges in the hold window have an FB edge near them")
    starts, main_phase, singles = main_phases(hold, crossings(t, data["i"], half), t_out)
    if len(starts) < cycles:
        raise MeasureError(f"only {len(starts)} reference cycles of the hold window hold I edges")
    all_starts, all_main, _ = main_phases(ref_edges, crossings(t, data["i"], half), t_out)
    all_main = all_main - all_main[all_starts >= hold_start][0] + main_phase[0]

    spur = ref_spur(t, data["i"], half, hold_start, t_ref, cycles, DIVIDE)
    if spur.at_floor:
        print(f"loop: {spur.note()}")
    values = {
        "replica_wander_deg": peak_to_peak(fb_phase[in_hold]),
        "main_wander_deg": peak_to_peak(main_phase),
        "main_edge_pp_deg": peak_to_peak(singles),
        "ref_spur_dbc": spur.dbc,
        "power_mw": power_mw(t, data["ivdd"], vdd, hold_start, hold_end),
        "hold_cycles": float(cycles),
        "fref_mhz": 1e-6 / t_ref,
        "vctrl_hold_v": float(np.mean(data["vctrl"][(t >= hold_start) & (t <= hold_end)])),
    }
    for name, value in values.items():
        finite(name, value)
    # Lock times are reported only where the phase settled within SETTLED_DEG of its hold mean.
    for name, (times, phases) in (("replica_lock_us", (fb_times, fb_phase)), ("main_lock_us", (all_starts, all_main))):
        settled = settle_time(times, phases, hold_start)
        if np.isfinite(settled):
            values[name] = settled * 1e6
    return values


def settling(data, vdd, cycles=HOLD_CYCLES, t_end=None, part=SETTLE_PART):
    """How far each ring still moves over the hold window: the mean phase over the window's
    last `part` reference cycles less that over its first `part` (output degrees; the replica
    at the PFD, the main ring's I per cycle, as figures reads them). A loop still settling
    when its hold window starts moves by its tail's size; a settled one by its steady wander's
    difference between two means, far less. Returns {"replica_drift_deg", "main_drift_deg"}."""
    if part < 2 or 2 * part > cycles:
        raise MeasureError(f"settling: {part} cycles at each end of a {cycles}-cycle window")
    ref_edges, hold = hold_edges(data, vdd, cycles, t_end)
    data = _before(data, t_end)
    t = data["t"]
    half = 0.5 * vdd
    t_out = ref_period(hold) / DIVIDE
    fb_times, fb_phase = replica_phases(ref_edges, crossings(t, data["fb"], half), t_out)
    rep = fb_phase[(fb_times >= hold[0]) & (fb_times <= hold[-1])]
    _, main, _ = main_phases(hold, crossings(t, data["i"], half), t_out)
    out = {}
    for name, phase in (("replica_drift_deg", rep), ("main_drift_deg", main)):
        if phase.size < 2 * part:
            raise MeasureError(f"settling: {phase.size} cycles of {name[:-10]} phase in the hold "
                               f"window, {2 * part} needed")
        out[name] = finite(name, float(np.mean(phase[-part:]) - np.mean(phase[:part])))
    return out


def series(data, vdd):
    """Per-cycle replica and main phases over the whole run, for the lock-transient plot."""
    t = data["t"]
    half = 0.5 * vdd
    ref_edges = crossings(t, data["ref"], half)
    t_out = ref_period(ref_edges) / DIVIDE
    fb_t, fb_p = replica_phases(ref_edges, crossings(t, data["fb"], half), t_out)
    m_t, m_p, _ = main_phases(ref_edges, crossings(t, data["i"], half), t_out)
    return fb_t, fb_p, m_t, m_p


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=HOLD_CYCLES)
    args = parser.parse_args(argv)
    if args.cycles < HOLD_CYCLES:
        print(f"loop: error: the hold window needs {HOLD_CYCLES} or more reference cycles", file=sys.stderr)
        return 1
    try:
        values = figures(read_columns(args.file, COLUMNS), args.vdd, args.cycles)
    except MeasureError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    for name in ("replica_lock_us", "main_lock_us"):
        if name not in values:
            print(f"loop: {name[:-3]} not reported: the phase did not stay within {SETTLED_DEG} degrees of its hold mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def start_errors(data, vdd, t_close, t_inj, cycles=HOLD_CYCLES, t_end=None):
    """Starting phase errors against the locked phase (the hold-window mean), output degrees:
    replica_start_error_deg  at the first REF edge after the loop closes at t_close;
    main_start_error_deg     the main ring's per-cycle phase in the last whole reference cycle
                             before injection starts at t_inj, wrapped to +/-180 degrees.
    The hold window ends before t_end, as in figures."""
    data = _before(data, t_end)
    t = data["t"]
    half = 0.5 * vdd
    ref_edges = crossings(t, data["ref"], half)
    if len(ref_edges) < cycles + 2:
        raise MeasureError("the run is shorter than its hold window")
    hold_start = ref_edges[-(cycles + 1)]
    t_out = ref_period(ref_edges[-(cycles + 1):]) / DIVIDE
    fb_t, fb_p = replica_phases(ref_edges, crossings(t, data["fb"], half), t_out)
    m_t, m_p, _ = main_phases(ref_edges, crossings(t, data["i"], half), t_out)
    after = np.nonzero(fb_t >= t_close)[0]
    before = np.nonzero(m_t + t_out * DIVIDE <= t_inj)[0]
    if after.size == 0 or before.size == 0 or not np.any(m_t >= hold_start):
        raise MeasureError("no REF edge with FB after the loop closes, or no reference cycle before injection")
    fb_ref = np.mean(fb_p[fb_t >= hold_start])
    m_ref = np.mean(m_p[m_t >= hold_start])
    return {
        "replica_start_error_deg": float(abs(fb_p[after[0]] - fb_ref)),
        "main_start_error_deg": float(abs(wrap_deg(m_p[before[-1]] - m_ref))),
    }
