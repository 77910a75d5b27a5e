"""The ISF from charge kicks and the phase noise of a cyclostationary current (ugari_meas.isf)."""
import math
import os

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import isf
from ugari_meas.waveform import read_columns

F0 = 800e6
T0 = 1 / F0
DT = 2e-12
Q = 0.2e-15
Q_MAX = 40e-15
DRIFT_FROM = 10e-9
FIRST = 20e-9


def gamma_known(x):
    """A known ISF: peak near the tap's rising crossing (x = 0), a mean of 0.08."""
    return 0.08 + 0.7 * np.cos(x - 0.2) + 0.12 * np.cos(2 * x + 0.5)


def twins(kicks, gamma=gamma_known, drift=0.0, dt=DT, tau=0.0):
    """Replica sin(w t); the main ring's phase steps by gamma(x) dq / q_max at each kick
    (x its phase after the rising crossing), settling with time constant tau; plus a drift
    (s of delay a second)."""
    t = np.arange(0, kicks[-1][0] + 3.4 * T0, dt)
    w = 2 * math.pi * F0
    phase = np.zeros_like(t)
    expect = []
    for a, b, q in kicks:
        c = 0.5 * (a + b)
        x = (w * c) % (2 * math.pi)
        step = gamma(x) * q / Q_MAX
        expect.append((x, step))
        on = t >= b
        settle = 1 - np.exp(-(t[on] - b) / tau) if tau > 0 else 1.0
        phase[on] += step * settle
    ref = np.sin(w * t)
    main = np.sin(w * t + phase - w * drift * t)
    return t, main, ref, np.array(expect)


def plan(n, spacing=3.382, charges=None):
    charges = charges or [Q] * n
    return [(FIRST + k * spacing * T0, FIRST + k * spacing * T0 + 12e-12, q) for k, q in enumerate(charges)]


def test_known_isf_is_recovered():
    kicks = plan(24)
    t, main, ref, expect = twins(kicks)
    s = isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM)
    assert np.allclose(s["x"], expect[:, 0], atol=2e-3)
    assert np.allclose(s["dphi"], expect[:, 1], rtol=0.02, atol=2e-6)
    got = isf.isf(s, Q_MAX)
    grid = np.linspace(0, 2 * math.pi, 4000, endpoint=False)
    g = gamma_known(grid)
    assert got["gamma_rms"] == pytest.approx(math.sqrt(np.mean(g ** 2)), rel=0.02)
    assert got["gamma_dc"] == pytest.approx(0.08, abs=0.01)
    # a factor of 2 in the charge is caught
    half = isf.isf({**s, "dq": 2 * s["dq"]}, Q_MAX)
    assert half["gamma_rms"] < 0.6 * got["gamma_rms"]
    xp, xt = isf.check_sign(got["fit"])
    assert abs(xp - grid[int(np.argmax(g))]) < 0.05
    assert abs(xt - grid[int(np.argmin(g))]) < 0.05


def test_drift_is_taken_out():
    kicks = plan(24)
    t, main, ref, expect = twins(kicks, drift=2e-6)
    s = isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM)
    assert s["drift"] == pytest.approx(2e-6, rel=0.05)
    assert np.allclose(s["dphi"], expect[:, 1], rtol=0.03, atol=3e-6)


def test_swapped_sign_is_caught():
    kicks = plan(24)
    t, main, ref, _ = twins(kicks)
    s = isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM)
    # the charge's sign swapped (the same shifts read as from negative kicks)
    wrong = isf.isf({**s, "dq": -s["dq"]}, Q_MAX)
    with pytest.raises(MeasureError):
        isf.check_sign(wrong["fit"])
    # the rings swapped: the phase shift's sign flips
    s2 = isf.kick_shifts(t, ref, main, kicks, DRIFT_FROM)
    with pytest.raises(MeasureError):
        isf.check_sign(isf.isf(s2, Q_MAX)["fit"])


def test_linearity_check_finds_the_worst_in_both_orders():
    kicks = plan(24)
    t, main, ref, _ = twins(kicks)
    got = isf.isf(isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM), Q_MAX)
    x = np.array([0.5, 2.0])
    exact = gamma_known(x) * np.array([Q, -Q]) / Q_MAX
    peak = float(np.max(np.abs(gamma_known(np.linspace(0, 2 * math.pi, 721)))))
    for errs in ((0.05, 0.20), (0.20, 0.05)):
        dphi = exact + np.array(errs) * peak * np.array([Q, -Q]) / Q_MAX
        lin = isf.check_linearity(got["fit"], Q_MAX, {"x": x, "dphi": dphi, "dq": np.array([Q, -Q])})
        assert lin == pytest.approx(0.20, abs=0.02)


def test_unsettled_kicks_fail():
    kicks = plan(10, spacing=1.7)
    t, main, ref, _ = twins(kicks)
    with pytest.raises(MeasureError):
        isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM)


