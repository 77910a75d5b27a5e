"""The ring-pair bench's measurement code (ugari_meas.ringpair) and its command's helpers
(benches/ringpair.py): the bias cell's table, both rings read over one window, the settling
check, the band pick, the VBNR and VCTRL of 800 MHz, the worst of the three figures, the survey's
schedule and the VBNR source. Known answers on synthetic rings, unequal values in both orders
where a worst or a nearest is picked, and missing or garbled inputs, which must fail."""
import importlib.util
import os

import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import ringpair as rp

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("ringpair_bench", os.path.join(_ROOT, "benches", "ringpair.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASE = os.path.join(CASES, "ringpair")
STEP = 25e-12


def table_text(vbnr=lambda b, vc: 0.60 + 0.008 * b + 0.02 * (vc - 0.4)):
    grid = [0.4, 0.9, 1.4]
    return "".join(f"{b} {vc:.4f} {vbnr(b, vc):.7f}\n" for b in range(16) for vc in grid)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def ring(t, f, phase=0.0, amp=0.8):
    """A ring's differential tap P0 - N0 at frequency f (Hz; an array follows time)."""
    f = np.broadcast_to(np.asarray(f, dtype=float), t.shape)
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return amp * np.sin(2 * np.pi * (ph + phase))


# ---- the bias cell's table

def test_bias_table_known_values(tmp_path):
    table = rp.read_bias(write(tmp_path, "bias.txt", table_text()))
    assert sorted(table) == list(range(16))
    assert rp.bias_at(table, 7, 0.9) == pytest.approx(0.60 + 0.056 + 0.01)
    assert rp.bias_at(table, 0, 1.4) == pytest.approx(0.62)
    with pytest.raises(MeasureError, match="not a point"):
        rp.bias_at(table, 7, 0.905)


def test_bias_table_refuses_vbnr_falling_with_vctrl(tmp_path):
    text = table_text(lambda b, vc: 0.60 + 0.008 * b - 0.002 * (vc - 0.4))
    with pytest.raises(MeasureError, match="does not rise with VCTRL"):
        rp.read_bias(write(tmp_path, "bias.txt", text))


def test_bias_table_takes_the_flat_bottom_of_the_range(tmp_path):
    # a few uV of scatter where the fine branch is off passes; a band that does not rise fails
    text = table_text(lambda b, vc: 0.60 + 0.008 * b + (0.02 * (vc - 0.4) if vc > 0.5 else -3e-7))
    assert rp.read_bias(write(tmp_path, "bias.txt", text))[3][1][0] == pytest.approx(0.624 - 3e-7)


def test_bias_table_refuses_bands_out_of_order(tmp_path):
    text = table_text(lambda b, vc: 0.60 + 0.008 * (b if b not in (5, 6) else 11 - b) + 0.02 * (vc - 0.4))
    with pytest.raises(MeasureError, match="band 6's VBNR is not above band 5's"):
        rp.read_bias(write(tmp_path, "bias.txt", text))


def test_bias_table_refuses_a_band_off_the_grid(tmp_path):
    text = table_text().replace("3 0.9000", "3 0.9500")
    with pytest.raises(MeasureError, match="grid"):
        rp.read_bias(write(tmp_path, "bias.txt", text))


@pytest.mark.parametrize("name, match", [
    ("bias_garbled.txt", "not a row of numbers"),
    ("bias_short_row.txt", "2 fields"),
    ("bias_missing_bands.txt", "no rows for bands"),
    ("bias_empty.txt", "empty"),
    ("no_such_file.txt", "no such file"),
])
def test_bias_table_refuses_garbled_input(name, match):
    with pytest.raises(MeasureError, match=match):
        rp.read_bias(os.path.join(CASE, name))


def test_bias_raw_rows_to_table(tmp_path):
    rows = "".join(f"{vc:.6e}\t{b:.6e}\t{vc:.6e}\t{0.6 + 0.008 * b + 0.02 * (vc - 0.4):.6e}\n"
                   for b in range(16) for vc in (0.4, 0.9, 1.4))
    table = bench.bias_table(write(tmp_path, "raw.dat", rows), str(tmp_path / "bias.txt"))
    assert rp.bias_at(table, 15, 0.4) == pytest.approx(0.72)


@pytest.mark.parametrize("name, match", [
    ("bias_raw_nan.dat", "nan"),
    ("bias_raw_short.dat", "not a row"),
    ("no_such_file.dat", "no such file"),
])
def test_bias_raw_refuses_garbled_input(tmp_path, name, match):
    with pytest.raises(MeasureError, match=match):
        bench.bias_table(os.path.join(CASE, name), str(tmp_path / "bias.txt"))


# ---- both rings over one window

def test_pair_reading_known_ratio_both_orders():
    t = np.arange(0.0, 30e-9, STEP)
    fast = rp.pair_reading(t, ring(t, 801e6, 0.3), ring(t, 800e6), 10e-9, 20e-9)
    assert fast["f_main"] == pytest.approx(801e6, rel=2e-6)
    assert fast["f_replica"] == pytest.approx(800e6, rel=2e-6)
    assert fast["diff_pct"] == pytest.approx(0.125, abs=2e-4)
    assert fast["err_pct"] == pytest.approx(0.125, abs=2e-4)
    slow = rp.pair_reading(t, ring(t, 800e6), ring(t, 801e6, 0.3), 10e-9, 20e-9)
    assert slow["diff_pct"] == pytest.approx(-0.1248, abs=2e-4)
    assert slow["err_pct"] == pytest.approx(0.1248, abs=2e-4)
    assert fast["res_pct"] < 1e-3 and fast["drift_pct"] < 1e-3


def test_pair_reading_catches_a_factor_of_two():
    t = np.arange(0.0, 30e-9, STEP)
    r = rp.pair_reading(t, ring(t, 1600e6), ring(t, 800e6), 10e-9, 20e-9)
    assert r["diff_pct"] == pytest.approx(100.0, abs=1e-2)


def test_pair_reading_swapped_taps_read_the_same_frequency():
    # P0 and N0 swapped is the same wave half a period on: the frequency does not change
    t = np.arange(0.0, 30e-9, STEP)
    r = rp.pair_reading(t, -ring(t, 800e6), ring(t, 800e6), 10e-9, 20e-9)
    assert r["err_pct"] < 1e-4


def test_pair_reading_refuses_a_stopped_ring():
    t = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(MeasureError, match="main ring does not oscillate"):
        rp.pair_reading(t, 0.01 * ring(t, 800e6), ring(t, 800e6), 10e-9, 20e-9)


def test_pair_reading_refuses_a_short_window():
    t = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(MeasureError, match="periods"):
        rp.pair_reading(t, ring(t, 800e6), ring(t, 800e6), 10e-9, 12e-9)
    # two periods are enough where the reading only ranks bands
    r = rp.pair_reading(t, ring(t, 800e6), ring(t, 800e6), 10e-9, 12.6e-9, rp.MIN_PERIODS_RANK)
    assert r["f_replica"] == pytest.approx(800e6, rel=1e-5)


def test_pair_reading_refuses_a_window_past_the_wave():
    t = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(MeasureError, match="no rising crossing"):
        rp.pair_reading(t, ring(t, 800e6), ring(t, 800e6), 20e-9, 29.99e-9)
    with pytest.raises(MeasureError, match="does not move on"):
        rp.pair_reading(t, ring(t, 800e6), ring(t, 800e6), 20e-9, 20e-9)


def test_check_settled_refuses_a_drifting_ring_and_an_unresolved_ratio():
    t = np.arange(0.0, 30e-9, STEP)
    steady = rp.pair_reading(t, ring(t, 800e6), ring(t, 800e6), 10e-9, 20e-9)
    assert rp.check_settled(steady, "steady") is steady
    # both rings fall 2 % over 30 ns together (0.33 % between the halves): the ratio holds,
    # the rings drift
    chirp = 800e6 * (1 - 0.02 * t / 30e-9)
    both = rp.pair_reading(t, ring(t, chirp), ring(t, chirp), 10e-9, 20e-9)
    assert both["res_pct"] < 1e-3
    with pytest.raises(MeasureError, match="drifts"):
        rp.check_settled(both, "drifting")
    # only the main ring moves, by 0.05 %: the ratio differs between the halves
    main = 800e6 * (1 + 0.0005 * (t > 15e-9))
    one = rp.pair_reading(t, ring(t, main), ring(t, 800e6), 10e-9, 20e-9)
    with pytest.raises(MeasureError, match="halves"):
        rp.check_settled(one, "main moves")


# ---- the band that holds 800 MHz

def test_pick_band_nearest_both_orders():
    assert rp.pick_band({6: 760e6, 7: 816e6, 8: 877e6}, 800e6) == 7
    assert rp.pick_band({6: 790e6, 7: 816e6, 8: 877e6}, 800e6) == 6
    # of two equally near, the lower code
    assert rp.pick_band({6: 790e6, 7: 810e6}, 800e6) == 6


def test_pick_band_refuses_readings_that_do_not_rise():
    with pytest.raises(MeasureError, match="not above"):
        rp.pick_band({6: 820e6, 7: 816e6}, 800e6)
    with pytest.raises(MeasureError):
        rp.pick_band({}, 800e6)


def test_vbnr_for_interpolates_between_the_readings_around_it():
    points = [(0.70, 900e6), (0.66, 700e6), (0.68, 780e6)]
    assert rp.vbnr_for(points, 800e6) == pytest.approx(0.68 + 0.02 * 20 / 120)
    with pytest.raises(MeasureError, match="outside"):
        rp.vbnr_for(points, 950e6)
    with pytest.raises(MeasureError, match="does not rise"):
        rp.vbnr_for([(0.66, 700e6), (0.68, 690e6)], 695e6)


def test_vctrl_for_nearest_grid_point_inside_the_band(tmp_path):
    table = rp.read_bias(write(tmp_path, "bias.txt", table_text()))
    # band 7 spans 0.656-0.676 V: 0.6655 lies nearest the grid's 0.9 V (0.666)
    assert rp.vctrl_for(table, 7, 0.6655) == pytest.approx(0.9)
    assert rp.vctrl_for(table, 7, 0.6745) == pytest.approx(1.4)
    with pytest.raises(MeasureError, match="outside"):
        rp.vctrl_for(table, 7, 0.680)


# ---- the figures: the worst of the three, wherever it lies

def _r(diff, res=1e-4):
    return {"f_replica": 800e6, "diff_pct": diff, "err_pct": abs(diff), "res_pct": res}


@pytest.mark.parametrize("diffs, worst", [
    ((0.2, -0.05, 0.01), 0.2), ((0.01, -0.3, 0.05), 0.3), ((0.01, 0.05, -0.4), 0.4),
    ((-0.4, 0.05, 0.01), 0.4),
])
def test_figures_worst_of_the_three(diffs, worst):
    values = rp.figures(_r(diffs[0]), _r(diffs[1]), _r(diffs[2]), 0, 7, 15, 0.9)
    assert values["match_err_pct"] == pytest.approx(worst)
    assert values["match_low_pct"] == pytest.approx(abs(diffs[0]))
    assert values["match_800_pct"] == pytest.approx(abs(diffs[1]))
    assert values["match_high_pct"] == pytest.approx(abs(diffs[2]))
    assert values["diff_800_pct"] == pytest.approx(diffs[1])
    assert values["band_800"] == 7


# ---- the command's schedule, source and deck

def test_survey_schedule_steps_down_and_keeps_a_guard():
    slots = bench.survey_schedule()
    assert [s[0] for s in slots] == list(range(15, -1, -1))
    assert slots[0][1] == 0.0
    for (band, start, ts, tw), nxt in zip(slots, slots[1:] + [None]):
        settle, window, guard = bench.hold_ns(band, first=(band == 15))
        assert ts - start == pytest.approx(settle) and tw - ts == pytest.approx(window)
        # the crossing after the window still falls at this band's VBNR
        assert (tw - ts) >= 2 * bench.period_bound_ns(band) and guard >= bench.period_bound_ns(band)
        if nxt is not None:
            assert nxt[1] == pytest.approx(tw + guard)
    # band 0 and 15 are read over four period bounds, the others over two
    assert slots[-1][3] - slots[-1][2] == pytest.approx(4 * bench.period_bound_ns(0), abs=0.1)
    assert slots[7][3] - slots[7][2] == pytest.approx(2 * bench.period_bound_ns(8), abs=0.1)


def test_vbnr_source_holds_each_level_from_its_start():
    line = bench.vbnr_source([(0.0, 0.72), (14.2, 0.71), (20.0, 0.70)])
    assert line == ("VBN VBNR 0 PWL(0.0000n 0.7200000 14.2000n 0.7200000 14.3000n 0.7100000 "
                    "20.0000n 0.7100000 20.1000n 0.7000000)")


def test_ring_deck_fills_its_three_lines_once():
    body = open(os.path.join(_ROOT, "benches", "ringpair.sp")).read().split("\n", 1)[1]
    text = bench.ring_deck(body, "/h.spice", "/n.spice", 1.8, [(0.0, 0.7)], 20.0, "x.dat", "test")
    assert "VBN VBNR 0 PWL(0.0000n 0.7000000)" in text
    assert "tran 25p 20.0000n 0 25p" in text and "wrdata x.dat v(MP0)" in text
    with pytest.raises(MeasureError, match="VBNR source"):
        bench.ring_deck(body.replace("* VBNR SOURCE", "*"), "/h", "/n", 1.8, [(0.0, 0.7)], 20.0, "x.dat", "t")


def test_read_wave_refuses_a_garbled_file():
    with pytest.raises(MeasureError, match="columns"):
        bench.read_wave(os.path.join(CASE, "wave_short_row.dat"))
