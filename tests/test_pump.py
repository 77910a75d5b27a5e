"""Charge-pump gain measurement (ugari_meas/pump.py) and the loop design's bw_pm and band
choice (model/loop_design.py).

tests/cases/cp_gain_known.dat is a synthetic cp_gain.dat written by a numpy script: REF edges
at 5 ns + k 10 ns, CP_EN high from 20.2 ns; after each REF edge slice P carries +20 uA for
100 ps (+2 fC), slice M -20 uA (-2 fC), slice 0 +5 uA (+0.5 fC); VCTRL of slice 0 at 0.9 V
with a 3 mV dip at 32 ns. With toff = 50 ps the gain is 4 fC / 100 ps = 40 uA.
cp_gain_garbled.dat is the same file with a word in one row.
"""
import os
import sys

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError, pump

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop_design  # noqa: E402


def pulses(amp, width, edges, t_end):
    """Rectangular current pulses (steps as repeated times) starting at each edge."""
    t, i = [0.0], [0.0]
    for e in edges:
        t += [e, e, e + width, e + width]
        i += [0.0, amp, amp, 0.0]
    t.append(t_end)
    i.append(0.0)
    return np.array(t), np.array(i)


def test_cycle_charges_known():
    edges = [10e-9, 20e-9, 30e-9]
    t, i = pulses(30e-6, 200e-12, edges, 45e-9)
    q = pump.cycle_charges(t, i, edges, 10e-9)
    assert q == pytest.approx([6e-15] * 3, rel=1e-9)


def test_cycle_charges_run_too_short():
    t, i = pulses(30e-6, 200e-12, [10e-9], 15e-9)
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, i, [10e-9], 10e-9)


def test_cycle_charges_nan():
    t, i = pulses(30e-6, 200e-12, [10e-9], 25e-9)
    i[3] = np.nan
    with pytest.raises(MeasureError):
        pump.cycle_charges(t, i, [10e-9], 10e-9)


def test_charge_gain_known_and_swapped():
    q0 = 0.3e-15
    late = np.full(5, q0 + 20e-6 * 50e-12)
    early = np.full(5, q0 - 20e-6 * 50e-12)
    assert pump.charge_gain(late, early, 50e-12) == pytest.approx(20e-6, rel=1e-9)
    # unequal slices: the gain is their difference, not either alone
    assert pump.charge_gain(late + 1e-15, early, 50e-12) == pytest.approx(30e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        pump.charge_gain(early, late, 50e-12)
    with pytest.raises(MeasureError):
        pump.charge_gain(late, early[:3], 50e-12)


def test_measure_known_case():
    r = pump.measure(os.path.join(CASES, "cp_gain_known.dat"), 0.9, t_cp=20e-9, toff=50e-12)
    assert r["icp"] == pytest.approx(40e-6, rel=1e-6)
    assert r["q_zero"] == pytest.approx(0.5e-15, rel=1e-6)
    assert r["static_offset"] == pytest.approx(-12.5e-12, rel=1e-6)
    assert r["startup_dev"] == pytest.approx(3e-3, rel=1e-3)
    # the offset is a divisor: twice the offset, half the gain
    r2 = pump.measure(os.path.join(CASES, "cp_gain_known.dat"), 0.9, t_cp=20e-9, toff=100e-12)
    assert r2["icp"] == pytest.approx(20e-6, rel=1e-6)


def test_measure_missing_and_garbled():
    with pytest.raises(MeasureError):
        pump.measure(os.path.join(CASES, "no_such_cp_gain.dat"), 0.9)
    with pytest.raises(MeasureError):
        pump.measure(os.path.join(CASES, "cp_gain_garbled.dat"), 0.9)


def test_band_bits():
    assert pump.band_bits(5) == [1, 0, 1, 0]
    assert pump.band_bits(8) == [0, 0, 0, 1]
    with pytest.raises(MeasureError):
        pump.band_bits(16)


def test_bw_pm_known_design():
    icp, kvco = 20e-6, 400e6
    r, c1, c2, b = loop_design.ideal_values(icp, kvco, fc=2e6, pm=60.0)
    bw, pm = loop_design.bw_pm(icp, kvco, r, c1, c2)
    assert bw == pytest.approx(2e6, rel=1e-6)
    assert pm == pytest.approx(60.0, abs=1e-6)
    # four times the gain: the crossover moves up, but by less than four (slope above -1)
    bw4, pm4 = loop_design.bw_pm(4 * icp, kvco, r, c1, c2)
    assert 2.5 * bw < bw4 < 4 * bw
    assert pm4 < pm
    with pytest.raises(ValueError):
        loop_design.bw_pm(-icp, kvco, r, c1, c2)


def test_operating_point_band_choice_both_orders():
    v = np.array([0.4, 0.6, 0.8, 1.0, 1.2, 1.4])
    low = (v, np.array([500.0, 560.0, 640.0, 720.0, 790.0, 850.0]))     # 680 MHz at 0.9 V
    high = (v, np.array([640.0, 700.0, 760.0, 820.0, 880.0, 930.0]))   # 790 MHz at 0.9 V
    for bands in ({0: low, 1: high}, {0: high, 1: low}):
        band, vctrl, kvco = loop_design.operating_point(bands, 1.8, 800e6)
        assert bands[band] is high
        assert vctrl == pytest.approx(0.9 + 10 / 300, rel=1e-9)
        assert kvco == pytest.approx(300e6, rel=1e-9)
    with pytest.raises(ValueError):
        loop_design.operating_point({0: low}, 1.8, 900e6)
