"""The bias cell's wake (ugari_meas.wake) on records with known answers, and the model's use of
it (model/model_run.py wake_table, wake_lines, need_wake; model/ring_phase.va's deficit input
run in ngspice).

The synthetic wake deck: EN high, low from T_FALL to T_RISE; the sink current I0 steady before
the standby, 0 during it, and I0 (1 - A exp(-(t - T_RISE) / TAU)) after it; the pump's output
current +I_UP in its up pulses and -I_DN in its down pulses, each times (1 - B exp(-(t -
T_RISE) / TAU_CP)) after the rise, 0 between pulses."""
import os
import shutil
import sys

import numpy as np
import pytest

import conftest  # noqa: F401  (puts the project on sys.path)
from ugari_meas import MeasureError
from ugari_meas import wake
from ugari_meas.spice import run_deck
from ugari_meas.waveform import read_columns

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_run  # noqa: E402

VDD = 1.8
NS = 1e-9
T_FALL, T_RISE = 200 * NS, 380 * NS
I0, A, TAU = -900e-6, 0.6, 40 * NS          # the sink draws its current out of the source
I_UP, I_DN, B, TAU_CP = 40e-6, 41e-6, 0.8, 60 * NS
PER, WIDTH, UP0, MARGIN = 80 * NS, 12 * NS, 5 * NS, 3 * NS
T = np.arange(0.0, 1900 * NS, 0.25 * NS)


def record():
    en = np.where((T >= T_FALL) & (T < T_RISE), 0.0, VDD)
    after = T >= T_RISE
    grow = np.where(after, 1.0 - A * np.exp(-(T - T_RISE) / TAU), 1.0)
    i_sink = np.where(en > 0, I0 * grow, 0.0)
    cp = np.where(after, 1.0 - B * np.exp(-(T - T_RISE) / TAU_CP), 1.0) * (en > 0)
    ph = np.mod(T - UP0, PER)
    up = ph < WIDTH
    dn = (ph >= 0.5 * PER) & (ph < 0.5 * PER + WIDTH)
    i_cp = cp * (I_UP * up - I_DN * dn)
    return en, i_sink, i_cp


def windows():
    up = wake.pulse_windows(UP0, PER, WIDTH, T[-1], MARGIN)
    dn = wake.pulse_windows(UP0 + 0.5 * PER, PER, WIDTH, T[-1], MARGIN)
    return up, dn


def test_en_edges_find_the_standby():
    en, _, _ = record()
    falls, rises = wake.en_edges(T, en, VDD)
    assert falls == pytest.approx([T_FALL], abs=0.3 * NS)
    assert rises == pytest.approx([T_RISE], abs=0.3 * NS)


def test_en_edges_refuse_garbled_input():
    en, _, _ = record()
    bad = en.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        wake.en_edges(T, bad, VDD)
    with pytest.raises(MeasureError):
        wake.en_edges(T[::-1], en, VDD)
    with pytest.raises(MeasureError):
        wake.en_edges(T, en[:-1], VDD)


def test_window_means_of_a_ramp():
    v = 2.0 * T / NS
    got = wake.window_means(T, v, [(10 * NS, 20 * NS), (100 * NS, 101 * NS)])
    assert got == pytest.approx([30.0, 201.0], rel=1e-9)


def test_window_means_refuse_a_window_outside_or_empty():
    with pytest.raises(MeasureError):
        wake.window_means(T, T, [(1800 * NS, 2000 * NS)])
    with pytest.raises(MeasureError):
        wake.window_means(T, T, [(20 * NS, 20 * NS)])
    with pytest.raises(MeasureError):
        wake.window_means(T, T, [(20.01 * NS, 20.02 * NS)])     # no sample inside


