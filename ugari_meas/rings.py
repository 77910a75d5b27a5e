"""The main ring free-running under the replica's control, and its trim search (post script of
the bench `rings`).

The deck benches/rings.sp runs both rings of ugari_rings in one transient of segments (band
search on the replica, VCTRL search on the replica, the main ring's binary trim search and a
reading at its final code, then, in the nominal run only, the trim's range) and writes:

  rings.dat      MP0, MN0, RP0, RN0 (tap 0 of the main ring and the replica), VCTRL, BAND0..3
                 and MT0..MT(n-1) (the control inputs after their source resistors; n trim
                 bits, n taken from the log's first trim line, bit n - 1)
  rings_seg.txt  one line per reading:
                   mode  MM                        0: the nominal run (the range is read),
                                                   1: a mismatch sample (it is not)
                   band  BAND TS TW F              band count-down: one period of the replica
                                                   over [TS, TW], TW the run's end then
                                                   (F = 0: no period)
                   pick  BAND                      the band kept
                   vctrl N BAND CODE VC TS TW FR FM
                                                   VCTRL search point N
                   trim  BIT BAND CODE VC TS TW FR FM KEEP
                                                   trim search: BIT set, code CODE; KEEP 1 where
                                                   the bit stays, 0 where it was cleared
                   final CODE                      the trim search's final code
                   fin   BAND CODE VC TS TW FR FM  the reading at the final code
                   char  BAND CODE VC TS TW FR FM  the trim's range and carries: range_codes()
                                                   (0, each segment carry c - 1, c for c a
                                                   multiple of SEGMENT below 2^n, then T)
                   end   T                         the run reached its end at T
                 (FR, FM: the replica's and the main ring's frequency over the window [TS, TW],
                 window_frequency; Hz, V, s; M = 2^(n-1) the replica's code, T = 2^n - 1 the
                 top code)

This module recomputes every reading from rings.dat (rising zero crossings of P0 - N0,
interpolated), checks that the deck read what it logged (each frequency within 5 ppm, 0.1 % for
the band search's one-period figures, the control inputs at the logged band, code and VCTRL over
each window), that the band kept is the nearer to 800 MHz of the last two codes of a count-down
that fell with the code (where a code was held 6 ns: below 1 GHz), that the VCTRL search ended at
its first point within 0.1 % of 800 MHz, that every trim decision follows the rule (bit k set;
cleared where the main ring's settled frequency f_main f_R / f_replica over 8 exceeds f_ref, f_R
the replica at the VCTRL search's last point), that the final code is read, and that the range is
read in the nominal run and only there, and prints, as `name = number` (M the replica's code, T
the top code):

  band, vctrl_v           the replica's band and VCTRL
  f_replica_mhz           f_R, the replica at the VCTRL search's last point (its settled
                          frequency: its inputs do not change after it)
  trim_bits               n
  untrimmed_err_pct       100 (f_main / (8 f_ref) - 1) at code M (the replica's code), signed
  main_replica_pct        100 (f_main / f_replica - 1) in that reading: the rings' own mismatch
  trim_code               the final code
  f_main_mhz              the main ring's settled frequency at the final code, from the reading
                          there: f_main f_R / f_replica
  free_run_err_pct        100 |f_main_mhz / (8 f_ref) - 1| (rows main_free_run and _mismatch)
  replica_err_pct         100 |f_R / (8 f_ref) - 1|
and in the nominal run only (from the range's readings; a mismatch sample does not read them):
  trim_low_pct, trim_high_pct   100 (f(0) / f(M) - 1), 100 (f(T) / f(M) - 1), f(M) the range's
  trim_step_pct           100 (f(T) - f(0)) / T / f(M), the mean step
  trim_msb_step_pct       100 (f(M) - f(M - 1)) / f(M), the carry step into the replica's code
  trim_carry_min_pct      the least carry step, 100 (f(c) - f(c - 1)) / f(M) over the segment
                          carries c (multiples of SEGMENT below 2^n; M among them): where a
                          segmented trim can go backwards, since a carry replaces the binary
                          bits below by one more segment
  trim_step_min_pct       the least step, 100 (f(c + 1) - f(c)) / f(M), over the pairs of
                          codes one apart that the readings hold (every carry; the search's
                          last bits')
  trim_step_max_pct       the largest of those steps
                          (in the trim's figures f(c) is the main ring at code c over the
                          replica in the same reading: what both rings share drops out)

A missing or garbled file, a reading that can't be made, a value that differs from the deck's,
or a decision against the rule raises MeasureError, and the script exits non-zero with no figure.
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import BadLine, crossings, read_columns, read_lines

DATA = "rings.dat"
SEGMENTS = "rings_seg.txt"
BASE_COLUMNS = ["mp0", "mn0", "rp0", "rn0", "vctrl", "band0", "band1", "band2", "band3"]
F_REF = 100e6
N_DIV = 8
F_TARGET = N_DIV * F_REF
VCTRL_TOL = 1e-3           # the VCTRL search ends within 0.1 % of 8 x REF
AGREE = 5e-6               # the deck's frequencies (printed to 6 digits) against the recomputed ones
AGREE_BAND = 1e-3          # the same for the band search's one-period figures (their first
                           # crossing placed as ngspice places it: first_rise_as_ngspice); they
                           # only rank the bands
TIE = 2e-6                 # a main-ring figure this close to 8 x REF may be decided either way
VCTRL_LEVEL_V = 2e-3       # VCTRL at its logged level over a window
SLOW_BELOW = 1.25          # the count-down holds a code 6 ns below 1.25 x 800 MHz, else 3 ns
MAX_BITS = 10
SEGMENT = 16               # ugari_sink: four binary bits below equal segments of 16 codes
LOOK_BACK = 2e-9           # a precise reading needs a rising crossing this close before its start
LOOK_SLACK = 1e-10         # and the deck scans from the last sample at or before that time

# fields after the kind, and the kind's converters
FIELDS = {
    "mode": (int,),
    "band": (int, float, float, float),
    "pick": (int,),
    "vctrl": (int, int, int, float, float, float, float, float),
    "trim": (int, int, int, float, float, float, float, float, int),
    "final": (int,),
    "fin": (int, int, float, float, float, float, float),
    "char": (int, int, float, float, float, float, float),
    "end": (float,),
}


def carry_codes(n):
    """The carries of an n-bit segmented trim: the multiples of SEGMENT below 2^n, and the
    replica's code M = 2^(n - 1) (a carry of the binary bits where n is small)."""
    return sorted(set(range(SEGMENT, 1 << n, SEGMENT)) | {1 << (n - 1)})


