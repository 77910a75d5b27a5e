"""ugari_meas.quadrature (the I/Q error from edge times) and the quadrature bench's reading of
one transient (benches/quadrature.py analyse), on signals with known answers."""
import os
import re

import numpy as np
import pytest

from conftest import CASES
from signals import square, uneven_time
from ugari_meas import MeasureError
from ugari_meas.quadrature import code_spans, fit_slope, iq_error, worst
from ugari_meas.script import load_bench, load_script
from ugari_meas.waveform import read_columns

VDD = 1.8
F_OUT = 800e6
T_OUT = 1 / F_OUT
T_REF = 8 * T_OUT
QCASES = os.path.join(CASES, "quadrature")


def pair(e_deg, t_end=40e-9, q_duty=0.5, period=T_OUT):
    """I and Q with Q lagging I by 90 + e_deg degrees (rising edges)."""
    t = uneven_time(t_end)
    t_i = 0.13e-9
    t_q = t_i + (90.0 + e_deg) / 360.0 * period
    return t, square(t, t_i, period=period), square(t, t_q, duty=q_duty, period=period)


@pytest.mark.parametrize("e_deg", [2.0, -3.0, 0.0, 7.5])
def test_known_error_and_its_sign(e_deg):
    t, vi, vq = pair(e_deg)
    got = iq_error(t, vi, vq, VDD / 2, 5e-9, 5e-9 + 24 * T_OUT)
    assert got["err_deg"] == pytest.approx(e_deg, abs=0.02)
    assert got["edges"] == 24
    assert got["period_s"] == pytest.approx(T_OUT, rel=1e-4)
    assert abs(got["drift_deg"]) < 0.02


def test_factor_of_two_and_the_period():
    # the same 3.47 ps of lag is 1 degree at 800 MHz and 0.8 degree at 640 MHz: the figure
    # follows the period, not a fixed one
    for f, e in ((800e6, 1.0), (640e6, 0.8)):
        t_end = 40e-9
        t = uneven_time(t_end)
        vi = square(t, 0.2e-9, period=1 / f)
        vq = square(t, 0.2e-9 + 0.25 / f + 3.4722e-12, period=1 / f)
        got = iq_error(t, vi, vq, VDD / 2, 4e-9, 36e-9)
        assert got["err_deg"] == pytest.approx(e, abs=0.02)
    t, vi, vq = pair(4.0)
    assert iq_error(t, vi, vq, VDD / 2, 4e-9, 36e-9)["err_deg"] == pytest.approx(4.0, abs=0.02)


def test_falling_edges_read_their_own_error():
    # Q high for 49 % of a period: its falling edges come 3.6 degrees earlier than its rising
    t, vi, vq = pair(2.0, q_duty=0.49)
    rise = iq_error(t, vi, vq, VDD / 2, 4e-9, 36e-9, rising=True)
    fall = iq_error(t, vi, vq, VDD / 2, 4e-9, 36e-9, rising=False)
    assert rise["err_deg"] == pytest.approx(2.0, abs=0.02)
    assert fall["err_deg"] == pytest.approx(2.0 - 3.6, abs=0.02)


def test_swapped_order_or_inverted_q_fails():
    t, vi, vq = pair(1.0)
    with pytest.raises(MeasureError, match="swapped"):
        iq_error(t, vq, vi, VDD / 2, 4e-9, 36e-9)           # Q leads I by 90
    with pytest.raises(MeasureError, match="swapped"):
        iq_error(t, vi, VDD - vq, VDD / 2, 4e-9, 36e-9)     # QB read as Q
    with pytest.raises(MeasureError, match="missing|swapped"):
        iq_error(t, vi, vi, VDD / 2, 4e-9, 36e-9)           # no lag at all: a lag of 0 or 360


def test_worst_in_both_orders():
    assert worst([0.4, -1.2]) == -1.2
    assert worst([-1.2, 0.4]) == -1.2
    assert worst([1.3, -0.2]) == 1.3
    assert worst([-0.2, 1.3]) == 1.3
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


def test_missing_and_garbled_input_fails():
    t, vi, vq = pair(1.0)
    with pytest.raises(MeasureError, match="no rising edge of Q|missing"):
        iq_error(t, vi, np.where(t > 20e-9, 0.0, vq), VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError, match="edges of I"):
        iq_error(t, vi, vq, VDD / 2, 4e-9, 4e-9 + 5 * T_OUT)
    with pytest.raises(MeasureError, match="edges of I"):
        iq_error(t, np.zeros_like(vi), vq, VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError, match="nan"):
        iq_error(t, np.where(t > 10e-9, np.nan, vi), vq, VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError):
        iq_error(t[:-1], vi, vq, VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError, match="empty window"):
        iq_error(t, vi, vq, VDD / 2, 36e-9, 4e-9)


def test_unsteady_period_fails():
    # I's period changes by 10 % half-way: not a locked ring
    t = uneven_time(40e-9)
    vi = np.where(t < 20e-9, square(t, 0.1e-9), square(t, 0.1e-9, period=1.1 * T_OUT))
    vq = np.where(t < 20e-9, square(t, 0.1e-9 + T_OUT / 4), square(t, 0.1e-9 + 1.1 * T_OUT / 4, period=1.1 * T_OUT))
    with pytest.raises(MeasureError, match="not steady"):
        iq_error(t, vi, vq, VDD / 2, 4e-9, 36e-9)


