import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import presets

DT = 5e-12


def sine(f, t0=0.0, t1=20e-9, phase=0.3):
    t = np.arange(t0, t1, DT)
    return t, 0.25 * np.sin(2 * np.pi * f * t + phase)


def test_segment_frequency_known_answer():
    t, d = sine(800e6)
    assert presets.segment_frequency(t, d, 2e-9, 8e-9) == pytest.approx(800e6, rel=1e-4)
    t, d = sine(400e6)
    assert presets.segment_frequency(t, d, 2e-9, 8e-9) == pytest.approx(400e6, rel=1e-4)


def test_segment_frequency_reads_only_its_window():
    t = np.arange(0, 20e-9, DT)
    f = np.where(t < 10e-9, 500e6, 900e6)
    d = np.sin(2 * np.pi * np.cumsum(f) * DT)
    assert presets.segment_frequency(t, d, 1e-9, 9e-9) == pytest.approx(500e6, rel=2e-3)
    assert presets.segment_frequency(t, d, 11e-9, 19e-9) == pytest.approx(900e6, rel=2e-3)


def test_segment_frequency_slow_ring_from_half_periods():
    # 250 MHz in a 4.5 ns window: fewer than three rising crossings, half periods serve
    t, d = sine(250e6, phase=0.0)
    got = presets.segment_frequency(t, d, 1.2e-9, 5.7e-9)
    assert got == pytest.approx(250e6, rel=1e-3)


def test_segment_frequency_flat_is_zero():
    t = np.arange(0, 10e-9, DT)
    assert presets.segment_frequency(t, np.full(t.size, 0.1), 1e-9, 9e-9) == 0.0