def test_pulse_windows_are_the_pulses_middles():
    w = wake.pulse_windows(5 * NS, 80 * NS, 12 * NS, 200 * NS, 3 * NS)
    assert len(w) == 3
    assert w[0] == pytest.approx((8 * NS, 14 * NS))
    assert w[2] == pytest.approx((168 * NS, 174 * NS))
    with pytest.raises(MeasureError):
        wake.pulse_windows(0.0, 10 * NS, 12 * NS, 100 * NS, 1 * NS)     # wider than its period
    with pytest.raises(MeasureError):
        wake.pulse_windows(0.0, 80 * NS, 4 * NS, 100 * NS, 2 * NS)      # margins eat the pulse


def test_steady_reads_the_operating_point():
    en, i_sink, i_cp = record()
    up, dn = windows()
    i_s, i_u, i_d = wake.steady(T, i_sink, i_cp, T_FALL - 1 * NS, up, dn, 20 * NS)
    assert i_s == pytest.approx(I0, rel=1e-9)
    assert i_u == pytest.approx(I_UP, rel=1e-6)
    assert i_d == pytest.approx(-I_DN, rel=1e-6)


def test_steady_refuses_a_swapped_pump():
    en, i_sink, i_cp = record()
    up, dn = windows()
    with pytest.raises(MeasureError):
        wake.steady(T, i_sink, i_cp, T_FALL - 1 * NS, dn, up, 20 * NS)       # up read in the down pulses
    with pytest.raises(MeasureError):
        wake.steady(T, i_sink, -i_cp, T_FALL - 1 * NS, up, dn, 20 * NS)
    with pytest.raises(MeasureError):
        wake.steady(T, np.zeros_like(T), i_cp, T_FALL - 1 * NS, up, dn, 20 * NS)


def test_wake_profile_known_recovery():
    en, i_sink, i_cp = record()
    up, dn = windows()
    ref = wake.steady(T, i_sink, i_cp, T_FALL - 1 * NS, up, dn, 20 * NS)
    prof = wake.wake_profile(T, i_sink, i_cp, T_RISE, ref, up, dn)
    # the deficit is positive for a low current: A e^-1 one time constant after the rise
    # (a factor of 2 in A or TAU, or the sign, would show)
    assert np.interp(TAU, prof["t_s"], prof["deficit"]) == pytest.approx(A / np.e, abs=1e-4)
    assert np.interp(0.0, prof["t_s"], prof["deficit"]) == pytest.approx(A, abs=1e-4)
    assert abs(prof["deficit"][-1]) < 1e-6
    # the pump: each reading window's mean over the steady current, at the window's middle
    for key, ts in (("c_up", "t_up"), ("c_dn", "t_dn")):
        t_mid = prof[ts]
        want = 1.0 - B * np.exp(-t_mid / TAU_CP)
        # a 6 ns window's mean of an exponential of 60 ns is its middle's value within 0.1 %
        assert prof[key] == pytest.approx(want, abs=2e-3)
        assert t_mid[0] >= 0.0
    # the first up pulse after the rise starts at 405 ns: its window 408-414 ns, its middle 31 ns on
    assert prof["t_up"][0] == pytest.approx(31 * NS, abs=1e-12)


def test_wake_profile_refuses_missing_input():
    en, i_sink, i_cp = record()
    up, dn = windows()
    ref = (I0, I_UP, -I_DN)
    with pytest.raises(MeasureError):
        wake.wake_profile(T, i_sink, i_cp, T[-2], ref, up, dn)      # no record after the rise
    with pytest.raises(MeasureError):
        wake.wake_profile(T, i_sink, i_cp, T_RISE, ref, [], dn)     # no up pulse
    with pytest.raises(MeasureError):
        wake.wake_profile(T, i_sink, i_cp, T_RISE, (0.0, I_UP, -I_DN), up, dn)
    bad = i_sink.copy()
    bad[-5] = np.inf
    with pytest.raises(MeasureError):
        wake.wake_profile(T, bad, i_cp, T_RISE, ref, up, dn)


