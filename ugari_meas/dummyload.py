"""The replica's frequency under the dummy tap load against whole buffers (post script of the
bench `dummyload`).

The deck benches/dummyload.sp (ugari_rings, the replica read; its taps are P0/N0 .. P3/N3 in
that deck) searches, with whole buffers on taps 1-3, the band codes nearest
800 and 640 MHz at mid-range VCTRL (probes: one short transient a code, bisection), then reads
each picked band in a transient of its own, held HOLD and read over KP periods, once with whole
ugari_buf and once with ugari_bufdum on taps 1-3. It writes:

  dummyload_seg.txt           "hold H kp K", "probe BAND FIGURE" a probe, "pick TARGET BAND"
                              a target (800e6, then 640e6), "read LOAD TAG BAND FIGURE" a reading
  dummyload_probe_BAND.dat    each probe's P0, N0
  dummyload_LOAD_TAG.dat      each reading's P0, N0 (LOAD whole or dummy, TAG 800 or 640)

This module recomputes every figure from the records and prints, as `name = number` lines:

  band_800, band_640      the picked bands
  f_800_whole_mhz, f_800_dummy_mhz, f_640_whole_mhz, f_640_dummy_mhz
  diff_800_pct, diff_640_pct   100 (f_dummy / f_whole - 1) at those bands (signed)
  err_pct                 the larger |difference| of the two (the row dummy_load)
  drift_pct               the largest change between the two halves of a reading, of the four

A probe is read as one period, from the second to the fourth zero crossing of P0 - N0 (of
either sign) after PROBE_T0, as the deck reads it; a reading as KP periods from the first
rising crossing after HOLD, the halves as its first and last KP/2 periods. It fails (MeasureError, exit
non-zero, no figure) on a missing or garbled file or line; a probe or reading with too few
crossings; probe figures that do not rise with the band code; a pick that is not the nearer of
the first code at or above its target and the code below it by the probes (ties within TIE_PCT
of the target accepted either way); a reading more than PROBE_AGREE_PCT from its band's probe;
or a reading whose halves differ by more than SETTLE_PCT (a ring not settled when read).
"""
import os
import sys

import numpy as np

from . import MeasureError
from .script import run_folder, run_post
from .waveform import crossings, read_columns, read_lines

SEG_FILE = "dummyload_seg.txt"
COLUMNS = ["p0", "n0"]
BANDS = 16
TARGETS = (("800", 800e6), ("640", 640e6))
LOADS = ("whole", "dummy")
PROBE_T0 = 1.5e-9        # a probe is read from its second rising crossing after this
TIE_PCT = 0.1            # picks within this (percent of the target) of a tie pass either way
PROBE_AGREE_PCT = 2.0    # a held reading lies 0.1-0.3 % under its probe (read 2-4 ns in)
SETTLE_PCT = 0.05        # largest change between a reading's two halves


def read_seg(path):
    """{'hold': s, 'kp': int, 'probes': {band: Hz}, 'picks': {tag: band}} from dummyload_seg.txt."""
    out = {"hold": None, "kp": None, "probes": {}, "picks": {}}
    tags = {800e6: "800", 640e6: "640"}

    def line(words):
        if words[0] == "hold" and len(words) == 4 and words[2] == "kp":
            out["hold"], out["kp"] = float(words[1]), int(round(float(words[3])))
        elif words[0] == "probe" and len(words) == 3:
            out["probes"][int(round(float(words[1])))] = float(words[2])
        elif words[0] == "pick" and len(words) == 3:
            tag = tags.get(float(words[1]))
            if tag is None:
                raise ValueError
            out["picks"][tag] = int(round(float(words[2])))
        elif not (words[0] == "read" and len(words) == 5):
            raise ValueError

    read_lines(path, line)
    if out["hold"] is None or not out["kp"] or out["kp"] < 2 or out["kp"] % 2:
        raise MeasureError(f"{path}: no line 'hold H kp K' with an even K of 2 or more")
    if set(out["picks"]) != {tag for tag, _ in TARGETS}:
        raise MeasureError(f"{path}: the picks of both targets are not there")
    for band in list(out["probes"]) + list(out["picks"].values()):
        if not 0 <= band < BANDS:
            raise MeasureError(f"{path}: band {band} is not a code 0..{BANDS - 1}")
    return out


def rising(data):
    return crossings(data["t"], data["p0"] - data["n0"], 0.0, rising=True)


def probe_frequency(data, t0=PROBE_T0):
    """Frequency (Hz) of one period, from the second to the fourth zero crossing of either sign
    after t0 (the deck's own reading of the probe)."""
    d = data["p0"] - data["n0"]
    both = np.sort(np.concatenate([crossings(data["t"], d, 0.0, rising=True),
                                   crossings(data["t"], d, 0.0, rising=False)]))
    both = both[both > t0]
    if both.size < 4:
        raise MeasureError(f"a probe holds {both.size} zero crossings after {t0 * 1e9:.2f} ns, fewer than 4")
    return float(1.0 / (both[3] - both[1]))


