"""Tests of the device-area reader (ugari_meas.area) and the area bench's estimate
(benches/area.py), on the hand-written netlists of tests/cases/area/."""
import importlib.util
import os

import pytest

from conftest import CASES
from ugari_meas import MeasureError, area

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "benches", "area.py")
_spec = importlib.util.spec_from_file_location("area_bench", _PATH)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def case(name):
    return os.path.join(CASES, "area", name)


def test_known_areas():
    subs = area.read_netlists([case("leaf_known.spice")])
    assert area.subckt_area(subs, "leaf_a") == pytest.approx(108.6, rel=1e-9)
    assert area.subckt_area(subs, "leaf_b") == pytest.approx(16.0, rel=1e-9)
    assert area.subckt_area(subs, "top") == pytest.approx(233.2, rel=1e-9)


def test_width_doubled_is_caught():
    subs = area.read_netlists([case("leaf_w_doubled.spice")])
    # leaf_b.MN 2 x 1 x 3 = 6 um2 becomes 12
    assert area.subckt_area(subs, "leaf_b") == pytest.approx(22.0, rel=1e-9)
    assert area.subckt_area(subs, "top") == pytest.approx(239.2, rel=1e-9)


def test_count_doubled_is_caught():
    subs = area.read_netlists([case("leaf_m_doubled.spice")])
    assert area.subckt_area(subs, "leaf_b") == pytest.approx(22.0, rel=1e-9)


def test_mult_against_m_fails():
    subs = area.read_netlists([case("leaf_mult_only.spice")])
    with pytest.raises(MeasureError):
        area.subckt_area(subs, "leaf_b")


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        area.read_netlists([case("leaf_known.spice"), case("no_such_netlist.spice")])


def test_undefined_block_fails():
    subs = area.parse_netlist(".subckt top A B\nxu A B leaf_c\n.ends\n")
    with pytest.raises(MeasureError):
        area.subckt_area(subs, "top")


def test_uncounted_element_fails():
    with pytest.raises(MeasureError):
        area.parse_netlist(".subckt top A B\nR1 A B 1k\n.ends\n")
    subs = area.parse_netlist(".subckt top A B\nX1 A B VSS sky130_fd_pr__pnp_05v5 m=1\n.ends\n")
    with pytest.raises(MeasureError):
        area.subckt_area(subs, "top")


def test_device_without_length_fails():
    subs = area.parse_netlist(".subckt top A B\nXM A B B B sky130_fd_pr__nfet_01v8 W=1 m=1\n.ends\n")
    with pytest.raises(MeasureError):
        area.subckt_area(subs, "top")


def test_estimate_takes_the_drawn_blocks_factor():
    subs = area.read_netlists([case("leaf_known.spice")])
    # the drawn block leaf_a in a box of twice its 108.6 um2 of devices: factor 2, applied to
    # leaf_b's 6 um2 of FETs (instance xb1), and its 10 um2 of resistor times RES_FACTOR
    factor, drawn_dev, blocks = bench.estimate(subs, 217.2, drawn="leaf_a", core="top")
    assert factor == pytest.approx(2.0, rel=1e-9)
    assert drawn_dev == pytest.approx(108.6, rel=1e-9)
    assert [(b[0], b[1]) for b in blocks] == [("xb1", "leaf_b")]
    assert blocks[0][2] == pytest.approx(16.0, rel=1e-9)
    assert blocks[0][3] == pytest.approx(6.0 * 2.0 + 10.0 * bench.RES_FACTOR, rel=1e-9)


def test_estimate_without_the_drawn_block_fails():
    subs = area.read_netlists([case("leaf_known.spice")])
    subs.update(area.parse_netlist(".subckt top2 IN OUT VDD VSS\nxb1 IN OUT VDD VSS leaf_b\n.ends\n"))
    with pytest.raises(MeasureError):
        bench.estimate(subs, 100.0, drawn="leaf_a", core="top2")


def test_device_kinds_are_summed_apart():
    subs = area.read_netlists([case("leaf_known.spice")])
    assert area.subckt_area(subs, "leaf_a", "fet") == pytest.approx(1.6, rel=1e-9)
    assert area.subckt_area(subs, "leaf_a", "mim") == pytest.approx(100.0, rel=1e-9)
    assert area.subckt_area(subs, "leaf_a", "res") == pytest.approx(7.0, rel=1e-9)
    # through the level above: leaf_a twice and leaf_b once
    assert area.subckt_area(subs, "top", "res") == pytest.approx(2 * 7.0 + 10.0, rel=1e-9)
    assert area.subckt_area(subs, "top", "mim") == pytest.approx(200.0, rel=1e-9)
    with pytest.raises(MeasureError):
        area.device_kind("sky130_fd_pr__diode_pw2nd_05v5")