def test_settle_after_an_exponential():
    t = np.arange(0.0, 1e-6, 0.1 * NS)
    d = 0.5 * np.exp(-t / TAU)
    assert wake.settle_after(t, d, 0.01) == pytest.approx(TAU * np.log(50.0), abs=0.2 * NS)
    assert wake.settle_after(t, -d, 0.01) == pytest.approx(TAU * np.log(50.0), abs=0.2 * NS)
    assert wake.settle_after(t, 0.5 + 0 * t, 0.01) is None
    assert wake.settle_after(t, 0.001 + 0 * t, 0.01) == 0.0
    with pytest.raises(MeasureError):
        wake.settle_after(t, d[:-1], 0.01)
    with pytest.raises(MeasureError):
        wake.settle_after(t, d, 0.0)


def test_resample_holds_the_ends():
    got = wake.resample([1.0, 2.0], [10.0, 20.0], [0.0, 1.5, 3.0])
    assert list(got) == pytest.approx([10.0, 15.0, 20.0])
    with pytest.raises(MeasureError):
        wake.resample([2.0, 1.0], [10.0, 20.0], [0.0])


# --- the model's wake --------------------------------------------------------------------------

def profile(df_mhz_at0=100.0, tau=50 * NS, c0=0.2):
    t = np.arange(0.0, 2e-6, 1 * NS)
    tp = np.arange(10 * NS, 2e-6, 80 * NS)
    return {"t_s": t, "df_hz": df_mhz_at0 * 1e6 * np.exp(-t / tau),
            "t_up": tp, "c_up": 1.0 - (1.0 - c0) * np.exp(-tp / tau),
            "t_dn": tp + 40 * NS, "c_dn": 1.0 - (1.0 - c0) * np.exp(-(tp + 40 * NS) / tau)}


def test_wake_table_on_the_grid():
    tab = model_run.wake_table(profile())
    grid = model_run.wake_grid()
    assert tab["t_us"] == pytest.approx(grid * 1e6)
    k = int(np.argmin(np.abs(grid - 50 * NS)))
    assert tab["df_mhz"][k] == pytest.approx(100.0 / np.e, rel=1e-3)
    assert tab["df_mhz"][0] == pytest.approx(100.0)
    assert tab["c_up"][0] == pytest.approx(1.0 - 0.8 * np.exp(-10 * NS / (50 * NS)), rel=1e-9)  # held before the first pulse
    bad = profile()
    bad["c_up"] = bad["c_up"] * 3.0
    with pytest.raises(MeasureError):
        model_run.wake_table(bad)


def test_wake_lines_tie_or_select():
    assert model_run.wake_lines(None) == ["VWK WK 0 DC 0", "VCWU CWU 0 DC 1", "VCWD CWD 0 DC 1"]
    tab = model_run.wake_table(profile())
    two = " ".join(model_run.wake_lines((tab, tab))).replace("\n+", " ")
    assert "V(WSEL) < 0.5 ?" in two and two.count("pwl(V(TW)") == 6
    one = " ".join(model_run.wake_lines((tab, None)))
    assert "WSEL) < 0.5" not in one and one.count("pwl(V(TW)") == 3
    # every line short enough for ngspice's reader, continuation lines marked
    for line in model_run.wake_lines((tab, tab)):
        assert len(line) < 140


def test_need_wake_names_what_is_missing():
    tab = model_run.wake_table(profile())
    p = {"wake": {None: tab, 500: tab}}
    cold, after = model_run.need_wake(p, 0.5e-6)
    assert cold is tab and after is tab
    with pytest.raises(MeasureError):
        model_run.need_wake(p, 180e-9)
    with pytest.raises(MeasureError):
        model_run.need_wake({}, 0.5e-6)


