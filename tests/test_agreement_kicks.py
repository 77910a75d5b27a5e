"""The agreement bench's kick shifts (benches/agreement.py): the kick deck's text, the shifts
read from known tap crossings of its pairs of rings, and the kick chosen from given shifts."""
import importlib.util
import os

import numpy as np
import pytest

from ugari_meas import MeasureError

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "benches", "agreement.py")
_spec = importlib.util.spec_from_file_location("agreement_bench", _PATH)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

T_OUT = 1.25e-9


def test_kick_deck_one_pair_of_rings_per_kick():
    text = bench.kick_deck("tt_025C_1v80", 1.8, "header.spice", "cells.spice", 2, 0.91)
    lines = text.splitlines()
    n = len(bench.MAIN_KICKS)
    assert sum(line.startswith("XRINGS_") for line in lines) == n
    assert sum(line.startswith("XBIAS_") for line in lines) == n
    assert sum(line.startswith("XB") and line.endswith("ugari_buf") for line in lines) == 8 * n
    assert sum(line.startswith("CM") for line in lines) == 4 * n
    ics = [line for line in lines if line.startswith(".ic ")]
    assert len(ics) == n
    # pair 1: the main ring kicked as the second kick (tap 3), its replica on tap 0
    assert ics[1] == ".ic v(MP3_1)=1.100 v(MN3_1)=0.700 v(RP0_1)=1.100 v(RN0_1)=0.700"
    # the main ring's taps come first in ugari_rings, then the replica's, then PULSE held low
    rings = [line for line in lines if line.startswith("XRINGS_1 ")][0].split()
    assert rings[1:3] == ["MP0_1", "MN0_1"] and rings[9:11] == ["RP0_1", "RN0_1"] and rings[17] == "0"
    assert "VVC VCTRL 0 0.91000" in lines
    assert "VB1 B1S 0 1.8" in lines and "VB0 B0S 0 0.0" in lines


def test_core_kick_ic_unchanged():
    assert bench.kick_ic(1.8, [(0, +1)]) == "v(xdut.MP0)=1.100 v(xdut.MN0)=0.700"


def test_shifts_from_known_edges():
    t_read = 52e-9
    rep = 0.3e-9 + T_OUT * np.arange(60)
    # the first pair's main ring 2 degrees behind its replica: every shift is read against it
    offsets = [2.0, -152.7, 90.3, 181.0, -177.0, 2.0]
    shifts = [0.0, -154.7, 88.3, 179.0, -179.0, 0.0]
    pairs = [(rep + 0.1e-9 * k, rep + 0.1e-9 * k + d / 360.0 * T_OUT) for k, d in enumerate(offsets)]
    assert bench.shifts_from(pairs, t_read) == pytest.approx(shifts, abs=1e-6)


def test_shifts_from_a_ring_without_edges_fails():
    rep = 0.3e-9 + T_OUT * np.arange(60)
    with pytest.raises(MeasureError):
        bench.shifts_from([(rep, rep), (rep, rep[rep < 40e-9])], 52e-9)
    with pytest.raises(MeasureError):
        bench.shifts_from([(rep, rep), (rep[rep < 52.5e-9], rep)], 52e-9)


def test_start_kick_from_given_shifts():
    shifts = {"a": 0.0, "b": 30.0, "c": -20.0}
    # a ring 20 degrees ahead of its lock point: b puts it 10 behind (aim 8), the least excess
    assert bench.start_kick(-20.0, 0.0, shifts) == "b"
    assert bench.start_kick(-20.0, 0.0, shifts, exclude=("b",)) == "c"
