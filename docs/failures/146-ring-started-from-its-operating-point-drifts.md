# 146 A ring started from its operating point drifts for tens of nanoseconds: its loads' inputs leave a latched state

**Seen.** Scratch runs of the dummy-load deck's circuit (one ring as the replica, ugari_bias,
the tap-0 buffer, whole ugari_buf or the dummy on taps 1-3; schematic; models as in the
sign-off header of each corner, written by hand), each a transient from the DC operating point
at one band code with the kick on tap 0, read as the mean of four periods: at tt_025C_1v80,
band 7, the ring read 818.27 MHz at 5.6 ns, 817.41 at 10.5, 816.77 at 15.4, 816.39 at 20.3,
816.20 at 25.2, 816.08 at 30.1, 815.97 at 39.9 and 815.93 MHz at 49.7 ns; band 4 from
622.82 MHz at 7.3 ns to 621.38 at 58.8 ns; at ss_105C_1v71, band 10, from 819.29 MHz at
5.5 ns to 816.71 at 44.7 ns, still falling 0.009 % in 5 ns there; at ff_n40C_1v89, band 4,
from 827.39 MHz at 5.5 ns to 826.11 at 20 ns and flat after. VBNR was flat from 10 ns on
(0.68434 V at tt). The same loads with the dummies read the same drift: their difference from
the whole buffers stayed within 0.005 % at tt and 0.0005 % at ss at every reading from 5 ns
on. A band step in a ring already running 40 ns (band 7 to band 4 at tt) settled no faster:
0.06 % above its end at 18 ns after the step, 0.018 % at 26 ns.

**Cause.** In the DC operating point the loads' XA/XB latches sit latched, as in standby:
GA of the tap-1 buffer at 0.49 V and XA at 1.68 V at tt, GB at 1.10 V, their self-biased
point near 0.85 to 0.9 V. The ring's oscillating taps then pull each input back to its trip
point through the 800 kohm feedback resistor and the 40 fF coupling capacitor (GA 0.49, 0.57,
0.63, 0.67, 0.71, 0.74, 0.77, 0.79 V over the first 35 ns), and the input inverters' Miller
load on the taps follows: a time constant of about 8 ns at tt and 13 ns at ss (its resistors at
the corner's high end). After a band step the taps' mean moves and the inputs follow the same way.
Holding the inputs at vdd/2 in the operating point (`.ic` on GA, GB, XA and XB of every load)
did not shorten it (816.70 to 816.12 MHz over 0.7 to 34.9 ns at tt): the oscillating taps'
mean lies about 0.4 V under their static value, which the coupling capacitors carry onto the
inputs; `.nodeset` at vdd/2 left the latched solution in place.

**Fix.** The dummy-load bench (benches/dummyload.sp) starts each reading from the operating
point at its band, holds it 20 ns and reads four periods; both loads' readings cover the same
periods of the same stimulus, so the drift, much the same with either load (the dummy's input
half is the buffer's), mostly drops out of their ratio, and ugari_meas.dummyload refuses a
reading whose two halves differ by more than 0.05 %. At 20 ns the drift is about 0.01 % a
period (0.012 % at ss by the runs above). The band search's probes, read 2 to 4 ns after the
start, only rank the bands. The absolute frequencies the bench prints are those 20 ns after the
start: 0.06 % above the ring 30 ns later at tt, at least 0.12 % at ss, none at ff, by the runs
above.

**Not settled at ff.** At ff_n40C_1v89 the two loads' difference itself still moves after
20 ns: in x2ff and x3ff (the dummy with and without the YA/YB latch) it read +0.009 and
+0.010 % at 20 ns and -0.020 to -0.023 % from 30 ns on, and
the committed deck run with the hold at 32 ns in place of 20 (a copy of its signoff run.sp at
ff_n40C_1v89, mismatch off) read diff_800_pct -0.0175 % and diff_640_pct +0.0065 % against
+0.0054 and -0.0019 % with 20 ns (79.0 against 65.5 CPU s). Both are within a fifth of the
0.1 % limit, but the row at ff is read before the loads have settled; a 32 ns hold in every
run would cost about a fifth more, past the bench's budget of 12 single-core minutes.

**Attempt, not kept: every tap started at its band's common mode.** The loads' offset comes
from the taps' mean at the start, so a copy of the deck started every tap at tap 0's common
mode from the band's probe (`.ic` on all eight taps with a parameter, set by alterparam and a
reset before each band; kick 0.02 V) after a first probe at band 8 had given the probes' own
common mode. The readings then settled within about 0.01 % by 16 ns (tt, build/signoff/v12_tt:
815.86 and 621.36 MHz, against 815.82 and 621.32 at 19.5 ns; the loads' difference within
0.008 % from 2.6 ns on), but the ring now starts from a small signal: probes read 0.4 to 0.8 %
high even 5 ns in (2 % high at 3 ns, where a probe of v11_tt kept band 6 for 800 MHz, whose
settled 753.06 MHz lies 47 MHz off against band 7's 16), so the probes had to be read later,
and the run counted 26479 Newton iterations against 23036: about 12.8 single-core minutes a
sign-off run by that rate, past the budget. The deck as committed keeps the start from the
operating point.

**Run.** Scratch decks /tmp/dmy/s1/e3.sp (tt, bands 7 and 4), e4.sp (tt, the tap-1 buffer's
nodes), e5.sp (`.nodeset`), e6.sp (`.ic`), e8.sp (tt, band steps in one transient), x2ss.sp and
x2ff.sp (bands 10 and 7 at ss, 4 and 2 at ff, both loads), e9.sp and e10.sp (tt, every tap
started at 1.158 V), x3ff.sp, written by /tmp/dmy/s1/gen*.py; mean frequencies by /tmp/dmy/s1/avg.py and
cm.py; the 32 ns hold in /tmp/dmy/h32ff/; the common-mode start as /tmp/dmy/dummyload_v12.sp
(signoff sim runs build/signoff/v9_tt to v12_tt of the worktree). Schematic.