def range_codes(n):
    """The codes of the trim's range readings, in the deck's order: 0, then for each carry c
    (carry_codes) c - 1 and c, then the top code."""
    return [0] + [c for k in carry_codes(n) for c in (k - 1, k)] + [(1 << n) - 1]


def read_segments(path):
    """The deck's log as a list of (kind, fields); MeasureError on a missing or garbled file."""
    def line(words):
        kind = words[0]
        text = " ".join(words)[:60]
        if kind not in FIELDS:
            raise BadLine(f"unknown line {text!r}")
        types = FIELDS[kind]
        if len(words) - 1 != len(types):
            raise BadLine(f"{kind} line with {len(words) - 1} fields, expected {len(types)}")
        numbers = [float(word) for word in words[1:]]
        if not all(np.isfinite(v) for v in numbers):
            raise BadLine("holds nan or inf")
        if any(conv is int and v != round(v) for conv, v in zip(types, numbers)):
            raise BadLine(f"a band, code, count or decision that is not a whole number: {text!r}")
        return kind, tuple(int(round(v)) if conv is int else v for conv, v in zip(types, numbers))

    out = [row for _, row in read_lines(path, line, "not a row of numbers")]
    if not out:
        raise MeasureError(f"{path}: empty")
    if out[0][0] != "mode" or [kind for kind, _ in out].count("mode") != 1:
        raise MeasureError(f"{path}: the log does not start with its one mode line")
    if out[0][1][0] not in (0, 1):
        raise MeasureError(f"{path}: mode {out[0][1][0]}, not 0 (nominal) or 1 (mismatch sample)")
    if out[-1][0] != "end":
        raise MeasureError(f"{path}: no end line: the deck did not reach its end")
    return out


