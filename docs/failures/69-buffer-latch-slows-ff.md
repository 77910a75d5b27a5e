# 69 The buffers make ngspice three times slower at ff, -40 C where their outputs drive nothing

**Seen.** Loop bench at ff_n40C_1v89: the loop run of 0.98 us had not finished after 60
minutes (`signoff sim signoff/ugari.toml loop`, all three corners at once, beside other
runs), and in .ci/run (commit 4616147) the run of 1.04 us had not finished after the bench's
75 minutes, while tt_025C_1v80 ran 1.29 us in 45. ngspice's statistics (`rusage all`)
of the loop bench's search deck (one ring, its bias and four ugari_buf) at ff_n40C_1v89, 120
ns: 9.1 Newton iterations a time point and 482 rejected time points (109 s). The same deck
without the four buffers: 3.1 iterations a point, none rejected (15 s); with the buffers but
without their first cross-coupled pair (XA/XB): 4.3 iterations a point, 72 rejected (50 s);
without the second pair (YA/YB) instead: unchanged (104 s). Tolerances (abstol 1e-10, vntol
1e-5, chgtol 1e-13; or gmin 1e-10) changed nothing (112 to 115 s).

**Cause, from ngspice's statistics.** Small bench: one ugari_ring, ugari_bias and four
ugari_buf, 120 ns, trap, at most 25 ps a step, band 0 at ff and band 2 at tt (about 800 MHz),
schematic. Buffer as it was (first latch L=0.15, no output wire load):

| outputs | corner, VCTRL | iterations / time points | a point | rejected | time |
|---|---|---|---|---|---|
| 50 fF each | ff, 0.90 V | 22448 / 5805 | 3.87 | 662 | 32.1 s |
| 50 fF each | tt, 0.85 V | 20016 / 5044 | 3.97 | 181 | 25.1 s |
| nothing | ff, 0.80 V | 62918 / 6158 | 10.2 | 492 | 105.4 s |
| nothing | tt, 0.80 V | 22178 / 4933 | 4.50 | 93 | 28.0 s |

With 50 fF on each output the buffers cost ff no more iterations than tt. The slow case is the
buffer whose outputs drive nothing: the search deck of the loop bench, and in ugari_core the
dummy buffers on taps 1 and 3 and on the replica's taps 1-3. The accepted time points of that
run show why: about 4.4 times a nanosecond the step falls from 25 ps to 3.1 ps (one eighth:
ngspice's cut after Newton fails to converge within its iteration limit) and doubles back, each
time just after an output edge of one of the four buffers; with 50 fF there is no such cut
(0 and 0.01 a nanosecond). A bare output node at ff, -40 C (a few fF of drain junction on a
driver that conducts several millisiemens) switches in a few picoseconds, far inside a 25 ps
step, and its edge overshoots the rails by about 50 mV (13 mV with 50 fF). The first latch makes
that edge steeper: it flips XA/XB regeneratively at the ring's small swing at ff (about 0.25 V
peak-to-peak a side), which is why removing it helped in the runs above. Weakening the latch
alone (L=0.3, the change of the note on missed edges at ff) gave 7.0 iterations a point
(39598 / 5637, 395 rejected, 39.2 s) and 1.1 step cuts a nanosecond.

**Fix.** ugari_buf now carries an estimated wire load of 3 fF on OUT and on OUTB (the drain
strap of its four-finger driver and its route to the pin, at the upper end of the estimate),
beside the weaker first latch. With the replica-biased version of failure note 90 (latch L=0.3,
driver Wp=11.4) the bare-output case at ff took 7.0 iterations a point without that load
(39598 / 5637, 395 rejected, 39.2 s), 6.5 with 1 fF (35439 / 5448) and 4.93 with 2 fF (24058 /
4875, 14 rejected); the self-biased version with Wp=11.4 and 2 fF 4.99 (24226 / 4851). With the
driver back at Wp=8.6 (the duty cycle's centre), 2 fF was no longer enough: 11.5 (72137 / 6247,
468 rejected, 80.8 s); 3 fF gave 5.09 (25468 / 5007, 150 rejected, 23.1 s) and 5 fF 4.66. Same
bench, the buffer as it is now (self-biased input inverters with 800 kOhm, latch L=0.3, driver
Wp=8.6; the ring cells as copied at 09:15 UTC, as for the runs above):

| outputs | corner, VCTRL | output wire load | iterations / time points | a point | rejected | time | a ns |
|---|---|---|---|---|---|---|---|
| 50 fF each | ff, 0.90 V | 2 fF | 23948 / 5929 | 4.04 | 740 | 28.0 s | 0.23 s (was 0.27) |
| 50 fF each | tt, 0.85 V | 2 fF | 19625 / 4828 | 4.06 | 0 | 20.0 s | 0.17 s (was 0.21) |
| nothing | ff, 0.80 V | 3 fF | 25468 / 5007 | 5.09 | 150 | 23.1 s | 0.19 s (was 0.88) |
| nothing | tt, 0.80 V | 2 fF | 21581 / 4808 | 4.49 | 0 | 21.0 s | 0.17 s (was 0.23) |

The rows with 2 fF were run before the load was raised to 3 fF and were not repeated; with
50 fF on each output 1 fF more changes the load by 2 %. A bare output at ff now converges in
about the iterations of tt, and the small bench with 50 fF loads is as before. The convergence
of a bare output rests on the output wire estimate, and it turned on 2 against 3 fF with this
driver; the extraction of the drawn buffer replaces the estimate, and a load on the dummy
buffers' outputs in ugari_core would remove the dependence. Tolerances were not changed. The
loop bench itself was not rerun at ff.

**Run.** Scratch decks /tmp/work/buf/prof/prof_{ff,tt}_{base,v80nl,basenl,newnl,newo1nl,newo2nl,sb8,sb8nl,done,donenl,doneo3nl,doneo5nl}.sp
(`rusage all`), and the loop bench's search deck copied as /tmp/work/buf/ls/ls_{ff,tt}_base.sp
(10.3 and 4.4 iterations a point with the buffer as it was); schematic. The seconds depend on
the machine's load (eight cores shared with other runs, 09:15 to 10:45 UTC): the iterations are
the comparable figure.

**Corrected later.** The title's "three times slower" holds for the small bench with bare
buffer outputs before the fix (10.2 against 4.5 iterations a point), not for the loop: with the
3 fF output load the closed loop of ugari_core at ff_n40C_1v89 costs about 1.45 times tt's CPU
a nanosecond (1.65-2.1 against 1.3 s, 50 ns windows alone on one core, scratch runs on 95c4669;
schematic). What is left of the ff cost is the subject of failure note 114: the rejected time
points come from the edges of the four outputs into 50 fF, the extra iterations from the
dummy buffers' drivers.
