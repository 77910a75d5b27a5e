"""Comparison of the model with the transistor loop in the loop bench (ugari_meas.agreement):
REF's grid and step, the rings' phases once a reference cycle in a transistor record and in a model record, the responses
and their largest difference. Known-answer signals: sines whose phase follows a set
response, so that each ring's rising crossings carry a known phase."""
import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import agreement
from ugari_meas.waveform import crossings

T_REF = 10e-9
T_OUT = T_REF / 8
G0 = 3.05e-9                  # REF's first rising edge
K_STEP = 30                   # REF's edge from which the step applies
STEP = 0.25                   # output cycles (90 degrees), REF earlier
WINDOW = 40
TAU = 60e-9
LOCK_MAIN, LOCK_REP = 0.37, -0.02
DT = 5e-12
T = np.arange(0.0, G0 + (K_STEP + WINDOW + 2) * T_REF, DT)
T_STEP = G0 + K_STEP * T_REF
T_SPLIT = T_STEP - 0.5 * T_REF


def settle(t, t0, tau=TAU):
    """A known response: 0 before t0, then 1 - exp(-(t - t0) / tau)."""
    x = np.clip(np.asarray(t) - t0, 0.0, None)
    return np.where(np.asarray(t) >= t0, 1.0 - np.exp(-x / tau), 0.0)


def ref_signal(step=STEP):
    # the edges from K_STEP on come `step` output cycles earlier; the move sits in the low half
    # of the cycle before, so it adds no crossing
    shift = np.where(T >= T_STEP - 0.3 * T_REF, step * T_OUT, 0.0)
    return np.sin(2 * np.pi * (T - G0 + shift) / T_REF)


def transistor_record(gain=1.0, step=STEP):
    """I and FB of rings that follow REF's step with the known response times `gain`."""
    phi_m = LOCK_MAIN + gain * step * settle(T, T_STEP)
    phi_r = LOCK_REP + gain * step * settle(T, T_STEP, 1.5 * TAU)
    i_out = np.sin(2 * np.pi * ((T - G0) / T_OUT + phi_m))
    fb = np.sin(2 * np.pi * ((T - G0) / T_REF + phi_r / 8))
    return ref_signal(step), fb, i_out


def expected(tau, cycle_mean):
    j = np.arange(WINDOW)
    if cycle_mean:
        return np.array([np.mean(settle(np.linspace(T_STEP + k * T_REF, T_STEP + (k + 1) * T_REF, 81)[:-1],
                                        T_STEP, tau)) for k in j])
    return settle(T_STEP + j * T_REF, T_STEP, tau)


def transistor_responses(ref, fb, i_out):
    g0, t_ref, step = agreement.ref_grid(crossings(T, ref, 0.0), T_SPLIT, T_REF)
    j, main, rep = agreement.transistor_phases(T, fb, i_out, 0.0, g0, t_ref, T_SPLIT, window=WINDOW)
    return agreement.response(j, main, step, "main")[0], agreement.response(j, rep, step, "rep")[0], step


# --- REF's grid and step ----------------------------------------------------------------

def test_ref_grid_known():
    g0, t_ref, step = agreement.ref_grid(crossings(T, ref_signal(), 0.0), T_SPLIT, T_REF)
    assert g0 == pytest.approx(G0, abs=1e-12)
    assert t_ref == pytest.approx(T_REF, rel=1e-6)
    assert step == pytest.approx(STEP, abs=2e-3)


def test_ref_grid_later_ref_is_a_negative_step():
    _, _, step = agreement.ref_grid(crossings(T, ref_signal(-STEP), 0.0), T_SPLIT, T_REF)
    assert step == pytest.approx(-STEP, abs=2e-3)


def test_ref_grid_wrong_period_or_too_few_edges():
    edges = crossings(T, ref_signal(), 0.0)
    with pytest.raises(MeasureError):
        agreement.ref_grid(edges, T_SPLIT, 2 * T_REF)
    with pytest.raises(MeasureError):
        agreement.ref_grid(edges[edges < T_SPLIT], T_SPLIT, T_REF)
    with pytest.raises(MeasureError):
        agreement.ref_grid(edges[::-1], T_SPLIT, T_REF)
    bad = edges.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        agreement.ref_grid(bad, T_SPLIT, T_REF)


