#!/usr/bin/env python3
"""The reference spur of the worst mismatch sample: the ranking bench and its two helpers.

The loop bench (benches/loop.py) runs the nominal devices at each corner. Its reference spur
grows with the main ring's free-running offset from the replica: with injection the pulses
correct, once a reference cycle, the phase that the main ring has drifted over the eight output
cycles since the last one. The worst mismatch sample is the one whose main ring sits farthest
from the replica in frequency, at the same VCTRL and band with injection off, in the draw of
the loop bench's own deck (a sample's draw follows the order of the devices in the deck, so a
sample of another bench's deck is another circuit), with the trim code that deck holds: the
line `.param mtrim=...` of benches/loop.sp, which benches/loop.py never rewrites, so that in
the loop run the main ring keeps that code in every sample (no calibration runs there).

Subcommands:

  rank       command of the signoff bench `spur_rank` (benches/spur.toml), one run a corner and
             sample: benches/model.py's tuning points (the band nearest 800 MHz at mid-range
             VCTRL, then the VCTRL for 800 MHz in that band), exactly as the loop bench presets
             itself, then one open-loop run of ugari_core in the loop run's own deck
             (benches/loop.py's loop_deck with its per-block supply split, REF held low, CP_EN
             and INJ_EN low, both rings free-running at that band and VCTRL, OPEN_NS long), and
             both rings' frequencies over its last READ_NS. Prints main_vs_replica_pct
             (100 (f_main / f_replica - 1)), the same over the READ_NS before (the drift
             check), the trim code, the presets and the CPU minutes.
  pick DIR.. the rank runs' folders (signoff sim --out DIR, one a draw): prints the ranking of
             every sample by |main_vs_replica_pct| and, on stdout's last line, the --seed of
             the draw that holds the worst sample. signoff's sample j of --seed S has the seed
             S * 10000 + j + 1 and a row needs two samples or more, so one sample can only be
             run with its draw's partner: the ranking is drawn as pairs (--seed 0..4, samples
             1-2 of each), so that the worst sample's closed-loop run costs two loop runs.
  summary LOOP DIR..
             the loop run's folder (signoff sim of the bench loop at that --seed) and the rank
             folders: each sample's ref_spur_dbc and other loop figures, beside its offset.

Every reading that can't be made raises (MeasureError) and the command exits non-zero.
"""
import csv
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import loop as loop_figures, presets, spice  # noqa: E402

RANK_ROW = "spur_rank_offset"          # benches/spur.toml's row on spur_rank.main_vs_replica_pct
SPUR_ROW = "ref_spur_worst_sample"     # its row on loop.ref_spur_dbc
# The open-loop run: the loop bench's own open-loop length (benches/loop.py PRE_NS), read over
# its last 12 ns (about 9.6 output cycles), and over the 12 ns before for the drift check (both
# rings start from the same kick and creep alike through their start-up, so their ratio settles
# sooner than either frequency).
OPEN_NS = 80.0
READ_NS = 12.0
SEED_STRIDE = 10000                    # signoff: sample j of --seed S has seed S * 10000 + j + 1
# loop figures the summary prints beside ref_spur_dbc (benches/loop.py's names)
LOOP_FIGURES = ("ref_spur_dbc", "main_wander_deg", "replica_wander_deg", "main_edge_pp_deg",
                "power_mw", "main_lock_us", "replica_lock_us", "step_err_pct",
                "replica_step_err_pct", "band_preset", "vctrl_preset_v", "f_open_loop_mhz",
                "inj_low_pct", "inj_high_pct", "cpu_minutes")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"spur: error: ${name} is not set (run this through signoff)")
    return value


