"""The noise budget's equations and integration (model/noise_budget.py)."""
import math
import os
import sys

import numpy as np
import pytest

from conftest import CASES

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import noise_budget as nb  # noqa: E402

F = nb.grid(1e3, 1e8, 10)


def test_integral_of_a_power_law_is_exact():
    a = 1e-3
    s = a / F ** 2
    assert nb.integrate(F, s, 1e4, 4e7) == pytest.approx(a * (1 / 1e4 - 1 / 4e7), rel=1e-9)
    s3 = a / F ** 3
    assert nb.integrate(F, s3, 1e4, 4e7) == pytest.approx(a / 2 * (1 / 1e4 ** 2 - 1 / 4e7 ** 2), rel=1e-9)
    flat = np.full_like(F, 2e-14)
    assert nb.integrate(F, flat, 1e4, 4e7) == pytest.approx(2e-14 * (4e7 - 1e4), rel=1e-9)


def test_known_jitter():
    # S_phi = A / f^2 over 10 kHz..40 MHz: sigma_t = sqrt(A (1/f1 - 1/f2)) / (2 pi f0)
    a = 1e-3
    want = math.sqrt(a * (1 / 1e4 - 1 / 4e7)) / (2 * math.pi * 800e6) * 1e12
    got = nb.jitter_ps(F, a / F ** 2)
    assert got == pytest.approx(want, rel=1e-9)
    assert nb.jitter_ps(F, 2 * a / F ** 2) == pytest.approx(math.sqrt(2) * want, rel=1e-9)


def test_integration_inputs_fail():
    with pytest.raises(nb.BudgetError):
        nb.integrate(F, np.ones(F.size - 1))
    with pytest.raises(nb.BudgetError):
        nb.integrate(F, -np.ones(F.size))
    s = np.ones(F.size)
    s[3] = np.nan
    with pytest.raises(nb.BudgetError):
        nb.integrate(F, s)
    with pytest.raises(nb.BudgetError):
        nb.integrate(F, np.ones(F.size), 10.0, 4e7)
    with pytest.raises(nb.BudgetError):
        nb.integrate(F[::-1], np.ones(F.size))


def inputs(**over):
    p = dict(ring_thermal_free=1e-2 / F ** 2, ring_flicker_free=1e2 / F ** 3,
             s_sink=np.full_like(F, 1e-22), s_bias=np.full_like(F, 1e-20), k_i=8e11,
             s_cp_on=np.full_like(F, 1e-22), cp_duty=0.02, kvco=216e6, icp=31e-6,
             r=16.4e3, c1=7.3e-12, c2=1.4e-12, inj_low_pct=0.85, inj_high_pct=1.27, temp_k=298.15)
    p.update(over)
    return p


def test_injection_pole_and_transfers():
    f_inj = nb.injection_pole(800e6, 0.85, 1.27)
    assert f_inj == pytest.approx(800e6 * math.sqrt(0.85 * 1.27) / 100, rel=1e-12)
    hp, lp = nb.hp_lp(np.array([f_inj]), f_inj)
    assert abs(hp[0]) ** 2 == pytest.approx(0.5) and abs(lp[0]) ** 2 == pytest.approx(0.5)
    with pytest.raises(nb.BudgetError):
        nb.injection_pole(800e6, 0.0, 1.27)


def test_budget_sources():
    spectra, d = nb.budget(F, inputs())
    # far below the injection pole and the loop bandwidth the reference passes times N^2
    k = 0
    assert spectra["reference"][k] == pytest.approx(64 * nb.ref_phase(F[k:k + 1])[0], rel=0.02)
    # the ring's own noise is high-passed by the injection: at 1 kHz it is reduced by (f/f_inj)^2
    # (and the replica's adds through T, about 1 there)
    ratio = spectra["ring_thermal"][k] / inputs()["ring_thermal_free"][k]
    assert ratio == pytest.approx(2 * (F[k] / d["f_inj_hz"]) ** 2, rel=0.05)
    # far above the pole the ring's noise passes, the reference does not
    assert spectra["ring_thermal"][-1] == pytest.approx(inputs()["ring_thermal_free"][-1], rel=0.02)
    assert spectra["reference"][-1] < 0.01 * 64 * nb.ref_phase(F[-1:])[0]
    total = sum(spectra[s] for s in nb.SOURCES)
    assert np.allclose(spectra["total"], total)
    # a factor of 2 in a source's density shows in its part
    twice, _ = nb.budget(F, inputs(s_bias=np.full_like(F, 2e-20)))
    assert np.allclose(twice["bias_cell"], 2 * spectra["bias_cell"])
    rms = nb.rms_table(F, spectra)
    assert rms["total"] ** 2 == pytest.approx(sum(rms[s] ** 2 for s in nb.SOURCES), rel=1e-3)


def test_budget_inputs_fail():
    p = inputs()
    del p["icp"]
    with pytest.raises(nb.BudgetError):
        nb.budget(F, p)
    with pytest.raises(nb.BudgetError):
        nb.budget(F, inputs(kvco=-1.0))
    with pytest.raises(nb.BudgetError):
        nb.budget(F, inputs(s_sink=np.ones(3)))
    with pytest.raises(nb.BudgetError):
        nb.budget(F, inputs(inj_low_pct=0.0))
    with pytest.raises(nb.BudgetError):
        nb.budget(F, inputs(temp_k=-40.0))


def test_resistor_noise_follows_temperature():
    # -40 C is a corner (kelvin in, so no negative input); 4 k T R scales with T
    cold, _ = nb.budget(F, inputs(temp_k=233.15))
    warm, _ = nb.budget(F, inputs(temp_k=378.15))
    assert np.allclose(warm["filter_resistor"] / cold["filter_resistor"], 378.15 / 233.15)


def test_spectra_file_round_trip_and_garbled(tmp_path):
    spectra, _ = nb.budget(F, inputs())
    path = tmp_path / "pn.dat"
    nb.write_spectra(str(path), F, spectra)
    f, got = nb.read_spectra(str(path))
    assert np.allclose(f, F, rtol=1e-6)
    assert np.allclose(got["total"], 10 * np.log10(spectra["total"] / 2), atol=2e-3)
    with pytest.raises(nb.BudgetError):
        nb.read_spectra(os.path.join(CASES, "jitter", "spectra_garbled.dat"))
    with pytest.raises(nb.BudgetError):
        nb.read_spectra(os.path.join(CASES, "jitter", "missing.dat"))
