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


# with_leaves: a deck that measures one leaf of the drawn block alone gets the leaf's schematic
# netlist after a flat extraction that lacks it, and nothing added where the netlist has it.
FLAT = ".subckt ugari_rings MP0 MN0 VDD VSS\nX0 MP0 MN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


def test_with_leaves_keeps_a_netlist_that_defines_the_leaves(tmp_path):
    cells = netlist(tmp_path, LEAVES)
    assert levels.with_leaves(cells, ["ugari_delay", "ugari_sink"], str(tmp_path)) == cells


def test_with_leaves_appends_only_the_missing_leaf(tmp_path, monkeypatch):
    build = tmp_path / "build"
    build.mkdir()
    (build / "ugari_injsw.spice").write_text(".subckt ugari_injsw P N PULSE VDD VSS\n.ends\n")
    (build / "ugari_delay.spice").write_text(".subckt ugari_delay INP INN OUTP OUTN NS VDD VSS\n.ends\n")
    monkeypatch.setattr(levels, "BUILD", str(build))
    cells = netlist(tmp_path, FLAT + ".subckt ugari_delay INP INN OUTP OUTN NS VDD VSS\n.ends\n")
    out = levels.with_leaves(cells, ["ugari_delay", "ugari_injsw"], str(tmp_path))
    assert out != cells
    text = open(out).read()
    assert text.splitlines()[0].startswith("* written by ugari_meas.levels.with_leaves")
    assert text.index(".subckt ugari_rings") < text.index(".subckt ugari_injsw")
    assert text.lower().count(".subckt ugari_delay") == 1
    assert levels.defined(out) == {"ugari_rings", "ugari_delay", "ugari_injsw"}


def test_with_leaves_fails_without_the_leaf_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(levels, "BUILD", str(tmp_path / "nobuild"))
    cells = netlist(tmp_path, FLAT)
    with pytest.raises(MeasureError):
        levels.with_leaves(cells, ["ugari_injsw"], str(tmp_path))


def test_with_leaves_fails_on_a_leaf_netlist_without_its_subckt(tmp_path, monkeypatch):
    build = tmp_path / "build"
    build.mkdir()
    (build / "ugari_injsw.spice").write_text("* garbled: no subcircuit here\n")
    monkeypatch.setattr(levels, "BUILD", str(build))
    with pytest.raises(MeasureError):
        levels.with_leaves(netlist(tmp_path, FLAT), ["ugari_injsw"], str(tmp_path))


def test_with_leaves_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(MeasureError):
        levels.with_leaves(str(tmp_path / "none.spice"), ["ugari_injsw"], str(tmp_path))


# net_capacitance: the wire capacitance on one net of the extraction, in farads.
PEX = (".subckt ugari_rings MP0 MN0 PULSE VDD VSS\n"
       "X1 MN0 PULSE MP0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 M=2\n"
       "C1 PULSE VSS 10.0f\nC2 MN0 PULSE 2.5f\nC3 MP0 MN0 7f\nC4 VDD pulse 0.5fF\n.ends\n")


def test_net_capacitance_sums_the_net_s_capacitors(tmp_path):
    cells = netlist(tmp_path, PEX)
    assert levels.net_capacitance(cells, "ugari_rings", "PULSE") == pytest.approx(13.0e-15)
    assert levels.net_capacitance(cells, "ugari_rings", "MP0") == pytest.approx(7.0e-15)
    assert levels.net_capacitance(cells, "ugari_rings", "VBNR") == 0.0


def test_net_capacitance_fails_on_a_garbled_value_or_a_missing_subckt(tmp_path):
    with pytest.raises(MeasureError):
        levels.net_capacitance(netlist(tmp_path, PEX.replace("10.0f", "ten")), "ugari_rings", "PULSE")
    with pytest.raises(MeasureError):
        levels.net_capacitance(netlist(tmp_path, LEAVES), "ugari_rings", "PULSE")
    with pytest.raises(MeasureError):
        levels.net_capacitance(str(tmp_path / "none.spice"), "ugari_rings", "PULSE")


# farad and capacitor: the one reader of a capacitor line (the levels' and layout/tapcap.py's)
def test_farad_reads_each_scale_and_unit():
    assert levels.farad("12a") == pytest.approx(12e-18)
    assert levels.farad("0.53385f") == pytest.approx(0.53385e-15)
    assert levels.farad("1.5pF") == pytest.approx(1.5e-12)
    assert levels.farad("2e-15") == pytest.approx(2e-15)
    assert levels.farad("3N") == pytest.approx(3e-9)
    for text in ("2x", "ten", "0.2.5f", "1meg", ""):
        with pytest.raises(ValueError):
            levels.farad(text)


def test_capacitor_lines_and_others():
    assert levels.capacitor("C3 MP0 MN0 7f".split()) == ("MP0", "MN0", pytest.approx(7e-15))
    assert levels.capacitor("c1 a b 1p m=1".split()) == ("a", "b", pytest.approx(1e-12))
    assert levels.capacitor("X1 a b cell".split()) is None
    assert levels.capacitor([]) is None
    with pytest.raises(ValueError):
        levels.capacitor("C1 a b".split())
