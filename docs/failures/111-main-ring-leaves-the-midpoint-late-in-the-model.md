# 111 The model's main ring leaves the midpoint a cycle late

**Seen.** Bench `agreement` (`signoff sim signoff/ugari.toml agreement --corner C`,
transistors on the schematic, model with that run's block parameters; REF 90 output degrees
earlier 250 ns after the loop closes): `step_err_pct` = 51.6 at tt_025C_1v80, 45.7 at
ss_105C_1v71 and 52.9 at ff_n40C_1v89, each at the first reference cycle after the step;
`replica_step_err_pct` = 9.4, 7.9 and 13.5. At tt the transistors' main ring (I) has followed
28 % of the step in the cycle of the step, 81 % in the next and 100 % in the third; the
model's 4 %, 29 %, 77 % and 100 % in the fourth (ss: 19, 71, 96 % against 3, 25, 73 %; ff: 41,
85, 99 % against 5, 32, 79 %). After that both overshoot while the replica catches up
(transistors 114-117 % at most, model 129-132 %) and both settle within 1.5 % of the step.

**Cause.** The model pulls the main ring with the phase-averaged Adler equation,
sin(2 pi LOCKS (theta - THETA0)) times the measured strength of each side (model/README.md),
so its unstable point lies midway between its two lock points, 90 output degrees from each.
A 90-degree step puts the model's ring exactly there: no pull, and it leaves only as fast as
the loop speeds it up. The pulse-injected ring's pull is not a sine of that kind: a short of
one stage advances the ring by up to about one stage delay and retards it only while it holds
the stage (failure note 13; "Study on Phase Locked Loop using Injection-Locked Ring
Oscillator", J. Han, sections 3.2-3.3), so its advancing range (REF x 8 up to 1.5 % above
the ring, 0.25 % below, at tt) is the wider one and its unstable point lies far from midway.
The transistors' first pulse after the step already advanced the ring by 25 degrees.

**Fix (made, see "Fix measured" below).** Adler's equation with the ring's asymmetric phase response ("Fast Hopping
Frequency Synthesis Techniques Using Injection Locking", N. Lanka, sections 4.1-4.2 for the
equation's graphical reading): over one lock period (1/LOCKS of an output cycle) a half sine
on each side of the lock point, each reaching its side's measured strength (K_HIGH ahead of
the lock point, K_LOW behind), the two halves meeting at the lock point with one slope. Equal
slopes put the unstable point w = K_HIGH / (K_LOW + K_HIGH) of the lock period ahead of the
lock point (26 degrees with 0.25 % and 1.5 %, not 90), and give the stiffness near lock of
the total range, 2 pi (K_LOW + K_HIGH): in ring_phase.va, with x = LOCKS (theta - THETA0)
wrapped into [w - 1, w), pull = K_HIGH sin(pi x / w) for x >= 0 and K_LOW sin(pi x / (1 - w))
for x < 0. No parameter is fitted. Checked in a scratch copy of the ring model (compiled by
openvaf in a run folder outside the project), rerun with each corner's block parameters of
the runs above and compared with their transistor responses:

| K_HIGH used (weak side) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| sine pull (the model as it is), 0.25 % (measured) | 51.6 | 45.7 | 52.9 |
| sine pull, 0.375 % / 0.5 % | 51.1 / 51.3 | 44.3 / 44.3 | 55.0 / 54.9 |
| half sines, 0.25 % (measured) | 18.4 | 200 (slips to the next lock point) | 10.0 |
| half sines, 0.375 % / 0.5 % | 7.5 / 7.8 | 17.4 / 17.0 | 8.9 / 8.2 |

(`step_err_pct`, model; the replica's stays 7.9-13.5.) The half sines follow the first
cycles (tt: 36, 75, 95 %). With the weak side at 0.25 % the model's ring at ss is pushed past
its unstable point, 26 degrees ahead, while the replica runs up to about 2.5 MHz above 8 x REF
in its overshoot (10 % of the 90-degree step a reference cycle), and slips 180 degrees; the
transistors' ring held at 15 degrees ahead, so its weak side pulls harder than 0.25 %. The
injection bench brackets that side between 0.25 % (locked) and 0.5 % (not locked): the
equation needs the bracket narrowed (a finer search on the weak side) before it can be
judged, and the model bench's lock times would move with it (not rerun).

**Run.** `signoff sim signoff/ugari.toml agreement --corner tt_025C_1v80`, `--corner
ss_105C_1v71` and `--corner ff_n40C_1v89` (decks agree_loop.sp and model_step.sp in each run
folder, agreement_responses.dat the responses; schematic and model); the scratch model runs
as above (model).

**Later (the bracket narrowed by one step).** The 800 MHz lock run at -0.375 % (the injection
bench's deck lock_800_m2.sp of the clean-clone CI run of dda3bcb with REF's period for -0.375 %,
run alone; schematic) locks at all three corners: phase span over the judged window 6.3
degrees at tt, 1.9 at ss, 9.4 at ff (drift 3.6, 1.0, 4.9 degrees; REF x 8 against the ring
1.0001-1.0003), close to the edge. The weak side therefore lies between 0.375 % and 0.5 %, the
range in which the two-half-sine pull gave 7.5-17.4 % in the scratch runs above. A fourth
bisection step in the injection search (0.125 % near 0) and that equation in
model/ring_phase.va were then made.

**Fix measured.** model/ring_phase.va pulls the main ring with the two half sines above
(tests/test_ring_model.py runs the compiled model at known offsets and on both sides of the
unstable point; the sine pull fails three of its four cases), model_run.main_lock_theta
inverts that pull, and the injection search takes a fourth bisection step (benches/injection.py,
SEARCH_STEPS = 4). Bench `agreement` at each corner (`signoff sim signoff/ugari.toml agreement
--corner C`, the three corners run together beside other runs; schematic and model):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| injection lock range measured (low / high) | 0.375 / 1.5 % | 0.375 / 1.5 % | 0.375 / 1.75 % |
| step_err_pct (main ring, at most 20) | 7.5 (cycle 0) | 17.1 (cycle 0) | 6.4 (cycle 10) |
| replica_step_err_pct | 9.3 | 7.9 | 13.5 |
| main ring, cycles 0-3 after the step: transistors / model | 28, 81, 100, 107 / 36, 76, 96, 105 % | 19, 71, 96, 105 / 36, 75, 95, 105 % | 41, 85, 99, 105 / 41, 81, 99, 106 % |
| main ring's overshoot: transistors / model | 117.4 / 112.1 % | 117.1 / 112.4 % | 114.2 / 110.1 % |
| bench minutes (block measurements and the agreement runs) | 67.9 | 68.2 | 84.6 |

The largest difference is now in the step's own cycle at tt and ss (the model's ring moves
36 % of the step in it, the transistors' 28 and 19 %) and in the overshoot at ff. ss has the
least margin (17.1 against 20). The bench's minutes include the loaded machine (eight and
more ngspice runs at once).
