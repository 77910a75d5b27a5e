"""The model's phase-domain PFD and charge pump (model/ugari_model.sp, written by
model/model_run.py write_deck and run in ngspice): the replica at a known phase or frequency
against REF, its tuning curve flat (its frequency does not follow VCTRL), the loop filter two
large capacitors behind a small R, so that their charge C1 V(VC1) + C2 V(VCTRL) (recorded
with the deck's own columns) integrates the pump's: I_CP Y T_REF a cycle.

- REF leads FB by 0.3 of a cycle: the charge rises by I_CP 0.3 T_REF a cycle; FB leads by 0.3:
  it falls by as much (the sign and the factor of UP's and DN's half-cycle windows);
- FB 1 % slow: the PFD's sawtooth on the UP side (from 0 to its range Y_MAX and back by one
  cycle): the charge only rises, at the sawtooth's mean; FB 1 % fast: the DN side, only falls
  (the PFD's memory of which input led; without it the charge would average out);
- REF stopped: DN held, the charge falls at I_CP."""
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

VDD = 1.8
ICP = 40e-6
C1, C2 = 0.9e-9, 0.1e-9
C = C1 + C2
T_REF = 1.0 / model_run.FREF
OVERLAP = 400e-12
Y_MAX = 1.0 - model_run.FREF * OVERLAP       # 0.96


def params(offset):
    """Block parameters of a replica running at FNOM (1 + offset) at any VCTRL."""
    f = model_run.N_DIV * model_run.FREF * (1.0 + offset)
    return dict(band=2, band_low=2, v_points=[0.66, 0.78, 0.90, 1.02, 1.14],
                f_hi=np.full(5, f), f_lo=None, f_bands=np.full(16, f), inj=(0.875, 1.25),
                div_delay=280e-12, pfd_overlap=OVERLAP, icp=ICP, q0=0.0, r=10.0, c1=C1, c2=C2,
                v_pre=0.9, r_pre=10e3, vctrl=0.9, trim_step=0.0009)


CONTROLS = ["VEN EN 0 DC 1", "VCPEN CPEN 0 DC 1", "VINJ INJ 0 DC 0", "VLFPRE LFPRE 0 DC 0",
            "VB0 B0 0 DC 0", f"VB1 B1 0 DC {VDD}", "VB2 B2 0 DC 0", "VB3 B3 0 DC 0"] + \
    model_run.trim_sources(VDD)
STOPPED = ["VREF REFA 0 DC 0", "VPHR PHR 0 DC 0", "VREFON REFON 0 DC 0"]


def theta_for(p, y):
    """The replica's theta at which REF leads FB by y reference cycles (E = y, DF_r = 0)."""
    return model_run.N_DIV * (model_run.FREF * (p["div_delay"] - model_run.TREF0) - y)


# name: (relative offset of the replica, REF's phase lead at the start, REF stopped)
CASES = {"up": (0.0, 0.3, False), "dn": (0.0, -0.3, False),
         "slow": (-0.01, 0.0, False), "fast": (0.01, 0.0, False), "stopped": (0.0, 0.0, True)}
TSTOP = {"up": 205e-9, "dn": 205e-9, "slow": 2.005e-6, "fast": 2.005e-6, "stopped": 205e-9}


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the PFD model's test")
    folder = str(tmp_path_factory.mktemp("pfd_model"))
    model_run.compile_ring(folder)
    out = {}
    for name, (offset, y0, stopped) in CASES.items():
        p = params(offset)
        ic = {"THR": theta_for(p, y0), "THM": 0.0, "VCTRL": 0.9, "VC1": 0.9}
        deck = model_run.write_deck(folder, f"pfd_{name}", p, VDD, CONTROLS, ic, TSTOP[name],
                                    reference=STOPPED if stopped else None)
        text = open(deck).read()
        lines = [l for l in text.splitlines() if l.startswith("wrdata model.dat ")]
        assert len(lines) == 1, "the model deck must write model.dat once"
        text = text.replace(lines[0], "wrdata charge.dat v(VC1) v(VCTRL)")
        kept = run_deck(folder, f"pfd_{name}", text, ["charge.dat"])
        rec = read_columns(kept["charge.dat"], ["vc1", "vctrl"])
        out[name] = {"t": rec["t"], "q": C1 * rec["vc1"] + C2 * rec["vctrl"]}
    return out


def per_cycle(rec, n):
    """The filter's charge at REF's rising edges TREF0 + k T_REF, k = 0..n."""
    grid = model_run.TREF0 + np.arange(0, n + 1) * T_REF
    return np.interp(grid, rec["t"], rec["q"])


@pytest.mark.parametrize("name,y", [("up", 0.3), ("dn", -0.3)])
def test_pump_charge_follows_the_phase_difference(records, name, y):
    steps = np.diff(per_cycle(records[name], 20))
    want = ICP * y * T_REF
    assert np.allclose(steps, want, rtol=0.01), (name, steps[:3], want)


def sawtooth_mean():
    """Mean of the PFD's sawtooth over one period: Y from -(1 - Y_MAX) to Y_MAX."""
    return 0.5 * (Y_MAX - (1.0 - Y_MAX))


@pytest.mark.parametrize("name,sign", [("slow", +1.0), ("fast", -1.0)])
def test_pfd_keeps_the_side_of_the_leading_input(records, name, sign):
    q = per_cycle(records[name], 200)
    steps = np.diff(q)
    # one side only: a cycle's charge the other way is at most the sawtooth's overshoot past 0
    assert np.all(sign * steps > -(1.0 - Y_MAX) * ICP * T_REF * 1.05), (name, steps.min(), steps.max())
    assert np.max(sign * steps) > 0.9 * ICP * T_REF           # the sawtooth reaches its range
    # two whole periods of the sawtooth (a period is 1 / (0.01 FREF) = 100 cycles)
    want = sign * sawtooth_mean() * ICP * 200 * T_REF
    assert q[-1] - q[0] == pytest.approx(want, rel=0.03), (name, q[-1] - q[0], want)


def test_reference_stopped_holds_down(records):
    q = per_cycle(records["stopped"], 20)
    assert np.allclose(np.diff(q), -ICP * T_REF, rtol=0.01)
