# 100 The main ring has no measured lock range on its fast side

**Seen.** Bench `model` (signoff sim, tt_025C_1v80; ss_105C_1v71 alike): the injection lock range that it measures
at the 800 MHz preset (band 2, VCTRL 0.814 V) through the injection bench's search is 1 % on
the side where REF x 8 lies above the free-running main ring (1.5 % and 2 % do not lock) and
0 % on the side where it lies below: -0.5 %, -1 % and -2 % do not lock (phase span 153, 368 and
779 degrees over the judged window). The main ring with its loads free-runs at 800.39 MHz at
that preset, 0.05 % above the replica's target. At ss_105C_1v71 (band 4, VCTRL 0.652 V) the
range is 2.5 % above and 0 % below (-0.5 % does not lock: span 165 degrees), and the main ring
free-runs at 801.55 MHz, 0.19 % fast. With no pull on the fast side the model's
main ring has no lock point when it is even slightly fast, and it sits at the edge of lock when
it matches the replica; the bench therefore prints the replica's lock times only
(`replica_relock_us`, `replica_cold_lock_us`) and not `relock_us` or `cold_lock_us`.

**Cause.** The lock range of a pulse-injected ring is asymmetric: where in the ring's cycle
the short lands decides how far it can advance or hold back the ring's phase each reference
cycle ("Study on Phase Locked Loop using Injection-Locked Ring Oscillator", J. Han, sections
3.2-3.3). Here the ring can be pulled up to a reference 1 % faster and not measurably down,
and the main ring, which shares the replica's bias and band, free-runs at the replica's
frequency: at the edge of that range instead of inside it.

**Fix.** Not made here (the ring and its bias are not this bench's). Either the main ring must
free-run a set fraction below (or above) N x REF, inside its measured range (an offset between
the rings' starve currents, for instance half the measured range), or the pulse must pull on
both sides; the injection search also resolves only 0.5 % steps near 0, so a range under
0.5 % reads as 0. The model takes the measured range as it is and says so.

**Run.** `signoff sim signoff/ugari.toml model --corner tt_025C_1v80` and `--corner
ss_105C_1v71` (decks inj_free_run.sp, lock_800_m0..m2.sp, lock_800_p0..p2.sp of
benches/injection.py in the bench's run folder; schematic; the logs of both runs kept in
/tmp/work/model/tt_command_run1.log and ss_command_run1.log).

**Later.** The injection search now bisects one step further (three lock runs on each side of
each frequency: 1 %, then 2 % or 0.5 %, then 3 %, 1.5 %, 0.75 % or 0.25 %). `signoff sim
signoff/ugari.toml injection --corner tt_025C_1v80` (schematic, 15.0 minutes): at 640 MHz
(band 1, VCTRL 0.805 V, free run 640.82 MHz) -0.25 % locks (span 1.6 degrees over the judged
window), -0.5 % does not (233 degrees), +1.5 % locks and +2 % does not; at 800 MHz (band 2,
VCTRL 0.911 V, free run 800.11 MHz) the same: inj_low_pct 0.25 and inj_high_pct 1.5. The range
is narrow on the slow side, not empty: at -0.5 % the unlocked ring runs 0.5-0.7 % above its own
free-running frequency (f / (8 f_ref) 1.0053-1.0068), so the pulses push it forward on average
whatever their phase. With a range on both sides the model's main ring has a lock point when it
matches the replica, and the model bench prints relock_us and cold_lock_us.