def test_case_files():
    data = read_columns(os.path.join(QCASES, "known_plus2deg.dat"), ["i", "q"])
    got = iq_error(data["t"], data["i"], data["q"], VDD / 2, 2e-9, 2e-9 + 16 * T_OUT)
    assert got["err_deg"] == pytest.approx(2.0, abs=0.03)
    with pytest.raises(MeasureError):
        read_columns(os.path.join(QCASES, "garbled.dat"), ["i", "q"])
    data = read_columns(os.path.join(QCASES, "q_stuck.dat"), ["i", "q"])
    with pytest.raises(MeasureError):
        iq_error(data["t"], data["i"], data["q"], VDD / 2, 2e-9, 2e-9 + 16 * T_OUT)


def test_code_spans_and_slopes():
    t = np.linspace(0, 10e-9, 1001)
    codes = np.where(t < 3e-9, 16, np.where(t < 6e-9, 24, 20))
    bits = [VDD * ((codes >> k) & 1) for k in range(5)]
    spans = code_spans(t, bits, VDD / 2)
    assert [s[2] for s in spans] == [16, 24, 20]
    assert spans[1][0] == pytest.approx(3e-9, abs=2e-11)
    assert spans[2][0] == pytest.approx(6e-9, abs=2e-11)
    # bits that change together cross a little apart: 20 -> 22 passing through 23 for 10 ps
    t2 = np.linspace(0, 10e-9, 100001)
    c2 = np.where(t2 < 4e-9, 20, np.where(t2 < 4.01e-9, 23, 22))
    got = code_spans(t2, [VDD * ((c2 >> k) & 1) for k in range(5)], VDD / 2, min_span=2.5e-9)
    assert [s[2] for s in got] == [20, 22]
    assert got[1][0] == pytest.approx(4e-9, abs=1e-12)
    # a passing code back to the code before it is one span
    c3 = np.where((t2 > 4e-9) & (t2 < 4.01e-9), 28, 24)
    assert [s[2] for s in code_spans(t2, [VDD * ((c3 >> k) & 1) for k in range(5)], VDD / 2,
                                     min_span=2.5e-9)] == [24]
    # MSB and LSB not swapped: code 1 reads 1, not 16
    one = code_spans(t, [VDD * np.ones_like(t)] + [np.zeros_like(t)] * 4, VDD / 2)
    assert one[0][2] == 1
    with pytest.raises(MeasureError):
        code_spans(t, bits[:4], VDD / 2)
    assert fit_slope([16, 24, 20, 18], [-2.0, 3.2, 0.6, -0.7]) == pytest.approx(0.65, abs=0.01)
    assert fit_slope([0.0, 1.0, 2.0], [0.0, -20.0, -40.0]) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        fit_slope([16, 16], [1.0, 2.0])
    with pytest.raises(MeasureError):
        fit_slope([16], [1.0])


# --- the bench's reading of one transient (benches/quadrature.py analyse) -------------------

def searched(e16, step_deg, n_steps):
    """The codes of a binary search on e(code) = e16 + step (code - 16), from 16: the list of
    codes, one a step (the first 16, the last the code it ends on)."""
    codes, code = [16], 16
    for bit in range(4, -1, -1):
        late = e16 + step_deg * (code - 16) > 0
        code = (code & ~(1 << bit)) if late else code
        if bit:
            code |= 1 << (bit - 1)
        codes.append(code)
    return codes[:n_steps + 1]


def search_record(q=(-2.6, 0.65), qb=(1.4, 0.5), gains=(18.0, 12.0), settle_log2=1, votes_log2=0,
                  t_start=40e-9):
    """A synthetic transient of both searches: Q's rising edge late by q[0] + q[1] (code - 16)
    degrees and QB's by qb[0] + qb[1] (code - 16), each code a binary search on its own error,
    step for step; the codes' bits, done, QP - QN and BP - BN at gains x those errors (mV/deg),
    I and IB on their grid, REF at 100 MHz."""
    bench = load_bench("quadrature")
    step = bench.step_ref(settle_log2, votes_log2)
    q_codes = searched(q[0], q[1], 5)
    qb_codes = searched(qb[0], qb[1], 5)
    changes = [t_start + (k + 1) * step * T_REF for k in range(5)]
    t_done = changes[-1]
    t_end = t_done + (step + bench.TAIL_REF) * T_REF
    t = uneven_time(t_end, seed=9)
    cidx = np.searchsorted(np.array(changes), t, side="right")
    cq = np.array(q_codes)[cidx]
    cqb = np.array(qb_codes)[cidx]
    e_q = q[0] + q[1] * (cq - 16)
    e_qb = qb[0] + qb[1] * (cqb - 16)
    t_i = 0.11e-9

    def lagging(deg):
        phase = ((t - t_i) / T_OUT - deg / 360.0) % 1.0
        return square(phase * T_OUT, 0.0)

    data = {"t": t, "i": square(t, t_i), "q": lagging(90.0 + e_q), "ib": square(t, t_i + T_OUT / 2),
            "qb": lagging(270.0 + e_qb),
            "qp": 0.9 + 0.5e-3 * gains[0] * e_q, "qn": 0.9 - 0.5e-3 * gains[0] * e_q,
            "bp": 0.9 + 0.5e-3 * gains[1] * e_qb, "bn": 0.9 - 0.5e-3 * gains[1] * e_qb,
            "done": VDD * (t >= t_done), "limit": np.zeros_like(t),
            "ref": square(t, 0.0, period=T_REF), "iqclk": square(t, 0.3e-9, period=2 * T_REF)}
    for k in range(5):
        data[f"qt{k}"] = VDD * ((cq >> k) & 1)
        data[f"qbt{k}"] = VDD * ((cqb >> k) & 1)
    return bench, data, q_codes, qb_codes, t_start


