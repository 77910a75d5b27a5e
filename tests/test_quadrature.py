"""ugari_meas.quadrature (the I/Q error from edge times) and the quadrature bench's reading of
one transient (benches/quadrature.py analyse), on signals with known answers."""
import importlib.util
import os

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas.quadrature import code_spans, fit_slope, iq_error, worst
from ugari_meas.waveform import read_columns

VDD = 1.8
F_OUT = 800e6
T_OUT = 1 / F_OUT
T_REF = 8 * T_OUT
QCASES = os.path.join(CASES, "quadrature")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def square(t, delay, duty=0.5, period=T_OUT, edge=70e-12):
    """A clock rising through vdd/2 at delay + k period, high for duty x period, with linear
    edges of `edge` 0-100 %."""
    phase = (t - delay) % period
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wrap = np.clip((phase - (period - edge / 2)) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), wrap)


def uneven_time(t_end, step=25e-12, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, size=int(2 * t_end / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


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

def load_bench():
    spec = importlib.util.spec_from_file_location("ugari_bench_quadrature",
                                                  os.path.join(ROOT, "benches", "quadrature.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def search_record(e16, step_deg, gain_mv, settle_log2=1, votes_log2=0, t_start=40e-9):
    """A synthetic transient of the search: a binary search on e(code) = e16 + step (code - 16),
    the code's bits, done, DP - DN = gain x e, I and Q with that error in each span."""
    q = load_bench()
    step = q.step_ref(settle_log2, votes_log2)
    changes, code_list = [], [16]
    code, t_c = 16, t_start
    for bit in range(4, -1, -1):
        t_c += step * T_REF
        late = e16 + step_deg * (code - 16) > 0
        code = (code & ~(1 << bit)) if late else code
        if bit:
            code |= 1 << (bit - 1)
        changes.append(t_c)
        code_list.append(code)
    t_done = changes[-1]
    t_end = t_done + (step + q.TAIL_REF) * T_REF
    t = uneven_time(t_end, seed=9)
    cidx = np.searchsorted(np.array(changes), t, side="right")
    codes = np.array(code_list)[cidx]
    e = e16 + step_deg * (codes - 16)
    t_i = 0.11e-9
    vi = square(t, t_i)
    # Q's lag follows the code of the moment
    phase_q = ((t - t_i) / T_OUT - (90.0 + e) / 360.0) % 1.0
    vq = square(phase_q * T_OUT, 0.0)
    data = {"t": t, "i": vi, "q": vq, "ib": VDD - vi, "qb": VDD - vq, "dp": 0.9 + 0.5e-3 * gain_mv * e, "dn": 0.9 - 0.5e-3 * gain_mv * e,
            "done": VDD * (t >= t_done), "limit": np.zeros_like(t)}
    for k in range(5):
        data[f"qt{k}"] = VDD * ((codes >> k) & 1)
    return q, data, code_list, t_start


def test_bench_reads_a_known_search():
    q, data, codes, t_start = search_record(e16=-2.6, step_deg=0.65, gain_mv=18.0)
    got = q.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
    assert got["untrimmed_err_signed_deg"] == pytest.approx(-2.6, abs=0.03)
    assert got["untrimmed_err_deg"] == pytest.approx(2.6, abs=0.03)
    assert got["qtrim_code"] == codes[-1]
    assert got["trimmed_err_signed_deg"] == pytest.approx(-2.6 + 0.65 * (codes[-1] - 16), abs=0.03)
    assert got["trimmed_err_deg"] < 0.65
    assert got["qtrim_step_deg"] == pytest.approx(0.65, abs=0.01)
    assert got["qtrim_range_deg"] == pytest.approx(31 * 0.65, abs=0.3)
    assert got["det_gain_mv_deg"] == pytest.approx(18.0, rel=0.01)
    assert got["codes_visited"] == 6


def test_bench_reads_the_other_direction():
    # Q late at code 16: the search goes down, the figures keep their signs
    q, data, codes, t_start = search_record(e16=3.1, step_deg=0.8, gain_mv=22.0)
    got = q.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
    assert codes[1] == 8
    assert got["untrimmed_err_signed_deg"] == pytest.approx(3.1, abs=0.03)
    assert got["qtrim_code"] < 16
    assert got["qtrim_step_deg"] == pytest.approx(0.8, abs=0.01)
    assert got["det_gain_mv_deg"] == pytest.approx(22.0, rel=0.01)


def test_bench_refuses_a_search_that_does_not_end():
    q, data, _, t_start = search_record(e16=1.0, step_deg=0.6, gain_mv=20.0)
    data["done"] = np.zeros_like(data["t"])
    with pytest.raises(MeasureError, match="did not end"):
        q.analyse(data, VDD, F_OUT, t_start, 1, 0, log=lambda s: None)
