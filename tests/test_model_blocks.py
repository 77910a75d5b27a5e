"""Measurement code of the model bench: pulse width, divider delay, pump gain, filter values,
lock time from a phase record, the worst of a sweep, and the model's lock points."""
import os
import sys

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import blocks
from ugari_meas.waveform import read_columns

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_run  # noqa: E402

VDD = 1.8


def square(t, period, high, start, rise=10e-12):
    """0..VDD pulses of width `high` every `period` from `start`, with linear edges."""
    phase = np.mod(t - start, period)
    v = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / rise, 0, 1)
    v[t < start] = 0.0
    return VDD * v


T = np.arange(0, 60e-9, 1e-12)


# --- pulse width ------------------------------------------------------------------------

def test_pulse_width_known():
    v = square(T, 10e-9, 150e-12, 2e-9)
    assert blocks.pulse_width(T, v, 0.5 * VDD, t0=10e-9) == pytest.approx(150e-12, abs=2e-12)


def test_pulse_width_not_the_low_time():
    # a wide pulse: the high time (7 ns) is read, not the low time (3 ns)
    v = square(T, 10e-9, 7e-9, 2e-9)
    assert blocks.pulse_width(T, v, 0.5 * VDD, t0=10e-9) == pytest.approx(7e-9, abs=5e-12)


def test_pulse_width_too_few_pulses():
    v = square(T, 10e-9, 150e-12, 55e-9)
    with pytest.raises(MeasureError):
        blocks.pulse_width(T, v, 0.5 * VDD, t0=10e-9)


def test_pulse_width_garbled():
    v = square(T, 10e-9, 150e-12, 2e-9)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        blocks.pulse_width(T, v, 0.5 * VDD)
    with pytest.raises(MeasureError):
        blocks.pulse_width(T[:-1], v, 0.5 * VDD)


# --- divider delay ----------------------------------------------------------------------

def test_divider_delay_known():
    clk = square(T, 1.25e-9, 0.625e-9, 1e-9)
    # output rises 280 ps after every eighth clock edge
    out = square(T, 10e-9, 5e-9, 1e-9 + 3 * 1.25e-9 + 280e-12)
    assert blocks.divider_delay(T, clk, out, 0.5 * VDD, t0=5e-9) == pytest.approx(280e-12, abs=2e-12)


def test_divider_delay_swapped_edge():
    # an output launched by the clock's falling edge reads as the time since the rising edge
    # before it: half a clock period more, not the 280 ps of a rising launch
    clk = square(T, 1.25e-9, 0.625e-9, 1e-9)
    out = square(T, 10e-9, 5e-9, 1e-9 + 0.625e-9 + 280e-12)
    assert blocks.divider_delay(T, clk, out, 0.5 * VDD) == pytest.approx(905e-12, abs=3e-12)


def test_divider_delay_no_clock_before():
    clk = square(T, 1.25e-9, 0.625e-9, 50e-9)
    out = square(T, 10e-9, 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        blocks.divider_delay(T, clk, out, 0.5 * VDD)


def test_divider_delay_time_backwards():
    clk = square(T, 1.25e-9, 0.625e-9, 1e-9)
    out = square(T, 10e-9, 5e-9, 2e-9)
    t = T.copy()
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError):
        blocks.divider_delay(t, clk, out, 0.5 * VDD)


# --- pump gain and charges --------------------------------------------------------------

def test_cycle_charges_known():
    t = np.linspace(0, 40e-9, 40001)
    i = np.where((np.mod(t, 10e-9) > 2e-9) & (np.mod(t, 10e-9) < 2.5e-9), 20e-6, 0.0)
    q = blocks.cycle_charges(t, i, [0.0, 10e-9, 20e-9], 10e-9)
    assert q == pytest.approx([10e-15] * 3, rel=2e-3)


def test_cycle_charges_outside():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        blocks.cycle_charges(t, np.zeros_like(t), [35e-9], 10e-9)


