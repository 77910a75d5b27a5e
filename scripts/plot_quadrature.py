#!/usr/bin/env python3
"""The quadrature trim's steps, from runs of the bench `quadrature` (a PNG).

    python3 scripts/plot_quadrature.py OUT.png TITLE RUN [RUN ...]

Each RUN is a run folder of the bench (build/signoff/NAME/spec/quadrature/CORNER), whose
command.log holds one line a trim code that the integrator held:

    quadrature: code C over T0 to T1 ns (N REF periods, M rising edges): e R deg rising,
    F deg falling, IB/QB B deg, drift D deg, DP - DN V mV

(the first the untrimmed code 16, the last the code the search ends on). The plot gives, for
each run, the code in each step and the I/Q error of that step from the rising edges of I and
Q, from their falling edges and from the rising edges of IB and QB, against the limit of 3
degrees. A run whose log holds no such line, or a line that can't be read, fails (exit 1): a
picture is never drawn from part of a record.
"""
import os
import re
import sys

LINE = re.compile(
    r"^quadrature: code\s+(\d+) over\s+([-\d.]+) to\s+([-\d.]+) ns \((\d+) REF periods, (\d+) rising edges\): "
    r"e ([-+\d.]+) deg rising, ([-+\d.]+) deg falling, IB/QB ([-+\d.]+) deg, drift ([-+\d.]+) deg, "
    r"DP - DN ([-+\d.]+) mV$")
LIMIT_DEG = 3.0


class PlotError(Exception):
    pass


def read_steps(path):
    """[(code, t0_ns, t1_ns, rise_deg, fall_deg, ibqb_deg, dpdn_mv), ...] from a command.log."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    steps = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            line = line.rstrip("\n")
            if not line.startswith("quadrature: code"):
                continue
            m = LINE.match(line)
            if m is None:
                raise PlotError(f"{path}:{number}: a step's line not read: {line[:80]!r}")
            g = m.groups()
            steps.append((int(g[0]), float(g[1]), float(g[2]), float(g[5]), float(g[6]),
                          float(g[7]), float(g[9])))
    if not steps:
        raise PlotError(f"{path}: no step of the trim search")
    if steps[0][0] != 16:
        raise PlotError(f"{path}: the first step's code is {steps[0][0]}, not the untrimmed 16")
    return steps


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out, title, runs = argv[1], argv[2], argv[3:]
    try:
        data = [(run, read_steps(os.path.join(run, "command.log"))) for run in runs]
    except PlotError as error:
        print(f"plot_quadrature: error: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_code, ax_err) = plt.subplots(2, 1, figsize=(7.5, 6.0), sharex=True)
    for run, steps in data:
        name = os.path.basename(os.path.normpath(run))
        k = list(range(len(steps)))
        ax_code.step(k, [s[0] for s in steps], where="mid", marker="o", label=name)
        line, = ax_err.plot(k, [s[3] for s in steps], marker="o", label=f"{name}: I/Q rising")
        ax_err.plot(k, [s[4] for s in steps], marker="s", linestyle="--", color=line.get_color(),
                    label=f"{name}: I/Q falling")
        ax_err.plot(k, [s[5] for s in steps], marker="^", linestyle=":", color=line.get_color(),
                    label=f"{name}: IB/QB rising")
    ax_code.set_ylabel("Q trim code")
    ax_code.set_ylim(-1, 32)
    ax_code.grid(True, alpha=0.3)
    ax_code.legend(fontsize=7)
    for y in (-LIMIT_DEG, LIMIT_DEG):
        ax_err.axhline(y, color="k", linewidth=0.8, linestyle="-.")
    ax_err.axhline(0, color="k", linewidth=0.5)
    ax_err.set_ylabel("I/Q error, Q's lag less 90 (deg)")
    ax_err.set_xlabel("step of the search (0: untrimmed, code 16; last: the code it ends on)")
    ax_err.grid(True, alpha=0.3)
    ax_err.legend(fontsize=6, ncol=2)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
