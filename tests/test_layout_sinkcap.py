"""Tests of the NS-capacitance reader of the drawn sink (layout/sinkcap.py) on made-up
capacitance-only netlists in tests/cases/sinkcap/."""
import importlib.util
import os

import pytest

from conftest import CASES

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "sinkcap.py")
_spec = importlib.util.spec_from_file_location("sinkcap", _PATH)
sinkcap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sinkcap)

HERE = os.path.join(CASES, "sinkcap")


def test_known_ns():
    caps, _ = sinkcap.tapcap.read_caps(os.path.join(HERE, "known.spice"), need=sinkcap.PORTS,
                                       pair=("NS", "VSS"))
    f = sinkcap.ns_caps(caps)
    # both node orders of NS-VSS add; VBNR-VSS and the internal net's VSS coupling do not count
    assert f["ns_vss"] == pytest.approx(30.5, abs=1e-9)
    assert f["ns_vbnr"] == pytest.approx(12.0, abs=1e-9)
    assert f["ns_other"] == pytest.approx(3.25, abs=1e-9)
    assert f["ns_total"] == pytest.approx(45.75, abs=1e-9)


def test_main_prints_each_figure(capsys):
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, "known.spice")]) == 0
    out = capsys.readouterr().out
    assert "ns_vss = 30.50 fF" in out
    assert "ns_vbnr = 12.00 fF" in out
    assert "ns_other = 3.25 fF" in out
    assert "ns_total = 45.75 fF" in out


@pytest.mark.parametrize("name", ["garbled.spice", "no_ns_vss.spice", "no_vbnr_port.spice",
                                  "missing.spice"])
def test_bad_input_fails(name, capsys):
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, name)]) == 1
    assert "sinkcap: error" in capsys.readouterr().err


def test_no_argument_fails(capsys):
    assert sinkcap.main(["sinkcap.py"]) == 1


def test_ac_runs(capsys):
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, "known.spice"),
                         os.path.join(HERE, "ac_layout.log"), os.path.join(HERE, "ac_schematic.log")]) == 0
    out = capsys.readouterr().out
    # current in uA from minus i(vns); the layout's 1.55 % above the schematic's
    assert "i_sink_layout = 1038.34 uA, i_sink_schematic = 1022.52 uA, difference +1.547 %" in out
    assert "ns_ac_layout = 615.9 fF, ns_ac_schematic = 440.5 fF, difference +175.4 fF" in out


def test_ac_runs_in_the_other_order(capsys):
    # the layout's log is the first: swapped, every difference turns its sign
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, "known.spice"),
                         os.path.join(HERE, "ac_schematic.log"), os.path.join(HERE, "ac_layout.log")]) == 0
    out = capsys.readouterr().out
    assert "difference -1.524 %" in out
    assert "difference -175.4 fF" in out


@pytest.mark.parametrize("name", ["ac_garbled.log", "ac_no_current.log", "ac_wrong_sign.log",
                                  "ac_missing.log"])
def test_bad_ac_log_fails(name, capsys):
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, "known.spice"),
                         os.path.join(HERE, "ac_layout.log"), os.path.join(HERE, name)]) == 1
    assert "sinkcap: error" in capsys.readouterr().err


def test_one_ac_log_alone_fails(capsys):
    assert sinkcap.main(["sinkcap.py", os.path.join(HERE, "known.spice"),
                         os.path.join(HERE, "ac_layout.log")]) == 1
