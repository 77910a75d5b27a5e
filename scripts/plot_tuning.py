#!/usr/bin/env python3
"""Draw the tuning curves of every tuning run found under a folder (one panel per run).

Usage: plot_tuning.py RUNS_FOLDER OUT.png [SOURCE]
RUNS_FOLDER is signoff's folder of the tuning bench (build/signoff/<run>/spec/tuning); each
run folder in it holds the tuning.dat that benches/tuning.py wrote (each band's two ends).
SOURCE names the run and view in the title (default: "tuning bench").
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ugari_meas import MeasureError, tuning  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    files = sorted(glob.glob(os.path.join(argv[0], "*", "tuning.dat")))
    if not files:
        print(f"plot_tuning: error: no */tuning.dat under {argv[0]}", file=sys.stderr)
        return 1
    n = len(files)
    cols = min(n, 3)
    rows = (n + cols - 1) // cols
    fig, axes = plt.subplots(rows, cols, figsize=(4.2 * cols, 3.2 * rows), squeeze=False, sharey=True)
    for ax, path in zip(axes.flat, files):
        try:
            bands = tuning.read(path)
        except MeasureError as error:
            print(f"plot_tuning: error: {error}", file=sys.stderr)
            return 1
        for band, (v, f) in sorted(bands.items()):
            ax.plot(v, f, lw=1, color=plt.cm.viridis(band / max(1, max(bands))))
        ax.axhspan(640, 800, color="0.85", zorder=0)
        ax.set_title(os.path.basename(os.path.dirname(path)), fontsize=9)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    for ax in axes[:, 0]:
        ax.set_ylabel("ring frequency (MHz)")
    for ax in list(axes.flat)[n:]:
        ax.axis("off")
    source = argv[2] if len(argv) == 3 else "tuning bench"
    fig.suptitle(f"Ugari ring tuning, every band ({source}); grey: 640-800 MHz", fontsize=10)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
