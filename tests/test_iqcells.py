"""ugari_meas.iqcells: synthetic detector records of known gain, offset, settling and ripple
(a factor of 2, a swapped sign, the slower step in both orders, a step not settled), synthetic
comparator ramps with known flips (offset of either sign, hysteresis, a swapped comparator,
decisions that go back and forth), delays of known size in both orders, and missing or
garbled input."""
import os
import shutil

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import iqcells as iq

FIN = 800e6
SEGS = [(0.0, 60e-9, 0.0), (60.5e-9, 125e-9, -6.0), (125.5e-9, 175e-9, -3.0),
        (175.5e-9, 240e-9, 3.0), (240.5e-9, 290e-9, 6.0)]
CLK_T0, CLK_P = 10.025e-9, 20e-9
RAMP = (100e-9, 1.6e-6, 100e-9, 10e-3)
DLY = (41e-9, 40e-9, 2e-3)


def seg_text(segs=SEGS, ofs=0.0, ramp=RAMP):
    lines = [f"fin {FIN:g} edge 50e-12 clk_t0 {CLK_T0:g} clk_period {CLK_P:g} vdd 1.8"]
    lines += [f"detseg {a:g} {b:g} {e:g}" for a, b, e in segs]
    lines += ["detcm 0.88", "ramp {:g} {:g} {:g} {:g}".format(*ramp), f"delayofs {ofs:g}",
              "dly {:g} {:g} {:g}".format(*DLY)]
    return "\n".join(lines) + "\n"


def det_record(gain=20e-3, e0=0.0, taus=None, ripple=1e-3, dt=5e-12, swap=False, cin=(4e-15, 4e-15)):
    """DP, DN of a detector with DP - DN = gain (e - e0), each step settling as exp(-t/tau) from
    the level before, a ripple of peak `ripple` at 2 x FIN."""
    taus = taus or [6e-9] * len(SEGS)
    t = np.arange(0.0, SEGS[-1][1] + dt, dt)
    d = np.zeros_like(t)
    prev = 0.0
    for k, (t0, t1, e) in enumerate(SEGS):
        level = gain * (e - e0)
        end = SEGS[k + 1][0] if k + 1 < len(SEGS) else t[-1] + dt
        m = (t >= t0) & (t < end)
        d[m] = level + (prev - level) * np.exp(-(t[m] - t0) / taus[k])
        prev = level
    d += ripple * np.sin(2 * np.pi * 2 * FIN * t)
    dp, dn = 0.88 + d / 2, 0.88 - d / 2
    if swap:
        dp, dn = dn, dp
    # the inputs' currents: C dV/dt of 1.8 V trapezoids with 50 ps edges centred on whole periods
    # (I) and a quarter period later (Q), with a current alternating in sign from sample to sample
    # (as the trapezoidal rule leaves it in a 0 V source) on top
    w = 50e-12 * FIN
    currents = []
    for c, lag in zip(cin, (0.0, 0.25)):
        ph = (t * FIN - lag + 0.25) % 1.0 - 0.25
        slope = np.where(np.abs(ph) < w / 2, 1.0, 0.0) - np.where(np.abs(ph - 0.5) < w / 2, 1.0, 0.0)
        alt = 20e-6 * (-1.0) ** np.arange(t.size)
        currents.append(c * slope * 1.8 / 50e-12 + alt)
    return t, dp, dn, currents[0], currents[1], np.full_like(t, -300e-6), np.full_like(t, -2e-9)


def write_det(folder, *args, **kwargs):
    t, dp, dn, ii, iqq, idd, idc = det_record(*args, **kwargs)
    np.savetxt(folder / iq.DET_FILE, np.column_stack([t, dp, t, dn, t, ii, t, iqq, t, idd, t, idc]))


def clock(t, vdd=1.8, edge=50e-12):
    ph = ((t - (CLK_T0 - edge / 2)) % CLK_P) / CLK_P
    up = np.clip(ph * CLK_P / edge, 0, 1)
    down = np.clip((ph * CLK_P - CLK_P / 2) / edge, 0, 1)
    c = vdd * (up - down)
    c[t < CLK_T0 - edge / 2] = 0.0
    return c


def out_wave(t, edges, decisions, delays, vdd=1.8, edge=30e-12):
    """OUT holding each decision from its edge plus the delay of its kind (rise or fall)."""
    out = np.zeros_like(t)
    state = 0
    times, levels = [0.0], [0]
    for te, dec in zip(edges, decisions):
        if dec != state:
            times.append(te + (delays[0] if dec else delays[1]))
            levels.append(dec)
            state = dec
    for k in range(1, len(times)):
        a = np.clip((t - times[k]) / edge + 0.5, 0, 1)
        out += (levels[k] - levels[k - 1]) * a
    return vdd * out


