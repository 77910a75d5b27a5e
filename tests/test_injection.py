import importlib.util
import os

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import injection
from ugari_meas.waveform import read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DT = 10e-12
VDD = 1.8
F_FREE = 800e6
N = 8
EDGE = 100e-12
PULSE_DELAY = 190e-12    # the pulse's delay from REF's edge (about the real pulse's)


def load_bench():
    spec = importlib.util.spec_from_file_location("bench_injection", os.path.join(ROOT, "benches", "injection.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def curve(psi, mean=0.0133, first=0.0833, second=0.015):
    """A phase-correction curve (output cycles) of period 1/2 with unequal extremes: falls from
    its greatest value to its least through the lock point, and rises back."""
    x = 4 * np.pi * np.asarray(psi)
    return mean - first * np.sin(x) + second * np.sin(2 * x + 0.7)


def extremes(func):
    grid = np.linspace(0.0, 0.5, 20001)
    values = func(grid)
    return float(values.max()), float(values.min())


def ring_run(func, ref_edges, t_on, f_free=F_FREE, t_end=None, phase0=0.13):
    """A ring that runs free at f_free and whose phase each pulse (PULSE_DELAY after each rising
    REF edge after t_on) moves by func(psi), psi its phase at the pulse modulo 1/2. Returns
    t, d, ref."""
    t_end = ref_edges[-1] + 0.3e-9 if t_end is None else t_end
    t = np.arange(0.0, t_end, DT)
    pulses = [e + PULSE_DELAY for e in ref_edges if e > t_on]
    jumps = []
    theta = phase0
    last = 0.0
    for e in pulses:
        theta += f_free * (e - last)
        jump = float(func(theta % 0.5))
        jumps.append(jump)
        theta += jump
        last = e
    cum = np.concatenate([[0.0], np.cumsum(jumps)])
    index = np.searchsorted(np.array(pulses), t, side="left")
    phase = phase0 + f_free * t + cum[index]
    d = 0.4 * np.sin(2 * np.pi * phase)
    # REF: rising over EDGE at each edge, falling over EDGE half a period later
    edges = np.asarray(ref_edges)
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, None)
    periods = np.diff(np.append(edges, edges[-1] + (edges[-1] - edges[-2])))
    since = t - edges[k]
    rise = np.clip(since / EDGE, 0.0, 1.0)
    fall = np.clip((since - 0.5 * periods[k]) / EDGE, 0.0, 1.0)
    ref = VDD * (rise - fall) * (t >= edges[0])
    return t, d, ref


def ramp_run(func, ramp_pct=None, periods=None, f_free=F_FREE, f_target=F_FREE):
    bench = load_bench()
    edges, t_on = bench.ramp_edges(f_target, offsets=bench.ramp_offsets(ramp_pct, periods))
    t, d, ref = ring_run(func, edges, t_on, f_free)
    return t, d, ref, t_on, ((bench.FREE_NS - bench.FREE_READ_NS) * 1e-9, bench.FREE_NS * 1e-9)


def high_pct(c_max):
    return 100 * c_max / (N - c_max)


def low_pct(c_min):
    return 100 * -c_min / (N - c_min)


def locks(func, offset_pct, periods=60):
    """Whether the synthetic ring holds REF at (1 + offset) f_free / N: N ring cycles in each of
    the last ten reference periods, its phase at REF's edges still."""
    t_ref = N / (F_FREE * (1 + offset_pct / 100))
    edges = 2e-9 + t_ref * np.arange(periods)
    t, d, ref = ring_run(func, edges, t_on=1e-9)
    up = injection.rising_edges(t, d)
    count = np.interp(edges[-12:-1], up, np.arange(up.size, dtype=float))
    return bool(np.all(np.abs(np.diff(count) - N) < 1e-3))


def test_synthetic_ring_locks_inside_its_curve_and_slips_outside():
    # the generator's own behaviour: REF above the ring needs advance (the curve's greatest value)
    c_max, c_min = extremes(curve)
    hi, lo = high_pct(c_max), low_pct(c_min)
    assert hi == pytest.approx(1.158, abs=0.002) and lo == pytest.approx(1.011, abs=0.002)
    assert locks(curve, hi - 0.1) and not locks(curve, hi + 0.1)
    assert locks(curve, -(lo - 0.1)) and not locks(curve, -(lo + 0.1))


def test_lock_range_of_a_known_curve():
    c_max, c_min = extremes(curve)
    t, d, ref, t_on, free = ramp_run(curve)
    got = injection.measure(t, d, ref, VDD, t_on, free)
    assert got["f_free"] == pytest.approx(F_FREE, rel=1e-5)
    assert got["c_max"] == pytest.approx(c_max, abs=0.002)
    assert got["c_min"] == pytest.approx(c_min, abs=0.002)
    assert got["inj_high_pct"] == pytest.approx(high_pct(c_max), abs=0.03)
    assert got["inj_low_pct"] == pytest.approx(low_pct(c_min), abs=0.03)
    assert got["slope_min"] < 0
    assert got["pulses"] == 2 * (load_bench().RAMP_REF + load_bench().HOLD_REF)


def test_mirrored_curve_swaps_the_sides():
    def mirrored(psi):
        return -curve(-np.asarray(psi))
    c_max, c_min = extremes(mirrored)
    assert c_max == pytest.approx(-extremes(curve)[1]) and c_min == pytest.approx(-extremes(curve)[0])
    t, d, ref, t_on, free = ramp_run(mirrored)
    got = injection.measure(t, d, ref, VDD, t_on, free)
    assert got["inj_high_pct"] == pytest.approx(high_pct(c_max), abs=0.03)
    assert got["inj_low_pct"] == pytest.approx(low_pct(c_min), abs=0.03)
    assert got["inj_high_pct"] < got["inj_low_pct"]


def test_halved_curve_halves_the_range():
    def halved(psi):
        return 0.5 * curve(psi)
    c_max, c_min = extremes(halved)
    t, d, ref, t_on, free = ramp_run(halved)
    got = injection.measure(t, d, ref, VDD, t_on, free)
    assert got["inj_high_pct"] == pytest.approx(high_pct(c_max), abs=0.03)
    assert got["inj_low_pct"] == pytest.approx(low_pct(c_min), abs=0.03)
    assert got["inj_high_pct"] == pytest.approx(0.5 * high_pct(extremes(curve)[0]), abs=0.03)


def test_ring_off_its_target_reads_against_its_own_frequency():
    # the ring free-runs 0.3 % above the ramp's centre: the range is against f_free
    c_max, c_min = extremes(curve)
    t, d, ref, t_on, free = ramp_run(curve, f_free=F_FREE * 1.003, f_target=F_FREE)
    got = injection.measure(t, d, ref, VDD, t_on, free)
    assert got["f_free"] == pytest.approx(F_FREE * 1.003, rel=1e-5)
    assert got["inj_high_pct"] == pytest.approx(high_pct(c_max), abs=0.03)
    assert got["inj_low_pct"] == pytest.approx(low_pct(c_min), abs=0.03)


def test_ramp_inside_the_range_fails():
    t, d, ref, t_on, free = ramp_run(curve, ramp_pct=0.6, periods=10)
    with pytest.raises(MeasureError, match="past the"):
        injection.measure(t, d, ref, VDD, t_on, free)


def test_overcorrecting_curve_fails():
    def steep(psi):
        # falls at up to 4 pi 0.17 = 2.1 cycles a cycle through its lock points
        return curve(psi, first=0.17, second=0.0)
    t, d, ref, t_on, free = ramp_run(steep, ramp_pct=4.0, periods=30)
    with pytest.raises(MeasureError, match="alternate"):
        injection.measure(t, d, ref, VDD, t_on, free)


def test_extreme_in_either_order():
    psi = np.array([0.10, 0.12, 0.14, 0.16, 0.30, 0.35])
    c = np.array([0.05, 0.08, 0.09, 0.07, -0.04, -0.02])
    for order in (np.arange(psi.size), np.arange(psi.size)[::-1]):
        top, at = injection.extreme(psi[order], c[order], +1)
        assert 0.09 <= top < 0.095 and 0.12 < at < 0.16
        low, _ = injection.extreme(psi[order], c[order], -1)
        assert low == pytest.approx(-0.04)


def test_extreme_across_the_wrap():
    # samples either side of psi = 0 (0.49 and 0.01 are 0.02 apart)
    psi = np.array([0.47, 0.49, 0.01, 0.03, 0.25])
    c = np.array([0.06, 0.08, 0.08, 0.06, -0.05])
    top, at = injection.extreme(psi, c, +1)
    assert top == pytest.approx(0.0825, abs=0.002)
    assert min(at, 0.5 - at) < 0.005


def test_frequency_and_phase_of_a_known_ring():
    t = np.arange(0.0, 40e-9, DT)
    d = 0.4 * np.sin(2 * np.pi * (700e6 * t + 0.1))
    assert injection.frequency(t, d, 5e-9, 35e-9) == pytest.approx(700e6, rel=1e-5)
    edges = injection.half_edges(t, d)
    # the ring's phase is 700e6 t + 0.1: 0.1 against the grid 700e6 t
    assert injection.interval_phase(edges, 5e-9, 20e-9, 700e6) == pytest.approx(0.1, abs=1e-4)


def test_glitch_within_hysteresis_is_no_edge():
    t = np.arange(0.0, 10e-9, DT)
    d = 0.4 * np.sin(2 * np.pi * 500e6 * t + 0.1)
    d_glitch = d.copy()
    for c in injection.rising_edges(t, d):
        sel = (t > c + 30e-12) & (t < c + 60e-12)
        d_glitch[sel] = -0.02
    assert injection.rising_edges(t, d_glitch).size == injection.rising_edges(t, d).size == 5
    assert injection.half_edges(t, d_glitch).size == injection.half_edges(t, d).size


def test_ramp_edges_span_the_ramp():
    bench = load_bench()
    edges, t_on = bench.ramp_edges(800e6)
    periods = np.diff(edges[edges > t_on])
    offsets = N / (800e6 * periods) - 1
    hold, ramp, top = bench.HOLD_REF, bench.RAMP_REF, bench.RAMP_PCT / 100
    assert periods.size == 2 * (hold + ramp)
    assert np.allclose(offsets[:hold], 0, atol=1e-12)
    assert np.all(np.diff(offsets[hold:hold + ramp]) > 0)
    assert offsets[hold + ramp - 1] == pytest.approx(top, rel=1e-9)
    assert np.allclose(offsets[hold + ramp:2 * hold + ramp], 0, atol=1e-12)
    assert np.all(np.diff(offsets[2 * hold + ramp:]) < 0)
    assert offsets[-1] == pytest.approx(-top, rel=1e-9)
    # injection starts after the free-running window, before the first injected edge
    assert bench.FREE_NS * 1e-9 <= t_on < edges[edges > t_on][0]
    assert bench.FREE_READ_NS < bench.FREE_NS


def test_worst_of_two_frequencies_in_either_order():
    bench = load_bench()
    assert bench.worst([(0.75, 1.5), (0.9, 1.2)]) == (0.75, 1.2)
    assert bench.worst([(0.9, 1.2), (0.75, 1.5)]) == (0.75, 1.2)
    with pytest.raises(MeasureError):
        bench.worst([])


def test_flat_ring_fails():
    t = np.arange(0.0, 200e-9, DT)
    with pytest.raises(MeasureError):
        injection.measure(t, np.zeros_like(t), VDD * ((t * 1e8) % 1 < 0.5), VDD, 60e-9, (40e-9, 56e-9))


def test_no_reference_fails():
    t, d, ref, t_on, free = ramp_run(curve)
    with pytest.raises(MeasureError):
        injection.measure(t, d, np.zeros_like(t), VDD, t_on, free)


def test_nan_and_unequal_inputs_fail():
    t, d, ref, t_on, free = ramp_run(curve)
    bad = d.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        injection.measure(t, bad, ref, VDD, t_on, free)
    with pytest.raises(MeasureError):
        injection.measure(t, d, ref[:-5], VDD, t_on, free)


def test_run_cut_short_fails():
    t, d, ref, t_on, free = ramp_run(curve)
    keep = t < t_on + 50e-9
    with pytest.raises(MeasureError):
        injection.measure(t[keep], d[keep], ref[keep], VDD, t_on, free)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "injection_garbled.dat"), ["p0", "n0", "ref"])


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "injection_missing.dat"), ["p0", "n0", "ref"])


