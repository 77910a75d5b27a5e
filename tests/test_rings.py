"""ugari_meas.rings: synthetic records of the rings deck (band count-down, VCTRL search, trim
search, the final code's reading, the trim range in the nominal run) with known frequencies, in a
tmp folder. Known answers for a main ring
slower and faster than 8 x REF (the sign of untrimmed_err_pct and the two ways of the search),
one faster at every code (final code 0, read from the range's code-0 reading), for the 7-bit
trim and a 6-bit one; the band kept
from above and from below 800 MHz; the reading's edge and period count; and a missing or
garbled input, a decision against the rule, a figure the waveform does not give and inputs not
at their logged levels, which must fail; a mismatch sample (mode 1) without the range, and the
range where it does not belong or missing where it does, which must fail; the reading over one
window for both rings (interpolated at its start, extrapolated at its end)."""
import numpy as np
import pytest

from ugari_meas import MeasureError
from ugari_meas import rings

VDD = 1.8
DT = 10e-12
F_T = 800e6
V_FINAL = 0.9 + 10e6 / 120e6             # the replica reaches 800 MHz here (see replica_f)
STEP = 6e-4                              # the synthetic trim step: 0.06 % of f a code
BITS = 7                                 # the trim of ugari_sink: codes 0..127, the replica at 64

# band frequencies of the count-down (Hz, indexed by band); 800 MHz between bands 7 and 6
BAND_F = np.array([560, 600, 640, 680, 720, 760, 776, 806, 850, 900, 950, 1000, 1040, 1070,
                   1090, 1110], dtype=float) * 1e6


def replica_f(vc):
    """The replica in the band kept: 790 MHz at 0.9 V, 120 MHz/V."""
    return 790e6 + 120e6 * (vc - 0.9)


def main_f(code, offset, vc=V_FINAL, bits=BITS):
    """The main ring: the replica's frequency times 1 + offset + STEP (code - middle code)."""
    return replica_f(vc) * (1.0 + offset + STEP * (code - (1 << (bits - 1))))


class Record:
    """Segments of constant frequencies and input levels, written as the deck writes them."""

    def __init__(self, bits=BITS):
        self.segments = []      # (duration, f_rep, f_main, band, code, vctrl)
        self.lines = []
        self.t = 0.0
        self.bits = bits

    def segment(self, duration, f_rep, f_main, band, code, vc):
        start = self.t
        self.segments.append((duration, f_rep, f_main, band, code, vc))
        self.t += duration
        return start

    def write(self, folder, seg_lines=None, data_edit=None):
        n = int(round(self.t / DT)) + 1
        t = np.arange(n) * DT
        f_r = np.empty(n)
        f_m = np.empty(n)
        levels = np.empty((n, 5 + self.bits))
        edge = 0.0
        for duration, fr, fm, band, code, vc in self.segments:
            sel = (t >= edge - DT / 2) & (t < edge + duration - DT / 2)
            f_r[sel], f_m[sel] = fr, fm
            bits = [(band >> k) & 1 for k in range(4)] + [(code >> k) & 1 for k in range(self.bits)]
            levels[sel] = [vc] + [VDD * b for b in bits]
            edge += duration
        f_r[-1], f_m[-1], levels[-1] = f_r[-2], f_m[-2], levels[-2]
        ph_r = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f_r[:-1]) * DT])
        ph_m = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f_m[:-1]) * DT]) + 1.0
        d_r, d_m = 0.4 * np.sin(ph_r), 0.4 * np.sin(ph_m)
        cols = [0.9 + d_m / 2, 0.9 - d_m / 2, 0.9 + d_r / 2, 0.9 - d_r / 2] + list(levels.T)
        if data_edit:
            data_edit(t, cols)
        rows = np.column_stack([c for col in cols for c in (t, col)])
        np.savetxt(folder / rings.DATA, rows, fmt="%.10e")
        lines = self.lines if seg_lines is None else seg_lines(list(self.lines))
        (folder / rings.SEGMENTS).write_text("\n".join(lines) + "\n")


def range_order(bits):
    """The deck's range codes: 0, then c - 1 and c for each carry c of the segmented trim
    (multiples of 16 below 2^bits, and the middle code), then the top code."""
    mid, top = 1 << (bits - 1), (1 << bits) - 1
    carries = sorted(set(range(16, top + 1, 16)) | {mid})
    return [0] + [c for k in carries for c in (k - 1, k)] + [top]