def test_bench_reads_a_known_search():
    bench, data, q_codes, qb_codes, t_start = search_record()
    got = bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
    assert got["untrimmed_err_signed_deg"] == pytest.approx(-2.6, abs=0.03)
    assert got["untrimmed_err_deg"] == pytest.approx(2.6, abs=0.03)
    assert got["untrimmed_ibqb_err_signed_deg"] == pytest.approx(1.4, abs=0.03)
    assert got["untrimmed_q_mid_err_deg"] == pytest.approx(-2.6, abs=0.03)
    assert got["untrimmed_qb_mid_err_deg"] == pytest.approx(1.4, abs=0.03)
    # phases (0, -2.6, 0, +1.4): the grid at -0.3; Q 2.3 early, QB 1.7 late
    assert got["untrimmed_four_edge_q_deg"] == pytest.approx(-2.3, abs=0.03)
    assert got["untrimmed_four_edge_qb_deg"] == pytest.approx(1.7, abs=0.03)
    assert got["untrimmed_four_edge_err_deg"] == pytest.approx(2.3, abs=0.03)
    assert got["untrimmed_duty_q_pct"] == pytest.approx(50.0, abs=0.05)
    assert got["qtrim_code"] == q_codes[-1]
    assert got["qbtrim_code"] == qb_codes[-1]
    assert q_codes[1] == 24 and qb_codes[1] == 8
    assert got["trimmed_err_signed_deg"] == pytest.approx(-2.6 + 0.65 * (q_codes[-1] - 16), abs=0.03)
    assert got["trimmed_ibqb_err_signed_deg"] == pytest.approx(1.4 + 0.5 * (qb_codes[-1] - 16), abs=0.03)
    assert got["trimmed_err_deg"] < 0.65
    assert got["trimmed_four_edge_err_deg"] < 0.65
    assert got["qtrim_step_deg"] == pytest.approx(0.65, abs=0.01)
    assert got["qbtrim_step_deg"] == pytest.approx(0.5, abs=0.01)
    assert got["qtrim_range_deg"] == pytest.approx(31 * 0.65, abs=0.3)
    assert got["det_gain_mv_deg"] == pytest.approx(18.0, rel=0.01)
    assert got["detb_gain_mv_deg"] == pytest.approx(12.0, rel=0.01)
    assert abs(got["det_offset_deg"]) < 0.03 and abs(got["detb_offset_deg"]) < 0.03
    assert got["inj_sawtooth_deg"] < 0.05
    assert got["codes_visited"] == 6
    # a detector offset: QP - QN reads zero with Q 0.5 degree early; the balance follows it
    bench, data, _, _, t_start = search_record(q=(-0.9, 0.65))
    e_q = (data["qp"] - data["qn"]) / (1e-3 * 18.0)
    data["qp"] = 0.9 + 0.5e-3 * 18.0 * (e_q + 0.5)
    data["qn"] = 0.9 - 0.5e-3 * 18.0 * (e_q + 0.5)
    got = bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
    assert got["det_offset_deg"] == pytest.approx(-0.5, abs=0.03)


def test_bench_keeps_q_and_qb_apart():
    # the errors the other way round: Q late, QB early; the codes go the other ways and no
    # figure of one edge takes the other's
    bench, data, q_codes, qb_codes, t_start = search_record(q=(3.1, 0.8), qb=(-2.0, 0.6),
                                                            gains=(22.0, 9.0))
    got = bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
    assert q_codes[1] == 8 and qb_codes[1] == 24
    assert got["untrimmed_err_signed_deg"] == pytest.approx(3.1, abs=0.03)
    assert got["untrimmed_qb_mid_err_deg"] == pytest.approx(-2.0, abs=0.03)
    assert got["qtrim_code"] < 16 < got["qbtrim_code"]
    assert got["qtrim_step_deg"] == pytest.approx(0.8, abs=0.01)
    assert got["qbtrim_step_deg"] == pytest.approx(0.6, abs=0.01)
    assert got["det_gain_mv_deg"] == pytest.approx(22.0, rel=0.01)
    assert got["detb_gain_mv_deg"] == pytest.approx(9.0, rel=0.01)


def test_bench_refuses_a_search_that_does_not_end():
    bench, data, _, _, t_start = search_record()
    data["done"] = np.zeros_like(data["t"])
    with pytest.raises(MeasureError, match="did not end"):
        bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)


