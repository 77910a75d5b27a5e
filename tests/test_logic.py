"""Tests of the logic bench's reading of its benches' output (benches/logic.py, parse_output)."""
import pytest

from ugari_meas.script import load_bench

logic = load_bench("logic")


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


@pytest.mark.parametrize("text, figure", [
    ("case a: pass\n", "failures"),                             # no figure
    ("reset_unknowns = 0\n", "failures"),                       # another figure's name
    *(("case a: pass\n%s\n" % line, "failures")                 # garbled
      for line in ["failures = x", "failures = -1", "failures = 2.5", "failures=2", "failures = "]),
    ("failures = 0\nfailures = 1\n", "failures"),                # repeated
    ("case a: pass, band = 2\nfailures = 0\n", "failures"),      # a stray '=' in a words line
])
def test_bad_output_fails(text, figure):
    with pytest.raises(logic.BenchError):
        logic.parse_output(text, figure)