HOLD = 3e-9                              # the synthetic deck's hold before a precise reading
W_VCTRL, W_TRIM, W_FIN = 2.5e-9, 2e-9, 5e-9


def deck(offset, band_f=BAND_F, flip_bit=None, pick_shift=0, log_scale=1.0, main_dev=None,
         rep_dev=None, bits=BITS, early=0.0, mode=0, vpoints=(0.9, 0.95, V_FINAL)):
    """A record as the deck makes it: band 15, then a count-down from the lowest code whose
    bound from band 15 reaches 800 MHz (3 ns a code above 1 GHz, 6 ns below, read over each
    code's last 3 ns) to the first code under 800 MHz, the nearer band,
    a VCTRL search of three points (0.9 V, 0.95 V, V_FINAL), the trim search by the rule on
    the known main-ring frequencies (the main ring's settled frequency: its ratio to the replica
    in the reading times the replica at the last VCTRL point), the final code's reading, then,
    in mode 0, the range's codes (range_order: 0, each carry of the segmented trim and the code
    below it, then the top code T). Each precise reading starts HOLD into its segment. flip_bit:
    the deck decides that bit against the rule; pick_shift: the deck keeps a band that many
    codes off; log_scale: the deck logs its main-ring figures scaled by that; main_dev, rep_dev:
    {code: share of 800 MHz} added to the main ring and the replica in the trim readings at
    that code (search, final and range); early: a share of 800 MHz added to the main ring in the
    VCTRL search's readings alone (a slow drift); mode: 1 for a mismatch sample (no range);
    vpoints: the VCTRL search's points."""
    main_dev = main_dev or {}
    rep_dev = rep_dev or {}
    mid, top = 1 << (bits - 1), (1 << bits) - 1

    def fm_true(code, vc=V_FINAL):
        return main_f(code, offset, vc, bits) + F_T * main_dev.get(code, 0.0)

    rec = Record(bits)
    rec.lines.append(f"mode {mode}")
    prev, prev_band = None, None
    band = 15
    while True:
        f = band_f[band]
        long = prev is not None and (prev < rings.SLOW_BELOW * F_T or prev_band == 15)
        length = 6e-9 if long or band == 15 else 3e-9
        if band == 15:
            length = 10e-9
        t0 = rec.segment(length, f, f, band, mid, 0.9)
        rec.lines.append(f"band {band} {t0 + length - 3e-9:.6e} {t0 + length - 1e-12:.6e} {f:.7e}")
        if (f < F_T and band < 15) or band == 0:
            break
        prev, prev_band = f, band
        # after band 15, the lowest code whose bound f_15 (2 + b) / 17 reaches 800 MHz
        band = min(14, int(np.ceil(17 * F_T / f - 2 - 1e-9))) if band == 15 else band - 1
    if band_f[band] < F_T and band < 15 and abs(band_f[band + 1] - F_T) < abs(band_f[band] - F_T):
        pick = band + 1
    else:
        pick = band
    rec.lines.append(f"pick {pick + pick_shift}")

    def reading(code, vc, window, length=10e-9, drift=0.0, vctrl=False):
        dev = 0.0 if vctrl else rep_dev.get(code, 0.0)
        fr = replica_f(vc) + F_T * dev
        fm = fm_true(code, vc) + F_T * drift
        t0 = rec.segment(length, fr, fm, pick, code, vc)
        ts = t0 + HOLD
        return ts, ts + window, fr, fm

    for n, vc in enumerate(vpoints, 1):
        ts, tw, fr, fm = reading(mid, vc, W_VCTRL, 14e-9, early, vctrl=True)
        rec.lines.append(f"vctrl {n} {pick} {mid} {vc:.9g} {ts:.6e} {tw:.6e} {fr:.7e} {fm * log_scale:.7e}")
    f_set = fr
    prefix = 0
    for bit in range(bits - 1, -1, -1):
        code = prefix | (1 << bit)
        if bit != bits - 1:
            ts, tw, fr, fm = reading(code, V_FINAL, W_TRIM)
        keep = int(not fm * f_set / fr / 8 > 100e6)
        if bit == flip_bit:
            keep = 1 - keep
        rec.lines.append(f"trim {bit} {pick} {code} {V_FINAL:.9g} {ts:.6e} {tw:.6e} {fr:.7e} "
                         f"{fm * log_scale:.7e} {keep}")
        if keep:
            prefix = code
    rec.lines.append(f"final {prefix}")
    ts, tw, fr, fm = reading(prefix, V_FINAL, W_FIN)
    rec.lines.append(f"fin {pick} {prefix} {V_FINAL:.9g} {ts:.6e} {tw:.6e} {fr:.7e} {fm * log_scale:.7e}")
    if mode == 0:
        for c in range_order(bits):
            ts, tw, fr, fm = reading(c, V_FINAL, W_TRIM)
            rec.lines.append(f"char {pick} {c} {V_FINAL:.9g} {ts:.6e} {tw:.6e} {fr:.7e} {fm * log_scale:.7e}")
    rec.segment(2e-9, replica_f(V_FINAL), fm_true(0), pick, 0, V_FINAL)
    rec.lines.append(f"end {rec.t:.6e}")
    return rec, prefix


