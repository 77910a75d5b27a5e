# 13 Injection lock range far below +/-2 %

**Seen.** Main ring at 800.9 MHz (tt_025C_1v80, band 2, VCTRL 0.93 V, 2 fine units), pulses of
150 ps every 8 ring periods shorting P3 to N3: at reference offsets of -2 % and +2 % the ring's
frequency stayed 2.3 % and 1.4-1.6 % away from 8 x fref (not locked); a switch three times
wider (6/12 um) and a pulse of 350 ps (2/4 um switch) did not lock at +/-2 % either.

**Cause.** The short zeroes one stage's differential output for the pulse, but the other three
stages keep their state, and the stage recovers from its input within one stage delay; with the
strong common-mode and diode loads of this stage (note 06) the phase step that one short gives
is small, a fraction of the 58 degrees per reference period that +/-2 % over 8 ring periods
needs. The switch was not the limit: during the pulse P3-N3 falls to 3 mV.

**Fix.** Not found in the time given. Directions: a pulse that forces P3 and N3 apart in the
reference's direction rather than to each other; or shorting two stages; or a stage with less
common-mode load so that the ring's phase follows the short (at the cost of note 06). The lock
range measured is the figure to carry into the loop (see the ring document).

**Run.** benches/ring_startup.sp at tt_025C_1v80 (offsets -6..+6 %), and scratch copies of it
with the switch at 6/12 um and with a 350 ps pulse (schematic).

With the committed stage (3 fine units, 842.8 MHz at band 2, VCTRL 0.93 V, tt_025C_1v80) the
same deck gives: locked at -0.5 %, +0.5 % and +1 %, not locked at -1 % and -2 % (an asymmetric range).

**Further attempts (scratch copies of the ring with its four buffers and the bias cell,
tt_025C_1v80 band 2 / 0.84 V unless noted, pulses from a 50 ohm source, lock judged on all four
buffer outputs; decks /tmp/run_inj/decks, schematic).** Shorting stages 1 and 3 together: not
locked at +/-2 %. A 300 ps pulse: not locked at +2 % (the ring dropped to 7 cycles a reference
period). A "push" switch that pulls P3 to VDD and N3 to VSS during the pulse: locks from -4 % to
+0.5 % at 0.42/0.84 um, but only one way (a short advances the ring, a push retards it), and
its strength does not follow the stage's starve current: too weak at ss_105C_1v71, and at
ff_n40C_1v89 it cost the outputs 14-25 % of their edges. Not committed. The next attempt is in
the stage rather than the switch: weaker diode loads with the common mode held another way
(common-mode feedback or a shared tail), so that the shorted stage stays shorted in phase.

**Attempts with the injection bench (benches/injection.sp and its measure, ugari_meas.injection;
scratch copies in a run folder, tt_025C_1v80, 800 MHz unless noted, schematic).** The bench puts
the free-running ring at 800 MHz by its own band and VCTRL search, drives the real ugari_pulse
from a 50 ohm reference and judges lock by a bounded phase of tap 0 against REF over 12
reference periods. A second scratch deck of the same circuit gives the phase response to
single pulses (a pulse every 20 + 1/19 ring periods, 20 pulses, the ring's phase before and
after each from straight-line fits of its edges): its largest advance and retard, divided by
8, estimate the lock range on each side; it underestimates the advance (the steep side is
sampled sparsely) and fails where the ring locks during the run.

| design | pulse at tt | phase response: advance / retard | lock runs (offset: locked?) |
|---|---:|---|---|
| stage as drawn before, 150 ps pulse | 156 ps | 32 / 15 deg (+1.1 / -0.5 %) | +1 % yes, -1 % no, +2 % no, -2 % no |
| same stage, pulse inverters L 0.25 um | about 205 ps | 37 / 22 deg (+1.3 / -0.8 %) | not run |
| lvt stage (note 14), 150 ps pulse | 156 ps | 30 / 25 deg (+1.0 / -0.9 %) | 0 % yes, +1 % yes, -1 % no |
| lvt stage, pulse inverters L 0.25 um | about 205 ps | 42 / 32 deg (+1.5 / -1.1 %) | 0 % yes |
| lvt stage, pulse inverters L 0.30 um | about 290 ps | 48 / 37 deg (+1.7 / -1.3 %) | +1.5 % yes, -1.5 % no |
| lvt stage, pulse inverters L 0.40 um | 369 ps | 27 / 49 deg (sparse) | not run |
| lvt stage, pulse inverters L 0.50 um | 497 ps (602-674 ps at ss) | 50 / 56 deg (+1.8 / -2.0 %) | +2 % yes, -2 % no (ring 3.1 % above 8 x REF) |
| weaker latch (pair 0.42/0.84, diodes 1.7/3.4 um) | - | - | does not oscillate (note 80) |
| two more switches, P2-P0 and N2-N0, on the same pulse | 156 ps | locks during the response run | +2 % and -2 % lock at 7.5 and 7.75 ring cycles a period (wrong ratio) |

