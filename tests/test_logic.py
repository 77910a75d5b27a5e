"""Tests of the logic bench's reading of its benches' output (benches/logic.py, parse_output)."""
import importlib.util
import os

import pytest

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "benches", "logic.py")
_spec = importlib.util.spec_from_file_location("logic_bench", _PATH)
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def test_known_count_and_words():
    text = ("case cold_start_80MHz: pass, locked in band 1\n"
            "check failed in x: band 3, expected 1\n"
            "\n"
            "failures = 3\n")
    value, words = logic.parse_output(text, "failures")
    assert value == 3
    assert words == ["case cold_start_80MHz: pass, locked in band 1",
                     "check failed in x: band 3, expected 1"]


def test_zero_and_other_figure_name():
    value, words = logic.parse_output("reset test sampled 10 cycles\nreset_unknowns = 0\n",
                                      "reset_unknowns")
    assert value == 0 and words == ["reset test sampled 10 cycles"]


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_output("case a: pass\n", "failures")


def test_wrong_figure_name_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_output("reset_unknowns = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5",
                                  "failures=2", "failures = "])
def test_garbled_figure_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse_output("case a: pass\n%s\n" % line, "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_output("failures = 0\nfailures = 1\n", "failures")


def test_stray_equals_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_output("case a: pass, band = 2\nfailures = 0\n", "failures")
