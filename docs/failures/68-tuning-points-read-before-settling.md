# 68 The tuning bench reads VCTRL points before the ring has settled

**Seen.** A reference run of the tuning circuit at tt_025C_1v80, 25 C (10 ns band slots, 40 to
80 ns of hold after each VCTRL step, 15 ps step; scratch decks, schematic) against
`benches/tuning.sp` at the same corner: band 0's 0.6 V and 0.8 V points read 12 to 14 % low in
the bench (356 against 404 MHz, 437 against 508 MHz), the 0.4 V points of the odd bands (reached
by stepping VCTRL down) up to 3.7 % high, and overlap_min_pct 21.84 % against 22.43 %. The band
2 secant from 0.8 to 1.0 V is 361 MHz/V in the reference run, against the 411 MHz/V that the
bench's points give and the loop design used.

**Cause.** Where the fine bias branch of ugari_bias is nearly off (VCTRL near 0.4 V), a VCTRL
step takes about 30 ns to settle to 0.1 % (about 10 ns above 0.6 V), and after a band step the
frequency creeps for about 10 ns; the bench reads each point from 3 ns after its step.

**Fix.** Not yet. The three figures that the rows judge are close (f_low +0.03 %, overlap 0.6
points on the safe side at tt), but the inner points, the tuning plot and the K_VCO taken from
them are not. A faster, settled bench (VCTRL stepped upward only, bands inside each level, long
holds after each VCTRL step) was tried: 2.2 to 3.2 times faster at tt and ss, 1.4 times at ff,
but its 3.5 ns inner slots hold no whole period below 330 MHz and misread band 0 at ss. The
loop bench does not use these points: it reads its own presets (benches/loop.py).

**Later.** Fixed by failure note 141: the bench reads each band's two ends only, at VCTRL held
at 0.4 and 1.4 V, with holds that follow the ring's current, and refuses a point not settled.

**Run.** Scratch copies of the tuning bench through `signoff sim` at tt_025C_1v80 (25 C),
ss_105C_1v71 (105 C) and ff_n40C_1v89 (-40 C), and the reference runs (/tmp/work/tune, not
kept); schematic.