def run(folder, rec, **kw):
    rec.write(folder, **kw)
    return rings.measure(folder)


def expected(offset, final, bits=BITS):
    mid, top = 1 << (bits - 1), (1 << bits) - 1
    f = {c: main_f(c, offset, bits=bits) for c in (0, mid - 1, mid, top, final)}
    fm = f[mid]
    return {
        "trim_bits": bits,
        "untrimmed_err_pct": 100 * (fm / F_T - 1),
        "trim_code": final,
        "free_run_err_pct": 100 * abs(f[final] / F_T - 1),
        "f_main_mhz": f[final] / 1e6,
        "trim_low_pct": 100 * (f[0] / fm - 1),
        "trim_high_pct": 100 * (f[top] / fm - 1),
        "trim_step_pct": 100 * (f[top] - f[0]) / top / fm,
        "trim_msb_step_pct": 100 * (fm - f[mid - 1]) / fm,
    }


# the boundary code (where the main ring reaches 800 MHz) lies at M - offset / STEP: 79.5 and
# 48.5 for the 7-bit trim, 47.5 for the 6-bit one; the search keeps the code below it
@pytest.mark.parametrize("offset, final, bits", [(-0.0093, 79, 7), (0.0093, 48, 7), (0.045, 0, 7),
                                                 (-0.0093, 47, 6)])
def test_known_answers_both_ways_and_every_bit_cleared(tmp_path, offset, final, bits):
    rec, prefix = deck(offset, bits=bits)
    assert prefix == final                      # the synthetic deck's own path
    out = run(tmp_path, rec)
    want = expected(offset, final, bits)
    for name, value in want.items():
        assert out[name] == pytest.approx(value, abs=2e-4), name
    # tight enough for a factor of 2 or a swapped sign
    assert np.sign(out["untrimmed_err_pct"]) == np.sign(offset)
    assert out["free_run_err_pct"] >= 0
    assert out["band"] == 7 and out["vctrl_v"] == pytest.approx(V_FINAL, abs=1e-6)
    assert out["f_replica_mhz"] == pytest.approx(800.0, abs=1e-3)
    assert out["main_replica_pct"] == pytest.approx(100 * offset, abs=2e-4)
    assert out["replica_err_pct"] == pytest.approx(0.0, abs=1e-3)
    # the steps are shares of f(M) = 800 MHz (1 + offset)
    assert out["trim_step_pct"] == pytest.approx(100 * STEP / (1 + offset), rel=1e-3)
    assert out["trim_step_min_pct"] == pytest.approx(100 * STEP / (1 + offset), rel=1e-3)


def test_the_band_kept_from_above_and_from_below(tmp_path):
    # band 7 reads 806 MHz, band 6 776 MHz: band 7 is nearer
    rec, _ = deck(-0.0093)
    assert run(tmp_path, rec)["band"] == 7
    # band 6 at 797 MHz: now the lower band is nearer
    nearer_below = BAND_F.copy()
    nearer_below[6] = 797e6
    rec, _ = deck(-0.0093, band_f=nearer_below)
    assert "pick 6" in rec.lines
    assert run(tmp_path, rec)["band"] == 6
    # a deck that keeps the other band fails, either way
    for band_f in (BAND_F, nearer_below):
        rec, _ = deck(-0.0093, band_f=band_f, pick_shift=1 if band_f is nearer_below else -1)
        with pytest.raises(MeasureError, match="kept band"):
            run(tmp_path, rec)


