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