def test_bench_refuses_codes_that_do_not_start_at_16():
    bench, data, _, _, t_start = search_record()
    data["qbt4"] = np.zeros_like(data["t"])
    with pytest.raises(MeasureError, match="reset codes"):
        bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)


def test_the_step_line_is_what_the_plot_reads():
    bench, data, _, _, t_start = search_record()
    lines = []
    bench.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lines.append)
    plot = load_script("scripts/plot_quadrature.py")
    steps = [plot.LINE.match(line) for line in lines if line.startswith("quadrature: codes")]
    assert len(steps) == 6 and all(steps)
    assert all(" = " not in line for line in lines)


# --- the four rising edges, the detector's midpoint errors, duty cycles, the sawtooth ----------

from ugari_meas.quadrature import (duty, four_edge, midpoint_errors, rising_edge_sets,  # noqa: E402
                                   sawtooth)


def four(devs_deg, duties=(0.5, 0.5, 0.5, 0.5), t_end=40e-9):
    """I, Q, IB, QB whose rising edges sit at 0, 90, 180, 270 degrees plus devs_deg."""
    t = uneven_time(t_end, seed=11)
    t_i = 0.17e-9
    return t, [square(t, t_i + (90.0 * k + d) / 360.0 * T_OUT, duty=u)
               for k, (d, u) in enumerate(zip(devs_deg, duties))]


def read_four(t, v, t0=4e-9, t1=4e-9 + 24 * T_OUT):
    rows, period = rising_edge_sets(t, *v, VDD / 2, t0, t1)
    return rows, period


def test_four_edge_known_answer_qb_displaced():
    # QB 3 degrees late alone: the least-squares grid sits 0.75 late, QB 2.25 from it
    t, v = four((0.0, 0.0, 0.0, 3.0))
    rows, period = read_four(t, v)
    got = four_edge(rows, period)
    assert got["err_deg"] == pytest.approx(2.25, abs=0.02)
    assert got["cycle_err_deg"] == pytest.approx(2.25, abs=0.03)
    assert got["dev_deg"]["qb"] == pytest.approx(2.25, abs=0.02)
    for name in ("i", "q", "ib"):
        assert got["dev_deg"][name] == pytest.approx(-0.75, abs=0.02)
    assert got["periods"] == 24
    e_q, e_qb = midpoint_errors(rows, period)
    assert e_q == pytest.approx(0.0, abs=0.02)
    assert e_qb == pytest.approx(3.0, abs=0.02)


def test_four_edge_each_edge_in_its_place():
    # Q 2 early and IB 1 late: the grid at -0.25; distances -0.25, -1.75, +1.25, -0.25 (not
    # swapped between Q and IB, and of the right signs)
    t, v = four((0.0, -2.0, 1.0, 0.0))
    rows, period = read_four(t, v)
    got = four_edge(rows, period)
    assert [round(got["dev_deg"][k], 2) for k in ("i", "q", "ib", "qb")] == pytest.approx(
        [0.25, -1.75, 1.25, 0.25], abs=0.02)
    assert got["err_deg"] == pytest.approx(1.75, abs=0.02)
    # Q early against the midpoint of I (0) and IB (181): 88 - 90.5 = -2.5; QB (270) against
    # the midpoint of IB (181) and the next I (360): 270 - 270.5 = -0.5
    e_q, e_qb = midpoint_errors(rows, period)
    assert e_q == pytest.approx(-2.5, abs=0.02)
    assert e_qb == pytest.approx(-0.5, abs=0.02)


def test_four_edge_worst_period_in_both_orders():
    # QB 4 degrees late in the first half, 1 degree in the second, and the other way round:
    # the mean is the same, the worst period 3.0 (4 x 0.75) either way
    for first, second in ((4.0, 1.0), (1.0, 4.0)):
        t = uneven_time(40e-9, seed=12)
        t_i = 0.17e-9
        v = [square(t, t_i + 90.0 * k / 360.0 * T_OUT) for k in range(3)]
        dev = np.where(t < 4e-9 + 12 * T_OUT + 0.1e-9, first, second)
        phase = ((t - t_i) / T_OUT - (270.0 + dev) / 360.0) % 1.0
        v.append(square(phase * T_OUT, 0.0))
        rows, period = read_four(t, v)
        got = four_edge(rows, period)
        n1 = int(np.count_nonzero(rows[:, 3] < 4e-9 + 12 * T_OUT + 0.1e-9))
        assert 0 < n1 < rows.shape[0]
        assert got["cycle_err_deg"] == pytest.approx(0.75 * max(first, second), abs=0.03)
        assert got["err_deg"] == pytest.approx(
            0.75 * (first * n1 + second * (rows.shape[0] - n1)) / rows.shape[0], abs=0.03)


