"""The start-up sequence's timing, read from a run of the behavioural model with the logic.

The model bench's logic runs (model/ugari_model.sp through model/model_run.py, the logic
co-simulated in d_cosim) write the logic's outputs against time with the deck's `wrdata` line:
EN, LFPRE, CPEN, INJ, LOCKED at 0 / 1 (the d_cosim outputs' bridges), the band bits B0..B3 and
the trim bits MT0..MT6 at 0 / VDD. Each run holds a cold start from reset and, later, a standby
and its wake-up. This module reads such a file and gives the times at which the sequence moved
on:

    en_on        EN rises (the sequencer leaves reset)
    preset_on    LF_PRE rises (VCTRL preset, the band search begins)
    search_end   LF_PRE falls (the band search has chosen)
    cp_on        CP_EN rises (the replica loop is closed)
    trim_first   the first change of the main ring's trim code after cp_on
    trim_last    its last change before INJ_EN rises (the trim search's end)
    inj_on       INJ_EN rises
    locked       `locked` rises
    sb_on        EN falls after `locked` (standby)
    wake         EN rises again
    cp_wake      CP_EN rises after the wake
    inj_wake     INJ_EN rises after the wake
    locked_wake  `locked` rises after the wake

with the band code at cp_on and the trim code at inj_on. The column names come from the deck's
own `wrdata` line, so that the reader follows the deck. A file that lacks a column, a run in
which EN, LF_PRE, CP_EN, INJ_EN or `locked` never rises, or an event out of order, raises
MeasureError: a sequence that can't be read is never given a time.

    python3 -m ugari_meas.startup RUN.out.dat [--deck model/ugari_model.sp]

prints one `startup: EVENT at T us` line an event (no ` = `: these are not sign-off figures).
"""
import argparse
import os
import re
import sys

import numpy as np

from . import MeasureError
from .waveform import read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "model", "ugari_model.sp")
NEEDED = ["EN", "LFPRE", "CPEN", "INJ", "LOCKED"] + [f"B{k}" for k in range(4)] + [f"MT{k}" for k in range(7)]


def deck_columns(deck=DECK):
    """The vector names of the deck's `wrdata model.dat v(A) v(B) ...` line, upper case."""
    if not os.path.isfile(deck):
        raise MeasureError(f"{deck}: no such file")
    lines = [line for line in open(deck) if re.match(r"\s*wrdata\s+model\.dat\s", line, re.I)]
    if len(lines) != 1:
        raise MeasureError(f"{deck}: {len(lines)} lines 'wrdata model.dat ...', expected one")
    names = re.findall(r"v\((\w+)\)", lines[0], re.I)
    if not names:
        raise MeasureError(f"{deck}: its wrdata line names no v(...) vector")
    return [name.upper() for name in names]


def _edges(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    return t[idx + 1]


def _first(times, after, what):
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"{what}: not found after {after * 1e6:.3f} us")
    return float(later[0])


def _code(data, prefix, bits, at, level):
    """The binary code of bits prefix0..prefix{bits-1} (LSB first) at time `at`."""
    k = int(np.searchsorted(data["t"], at, side="right")) - 1
    k = max(0, min(k, data["t"].size - 1))
    return sum(1 << b for b in range(bits) if data[f"{prefix}{b}"][k] > level)


