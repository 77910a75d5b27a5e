#!/usr/bin/env python3
"""Draw the phase noise at the I output by source from the jitter bench's phase_noise.dat
(benches/jitter.py, model/noise_budget.py): L(f) in dBc/Hz from 1 kHz to 100 MHz, each source
and the total, the integration band shaded.

Usage: python3 scripts/plot_phase_noise.py DATA PNG [TITLE]
e.g.   python3 scripts/plot_phase_noise.py build/signoff/NAME/spec/jitter/tt_025C_1v80/phase_noise.dat \
           docs/img/phase_noise.png "signoff sim of the jitter bench at tt_025C_1v80 on commit abc1234"
The picture says that it was drawn by this script, from which run, and that it is an estimate.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import noise_budget as nb  # noqa: E402

LABELS = {"ring_thermal": "ring thermal", "ring_flicker": "ring flicker", "ring_sinks": "ring sinks",
          "bias_cell": "bias cell (VBNR)", "charge_pump": "charge pump", "filter_resistor": "filter resistor",
          "reference": "reference x 8 (assumed REF)", "total": "total"}


def main(argv):
    if len(argv) not in (2, 3):
        print("plot_phase_noise: error: usage: plot_phase_noise.py DATA PNG [TITLE]", file=sys.stderr)
        return 2
    try:
        f, spectra = nb.read_spectra(argv[0])
    except nb.BudgetError as error:
        print(f"plot_phase_noise: error: {error}", file=sys.stderr)
        return 1
    missing = [k for k in LABELS if k not in spectra]
    if missing:
        print(f"plot_phase_noise: error: {argv[0]} has no column {', '.join(missing)}", file=sys.stderr)
        return 1
    rms = {k: nb.jitter_ps(f, 2 * 10 ** (spectra[k] / 10)) for k in LABELS}
    fig, ax = plt.subplots(figsize=(8, 5.2))
    for k, label in LABELS.items():
        ax.semilogx(f, spectra[k], lw=2.4 if k == "total" else 1.3,
                    color="k" if k == "total" else None, label=f"{label}: {rms[k]:.2f} ps")
    ax.axvspan(nb.F_INT[0], nb.F_INT[1], color="0.93", zorder=0)
    ax.set_xlabel("offset from the 800 MHz carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(-200, min(spectra["total"].min() - 40, -120)), spectra["total"].max() + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left", title="rms jitter, 10 kHz to 40 MHz (shaded)",
              title_fontsize=8)
    title = argv[2] if len(argv) == 3 else os.path.basename(argv[0])
    ax.set_title("Ugari I output phase noise by source: an estimate from .noise and the ISF\n"
                 f"{title} (schematic)", fontsize=9)
    fig.text(0.99, 0.01, "drawn by scripts/plot_phase_noise.py", ha="right", fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(argv[1], dpi=110, metadata={"Software": "scripts/plot_phase_noise.py",
                                            "Description": f"generated from {title}"})
    print(f"plot_phase_noise: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
