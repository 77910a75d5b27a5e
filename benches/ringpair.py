#!/usr/bin/env python3
"""Command of the signoff bench `ringpair` (signoff/rings.toml): the drawn block's ring-pair match.

ugari_rings alone, both rings free-running at the same sink bias VBNR with injection off and the
main ring's trim at the replica's code 64, every tap loaded by its buffer as in ugari_core
(benches/ringpair.sp). The figure is 100 |f_main / f_replica - 1| at three operating points,
and match_err_pct, the worst of the three (the row ring_pair_match):

1. The bias cell alone (ugari_bias from its netlist, a DC run at this corner): VBNR for every
   band code 0..15 over the control range, VCTRL 0.4-1.4 V in 5 mV steps (ringpair_bias.txt,
   `band vctrl_v vbnr_v`). Every VBNR the rings get is a point of this table: the bias cell's
   own voltage for that band and VCTRL at this corner.
2. Survey, one transient of benches/ringpair.sp: VBNR of each band code from 15 down to 0 at
   VCTRL 0.9 V (the middle of the control range, where the band search presets it), each held
   for a settling time and read over a window (hold_ns), both rings over the same window:
   four period bounds at band 0 and 15, two at the others, which only rank the bands. Its
   readings at band 0 and band 15 are the lowest and the highest band's figures; the others
   find the band that holds 800 MHz: the band whose replica lies nearest 800 MHz at 0.9 V
   (ugari_meas.ringpair.pick_band), then the VBNR where the replica runs at 800 MHz, between
   the two survey readings around it, and the VCTRL of the grid in that band whose VBNR lies
   nearest it (vbnr_for, vctrl_for).
3. The 800 MHz point, a second transient of the same deck at that VBNR, started there (the
   survey can't be continued: its last point is band 0), read over 10 ns after 16 ns. The
   replica must read within F_HOLD_PCT of 800 MHz there.
Every figure's reading is refused unless the rings' ratio agrees between the two halves of its
window within 0.01 % and neither ring drifts by more than 0.1 % between them (check_settled); a
reading that only ranks the bands, unless within 0.1 % and 0.5 %. The holds
and windows come from a bound on each band's period, not from earlier results: a window that
spans fewer than three periods of a ring (two at the bands that are only ranked) fails.

Why VBNR from a source and not the bias cell in the transient: the row is on the block alone,
and a source at the bias cell's DC voltage gives both sinks the same gate voltage, as the bias
cell's diode MNR does in the loop, without the bias cell's own settling after a band step
(tens of ns at the low bands). Why the loads are whole buffers and dividers: ugari_bufdum
stands for a whole buffer only within the 0.1 % of the row dummy_load, the same order as the
rings' difference here; with the same cells as ugari_core the pair compares like with like.
The buffers, the dummies, the dividers and the bias cell are the bench's loads and source,
included from their netlists in build/ (`make netlists`); signoff supplies only ugari_rings,
as its schematic now and as its extracted layout once drawn.

Exits non-zero when a deck fails, a waveform or table is missing or garbled, a ring does not
oscillate, a reading is not settled, or 800 MHz lies outside every band's reach.
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import ringpair as rp  # noqa: E402
from ugari_meas import spice  # noqa: E402
from ugari_meas.script import run_command_bench, signoff_env  # noqa: E402
from ugari_meas.waveform import read_columns, read_rows  # noqa: E402

DECK = os.path.join(ROOT, "benches", "ringpair.sp")
BIAS_NETLIST = os.path.join(ROOT, "build", "ugari_bias.spice")
F_TARGET = 800e6             # 8 x the 100 MHz reference
F_HOLD_PCT = 1.0             # the 800 MHz point's replica within this of 800 MHz
VCTRL_LOW, VCTRL_HIGH, VCTRL_STEP = 0.4, 1.4, 0.005
VCTRL_MID = 0.9              # the middle of the control range
EDGE_NS = 0.1                # VBNR's edges between points
START_NS = 4.0               # more settling at a run's first point: the rings' start from the kick
FIGURE_BANDS = (0, 15)       # the lowest and the highest band: their survey readings are figures
# The 800 MHz run: settling from its start, then its window (eight periods). After the start
# both rings fall together by about 0.3 % over 20 ns as the buffers' coupling capacitors charge
# from the operating point (802.9 to 800.4 MHz at tt_025C_1v80, schematic): by 16 ns they drift
# about 0.04 % between the window's halves.
POINT_SETTLE_NS = 16.0
POINT_WINDOW_NS = 10.0
COLUMNS = ["mp0", "mn0", "rp0", "rn0", "vbnr"]


def period_bound_ns(band):
    """An upper bound on a ring's period at band `band` and VCTRL 0.9 V at each of this bench's
    three corners (ns). At ss_105C_1v71, the slowest of them, the schematic's replica read
    278.5 MHz at band 0 and about 51 MHz more a band code, 1043.4 MHz at band 15 (this bench's
    survey there); the bound takes 80 % of that, 222 + 41 band MHz, room for the drawn rings'
    wire. The IP's slowest corner is ss at -40 C, which this bench does not run: there every
    band lies lower (the tuning bench on the extracted rings, VCTRL 0.4 to 1.4 V: band 0 153.2
    to 303.6 MHz and band 15 821.3 to 926.0 MHz, against 184.1 to 392.2 and 988.0 to 1112.7 at
    105 C; the CI run of 22b181a), so band 0 at 0.9 V may lie near or under this bound there.
    A window that then holds too few periods fails (ugari_meas.ringpair.pair_reading)."""
    return 1e3 / (222.0 + 41.0 * band)


def up_ns(x):
    return math.ceil(x * 10 - 1e-9) / 10


def hold_ns(band, first=False):
    """(settle, window, guard) of a survey point in ns. At band 0 and band 15, whose readings
    are figures: one period bound and 1 ns to settle after the VBNR step (the rings' ratio and
    frequency settle within the first period after a step; both then drift together by about
    0.01 % a period as the buffers' coupling capacitors recharge), START_NS more at the run's
    first point, and a window of four period bounds. At the others, which only rank the bands:
    half a period bound and 1 ns, and a window of two (2 ns at least). Guard: one period bound
    after the window before the next step, so that the crossing after the window's end, which
    its phase needs, still falls at this VBNR. Each rounded up to 0.1 ns."""
    p = period_bound_ns(band)
    if band in FIGURE_BANDS:
        settle, window = p + 1.0, 4.0 * p
    else:
        settle, window = 0.5 * p + 1.0, max(2.0, 2.0 * p)
    if first:
        settle += START_NS
    return up_ns(settle), up_ns(window), up_ns(p)


def survey_schedule():
    """[(band, start, read start, read end)] in ns: bands 15 down to 0, one after the other
    from t = 0, the next band's step one guard after each read end."""
    out, t = [], 0.0
    for k, band in enumerate(range(rp.BANDS - 1, -1, -1)):
        settle, window, guard = hold_ns(band, first=(k == 0))
        out.append((band, t, t + settle, t + settle + window))
        t += settle + window + guard
    return out


def vbnr_source(levels):
    """The PWL source VBN on VBNR: levels [(start ns, volts)], each from its start (100 ps
    edges)."""
    points = [(0.0, levels[0][1])]
    for (start, v), (_, prev) in zip(levels[1:], levels[:-1]):
        points += [(start, prev), (start + EDGE_NS, v)]
    text = " ".join(f"{t:.4f}n {v:.7f}" for t, v in points)
    return f"VBN VBNR 0 PWL({text})"


def replace_one(text, pattern, new, what):
    text, count = re.subn(pattern, lambda _: new, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/ringpair.sp: {count} matches for {what}, expected one")
    return text


def ring_deck(body, header, netlist, vdd, levels, stop_ns, data, what):
    """A run of ringpair.sp: VBNR at levels, the transient to stop_ns, the waveform in data."""
    text = body.replace("$ROOT", ROOT)
    text = replace_one(text, r"^\* VBNR SOURCE$", vbnr_source(levels), "the VBNR source")
    text = replace_one(text, r"^tran 25p \S+ 0 25p$", f"tran 25p {stop_ns:.4f}n 0 25p", "the transient")
    text = replace_one(text, r"^shell rm -f ringpair_wave\.dat$", f"shell rm -f {data}", "the rm line")
    text = replace_one(text, r"^wrdata ringpair_wave\.dat ", f"wrdata {data} ", "the wrdata line")
    lines = [f"* Ugari ringpair bench, {what} (written by benches/ringpair.py from benches/ringpair.sp)",
             f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd}"]
    return "\n".join(lines) + "\n" + text


def bias_deck(header, vdd):
    """The bias cell alone at this corner: VBNR of every band code over the VCTRL grid (DC),
    into ringpair_bias.dat (columns VCTRL, band, VCTRL, VBNR). VBNR and CPB drive only gates
    (the sinks', the pump's mirror), so nothing loads them in DC."""
    return f"""* Ugari ringpair bench, the bias cell's DC table (written by benches/ringpair.py)
.include "{header}"
.include "{BIAS_NETLIST}"
.param vdd={vdd}
VDDA VDD 0 {{vdd}}
VEN EN 0 {{vdd}}
VCS VCTRL 0 {VCTRL_MID}
VB0 BAND0 0 0
VB1 BAND1 0 0
VB2 BAND2 0 0
VB3 BAND3 0 0
XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias
.control
set num_threads=1
set appendwrite
shell rm -f ringpair_bias.dat
let vd = {vdd}
let b = 0
while b < {rp.BANDS}
  let l0 = (b - 2*floor(b/2))*vd
  let l1 = (floor(b/2) - 2*floor(b/4))*vd
  let l2 = (floor(b/4) - 2*floor(b/8))*vd
  let l3 = (floor(b/8) - 2*floor(b/16))*vd
  alter vb0 dc = l0
  alter vb1 dc = l1
  alter vb2 dc = l2
  alter vb3 dc = l3
  dc vcs {VCTRL_LOW} {VCTRL_HIGH} {VCTRL_STEP}
  let code = v(vbnr)*0 + b
  wrdata ringpair_bias.dat code v(vbnr)
  let b = b + 1
end
rusage all
.endc
.end
"""


def bias_table(raw, path):
    """ringpair_bias.dat (wrdata rows: VCTRL, band, VCTRL, VBNR; one sweep a band, appended) to
    the table `band vctrl_v vbnr_v` at path, VCTRL to 0.1 mV; the table is then read and checked
    by ugari_meas.ringpair.read_bias. A row that is not four numbers fails."""
    rows = []
    for number, values in read_rows(raw):
        if len(values) != 4 or values[0] != values[2]:
            raise MeasureError(f"{raw}:{number}: not a row `vctrl band vctrl vbnr`")
        rows.append(f"{values[1]:.0f} {round(values[0], 4):.4f} {values[3]:.7f}")
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return rp.read_bias(path)


def read_wave(path):
    wave = read_columns(path, COLUMNS)
    return wave["t"], wave["mp0"] - wave["mn0"], wave["rp0"] - wave["rn0"], wave["vbnr"]


def reading(wave, ts_ns, tw_ns, vbnr, what, min_periods=rp.MIN_PERIODS,
            resolution_pct=rp.RESOLUTION_PCT, drift_pct=rp.DRIFT_PCT):
    """Both rings over [ts, tw] ns, checked settled (ugari_meas.ringpair.check_settled with
    these bounds); VBNR must lie at its level there."""
    t, dm, dr, vb = wave
    sel = (t >= ts_ns * 1e-9) & (t <= tw_ns * 1e-9)
    if sel.any() and abs(float(vb[sel].max()) - vbnr) + abs(float(vb[sel].min()) - vbnr) > 2e-6:
        raise MeasureError(f"{what}: VBNR is not at its level {vbnr:.6f} V over its window")
    try:
        r = rp.pair_reading(t, dm, dr, ts_ns * 1e-9, tw_ns * 1e-9, min_periods)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None
    return rp.check_settled(r, what, resolution_pct, drift_pct)


def describe(what, band, vc, vbnr, r):
    return (f"ringpair: {what}: band {band} at VCTRL {vc:.3f} V, VBNR {vbnr:.6f} V, window "
            f"{r['ts'] * 1e9:.1f}-{r['tw'] * 1e9:.1f} ns: replica {r['f_replica'] / 1e6:.4f} MHz, main ring "
            f"{r['f_main'] / 1e6:.4f} MHz, main / replica {r['diff_pct']:+.5f} %, halves agree to "
            f"{r['res_pct']:.5f} %, drift {r['drift_pct']:.4f} %")


def measure(folder, header, netlist, vdd, body):
    """The bench's figures (ugari_meas.ringpair.figures) from its three runs."""
    for path in (BIAS_NETLIST,):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing: run `make netlists` first")
    # 1. the bias cell's DC table at this corner
    kept = spice.run_deck(folder, "ringpair_bias", bias_deck(header, vdd), ["ringpair_bias.dat"],
                          kept={"ringpair_bias.dat": "ringpair_bias.dat"})
    table = bias_table(kept["ringpair_bias.dat"], os.path.join(folder, "ringpair_bias.txt"))

    # 2. the survey: every band at mid-range VCTRL, 15 down to 0
    slots = survey_schedule()
    levels = [(start, rp.bias_at(table, band, VCTRL_MID)) for band, start, _, _ in slots]
    stop = slots[-1][3] + hold_ns(slots[-1][0])[2]
    text = ring_deck(body, header, netlist, vdd, levels, stop, "ringpair_survey.dat",
                     f"survey of every band at VCTRL {VCTRL_MID} V")
    kept = spice.run_deck(folder, "ringpair_survey", text, ["ringpair_survey.dat"],
                          kept={"ringpair_survey.dat": "ringpair_survey.dat"})
    wave = read_wave(kept["ringpair_survey.dat"])
    survey = {}
    for (band, _, ts, tw), (_, vbnr) in zip(slots, levels):
        if band in FIGURE_BANDS:
            r = reading(wave, ts, tw, vbnr, f"survey, band {band}")
        else:
            r = reading(wave, ts, tw, vbnr, f"survey, band {band}", rp.MIN_PERIODS_RANK,
                        rp.RANK_RESOLUTION_PCT, rp.RANK_DRIFT_PCT)
        survey[band] = (vbnr, r)
        print(describe("survey", band, VCTRL_MID, vbnr, r))
    low_band, high_band = 0, rp.BANDS - 1

    # the band that holds 800 MHz and its VCTRL
    band = rp.pick_band({b: r["f_replica"] for b, (_, r) in survey.items()}, F_TARGET)
    vbnr_target = rp.vbnr_for([(vb, r["f_replica"]) for vb, r in survey.values()], F_TARGET)
    vc = rp.vctrl_for(table, band, vbnr_target)
    vbnr = rp.bias_at(table, band, vc)
    print(f"ringpair: band {band} lies nearest 800 MHz at VCTRL {VCTRL_MID} V; 800 MHz at VBNR "
          f"{vbnr_target:.6f} V between the survey's readings, VCTRL {vc:.3f} V in band {band} "
          f"gives {vbnr:.6f} V")

    # 3. the 800 MHz point
    stop = POINT_SETTLE_NS + POINT_WINDOW_NS
    text = ring_deck(body, header, netlist, vdd, [(0.0, vbnr)], stop + 2.0, "ringpair_800.dat",
                     f"band {band} at VCTRL {vc:.3f} V")
    kept = spice.run_deck(folder, "ringpair_800", text, ["ringpair_800.dat"],
                          kept={"ringpair_800.dat": "ringpair_800.dat"})
    mid = reading(read_wave(kept["ringpair_800.dat"]), POINT_SETTLE_NS, stop, vbnr, "the 800 MHz point")
    print(describe("800 MHz point", band, vc, vbnr, mid))
    off = 100.0 * abs(mid["f_replica"] / F_TARGET - 1.0)
    if off > F_HOLD_PCT:
        raise MeasureError(f"the 800 MHz point's replica reads {mid['f_replica'] / 1e6:.3f} MHz, "
                           f"{off:.3f} % off 800 MHz (at most {F_HOLD_PCT:g} %)")
    return rp.figures(survey[low_band][1], mid, survey[high_band][1], low_band, band, high_band, vc)


def main():
    folder, header, netlist, vdd = signoff_env("ringpair", "dir", "header", "netlist", "vdd")
    body = open(DECK).read().split("\n", 1)[1]
    # the bench's cost: this process and its three ngspice runs (cpu_minutes), no sim_minutes
    return run_command_bench("ringpair", lambda: measure(folder, header, netlist, vdd, body),
                             sim_minutes=False)


if __name__ == "__main__":
    sys.exit(main())
