#!/usr/bin/env python3
"""Command of the signoff bench `tuning`: benches/tuning.sp in four decks side by side.

benches/tuning.sp steps one ring (with its tap loads as the main ring's: buffers on taps 0 and 2
into 50 fF, the dummy tap load on taps 1 and 3; biased by
ugari_bias from VCTRL through 10 kohm) through every band code, six VCTRL points in each, in
one transient. This command runs it as four decks of four bands each (bands 4g .. 4g + 3 in
deck g), side by side, each ngspice run on one thread, and joins their tuning.dat lines in
band order into $SIGNOFF_DIR/tuning.dat, which ugari_meas.tuning then reads (its figures are
printed as the bench's).

Each deck is tuning.sp with: BAND2 and BAND3 held at the group's bits (BAND0 and BAND1 step
as in the first four bands of the whole deck, as they do in every group of four); the
transient and its measuring loop cut to four bands (30 ns of start-up, 4 x 6 steps of 10 ns,
8 ns after the last); the band printed as 4g + b; its own data file. Every group starts with
an even band, so VCTRL's staircase (up in even bands, down in odd) is the whole deck's first
240 ns in each. What differs from one transient: each group's first point follows the ring's
start-up (30 ns) rather than a band step (3 ns of settling).

Why: the fault stage of `signoff run` gives each fault's rerun two cores, and the band-weight
fault reruns this bench at nine corners and temperatures; four shorter decks side by side
take about a quarter of one long deck's time on free cores.

Exits non-zero when a deck fails or its data is missing, and when a band is missing from the
joined table.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import spice  # noqa: E402
from ugari_meas import tuning as tuning_meas  # noqa: E402

DECK = os.path.join(ROOT, "benches", "tuning.sp")
BANDS = 16
GROUP = 4                    # bands a deck
START_NS, SEG_NS, POINTS, TAIL_NS = 30.0, 10.0, 6, 8.0


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"tuning: error: ${name} is not set (run this through signoff)")
    return value


def replace_one(text, pattern, new, what):
    text, count = re.subn(pattern, new, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/tuning.sp: {count} matches for {what}, expected one")
    return text


def group_deck(body, header, netlist, vdd, g):
    """The deck of bands GROUP g .. GROUP g + GROUP - 1 from tuning.sp's body (its text after
    the title line)."""
    b0 = GROUP * g
    data = f"tuning_{g}.dat"
    tstop = START_NS + GROUP * POINTS * SEG_NS + TAIL_NS
    text = body.replace("$ROOT", ROOT)
    text = replace_one(text, r"^VB2 BAND2 0 PULSE\(.*\)$", f"VB2 BAND2 0 {vdd * ((b0 >> 2) & 1)}", "VB2")
    text = replace_one(text, r"^VB3 BAND3 0 PULSE\(.*\)$", f"VB3 BAND3 0 {vdd * ((b0 >> 3) & 1)}", "VB3")
    text = replace_one(text, r"^tran 25p 998n 0 25p$", f"tran 25p {tstop:g}n 0 25p", "the transient")
    text = replace_one(text, r"^while b < 16$", f"while b < {GROUP}", "the band loop")
    text = replace_one(text, r'^    echo "\$&b \$&vc \$&f" >> tuning\.dat$',
                       f'    let bb = b + {b0}\n    echo "$&bb $&vc $&f" >> {data}', "the echo line")
    text = replace_one(text, r"^shell rm -f tuning\.dat$", f"shell rm -f {data}", "the rm line")
    lines = [f"* Ugari tuning bench, bands {b0}..{b0 + GROUP - 1} (written by benches/tuning.py "
             "from benches/tuning.sp)",
             f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd}"]
    return "\n".join(lines) + "\n" + text, data


def join(rows_by_group):
    """The groups' lines in band order; every band 0..15 must be there with POINTS points."""
    rows = [row for rows in rows_by_group for row in rows]
    bands = {}
    for row in rows:
        bands.setdefault(int(float(row.split()[0])), []).append(row)
    missing = [b for b in range(BANDS) if len(bands.get(b, [])) != POINTS]
    if missing:
        raise MeasureError(f"bands {missing} lack their {POINTS} points in the decks' tables")
    return [row for b in range(BANDS) for row in bands[b]]


def main():
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    body = open(DECK).read().split("\n", 1)[1]
    # not on the loop bench's chain of runs: this bench's runs yield to it (ugari_meas.spice)
    spice.yield_priority()
    try:
        decks = [group_deck(body, header, netlist, vdd, g) for g in range(BANDS // GROUP)]

        def run(g, text, data):
            kept = spice.run_deck(folder, f"tuning_{g}", text, [data], kept={data: data})
            return [line for line in open(kept[data]).read().splitlines() if line.strip()]

        rows = spice.side_by_side([lambda g=g, d=d: run(g, *d) for g, d in enumerate(decks)],
                                  workers=len(decks))
        with open(os.path.join(folder, "tuning.dat"), "w") as handle:
            handle.write("\n".join(join(rows)) + "\n")
    except MeasureError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        return 1
    status = tuning_meas.main([os.path.join(folder, "tuning.dat")])
    # the bench's cost: this process and its four decks (ugari_meas.spice.cpu_minutes)
    print(f"cpu_minutes = {spice.cpu_minutes():.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