def test_four_edge_swapped_or_inverted_edges_fail():
    t, v = four((0.0, 0.0, 0.0, 0.0))
    with pytest.raises(MeasureError, match="swapped"):
        rising_edge_sets(t, v[0], v[3], v[2], v[1], VDD / 2, 4e-9, 36e-9)     # Q and QB swapped
    with pytest.raises(MeasureError, match="swapped"):
        rising_edge_sets(t, v[0], v[2], v[1], v[3], VDD / 2, 4e-9, 36e-9)     # Q and IB swapped
    with pytest.raises(MeasureError, match="swapped"):
        rising_edge_sets(t, v[0], v[1], VDD - v[2], v[3], VDD / 2, 4e-9, 36e-9)  # IB inverted
    with pytest.raises(MeasureError, match="no rising edge of QB"):
        rising_edge_sets(t, v[0], v[1], v[2], np.where(t > 20e-9, 0.0, v[3]), VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError, match="nan"):
        rising_edge_sets(t, v[0], v[1], v[2], np.where(t > 9e-9, np.nan, v[3]), VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError):
        rising_edge_sets(t[:-1], *v, VDD / 2, 4e-9, 36e-9)
    with pytest.raises(MeasureError):
        four_edge(np.zeros((0, 5)), T_OUT)


def test_duty_cycles_known_and_missing_edges_fail():
    t, v = four((0.0, 0.0, 0.0, 0.0), duties=(0.495, 0.51, 0.5, 0.48))
    period = T_OUT
    got = [duty(t, x, VDD / 2, 4e-9, 36e-9, period) for x in v]
    assert got == pytest.approx([49.5, 51.0, 50.0, 48.0], abs=0.02)
    with pytest.raises(MeasureError, match="rising edges"):
        duty(t, np.zeros_like(t), VDD / 2, 4e-9, 36e-9, period)
    with pytest.raises(MeasureError):
        duty(t, v[0], VDD / 2, 4e-9, 36e-9, 0.0)
    # high from 20 ns on: a falling edge missing
    with pytest.raises(MeasureError, match="falling edge"):
        duty(t, np.where(t > 20e-9, VDD, v[0]), VDD / 2, 4e-9, 36e-9, period)


def test_sawtooth_known_peak_to_peak():
    # eight edges a REF period whose phase falls by 0.5 degree an edge after each REF edge's
    # correction: 3.5 degrees peak to peak
    t_ref = 8 * T_OUT
    ref = 1e-9 + t_ref * np.arange(6)
    edges = []
    for r in np.append(ref, ref[-1] + t_ref):
        edges += [r + 0.2e-9 + (j + 0.5 * j / 360.0) * T_OUT for j in range(8)]
    assert sawtooth(ref, np.array(edges), 8) == pytest.approx(3.5, abs=1e-6)
    # the same with the ring's phase near the wrap (each REF period's first edge just before
    # its REF edge, so counted in the period before)
    late = [e - 0.2e-9 - 0.0005e-9 for e in edges]
    assert sawtooth(ref, np.array(late[1:]), 8) == pytest.approx(3.5, abs=1e-6)
    with pytest.raises(MeasureError, match="not locked"):
        sawtooth(ref, np.array(edges[::2]), 8)
    with pytest.raises(MeasureError):
        sawtooth(ref[:1], np.array(edges), 8)


# --- benches/injection.py's band and VCTRL searches (Bench.presets) ---

def fake_bench(ring, scan_low=0.05, search_low=0.0):
    """injection.Bench with its runs replaced: ring(band, vctrl) is the settled frequency (Hz);
    the band scan reads scan_low under it, the searches search_low under it. Every run is
    logged in bench.calls."""
    inj = load_bench("injection")

    class Fake(inj.Bench):
        def __init__(self):
            super().__init__("/nonexistent", "h", "n", "tt", 1.8, levels=["x"], log=lambda s: None)
            self.calls = []

        def search(self, name, segments, seg_ns, read_ns):
            self.calls.append((name, list(segments), seg_ns))
            low = scan_low if seg_ns < inj.BAND_SEG_NS else search_low
            return np.array([ring(b, v) * (1.0 - low) for b, v in segments])

    return inj, Fake()


def ring_a(band, vctrl):
    # 7 % a band, 25 %/V about 0.9 V, a little curved
    return 560e6 * 1.07 ** band * (1.0 + 0.25 * (vctrl - 0.9) - 0.05 * (vctrl - 0.9) ** 2)


def test_presets_interpolate_the_vctrl_search():
    inj, bench = fake_bench(ring_a)
    band, vctrl = bench.presets([800e6])[800e6]
    info = bench.found[800e6]
    assert band == int(np.argmin([abs(ring_a(b, 0.9) - 800e6) for b in range(16)]))
    # between two measured points 0.12 V apart on a curve bent by 5 %/V^2: within 0.02 %
    assert abs(ring_a(band, vctrl) / 800e6 - 1.0) < 2e-4
    assert abs(info["agree_pct"]) < 1e-9
    # the band search proper and the VCTRL search hold their points alike
    names = [c[0] for c in bench.calls]
    assert names == ["search_band_scan", "search_band", "search_vctrl"]
    seg = {c[0]: c[2] for c in bench.calls}
    assert seg["search_band"] == seg["search_vctrl"] == inj.VCTRL_SEG_NS
    assert 0.66 - 1e-9 <= vctrl <= 1.14 + 1e-9


def test_the_scan_off_by_two_bands_moves_the_window():
    # the scan reads 14 % low: its band is two above the nearest; the band search's window
    # moves down until the target lies inside it
    inj, bench = fake_bench(ring_a, scan_low=0.14)
    band, _ = bench.presets([800e6])[800e6]
    assert band == int(np.argmin([abs(ring_a(b, 0.9) - 800e6) for b in range(16)]))
    assert sum(1 for c in bench.calls if c[0].startswith("search_band") and c[0] != "search_band_scan") >= 2


