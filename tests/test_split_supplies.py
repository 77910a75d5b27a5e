import os

import pytest

from ugari_meas import MeasureError
from ugari_meas import levels

CORE = """* a small core
.subckt core A B VDD VSS
xa A M VDD VSS inv
xb M N
+ VDD VSS inv2
rq N B 1k
xc B VSS VDD VSS inv
.ends core
.subckt other A VDD VSS
xd A VDD VSS inv
.ends other
"""


def test_each_block_gets_its_own_ammeter_and_nothing_else_changes():
    new, blocks = levels.split_supplies(CORE, "core")
    assert blocks == [("xa", "inv"), ("xb", "inv2"), ("xc", "inv")]
    assert "Vam_xa VDD VDD_xa 0" in new
    assert "xa A M VDD_xa VSS inv" in new
    # the continuation line is joined and its supply split
    assert "xb M N VDD_xb VSS inv2" in new
    # the resistor and the other subcircuit are untouched; the ground node is not a supply
    assert "rq N B 1k" in new
    assert "xd A VDD VSS inv" in new
    assert "xc B VSS VDD_xc VSS inv" in new


def test_the_projects_core_splits_into_its_blocks():
    text = open(os.path.join(levels.SPICE, "ugari_core.spice")).read()
    new, blocks = levels.split_supplies(text)
    names = [inst for inst, _ in blocks]
    assert "xrings" in names and "xbias" in names and "xcp" in names
    assert new.count("Vam_") == len(blocks)


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        levels.split_supplies(CORE, "nothere")


def test_a_subcircuit_without_a_supply_instance_fails():
    with pytest.raises(MeasureError, match="no instance"):
        levels.split_supplies(CORE, "core", supply="VPP")


def test_the_loop_run_reads_every_block_of_the_core(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(levels.ROOT, "benches", "loop.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    core = os.path.join(levels.ROOT, "spice", "ugari_core.spice")
    lines = ["* deck", f'.include "{core}"']
    body = bench.body_of("loop.sp")
    new_lines, new_body, blocks = bench.split_core(str(tmp_path), lines, body)
    assert new_lines[1] == f'.include "{tmp_path}/ugari_core_split.spice"'
    power = [line for line in new_body.splitlines() if line.startswith("wrdata power.dat ")]
    assert len(power) == 1
    assert power[0].count("i(v.xdut.vam_") == len(blocks) >= 10
    # a deck without the core's include can't read the blocks
    with pytest.raises(MeasureError):
        bench.split_core(str(tmp_path), ["* deck"], body)