def test_pump_gain_known_and_sign():
    x = np.array([-60, -30, 0, 30, 60]) * 1e-12
    q = 17e-6 * x + 0.5e-15
    icp, q0 = blocks.pump_gain(x, q)
    assert icp == pytest.approx(17e-6, rel=1e-9)
    assert q0 == pytest.approx(0.5e-15, rel=1e-9)
    icp, _ = blocks.pump_gain(x, -q)
    assert icp == pytest.approx(-17e-6, rel=1e-9)


def test_pump_gain_one_side_or_garbled():
    with pytest.raises(MeasureError):
        blocks.pump_gain([10e-12, 20e-12, 30e-12], [1e-16, 2e-16, 3e-16])
    with pytest.raises(MeasureError):
        blocks.pump_gain([-10e-12, 0, 10e-12], [1e-16, np.nan, 3e-16])
    with pytest.raises(MeasureError):
        blocks.pump_gain([-10e-12, 10e-12], [1e-16, 3e-16])


# --- filter values ----------------------------------------------------------------------

def admittance(f, r, c1, c2):
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_values_known():
    r, c1, c2 = 14.9e3, 20.1e-12, 1.52e-12
    got = blocks.filter_values(1e3, admittance(1e3, r, c1, c2), 1e9, admittance(1e9, r, c1, c2))
    assert got[0] == pytest.approx(r, rel=1e-3)
    assert got[1] == pytest.approx(c1, rel=1e-3)
    assert got[2] == pytest.approx(c2, rel=1e-3)


def test_filter_values_swapped_frequencies():
    r, c1, c2 = 14.9e3, 20.1e-12, 1.52e-12
    with pytest.raises(MeasureError):
        blocks.filter_values(1e9, admittance(1e9, r, c1, c2), 1e3, admittance(1e3, r, c1, c2))


def test_filter_values_not_rc():
    with pytest.raises(MeasureError):
        blocks.filter_values(1e3, complex(1e-4, -1e-7), 1e9, complex(1e-4, 1e-2))


# --- lock time from a phase record -------------------------------------------------------

def decaying(t, t0, a, tau):
    e = a * np.exp(-(t - t0) / tau)
    e[t < t0] = a
    return e


def test_settle_time_known():
    t = np.linspace(0, 5e-6, 50001)
    e = decaying(t, 1e-6, 90.0, 0.2e-6)          # 90 deg -> 5 deg after tau ln 18
    got = blocks.settle_time(t, e, 5.0, t_start=0.5e-6, hold=0.4e-6)
    assert got == pytest.approx(0.5e-6 + 0.2e-6 * np.log(18.0), abs=2e-9)


def test_settle_time_negative_error_and_late_excursion():
    t = np.linspace(0, 5e-6, 50001)
    e = -decaying(t, 1e-6, 90.0, 0.2e-6)
    e[(t > 3e-6) & (t < 3.1e-6)] = -6.0          # a late excursion outside the tolerance
    got = blocks.settle_time(t, e, 5.0, hold=0.4e-6)
    assert got == pytest.approx(3.1e-6, abs=2e-9)


def test_settle_time_unsettled_or_short_hold():
    t = np.linspace(0, 5e-6, 50001)
    e = decaying(t, 1e-6, 90.0, 0.2e-6)
    e[-1] = 10.0
    with pytest.raises(MeasureError):
        blocks.settle_time(t, e, 5.0)
    e = decaying(t, 4e-6, 90.0, 0.1e-6)
    with pytest.raises(MeasureError):
        blocks.settle_time(t, e, 5.0, hold=0.8e-6)


def test_settle_time_garbled():
    t = np.linspace(0, 5e-6, 101)
    e = np.zeros_like(t)
    e[10] = np.inf
    with pytest.raises(MeasureError):
        blocks.settle_time(t, e, 5.0)
    with pytest.raises(MeasureError):
        blocks.settle_time(t[::-1], np.zeros_like(t), 5.0)
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "model_garbled.dat"), model_run.COLUMNS)


# --- the worst of a sweep ------------------------------------------------------------------

def test_worst_both_orders():
    assert blocks.worst({"a": 1.2, "b": 1.5}) == ("b", 1.5)
    assert blocks.worst({"b": 1.5, "a": 1.2}) == ("b", 1.5)
    assert blocks.worst({"a": 1.5, "b": 1.2}) == ("a", 1.5)


