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
    assert sorted(values) == ["f_high_mhz", "f_low_mhz", "overlap_min_pct"]


def test_the_bench_s_two_ends_a_band_give_the_same_figures(tmp_path):
    path = tmp_path / "tuning.dat"
    write_bands(path, geometric(), points=2)
    values = tuning.figures(tuning.read(str(path)))
    assert values["f_low_mhz"] == pytest.approx(500.0)
    assert values["overlap_min_pct"] == pytest.approx(100 * 0.07 / 1.115, rel=1e-6)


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


# --- reading a point from the waveform ---------------------------------------------------

def ring(f_of_t, t_stop=60e-9, step=25e-12, amp=0.4):
    """A differential tap of amplitude amp whose frequency follows f_of_t (Hz), sampled every
    step: its phase is the integral of the frequency."""
    t = np.arange(0.0, t_stop, step)
    f = np.array([f_of_t(x) for x in t])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * step)])
    return t, amp * np.sin(phase + 0.3)


def test_a_steady_ring_reads_its_frequency_and_no_drift():
    t, d = ring(lambda x: 800e6)
    f, drift = tuning.segment_frequency(t, d, 40e-9, 60e-9)
    assert f == pytest.approx(800e6, rel=2e-5)
    assert abs(drift) < 0.005


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_settling_ring_reads_its_drift_with_its_sign(sign):
    # 1 % over the last 20 ns: the later half of the window reads about 0.5 % off the earlier
    t, d = ring(lambda x: 800e6 * (1 + sign * 0.01 * max(0.0, x - 40e-9) / 20e-9))
    f, drift = tuning.segment_frequency(t, d, 40e-9, 60e-9)
    assert sign * drift == pytest.approx(0.5, rel=0.2)
    assert f == pytest.approx(800e6 * (1 + sign * 0.005), rel=1e-3)


def test_a_factor_of_two_is_read():
    t, d = ring(lambda x: 400e6)
    assert tuning.segment_frequency(t, d, 30e-9, 60e-9)[0] == pytest.approx(400e6, rel=2e-5)


def test_two_and_a_half_periods_hold_two_whole_ones():
    # 200 MHz: 12.5 ns hold five zero crossings whatever the phase, 8 ns at most four
    t, d = ring(lambda x: 200e6)
    for start in (40e-9, 41.3e-9, 42.6e-9):
        f, _ = tuning.segment_frequency(t, d, start, start + 12.5e-9)
        assert f == pytest.approx(200e6, rel=2e-4)


def test_a_still_ring_or_too_short_a_window_fails():
    t, d = ring(lambda x: 800e6, amp=0.1)
    with pytest.raises(MeasureError, match="does not oscillate"):
        tuning.segment_frequency(t, d, 40e-9, 60e-9)
    t, d = ring(lambda x: 200e6)
    with pytest.raises(MeasureError, match="two needed"):
        tuning.segment_frequency(t, d, 50e-9, 58e-9)
    with pytest.raises(MeasureError, match="no samples"):
        tuning.segment_frequency(t, d, 70e-9, 80e-9)


def test_band_points_name_the_band_that_fails():
    t, d = ring(lambda x: 800e6 if x < 30e-9 else 0.0)
    points = tuning.band_points(t, d, [(3, 10e-9, 30e-9)], 0.4)
    assert points[0][:2] == (3, 0.4) and points[0][2] == pytest.approx(800, rel=1e-4)
    with pytest.raises(MeasureError, match="band 4 at VCTRL 0.4 V"):
        tuning.band_points(t, d, [(3, 10e-9, 30e-9), (4, 40e-9, 60e-9)], 0.4)


@pytest.mark.parametrize("order", [+1, -1])
def test_check_settled_refuses_the_unsettled_point_in_either_order(order):
    good, bad = (2, 0.4, 700.0, 0.02), (3, 0.4, 760.0, -0.25 * order)
    points = [good, bad][::order]
    with pytest.raises(MeasureError, match=r"band 3 at 0.4 V"):
        tuning.check_settled(points)
    assert tuning.check_settled([good, (3, 0.4, 760.0, -0.05 * order)][::order]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        tuning.check_settled([])