def test_a_ramp_short_of_the_range_names_its_side():
    # REF's ramp of 0.6 % stays inside the curve's range on both sides: the low side is the
    # first that is checked, so it is named
    t, d, ref, t_on, free = ramp_run(curve, ramp_pct=0.6, periods=10)
    with pytest.raises(injection.RampShort) as short:
        injection.measure(t, d, ref, VDD, t_on, free)
    assert short.value.side == "low"
    # a ring 2 % below the ramp's centre: the -2.5 % ramp reaches only 0.5 % under it, short
    # of the range's -0.88 % on the low side, while the high side is reached
    t, d, ref, t_on, free = ramp_run(curve, f_free=F_FREE * 0.98, f_target=F_FREE)
    with pytest.raises(injection.RampShort) as short:
        injection.measure(t, d, ref, VDD, t_on, free)
    assert short.value.side == "low"


class _SyntheticBench:
    """benches/injection.py's Bench with its ngspice run replaced by the synthetic ring of
    ring_run, driven by the REF edges and INJ_EN time of the run's own sources."""

    def __new__(cls, f_free):
        bench = load_bench()

        class Fake(bench.Bench):
            runs = []

            def run(self, name, stimulus, params):
                import re
                ref_line = next(line for line in stimulus if line.startswith("VREF "))
                inj_line = next(line for line in stimulus if line.startswith("VIE "))
                pts = [(float(a) * 1e-9, float(b)) for a, b in re.findall(r"([-\d.]+)n ([-\d.]+)", ref_line)]
                edges = [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 0.0 and v1 > 0.0]
                t_on = float(re.findall(r"([-\d.]+)n", inj_line)[1]) * 1e-9
                t, d, ref = ring_run(curve, np.array(edges), t_on, f_free)
                self.runs.append(name)
                return {"t": t, "mp0": 0.5 * d, "mn0": -0.5 * d, "ref": ref}

        return Fake("/nonexistent", "h", "n", "tt_025C_1v80", VDD, levels=["x"], log=lambda s: None)


def test_lock_range_widens_its_ramp_until_both_sides_are_found():
    c_max, c_min = extremes(curve)
    bench = _SyntheticBench(F_FREE * 0.98)
    got = bench.lock_range("lock", 7, 0.9, F_FREE)
    assert bench.runs == ["lock", "lock_wide1"]
    assert got["ramp_pct"] == pytest.approx(2.5 * 1.6)
    assert got["inj_low_pct"] == pytest.approx(low_pct(c_min), abs=0.03)
    assert got["inj_high_pct"] == pytest.approx(high_pct(c_max), abs=0.03)
    # centred, the first ramp finds both sides
    bench = _SyntheticBench(F_FREE)
    assert bench.lock_range("lock", 7, 0.9, F_FREE)["ramp_pct"] == pytest.approx(2.5)
    assert bench.runs == ["lock"]


def test_lock_range_gives_up_after_its_widenings():
    # 9 % below the centre: not even the last ramp (2.5 x 1.6^2 = 6.4 %) reaches its low side
    bench = _SyntheticBench(F_FREE * 0.91)
    with pytest.raises(injection.RampShort):
        bench.lock_range("lock", 7, 0.9, F_FREE)
    assert bench.runs == ["lock", "lock_wide1", "lock_wide2"]
