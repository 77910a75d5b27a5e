"""Tests of the tap-capacitance reader of the drawn delay stage (layout/tapcap.py) on made-up
capacitance-only netlists in tests/cases/tapcap/."""
import os

import pytest

from conftest import CASES, assert_figures
from ugari_meas.script import load_script

tapcap = load_script("layout/tapcap.py")

HERE = os.path.join(CASES, "tapcap")


def test_known_taps():
    caps, _ = tapcap.read_caps(os.path.join(HERE, "known.spice"))
    p, n = tapcap.tap(caps, "P"), tapcap.tap(caps, "N")
    assert_figures(p, ground=7.2, cross=2.1, pn=2.5, effective=14.3)
    # N differs from P in every part: a swapped polarity or a pair counted once shows
    assert_figures(n, ground=3.6, cross=2.3, effective=10.9)
    # 0.2 fF same sense x 0.765, 1.9 fF opposite x 1.848, 2.5 fF pair x 2; N has 0.4 fF same sense
    assert p["weighted"] == pytest.approx(15.8638, abs=1e-3)
    assert n["weighted"] == pytest.approx(12.4169, abs=1e-3)


def test_units():
    assert tapcap.value_ff("12a") == pytest.approx(0.012)
    assert tapcap.value_ff("1.5p") == pytest.approx(1500.0)
    assert tapcap.value_ff("2e-15") == pytest.approx(2.0)
    assert tapcap.value_ff("0.53385f") == pytest.approx(0.53385)


# swapped.spice is known.spice with P and N swapped: the larger tap is N there
@pytest.mark.parametrize("name, p_ff, n_ff", [("known.spice", "14.30", "10.90"),
                                              ("swapped.spice", "10.90", "14.30")])
def test_main_prints_the_larger_tap_in_both_orders(name, p_ff, n_ff, capsys):
    assert tapcap.main(["tapcap.py", os.path.join(HERE, name)]) == 0
    out = capsys.readouterr().out
    assert f"tap_p_effective = {p_ff} fF" in out
    assert f"tap_n_effective = {n_ff} fF" in out
    assert "largest 14.30 fF" in out


@pytest.mark.parametrize("name", ["garbled.spice", "no_pn.spice", "missing.spice"])
def test_bad_input_fails(name, capsys):
    assert tapcap.main(["tapcap.py", os.path.join(HERE, name)]) == 1
    assert "tapcap: error" in capsys.readouterr().err


# The injection switch on stage 3 (tapcap.py --switch): wire figures from its capacitor lines, totals
# from the AC run's log, the devices as the difference, and stage 3's taps.

def test_switch_wire_known():
    caps, _ = tapcap.read_caps(os.path.join(HERE, "switch_known.spice"), tapcap.SWITCH_PORTS, ("P", "N"))
    p, n = tapcap.switch_wire(caps, "P"), tapcap.switch_wire(caps, "N")
    assert_figures(p, ground=2.0, pn=1.0, effective=4.0)
    assert_figures(n, ground=3.0, effective=5.0)


def test_switch_ac_known():
    ac = tapcap.read_ac(os.path.join(HERE, "switch_ac.log"))
    p, n = tapcap.switch_total(ac, "P"), tapcap.switch_total(ac, "N")
    assert_figures(p, ground=8.0, pn=1.0, effective=10.0)
    assert_figures(n, ground=7.3, pn=1.2, effective=9.7)


def test_switch_ac_both_orders():
    ac = tapcap.read_ac(os.path.join(HERE, "switch_ac_swapped.log"))
    assert tapcap.switch_total(ac, "P")["effective"] == pytest.approx(9.5, abs=1e-9)
    assert tapcap.switch_total(ac, "N")["effective"] == pytest.approx(10.2, abs=1e-9)


def test_switch_main_stage3(capsys):
    args = ["tapcap.py", "--switch", os.path.join(HERE, "switch_known.spice"),
            os.path.join(HERE, "switch_ac.log"), os.path.join(HERE, "known.spice")]
    assert tapcap.main(args) == 0
    out = capsys.readouterr().out
    # stage taps 14.3 (P) and 10.9 (N) from known.spice, switch wire 4.0 and 5.0, devices 6.0 and 4.7
    assert "stage 3 tap P: wire 18.30 fF (stage 14.30 + switch 4.00), switch devices 6.00 fF" in out
    assert "stage 3 tap N: wire 15.90 fF (stage 10.90 + switch 5.00), switch devices 4.70 fF" in out


