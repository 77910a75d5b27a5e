"""Tests of the tap-capacitance reader of the drawn delay stage (layout/tapcap.py) on made-up
capacitance-only netlists in tests/cases/tapcap/."""
import importlib.util
import os

import pytest

from conftest import CASES

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "tapcap.py")
_spec = importlib.util.spec_from_file_location("tapcap", _PATH)
tapcap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tapcap)

HERE = os.path.join(CASES, "tapcap")


def test_known_taps():
    caps, _ = tapcap.read_caps(os.path.join(HERE, "known.spice"))
    p, n = tapcap.tap(caps, "P"), tapcap.tap(caps, "N")
    assert p["ground"] == pytest.approx(7.2, abs=1e-9)
    assert p["cross"] == pytest.approx(2.1, abs=1e-9)
    assert p["pn"] == pytest.approx(2.5, abs=1e-9)
    assert p["effective"] == pytest.approx(14.3, abs=1e-9)
    # N differs from P in every part: a swapped polarity or a pair counted once shows
    assert n["ground"] == pytest.approx(3.6, abs=1e-9)
    assert n["cross"] == pytest.approx(2.3, abs=1e-9)
    assert n["effective"] == pytest.approx(10.9, abs=1e-9)
    # 0.2 fF same sense x 0.765, 1.9 fF opposite x 1.848, 2.5 fF pair x 2; N has 0.4 fF same sense
    assert p["weighted"] == pytest.approx(15.8638, abs=1e-3)
    assert n["weighted"] == pytest.approx(12.4169, abs=1e-3)


def test_units():
    assert tapcap.value_ff("12a") == pytest.approx(0.012)
    assert tapcap.value_ff("1.5p") == pytest.approx(1500.0)
    assert tapcap.value_ff("2e-15") == pytest.approx(2.0)
    assert tapcap.value_ff("0.53385f") == pytest.approx(0.53385)


def test_main_prints_the_larger_tap(capsys):
    assert tapcap.main(["tapcap.py", os.path.join(HERE, "known.spice")]) == 0
    out = capsys.readouterr().out
    assert "tap_p_effective = 14.30 fF" in out
    assert "tap_n_effective = 10.90 fF" in out
    assert "largest 14.30 fF" in out


@pytest.mark.parametrize("name", ["garbled.spice", "no_pn.spice", "missing.spice"])
def test_bad_input_fails(name, capsys):
    assert tapcap.main(["tapcap.py", os.path.join(HERE, name)]) == 1
    assert "tapcap: error" in capsys.readouterr().err


def test_largest_in_both_orders(capsys):
    assert tapcap.main(["tapcap.py", os.path.join(HERE, "swapped.spice")]) == 0
    out = capsys.readouterr().out
    assert "tap_n_effective = 14.30 fF" in out
    assert "tap_p_effective = 10.90 fF" in out
    assert "largest 14.30 fF" in out


# The injection switch on stage 3 (tapcap.py --switch): wire figures from its capacitor lines, totals
# from the AC run's log, the devices as the difference, and stage 3's taps.

def test_switch_wire_known():
    caps, _ = tapcap.read_caps(os.path.join(HERE, "switch_known.spice"), tapcap.SWITCH_PORTS, ("P", "N"))
    p, n = tapcap.switch_wire(caps, "P"), tapcap.switch_wire(caps, "N")
    assert p["ground"] == pytest.approx(2.0, abs=1e-9)
    assert p["pn"] == pytest.approx(1.0, abs=1e-9)
    assert p["effective"] == pytest.approx(4.0, abs=1e-9)
    assert n["ground"] == pytest.approx(3.0, abs=1e-9)
    assert n["effective"] == pytest.approx(5.0, abs=1e-9)


def test_switch_ac_known():
    ac = tapcap.read_ac(os.path.join(HERE, "switch_ac.log"))
    p, n = tapcap.switch_total(ac, "P"), tapcap.switch_total(ac, "N")
    assert p["ground"] == pytest.approx(8.0, abs=1e-9)
    assert p["pn"] == pytest.approx(1.0, abs=1e-9)
    assert p["effective"] == pytest.approx(10.0, abs=1e-9)
    assert n["ground"] == pytest.approx(7.3, abs=1e-9)
    assert n["pn"] == pytest.approx(1.2, abs=1e-9)
    assert n["effective"] == pytest.approx(9.7, abs=1e-9)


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
