#!/usr/bin/env python3
"""Command of the signoff bench `loop`: ugari_core locking at 800 MHz from preset codes.

It writes the run decks in $SIGNOFF_DIR from the kit header ($SIGNOFF_HEADER), the leaf cells
($SIGNOFF_NETLIST), the SPICE levels in spice/ and benches/loop.sp, with the corner's preset
band and VCTRL, runs ngspice on one thread, and prints the figures of ugari_meas.loop, the
starting phase errors and the run's minutes. Exits non-zero when ngspice or a measure fails.

Two runs, both of the same deck:
1. open loop, REF held low, PRE_NS long: the rings and the divider run freely at the preset,
   and the FB rising edges are read off;
2. the bench itself: REF's edges placed on a free-running FB edge, so that the replica, with
   VCTRL preset at its lock value, starts near its locked phase (it still takes about 0.45 us
   to settle after a VCTRL dip when the loop closes, failure note 65). FB and REF run at
   nearly the same rate until the loop closes at t_cp, 3 ns before that edge, and nothing
   of REF reaches the rings before then. The main ring starts with the kick sign of PRESETS, away from its injection-locked phase when injection is enabled at
   t_inj, and the injection pulls it in. The run prints both starting errors. The aim is 90
   output degrees or more on the main ring; with two lock points half a period apart it
   starts at most 90 degrees from the one it locks to, and the present kick gives 24-35
   degrees (failure note 66).

Presets (PRESETS below): the band that holds 800 MHz at that corner on the tuning bench, and
VCTRL at its lock value (from earlier loop runs at tt and ss, from the tuning bench at ff);
they stand in for the band search of the logic, which is not built yet.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import loop  # noqa: E402
from ugari_meas.waveform import crossings, read_columns  # noqa: E402

# corner: (band code, VCTRL in volts, sign of the main ring's kick against the replica's).
# Band: the band that holds 800 MHz nearest the middle of the control range on the tuning
# bench at that corner. VCTRL: the locked loop's mean VCTRL over the hold window of an earlier
# loop run at tt and ss (0.811 V, 0.804 V), and the tuning bench's 800 MHz point at ff, -40 C
# (0.94 V); the run prints vctrl_hold_v, to be compared with it. Kick: the sign of the main
# ring's start against the replica's (+1 and -1 both gave 35 degrees at tt, failure note 66).
PRESETS = {
    "tt_025C_1v80": (2, 0.811, 1),
    "ss_105C_1v71": (5, 0.804, 1),
    "ff_n40C_1v89": (0, 0.94, 1),
}
LEVELS = ["ugari_ring.spice", "ugari_rings.spice", "ugari_core.spice"]
PRE_NS = 70.0            # length of the open-loop first run
FB_AFTER_NS = 50.0       # the FB edge that REF is placed against comes after this time
REPLICA_START_NS = 0.0   # REF on that FB edge: the replica starts near its locked phase
CLOSE_BEFORE_NS = 3.0    # the loop closes this long before that FB edge
KICK_V = 0.2             # each ring's tap 0 starts this far either side of vdd/2
T_INJ_NS = 100.0
TREF_NS = 10.0


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: error: ${name} is not set (run this through signoff)")
    return value


def set_param(text, name, value):
    """Rewrite the deck's own `.param NAME=...` line."""
    new, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
    if count != 1:
        raise SystemExit(f"loop: error: benches/loop.sp has {count} lines '.param {name}=...', expected one")
    return new


def deck_text(corner, vdd, header, netlist, params):
    if corner not in PRESETS:
        raise SystemExit(f"loop: error: no preset band and VCTRL for corner {corner!r}; known: {', '.join(PRESETS)}")
    band, vctrl, kick = PRESETS[corner]
    mid = 0.5 * vdd
    main_p, main_n = mid + kick * KICK_V, mid - kick * KICK_V
    body = open(os.path.join(ROOT, "benches", "loop.sp")).read().split("\n", 1)[1]
    body = set_param(body, "band_pre", band)
    body = set_param(body, "vctrl_pre", vctrl)
    for name, value in params.items():
        body = set_param(body, name, value)
    lines = [
        f"* Ugari loop bench at {corner} (written by benches/loop.py from benches/loop.sp)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{os.path.join(ROOT, "spice", name)}"' for name in LEVELS),
        f".param vdd={vdd}",
        f".ic v(xdut.VCTRL)={vctrl} v(xdut.xlf.VC1)={vctrl}",
        f".ic v(xdut.RP0)={mid + KICK_V:.3f} v(xdut.RN0)={mid - KICK_V:.3f} v(xdut.MP0)={main_p:.3f} v(xdut.MN0)={main_n:.3f}",
    ]
    return "\n".join(lines) + "\n" + body


def ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(log_path, errors="replace").read()
    bad = [line for line in log_text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {done.returncode}): {bad[:2]}; see {log_path}")
    data_path = os.path.join(folder, f"{name}.dat")
    os.replace(os.path.join(folder, "loop.dat"), data_path)
    return read_columns(data_path, loop.COLUMNS)


def main():
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    start = time.monotonic()
    try:
        pre = ngspice(folder, "open_loop", deck_text(corner, vdd, header, netlist, {
            "tdel_ref": "1", "t_cp": "1", "t_inj": "1", "tstop": f"{PRE_NS}n"}))
        fb = crossings(pre["t"], pre["fb"], 0.5 * vdd)
        fb = fb[fb > FB_AFTER_NS * 1e-9]
        if fb.size < 2:
            raise MeasureError(f"the divider gave no FB edge between {FB_AFTER_NS} and {PRE_NS} ns with the loop open")
        first_ref = fb[0] + REPLICA_START_NS * 1e-9
        while first_ref > (1.0 + TREF_NS) * 1e-9:
            first_ref -= TREF_NS * 1e-9
        t_cp = fb[0] - CLOSE_BEFORE_NS * 1e-9
        run = ngspice(folder, "loop", deck_text(corner, vdd, header, netlist, {
            "tdel_ref": f"{first_ref * 1e9:.4f}n", "t_cp": f"{t_cp * 1e9:.4f}n", "t_inj": f"{T_INJ_NS}n"}))
        values = loop.figures(run, vdd)
        values.update(loop.start_errors(run, vdd, t_cp, T_INJ_NS * 1e-9))
        values["fb_free_mhz"] = float(1e-6 / np.mean(np.diff(fb)))
    except MeasureError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    values["vctrl_preset_v"] = PRESETS[corner][1]
    values["sim_minutes"] = (time.monotonic() - start) / 60.0
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