def load(name):
    """A sibling bench script as a module (benches/NAME.py)."""
    import importlib.util
    path = os.path.join(ROOT, "benches", f"{name}.py")
    spec = importlib.util.spec_from_file_location(f"ugari_bench_{name}_for_spur", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trim_code(deck_text):
    """The main ring's trim code of the loop deck: its one line `.param mtrim=N`."""
    found = re.findall(r"(?m)^\.param mtrim=(\S+)\s*$", deck_text)
    if len(found) != 1:
        raise MeasureError(f"the loop deck holds {len(found)} lines '.param mtrim=...', expected one")
    try:
        code = int(found[0])
    except ValueError:
        raise MeasureError(f"the loop deck's trim code {found[0]!r} is not a whole number") from None
    if not 0 <= code < 128:
        raise MeasureError(f"the loop deck's trim code {code} is outside the seven bits")
    return code


def ring_offset(t, replica, main, t0, t1):
    """(f_replica, f_main, 100 (f_main / f_replica - 1)) of the two rings' differential taps
    (Hz, Hz, %) over [t0, t1]."""
    f_rep = presets.segment_frequency(t, replica, t0, t1)
    f_main = presets.segment_frequency(t, main, t0, t1)
    for name, f in (("replica", f_rep), ("main", f_main)):
        if not (f > 0 and math.isfinite(f)):
            raise MeasureError(f"the {name} ring did not oscillate in [{t0:.4g}, {t1:.4g}] s")
    return f_rep, f_main, 100.0 * (f_main / f_rep - 1.0)


def rank():
    """The bench spur_rank's run (module docstring)."""
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    # no yield_priority(): this bench never runs beside the loop bench's chain (the
    # configuration runs its two benches one after the other)
    start = time.monotonic()
    loop = load("loop")
    model = loop.load_model()
    code = trim_code(open(os.path.join(ROOT, "benches", "loop.sp")).read())
    try:
        tun = model.tuning(folder, corner, vdd, header, netlist, with_640=False)
        model.print_bands(tun, vdd)
        band, vctrl = tun["band"], tun["vctrl"]
        text, blocks = loop.loop_deck(corner, vdd, header, netlist, band, vctrl, {
            "tdel_ref": "1", "t_cp": "1", "t_inj": "1", "tstop": f"{OPEN_NS}n"}, split=folder)
        run = loop.ngspice(folder, "open_rings", text,
                           {"loop.dat": loop_figures.COLUMNS, "ring.dat": loop.RING_COLUMNS, "power.dat": blocks})
        ring = run["ring.dat"]
        rep_d, main_d = ring["rp0"] - ring["rn0"], ring["mp0"] - ring["mn0"]
        t1 = OPEN_NS * 1e-9
        f_rep, f_main, pct = ring_offset(ring["t"], rep_d, main_d, t1 - READ_NS * 1e-9, t1)
        _, _, pct_early = ring_offset(ring["t"], rep_d, main_d, t1 - 2 * READ_NS * 1e-9, t1 - READ_NS * 1e-9)
    except MeasureError as error:
        print(f"spur: error: {error}", file=sys.stderr)
        return 1
    for name, value in {
        "band_preset": float(band), "vctrl_search_v": vctrl, "kvco_mhz_per_v": tun["kvco"] / 1e6,
        "main_trim_code": float(code), "f_replica_mhz": f_rep / 1e6, "f_main_mhz": f_main / 1e6,
        "main_vs_replica_pct": pct, "main_vs_replica_abs_pct": abs(pct),
        "main_vs_replica_drift_pct": pct - pct_early,
        "sim_minutes": (time.monotonic() - start) / 60.0, "cpu_minutes": spice.cpu_minutes(),
    }.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


# --- reading the runs' folders -----------------------------------------------------------

def read_values(out, row, required=True):
    """{seed: value} of one row from a signoff sim folder's spec/values.csv ('where' is
    'CORNER sample SEED' for a mismatch sample); with required, a row with no value fails."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is not there: that run did not end")
    found = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no columns row, where, value")
        for line in reader:
            if line["row"] != row:
                continue
            m = re.fullmatch(r"\S+ sample (\d+)", line["where"].strip())
            if not m:
                raise MeasureError(f"{path}: row {row} at {line['where']!r} is not a mismatch sample")
            try:
                value = float(line["value"])
            except ValueError:
                raise MeasureError(f"{path}: row {row}, {line['where']}: {line['value']!r} is no number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: row {row}, {line['where']}: {value}")
            seed = int(m.group(1))
            if seed in found:
                raise MeasureError(f"{path}: row {row} holds seed {seed} twice")
            found[seed] = value
    if required and not found:
        raise MeasureError(f"{path} holds no value of row {row}")
    return found


def draw_of(seed):
    """(--seed S, sample index j) of signoff's sample seed S * 10000 + j + 1."""
    if int(seed) != seed or seed < 1:
        raise MeasureError(f"{seed!r} is not a sample's seed")
    return (seed - 1) // SEED_STRIDE, (seed - 1) % SEED_STRIDE


def worst(offsets):
    """(seed, offset %) of the sample farthest from its replica (the largest |offset|), from
    {seed: offset %}; an exact tie of magnitudes fails rather than choose at random."""
    if not offsets:
        raise MeasureError("no sample to rank")
    for seed, value in offsets.items():
        if not math.isfinite(value):
            raise MeasureError(f"sample {seed}'s offset is {value}")
    order = sorted(offsets.items(), key=lambda kv: abs(kv[1]), reverse=True)
    if len(order) > 1 and abs(order[0][1]) == abs(order[1][1]):
        raise MeasureError(f"samples {order[0][0]} and {order[1][0]} lie equally far from their replicas")
    return order[0]


def ranking(folders):
    """{seed: offset %} over every rank folder, each seed once."""
    offsets = {}
    for out in folders:
        for seed, value in read_values(out, RANK_ROW).items():
            if seed in offsets:
                raise MeasureError(f"seed {seed} stands in two rank folders")
            offsets[seed] = value
    return offsets


def pick(folders):
    offsets = ranking(folders)
    seed, value = worst(offsets)
    for s, v in sorted(offsets.items(), key=lambda kv: abs(kv[1]), reverse=True):
        draw, j = draw_of(s)
        print(f"spur: sample seed {s:6d} (--seed {draw}, sample {j + 1}): main ring {v:+.4f} % from the replica"
              + ("  <- worst" if s == seed else ""), file=sys.stderr)
    draw, _ = draw_of(seed)
    print(draw)
    return 0


def log_figures(path, names):
    """The last value printed as `name = number` for each of names in a command's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is not there")
    found = {}
    for line in open(path, errors="replace"):
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {m.group(1)} = {m.group(2)!r} is no number") from None
    return found


def sample_runs(loop_out):
    """{seed: run folder} of the loop bench's sample runs in a signoff sim folder."""
    base = os.path.join(loop_out, "spec", "loop")
    if not os.path.isdir(base):
        raise MeasureError(f"{base} is not there: the loop run did not start")
    runs = {}
    for name in os.listdir(base):
        m = re.fullmatch(r".+_sample_(\d+)", name)
        if m:
            runs[int(m.group(1))] = os.path.join(base, name)
    if not runs:
        raise MeasureError(f"{base} holds no mismatch sample's run")
    return runs


def failure_of(log_path):
    """The last error line of a command's log, or a words line saying there is none."""
    if not os.path.isfile(log_path):
        return f"no log {log_path}"
    lines = [line.strip() for line in open(log_path, errors="replace") if "error" in line.lower()]
    return lines[-1] if lines else f"no error line in {log_path}"


def summary(loop_out, folders):
    """Each loop sample's offset, spur and other figures; fails (1) where the worst sample has
    no spur (its run failed: its error line is printed)."""
    offsets = ranking(folders)
    seed, _ = worst(offsets)
    runs = sample_runs(loop_out)
    if seed not in runs:
        raise MeasureError(f"the loop run {loop_out} did not run the worst sample (seed {seed}); "
                           f"it ran seeds {sorted(runs)}")
    # a run that failed leaves no value of the row (its error line is printed below)
    spurs = read_values(loop_out, SPUR_ROW, required=False)
    ok = True
    for s in sorted(runs):
        if s not in offsets:
            raise MeasureError(f"the loop run's sample seed {s} was not ranked")
        log = os.path.join(runs[s], "command.log")
        figures = log_figures(log, LOOP_FIGURES) if os.path.isfile(log) else {}
        tag = "worst" if s == seed else "its draw's partner"
        if s in spurs:
            result = f"ref_spur_dbc {spurs[s]:.2f} (row {SPUR_ROW}, max -30)"
        else:
            result = f"no ref_spur_dbc: {failure_of(log)}"
            ok = ok and s != seed
        print(f"sample seed {s} ({tag}): main ring {offsets[s]:+.4f} % from the replica, {result}")
        if figures:
            print("  " + ", ".join(f"{k} {figures[k]:.4g}" for k in LOOP_FIGURES if k in figures))
    return 0 if ok else 1


def main(argv):
    if len(argv) < 1 or argv[0] not in ("rank", "pick", "summary"):
        print("usage: benches/spur.py rank | pick RANK_DIR... | summary LOOP_DIR RANK_DIR...", file=sys.stderr)
        return 2
    try:
        if argv[0] == "rank":
            return rank()
        if argv[0] == "pick":
            if len(argv) < 2:
                raise MeasureError("pick needs the rank runs' folders")
            return pick(argv[1:])
        if len(argv) < 3:
            raise MeasureError("summary needs the loop run's folder and the rank runs' folders")
        return summary(argv[1], argv[2:])
    except MeasureError as error:
        print(f"spur: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