def rising_after(t, d, ts, t_end=None):
    """Rising zero crossings of d counted as ngspice's `meas ... td=ts` counts them: between
    samples at or after ts (and at or before t_end), interpolated."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    sel = t >= ts
    if t_end is not None:
        sel &= t <= t_end
    if np.count_nonzero(sel) < 2:
        return np.array([])
    return crossings(t[sel], d[sel], 0.0, rising=True)


def first_rise_as_ngspice(t, d, ts, t_end=None):
    """The first rising zero crossing of d at or after ts as ngspice's `meas ... td=ts rise=1`
    places it: where it lies between the first two samples at or after ts, on the line through
    the next two samples (the second and third), else interpolated between its own two.
    None where there is no crossing."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    sel = t >= ts
    if t_end is not None:
        sel &= t <= t_end
    tt, dd = t[sel], d[sel]
    rise = np.nonzero((dd[:-1] < 0.0) & (dd[1:] >= 0.0))[0]
    if rise.size == 0:
        return None
    i = int(rise[0])
    if i == 0 and tt.size >= 3:
        i = 1
    return float(tt[i] - dd[i] * (tt[i + 1] - tt[i]) / (dd[i + 1] - dd[i]))


def one_period(t, d, t0, t1):
    """The band search's reading: one period from the first two rising crossings inside
    [t0, t1] (Hz), the first placed as ngspice's measure places it (first_rise_as_ngspice),
    0 where the window holds fewer than two."""
    up = rising_after(t, d, t0, t1)
    if up.size < 2:
        return 0.0
    first = first_rise_as_ngspice(t, d, t0, t1)
    return float(1.0 / (up[1] - first))


def agree(name, deck, post, tol=AGREE):
    if deck == 0.0 and post == 0.0:
        return
    if not abs(deck - post) <= tol * max(abs(deck), abs(post)):
        raise MeasureError(f"{name}: the deck read {deck:.7g} Hz, the waveform gives {post:.7g} Hz")


def trim_bits(rows):
    """The number of trim bits: the first trim line's bit plus one."""
    bits = [v[0] for kind, v in rows if kind == "trim"]
    if not bits:
        raise MeasureError("the trim search holds no reading")
    n = bits[0] + 1
    if not 1 <= n <= MAX_BITS:
        raise MeasureError(f"the trim search starts at bit {bits[0]}: not a trim of 1 to {MAX_BITS} bits")
    return n


def columns(n):
    """The columns of rings.dat for a trim of n bits."""
    return BASE_COLUMNS + [f"mt{k}" for k in range(n)]


def levels(data, t0, t1, high):
    """(band code, trim code, VCTRL min, VCTRL max) over [t0, t1]; MeasureError where a bit
    changes inside the window."""
    sel = (data["t"] >= t0) & (data["t"] <= t1)
    if not np.any(sel):
        raise MeasureError(f"no sample inside [{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns")

    def code(names):
        value = 0
        for k, name in enumerate(names):
            bits = data[name][sel] > 0.5 * high
            if bits.min() != bits.max():
                raise MeasureError(f"{name} changes inside [{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns")
            value += int(bits[0]) << k
        return value

    band = code(["band0", "band1", "band2", "band3"])
    trim = code(sorted((name for name in data if name.startswith("mt")), key=lambda name: int(name[2:])))
    vc = data["vctrl"][sel]
    return band, trim, float(vc.min()), float(vc.max())


def window_frequency(t, d, ts, tw, up=None):
    """The deck's precise reading: the frequency (Hz) of d over the window [ts, tw], and the
    first and last rising crossing it uses. The phase counts the rising zero crossings u_1,
    u_2, .. of d (linear between samples) and is interpolated between the two crossings around
    ts (the one before it no more than LOOK_BACK earlier) and between the two around tw.
    up: the crossings of d, where already known."""
    if not tw > ts:
        raise MeasureError(f"a reading window [{ts * 1e9:.3f}, {tw * 1e9:.3f}] ns that does not move on")
    if up is None:
        up = crossings(t, d, 0.0, rising=True)
    j = int(np.searchsorted(up, ts, side="right")) - 1       # last crossing <= ts
    m = int(np.searchsorted(up, tw, side="right")) - 1       # last crossing <= tw
    if j < 0 or up[j] < ts - LOOK_BACK - LOOK_SLACK or m < j + 1 or m + 1 >= up.size:
        raise MeasureError(f"the window [{ts * 1e9:.3f}, {tw * 1e9:.3f}] ns lacks a rising crossing "
                           "just before it, inside it or after it: a ring has stopped")
    phase_ts = j + (ts - up[j]) / (up[j + 1] - up[j])
    phase_tw = m + (tw - up[m]) / (up[m + 1] - up[m])
    return float((phase_tw - phase_ts) / (tw - ts)), float(up[j]), float(up[m + 1])


