"""Tests of the NS-capacitance reader of the drawn sink (layout/sinkcap.py) on made-up
capacitance-only netlists in tests/cases/sinkcap/."""
import os

import pytest

from conftest import CASES, assert_figures
from ugari_meas.script import load_script

sinkcap = load_script("layout/sinkcap.py")

HERE = os.path.join(CASES, "sinkcap")


def test_known_ns():
    caps, _ = sinkcap.tapcap.read_caps(os.path.join(HERE, "known.spice"), need=sinkcap.PORTS,
                                       pair=("NS", "VSS"))
    # both node orders of NS-VSS add; VBNR-VSS and the internal net's VSS coupling do not count
    assert_figures(sinkcap.ns_caps(caps), ns_vss=30.5, ns_vbnr=12.0, ns_other=3.25, ns_total=45.75)


def run(capsys, *names):
    """sinkcap.main on files of tests/cases/sinkcap/: (exit code, stdout, stderr)."""
    code = sinkcap.main(["sinkcap.py", *(os.path.join(HERE, name) for name in names)])
    out = capsys.readouterr()
    return code, out.out, out.err


def test_main_prints_each_figure(capsys):
    code, out, _ = run(capsys, "known.spice")
    assert code == 0
    assert "ns_vss = 30.50 fF" in out
    assert "ns_vbnr = 12.00 fF" in out
    assert "ns_other = 3.25 fF" in out
    assert "ns_total = 45.75 fF" in out


@pytest.mark.parametrize("name", ["garbled.spice", "no_ns_vss.spice", "no_vbnr_port.spice",
                                  "missing.spice"])
def test_bad_input_fails(name, capsys):
    code, _, err = run(capsys, name)
    assert code == 1 and "sinkcap: error" in err


def test_no_argument_fails(capsys):
    assert run(capsys)[0] == 1


def test_ac_runs(capsys):
    code, out, _ = run(capsys, "known.spice", "ac_layout.log", "ac_schematic.log")
    assert code == 0
    # current in uA from minus i(vns); the layout's 1.55 % above the schematic's
    assert "i_sink_layout = 1038.34 uA, i_sink_schematic = 1022.52 uA, difference +1.547 %" in out
    assert "ns_ac_layout = 615.9 fF, ns_ac_schematic = 440.5 fF, difference +175.4 fF" in out


def test_ac_runs_in_the_other_order(capsys):
    # the layout's log is the first: swapped, every difference turns its sign
    code, out, _ = run(capsys, "known.spice", "ac_schematic.log", "ac_layout.log")
    assert code == 0
    assert "difference -1.524 %" in out
    assert "difference -175.4 fF" in out


@pytest.mark.parametrize("name", ["ac_garbled.log", "ac_no_current.log", "ac_wrong_sign.log",
                                  "ac_missing.log"])
def test_bad_ac_log_fails(name, capsys):
    code, _, err = run(capsys, "known.spice", "ac_layout.log", name)
    assert code == 1 and "sinkcap: error" in err


def test_one_ac_log_alone_fails(capsys):
    assert run(capsys, "known.spice", "ac_layout.log")[0] == 1