def reading(data, hold, kp):
    """(frequency, change between halves in percent): kp periods from the first rising crossing
    after hold; the halves are the first and the last kp/2 periods."""
    up = rising(data)
    up = up[up > hold]
    if up.size < kp + 1:
        raise MeasureError(f"a reading holds {up.size} rising crossings after the hold, "
                           f"fewer than {kp + 1}")
    u = up[:kp + 1]
    half = kp // 2
    f = kp / (u[kp] - u[0])
    f1 = half / (u[half] - u[0])
    f2 = half / (u[kp] - u[half])
    return float(f), float(100.0 * (f2 / f1 - 1.0))


def expected_pick(probes, target):
    """The band the rule keeps from the probe figures {band: Hz}: the first code at or above the
    target and the one below, the nearer of the two; both must have been read (code 15 if none is
    at or above, code 0 if code 0 already is)."""
    bands = sorted(probes)
    above = [b for b in bands if probes[b] >= target]
    if not above:
        if BANDS - 1 not in probes:
            raise MeasureError(f"no probe reads {target / 1e6:.0f} MHz or more, and code 15 was not read")
        return [BANDS - 1]
    hi = above[0]
    if hi == 0:
        return [0]
    if hi - 1 not in probes:
        raise MeasureError(f"code {hi} is the first read at or above {target / 1e6:.0f} MHz, "
                           f"but code {hi - 1} below it was not read")
    lo = hi - 1
    gap = (target - probes[lo]) - (probes[hi] - target)
    if abs(gap) <= TIE_PCT / 100.0 * target:
        return [lo, hi]
    return [lo] if gap < 0 else [hi]


def check_search(seg, probe_freqs):
    """Probe figures rise with the code; each pick is the rule's."""
    bands = sorted(probe_freqs)
    f = [probe_freqs[b] for b in bands]
    for k in range(1, len(bands)):
        if not f[k] > f[k - 1]:
            raise MeasureError(f"band search: band {bands[k]} reads {f[k] / 1e6:.3f} MHz, not above "
                               f"band {bands[k - 1]} ({f[k - 1] / 1e6:.3f} MHz)")
    for tag, target in TARGETS:
        allowed = expected_pick(probe_freqs, target)
        if seg["picks"][tag] not in allowed:
            raise MeasureError(f"band search: the deck kept band {seg['picks'][tag]} for {tag} MHz, "
                               f"the rule keeps {allowed} by the probes")


def figures(readings, picks):
    """The printed figures from {(load, tag): (Hz, drift %)} and {tag: band}."""
    out = {}
    diffs = []
    for tag, _ in TARGETS:
        fw, fd = readings[("whole", tag)][0], readings[("dummy", tag)][0]
        if not (np.isfinite(fw) and np.isfinite(fd) and fw > 0 and fd > 0):
            raise MeasureError(f"the {tag} MHz readings are not positive finite frequencies")
        diff = 100.0 * (fd / fw - 1.0)
        out.update({f"band_{tag}": float(picks[tag]), f"f_{tag}_whole_mhz": fw / 1e6,
                    f"f_{tag}_dummy_mhz": fd / 1e6, f"diff_{tag}_pct": diff})
        diffs.append(abs(diff))
    out["err_pct"] = max(diffs)
    out["drift_pct"] = max(abs(v[1]) for v in readings.values())
    return out


def measure(folder):
    seg = read_seg(os.path.join(folder, SEG_FILE))
    probe_freqs = {}
    for band in sorted(seg["probes"]):
        data = read_columns(os.path.join(folder, f"dummyload_probe_{band}.dat"), COLUMNS)
        probe_freqs[band] = probe_frequency(data)
        print(f"dummyload: probe of band {band:2d}: {probe_freqs[band] / 1e6:9.3f} MHz")
    check_search(seg, probe_freqs)
    readings = {}
    for load in LOADS:
        for tag, _ in TARGETS:
            data = read_columns(os.path.join(folder, f"dummyload_{load}_{tag}.dat"), COLUMNS)
            f, drift = reading(data, seg["hold"], seg["kp"])
            band = seg["picks"][tag]
            print(f"dummyload: {load} buffers, band {band} (nearest {tag} MHz): {f / 1e6:9.4f} MHz, "
                  f"halves {drift:+.4f} % apart")
            if abs(drift) > SETTLE_PCT:
                raise MeasureError(f"the {load} reading at band {band} is not settled: its halves "
                                   f"differ by {drift:+.4f} % (at most {SETTLE_PCT} %)")
            if abs(100.0 * (f / probe_freqs[band] - 1.0)) > PROBE_AGREE_PCT:
                raise MeasureError(f"the {load} reading at band {band} ({f / 1e6:.3f} MHz) is more than "
                                   f"{PROBE_AGREE_PCT} % from its probe ({probe_freqs[band] / 1e6:.3f} MHz)")
            readings[(load, tag)] = (f, drift)
    return figures(readings, seg["picks"])


def main():
    return run_post("dummyload", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