@pytest.mark.parametrize("where", [63, 78])
def test_the_least_one_code_step_wherever_it_lies(tmp_path, where):
    # the 63 -> 64 step or the 78 -> 79 step halved (f(63) or f(78) 0.03 % of 800 MHz higher)
    rec, final = deck(-0.0093, main_dev={where: 3e-4})
    assert final == 79
    out = run(tmp_path, rec)
    share = 100 * STEP / (1 - 0.0093)            # a step as a share of f(64)
    assert out["trim_step_min_pct"] == pytest.approx(share / 2, rel=2e-3)
    msb = out["trim_msb_step_pct"]
    assert msb == pytest.approx(share / (2 if where == 63 else 1), rel=2e-3)


def test_a_disturbance_both_rings_share_does_not_move_a_decision(tmp_path):
    # at bit 0 (code 79) the main ring lies 0.03 % under 800 MHz: the bit stays. Both rings
    # 0.2 % fast in that reading (VBNR still moving after the step): its settled frequency, the
    # ratio times the replica's figure at the last VCTRL point, is unchanged and the bit stays
    share = 1 - 0.0093 + 15 * STEP                # f_main(79) / 800 MHz
    rec, final = deck(-0.0093, main_dev={79: 2e-3 * share}, rep_dev={79: 2e-3})
    assert final == 79
    out = run(tmp_path, rec)
    assert out["trim_code"] == 79
    assert out["free_run_err_pct"] == pytest.approx(100 * (1 - share), abs=2e-4)
    # the main ring alone 0.2 % fast there: faster than 8 x REF, the bit is cleared
    rec, final = deck(-0.0093, main_dev={79: 2e-3 * share})
    assert final == 78
    assert run(tmp_path, rec)["trim_code"] == 78
    # a deck that decided on the raw figure under the shared disturbance (bit 0 cleared) fails
    rec, final = deck(-0.0093, main_dev={79: 2e-3 * share}, rep_dev={79: 2e-3}, flip_bit=0)
    assert final == 78
    with pytest.raises(MeasureError, match="bit 0 at code 79.*against the rule"):
        run(tmp_path, rec)


def test_the_trim_figures_drop_what_both_rings_share(tmp_path):
    # both rings 0.2 % fast in the code-0 reading and 0.1 % slow in the code-127 reading (VBNR
    # still moving): the trim's range is that of the quiet rings
    rec, _ = deck(-0.0093, main_dev={0: 2e-3 * (1 - 0.0093 - 64 * STEP), 127: -1e-3 * (1 - 0.0093 + 63 * STEP)},
                  rep_dev={0: 2e-3, 127: -1e-3})
    out = run(tmp_path, rec)
    want = expected(-0.0093, 79)
    for name in ("trim_low_pct", "trim_high_pct", "trim_step_pct"):
        assert out[name] == pytest.approx(want[name], abs=2e-4), name


def test_the_carry_step_reads_the_middle_code_next_to_the_one_below(tmp_path):
    # the main ring 0.04 % high in the VCTRL search alone: the untrimmed figures show it, the
    # trim's steps do not
    rec, final = deck(-0.0093, early=4e-4)
    assert final == 79
    out = run(tmp_path, rec)
    assert out["main_replica_pct"] == pytest.approx(100 * (-0.0093 + 4e-4), abs=2e-4)
    share = 100 * STEP / (1 - 0.0093)
    assert out["trim_msb_step_pct"] == pytest.approx(share, rel=2e-3)
    assert out["trim_step_min_pct"] == pytest.approx(share, rel=2e-3)