def test_an_unbracketed_target_widens_the_vctrl_search():
    # 12 %/V: the target at the band's edge lies beyond mid +/- 0.24 V; the search widens
    def flat(band, vctrl):
        return 560e6 * 1.07 ** band * (1.0 + 0.12 * (vctrl - 0.9))
    inj, bench = fake_bench(flat)
    f_t = flat(5, 0.9) * 1.034
    band, vctrl = bench.presets([f_t])[f_t]
    assert band == 5
    assert vctrl > 0.9 + 0.24
    assert any(c[0] == "search_vctrl1" for c in bench.calls)
    assert abs(flat(band, vctrl) / f_t - 1.0) < 1e-6    # a straight line: exact


def test_searches_that_disagree_fail():
    inj, bench = fake_bench(ring_a)
    real = bench.search

    def skewed(name, segments, seg_ns, read_ns):
        f = real(name, segments, seg_ns, read_ns)
        return f * (0.99 if name.startswith("search_vctrl") else 1.0)
    bench.search = skewed
    with pytest.raises(MeasureError, match="apart"):
        bench.presets([800e6])


def test_a_target_out_of_reach_fails():
    inj, bench = fake_bench(ring_a)
    with pytest.raises(MeasureError, match="above the VCTRL search"):
        bench.presets([ring_a(15, 1.4) * 1.2])


def test_balance_between_the_nearest_reads_of_either_sign():
    bench = load_bench("quadrature")
    # reads in search order, not sorted; the crossing between -1.2 (-6 mV) and -0.4 (+2 mV)
    assert bench.balance([1.9, -4.1, -1.2, 0.3, -0.4], [19.0, -46.0, -6.0, 7.0, 2.0]) == pytest.approx(-0.6)
    assert bench.balance([-0.4, -1.2], [2.0, -6.0]) == pytest.approx(-0.6)
    assert bench.balance([1.0, 2.0], [3.0, 5.0]) is None


# --- the presets' search run (benches/quadrature.py search_control, read_search) ----------------

# A ring of known tuning for the search run's control block: its frequency
# scale x 560 MHz x 1.07^band x (1 + gain (VCTRL - 0.9) + curve (VCTRL - 0.9)^2), the band bits and
# VCTRL each through a 4.6 ns RC (the settling after a step), its phase integrated into a
# differential sine on MP0 / MN0 (the nodes the control block reads).
TOY_RING = """RVC VCS VC 1k
CVC VC 0 4.6p
RB0 B0S B0 1k
CB0 B0 0 4.6p
RB1 B1S B1 1k
CB1 B1 0 4.6p
RB2 B2S B2 1k
CB2 B2 0 4.6p
RB3 B3S B3 1k
CB3 B3 0 4.6p
RREF REFS REF 50
RIE IES 0 1k
BF F 0 V={scale}*560e6*pow(1.07,(v(B0)+2*v(B1)+4*v(B2)+8*v(B3))/1.8)*(1+{gain}*(v(VC)-0.9)+{curve}*(v(VC)-0.9)*(v(VC)-0.9))
GPH 0 PH value={{6.283185307*v(F)*1e-9}}
CPH PH 0 1e-9
BP MP0 0 V=0.9+0.5*sin(v(PH))
BN MN0 0 V=0.9-0.5*sin(v(PH))
.options method=trap
"""


def toy_ring(band, vctrl, curve=0.0, scale=1.0, gain=0.25):
    x = vctrl - 0.9
    return scale * 560e6 * 1.07 ** band * (1.0 + gain * x + curve * x * x)


def toy_search(tmp_path, f_target=800e6, curve=0.0, scale=1.0, gain=0.25):
    """The search run of benches/quadrature.py on the toy ring: (bench, log text, record)."""
    from ugari_meas import spice
    bench = load_bench("quadrature")
    text = "\n".join(["* the search run's control block on a ring of known tuning", ".param vdd=1.8",
                      *bench.search_stimulus(VDD), TOY_RING.format(curve=curve, scale=scale, gain=gain),
                      f".tran 16.667p {bench.search_tstop_ns():.4f}n 0 16.667p",
                      *bench.search_control(VDD, f_target)]) + "\n"
    folder = str(tmp_path)
    try:
        kept = spice.run_deck(folder, "search", text, ["inj.dat"])
    except MeasureError:
        kept = None
    log_text = open(os.path.join(folder, "search.log")).read()
    data = read_columns(kept["inj.dat"], bench.SEARCH_COLUMNS) if kept else None
    return bench, log_text, data


@pytest.fixture(scope="module")
def toy_run(tmp_path_factory):
    return toy_search(tmp_path_factory.mktemp("toy"))


