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