# --- transistor record ------------------------------------------------------------------

def test_transistor_responses_known():
    main, rep, step = transistor_responses(*transistor_record())
    assert step == pytest.approx(STEP, abs=2e-3)
    assert main == pytest.approx(expected(TAU, True), abs=0.01)
    # the replica is read at its FB edge, which comes a little before the grid time
    assert rep == pytest.approx(expected(1.5 * TAU, False), abs=0.01)


def test_transistor_response_catches_a_factor_of_two_and_the_sign():
    main, rep, _ = transistor_responses(*transistor_record(gain=0.5))
    assert main[-1] == pytest.approx(0.5 * expected(TAU, True)[-1], abs=0.01)
    ref, fb, i_out = transistor_record(gain=-1.0)
    main, rep, _ = transistor_responses(ref, fb, i_out)
    assert main[-1] < -0.4 and rep[-1] < -0.4      # rings that fell back read negative


def test_transistor_reads_rising_edges_of_i():
    # IB (the complement) reads the same response within the response's change over half an
    # output period (0.6 ns of a 60 ns settling: 0.01 at the start): the response is relative
    # to the pre-step mean, so the half cycle between the two outputs drops out
    ref, fb, i_out = transistor_record()
    main_i, _, _ = transistor_responses(ref, fb, i_out)
    main_ib, _, _ = transistor_responses(ref, fb, -i_out)
    assert main_ib == pytest.approx(main_i, abs=0.012)
    assert main_ib[-1] == pytest.approx(main_i[-1], abs=1e-3)


def test_transistor_missing_edges_or_short_record():
    ref, fb, i_out = transistor_record()
    g0, t_ref, _ = agreement.ref_grid(crossings(T, ref, 0.0), T_SPLIT, T_REF)
    dead = i_out.copy()
    dead[(T > T_STEP + 5 * T_REF) & (T < T_STEP + 6 * T_REF)] = -1.0    # I stops for a cycle
    with pytest.raises(MeasureError):
        agreement.transistor_phases(T, fb, dead, 0.0, g0, t_ref, T_SPLIT, window=WINDOW)
    flat = np.full_like(fb, -1.0)
    with pytest.raises(MeasureError):
        agreement.transistor_phases(T, flat, i_out, 0.0, g0, t_ref, T_SPLIT, window=WINDOW)
    with pytest.raises(MeasureError):
        agreement.transistor_phases(T, fb, i_out, 0.0, g0, t_ref, T_SPLIT, window=WINDOW + 5)


def test_response_needs_lock_before_the_step_and_an_earlier_ref():
    j = np.arange(-11, 20)
    steady = np.where(j >= 0, 0.2, 0.01)
    r, pp = agreement.response(j, steady, 0.2, "steady")
    assert r == pytest.approx(np.full(20, 0.95))
    assert pp == pytest.approx(0.0)
    drifting = steady + 0.002 * j                      # 7.2 degrees over the ten cycles
    with pytest.raises(MeasureError):
        agreement.response(j, drifting, 0.2, "drifting")
    with pytest.raises(MeasureError):
        agreement.response(j, steady, -0.2, "later REF")
    with pytest.raises(MeasureError):
        agreement.response(j, np.where(j == 3, np.nan, steady), 0.2, "garbled")


# --- model record -----------------------------------------------------------------------

def model_record(gain=1.0):
    """A model record on a 1 ns grid: both rings moved back by the step a quarter cycle
    before REF's edge K_STEP, then following with the known responses."""
    t = np.arange(0.0, G0 + (K_STEP + WINDOW + 2) * T_REF, 1e-9)
    t_move = G0 + K_STEP * T_REF - 0.25 * T_REF
    moved = np.where(t >= t_move, -STEP, 0.0)
    thm = LOCK_MAIN + moved + gain * STEP * settle(t, T_STEP)
    thr = 3.1 + moved + gain * STEP * settle(t, T_STEP, 1.5 * TAU)
    return t, thr, thm


