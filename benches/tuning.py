#!/usr/bin/env python3
"""Command of the signoff bench `tuning`: benches/tuning.sp at both ends of the control range.

benches/tuning.sp holds ugari_rings (both rings, switches off, every tap pair loaded as in
ugari_core; biased by ugari_bias, VCTRL through 10 kohm, band bits and EN through 1 kohm) at one
VCTRL and steps the band code 0..15 in one transient; the main ring is read.
This command writes two decks of it, VCTRL = 0.4 V and 1.4 V (the ends of the control range),
with the band sources and the transient of schedule(), runs them side by side (one thread each),
reads each band over the end of its hold (ugari_meas.tuning.band_points: whole periods of
the main ring's MP0 - MN0, and the drift between the two halves of the window), refuses the
run when a point has not settled (check_settled), and writes $SIGNOFF_DIR/tuning.dat (`band vctrl_v freq_mhz`, in
band order), which ugari_meas.tuning then reads; its figures are printed as the bench's, with
settle_max_pct, the largest drift of any point.

Why two decks of band steps: a band step settles within 0.1 % in about 14 to 72 ns at the
slowest corner (the longest at the low codes, where the current is least; hold_ns), a VCTRL step near 0.4 V takes about 30 ns, so VCTRL is
never stepped; the rows need only each band's two ends.

What the points carry: every band step moves the bias cell's filtered VBPC a little (the
channel charge of the band units, failure note 204), and its filter (about 0.57 us) gives it
back only long after the sweep, so a point read after k upward steps reads about 0.02 % high
per step at tt_025C_1v80, 25 C: band 15 at 0.4 V read 1216.4 MHz after the sweep, fell to
1213.6 MHz over a 1.2 us hold and read 1213.0 MHz started from its own operating point (scratch
runs of this deck at tt_025C_1v80, 25 C). So f_high reads 0.27 % above the same point started
from its own operating point: 1359.9 against 1356.2 MHz at tt_025C_1v80, 25 C, 926.1 against
923.6 MHz at ss_105C_1v71, -40 C (this bench against scratch runs of this deck there). The
half-window check cannot see a tail that slow. f_low reads from the operating point and carries
none of it; the overlap's two ends carry about as much as each other.

Exits non-zero when a deck fails, its waveform is missing or garbled, a band shows no
oscillation or fewer than two whole periods in its window, or a point is not settled.
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import levels  # noqa: E402
from ugari_meas import spice  # noqa: E402
from ugari_meas import tuning as tuning_meas  # noqa: E402
from ugari_meas.script import run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import read_columns  # noqa: E402

DECK = os.path.join(ROOT, "benches", "tuning.sp")
BANDS = 16
LEVELS_V = (0.4, 1.4)        # the ends of the control range
# The fine branch's current at each level in band units (ugari_bias: about 2.6 units at 1.4 V,
# at tt; nearly off at 0.4 V)
FINE_UNITS = {0.4: 0.0, 1.4: 2.6}
EDGE_NS = 0.1                # band bits' edges
SETTLE_UNITS_NS = 210.0      # a band's settling after its step, ns x band units of current (hold_ns)
START_UNITS_NS = 160.0       # band 0's start from the operating point, ns x band units (hold_ns)
READ_UNITS_NS = 36.0         # the read window, 36 / u + 1.5 ns (hold_ns)


def hold_ns(band, vc):
    """(hold, read window) of a band code in ns at VCTRL = vc: a settling time, then the read
    window. The ring's current is u = 2 + band band units plus the fine branch's FINE_UNITS at
    vc.
    Settling after a band step: VBNR (the gates of both rings' sinks, about 845 um2 each with
    their trim devices, beside the bias cell's MNR, 120 um2) and the ring settle with a time
    constant about inversely proportional to u, longest at the slowest corner. With one ring on
    VBNR, 120 / u ns settled every point within a sixth of the reading's resolution at tt
    (failure note 141); with both rings' sinks on VBNR, 1.9 times the gate, 120 / u left the
    points at tt_025C_1v80, 25 C drifting 0.10 to 0.25 % (failure note 190). The settling is
    SETTLE_UNITS_NS / u ns, 210 / u. In scratch runs of this deck at ss_105C_1v71, -40 C with
    every hold 2.5 to 3.6 times as long (read period by period), a one-code step came within
    0.1 % of its end value in 72 ns at band 1 and 14 ns at band 15 at 0.4 V (215 / u to 253 / u),
    and within 0.05 % in 81 and 17 ns; at tt_025C_1v80, 25 C in 62 and 13 ns (0.1 %): 210 / u is
    the 0.1 % point of the slowest corner, and no shorter settling keeps that corner's points
    within the reading's resolution. A step downward settles about as slowly (at tt_025C_1v80,
    25 C, 0.4 V, band 2 to 1 within 0.05 % in 58 ns, 1 to 0 in 79 ns against 51 ns from the
    operating point), so neither the order of the codes nor reaching band 0 by steps shortens
    the sweep.
    Band 0 starts from the DC operating point: its settling is the ring's start-up,
    START_UNITS_NS / u ns, 80 ns at 0.4 V (at ss_105C_1v71, -40 C the drawn pair at 0.4 V still
    drifted 0.107 % after 40 ns: failure note 205; started from the operating point in scratch
    runs of this deck at ss_105C_1v71, -40 C it came within 0.05 % of its end value in 70 ns)
    and 35 ns at 1.4 V, where u is 4.6 (within 0.05 % in 20 and 21 ns in scratch runs of this deck at
    ss_105C_1v71, -40 C and at tt_025C_1v80, 25 C).
    The read window, READ_UNITS_NS / u + 1.5 ns, holds 2.68 to 3.41 periods at the slowest
    corner's frequency of every code (ss_105C_1v71 at -40 C, this bench there),
    so two whole periods. Each is rounded up to 0.5 ns."""
    u = 2 + band + FINE_UNITS[vc]
    units = START_UNITS_NS if band == 0 else SETTLE_UNITS_NS
    settle = math.ceil(2.0 * units / u) / 2.0
    read = math.ceil(2.0 * (READ_UNITS_NS / u + 1.5)) / 2.0
    return settle + read, read


def schedule(vc):
    """[(band, start, stop, read start)] in ns at VCTRL = vc, bands 0..15 one after the other
    from t = 0."""
    out, t = [], 0.0
    for band in range(BANDS):
        hold, read = hold_ns(band, vc)
        out.append((band, t, t + hold, t + hold - read))
        t += hold
    return out


def band_sources(vdd, slots):
    """PWL sources VB0..VB3 (nodes B0S..B3S) that hold each band of slots over its hold."""
    lines = []
    for bit in range(4):
        level = [vdd * ((band >> bit) & 1) for band, *_ in slots]
        points = [(0.0, level[0])]
        for k in range(1, len(slots)):
            if level[k] != level[k - 1]:
                start = slots[k][1]
                points += [(start, level[k - 1]), (start + EDGE_NS, level[k])]
        text = " ".join(f"{t:g}n {v:g}" for t, v in points)
        lines.append(f"VB{bit} B{bit}S 0 PWL({text})")
    return lines


def replace_one(text, pattern, new, what):
    text, count = re.subn(pattern, lambda _: new, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/tuning.sp: {count} matches for {what}, expected one")
    return text


def level_deck(body, header, netlist, vdd, vc, slots):
    """The deck at VCTRL = vc from tuning.sp's body (its text after the title line), and the
    name of its waveform file."""
    data = f"tuning_{vc:g}".replace(".", "p") + ".dat"
    stop = slots[-1][2]
    text = body.replace("$ROOT", ROOT)
    text = replace_one(text, r"^\.param vc=.*$", f".param vc={vc:g}", "the VCTRL level")
    text = replace_one(text, r"^\* BAND SOURCES$", "\n".join(band_sources(vdd, slots)), "the band sources")
    text = replace_one(text, r"^tran 25p \S+ 0 25p$", f"tran 25p {stop + 0.5:g}n 0 25p", "the transient")
    text = replace_one(text, r"^shell rm -f tuning_wave\.dat$", f"shell rm -f {data}", "the rm line")
    text = replace_one(text, r"^wrdata tuning_wave\.dat d$", f"wrdata {data} d", "the wrdata line")
    # the levels of spice/ that the netlist of the listed cells supplies are not included again
    text = levels.drop_supplied(text, netlist)
    lines = [f"* Ugari tuning bench at VCTRL = {vc:g} V (written by benches/tuning.py from benches/tuning.sp)",
             f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd}"]
    return "\n".join(lines) + "\n" + text, data


def read_level(path, vc, slots):
    """The points of one level's waveform file."""
    wave = read_columns(path, ["d"])
    windows = [(band, read * 1e-9, stop * 1e-9) for band, _, stop, read in slots]
    return tuning_meas.band_points(wave["t"], wave["d"], windows, vc)