def events(data, vdd=None):
    """The events of the sequence (seconds) and the codes, from columns as read_columns
    gives them (t and the NEEDED names)."""
    for name in ["t"] + NEEDED:
        if name not in data:
            raise MeasureError(f"startup: no column {name}")
    t = np.asarray(data["t"], dtype=float)
    if t.size < 2:
        raise MeasureError("startup: fewer than two time points")
    bits_high = max(float(np.max(data[f"B{k}"])) for k in range(4))
    bits_high = max(bits_high, max(float(np.max(data[f"MT{k}"])) for k in range(7)))
    level_bits = 0.5 * (vdd if vdd is not None else bits_high)
    if not level_bits > 0:
        raise MeasureError("startup: the band and trim bits never rise, and no VDD was given")
    edge = {}
    for name in ("EN", "LFPRE", "CPEN", "INJ", "LOCKED"):
        v = np.asarray(data[name], dtype=float)
        edge[name, True] = _edges(t, v, 0.5, True)
        edge[name, False] = _edges(t, v, 0.5, False)
    out = {}
    out["en_on"] = _first(edge["EN", True], -1.0, "EN rising")
    out["preset_on"] = _first(edge["LFPRE", True], out["en_on"] - 1e-12, "LF_PRE rising after EN")
    out["search_end"] = _first(edge["LFPRE", False], out["preset_on"], "LF_PRE falling")
    out["cp_on"] = _first(edge["CPEN", True], out["preset_on"], "CP_EN rising after the preset")
    out["inj_on"] = _first(edge["INJ", True], out["cp_on"], "INJ_EN rising after CP_EN")
    out["locked"] = _first(edge["LOCKED", True], out["cp_on"], "locked rising after CP_EN")
    trim_changes = np.unique(np.concatenate([
        t[1:][(np.asarray(data[f"MT{k}"])[1:] > level_bits) != (np.asarray(data[f"MT{k}"])[:-1] > level_bits)]
        for k in range(7)]))
    during = trim_changes[(trim_changes > out["cp_on"]) & (trim_changes <= out["inj_on"])]
    if during.size:
        out["trim_first"], out["trim_last"] = float(during[0]), float(during[-1])
    out["band"] = _code(data, "B", 4, out["cp_on"], level_bits)
    out["trim_code"] = _code(data, "MT", 7, out["inj_on"], level_bits)
    falls = edge["EN", False][edge["EN", False] > out["locked"]]
    if falls.size:
        out["sb_on"] = float(falls[0])
        out["wake"] = _first(edge["EN", True], out["sb_on"], "EN rising after standby")
        out["cp_wake"] = _first(edge["CPEN", True], out["wake"] - 1e-12, "CP_EN rising after the wake")
        out["inj_wake"] = _first(edge["INJ", True], out["wake"] - 1e-12, "INJ_EN rising after the wake")
        out["locked_wake"] = _first(edge["LOCKED", True], out["wake"] - 1e-12, "locked rising after the wake")
    order = ["en_on", "preset_on", "search_end", "inj_on"]
    for a, b in zip(order, order[1:]):
        if not out[a] <= out[b]:
            raise MeasureError(f"startup: {a} at {out[a] * 1e6:.3f} us comes after {b} at {out[b] * 1e6:.3f} us")
    return out


def read(path, deck=DECK, vdd=None):
    return events(read_columns(path, deck_columns(deck)), vdd)


LABELS = [
    ("en_on", "EN rises"), ("preset_on", "LF_PRE rises: preset, band search"),
    ("search_end", "LF_PRE falls: band chosen"), ("cp_on", "CP_EN rises: replica loop closed"),
    ("trim_first", "the main ring's trim: first code change"),
    ("trim_last", "the main ring's trim: last code change"), ("inj_on", "INJ_EN rises"),
    ("locked", "locked rises"), ("sb_on", "EN falls: standby"), ("wake", "EN rises: wake-up"),
    ("cp_wake", "CP_EN rises after the wake"), ("inj_wake", "INJ_EN rises after the wake"),
    ("locked_wake", "locked rises after the wake"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", help="a model logic run's wrdata file (NAME.out.dat)")
    parser.add_argument("--deck", default=DECK, help="the model deck whose wrdata line names the columns")
    parser.add_argument("--vdd", type=float, default=None, help="the bits' high level (default: the highest seen)")
    args = parser.parse_args(argv)
    try:
        ev = read(args.data, args.deck, args.vdd)
    except MeasureError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    for key, label in LABELS:
        if key in ev:
            print(f"startup: {label} at {ev[key] * 1e6:.3f} us")
    print(f"startup: band {ev['band']} at CP_EN, the main ring's trim code {ev['trim_code']} at INJ_EN")
    return 0


if __name__ == "__main__":
    sys.exit(main())
