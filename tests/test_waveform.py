import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas.waveform import crossings, read_columns, wrap_deg


def test_crossings_of_a_sine_are_at_known_times():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    up = crossings(t, v, 0.9, rising=True)
    down = crossings(t, v, 0.9, rising=False)
    assert np.allclose(up, np.arange(1, 10) * 1e-9, atol=1e-14)
    assert np.allclose(down, np.arange(10) * 1e-9 + 0.5e-9, atol=1e-14)


def test_crossings_tell_rising_from_falling_on_an_uneven_duty():
    # 30 % duty square wave with finite edges: rising at 0.1 ns, falling at 0.4 ns of each 1 ns
    t = np.linspace(0, 3e-9, 3001)
    phase = (t % 1e-9) / 1e-9
    v = np.where((phase > 0.1) & (phase < 0.4), 1.8, 0.0)
    up = crossings(t, v, 0.9, rising=True)
    down = crossings(t, v, 0.9, rising=False)
    assert np.allclose(up % 1e-9, 0.1e-9, atol=2e-12)
    assert np.allclose(down % 1e-9, 0.4e-9, atol=2e-12)


def test_wrap_deg():
    assert np.allclose(wrap_deg([190, -190, 360, 10]), [-170, 170, 0, 10])


def test_read_columns_pairs_time_and_values(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    data = read_columns(str(path), ["a", "b"])
    assert list(data["a"]) == [1, 3] and list(data["b"]) == [2, 4]


@pytest.mark.parametrize("name", ["garbled_wrdata.dat", "short_row_wrdata.dat", "backwards_wrdata.dat"])
def test_read_columns_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_columns(f"{CASES}/{name}", ["a", "b"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "none.dat"), ["a"])


def test_read_lines_numbers_the_lines_and_names_the_bad_one(tmp_path):
    from ugari_meas.waveform import BadLine, read_lines
    path = tmp_path / "seg.txt"
    path.write_text("clk 1e-9\n\nband 7\n")

    def parse(words):
        if words[0] == "band" and int(words[1]) > 15:
            raise BadLine(f"band {words[1]} is not a code 0..15")
        return words[0], float(words[1])
    assert read_lines(str(path), parse) == [(1, ("clk", 1e-9)), (3, ("band", 7.0))]
    path.write_text("clk 1e-9\n\nband seven\n")
    with pytest.raises(MeasureError, match=r"seg.txt:3: not a line of the deck: 'band seven'"):
        read_lines(str(path), parse)
    with pytest.raises(MeasureError, match=r"seg.txt:3: not a row of numbers"):
        read_lines(str(path), parse, "not a row of numbers")
    path.write_text("band 7\nband 16\n")
    with pytest.raises(MeasureError, match=r"seg.txt:2: band 16 is not a code 0..15$"):
        read_lines(str(path), parse)
    with pytest.raises(MeasureError, match="no such file"):
        read_lines(str(tmp_path / "none.txt"), parse)


def test_read_rows_refuses_another_width(tmp_path):
    from ugari_meas.waveform import read_rows
    path = tmp_path / "rows.dat"
    path.write_text("1 2 3\n\n4 5 6\n")
    assert read_rows(str(path), 3) == [(1, [1.0, 2.0, 3.0]), (3, [4.0, 5.0, 6.0])]
    with pytest.raises(MeasureError, match=r"rows.dat:1: 3 columns, expected 2"):
        read_rows(str(path), 2)


def test_signal_arrays_refuse_short_unequal_non_finite_or_backward_records():
    from ugari_meas.waveform import signal_arrays
    t, d = signal_arrays([0, 1, 2], [0.5, -0.5, 0.5], "ring")
    assert t.dtype == float and list(d) == [0.5, -0.5, 0.5]
    for t, d, words in (([0, 1], [0, 1], "3 or more"), ([0, 1, 2], [0, 1], "equal"),
                        ([0, 1, 2], [0, np.nan, 1], "nan or inf"), ([0, 2, 1], [0, 1, 0], "does not rise")):
        with pytest.raises(MeasureError, match=f"ring: .*{words}"):
            signal_arrays(t, d, "ring")