def table(points):
    """tuning.dat's lines in band order, VCTRL rising; every band must hold every level."""
    by_band = {}
    for band, vc, f, _ in points:
        by_band.setdefault(band, []).append((vc, f))
    missing = [b for b in range(BANDS) if sorted(v for v, _ in by_band.get(b, [])) != sorted(LEVELS_V)]
    if missing:
        raise MeasureError(f"bands {missing} lack a point at {' or '.join(f'{v:g}' for v in LEVELS_V)} V")
    return [f"{b} {vc:g} {f:.6f}" for b in range(BANDS) for vc, f in sorted(by_band[b])]


def measure(folder, header, netlist, vdd, body):
    """The bench's figures: ugari_meas.tuning's from the tuning.dat it writes, then
    settle_max_pct."""
    decks = [(vc, *level_deck(body, header, netlist, vdd, vc, schedule(vc))) for vc in LEVELS_V]

    def run(vc, text, data):
        name = data[:-len(".dat")]
        kept = spice.run_deck(folder, name, text, [data], kept={data: data})
        return read_level(kept[data], vc, schedule(vc))

    found = spice.side_by_side([lambda d=d: run(*d) for d in decks], workers=len(decks))
    points = [p for level in found for p in level]
    path = os.path.join(folder, "tuning.dat")
    with open(path, "w") as handle:
        handle.write("\n".join(table(points)) + "\n")
    for band, vc, f, drift in points:
        print(f"tuning: band {band:2d} at {vc:g} V: {f:9.3f} MHz, drift {drift:+.4f} %")
    settle = tuning_meas.check_settled(points)
    # the figures from the file as written, as `python3 -m ugari_meas.tuning` reads them
    return {**tuning_meas.figures(tuning_meas.read(path)), "settle_max_pct": settle}


def main():
    folder, header, netlist, vdd = signoff_env("tuning", "dir", "header", "netlist", "vdd")
    body = open(DECK).read().split("\n", 1)[1]
    # not on the loop bench's chain of runs: this bench's runs yield to it (ugari_meas.spice)
    spice.yield_priority()
    # the bench's cost: this process and its two decks (cpu_minutes), no sim_minutes
    return run_command_bench("tuning", lambda: measure(folder, header, netlist, vdd, body),
                             sim_minutes=False)


if __name__ == "__main__":
    sys.exit(main())