def wake_deck(osdi, tab):
    """A free-running ring (no injection, 800 MHz) with the model's wake lines: EN high from
    t = 0 (uic), low from 300 to 400 ns, high again; the profile for EN's first rise and for
    its rise after the standby."""
    bands = " ".join(f"F{b}=800e6" for b in range(16))
    lines = ["* ring model wake test", ".control", f"pre_osdi {osdi}", ".endc",
             "VC VC 0 0.9", "VB B 0 0", "VINJ INJ 0 0", "VHI TRHI 0 1.8",
             "VEN EN 0 PWL(0 1 300n 1 300.01n 0 400n 0 400.01n 1)",
             "AHI HI pullup", "ALO LO pulldown",
             *model_run.wake_lines((tab, model_run.wake_table(profile(df_mhz_at0=200.0)))),
             "N0 VC B B B B B B B B B B TRHI EN INJ B WK TH DF free", "R0 TH 0 1e12", "RD DF 0 1e6",
             f".model free ugari_ring_phase FNOM=800e6 VDD=1.8 VMID=0.9 {bands} K_HIGH=8e6 K_LOW=16e6 "
             "LOCKS=2 THETA0=0 TSTEP=0 TMID=64 MOFF=0 N=8",
             ".model adch adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
             ".model dacb dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12 input_load=0",
             ".model tff d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
             "fall_delay=1e-12 t_load=0 clk_load=0 set_load=0 reset_load=0",
             ".model invw d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=0",
             ".model pullup d_pullup load=0", ".model pulldown d_pulldown load=0",
             ".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9",
             ".tran 1n 700n 0 1n uic", ".control", "set num_threads=1", "run",
             "wrdata wake.dat v(TH) v(WK) v(TW) v(WSEL)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_ring_runs_slow_by_the_wake_deficit(tmp_path):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the ring model's wake test")
    folder = str(tmp_path)
    osdi = model_run.compile_ring(folder)
    tab = model_run.wake_table(profile(df_mhz_at0=100.0))
    kept = run_deck(folder, "wake", wake_deck(os.path.basename(osdi), tab), ["wake.dat"])
    rec = read_columns(kept["wake.dat"], ["th", "wk", "tw", "wsel"])
    t = rec["t"]
    at = lambda x, key: float(np.interp(x, t, rec[key]))  # noqa: E731
    # TW counts microseconds since EN's last rise; WSEL picks the second profile after EN's fall
    assert at(100 * NS, "tw") == pytest.approx(0.1, abs=2e-3)
    assert at(350 * NS, "tw") == pytest.approx(0.0, abs=1e-3)
    assert at(450 * NS, "tw") == pytest.approx(0.05, abs=2e-3)
    assert at(250 * NS, "wsel") < 0.5 < at(350 * NS, "wsel")
    assert at(50 * NS, "wk") == pytest.approx(100.0 / np.e, rel=2e-2)
    assert at(450 * NS, "wk") == pytest.approx(200.0 / np.e, rel=2e-2)
    # theta against the 800 MHz grid falls by the deficit's integral: 100 MHz x 50 ns after the
    # first rise (5 output cycles, less its tail past 299 ns), 200 MHz x 50 ns after the second
    # (from 1 ns after it), the ring standing still in between
    lost_first = 100e6 * 50 * NS * (1.0 - np.exp(-299.0 / 50.0))
    assert at(299 * NS, "th") == pytest.approx(-lost_first, abs=0.05)
    lost_second = 200e6 * 50 * NS * (np.exp(-1.0 / 50.0) - np.exp(-299.0 / 50.0))
    assert at(699 * NS, "th") - at(401 * NS, "th") == pytest.approx(-lost_second, abs=0.1)


def test_en_low_time_and_short_lengths():
    t = np.arange(0.0, 1e-6, 0.5 * NS)
    run = {"t": t, "en": np.where((t >= 300 * NS) & (t < 480 * NS), 0.0, 1.0)}
    assert model_run.en_low_time(run, 200 * NS, 700 * NS) == pytest.approx(180 * NS, abs=1 * NS)
    assert model_run.en_low_time(run, 500 * NS, 700 * NS) == 0.0
    with pytest.raises(MeasureError):
        model_run.en_low_time(run, 2e-6, 3e-6)
    # whole REF cycles at the bench's reference: 1, 5, 14, 18 and 21 cycles of 10 ns at 100 MHz
    assert model_run.short_lengths(100e6) == pytest.approx([10e-9, 50e-9, 140e-9, 180e-9, 210e-9])
    assert model_run.short_lengths(80e6)[2] == pytest.approx(175e-9)