def test_the_first_crossing_is_placed_as_ngspice_places_it():
    # a 1.5 GHz wave sampled every 25 ps, crossing zero where it bends (a sine less 0.6): its
    # first rising crossing after t0 (at 20 ps) lies between the first two samples (t0 + 1 ps
    # and t0 + 26 ps); ngspice puts it on the line through the next two samples, which the
    # bend moves earlier (19.12 ps)
    f = 1.5e9

    def wave(t):
        return np.sin(2 * np.pi * f * (t - 20e-12) + np.arcsin(0.6)) - 0.6   # rising zeros at 20 ps + k / f

    t0 = 0.0
    t = np.arange(-10, 200) * 25e-12 + 1e-12
    d = wave(t)
    s1, s2 = 26e-12, 51e-12
    want = s1 - wave(s1) * (s2 - s1) / (wave(s2) - wave(s1))
    got = rings.first_rise_as_ngspice(t, d, t0)
    assert got == pytest.approx(want, abs=1e-16)
    assert got == pytest.approx(19.117e-12, abs=0.01e-12)   # 0.9 ps earlier than the true crossing
    # the period from there to the next crossing (interpolated between its own samples)
    second = rings.rising_after(t, d, t0)[1]
    assert rings.one_period(t, d, t0, 3e-9) == pytest.approx(1.0 / (second - want), rel=1e-12)
    # a window whose first crossing lies further in: plain interpolation
    t0 = 100e-12
    plain = rings.rising_after(t, d, t0)[0]
    assert rings.first_rise_as_ngspice(t, d, t0) == pytest.approx(plain, abs=1e-16)
    assert plain == pytest.approx(20e-12 + 1 / f, abs=1e-12)     # linear between its own samples
    # no crossing: None, and one_period 0
    assert rings.first_rise_as_ngspice(t[:3], d[:3], 0.0) is None
    assert rings.one_period(t[:3], d[:3], 0.0, 1e-9) == 0.0


def test_the_range_reads_every_carry_of_the_segments():
    assert rings.range_codes(7) == [0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112,
                                    127]
    assert rings.range_codes(6) == [0, 15, 16, 31, 32, 47, 48, 63]


@pytest.mark.parametrize("back, high", [(32, 96), (96, 32)])
def test_a_carry_that_goes_backwards_and_the_largest_step_in_both_orders(tmp_path, back, high):
    # f(back - 1) 1.5 steps high: the carry into `back` is -0.5 step; f(high) 0.5 step high:
    # the step into `high` is 1.5 steps
    rec, final = deck(-0.0093, main_dev={back - 1: 1.5 * STEP, high: 0.5 * STEP})
    assert final == 79
    out = run(tmp_path, rec)
    share = 100 * STEP / (1 - 0.0093)            # a step as a share of f(64)
    assert out["trim_carry_min_pct"] == pytest.approx(-0.5 * share, rel=5e-3)
    assert out["trim_step_min_pct"] == pytest.approx(-0.5 * share, rel=5e-3)
    assert out["trim_step_max_pct"] == pytest.approx(1.5 * share, rel=5e-3)
    assert out["trim_msb_step_pct"] == pytest.approx(share, rel=5e-3)


def test_a_range_without_the_carries_fails(tmp_path):
    # the earlier deck's four range codes (M - 1, M, T, 0) are not this trim's record
    def four_codes(lines):
        chars = [line for line in lines if line.startswith("char")]
        keep = [line for line in chars if line.split()[2] in ("63", "64", "127", "0")]
        return [line for line in lines if not line.startswith("char") or line in keep]
    rec, _ = deck(-0.0093)
    rec.write(tmp_path, seg_lines=four_codes)
    with pytest.raises(MeasureError, match="trim range: codes"):
        rings.measure(tmp_path)


def test_the_vctrl_search_ends_at_its_first_point_within_0_1_pct(tmp_path):
    # the second point at 799.4 MHz (-0.075 %) already ends it; the search went on: refused
    rec, _ = deck(-0.0093, vpoints=(0.9, 0.9 + 9.4e6 / 120e6, V_FINAL))
    with pytest.raises(MeasureError, match="already lies within 0.1 %"):
        run(tmp_path, rec)
    # a last point at 801.3 MHz (+0.16 %) is not within: refused
    rec, _ = deck(-0.0093, vpoints=(0.9, 0.95, 0.9 + 11.3e6 / 120e6))
    with pytest.raises(MeasureError, match="not within 0.1 %"):
        run(tmp_path, rec)


def test_a_top_band_under_800_mhz_is_kept_after_band_14(tmp_path):
    slow = BAND_F * 0.7                         # band 15 at 777 MHz, band 14 at 763 MHz
    rec, _ = deck(-0.0093, band_f=slow)
    assert [line.split()[1] for line in rec.lines if line.startswith("band")] == ["15", "14"]
    assert "pick 15" in rec.lines
    assert run(tmp_path, rec)["band"] == 15


