"""The ring's frequency under the dummy tap load against whole buffers (post script of the
bench `dummyload`).

The deck benches/dummyload.sp runs one ring twice with one band-code count-down (band 15
until 40 ns, then 14..0, 12 ns a code): its taps 1-3 loaded by whole ugari_buf
(dummyload_a.dat) and by ugari_bufdum (dummyload_b.dat), tap 0's P0 and N0 in each. This
module reads both and prints, as `name = number` lines:

  band_800, band_640      the bands nearest 800 and 640 MHz by the whole buffers' figures
  f_800_whole_mhz, f_800_dummy_mhz, f_640_whole_mhz, f_640_dummy_mhz
  diff_800_pct, diff_640_pct   100 (f_dummy / f_whole - 1) at those bands (signed)
  err_pct                 the larger |difference| of those two bands (the row dummy_load)
  err_all_pct             the largest |difference| over every band that both runs read

Each band is read over the last READ_NS of its segment (band 15 over 20-40 ns), from the
rising zero crossings of P0 - N0 (ugari_meas.presets.segment_frequency). A missing or garbled
file, a band 15 that reads no period in either run, or a chosen band that reads none in
either raises MeasureError, and the script exits non-zero with no figure.
"""
import os
import sys

import numpy as np

from . import MeasureError, print_figures
from .presets import choose_band, segment_frequency
from .waveform import read_columns

FILES = ("dummyload_a.dat", "dummyload_b.dat")   # whole buffers, dummies
COLUMNS = ["p0", "n0"]
BANDS = 16
START_NS = 40.0          # band 15 until then, then one code each SEG_NS
SEG_NS = 12.0             # a code's hold: with 6 ns the ring still fell by 1-2 % a period at
                         # the end of a band step at ff_n40C_1v89 (the segmented trim's gate
                         # area on VBNR), and the two decks' windows read 0.52 % apart
READ_NS = 4.5
FIRST_READ_NS = (20.0, 40.0)
TARGETS_HZ = {"800": 800e6, "640": 640e6}


def windows():
    """{band: (t0, t1) seconds}: the window each band is read over."""
    out = {BANDS - 1: (FIRST_READ_NS[0] * 1e-9, FIRST_READ_NS[1] * 1e-9)}
    for band in range(BANDS - 1):
        end = START_NS + (BANDS - 1 - band) * SEG_NS
        out[band] = ((end - READ_NS) * 1e-9, end * 1e-9)
    return out


def band_frequencies(data):
    """Frequency (Hz) of each band 0..15 in one run's record (0 where a band reads no period)."""
    d = data["p0"] - data["n0"]
    return np.array([segment_frequency(data["t"], d, *windows()[b]) for b in range(BANDS)])


def figures(f_whole, f_dummy):
    """The printed figures from the two runs' band frequencies (Hz, indexed by band)."""
    f_whole = np.asarray(f_whole, dtype=float)
    f_dummy = np.asarray(f_dummy, dtype=float)
    if f_whole.shape != (BANDS,) or f_dummy.shape != (BANDS,):
        raise MeasureError(f"expected {BANDS} band frequencies in each run")
    if not (np.all(np.isfinite(f_whole)) and np.all(np.isfinite(f_dummy))):
        raise MeasureError("a band frequency is not finite")
    for name, f in (("whole buffers", f_whole), ("dummies", f_dummy)):
        if not f[BANDS - 1] > 0:
            raise MeasureError(f"band 15 reads no period with the {name}: the ring is not running")
    out = {}
    diffs = []
    for tag, target in TARGETS_HZ.items():
        band = choose_band(f_whole, target)
        if not (f_whole[band] > 0 and f_dummy[band] > 0):
            raise MeasureError(f"band {band} (nearest {tag} MHz) reads no period in one of the runs")
        diff = 100.0 * (f_dummy[band] / f_whole[band] - 1.0)
        out.update({f"band_{tag}": float(band), f"f_{tag}_whole_mhz": f_whole[band] / 1e6,
                    f"f_{tag}_dummy_mhz": f_dummy[band] / 1e6, f"diff_{tag}_pct": diff})
        diffs.append(abs(diff))
    both = (f_whole > 0) & (f_dummy > 0)
    out["err_pct"] = max(diffs)
    out["err_all_pct"] = float(np.max(np.abs(100.0 * (f_dummy[both] / f_whole[both] - 1.0))))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        runs = [band_frequencies(read_columns(os.path.join(folder, name), COLUMNS)) for name in FILES]
        for band in range(BANDS - 1, -1, -1):
            print(f"dummyload: band {band:2d}: whole buffers {runs[0][band] / 1e6:9.3f} MHz, "
                  f"dummies {runs[1][band] / 1e6:9.3f} MHz")
        values = figures(*runs)
    except MeasureError as error:
        print(f"dummyload: error: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
