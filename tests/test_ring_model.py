"""The main ring's injection pull in the ring model (model/ring_phase.va, compiled by openvaf
and run in ngspice): four rings with known free-running offsets and starting phases, injection
on, 300 ns. K_HIGH = 8 MHz (1 % of 800 MHz) ahead of the lock point, K_LOW = 16 MHz behind it:
w = 1/3 of the lock period (half an output cycle), so the unstable point lies 1/6 of an
output cycle ahead of the lock point at 0 (a sine pull would put it at 1/4, midway).
The trim and REF's phase input: free-running rings (no injection) at known trim codes,
offsets MOFF and a ramp of phi_ref run at the frequency of the ring model's equation."""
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
             "VC VC 0 0.9", "VB B 0 0", "VHI HI 0 1.8", "VEN EN 0 1", "VINJ INJ 0 1"]
    ic = []
    for k, (df, th0, _) in enumerate(CASES):
        f = FNOM + df * 1e6
        bands = " ".join(f"F{b}={f:.9g}" for b in range(16))
        lines += [f"N{k} VC B B B B B B B B B B HI EN INJ B B TH{k} DF{k} ring{k}", f"R{k} TH{k} 0 1e12",
                  f"RD{k} DF{k} 0 1e6",
                  f".model ring{k} ugari_ring_phase FNOM={FNOM:.9g} VDD=1.8 VMID=0.9 {bands} "
                  f"K_HIGH=8e6 K_LOW=16e6 LOCKS=2 THETA0=0"]
        ic.append(f"v(TH{k})={th0:.9g}")
    lines += [".ic " + " ".join(ic), ".options method=trap reltol=1e-6 abstol=1e-15",
              ".tran 0.1n 300n 0 0.1n uic", ".control", "set num_threads=1", "run",
              "wrdata ring.dat " + " ".join(f"v(TH{k})" for k in range(len(CASES))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compiled_ring(tmp_path_factory, name):
    """(a new folder, the ring model compiled in it); fails where openvaf or ngspice is missing."""
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the ring model's test")
    folder = str(tmp_path_factory.mktemp(name))
    return folder, model_run.compile_ring(folder)


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder, osdi = compiled_ring(tmp_path_factory, "ring_model")
    kept = run_deck(folder, "pull", deck(os.path.basename(osdi)), ["ring.dat"])
    return read_columns(kept["ring.dat"], [f"th{k}" for k in range(len(CASES))])


@pytest.mark.parametrize("k", range(len(CASES)))
def test_ring_model_reaches_its_lock_point(record, k):
    df, th0, want = CASES[k]
    th = record[f"th{k}"]
    # settled: the last 50 ns within 1e-4 of an output cycle of the lock point
    last = record["t"] > 250e-9
    assert np.max(np.abs(th[last] - want)) < 1e-4, (df, th0, th[last][-1], want)


# --- trim code, MOFF and REF's phase (no injection) -------------------------------------------

# (trim code, MOFF, d(phi_ref)/dt in Hz): theta' = FNOM (MOFF + TSTEP (code - 64)) - N rate
TSTEP = 0.001
FREE = [(64, 0.0, 0.0), (64 + 10, 0.0, 0.0), (64 - 20, 0.02, 0.0), (64 + 10, 0.0, 1e6), (127, 0.0, 0.0)]


def free_deck(osdi, k):
    """One free-running ring of FREE[k] (a deck each: in one deck the five rings' time step,
    set by the fastest, left the ring at rest crawling at about 63 ns)."""
    code, moff, rate = FREE[k]
    lines = ["* ring model trim test", ".control", f"pre_osdi {osdi}", ".endc",
             "VC VC 0 0.9", "VB B 0 0", "VEN EN 0 1", "VINJ INJ 0 0"]
    bands = " ".join(f"F{b}={FNOM:.9g}" for b in range(16))
    trims = []
    for bit in range(7):
        lines.append(f"VT{bit} T{bit} 0 {1.8 * ((code >> bit) & 1)}")
        trims.append(f"T{bit}")
    lines += [f"VP P 0 PWL(0 0 100n {rate * 100e-9:.9g})",
              f"N0 VC B B B B {' '.join(trims)} EN INJ P B TH DF free",
              "R0 TH 0 1e12", "RD DF 0 1e6",
              f".model free ugari_ring_phase FNOM={FNOM:.9g} VDD=1.8 VMID=0.9 {bands} "
              f"K_HIGH=8e6 K_LOW=16e6 LOCKS=2 THETA0=0 TSTEP={TSTEP} TMID=64 MOFF={moff} N=8"]
    # the model deck's tolerances (with reltol 1e-6, and with these at code 64 under REF's ramp,
    # where theta + N phi_ref stays exactly constant while theta ramps, the run crawled: a
    # case that the model's loop, whose rings follow VCTRL, does not hold for long)
    lines += [".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9", ".tran 0.1n 100n 0 0.1n uic",
              ".control", "set num_threads=1", "run", "wrdata free.dat v(TH) v(DF)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def free_records(tmp_path_factory):
    folder, osdi = compiled_ring(tmp_path_factory, "ring_free")
    out = []
    for k in range(len(FREE)):
        kept = run_deck(folder, f"free{k}", free_deck(os.path.basename(osdi), k), ["free.dat"])
        out.append(read_columns(kept["free.dat"], ["th", "df"]))
    return out


@pytest.mark.parametrize("k", range(len(FREE)))
def test_ring_model_trim_offset_and_reference_phase(free_records, k):
    code, moff, rate = FREE[k]
    rec = free_records[k]
    sel = rec["t"] > 20e-9
    slope = np.polyfit(rec["t"][sel], rec["th"][sel], 1)[0]
    want = FNOM * (moff + TSTEP * (code - 64)) - 8 * rate
    assert slope == pytest.approx(want, abs=1e3), (code, moff, rate, slope, want)
    # DF is the offset against FNOM (the trim and MOFF in it, REF's ramp not)
    assert rec["df"][-1] == pytest.approx((want + 8 * rate) * 1e-6, abs=1e-6)