Pulse widths: ugari_pulse alone driving one ugari_injsw, REF through 50 ohm with 100 ps
edges, width at vdd/2 (scratch runs, tt 25 C, ss and ff at -40 and 105 C): L 0.18 um 156 ps tt,
215 ps ss, 120-126 ps ff; L 0.40 um 369 ps tt, 456-492 ps ss, 286-319 ps ff; L 0.50 um 497 ps
tt, 602-674 ps ss, 376-437 ps ff.

**Why +/-2 % is not reached (analysis).** With N = 8 ring periods a reference period, a 2 %
offset needs 0.02 x 8 x 360 = 57.6 ring degrees of correction at every reference edge. The
ideal short of the injection-locked ring thesis (section 3.2) resets the ring's whole phase
and gives (N +/- 1/4) f_inj, +/-3.1 %. A short across one stage of a four-stage ring resets
only that stage: the stage recovers from its input within about one stage delay (45 ring
degrees), so the advance it can give is bounded by about one stage (30-50 degrees measured),
and the retard grows with the time the short holds the stage (15 degrees at 150 ps, 56 at
500 ps). Both sides reach 57.6 degrees only with pulses near half a ring period, and then the
short stops the ring for a large part of each cycle: the lock range shifts, the ring's edges
after each pulse are disturbed, and the width follows the pulse cell's delay, not the ring's
period (a 500 ps pulse at tt is 674 ps at ss, 54 % of a period at 800 MHz). The range is also
asymmetric as the thesis's section 3.3 explains (the current through the switch helps the
ring's own transition on one side and fights it on the other). A second switch on a
consistent node pair (P2-P0, N2-N0, equal at the lock instant for both lock points) pulls far
harder but is not the specification's technique (one stage shorted) and locked at wrong
ratios; it was not pursued.

**Reference spur.** Locked at an offset d the ring is corrected by 2 pi x 8 x d radians at each
edge, about 20 log10(8 pi d) dBc: -12 dBc at 1 %, -32 dBc at 0.1 %. So the spur in the loop is
set by how far the main ring free-runs from 8 x REF (the replica's matching), not by the lock
range; -30 dBc needs the main within about 0.12 % of 8 x REF. The bench's edge-phase estimate
(ugari_meas.injection.spur_from_edges) agrees with the loop bench at zero offset: -52.6 dBc
(stage as drawn before, tt, 800 MHz, scratch lock run) against the loop bench's -53.2 dBc.
The wide pulses were not kept: they widen mainly the side that already reaches 1 %, and they
disturb the edges in lock (their estimates at a nominal 0 % offset, -28 dBc, could not be
separated from the residual offset of those runs, 0.01-0.03 %, in the time given).

**Kept.** The 150 ps pulse (ugari_pulse as drawn) and the 2/4 um switch on stage 3, with the
stage as drawn before the lvt attempt of note 14 (that stage was not kept: its start-up drift,
note 14). The injection bench through signoff (`signoff sim signoff/ugari.toml
injection --corner tt_025C_1v80`, lvt stage with its offset at 1 unit, the step before the
0.85-unit offset kept; schematic): at 640 MHz (band 0, VCTRL 1.00 V, free-running 652.3 MHz)
and at 800 MHz (band 1, 0.93 V, 802.6 MHz) the ring locks at +1 % and +2 % and not at -0.5 %
or -1 %: inj_high_pct = 2, inj_low_pct = 0, 11.6 minutes. The range is one-sided: it reaches at
least +2 % where REF x 8 lies above the free-running ring and less than 0.5 % where it lies
below, so a main ring that free-runs at the replica's frequency sits at its edge. The earlier
scratch runs above read about 0.3 % lower offsets (their free-running frequency came from a
50 ns run; the ring creeps, note 67; the bench now reads it over 70-100 ns). The best pulse
tried, 500 ps, reached +2 % but not -2 %; +/-2 % together was not reached in the attempts
recorded here, and the row stays open (see the ring document).

**Measured with a finer search (the ring and pulse as drawn now).** With one more bisection
step on each side (0.25 % near 0), `signoff sim signoff/ugari.toml injection --corner
tt_025C_1v80` (schematic): -0.25 % to +1.5 % at 640 MHz and at 800 MHz (-0.5 % and +2 % do not
lock); the spur estimates of the locked runs at the edges are -30.7 dBc (-0.25 %) and -19.5 dBc
(+1.5 %): a ring held at the edge of its range is corrected by a large step every reference
cycle, so the range that keeps the spur within the specification's -30 dBc is narrower still.
