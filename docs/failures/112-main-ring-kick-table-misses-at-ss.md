# 112 The main ring's kick, chosen from tt's table, missed at ss

**Seen.** Bench `agreement`, first run at ss_105C_1v71 (`signoff sim signoff/ugari.toml
agreement --corner ss_105C_1v71`, schematic): the kick chosen for the main ring (taps 0 and 1,
whose shift was measured at tt) was guessed to start it 21.6 output degrees behind its lock
point and started it 86.1 degrees ahead, at its midpoint on the weak side. The bench then
moved REF 45 degrees further ahead (its fallback), so the replica started 45 degrees from its
lock point and the main ring 41 degrees ahead of its lock point; that run was stopped during
its loop run, as the pre-step window (250 ns after the loop closes) would hold both rings
still moving (it ended "ngspice failed", non-zero).

**Cause.** How far a kick of a ring's taps at t = 0 moves the ring's phase is a property of
its start-up, which is not linear in the kick and not the same at every corner: the table of
eight kicks measured at tt (shifts of 0 to 117 degrees modulo 180) is off at ss by tens of
degrees.

**Fix.** The open-loop run at the preset, which measures where the main ring starts with
the chosen kick, is repeated with another kick while the start lies outside -5..70 degrees
behind the lock point (at most four open-loop runs with the preset corrections): the
measured miss of the kick moves the other kicks' guesses by as much and the best untried one
is run. In the second ss run the third kick tried (tap 3) started the main ring 3.5 degrees
ahead of its lock point, with the replica at its own; both held within 0.1 and 1.7 degrees
over the ten cycles before the step.

**Run.** `signoff sim signoff/ugari.toml agreement --corner ss_105C_1v71`, twice (decks
agree_open_loop_preset*.sp; schematic).

**Later (the table replaced by a measurement).** The retry loop above still rested on tt's
table. The bench now measures every kick's shift in its own run at the corner, at the
corrected preset (benches/agreement.py, kick_shifts): one deck with one pair of rings
(ugari_rings, every tap buffered, 50 fF on the main ring's outputs, its own bias cell) per
kick, the main ring kicked, the replica kicked on tap 0, each main ring read against its own
replica (the main ring's kick also moves the replica through the shared bias: by 7.0-20.3
degrees at 52 ns for four of the kicks in open-loop runs of the core at tt), 52 ns after the
start. Measured (output degrees, later positive; schematic; run folders of the scratch driver
that calls kick_shifts at the model bench's presets):

| kick | table from tt | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| tap3 | -154.7 | -154.2 | -143.5 | -133.3 |
| tap0+tap1 | -117.5 | -116.7 | -46.6 | -139.5 |
| tap0+tap3 | -103.0 | -102.3 | -36.7 | -162.2 |
| tap0+tap2 | 88.3 | 87.9 | -31.1 | -60.3 |
| tap2 | -85.7 | -85.5 | -88.4 | -96.4 |
| tap1 | -70.9 | -70.2 | -53.2 | -59.1 |
| tap0-tap3 | -62.7 | -61.8 | +0.7 | -83.8 |

At tt eight open-loop runs of the whole core, read the same way, agree with the deck within
0.05 degrees; at ss two core runs agree within 0.01 degrees. With the ss shifts, the two kicks
that the first ss run tried would have been guessed within 1.4 and 0.9 degrees of where they
started (the tt table missed by about 72). The deck costs 9.2, 8.1 and 14.5 single-core
minutes at tt, ss and ff (KLU solver; the machine loaded), added to the bench.
