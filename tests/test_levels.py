"""ugari_meas.levels: which of spice/'s levels a bench includes after the netlist of the listed
cells: all of them over the leaves, none at or below a level the netlist defines (ugari_rings
listed with its layout), in their own order; a missing netlist or an unknown level fails."""
import os

import pytest

from ugari_meas import MeasureError
from ugari_meas import levels

LEAVES = (".subckt ugari_delay INP INN OUTP OUTN NS VDD VSS\n.ends\n"
          ".subckt ugari_sink NS VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS\n.ends\n")
ALL = ["ugari_ring", "ugari_rings", "ugari_core"]


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def names(paths):
    return [os.path.basename(p)[:-len(".spice")] for p in paths]


def test_over_the_leaves_every_level_comes_from_spice(tmp_path):
    cells = netlist(tmp_path, LEAVES)
    got = levels.above(cells, ALL)
    assert names(got) == ALL
    assert all(os.path.isfile(p) for p in got)


def test_a_listed_pair_drops_itself_and_the_ring_under_it(tmp_path):
    # as signoff writes it when ugari_rings is a listed cell (any case of .subckt and name)
    cells = netlist(tmp_path, LEAVES + ".SUBCKT UGARI_RINGS MP0 MN0\n.ends\n")
    assert names(levels.above(cells, ALL)) == ["ugari_core"]
    assert levels.above(cells, ["ugari_ring", "ugari_rings"]) == []


def test_a_listed_ring_drops_only_itself(tmp_path):
    cells = netlist(tmp_path, LEAVES + ".subckt ugari_ring P0 N0\n.ends\n")
    assert names(levels.above(cells, ALL)) == ["ugari_rings", "ugari_core"]


def test_the_order_is_the_levels_whatever_the_order_asked(tmp_path):
    cells = netlist(tmp_path, LEAVES)
    assert names(levels.above(cells, ["ugari_core", "ugari_ring"])) == ["ugari_ring", "ugari_core"]


def test_a_name_that_is_no_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="not levels"):
        levels.above(netlist(tmp_path, LEAVES), ["ugari_ring", "ugari_delay"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        levels.above(str(tmp_path / "none.spice"), ALL)
    with pytest.raises(MeasureError, match="no such netlist"):
        levels.drop_supplied(".include $ROOT/spice/ugari_ring.spice\n", str(tmp_path / "none.spice"))


DECK = """title
.include $ROOT/spice/ugari_ring.spice
.include "/some/root/spice/ugari_rings.spice"
.include $ROOT/spice/ugari_core.spice
.include $ROOT/model/other.spice
XRINGS a b ugari_rings
"""


def test_drop_supplied_removes_only_the_supplied_levels_include_lines(tmp_path):
    cells = netlist(tmp_path, LEAVES + ".subckt ugari_rings MP0 MN0\n.ends\n")
    lines = levels.drop_supplied(DECK, cells).splitlines()
    assert ".include $ROOT/spice/ugari_ring.spice" not in lines
    assert '.include "/some/root/spice/ugari_rings.spice"' not in lines
    assert ".include $ROOT/spice/ugari_core.spice" in lines
    assert ".include $ROOT/model/other.spice" in lines
    assert "XRINGS a b ugari_rings" in lines
    assert len(lines) == len(DECK.splitlines())


def test_drop_supplied_keeps_every_level_over_the_leaves(tmp_path):
    assert levels.drop_supplied(DECK, netlist(tmp_path, LEAVES)) == DECK
