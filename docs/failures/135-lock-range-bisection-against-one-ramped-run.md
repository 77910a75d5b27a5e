# 135 The bisection of the injection lock range took nine runs a corner and read slow slips as lock

**Seen.** The injection bench's search of the main ring's lock range (four lock runs on each
side at 800 MHz: 1 %, then 2 % or 0.5 %, then bisection to an eighth of a percent near 0, each
run 280 ns from the ring's kick, judged over its last 12 reference periods), which the model and
loop benches both made at every corner, cost 6.81 / 6.57 / 8.19 CPU minutes at tt / ss / ff
(its free run and eight lock runs, 38-69 CPU s each) in the runs below. At three of its six edges the run
that it called locked was slipping slowly: at tt_025C_1v80 -0.875 % (phase span 4.1 degrees,
drift 2.4 degrees over the judged window, the ring at 1.00012 of 8 x REF) and +1.25 % (10.8 and
-5.8 degrees, 0.99969), at ff_n40C_1v89 -0.75 % (3.6 and 2.0 degrees, 1.00010).

**Cause.** A lock run judges lock as a phase span of at most 30 degrees and a drift of at most
10 degrees between the two halves of its 12-period window. Just past an edge of the range the
ring slips through a bottleneck, slowly, so a run of 24 periods after the start-up sees a small
drift and passes; and each run starts again from the kick and the ring's 40 ns start-up, so
each figure costs a whole run.

**Fix.** One run a corner (benches/injection.py, Bench.lock_range; ugari_meas.injection). The
ring free-runs 72 ns with injection off (f_free over its last 14 ns), then REF, every edge
placed by a piecewise-linear source, holds f_target / 8 for 3 periods and is ramped to +2.5 %
over 12, holds again and is ramped to -2.5 % over 12. Each pulse's phase correction C, in
output cycles, is read from the ring's zero crossings in the free-running part of the periods
before and after it, against the phase psi at which the pulse found the ring: a ring locks at
an offset o where C(psi) = 8 o / (1 + o) on the falling side of C, so the range is read from
the curve's two extremes (a parabola through the samples near each), whatever its shape. On
each ramp the ring follows its lock point to the edge and slips there, and near the edge, where
it lingers, the pulses sample the extreme densely. The reading checks that the ring slipped at
least a quarter cycle beyond each end (else the ramp did not reach past the range) and that
the curve's falling side is no steeper than -2 (else lock points alternate). Its tests use
synthetic rings with known curves (the range within 0.03 % of the known one, the curve halved
and mirrored, a ramp inside the range and an overcorrecting curve refused).

Both at the unchanged commit's injection-bench presets at 800 MHz (its own band and VCTRL
searches at each corner), schematic:

| corner (band, VCTRL) | bisection, 9eaba3f: low / high % | one run, 302c04d: low / high % | f_free (bisection / one run), MHz | CPU minutes of lock_range() (bisection / one run) |
|---|---|---|---|---|
| tt_025C_1v80 (7, 0.8261 V) | 0.875 / 1.250 | 0.864 / 1.248 | 800.106 / 800.105 | 6.81 / 1.78 |
| ss_105C_1v71 (10, 0.7556 V) | 0.875 / 1.000 | 0.962 / 1.168 | 800.165 / 800.223 | 6.57 / 1.64 |
| ff_n40C_1v89 (4, 0.8520 V) | 0.750 / 1.250 | 0.732 / 1.335 | 800.177 / 800.127 | 8.19 / 1.90 |

The bisection's figure is the furthest offset it called locked; the next one out failed (1.0 %
below at tt and ss, 0.875 % below at ff, 1.5 % above at tt and ff, 1.25 % above at ss). Every
figure of the one run lies within the bisection's resolution of it (0.125 % near 0, 0.25 %
above 1 %): inside the bracket at ss (both sides) and at ff above, and 0.011 to 0.018 % under
the offsets that the bisection called locked at tt (both sides) and at ff below, which were
the slow slips above. The one run's curve: -0.0697 to +0.0986 cycles a pulse at tt, -0.0777
to +0.0923 at ss, -0.0590 to +0.1054 at ff, steepest falling slope -0.84 to -0.85. At ss the
one run's f_free, read 58-72 ns after the kick, is 0.007 % above the bisection's (70-100 ns):
the ring there still settles; it shifts the two sides by that much, in opposite directions.
Resolution at tt (the same deck and reading with longer ramps, run before commit 302c04d and
read again with its code): ramps of 36 periods each, three times as slow, read 0.865 / 1.237 %,
ramps of 18 the same, against 0.864 / 1.248 % with 12.

`signoff sim signoff/ugari.toml injection` of commit 302c04d at each corner (schematic; the
bench's own presets, its 800 MHz VCTRL within 0.7 mV of the one above): low / high 0.865 /
1.247 % at tt, 0.962 / 1.163 % at ss and 0.730 / 1.337 % at ff at 800 MHz, and 0.815 / 1.287 %,
0.977 / 1.182 % and 0.687 / 1.353 % at 640 MHz; 4.41, 4.57 and 4.93 CPU minutes for the whole
bench (its band and VCTRL searches, then one lock-range run at each frequency: 80-98 CPU s at
800 MHz, 102-113 at 640), where the bisection's eight lock runs at 800 MHz alone cost 6.3, 6.1
and 7.7 in the runs above.

In the model bench itself (`signoff sim signoff/ugari.toml model --corner tt_025C_1v80` of
commit ad61c06, schematic, stopped after its block measurements), at its own 800 MHz preset
(band 7, VCTRL 0.8249 V, beside the pump and trim runs): f_free 799.869 MHz, inj_low_pct 0.854,
inj_high_pct 1.273, the run 90 CPU s (the CI run of 44a7fca read 0.875 / 1.250 with the
bisection there).

**Run.** Bisection: benches/injection.py of commit 9eaba3f (an unchanged copy), its Bench's
presets at 800 MHz and then its search on each side, one after the other; one run: benches/
model.py's lock_range() of commit 302c04d at the same band and VCTRL; each outside signoff with
the kit header and cell netlist that `signoff sim signoff/ugari.toml bands --corner ...`
wrote at that corner, one thread a run, three corners at once on a machine loaded with other
runs (load 9 to 19 on 8 cores: CPU seconds are inflated alike). CPU from each run's log
(os.wait4, user + system) and the command's own account. The run folders are not kept in the
project.
