import numpy as np
import pytest

from conftest import CASES
from ugari_meas import MeasureError
from ugari_meas import tuning


def write_bands(path, ranges, points=6):
    """Linear tuning curves over 0.4..1.4 V with the given (low, high) MHz per band."""
    lines = []
    for band, (lo, hi) in enumerate(ranges):
        for v in np.linspace(0.4, 1.4, points):
            lines.append(f"{band} {v:.4f} {lo + (hi - lo) * (v - 0.4):.6f}")
    path.write_text("\n".join(lines) + "\n")


def geometric(n=16, f0=500.0, step=1.08, span=1.15):
    return [(f0 * step**k, f0 * step**k * span) for k in range(n)]


def test_known_ranges_give_known_figures(tmp_path):
    path = tmp_path / "tuning.dat"
    ranges = geometric()
    write_bands(path, ranges)
    values = tuning.figures(tuning.read(str(path)))
    assert values["f_low_mhz"] == pytest.approx(500.0)
    assert values["f_high_mhz"] == pytest.approx(500 * 1.08**15 * 1.15)
    # every pair overlaps by (1.15 - 1.08) / mean(1.15, 1.08) of the edge
    assert values["overlap_min_pct"] == pytest.approx(100 * 0.07 / 1.115, rel=1e-6)
    # slope of the band holding 800 MHz: (hi - lo) / 1 V
    band = values["band_800"]
    lo, hi = ranges[band]
    assert lo <= 800 <= hi
    assert values["kvco_mhz_per_v"] == pytest.approx(hi - lo, rel=1e-6)


@pytest.mark.parametrize("where", ["first", "last"])
def test_least_overlap_is_found_in_either_order(tmp_path, where):
    # bands around 640-800 MHz; one pair in that window has a 1 % overlap, the others 6 %
    ranges = []
    f = 560.0
    for k in range(16):
        ranges.append((f, f * 1.10))
        f = f * 1.10 / 1.06
    pairs = [k for k in range(15) if 640 <= ranges[k][1] <= 800]
    target = pairs[0] if where == "first" else pairs[-1]
    lo, hi = ranges[target]
    nxt = ranges[target + 1]
    shift = (hi / 1.01) / nxt[0]  # next band starts 1 % below this band's top
    ranges = ranges[: target + 1] + [(a * shift, b * shift) for a, b in ranges[target + 1 :]]
    path = tmp_path / "tuning.dat"
    write_bands(path, ranges)
    got = tuning.overlap_min_pct(tuning.read(str(path)))
    assert got == pytest.approx(100 * (hi - hi / 1.01) / (0.5 * (hi + hi / 1.01)), rel=1e-6)


def test_a_gap_is_negative(tmp_path):
    ranges = [(600, 700), (720, 820), (810, 900)]
    path = tmp_path / "tuning.dat"
    write_bands(path, ranges)
    assert tuning.overlap_min_pct(tuning.read(str(path))) == pytest.approx(-100 * 20 / 710)


def test_swapped_neighbour_bands_show_as_a_gap(tmp_path):
    ranges = geometric()
    ranges[5], ranges[6] = ranges[6], ranges[5]
    path = tmp_path / "tuning.dat"
    write_bands(path, ranges)
    assert tuning.overlap_min_pct(tuning.read(str(path))) < 0


def test_reversed_band_weights_show_as_a_wide_gap(tmp_path):
    # code k runs at the frequency of code bitreverse(k): weights 8, 4, 2, 1 for bits 0..3
    straight = geometric()
    reverse = [int(f"{k:04b}"[::-1], 2) for k in range(16)]
    path = tmp_path / "tuning.dat"
    write_bands(path, [straight[reverse[k]] for k in range(16)])
    assert tuning.overlap_min_pct(tuning.read(str(path))) < -20


def test_pairs_outside_640_800_do_not_count(tmp_path):
    ranges = [(400, 500), (520, 700), (650, 850), (900, 1000)]
    path = tmp_path / "tuning.dat"
    write_bands(path, ranges)
    assert tuning.overlap_min_pct(tuning.read(str(path))) == pytest.approx(100 * 50 / 675)


def test_one_band_holding_640_800_counts_its_neighbours(tmp_path):
    # band 1 holds 600-900 MHz whole: no shared edge within 640-800; its pairs with bands 0
    # (20 MHz at 610) and 2 (20 MHz at 890) count
    ranges = [(450, 620), (600, 900), (880, 1100), (1000, 1200)]
    path = tmp_path / "tuning.dat"
    write_bands(path, ranges)
    assert tuning.overlap_min_pct(tuning.read(str(path))) == pytest.approx(100 * 20 / 890)


def test_bands_that_never_reach_640_800_fail(tmp_path):
    path = tmp_path / "tuning.dat"
    write_bands(path, [(300, 400), (380, 500), (480, 600)])
    with pytest.raises(MeasureError):
        tuning.overlap_min_pct(tuning.read(str(path)))


@pytest.mark.parametrize("name", ["tuning_garbled.dat", "tuning_two_columns.dat", "tuning_dead_point.dat",
                                  "tuning_missing_band.dat", "tuning_empty.dat"])
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        tuning.figures(tuning.read(f"{CASES}/{name}"))


def test_main_exits_nonzero_on_a_missing_file(tmp_path, capsys):
    assert tuning.main([str(tmp_path / "absent.dat")]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "tuning.dat"
    write_bands(path, geometric())
    assert tuning.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "f_low_mhz = 500" in out and "overlap_min_pct = " in out