def test_a_count_down_that_does_not_fall_fails_where_codes_are_held_6_ns(tmp_path):
    rising = BAND_F.copy()
    rising[7] = 860e6                            # above band 8's 850 MHz, both held 6 ns
    rec, _ = deck(-0.0093, band_f=rising)
    with pytest.raises(MeasureError, match="not below"):
        run(tmp_path, rec)
    # a 3 ns code above 1 GHz may read above the one before it (the ring's start-up creeps)
    creep = BAND_F.copy()
    creep[11] = 1115e6                           # the first code after band 15's 1110 MHz
    rec, _ = deck(-0.0093, band_f=creep)
    assert run(tmp_path, rec)["band"] == 7


def test_the_count_down_starts_from_the_bound_of_band_15(tmp_path):
    # band 15 at 1110 MHz: band b runs at 1110 (2 + b) / 17 MHz or more, 800 MHz from b = 11
    rec, _ = deck(-0.0093)
    assert [int(line.split()[1]) for line in rec.lines if line.startswith("band")] == [15, 11, 10, 9, 8, 7, 6]
    assert run(tmp_path, rec)["band"] == 7
    # a count-down that reads the codes the bound skips is not this deck's
    rec.write(tmp_path, seg_lines=lambda lines: [line.replace("band 11 ", "band 14 ", 1) for line in lines])
    with pytest.raises(MeasureError, match="the count-down reads 11"):
        rings.measure(tmp_path)
    # the bound failing (band 11 under 800 MHz): band 12 was never read, the run is refused
    low = BAND_F.copy()
    low[11] = 790e6
    low[:11] = np.linspace(560e6, 780e6, 11)
    rec, _ = deck(-0.0093, band_f=low)
    with pytest.raises(MeasureError, match="the band above it was not read"):
        run(tmp_path, rec)


@pytest.mark.parametrize("bit", [6, 3, 0])
def test_a_decision_against_the_rule_fails(tmp_path, bit):
    rec, _ = deck(-0.0093, flip_bit=bit)
    # the final code in the log follows the flipped path; the post must refuse at that bit
    with pytest.raises(MeasureError, match=f"bit {bit} at code .*against the rule"):
        run(tmp_path, rec)


def test_a_figure_the_waveform_does_not_give_fails(tmp_path):
    for scale in (2.0, 0.5, 1.0001):
        rec, _ = deck(-0.0093, log_scale=scale)
        with pytest.raises(MeasureError, match="the waveform gives"):
            run(tmp_path, rec)


def test_inputs_not_at_their_logged_code_fail(tmp_path):
    rec, _ = deck(-0.0093)

    def stuck_bit(t, cols):
        cols[4 + 1 + 4 + 3][:] = 0.0            # MT3 never rises

    with pytest.raises(MeasureError, match="code"):
        run(tmp_path, rec, data_edit=stuck_bit)


def test_the_window_reading_interpolates_the_phase_at_both_ends():
    # 800 MHz until 10 ns, then 400 MHz (half): a window inside each reads its own frequency,
    # whatever fraction of a period its edges cut
    t = np.arange(0, 30e-9, DT)
    f = np.where(t < 10e-9, 800e6, 400e6)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1]) * DT])
    d = np.sin(phase - 0.3)
    for ts in (1.03e-9, 1.6e-9, 2.21e-9):
        got, first, last = rings.window_frequency(t, d, ts, ts + 2.5e-9)
        assert got == pytest.approx(800e6, rel=2e-5)
        assert first <= ts and ts - first < 1.25e-9 and last > ts + 2.5e-9
    got, _, _ = rings.window_frequency(t, d, 14.2e-9, 19.2e-9)
    assert got == pytest.approx(400e6, rel=2e-5)
    # a window whose crossing after tw lies in the slow part: the phase at tw is interpolated
    # between the crossings around it, not carried on from the period before
    up = rings.crossings(t, d, 0.0, rising=True)
    k = int(np.searchsorted(up, 10e-9))          # the first crossing after the change
    tw = up[k - 1] + 0.5 * (up[k] - up[k - 1])
    got, _, _ = rings.window_frequency(t, d, tw - 2.5e-9, tw)
    cycles = (k - 1 + 0.5) - np.interp(tw - 2.5e-9, up, np.arange(up.size))
    assert got == pytest.approx(cycles / 2.5e-9, rel=1e-9)
    assert got < 800e6 * (1 - 0.005)            # a phase carried on from the period before reads 800
    # no crossing after tw, none inside the window, none within 3 ns before ts: refused
    with pytest.raises(MeasureError, match="lacks a rising crossing"):
        rings.window_frequency(t, d, 28.5e-9, t[-1] - 1e-12)
    flat = np.where(t < 5e-9, d, -1.0)
    with pytest.raises(MeasureError, match="lacks a rising crossing"):
        rings.window_frequency(t, flat, 10e-9, 12.5e-9)
    with pytest.raises(MeasureError, match="does not move on"):
        rings.window_frequency(t, d, 2e-9, 2e-9)


