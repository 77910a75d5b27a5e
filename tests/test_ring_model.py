"""The main ring's injection pull in the ring model (model/ring_phase.va, compiled by openvaf
and run in ngspice): four rings with known free-running offsets and starting phases, injection
on, 300 ns. K_HIGH = 8 MHz (1 % of 800 MHz) ahead of the lock point, K_LOW = 16 MHz behind it:
w = 1/3 of the lock period (half an output cycle), so the unstable point lies 1/6 of an
output cycle ahead of the lock point at 0 (a sine pull would put it at 1/4, midway)."""
import os
import shutil

import numpy as np
import pytest

import sys

import conftest  # noqa: F401  (puts the project on sys.path)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_run  # noqa: E402
from ugari_meas.spice import run_deck  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402

P = dict(inj=(1.0, 2.0))          # inj_low_pct 1 % -> K_HIGH, inj_high_pct 2 % -> K_LOW
FNOM = 800e6
# (free-running offset MHz, starting theta in output cycles, the lock point it must reach)
CASES = [(+4.0, 0.0, float(model_run.main_lock_theta(4.0, P))),
         (-4.0, 0.0, float(model_run.main_lock_theta(-4.0, P))),
         (0.0, 1.0 / 6 - 0.01, 0.0),      # just short of the unstable point: back to 0
         (0.0, 1.0 / 6 + 0.01, 0.5)]      # just past it: on to the next lock point


def deck(osdi):
    lines = ["* ring model pull test", ".control", f"pre_osdi {osdi}", ".endc",
             "VC VC 0 0.9", "VB B 0 0", "VEN EN 0 1", "VINJ INJ 0 1"]
    ic = []
    for k, (df, th0, _) in enumerate(CASES):
        f = FNOM + df * 1e6
        bands = " ".join(f"F{b}={f:.9g}" for b in range(16))
        lines += [f"N{k} VC B B B B EN INJ TH{k} DF{k} ring{k}", f"R{k} TH{k} 0 1e12", f"RD{k} DF{k} 0 1e6",
                  f".model ring{k} ugari_ring_phase FNOM={FNOM:.9g} VDD=1.8 VMID=0.9 {bands} "
                  f"K_HIGH=8e6 K_LOW=16e6 LOCKS=2 THETA0=0"]
        ic.append(f"v(TH{k})={th0:.9g}")
    lines += [".ic " + " ".join(ic), ".options method=trap reltol=1e-6 abstol=1e-15",
              ".tran 0.1n 300n 0 0.1n uic", ".control", "set num_threads=1", "run",
              "wrdata ring.dat " + " ".join(f"v(TH{k})" for k in range(len(CASES))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the ring model's test")
    folder = str(tmp_path_factory.mktemp("ring_model"))
    osdi = model_run.compile_ring(folder)
    kept = run_deck(folder, "pull", deck(os.path.basename(osdi)), ["ring.dat"])
    return read_columns(kept["ring.dat"], [f"th{k}" for k in range(len(CASES))])


@pytest.mark.parametrize("k", range(len(CASES)))
def test_ring_model_reaches_its_lock_point(record, k):
    df, th0, want = CASES[k]
    th = record[f"th{k}"]
    # settled: the last 50 ns within 1e-4 of an output cycle of the lock point
    last = record["t"] > 250e-9
    assert np.max(np.abs(th[last] - want)) < 1e-4, (df, th0, th[last][-1], want)
