import os

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import injection
from ugari_meas.waveform import read_columns

DT = 10e-12
VDD = 1.8
F_REF = 100e6


def reference(t, f_ref=F_REF):
    """A square reference 0..VDD, high for the first half of each period from t = 0."""
    phase = (t * f_ref) % 1.0
    return VDD * (phase < 0.5)


def ring(t, f, phase0=0.2, wobble=0.0):
    """A ring's P0 - N0 at frequency f (Hz), with a small periodic phase pattern at F_REF."""
    phi = 2 * np.pi * f * t + phase0 + wobble * np.sin(2 * np.pi * F_REF * t)
    return 0.4 * np.sin(phi)


def run(f_ring, t1=300e-9, wobble=0.0):
    t = np.arange(0.0, t1, DT)
    return t, ring(t, f_ring, wobble=wobble), reference(t)


def test_locked_ring_is_locked():
    t, d, ref = run(8 * F_REF)
    got = injection.judge(t, d, ref, VDD)
    assert got["locked"]
    assert got["f_ratio"] == pytest.approx(1.0, abs=2e-4)
    assert abs(got["span_deg"]) < 5.0 and abs(got["drift_deg"]) < 5.0


@pytest.mark.parametrize("offset", [-0.005, +0.005, -0.02, +0.02])
def test_free_ring_beside_the_reference_is_not_locked(offset):
    # a ring 0.5 % off drifts 14.4 ring degrees a reference period; the two half-window means
    # (6 edges each of the 13) lie 7 periods apart
    t, d, ref = run(8 * F_REF * (1 + offset))
    got = injection.judge(t, d, ref, VDD)
    assert not got["locked"]
    assert got["f_ratio"] == pytest.approx(1 + offset, rel=2e-4)
    # the sign of the drift follows the sign of the offset
    assert np.sign(got["drift_deg"]) == np.sign(offset)
    assert abs(got["drift_deg"]) == pytest.approx(360 * 8 * abs(offset) * 7, rel=0.05)


def test_ring_locked_at_nine_cycles_is_not_locked_at_eight():
    t, d, ref = run(9 * F_REF)
    assert not injection.judge(t, d, ref, VDD)["locked"]


def test_glitch_within_hysteresis_is_no_edge():
    t = np.arange(0.0, 10e-9, DT)
    d = 0.4 * np.sin(2 * np.pi * 500e6 * t + 0.1)
    d_glitch = d.copy()
    # a dip back through zero by 20 mV just after each rising crossing
    for c in injection.ring_edges(t, d):
        sel = (t > c + 30e-12) & (t < c + 60e-12)
        d_glitch[sel] = -0.02
    assert injection.ring_edges(t, d_glitch).size == injection.ring_edges(t, d).size == 5


def test_furthest_stops_at_the_first_failure_both_signs():
    assert injection.furthest({2.0: True, 3.0: False, 2.5: True}) == 2.5
    assert injection.furthest({2.5: True, 2.0: True, 3.0: False}) == 2.5
    assert injection.furthest({-2.0: False, -1.0: True, -1.5: True}) == 1.5
    assert injection.furthest({-1.0: False, -2.0: True}) == 0.0


def test_furthest_rejects_mixed_or_empty():
    with pytest.raises(MeasureError):
        injection.furthest({})
    with pytest.raises(MeasureError):
        injection.furthest({-1.0: True, 1.0: True})


def test_spur_estimate_from_edge_pattern():
    # a phase pattern of 0.02 rad at F_REF: sidebands of 0.01, -40 dBc
    t, d, ref = run(8 * F_REF, wobble=0.02)
    assert injection.spur_from_edges(t, d, ref, VDD) == pytest.approx(-40.0, abs=1.0)
    t, d, ref = run(8 * F_REF, wobble=0.2)
    assert injection.spur_from_edges(t, d, ref, VDD) == pytest.approx(-20.0, abs=1.0)


def test_spur_estimate_refuses_an_unlocked_ring():
    t, d, ref = run(8.3 * F_REF)
    with pytest.raises(MeasureError):
        injection.spur_from_edges(t, d, ref, VDD)


def test_spur_from_offset():
    # 1 % off: 0.503 rad a period, -12.0 dBc; 0.1 %: -32.0 dBc
    assert injection.spur_estimate_dbc(1.0) == pytest.approx(-12.0, abs=0.1)
    assert injection.spur_estimate_dbc(-0.1) == pytest.approx(-32.0, abs=0.1)


def test_flat_ring_fails():
    t = np.arange(0.0, 300e-9, DT)
    with pytest.raises(MeasureError):
        injection.judge(t, np.zeros_like(t), reference(t), VDD)


def test_short_run_fails():
    t, d, ref = run(8 * F_REF, t1=60e-9)
    with pytest.raises(MeasureError):
        injection.judge(t, d, ref, VDD)


def test_no_reference_fails():
    t, d, _ = run(8 * F_REF)
    with pytest.raises(MeasureError):
        injection.judge(t, d, np.zeros_like(t), VDD)


def test_nan_and_unequal_inputs_fail():
    t, d, ref = run(8 * F_REF)
    bad = d.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        injection.judge(t, bad, ref, VDD)
    with pytest.raises(MeasureError):
        injection.judge(t, d[:-5], ref, VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "injection_garbled.dat"), ["p0", "n0", "ref"])