class Reading:
    """One precise reading of both rings over the same window, recomputed from the waveforms
    and checked against the deck's line."""

    def __init__(self, data, high, kind, band, code, vc, ts, tw, fr_deck, fm_deck):
        self.kind, self.band, self.code, self.vc, self.ts, self.tw = kind, band, code, vc, ts, tw
        t = data["t"]
        self.fr, r0, r1 = window_frequency(t, None, ts, tw, data["up_r"])
        self.fm, m0, m1 = window_frequency(t, None, ts, tw, data["up_m"])
        where = f"{kind} reading at {ts * 1e9:.2f} ns"
        agree(f"{where}, replica", fr_deck, self.fr)
        agree(f"{where}, main ring", fm_deck, self.fm)
        got_band, got_code, vmin, vmax = levels(data, min(r0, m0), max(r1, m1), high)
        if got_band != band or got_code != code:
            raise MeasureError(f"{where}: the inputs read band {got_band} and code {got_code}, "
                               f"the deck logged band {band} and code {code}")
        if vmin < vc - VCTRL_LEVEL_V or vmax > vc + VCTRL_LEVEL_V:
            raise MeasureError(f"{where}: VCTRL lies at {vmin:.4f}-{vmax:.4f} V, the deck logged {vc:.4f} V")

    @property
    def ratio(self):
        return self.fm / self.fr


def err_pct(f):
    return 100.0 * (f / F_TARGET - 1.0)


def check_band_search(data, rows):
    """The band kept, from the count-down's readings (recomputed); MeasureError where the deck's
    count or choice does not follow the search."""
    bands = [v for kind, v in rows if kind == "band"]
    picks = [v[0] for kind, v in rows if kind == "pick"]
    if not bands or len(picks) != 1:
        raise MeasureError("the band search holds no reading or not one pick line")
    d = data["rp0"] - data["rn0"]
    # after band 15 the count goes on from the lowest code whose bound f_15 (2 + b) / 17 (the
    # deck's figure of band 15) reaches 800 MHz
    jump = min(14, max(0, int(np.ceil(17.0 * F_TARGET / bands[0][3] - 2.0 - 1e-9)))) if bands[0][3] > 0 else 14
    sequence = [15] + list(range(jump, -1, -1))
    freqs = []
    for n, (band, t0, t1, f_deck) in enumerate(bands):
        if n >= len(sequence) or band != sequence[n]:
            raise MeasureError(f"band search: reading {n + 1} is band {band}, the count-down reads "
                               f"{sequence[n] if n < len(sequence) else 'no more'}")
        f = one_period(data["t"], d, t0, t1)
        agree(f"band search, band {band}", f_deck, f, AGREE_BAND)
        freqs.append(f)
        # the band bits at the window's end (the window of a 3 ns code starts on its edge)
        i = max(int(np.searchsorted(data["t"], t1, side="right")) - 1, 0)
        code = sum(int(data[f"band{k}"][i] > 0.5 * data["high"]) << k for k in range(4))
        if code != band:
            raise MeasureError(f"band search: the band bits read {code} at the end of band {band}'s window")
    if freqs[0] <= 0:
        raise MeasureError("band search: band 15 reads no period: the ring is not running")
    for n in range(1, len(freqs)):
        # the deck holds a code 6 ns where the band above read under 1 GHz, and judges the
        # order there (a 3 ns code's figure lags the ring)
        if freqs[n] > 0 and freqs[n - 1] < SLOW_BELOW * F_TARGET and freqs[n] >= freqs[n - 1]:
            raise MeasureError(f"band search: band {sequence[n]} reads {freqs[n] / 1e6:.2f} MHz, not below "
                               f"the band read before ({freqs[n - 1] / 1e6:.2f} MHz)")
    # the count goes on while a code reads 800 MHz or more; the first code after band 15 is
    # always read (the deck's first decision comes after it)
    for n in range(1, len(freqs) - 1):
        if not freqs[n] >= F_TARGET:
            raise MeasureError(f"band search: the count went on below band {sequence[n]}, which reads under 800 MHz")
    last = len(freqs) - 1
    band_last = sequence[last]
    if last == 1 and jump < 14 and freqs[last] < F_TARGET:
        raise MeasureError(f"band search: band {jump}, the first code after band 15, reads "
                           f"{freqs[last] / 1e6:.2f} MHz, under 800 MHz: the band above it was not read")
    if freqs[last] >= F_TARGET and band_last != 0:
        raise MeasureError(f"band search: the count stopped at band {band_last}, above 800 MHz and not at band 0")
    if freqs[last] >= F_TARGET or last == 0:
        expect = band_last
    elif freqs[last] > 0 and abs(freqs[last] - F_TARGET) < abs(freqs[last - 1] - F_TARGET):
        expect = band_last
    else:
        expect = band_last + 1
    if picks[0] != expect:
        raise MeasureError(f"band search: the deck kept band {picks[0]}, the readings give band {expect}")
    return expect, freqs