def test_model_responses_known():
    t, thr, thm = model_record()
    j, main, rep = agreement.model_phases(t, thr, thm, G0, T_REF, K_STEP, STEP, window=WINDOW)
    r_main, _ = agreement.response(j, main, STEP, "model main")
    r_rep, _ = agreement.response(j, rep, STEP, "model replica")
    assert r_main == pytest.approx(expected(TAU, True), abs=0.02)
    assert r_rep == pytest.approx(expected(1.5 * TAU, False), abs=2e-3)


def test_model_factor_of_two_and_garbled():
    t, thr, thm = model_record(gain=2.0)
    j, main, rep = agreement.model_phases(t, thr, thm, G0, T_REF, K_STEP, STEP, window=WINDOW)
    r_rep, _ = agreement.response(j, rep, STEP, "model replica")
    assert r_rep == pytest.approx(2 * expected(1.5 * TAU, False), abs=4e-3)
    bad = thm.copy()
    bad[100] = np.inf
    with pytest.raises(MeasureError):
        agreement.model_phases(t, thr, bad, G0, T_REF, K_STEP, STEP, window=WINDOW)
    with pytest.raises(MeasureError):
        agreement.model_phases(t[:-1], thr, thm, G0, T_REF, K_STEP, STEP, window=WINDOW)
    with pytest.raises(MeasureError):
        agreement.model_phases(t[: t.size // 2], thr[: t.size // 2], thm[: t.size // 2], G0, T_REF,
                               K_STEP, STEP, window=WINDOW)


# --- comparison -------------------------------------------------------------------------

def test_compare_known_in_both_orders():
    a = np.linspace(0.0, 1.0, 30)
    b = a.copy()
    b[7] += 0.3
    b[20] -= 0.1
    for model, trans in ((a, b), (b, a)):
        err, k, _, _ = agreement.compare(model, trans)
        assert err == pytest.approx(0.3)
        assert k == 7
    err, _, set_m, set_t = agreement.compare(np.full(30, 1.0), np.full(30, 0.5))
    assert (err, set_m, set_t) == pytest.approx((0.5, 1.0, 0.5))


def test_compare_garbled():
    with pytest.raises(MeasureError):
        agreement.compare(np.ones(30), np.ones(29))
    with pytest.raises(MeasureError):
        agreement.compare(np.ones(3), np.ones(3))
    bad = np.ones(30)
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        agreement.compare(np.ones(30), bad)


# --- the model's reference step (model/model_run.py step_reference) -----------------------

def test_model_step_moves_ref_earlier():
    import os
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
    import model_run
    t_ref = 1.0 / model_run.FREF
    k_step = 12
    t_move = model_run.TREF0 + k_step * t_ref - 0.25 * t_ref - 280e-12
    tstop = model_run.TREF0 + 20 * t_ref
    lines, points = model_run.step_reference(t_move, STEP, tstop)
    edges = model_run.ref_transitions(points, tstop)
    up = np.array([t for t, level in edges if level == 1])
    grid = model_run.TREF0 + np.arange(up.size) * t_ref
    # before the move every rising edge on the grid; from edge k_step on, STEP / N of a
    # reference cycle earlier (REF earlier by STEP output cycles), none lost or added
    assert np.allclose(up[:k_step], grid[:k_step], atol=1e-15)
    assert np.allclose(grid[k_step:] - up[k_step:], STEP / model_run.N_DIV * t_ref, atol=1e-15)
    # REF is low through the move: no level change within a quarter cycle of it
    t_all = np.array([t for t, _ in edges])
    assert np.min(np.abs(t_all - t_move)) > 0.2 * t_ref
    # PHR ends at STEP / N
    phr = [l for l in lines if l.startswith("VPHR ")][0]
    assert float(phr.rstrip(")").split()[-1]) == pytest.approx(STEP / model_run.N_DIV, rel=1e-9)
    # band 5 = bits 0 and 2 high
    controls = model_run.step_controls({"band": 5}, 1.8)
    levels = {c.split()[0]: float(c.split()[-1]) for c in controls if c.startswith("VB")}
    assert levels == {"VB0": 1.8, "VB1": 0.0, "VB2": 1.8, "VB3": 0.0}