def test_search_run_finds_the_nearest_band_and_its_vctrl(toy_run):
    bench, log_text, data = toy_run
    band, vctrl, info = bench.read_search(log_text, data, 800e6)
    assert band == int(np.argmin([abs(toy_ring(b, 0.9) - 800e6) for b in range(16)]))
    # the tuning curve's points read the settled ring: VCTRL within 0.1 % of the target's
    assert abs(toy_ring(band, vctrl) / 800e6 - 1.0) < 1e-3
    assert info["slope"] == pytest.approx(0.25 * toy_ring(band, 0.9), rel=0.08)
    assert info["points"] >= 2 and info["f_band_hz"] == pytest.approx(toy_ring(band, 0.9), rel=2e-3)
    # a binary search from band 15: four probes (8, 4, 2 and 1 bands apart)
    probes = [s["band"] for s in bench.parse_search_log(log_text)["segments"] if s["role"] == "probe"]
    assert probes[0] == 7 and len(probes) == 4
    assert [abs(a - b) for a, b in zip(probes, probes[1:])] == [4, 2, 1]


def test_a_flat_curve_widens_the_vctrl_search(tmp_path):
    # 10 %/V: a target 2 % above band 5 at mid-range lies beyond mid + 0.12 V: one widening
    f_t = toy_ring(5, 0.9) * 1.02
    bench, log_text, data = toy_search(tmp_path, f_target=f_t, gain=0.1)
    band, vctrl, info = bench.read_search(log_text, data, f_t)
    assert band == 5 and info["points"] == 3 and vctrl > 0.9 + 0.12
    assert abs(toy_ring(band, vctrl, gain=0.1) / f_t - 1.0) < 1e-3


def test_a_target_out_of_reach_is_refused(tmp_path):
    bench, log_text, data = toy_search(tmp_path, f_target=2.0e9)
    assert data is None
    assert any("band 15" in e for e in bench.parse_search_log(log_text)["errors"])
    with pytest.raises(MeasureError, match="refused"):
        bench.read_search(log_text, {"t": np.zeros(2), "mp0": np.zeros(2), "mn0": np.zeros(2)}, 2.0e9)


def edit_line(log_text, role, k, old, new):
    """The log with the k-th line of `role` edited (old -> new, once)."""
    lines = log_text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.startswith(f"quadsearch: {role} ")]
    i = hits[k]
    assert old in lines[i]
    lines[i] = lines[i].replace(old, new, 1)
    return "\n".join(lines) + "\n"


def test_a_garbled_or_altered_search_log_fails(toy_run):
    bench, log_text, data = toy_run
    got = bench.parse_search_log(log_text)
    probe = next(s for s in got["segments"] if s["role"] == "probe")
    first = next(line for line in log_text.splitlines() if line.startswith("quadsearch: probe "))
    # a reading that its record does not give (a factor of 2)
    with pytest.raises(MeasureError, match="record"):
        bench.read_search(edit_line(log_text, "probe", 0, re.search(r"freq \S+", first).group(0),
                                    f"freq {2 * probe['f']:.6g}"), data, 800e6)
    # a probe of another band than the binary search gives
    with pytest.raises(MeasureError):
        bench.read_search(edit_line(log_text, "probe", 0, "band 7 ", "band 8 "), data, 800e6)
    # another band chosen
    with pytest.raises(MeasureError, match="chose"):
        bench.read_search(log_text.replace(f"quadsearch: band chosen {got['band']}",
                                           f"quadsearch: band chosen {got['band'] + 1}"), data, 800e6)
    # a preset at a VCTRL its points do not give
    v = got["preset"][1]
    preset = next(line for line in log_text.splitlines() if line.startswith("quadsearch: preset "))
    with pytest.raises(MeasureError, match="tuning curve gives"):
        bench.read_search(log_text.replace(preset, preset.split(" vctrl ")[0] + f" vctrl {v + 0.01:.6g}"),
                          data, 800e6)
    # a line of no known form, and a log without its preset
    with pytest.raises(MeasureError, match="garbled"):
        bench.parse_search_log(log_text + "quadsearch: probe band seven\n")
    with pytest.raises(MeasureError, match="no band chosen or no preset"):
        bench.parse_search_log("\n".join(line for line in log_text.splitlines()
                                         if not line.startswith("quadsearch: preset")))
    # a record that is not the run's (every reading 1 % off)
    with pytest.raises(MeasureError, match="record"):
        bench.read_search(log_text, {"t": data["t"] * 1.01, "mp0": data["mp0"], "mn0": data["mn0"]}, 800e6)


def test_the_preset_is_refined_to_a_measured_point():
    bench = load_bench("quadrature")
    calls = []

    def check(name, band, vctrl):
        # the constant run reads 0.3 % above the search's curve, a little curved
        calls.append((name, vctrl))
        return toy_ring(band, vctrl, curve=0.1) * 1.003
    v0 = 0.9 + (800e6 / toy_ring(6, 0.9) - 1.0) / 0.25
    vctrl, found = bench.refine(check, 800e6, 6, v0, 0.25 * toy_ring(6, 0.9), [0.9, 0.66],
                                log=lambda s: None)
    assert abs(found["preset_err_pct"]) <= bench.PRESET_TOL_PCT
    assert found["f_check_hz"] == pytest.approx(toy_ring(6, vctrl, curve=0.1) * 1.003)
    assert found["checks"] == len(calls) >= 2 and calls[-1][1] == vctrl
    assert [c[0] for c in calls][:2] == ["preset_800_0", "preset_800_1"]