def test_slow_settling_is_reported():
    kicks = plan(14)
    t, main, ref, _ = twins(kicks, tau=0.8 * T0)
    s = isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM)
    assert np.max(s["settle"]) > 0.05


def test_garbled_inputs_fail():
    kicks = plan(24)
    t, main, ref, _ = twins(kicks)
    bad = main.copy()
    bad[1000] = np.nan
    with pytest.raises(MeasureError):
        isf.kick_shifts(t, bad, ref, kicks, DRIFT_FROM)
    with pytest.raises(MeasureError):
        isf.kick_shifts(t, main, ref, kicks[::-1], DRIFT_FROM)
    with pytest.raises(MeasureError):
        isf.kick_shifts(t, main, ref, [], DRIFT_FROM)
    with pytest.raises(MeasureError):      # no kick-free window before the first kick
        isf.kick_shifts(t, main, ref, kicks, FIRST - 1e-9)
    with pytest.raises(MeasureError):      # a ring that does not oscillate
        isf.kick_shifts(t, np.zeros_like(t) + 0.1, ref, kicks, DRIFT_FROM)
    with pytest.raises(MeasureError):      # too few kicks for the fit
        s = isf.kick_shifts(t, main, ref, kicks[:8], DRIFT_FROM)
        isf.isf(s, Q_MAX)
    with pytest.raises(MeasureError):
        isf.isf(isf.kick_shifts(t, main, ref, kicks, DRIFT_FROM), 0.0)


def test_garbled_waveform_file_fails():
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "jitter", "isf_garbled.dat"), ["mp0", "mn0", "rp0", "rn0"])
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "jitter", "no_such_file.dat"), ["mp0"])


def test_white_and_flicker_phase_of_known_noise():
    fit = (0.1, np.array([0.5, 0.0]), np.array([0.0, 0.0]))    # Gamma = 0.1 + 0.5 cos x
    x_pts = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    f = np.array([1e4, 1e6])
    s0 = 1e-23
    # stationary white noise: Gamma_rms^2 S / (q_max^2 (2 pi f)^2)
    got = isf.white_phase(fit, Q_MAX, x_pts, np.full((12, 2), s0), f)
    g_rms2 = 0.1 ** 2 + 0.5 ** 2 / 2
    assert np.allclose(got, g_rms2 * s0 / Q_MAX ** 2 / (2 * math.pi * f) ** 2, rtol=1e-3)
    # stationary flicker: Gamma_dc^2 S / ...
    fl = isf.flicker_phase(fit, Q_MAX, x_pts, np.full((12, 2), s0), f)
    assert np.allclose(fl, 0.1 ** 2 * s0 / Q_MAX ** 2 / (2 * math.pi * f) ** 2, rtol=1e-3)
    # noise only while the ISF is high (cos x > 0) weighs more than noise only while it is low
    high = np.where(np.cos(x_pts) > 0, 2 * s0, 0.0)[:, None].repeat(2, axis=1)
    low = np.where(np.cos(x_pts) < 0, 2 * s0, 0.0)[:, None].repeat(2, axis=1)
    # (mean of (0.1 + 0.5 cos x) over cos x > 0 against over cos x < 0: about 0.418 / 0.218)
    ratio = isf.flicker_phase(fit, Q_MAX, x_pts, high, f)[0] / isf.flicker_phase(fit, Q_MAX, x_pts, low, f)[0]
    assert ratio == pytest.approx((0.1 + 1 / math.pi) ** 2 / (0.1 - 1 / math.pi) ** 2, rel=0.1)
    with pytest.raises(MeasureError):
        isf.white_phase(fit, Q_MAX, x_pts, -np.ones((12, 2)), f)
    with pytest.raises(MeasureError):
        isf.white_phase(fit, Q_MAX, x_pts, np.ones((11, 2)), f)


def test_known_isf_and_noise_give_a_known_jitter():
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
    import noise_budget as nb
    fit = (0.1, np.array([0.5, 0.0]), np.array([0.0, 0.0]))    # Gamma_rms^2 = 0.01 + 0.125
    x_pts = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    f = nb.grid(1e3, 1e8, 10)
    s0 = 4e-24
    s_phi = isf.white_phase(fit, Q_MAX, x_pts, np.full((12, f.size), s0), f)
    a = 0.135 * s0 / Q_MAX ** 2 / (2 * math.pi) ** 2          # S_phi = a / f^2
    want = math.sqrt(a * (1 / 1e4 - 1 / 4e7)) / (2 * math.pi * 800e6) * 1e12
    assert nb.jitter_ps(f, s_phi) == pytest.approx(want, rel=1e-3)
    # twice the noise density reads sqrt(2) more
    assert nb.jitter_ps(f, isf.white_phase(fit, Q_MAX, x_pts, np.full((12, f.size), 2 * s0), f)) == \
        pytest.approx(math.sqrt(2) * want, rel=1e-3)