def ramp_record(up_mv=1.0, down_mv=-0.6, chatter=False, swap=False, invert=False, dt=0.1e-9,
                delays=(900e-12, 1100e-12)):
    """A comparator ramp (RAMP) whose decision flips at up_mv on the way up and at down_mv on the
    way down, with a kick of 2 mV differential and 10 mV common mode after each edge."""
    t1, tramp, thold, vr = RAMP
    tend = t1 + 2 * tramp + 2 * thold
    t = np.arange(0.0, tend, dt)
    ramp = np.interp(t, [0, t1, t1 + tramp, t1 + tramp + thold, t1 + 2 * tramp + thold, tend],
                     [-vr, -vr, vr, vr, -vr, -vr])
    edges = CLK_T0 + CLK_P * np.arange(int((tend - CLK_T0) / CLK_P) + 1)
    edges = edges[edges < tend]
    vin = np.interp(edges, t, ramp)
    decs, state = [], 0
    for k, (te, v) in enumerate(zip(edges, vin)):
        if state == 0 and v > up_mv * 1e-3:
            state = 1
        elif state == 1 and v < down_mv * 1e-3:
            state = 0
        dec = state
        if chatter and 0 < k < len(edges) - 1 and abs(v - up_mv * 1e-3) < chatter and te < t1 + tramp:
            dec = 1 - state if k % 2 else state
        decs.append(1 - dec if invert else dec)
    kick = np.zeros_like(t)
    for te in edges:
        m = (t >= te + 0.2e-9) & (t < te + 5e-9)
        kick[m] += np.exp(-(t[m] - te - 0.2e-9) / 1e-9)
    inp = 0.88 + ramp / 2 - 0.010 * kick + 0.001 * kick
    inn = 0.88 - ramp / 2 - 0.010 * kick - 0.001 * kick
    if swap:
        inp, inn = inn, inp
    return {"t": t, "inp": inp, "inn": inn, "clk": clock(t), "out": out_wave(t, edges, decs, delays),
            "iddd": np.full_like(t, -5e-9), "iddc": np.full_like(t, -20e-6),
            "vin": vin, "dec": np.array(decs), "edges": edges}


def dly_record(delays=(900e-12, 1100e-12), ofs=0.0, wrong=False, dt=10e-12):
    t = np.arange(0.0, 200e-9, dt)
    sq = np.where(((t - DLY[0]) % (2 * DLY[1]) < DLY[1]) | (t < DLY[0]), 1.0, -1.0)
    sq[t < DLY[0]] = 1.0
    vd = ofs + DLY[2] * sq
    edges = CLK_T0 + CLK_P * np.arange(10)
    decs = [int(np.interp(te, t, vd) > ofs) for te in edges]
    if wrong:
        decs[5] = 1 - decs[5]
    return {"t": t, "inp": 0.88 + vd / 2, "inn": 0.88 - vd / 2, "clk": clock(t),
            "out": out_wave(t, edges, decs, delays), "iddd": np.zeros_like(t), "iddc": np.zeros_like(t)}


def write_cmp(path, rec):
    np.savetxt(path, np.column_stack([rec["t"], rec["inp"], rec["t"], rec["inn"],
                                      rec["t"], rec["clk"], rec["t"], rec["out"],
                                      rec["t"], rec["iddd"], rec["t"], rec["iddc"]]))


def case(folder, ofs=0.2e-3, det=None, ramp=None, dly=None):
    (folder / iq.SEG_FILE).write_text(seg_text(ofs=ofs))
    write_det(folder, **(det or {}))
    write_cmp(folder / iq.CMP_FILE, ramp or ramp_record())
    write_cmp(folder / iq.DLY_FILE, dly or dly_record(ofs=ofs))


# ---- the detector ----

def seg():
    return {"fin": FIN, "segments": SEGS, "vdd": 1.8}


def det(**kwargs):
    t, dp, dn, ii, iqq, idd, idc = det_record(**kwargs)
    return iq.detector({"t": t, "dp": dp, "dn": dn, "ii": ii, "iq": iqq, "iddd": idd, "iddc": idc}, seg())


