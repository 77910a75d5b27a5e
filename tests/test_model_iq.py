"""The model's I/Q detector: its parameters from the block run's readings (benches/model.py
iq_params_from, iq_windows, iq_deck), the code where its error changes sign and the
quadrature figures of a logic run's record (model/model_run.py), and the detector's lines in
ngspice: the sign latched at iq_clk's rising edge, 1 = late, a higher code later."""
import importlib.util
import os
import re
import shutil
import sys

import numpy as np
import pytest

import conftest  # noqa: F401  (puts the project on sys.path)
from ugari_meas import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_run  # noqa: E402


def bench_model():
    path = os.path.join(ROOT, "benches", "model.py")
    spec = importlib.util.spec_from_file_location("ugari_bench_model_iq_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL = bench_model()
CODES = (20, 12, 16)


def line(e0, step, codes=CODES):
    return [e0 + step * (c - 16) for c in codes]


# --- parameters from the readings ----------------------------------------------------------

def test_params_known():
    got = MODEL.iq_params_from(CODES, line(0.65, 0.61), line(-0.30, 0.45))
    assert got["e0_q"] == pytest.approx(0.65, abs=1e-12)
    assert got["step_q"] == pytest.approx(0.61, abs=1e-12)
    # Q's and QB's are kept apart (unequal values: a swap shows)
    assert got["e0_qb"] == pytest.approx(-0.30, abs=1e-12)
    assert got["step_qb"] == pytest.approx(0.45, abs=1e-12)


def test_params_e0_is_the_reading_at_16():
    # a bowed trim: e0 is what code 16 read, not the line's value there; the step is the
    # least-squares slope (over 12, 16, 20: the two ends' secant)
    e_q = [3.0, -1.8, 0.7]                    # at 20, 12, 16
    got = MODEL.iq_params_from(CODES, e_q, e_q)
    assert got["e0_q"] == pytest.approx(0.7, abs=1e-12)
    assert got["step_q"] == pytest.approx(4.8 / 8, abs=1e-12)


def test_params_garbled():
    good = line(0.65, 0.61)
    with pytest.raises(MeasureError):             # not finite
        MODEL.iq_params_from(CODES, [0.1, np.nan, 0.3], good)
    with pytest.raises(MeasureError):             # one a code
        MODEL.iq_params_from(CODES, good[:2], good)
    with pytest.raises(MeasureError):             # no reading at 16
        MODEL.iq_params_from((20, 12, 14), good, good)
    with pytest.raises(MeasureError):             # a single code
        MODEL.iq_params_from((16, 16), [0.1, 0.2], [0.1, 0.2])
    with pytest.raises(MeasureError):             # earlier at higher codes: bits swapped
        MODEL.iq_params_from(CODES, good, line(0.2, -0.5))


def test_windows():
    got = MODEL.iq_windows((64.0, 22.0, 22.0), read_ref=2, guard_ns=1.0)
    t_ref = 1.0 / MODEL.FREF
    ends = [63e-9, 85e-9, 107e-9]
    for (t0, t1), end in zip(got, ends):
        assert t1 == pytest.approx(end, abs=1e-15)
        assert t1 - t0 == pytest.approx(2 * t_ref, abs=1e-15)
    with pytest.raises(MeasureError):             # a segment shorter than its read
        MODEL.iq_windows((64.0, 15.0), read_ref=2, guard_ns=1.0)


def pwl_at(text, name, t):
    found = re.search(rf"(?m)^{name} \S+ 0 PWL\((.*)\)$", text)
    words = found.group(1).replace("n", "").split()
    return float(np.interp(t, [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]))


def test_deck_codes_and_start(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ugari_rings a b\n.ends\n")
    text = MODEL.iq_deck("tt", 1.8, "header.spice", str(netlist), 7, 0.786, (20, 12, 16),
                         (64.0, 22.0, 22.0))
    # the logic is gone, the codes' sources are there, the rings start from a current pulse
    code = "\n".join(l for l in text.splitlines() if not l.startswith("*"))
    assert "d_cosim" not in code and "AQUAD" not in code and "* INTEGRATOR" not in text
    assert not re.search(r"(?m)^\.ic ", text) and "IKICKM MN0 MP0 PWL(" in text
    assert re.search(r"(?m)^\.param tstop=108\.0000n icode=8 tmax=16\.667p$", text)
    assert "wrdata iq.dat v(I) v(Q) v(IB) v(QB)" in text
    for mid, code in ((30.0, 20), (75.0, 12), (100.0, 16)):
        for k in range(5):
            want = 1.8 * ((code >> k) & 1)
            assert pwl_at(text, f"VQTS{k}", mid) == pytest.approx(want), (k, code)
            assert pwl_at(text, f"VQBTS{k}", mid) == pytest.approx(want), (k, code)
    # band 7: bits 0-2 high, bit 3 low
    assert "VB0 B0S 0 1.8000" in text and "VB3 B3S 0 0.0000" in text
    with pytest.raises(MeasureError):
        MODEL.iq_deck("tt", 1.8, "h", str(netlist), 7, 0.786, (20, 32), (64.0, 22.0))


# --- where the search ends, and the figures of a record ------------------------------------

IQ = dict(e0_q=0.81, step_q=0.61, e0_qb=-0.42, step_qb=0.48)


def test_search_end():
    # zero at 16 - 0.81 / 0.61 = 14.67: 14 is the highest code not late; QB's at 16.875
    assert model_run.iq_search_end(IQ, "q") == 14
    assert model_run.iq_search_end(IQ, "qb") == 16
    assert model_run.iq_search_end(dict(IQ, e0_q=30.0), "q") == 0        # every code late
    assert model_run.iq_search_end(dict(IQ, e0_q=-30.0), "q") == 31      # none late


def record(t_locked, t_done, q, qb, limit_at=None):
    t = np.arange(0, 46e-6, 1e-9)
    done = (t >= t_done).astype(float) if t_done is not None else np.zeros(t.size)
    return {"t": t, "locked": (t >= t_locked).astype(float),
            "qdone": done, "qlim": (t >= limit_at).astype(float) if limit_at else np.zeros(t.size),
            "qcode": np.where(t >= (t_done or 1.0), q, 16.0), "qbcode": np.where(t >= (t_done or 1.0), qb, 16.0)}


def test_quad_figures_known(capsys):
    runs = [model_run.quad_reading(record(19.4e-6, 20.1e-6, 14, 16), "a"),
            model_run.quad_reading(record(19.0e-6, 19.9e-6, 14, 16), "b")]
    assert runs[0]["q"] == 14 and runs[0]["qb"] == 16
    got = model_run.quad_figures(runs, IQ)
    assert got["model_qcal_done"] == 1.0 and got["model_qtrim_limit"] == 0.0
    assert got["model_qtrim_code"] == 14.0 and got["model_qbtrim_code"] == 16.0
    assert got["model_qcal_us"] == pytest.approx(0.9, abs=2e-3)          # the longer of the two
    assert "where e changes sign" in capsys.readouterr().out


def test_quad_figures_limit_and_unfinished(capsys):
    runs = [model_run.quad_reading(record(19.4e-6, 20.1e-6, 14, 16), "a"),
            model_run.quad_reading(record(19.4e-6, 20.1e-6, 13, 16, limit_at=30e-6), "b")]
    got = model_run.quad_figures(runs, IQ)
    assert got["model_qtrim_limit"] == 1.0
    assert "model_qtrim_code" not in got                                 # the runs disagree
    runs = [model_run.quad_reading(record(19.4e-6, None, 14, 16), "c")]
    got = model_run.quad_figures(runs, IQ)
    assert got["model_qcal_done"] == 0.0 and "model_qtrim_code" not in got
    assert "did not end" in capsys.readouterr().out


def test_quad_reading_garbled():
    run = record(19.4e-6, 20.1e-6, 14, 16)
    run["qcode"] = np.where(run["t"] >= 20.1e-6, 14.5, 16.0)            # not a code
    with pytest.raises(MeasureError):
        model_run.quad_reading(run, "g")


def test_need_iq():
    with pytest.raises(MeasureError):
        model_run.need_iq({})
    with pytest.raises(MeasureError):
        model_run.need_iq({"iq": dict(IQ, step_qb=-0.1)})
    with pytest.raises(MeasureError):
        model_run.need_iq({"iq": dict(IQ, e0_q=float("nan"))})
    assert model_run.need_iq({"iq": IQ}) == IQ


# --- the detector's lines in ngspice -----------------------------------------------------------

def model_lines():
    """The XSPICE model lines of model/ugari_model.sp (with their continuation lines)."""
    text = open(os.path.join(ROOT, "model", "ugari_model.sp")).read().replace("\n+", " ")
    return [l for l in text.splitlines() if l.startswith(".model ")]


def bits_pwl(name, codes_at, width=5):
    """Sources NAME0..: the bits of codes [(t, code), ...] (0 or 1, 10 ps edges)."""
    out = []
    for k in range(width):
        points = [(0.0, (codes_at[0][1] >> k) & 1)]
        for t, c in codes_at[1:]:
            points += [(t, points[-1][1]), (t + 10e-12, (c >> k) & 1)]
        out.append(f"V{name}{k} {name}A{k} 0 PWL(" + " ".join(f"{a:.6g} {b}" for a, b in points) + ")")
    return out


def test_detector_lines_latch_the_sign(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the detector's test")
    # Q: e = -1 + 0.5 (code - 16): early at 16, late at 20; QB: e = +1 + 0.5 (code - 16): late
    # at 16, early at 12. Both codes change at 50 ns; iq_clk rises at 5, 25, 45, 65, 85 ns
    lines = ["* the model's I/Q detector alone", ".param IQ_E0=-1 IQ_STEP=0.5 IQB_E0=1 IQB_STEP=0.5"]
    lines += bits_pwl("Q", [(0.0, 16), (50e-9, 20)]) + bits_pwl("QB", [(0.0, 16), (50e-9, 12)])
    lines += ["VCLK CLKA 0 PULSE(0 1 5n 1p 1p 10n 20n)", "VZ ZA 0 0",
              "AIN [" + " ".join([f"QA{k}" for k in range(5)] + [f"QBA{k}" for k in range(5)])
              + " CLKA ZA ZA] [" + " ".join([f"QT{k}D" for k in range(5)] + [f"QBT{k}D" for k in range(5)])
              + " IQCD QDOND QLIMD] adch",
              "ALO LO pulldown",
              *model_run.detector_lines(),
              "AOUT [IQOD IQBOD] [IQO IQBO] dacb",
              *model_lines(),
              ".tran 0.1n 100n 0 0.1n",
              ".control", "set num_threads=1", "run", "wrdata det.dat v(IQO) v(IQBO) v(QCODE) v(QBCODE)",
              ".endc", ".end"]
    from ugari_meas.spice import run_deck
    from ugari_meas.waveform import read_columns
    kept = run_deck(str(tmp_path), "det", "\n".join(lines) + "\n", ["det.dat"])
    d = read_columns(kept["det.dat"], ["iqo", "iqbo", "qcode", "qbcode"])

    def at(name, t_ns):
        return float(np.interp(t_ns * 1e-9, d["t"], d[name]))

    assert at("qcode", 30) == pytest.approx(16) and at("qcode", 70) == pytest.approx(20)
    assert at("qbcode", 30) == pytest.approx(16) and at("qbcode", 70) == pytest.approx(12)
    # before the change: Q early (0), QB late (1); held past the change until the next rise
    assert at("iqo", 30) < 0.5 and at("iqbo", 30) > 0.5
    assert at("iqo", 60) < 0.5 and at("iqbo", 60) > 0.5
    # after iq_clk's rise at 65 ns: Q late (1), QB early (0)
    assert at("iqo", 70) > 0.5 and at("iqbo", 70) < 0.5
    assert at("iqo", 95) > 0.5 and at("iqbo", 95) < 0.5