@pytest.mark.parametrize("log, net", [("switch_ac_missing.log", "switch_known.spice"),
                                      ("switch_ac_garbled.log", "switch_known.spice"),
                                      ("switch_ac.log", "missing.spice"),
                                      ("switch_ac.log", "known.spice")])
def test_switch_bad_input_fails(log, net, capsys):
    # known.spice is a stage's netlist: no port P, N or PULSE
    args = ["tapcap.py", "--switch", os.path.join(HERE, net), os.path.join(HERE, log),
            os.path.join(HERE, "known.spice")]
    assert tapcap.main(args) == 1
    assert "tapcap: error" in capsys.readouterr().err


# the block: made-up flat extractions of ugari_rings (tests/cases/tapcap/block_*.spice)
def test_block_known():
    caps, ports = tapcap.read_caps(os.path.join(HERE, "block_known.spice"), tapcap.BLOCK_PORTS,
                                   ("MP3", "MN3"))
    assert ports[-2:] == ["VDD", "VSS"] and len(ports) == 27   # the .subckt line's continuation
    assert_figures(tapcap.block_tap(caps, "MP0"), ground=5.5, cross=0.5, other=0.25, pn=2.0,
                   effective=10.25)
    # the other side of each coupling: MP3 sees MN0 as a neighbouring tap, RN2 sees MP0 as the
    # other ring's; MN0's pair is MP0 (counted twice), not ground
    assert tapcap.block_tap(caps, "MN0")["effective"] == pytest.approx(9.0, abs=1e-9)
    assert tapcap.block_tap(caps, "MP3")["cross"] == pytest.approx(1.0, abs=1e-9)
    assert tapcap.block_tap(caps, "RN2")["other"] == pytest.approx(0.25, abs=1e-9)
    assert tapcap.block_tap(caps, "RN2")["effective"] == pytest.approx(4.25, abs=1e-9)


# block_swapped: the replica carries the large taps, so the largest difference is negative and
# the small one positive; the largest twin difference is a magnitude either way
@pytest.mark.parametrize("name, lines", [
    ("block_known.spice", ["twin P0: main 10.25 fF, replica 4.00 fF, difference +6.25 fF",
                           "twin N2: main 4.00 fF, replica 4.25 fF, difference -0.25 fF",
                           "largest twin difference: 6.25 fF (tap P0)", "largest tap: 10.25 fF (MP0)"]),
    ("block_swapped.spice", ["twin P0: main 4.00 fF, replica 10.25 fF, difference -6.25 fF",
                             "twin N2: main 4.25 fF, replica 4.00 fF, difference +0.25 fF",
                             "largest twin difference: 6.25 fF (tap P0)", "largest tap: 10.25 fF (RP0)"]),
])
def test_block_main_prints_twins_in_both_orders(name, lines, capsys):
    assert tapcap.main(["tapcap.py", "--block", os.path.join(HERE, name)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert all(line in out for line in lines)


@pytest.mark.parametrize("name", ["block_garbled.spice", "block_no_pair.spice",
                                  "block_missing_port.spice", "no_such_file.spice"])
def test_block_bad_input_fails(name, capsys):
    assert tapcap.main(["tapcap.py", "--block", os.path.join(HERE, name)]) == 1
    assert "tapcap: error" in capsys.readouterr().err


def test_total_known_and_bad(capsys):
    # block_known: MP0 8.25 (with its pair) + MN0 5.0 + the other 14 taps' 2.0 each and their 7 pairs' 1.0 each
    assert tapcap.total_caps(os.path.join(HERE, "block_known.spice")) == pytest.approx(48.25)
    assert tapcap.main(["tapcap.py", "--total", os.path.join(HERE, "block_known.spice")]) == 0
    assert capsys.readouterr().out.strip() == "48.25"
    assert tapcap.main(["tapcap.py", "--total", os.path.join(HERE, "block_garbled.spice")]) == 1
    assert tapcap.main(["tapcap.py", "--total", os.path.join(HERE, "no_such_file.spice")]) == 1