def test_detector_reads_back_gain_offset_settling_and_ripple():
    out = det(gain=20e-3, e0=0.1, ripple=1e-3)
    assert out["det_gain_mv_deg"] == pytest.approx(20.0, rel=2e-3)
    assert out["det_offset_deg"] == pytest.approx(0.1, abs=3e-3)
    # the largest step is 6 degrees (120 mV): 6 ns x ln(120 / 4) = 20.4 ns
    assert out["det_settle_ns"] == pytest.approx(6 * np.log(120 / 4.0), abs=0.3)
    assert out["det_settle_small_ns"] == pytest.approx(6 * np.log(60 / 4.0), abs=0.3)
    assert out["det_ripple_mv"] == pytest.approx(2.0, rel=0.02)
    assert out["det_level_m6_mv"] == pytest.approx(-122.0, abs=0.1)
    assert out["det_cm_v"] == pytest.approx(0.88, abs=1e-6)
    assert out["det_cin_ff"] == pytest.approx(4.0, rel=0.02)
    assert out["det_power_uw"] == pytest.approx(540.0, rel=1e-6)
    assert out["cmp_idle_na"] == pytest.approx(2.0, rel=1e-6)


def test_the_larger_input_load_in_both_orders():
    for cin in ((3e-15, 6e-15), (6e-15, 3e-15)):
        assert det(cin=cin)["det_cin_ff"] == pytest.approx(6.0, rel=0.02)


def test_detector_factor_of_two_and_offset_sign():
    out = det(gain=40e-3, e0=-0.25, ripple=2e-3)
    assert out["det_gain_mv_deg"] == pytest.approx(40.0, rel=2e-3)
    assert out["det_offset_deg"] == pytest.approx(-0.25, abs=3e-3)
    assert out["det_ripple_mv"] == pytest.approx(4.0, rel=0.02)
    # the settling band scales with the gain: the same time
    assert out["det_settle_ns"] == pytest.approx(6 * np.log(240 / 8.0), abs=0.3)


def test_a_swapped_detector_fails():
    with pytest.raises(MeasureError, match="sign is swapped"):
        det(swap=True)


def test_the_slower_step_in_both_orders():
    slow, fast = 7e-9, 3e-9
    a = det(taus=[6e-9, slow, fast, fast, fast])      # a 6-degree step slow, first
    b = det(taus=[6e-9, fast, fast, fast, slow])      # a 3-degree step slow, last
    assert a["det_settle_ns"] == pytest.approx(7 * np.log(120 / 4.0), abs=0.4)
    assert b["det_settle_ns"] == pytest.approx(7 * np.log(60 / 4.0), abs=0.4)
    c = det(taus=[6e-9, fast, fast, slow, fast])      # a 6-degree step slow, later in the run
    assert c["det_settle_ns"] == pytest.approx(a["det_settle_ns"], abs=0.1)


def test_the_larger_ripple_in_both_orders():
    t, dp, dn, ii, iqq, idd, idc = det_record(ripple=1e-3)
    t2, dp2, dn2, _, _, _, _ = det_record(ripple=3e-3)
    for first in (True, False):
        m = t < 125e-9 if first else t >= 125e-9
        dpx, dnx = np.where(m, dp2, dp), np.where(m, dn2, dn)
        out = iq.detector({"t": t, "dp": dpx, "dn": dnx, "ii": ii, "iq": iqq, "iddd": idd, "iddc": idc}, seg())
        assert out["det_ripple_mv"] == pytest.approx(6.0, rel=0.02)


def test_a_step_not_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        det(taus=[8e-9, 8e-9, 30e-9, 8e-9, 8e-9])


def test_levels_that_do_not_bracket_zero_fail():
    with pytest.raises(MeasureError, match="do not bracket"):
        det(e0=-7.0)


# ---- the comparator ----

def test_ramp_reads_offset_and_hysteresis_of_either_sign():
    s = {"clk_period": CLK_P, "ramp": RAMP, "vdd": 1.8}
    out = iq.comparator_ramp(ramp_record(up_mv=1.0, down_mv=-0.6), s)
    # flips between decisions 0.25 mV apart: read to within half a step
    assert out["cmp_offset_mv"] == pytest.approx(0.2, abs=0.13)
    assert out["cmp_hyst_mv"] == pytest.approx(1.6, abs=0.26)
    out = iq.comparator_ramp(ramp_record(up_mv=-2.0, down_mv=-3.0), s)
    assert out["cmp_offset_mv"] == pytest.approx(-2.5, abs=0.13)
    assert out["cmp_hyst_mv"] == pytest.approx(1.0, abs=0.26)
    assert out["cmp_kick_mv"] == pytest.approx(2.0, rel=0.1)
    assert out["cmp_kick_cm_mv"] == pytest.approx(10.0, rel=0.1)


def test_a_swapped_comparator_fails():
    with pytest.raises(MeasureError, match="does not flip"):
        iq.comparator_ramp(ramp_record(invert=True), {"clk_period": CLK_P, "ramp": RAMP, "vdd": 1.8})