def test_segment_frequency_window_outside_fails():
    t, d = sine(800e6, t1=10e-9)
    with pytest.raises(MeasureError):
        presets.segment_frequency(t, d, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        presets.segment_frequency(t, d, 5e-9, 5e-9)


def test_choose_band_nearest_both_orders():
    freqs = [300e6, 520e6, 790e6, 830e6, 1100e6]
    assert presets.choose_band(freqs, 800e6) == 2
    assert presets.choose_band(freqs[::-1], 800e6) == 2   # reversed list: index of 790 is 2
    assert presets.choose_band([300e6, 810e6, 795e6], 800e6) == 2
    assert presets.choose_band([300e6, 795e6, 810e6], 800e6) == 1


def test_choose_band_garbled_fails():
    with pytest.raises(MeasureError):
        presets.choose_band([], 800e6)
    with pytest.raises(MeasureError):
        presets.choose_band([0.0, 0.0], 800e6)
    with pytest.raises(MeasureError):
        presets.choose_band([700e6, float("nan")], 800e6)


def test_vctrl_for_known_answer_and_slope():
    v = [0.66, 0.78, 0.90, 1.02, 1.14]
    f = [700e6, 750e6, 790e6, 820e6, 840e6]
    got_v, k = presets.vctrl_for(v, f, 800e6)
    assert got_v == pytest.approx(0.90 + 10 / 30 * 0.12)
    assert k == pytest.approx(30e6 / 0.12)
    # the same points in another order give the same answer
    got_v2, k2 = presets.vctrl_for(v[::-1], f[::-1], 800e6)
    assert (got_v2, k2) == pytest.approx((got_v, k))


def test_vctrl_for_extrapolates_a_little_only():
    v = [0.8, 0.9, 1.0]
    f = [780e6, 790e6, 795e6]
    got, k = presets.vctrl_for(v, f, 797e6)
    assert got == pytest.approx(1.04)     # from the end piece: 2 MHz at 50 MHz/V
    assert k == pytest.approx(50e6)
    with pytest.raises(MeasureError):
        presets.vctrl_for(v, f, 800e6)    # 0.1 V past the end: more than a quarter of the span


def test_vctrl_for_garbled_fails():
    with pytest.raises(MeasureError):
        presets.vctrl_for([0.9], [800e6], 800e6)
    with pytest.raises(MeasureError):
        presets.vctrl_for([0.8, 0.9, 1.0], [800e6, 790e6, 810e6], 800e6)   # falls with VCTRL
    with pytest.raises(MeasureError):
        presets.vctrl_for([0.8, 0.8], [790e6, 810e6], 800e6)
    with pytest.raises(MeasureError):
        presets.vctrl_for([0.8, 0.9], [790e6], 800e6)
    with pytest.raises(MeasureError):
        presets.vctrl_for([0.8, float("nan")], [790e6, 810e6], 800e6)


# --- phases against REF: tap_phase, lock_phase, start_choice, static_offset_deg, nearer_lock_distance ---

T_REF = 10e-9
T_OUT = T_REF / 8


def edges(phase_deg, cycles=10, drift_deg_per_cycle=0.0):
    """Rising tap edges at phase_deg (output degrees) after each REF edge at k T_REF,
    drifting by drift_deg_per_cycle a reference cycle."""
    refs = T_REF * np.arange(cycles + 1)
    taps = []
    for k in range(cycles):
        ph = phase_deg + drift_deg_per_cycle * k
        taps += list(refs[k] + ((ph / 360.0) % 1.0) * T_OUT + T_OUT * np.arange(8))
    return refs, np.array(taps)


def test_tap_phase_known_answer_and_sign():
    refs, taps = edges(30.0)
    _, ph = presets.tap_phase(refs, taps, T_OUT)
    assert ph == pytest.approx(np.full(10, 30.0), abs=1e-6)
    # later edges read as a larger phase
    refs, taps = edges(120.0)
    _, ph = presets.tap_phase(refs, taps, T_OUT)
    assert ph[0] == pytest.approx(120.0, abs=1e-6)


def test_tap_phase_unwraps_a_drift():
    refs, taps = edges(350.0, drift_deg_per_cycle=5.0)
    _, ph = presets.tap_phase(refs, taps, T_OUT)
    assert np.diff(ph) == pytest.approx(np.full(9, 5.0), abs=1e-6)


def test_lock_phase_locked_and_not_locked():
    refs, taps = edges(200.0)
    deg, pp = presets.lock_phase(refs, taps, T_OUT, 4, 6.0)
    assert deg == pytest.approx(200.0, abs=1e-6) and pp == pytest.approx(0.0, abs=1e-6)
    refs, taps = edges(200.0, drift_deg_per_cycle=3.0)   # 9 degrees over the last four cycles
    with pytest.raises(MeasureError):
        presets.lock_phase(refs, taps, T_OUT, 4, 6.0)


def test_lock_phase_needs_its_cycles_and_rising_times():
    refs, taps = edges(10.0, cycles=3)
    with pytest.raises(MeasureError):
        presets.lock_phase(refs, taps, T_OUT, 4, 6.0)
    refs, taps = edges(10.0)
    with pytest.raises(MeasureError):
        presets.tap_phase(refs[::-1], taps, T_OUT)
    with pytest.raises(MeasureError):
        presets.tap_phase(refs, np.array([]), T_OUT)


def test_start_choice_least_start_that_places_the_main_ring():
    # main ring at 100 deg against REF with REF on FB (set 0), lock point at 30, the replica
    # locking with REF 20 deg behind FB (static -20): a start of +20 is set 0 and puts the main
    # ring 70 from its lock point, inside 25..85
    set_deg, start, main = presets.start_choice(100.0, 30.0, -20.0, 20.0, 25.0, 85.0)
    assert (set_deg, start, main) == (pytest.approx(0.0), pytest.approx(20.0), pytest.approx(70.0))
    # main ring at 30 (on its lock point at set 0): +20 gives set 0 and main 0; -20 gives set -40
    # and main 40 from the lock point: the negative start is taken
    set_deg, start, main = presets.start_choice(30.0, 30.0, -20.0, 20.0, 25.0, 85.0)
    assert (set_deg, start, main) == (pytest.approx(-40.0), pytest.approx(-20.0), pytest.approx(40.0))
    # main ring 10 past its lock point at set 0 with no static offset: +20 puts it 30 past,
    # inside the span; the same with the span from 35 needs +25
    assert presets.start_choice(40.0, 30.0, 0.0, 20.0, 25.0, 85.0)[1] == pytest.approx(20.0)
    assert presets.start_choice(40.0, 30.0, 0.0, 20.0, 35.0, 85.0)[1] == pytest.approx(25.0, abs=1e-6)
    # the main ring just short of its balance: +20 would put it at 88, past 85; -20 puts it at 48
    assert presets.start_choice(98.0, 30.0, 0.0, 20.0, 25.0, 85.0)[1] == pytest.approx(-20.0)


def test_start_choice_reaches_every_main_phase_within_25_degrees():
    for main in np.linspace(0.0, 359.0, 73):
        for static in (-25.0, 0.0, 12.0):
            set_deg, start, dist = presets.start_choice(main, 250.0, static, 20.0, 25.0, 85.0)
            assert 20.0 <= abs(start) <= 25.0 + 1e-9
            assert set_deg == pytest.approx(start + static)
            assert 25.0 <= dist <= 85.0
            assert presets.nearer_lock_distance(main + set_deg, 250.0) == pytest.approx(dist)


def test_static_offset_known_answer_and_sign():
    # +1.41 fC a cycle at zero offset against 18.88 uA: REF 74.7 ps behind FB, -21.5 deg at 800 MHz
    assert presets.static_offset_deg(1.41e-15, 18.88e-6, 800e6) == pytest.approx(-21.51, abs=0.01)
    assert presets.static_offset_deg(-1.41e-15, 18.88e-6, 800e6) == pytest.approx(21.51, abs=0.01)
    assert presets.static_offset_deg(1.41e-15, 2 * 18.88e-6, 800e6) == pytest.approx(-10.75, abs=0.01)


def test_nearer_lock_distance_both_sides():
    assert presets.nearer_lock_distance(40.0, 30.0) == pytest.approx(10.0)
    assert presets.nearer_lock_distance(20.0, 30.0) == pytest.approx(10.0)
    assert presets.nearer_lock_distance(200.0, 30.0) == pytest.approx(10.0)   # the other lock point
    assert presets.nearer_lock_distance(120.0, 30.0) == pytest.approx(90.0)


def test_start_choice_and_static_offset_reject_bad_input():
    with pytest.raises(MeasureError):
        presets.start_choice(float("nan"), 30.0, 0.0, 20.0, 25.0, 85.0)
    with pytest.raises(MeasureError):
        presets.start_choice(10.0, 30.0, 0.0, 20.0, 85.0, 25.0)      # span reversed
    with pytest.raises(MeasureError):
        presets.start_choice(10.0, 30.0, 0.0, 20.0, 25.0, 95.0)      # past the balance
    with pytest.raises(MeasureError):
        presets.start_choice(10.0, 30.0, 0.0, -5.0, 25.0, 85.0)
    with pytest.raises(MeasureError):
        presets.static_offset_deg(1e-15, 0.0, 800e6)
    with pytest.raises(MeasureError):
        presets.static_offset_deg(1e-15, -18e-6, 800e6)                # pump sign wrong
    with pytest.raises(MeasureError):
        presets.static_offset_deg(float("inf"), 18e-6, 800e6)


# --- band_step_least -------------------------------------------------------------------

def test_band_step_least_known_answer():
    f = [500e6, 600e6, 690e6, 706e6, 800e6]      # rises 20, 15, 2.3188..., 13.31 %
    least, code = presets.band_step_least(f)
    assert code == 2
    assert least == pytest.approx(100 * (706 / 690 - 1), rel=1e-9)


def test_band_step_least_sees_a_fall_in_either_place():
    # bands 0 and 3 crossed (a fall) is the least step wherever it lies
    least, code = presets.band_step_least([500e6, 900e6, 600e6, 700e6])
    assert code == 1 and least == pytest.approx(-100 / 3)
    least, code = presets.band_step_least([500e6, 600e6, 900e6, 700e6])
    assert code == 2 and least == pytest.approx(-100 * 2 / 9)


def test_band_step_least_refuses_a_dead_band_or_garbage():
    with pytest.raises(MeasureError):
        presets.band_step_least([500e6, 0.0, 700e6])
    with pytest.raises(MeasureError):
        presets.band_step_least([500e6, float("nan")])
    with pytest.raises(MeasureError):
        presets.band_step_least([500e6])