def test_worst_empty_or_nan():
    with pytest.raises(MeasureError):
        blocks.worst({})
    with pytest.raises(MeasureError):
        blocks.worst({"a": float("nan"), "b": 1.0})


# --- lock points of the model ------------------------------------------------------------------

P = dict(inj=(1.0, 2.0), div_delay=280e-12, q0=0.5e-15, icp=17e-6)


def test_main_lock_point_sides():
    # K_HIGH = 1 % (8 MHz), K_LOW = 2 % (16 MHz): w = 8 / 24 of the lock period (half an
    # output cycle) on the ahead side, 2/3 behind
    # a ring 4 MHz fast (0.5 % of 800 MHz) locks ahead: (1/3) asin(0.5) / (2 pi)
    assert model_run.main_lock_theta(4.0, P) == pytest.approx(np.arcsin(0.5) / (6 * np.pi))
    # the same offset slow locks behind on K_LOW: (2/3) asin(-0.25) / (2 pi)
    assert model_run.main_lock_theta(-4.0, P) == pytest.approx(np.arcsin(-0.25) / (3 * np.pi))
    # the edges of lock: half of each side's share of the lock period (the half sine's peak)
    assert model_run.main_lock_theta(8.0, P) == pytest.approx(1.0 / 12)
    assert model_run.main_lock_theta(-20.0, P) == pytest.approx(-1.0 / 6)


def test_main_lock_point_empty_side():
    with pytest.raises(MeasureError):
        model_run.main_lock_theta(1.0, dict(P, inj=(0.0, 2.0)))


def test_replica_lock_point():
    # FB late by the divider delay on REF's edge at 5 ns, earlier by Q0 / I_CP
    want = (800e6 * (280e-12 - 5e-9) + 800e6 * 0.5e-15 / 17e-6) % 8
    assert model_run.replica_lock_theta(P) == pytest.approx(want)


def test_errors_wrap_to_nearer_lock_point():
    run = {"thr": np.array([model_run.replica_lock_theta(P) + 8.0 + 0.01]),
           "thm": np.array([0.5 - 0.01]), "dfm": np.array([0.0])}
    e_r, e_m = model_run.errors(run, P)
    assert e_r[0] == pytest.approx(3.6, abs=1e-6)      # a whole reference cycle later is the same
    assert e_m[0] == pytest.approx(-3.6, abs=1e-6)     # the other lock point, half a cycle on


# --- ring parameters from the tuning points -------------------------------------------------

def tuning_points():
    v = [0.66, 0.78, 0.90, 1.02, 1.14]
    f_hi = np.array([740.0, 785.0, 830.0, 870.0, 910.0]) * 1e6
    f_lo = np.array([610.0, 657.0, 707.0, 756.0, 802.0]) * 1e6
    f_bands = np.linspace(550e6, 1670e6, 16)
    f_bands[2] = 820e6          # the band search reads band 2 1.2 % below the VCTRL search
    return dict(band=2, band_low=1, v_points=v, f_hi=f_hi, f_lo=f_lo, f_bands=f_bands)


def test_ring_params_scaled_and_normalised():
    p = tuning_points()
    r = model_run.ring_params(p, 1.8, 800e6)
    assert r["F2"] == pytest.approx(830e6)                      # meets the VCTRL search at vdd/2
    assert r["F5"] == pytest.approx(p["f_bands"][5] * 830 / 820)
    assert r["R3"] == pytest.approx(1.0)
    assert r["R1"] == pytest.approx(740 / 830)
    assert r["R5"] == pytest.approx(910 / 830)
    low = model_run.ring_params(p, 1.8, 640e6)                 # the 640 MHz band's curve
    assert low["R1"] == pytest.approx(610 / 707)


def test_ring_params_bad_curve():
    p = tuning_points()
    p["v_points"] = [0.66, 0.78, 0.95, 1.02, 1.14]              # middle point not at vdd/2
    with pytest.raises(MeasureError):
        model_run.ring_params(p, 1.8, 800e6)