def test_a_mismatch_sample_reads_no_range_and_prints_none(tmp_path):
    rec, final = deck(-0.0093, mode=1)
    assert final == 79 and not [line for line in rec.lines if line.startswith("char")]
    out = run(tmp_path, rec)
    want = expected(-0.0093, 79)
    for name in ("untrimmed_err_pct", "trim_code", "free_run_err_pct", "f_main_mhz"):
        assert out[name] == pytest.approx(want[name], abs=2e-4), name
    assert not [name for name in out if name.startswith("trim_") and name != "trim_code"
                and name != "trim_bits"]
    # the range in a mismatch sample, or none in the nominal run, fails
    rec, _ = deck(-0.0093, mode=0)
    rec.write(tmp_path, seg_lines=lambda lines: ["mode 1"] + lines[1:])
    with pytest.raises(MeasureError, match="mismatch sample"):
        rings.measure(tmp_path)
    rec, _ = deck(-0.0093, mode=1)
    rec.write(tmp_path, seg_lines=lambda lines: ["mode 0"] + lines[1:])
    with pytest.raises(MeasureError, match="trim range: codes"):
        rings.measure(tmp_path)


def test_the_final_code_must_be_read(tmp_path):
    rec, _ = deck(-0.0093, mode=1)
    for edit, message in ((lambda ls: [x for x in ls if not x.startswith("fin ")], "readings at the final code"),
                          (lambda ls: [x.replace("fin 7 79 ", "fin 7 78 ") for x in ls], "code")):
        rec.write(tmp_path, seg_lines=edit)
        with pytest.raises(MeasureError, match=message):
            rings.measure(tmp_path)


def test_main_prints_and_fails_on_missing_or_garbled_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rings.main() == 1                     # nothing there
    assert "no such file" in capsys.readouterr().err
    rec, _ = deck(0.0093)
    rec.write(tmp_path)
    assert rings.main() == 0
    out = capsys.readouterr().out
    assert "free_run_err_pct = " in out and "trim_code = 48" in out and "trim_bits = 7" in out
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            float(value)
    # garbled log: a word where a number stands, an unknown line, a short line, no end line
    text = (tmp_path / rings.SEGMENTS).read_text()
    for bad, message in ((text.replace("final 48", "final forty-eight"), "not a row of numbers"),
                         (text + "what 1 2\n", "unknown line"),
                         (text.replace("pick 7", "pick"), "fields"),
                         (text.replace("pick 7", "pick 7.5"), "whole number"),
                         (text.rsplit("end", 1)[0], "no end line"),
                         (text.replace("mode 0\n", ""), "mode line"),
                         (text.replace("mode 0", "mode 2"), "mode 2")):
        (tmp_path / rings.SEGMENTS).write_text(bad)
        assert rings.main() == 1
        assert message in capsys.readouterr().err
    (tmp_path / rings.SEGMENTS).write_text(text)
    # garbled or missing waveform: a line of words, a short row
    good = (tmp_path / rings.DATA).read_text().splitlines()
    for line, message in (("not numbers", "not a row of numbers"), (good[100][:40], "columns")):
        (tmp_path / rings.DATA).write_text("\n".join(good[:100] + [line] + good[101:]) + "\n")
        assert rings.main() == 1
        assert message in capsys.readouterr().err
    (tmp_path / rings.DATA).unlink()
    assert rings.main() == 1
    assert "no such file" in capsys.readouterr().err