def trim_path(readings, n, f_set):
    """Check the binary search's decisions (bit n - 1..0; each bit set, then cleared where the
    main ring's settled frequency, its ratio to the replica times f_set, runs faster than
    8 x REF) and return the final code."""
    if [r.bit for r in readings] != list(range(n - 1, -1, -1)):
        raise MeasureError(f"the trim search does not read bits {n - 1} to 0 in that order")
    prefix = 0
    for r in readings:
        expect = prefix | (1 << r.bit)
        if r.code != expect:
            raise MeasureError(f"trim search: bit {r.bit} read at code {r.code}, the search sets {expect}")
        settled = r.ratio * f_set
        diff = settled / N_DIV - F_REF          # the count difference's sign the logic sees
        faster = diff > 0
        tie = abs(settled / F_TARGET - 1.0) < TIE
        if not tie and r.keep == int(faster):
            raise MeasureError(
                f"trim search: bit {r.bit} at code {r.code}: the main ring runs at {settled / 1e6:.4f} MHz "
                f"settled, {'faster' if faster else 'not faster'} than 8 x REF, and the deck "
                f"{'kept' if r.keep else 'cleared'} the bit: against the rule")
        prefix = expect if r.keep else prefix
    return prefix


def figures(data, rows):
    """The printed figures from the waveforms and the deck's log (see the module's text)."""
    n = trim_bits(rows)
    mid, top = 1 << (n - 1), (1 << n) - 1
    mode = rows[0][1][0]
    data = dict(data)
    missing = [name for name in columns(n) if name not in data]
    if missing:
        raise MeasureError(f"the record holds no {', '.join(missing)}")
    data["high"] = max(float(np.max(data[name])) for name in columns(n)[5:])
    if not data["high"] > 0.5:
        raise MeasureError("the band and trim inputs never go high: not this deck's record")
    data["up_r"] = crossings(data["t"], data["rp0"] - data["rn0"], 0.0, rising=True)
    data["up_m"] = crossings(data["t"], data["mp0"] - data["mn0"], 0.0, rising=True)
    band, _ = check_band_search(data, rows)

    vpoints = []
    for kind, v in rows:
        if kind == "vctrl":
            point, b, code, vc, ts, tw, fr, fm = v
            r = Reading(data, data["high"], "vctrl", b, code, vc, ts, tw, fr, fm)
            r.n = point
            vpoints.append(r)
    if not vpoints:
        raise MeasureError("the VCTRL search holds no point")
    if [r.n for r in vpoints] != list(range(1, len(vpoints) + 1)):
        raise MeasureError("the VCTRL search's points are not numbered 1, 2, ...")
    for r in vpoints:
        if r.band != band or r.code != mid:
            raise MeasureError(f"VCTRL search point {r.n}: band {r.band}, code {r.code}; "
                               f"the search runs at band {band} with the main ring at code {mid}")
    for r in vpoints[:-1]:
        if abs(r.fr / F_TARGET - 1.0) <= VCTRL_TOL:
            raise MeasureError(f"VCTRL search: point {r.n} already lies within 0.1 % of 800 MHz, "
                               "and the search went on")
    last = vpoints[-1]
    if abs(last.fr / F_TARGET - 1.0) > VCTRL_TOL:
        raise MeasureError(f"VCTRL search: its last point reads {last.fr / 1e6:.4f} MHz, "
                           "not within 0.1 % of 800 MHz")
    f_set = last.fr

    def same_setting(r, what):
        if r.band != band or abs(r.vc - last.vc) > 1e-9:
            raise MeasureError(f"{what} at band {r.band} and {r.vc:.4f} V, not at the replica's "
                               f"band {band} and {last.vc:.4f} V")

    trims = []
    for kind, v in rows:
        if kind == "trim":
            bit, b, code, vc, ts, tw, fr, fm, keep = v
            if keep not in (0, 1):
                raise MeasureError(f"trim search: bit {bit} has decision {keep}, not 0 or 1")
            r = Reading(data, data["high"], "trim", b, code, vc, ts, tw, fr, fm)
            r.bit, r.keep = bit, keep
            same_setting(r, f"trim search: bit {bit}")
            trims.append(r)
    if not trims:
        raise MeasureError("the trim search holds no reading")
    if trims[0].ts != last.ts or trims[0].tw != last.tw:
        raise MeasureError(f"trim search: bit {n - 1}'s reading is not the VCTRL search's last point")
    final = trim_path(trims, n, f_set)
    finals = [v[0] for kind, v in rows if kind == "final"]
    if finals != [final]:
        raise MeasureError(f"trim search: the deck's final code {finals} is not the search's {final}")
    fins = [Reading(data, data["high"], "fin", *v) for kind, v in rows if kind == "fin"]
    if len(fins) != 1:
        raise MeasureError(f"{len(fins)} readings at the final code, expected one")
    fin = fins[0]
    same_setting(fin, "the final code's reading")
    if fin.code != final:
        raise MeasureError(f"the final code's reading is at code {fin.code}, the search ended at {final}")
    if not fin.ts > trims[-1].tw:
        raise MeasureError("the final code's reading does not follow the trim search")

    settled = fin.ratio * f_set
    out = {
        "band": float(band),
        "vctrl_v": last.vc,
        "f_replica_mhz": f_set / 1e6,
        "trim_bits": float(n),
        "untrimmed_err_pct": err_pct(trims[0].fm),
        "main_replica_pct": 100.0 * (trims[0].ratio - 1.0),
        "trim_code": float(final),
        "f_main_mhz": settled / 1e6,
        "free_run_err_pct": abs(err_pct(settled)),
        "replica_err_pct": abs(err_pct(f_set)),
    }

    chars = {}
    order = []
    for kind, v in rows:
        if kind == "char":
            r = Reading(data, data["high"], "char", *v)
            same_setting(r, f"trim range: code {r.code}")
            if not r.ts > fin.tw:
                raise MeasureError(f"trim range: code {r.code} read before the final code's reading")
            chars[r.code] = r
            order.append(r.code)
    if mode == 1:
        if order:
            raise MeasureError("a mismatch sample (mode 1) holds readings of the trim's range")
        return out
    expect = range_codes(n)
    if order != expect:
        raise MeasureError(f"trim range: codes {order} read, {expect} expected in the nominal run")
    # the trim's figures compare the main ring at different codes, each reading as its ratio
    # to the replica in the same window (the replica's code stays M): what both rings share,
    # the sinks' gate VBNR and VCTRL, drops out. They take the trim search's readings after its
    # first (that one is the VCTRL search's last point, long before), the final code's and the
    # range's, which read M again next to M - 1
    q = {r.code: r.ratio for r in trims[1:]}
    q[fin.code] = fin.ratio
    q.update({code: r.ratio for code, r in chars.items()})
    qm = q[mid]
    out.update({
        "trim_low_pct": 100.0 * (q[0] / qm - 1.0),
        "trim_high_pct": 100.0 * (q[top] / qm - 1.0),
        "trim_step_pct": 100.0 * (q[top] - q[0]) / top / qm,
        "trim_msb_step_pct": 100.0 * (qm - q[mid - 1]) / qm,
    })
    # the carries between segments, and steps of one code among the codes read (every carry;
    # the search's last bits')
    out["trim_carry_min_pct"] = min(100.0 * (q[c] - q[c - 1]) / qm for c in carry_codes(n))
    steps = [100.0 * (q[c + 1] - q[c]) / qm for c in sorted(q) if c + 1 in q]
    out["trim_step_min_pct"] = min(steps)
    out["trim_step_max_pct"] = max(steps)
    return out


def measure(folder):
    """The figures of the run folder's deck log and waveforms (read_segments, figures)."""
    rows = read_segments(os.path.join(folder, SEGMENTS))
    data = read_columns(os.path.join(folder, DATA), columns(trim_bits(rows)))
    return figures(data, rows)


def summary(values):
    """The run's one line of words ahead of its figures."""
    print(f"rings: band {values['band']:.0f}, VCTRL {values['vctrl_v']:.4f} V, replica "
          f"{values['f_replica_mhz']:.4f} MHz; main ring {values['f_main_mhz']:.4f} MHz settled at code "
          f"{values['trim_code']:.0f}")


def main():
    return run_post("rings", lambda: measure(run_folder()), before=summary)


if __name__ == "__main__":
    sys.exit(main())
