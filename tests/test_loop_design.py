"""model/loop_design.py: the open loop's bandwidth and phase margin against a hand-worked case,
the pump's band weights, and the --point parser with garbled input."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop_design  # noqa: E402


def test_bandwidth_of_a_resistor_dominated_loop():
    # far above the zero (1 / 2 pi R C1 = 8 kHz) and below the pole (C2 tiny) Z = R, so
    # |G| = I_CP R K_VCO / (2 pi f N) and the unity gain sits at I_CP R K_VCO / (2 pi N)
    icp, kvco, r, c1, c2 = 20e-6, 400e6, 20e3, 1e-9, 1e-16
    bw, pm = loop_design.bw_pm(icp, kvco, r, c1, c2)
    expect = icp * r * kvco / (2 * math.pi * loop_design.N_DIV)
    assert bw == pytest.approx(expect, rel=0.01)
    # the zero is 400 times below: 90 degrees less its small remainder, the pole adds nothing
    assert pm == pytest.approx(90.0 - math.degrees(math.atan(8e3 / expect)), abs=0.5)


def test_bandwidth_follows_current_and_gain_not_swapped():
    base = loop_design.bw_pm(20e-6, 300e6, 18e3, 14.6e-12, 1.4e-12)
    more = loop_design.bw_pm(40e-6, 300e6, 18e3, 14.6e-12, 1.4e-12)
    assert more[0] > 1.5 * base[0]
    # I_CP and K_VCO enter as a product
    swapped = loop_design.bw_pm(20e-6 * 2, 300e6 / 2, 18e3, 14.6e-12, 1.4e-12)
    assert swapped[0] == pytest.approx(base[0], rel=1e-6)


def test_bad_loop_values_fail():
    with pytest.raises(ValueError):
        loop_design.bw_pm(-20e-6, 300e6, 18e3, 14.6e-12, 1.4e-12)
    with pytest.raises(ValueError):
        loop_design.bw_pm(20e-6, float("nan"), 18e3, 14.6e-12, 1.4e-12)


def test_pump_units_follow_the_band():
    assert loop_design.pump_units(0) == pytest.approx(loop_design.PUMP_OFFSET_UNITS)
    step = loop_design.pump_units(5) - loop_design.pump_units(4)
    assert step == pytest.approx(loop_design.PUMP_STEP_UNITS)
    assert loop_design.pump_units(15) > loop_design.pump_units(0)
    for bad in (-1, 16):
        with pytest.raises(ValueError):
            loop_design.pump_units(bad)


def test_parse_point_reads_units():
    p = loop_design.parse_point("tt:335:18.9")
    assert p["corner"] == "tt"
    assert p["kvco"] == pytest.approx(335e6)
    assert p["icp"] == pytest.approx(18.9e-6)
    q = loop_design.parse_point("ss:196:30.5:19.4:16.3:1.6")
    d = loop_design.drawn()
    assert q["r_scale"] == pytest.approx(19.4e3 / d["r"])
    assert q["c2_scale"] == pytest.approx(1.6e-12 / d["c2"])


@pytest.mark.parametrize("text", ["tt:335", "tt:335:18.9:19.4", "tt:abc:18.9", "tt:335:-18.9",
                                  "tt:335:nan", ""])
def test_parse_point_garbled_fails(text):
    with pytest.raises(ValueError):
        loop_design.parse_point(text)