def test_swapped_input_records_fail():
    with pytest.raises(MeasureError, match="falls on the way up"):
        iq.comparator_ramp(ramp_record(swap=True), {"clk_period": CLK_P, "ramp": RAMP, "vdd": 1.8})


def test_decisions_that_go_back_and_forth_near_the_flip():
    s = {"clk_period": CLK_P, "ramp": RAMP, "vdd": 1.8}
    # mixed within +/-0.6 mV of the flip (1 mV up): read as the middle of the mixed band
    rec = ramp_record(up_mv=1.0, down_mv=-0.6, chatter=0.6e-3)
    up = (rec["edges"] >= RAMP[0]) & (rec["edges"] <= RAMP[0] + RAMP[1])
    vin, dec = rec["vin"][up], rec["dec"][up]
    band = vin[dec == 0].max() - vin[dec == 1].min()
    middle = (vin[dec == 0].max() + vin[dec == 1].min()) / 2
    assert 0.4e-3 < band < 1.2e-3
    out = iq.comparator_ramp(rec, s)
    assert out["cmp_dither_mv"] == pytest.approx(band * 1e3, abs=0.01)
    assert out["cmp_offset_mv"] == pytest.approx((middle * 1e3 - 0.6) / 2, abs=0.13)
    clean = iq.comparator_ramp(ramp_record(up_mv=1.0, down_mv=-0.6), s)
    assert clean["cmp_dither_mv"] == 0.0
    with pytest.raises(MeasureError, match="back and forth"):
        iq.comparator_ramp(ramp_record(chatter=3e-3), s)


def test_an_offset_outside_the_ramp_fails():
    with pytest.raises(MeasureError, match="does not flip"):
        iq.comparator_ramp(ramp_record(up_mv=12.0, down_mv=11.0), {"clk_period": CLK_P, "ramp": RAMP, "vdd": 1.8})


def test_delay_the_larger_of_rise_and_fall_in_both_orders():
    s = {"clk_period": CLK_P, "delayofs": 0.0, "dly": DLY}
    for rise, fall in ((700e-12, 1300e-12), (1300e-12, 700e-12)):
        out = iq.comparator_delay(dly_record(delays=(rise, fall)), s)
        assert out["cmp_delay_ps"] == pytest.approx(1300, abs=3)
        assert out["cmp_delay_rise_ps"] == pytest.approx(rise * 1e12, abs=3)
        assert out["cmp_delay_fall_ps"] == pytest.approx(fall * 1e12, abs=3)


def test_a_wrong_decision_in_the_delay_run_fails():
    with pytest.raises(MeasureError, match="decided"):
        iq.comparator_delay(dly_record(wrong=True), {"clk_period": CLK_P, "delayofs": 0.0, "dly": DLY})


# ---- the whole folder, missing and garbled input ----

def test_a_whole_folder(tmp_path):
    case(tmp_path, ofs=0.2e-3)
    out = iq.measure(tmp_path)
    assert out["det_gain_mv_deg"] == pytest.approx(20.0, rel=2e-3)
    assert out["cmp_offset_mv"] == pytest.approx(0.2, abs=0.13)
    assert out["cmp_delay_ps"] == pytest.approx(1100, abs=3)
    assert out["det_idle_na"] == pytest.approx(5.0, rel=1e-6)
    assert out["cmp_power_uw"] == pytest.approx(36.0, rel=1e-6)


def test_the_deck_centred_elsewhere_fails(tmp_path):
    case(tmp_path, ofs=0.6e-3, dly=dly_record(ofs=0.6e-3))
    with pytest.raises(MeasureError, match="centred the delay run"):
        iq.measure(tmp_path)


@pytest.mark.parametrize("name, match", [("seg_garbled.txt", "not a line of the deck"),
                                         ("seg_no_ramp.txt", "no 'ramp' line"),
                                         ("seg_two_segments.txt", "fewer than 3")])
def test_garbled_or_short_settings_fail(tmp_path, name, match):
    case(tmp_path)
    shutil.copy(os.path.join(CASES, "iqcells", name), tmp_path / iq.SEG_FILE)
    with pytest.raises(MeasureError, match=match):
        iq.measure(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    case(tmp_path)
    shutil.copy(os.path.join(CASES, "iqcells", "det_garbled_row.dat"), tmp_path / iq.DET_FILE)
    with pytest.raises(MeasureError, match="not a row of numbers"):
        iq.measure(tmp_path)


@pytest.mark.parametrize("missing", [iq.SEG_FILE, iq.DET_FILE, iq.CMP_FILE, iq.DLY_FILE])
def test_a_missing_file_fails_and_main_exits_non_zero(tmp_path, monkeypatch, missing):
    case(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(MeasureError, match="no such file"):
        iq.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main() == 1