def test_a_preset_that_does_not_converge_fails():
    bench = load_bench("quadrature")
    # a check that reads the same whatever VCTRL: the refinement leaves the measured span
    with pytest.raises(MeasureError, match="span"):
        bench.refine(lambda n, b, v: 790e6, 800e6, 7, 0.8, 200e6, [0.9, 0.78], log=lambda s: None)
    # a check 0.05 % off whichever VCTRL it is given: refused after the refinements
    with pytest.raises(MeasureError, match="still"):
        bench.refine(lambda n, b, v: 800.4e6, 800e6, 7, 0.8, 1e12, [0.9, 0.78], log=lambda s: None)


def test_refine_step_secant_and_slope():
    bench = load_bench("quadrature")
    # no previous check: the search's slope; with one, the secant where it rises
    assert bench.refine_step(0.8, 801e6, 800e6, 200e6) == pytest.approx((0.795, 200e6))
    v, slope = bench.refine_step(0.795, 800.5e6, 800e6, 200e6, previous=(0.8, 801e6))
    assert slope == pytest.approx(100e6) and v == pytest.approx(0.79)
    # a falling secant keeps the slope; no rising slope fails
    assert bench.refine_step(0.795, 801.5e6, 800e6, 200e6, previous=(0.8, 801e6))[1] == 200e6
    with pytest.raises(MeasureError):
        bench.refine_step(0.8, 801e6, 800e6, 0.0)


def test_nearest_band_of_a_pair_in_both_orders():
    bench = load_bench("quadrature")
    assert bench.nearest_band(6, 761e6, 7, 824e6, 800e6) == 7
    assert bench.nearest_band(6, 781e6, 7, 844e6, 800e6) == 6
    # both reads above the target: the lower is kept where it lies near it, refused where the
    # band below might be nearer
    assert bench.nearest_band(6, 805e6, 7, 866e6, 800e6) == 6
    with pytest.raises(MeasureError, match="one side"):
        bench.nearest_band(6, 835e6, 7, 896e6, 800e6)
    with pytest.raises(MeasureError, match="not above"):
        bench.nearest_band(6, 824e6, 7, 761e6, 800e6)


def test_periods_frequency_known_and_short_windows():
    bench = load_bench("quadrature")
    t = uneven_time(60e-9, step=16.667e-12, seed=3)
    d = np.sin(2 * np.pi * 800e6 * t + 0.3)
    assert bench.periods_frequency(t, d, 10e-9, 26e-9, 11) == pytest.approx(800e6, rel=1e-5)
    assert bench.periods_frequency(t, np.sin(2 * np.pi * 400e6 * t), 10e-9, 26e-9, 4) == \
        pytest.approx(400e6, rel=1e-5)
    # a window that holds fewer crossings than asked reads 0; one outside the record fails
    assert bench.periods_frequency(t, d, 10e-9, 12e-9, 3) == 0.0
    with pytest.raises(MeasureError):
        bench.periods_frequency(t, d, 50e-9, 70e-9, 3)
    with pytest.raises(MeasureError):
        bench.periods_frequency(t, d, 20e-9, 10e-9, 3)


def test_read_tolerance_widens_only_at_a_windows_edge():
    bench = load_bench("quadrature")
    step = 25e-12
    t = np.arange(0.0, 20e-9, step)
    d = np.sin(2 * np.pi * 800e6 * (t - 0.3105e-9))   # rising crossings at 0.3105 + 1.25 k ns
    span = 3 * 1.25e-9
    # crossings well inside the window: the share of equal samples
    assert bench.read_tolerance(t, d, 2.0e-9, 8.0e-9, 3) == bench.READ_AGREE
    # the first crossing used (5.3105 ns) 10.5 ps after the window's start: one sample over the span
    assert bench.read_tolerance(t, d, 5.30e-9, 12.0e-9, 3) == pytest.approx(step / span, rel=1e-6)
    # the last crossing used (9.0605 ns) 19.5 ps before the window's end (its next sample inside)
    assert bench.read_tolerance(t, d, 5.0e-9, 9.08e-9, 3) == pytest.approx(step / span, rel=1e-6)
    # a window with fewer crossings than asked: the share of equal samples (the reading is 0)
    assert bench.read_tolerance(t, d, 5.0e-9, 6.0e-9, 3) == bench.READ_AGREE
    # even at an edge a factor of 2 is far outside it
    assert step / span < 0.5


def test_a_probe_too_slow_to_read_counts_below_and_fails_nothing(tmp_path):
    # at half speed band 7 runs at 450 MHz: fewer than four rising crossings in its 6 ns window,
    # so it reads 0 (below the target) without a failed measure in the log, and the search
    # goes on up to the pair about the target
    bench, log_text, data = toy_search(tmp_path, f_target=700e6, scale=0.5)
    assert "rror" not in log_text
    seg = bench.parse_search_log(log_text)["segments"]
    assert seg[1]["role"] == "probe" and seg[1]["band"] == 7 and seg[1]["f"] == 0
    band, vctrl, info = bench.read_search(log_text, data, 700e6)
    assert band == int(np.argmin([abs(toy_ring(b, 0.9, scale=0.5) - 700e6) for b in range(16)]))
    assert abs(toy_ring(band, vctrl, scale=0.5) / 700e6 - 1.0) < 1e-3
