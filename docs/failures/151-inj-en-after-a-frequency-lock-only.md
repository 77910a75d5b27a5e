# 151 INJ_EN rose after a frequency lock, with the replica's phase still settling

**Seen.** The logic bench's relock case run from eight phases of the dividers' restart against
REF (0, 1/8, ... 7/8 of a cycle) at REF 80 MHz, scratch runs on commit 9eaba3f (RTL, its loop
model flat outside the tuning points): at rising INJ_EN the model's PFD pulse was up to 1.30 ns
(10.4 % of REF, against the bench's 5 %) at phase 3/8 with the reset LOCKCFG (k_lock 5, two
windows; one phase of eight over 5 %), and 1.20 and 0.85 ns at phases 3/8 and 7/8 with the
shortest setting (k_lock 3, one window; two of eight); INJ_EN rose 0.97 us after standby ended
there.

**Cause.** The lock windows judge frequency: FB within one count of REF over a window, and no
cycle slipped over the span. After standby the dividers restart at any phase, and the tristate
PFD may take the error the long way (at phase 3/8 FB's first edge set DN first: a pulse of
10.9 ns of the 12.5 ns cycle), so the windows pass while the phase still moves by a
nanosecond; with a short lock setting nothing else waits for it. A window on the phase needs a
time base finer than REF (a delay line, or the PFD's UP and DN, which are not ports of the
logic): FB sampled by REF gives only the sign of the error.

**Fix.** A settling time for the phase: INJ_EN waits for T_SETTLE = 112 REF cycles from CP_EN's
rise as well as for the lock windows (ugari_seq; LOCKCHK). From the loop's measured settling:
over the relock case's 112 relocks (14 lock settings x 8 wake phases, 80 MHz, the loop model of
failure note 152) the replica's PFD pulse stayed below 5 % of REF at most 0.94 us after CP_EN
rose, and the model bench had the loop back 0.87 to 0.89 us after a half-cycle REF jump (ngspice
model, tt, the CI run of 44a7fca); 112 cycles are 1.4 us at 80 MHz and 1.12 us at 100 MHz.
T_SETTLE equals T_RELOCK plus the reset lock windows, so relock at the reset LOCKCFG keeps its
timing (INJ_EN about 133 cycles after standby ends) and the model bench's relock_us (1.38 /
1.49 / 1.37 us in the CI run of 44a7fca) is not expected to move; the model bench was not rerun.
The bench now checks at every rising INJ_EN that it comes T_SETTLE after CP_EN, and its relock
case runs the eight wake phases at every setting: worst 1.73 us from standby's end to the main
ring held within 5 degrees, PFD pulse at INJ_EN at most 0.032 ns (signoff sim of the logic bench
at tt_025C_1v80, RTL, run named in rtl/README.md).
