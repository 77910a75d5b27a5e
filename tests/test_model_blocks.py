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


# --- the trim's step (benches/model.py trim_step_from) ---------------------------------------

def bench_model():
    import importlib.util
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model.py")
    spec = importlib.util.spec_from_file_location("ugari_bench_model_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trim_readings(step, codes=(48, 64, 80), f64=802e6):
    return list(codes), [f64 * (1.0 + step * (c - 64)) for c in codes]


def test_trim_step_known():
    model = bench_model()
    codes, freqs = trim_readings(0.00088)
    assert model.trim_step_from(codes, freqs) == pytest.approx(0.00088, rel=1e-9)
    # the mean of two readings at the middle code; a factor of 2 in the step shows
    codes, freqs = trim_readings(0.0017, codes=(48, 64, 64, 80))
    assert model.trim_step_from(codes, freqs) == pytest.approx(0.0017, rel=1e-9)


def test_trim_step_swapped_or_garbled():
    model = bench_model()
    codes, freqs = trim_readings(-0.00088)                # a higher code slower: swapped bits
    with pytest.raises(MeasureError):
        model.trim_step_from(codes, freqs)
    codes, freqs = trim_readings(0.00088)
    with pytest.raises(MeasureError):
        model.trim_step_from(codes, freqs[:2])             # a reading missing
    with pytest.raises(MeasureError):
        model.trim_step_from(codes, [freqs[0], 0.0, freqs[2]])    # no oscillation
    with pytest.raises(MeasureError):
        model.trim_step_from(codes, [freqs[0], float("nan"), freqs[2]])
    with pytest.raises(MeasureError):
        model.trim_step_from([48, 56, 80], freqs)           # no reading at 64
    with pytest.raises(MeasureError):
        model.trim_step_from([64, 72, 80], freqs)           # not either side of 64


# --- the model's trim, controls and disturbed reference ------------------------------------

def test_trim_sources_and_code():
    levels = {c.split()[0]: float(c.split()[-1]) for c in model_run.trim_sources(1.8, 64 + 5)}
    assert levels == {"VMT0": 1.8, "VMT1": 0.0, "VMT2": 1.8, "VMT3": 0.0, "VMT4": 0.0,
                      "VMT5": 0.0, "VMT6": 1.8}
    run = {"t": np.array([0.0, 1.0, 2.0])}
    for b in range(7):
        run[f"mt{b}"] = np.array([0.0, 1.8 * ((41 >> b) & 1), 1.8 * ((87 >> b) & 1)])
    assert model_run.trim_code(run, 1.8, at=1.0) == 41
    assert model_run.trim_code(run, 1.8) == 87
    with pytest.raises(MeasureError):
        model_run.trim_sources(1.8, 128)


def test_logic_vectors_match_the_wrapper():
    import re
    line = [c for c in model_run.logic_controls() if c.startswith("ACTRL ")][0]
    din, dout = re.findall(r"\[([^\]]*)\]", line)
    din = din.split()
    assert len(din) == 20
    assert din[:7] == ["REFD", "RSTD", "FBD", "MFBD", "SBD", "IQOD", "IQBOD"]
    assert din[7:] == ["LO"] * 13                                     # register port idle
    dout = dout.split()
    assert len(dout) == 30 and dout[:4] == ["END", "CPEND", "INJD", "LFPRED"]
    assert dout[4:8] == ["B3D", "B2D", "B1D", "B0D"]
    assert dout[8:15] == [f"MT{k}D" for k in range(6, -1, -1)]      # mtrim, MSB first
    assert dout[15:17] == ["LOCKD", "CALFD"]
    assert dout[17] == "IQCD"
    assert dout[18:23] == [f"QT{k}D" for k in range(4, -1, -1)]     # qtrim, MSB first
    assert dout[23:28] == [f"QBT{k}D" for k in range(4, -1, -1)]    # qbtrim, MSB first
    assert dout[28:] == ["QDOND", "QLIMD"]
    wrapper = open(os.path.join(os.path.dirname(model_run.__file__), "ugari_ctrl_cosim.sv")).read()
    assert "input  logic [19:0] din" in wrapper and "output logic [29:0] dout" in wrapper
    assert ".mtrim(dout[21:15])" in wrapper and ".mfb(din[16])" in wrapper
    assert ".iq_out(din[14])" in wrapper and ".iqb_out(din[13])" in wrapper
    assert ".iq_clk(dout[12])" in wrapper and ".qtrim(dout[11:7])" in wrapper
    assert ".qbtrim(dout[6:2])" in wrapper
    assert "dout[1] = u_ctrl.qcal_done" in wrapper and "dout[0] = u_ctrl.qcal_limit" in wrapper
    assert ".reg_we(din[12])" in wrapper and ".reg_addr(din[11:8])" in wrapper
    assert ".reg_wdata(din[7:0])" in wrapper
    # the detector: its comparators clocked by iq_clk, their decisions into iq_out and iqb_out
    lines = model_run.logic_controls()
    assert "AIQ EQD IQCD LO LO IQOD IQODN dff" in lines
    assert "AIQB EQBD IQCD LO LO IQBOD IQBODN dff" in lines
    # with writes: reg_we, reg_addr[3:0] (MSB first), reg_wdata[7:0] (MSB first)
    line = [c for c in model_run.logic_controls(writes=[(1, 0x87)]) if c.startswith("ACTRL ")][0]
    din = re.findall(r"\[([^\]]*)\]", line)[0].split()
    assert din[7:] == ["REGWED", "REGRA3D", "REGRA2D", "REGRA1D", "REGRA0D"] + \
        [f"REGRD{k}D" for k in range(7, -1, -1)]


def pwl_at(line, t):
    """The value of a source line's PWL at time t."""
    import re
    words = [float(w) for w in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return float(np.interp(t, words[0::2], words[1::2]))


def test_register_writes_of_the_overrides():
    writes = model_run.override_writes(7, 42)
    assert writes == [(0x1, 0x87), (0xB, 0x80 | 42)]
    lines, nets = model_run.register_port(writes)
    src = {l.split()[0]: l for l in lines if l.startswith("VREG")}
    t_ref = 1.0 / model_run.FREF

    def word(t):
        we = pwl_at(src["VREGWE"], t)
        addr = sum(int(pwl_at(src[f"VREGRA{k}"], t) > 0.5) << k for k in range(4))
        data = sum(int(pwl_at(src[f"VREGRD{k}"], t) > 0.5) << k for k in range(8))
        return we, addr, data

    edge = model_run.TREF0 + model_run.WRITE_EDGE * t_ref
    assert word(edge) == (1.0, 0x1, 0x87)                 # at the rising edges of REF
    assert word(edge + t_ref) == (1.0, 0xB, 0xAA)
    assert word(edge - t_ref)[0] == 0.0 and word(edge + 2 * t_ref)[0] == 0.0
    # held a quarter cycle either side of each edge (set up at the falling edge before)
    assert word(edge - 0.25 * t_ref) == word(edge) and word(edge + 0.25 * t_ref) == word(edge)
    with pytest.raises(MeasureError):
        model_run.override_writes(16, 42)
    with pytest.raises(MeasureError):
        model_run.override_writes(7, 128)
    assert model_run.register_port([]) == ([], ["LO"] * 13)


def rising(edges):
    return np.array([t for t, level in edges if level == 1])


@pytest.mark.parametrize("case,shift", [("ref_late", +0.5), ("ref_early", -0.5)])
def test_reference_half_cycle_moves(case, shift):
    tref = 1.0 / model_run.FREF
    tstop = model_run.T_DIST + 200e-9
    points = model_run.phase_points(case, tstop)
    up = rising(model_run.ref_transitions(points, tstop))
    t_k, _ = model_run.disturb_times(case)
    k = int(np.argmin(np.abs(up - t_k)))
    assert up[k] == pytest.approx(t_k, abs=1e-15)
    # before: the grid; after: every edge half a cycle later (late) or earlier (early)
    assert np.allclose(np.diff(up[:k + 1]), tref, atol=1e-15)
    assert up[k + 1] - t_k == pytest.approx((1.0 + shift) * tref, abs=1e-15)
    assert np.allclose(np.diff(up[k + 1:]), tref, atol=1e-15)
    # no glitch: every level lasts at least a quarter cycle
    t_all = np.array([t for t, _ in model_run.ref_transitions(points, tstop)])
    assert np.min(np.diff(t_all)) > 0.24 * tref


@pytest.mark.parametrize("case,sign", [("ref_up1", +1.0), ("ref_dn1", -1.0)])
def test_reference_frequency_step(case, sign):
    tstop = model_run.T_DIST + 500e-9
    points = model_run.phase_points(case, tstop)
    up = rising(model_run.ref_transitions(points, tstop))
    t_k, _ = model_run.disturb_times(case)
    after = up[up > t_k + 1e-12]
    f = 1.0 / np.mean(np.diff(after))
    assert f == pytest.approx(model_run.FREF * (1.0 + sign * model_run.FSTEP), rel=1e-9)
    rate = model_run.phase_rate(points, np.array([t_k - 1e-9, t_k + 1e-9]))
    assert rate[0] == 0.0 and rate[1] == pytest.approx(sign * model_run.FSTEP * model_run.FREF)


def test_reference_stop_and_return():
    tstop = model_run.T_DIST + model_run.T_STOP + 300e-9
    lines, (t_d, t_back, move), _ = model_run.reference_wave("ref_stop", tstop)
    assert move == 0.0
    words = " ".join(l.lstrip("+ ") for l in lines if l.startswith(("VREF ", "+ ")))
    nums = [float(w) for w in words.split("PWL(")[1].rstrip(")").split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    gap = (t > t_d + 0.6e-8) & (t < t_back - 1e-12)
    assert not np.any(gap)                                       # held low, no edge
    assert t_back - t_d >= model_run.T_STOP
    # back on its own grid: the first rising edge after the gap is a grid edge
    grid = (t_back - model_run.TREF0) * model_run.FREF
    assert grid == pytest.approx(round(grid), abs=1e-6)
    assert any(l.startswith("VREFON REFON 0 PWL(") for l in lines)


def test_reference_phase_must_not_fall():
    with pytest.raises(MeasureError):
        model_run.ref_transitions([(0.0, 0.0), (1e-9, -1.0)], 2e-9)   # 1 cycle in 1 ns back


def test_errors_follow_the_reference_frequency():
    # REF 1 % fast: the main ring's offset against N x REF is DFM less 8 MHz; a ring with DFM
    # 8 MHz locks at the zero-offset lock point
    run = {"thr": np.array([model_run.replica_lock_theta(P, rate=1e6)]),
           "thm": np.array([0.0]), "dfm": np.array([8.0])}
    e_r, e_m = model_run.errors(run, P, rate=1e6)
    assert e_r[0] == pytest.approx(0.0, abs=1e-9) and e_m[0] == pytest.approx(0.0, abs=1e-9)
    e_r0, e_m0 = model_run.errors(run, P)
    assert abs(e_m0[0]) > 10.0                                   # without the rate: off by asin
    # the replica's lock point moves by N x rate over the divider delay and Q0 / I_CP
    shift = model_run.replica_lock_theta(P, rate=1e6) - model_run.replica_lock_theta(P)
    assert shift == pytest.approx(8 * 1e6 * (280e-12 + 0.5e-15 / 17e-6), rel=1e-6)


def test_lock_time_or_best_unsettled():
    t = np.arange(0, 3e-6, 1e-9)
    run = {"t": t, "thr": np.full(t.size, model_run.replica_lock_theta(P)),
           "thm": np.where(t < 1e-6, 0.0, 0.2), "dfm": np.zeros(t.size)}
    got, why = model_run.lock_time_or_best(run, P, 0.0, t[-1])
    assert got is None and "not settled" in why and "0.999 us from 0.000 us" in why
    run["thm"] = np.where(t < 1e-6, 0.2, 0.0)
    got, why = model_run.lock_time_or_best(run, P, 0.0, t[-1])
    assert got == pytest.approx(1e-6, abs=2e-9) and why == ""


def test_deck_carries_trim_offset_and_reference(tmp_path):
    p = dict(tuning_points(), inj=(0.875, 1.25), r_pre=12e3, r=16e3, c1=14e-12, c2=1.4e-12,
             v_pre=0.89, div_delay=280e-12, pfd_overlap=390e-12, icp=40e-6, q0=2e-15,
             trim_step=0.00088)
    path = model_run.write_deck(str(tmp_path), "d", p, 1.8, ["* controls"], {"THR": 0.0}, 1e-6,
                                moff=0.02)
    text = open(path).read()
    ringm = [l for l in text.splitlines() if l.startswith(".model ringm ")][0]
    ringr = [l for l in text.splitlines() if l.startswith(".model ringr ")][0]
    assert " MOFF=0.02 " in ringm + " " and " TSTEP=0.00088 " in ringm + " "
    assert " MOFF=0 " in ringr + " " and " TMID=64 " in ringr + " "
    assert "VREF REFA 0 PULSE(" in text and "* REFERENCE" not in text and "* CONTROL" not in text


def test_disturb_figures_slip_and_locked(capsys):
    # a record locked before a REF move of +1/2 cycle at t_d, the main ring half an output
    # cycle (one lock period) on at the end, locked low for 100 ns: slip 180 deg, locked fell
    p = dict(P, inj=(0.875, 1.25))
    t_d, t_from = 1e-6, 1.005e-6
    t = np.arange(0, 3e-6, 1e-9)
    run = {"t": t, "thr": np.full(t.size, model_run.replica_lock_theta(p)),
           "thm": np.where(t < 1.2e-6, 0.0, 0.5), "dfm": np.zeros(t.size),
           "locked": np.where((t > 1.1e-6) & (t < 1.2e-6), 0.0, 1.8)}
    for b in range(7):
        run[f"mt{b}"] = np.full(t.size, 1.8 * ((64 >> b) & 1))
    points = [(0.0, 0.0), (t[-1], 0.0)]
    out = model_run.disturb_figures(run, p, 1.8, "ref_early", (t_d, t_from, 0.5), points)
    assert out["slip_ref_early_deg"] == pytest.approx(180.0, abs=1e-6)
    assert out["locked_fell_ref_early"] == 1.0
    assert out["recover_ref_early_us"] == pytest.approx(0.0, abs=1e-3)   # within 5 deg throughout
    assert "locked fell 0.101 us after" in capsys.readouterr().out
    # the ring back where it was: no slip; locked high throughout
    run["thm"] = np.zeros(t.size)
    run["locked"] = np.full(t.size, 1.8)
    out = model_run.disturb_figures(run, p, 1.8, "ref_early", (t_d, t_from, 0.5), points)
    assert out["slip_ref_early_deg"] == pytest.approx(0.0, abs=1e-6)
    assert out["locked_fell_ref_early"] == 0.0


def test_cold_choice_reads_band_and_trim_before_standby():
    t = np.arange(0, 45e-6, 1e-8)
    run = {"t": t, "inj": np.where((t > 20e-6) & (t < model_run.T_SB_ON), 1.0, 0.0)}
    # band 7 and trim 42 during the cold lock, other codes after standby (not read)
    after = t > model_run.T_SB_ON + 1e-7
    for b in range(4):
        run[f"b{b}"] = np.where(after, 1.8 * ((3 >> b) & 1), 1.8 * ((7 >> b) & 1))
    for b in range(7):
        run[f"mt{b}"] = np.where(after, 1.8 * ((99 >> b) & 1), 1.8 * ((42 >> b) & 1))
    assert model_run.cold_choice(run, 1.8) == (7, 42)
    run["inj"] = np.zeros(t.size)                     # INJ_EN never rose: no trim chosen
    assert model_run.cold_choice(run, 1.8) is None
