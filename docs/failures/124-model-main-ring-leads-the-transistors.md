# 124 The model's main ring answers REF's 90-degree step a cycle earlier than the sink-fed transistors

**Seen.** The CI run of 00fd7ed (sink-fed rings, schematic; loop bench's 90-degree REF step
after the hold window, the model's same step beside it): model_agreement 38.3 % at
tt_025C_1v80 and 55.2 % at ss_105C_1v71 against at most 20 % (8.1-13.4 % on the starved rings
before); 15.0 % at ff_n40C_1v89. The replica's responses agreed within 7.1 % (ss) and 12.2 %
(tt). The main ring's did not in the first two or three reference cycles: at ss the model's
main ring stood at 10, 39 and 75 % of the step 0, 10 and 20 ns after it, the transistors' at
-1, 2 and 20 %; at tt 23 / 67 % against 4 / 28 % at 0 / 10 ns. After about 40 ns both were at
the step and stayed together.

**Attempts** (scratch: that run's model deck model_step.sp at each corner rerun with one change,
against that run's transistor responses; model, not the IP):
1. A first-order lag of 3 or 6 ns between VCTRL and both model rings (the sinks' gate VBNR, some
   1300 um2 of gate, is driven by the bias cell's diode): the replica's agreement improved
   (ss 7.1 -> 2.4 %, tt 12.2 -> 9.2 %), the main ring's hardly (ss 55.2 -> 49.3 %, tt 38.3 -> 34.0 %).
2. The injection as a pulse once a reference cycle (INJ high for the measured pulse width after
   each REF edge and its delay, at a height that keeps the average): worse (ss 58.5 %, tt 44.3 %).
3. The model's unstable balance moved (the share w of the lock period on the ahead side, set
   instead of K_HIGH / (K_LOW + K_HIGH) = 0.41 / 0.47 / 0.375 at tt / ss / ff), w from 0.40 to
   0.52: within 20 % only for w 0.51-0.52 at ss, 0.49-0.51 at tt and 0.44-0.49 at ff, that is
   with the balance 86-88, 88-92 and 92-101 degrees behind the lock point. No one rule from the
   measured lock range gives those, and each corner's window is 2-9 degrees wide.

**Cause.** The sink-fed ring's injection range is near symmetric (-0.75..-0.875 % / +1.0..+1.25 %
at 800 MHz in that run, against -0.375 / +1.5..+1.75 % on the starved rings), so its unstable
balance lies close to 90 degrees from each lock point, where a 90-degree step leaves it. The
comparison then turns on which way and how late each ring leaves that balance: attempt 3 shows
that a shift of 1-2 degrees in the model's balance moves the result from 2 % to 40 %. The lock
range, measured in eighths and quarters of a percent, places the balance to some 10 degrees. On
the starved rings the balance lay some 140 degrees behind the lock point, and the same step was
well inside one side.

**Fix.** A larger step (REF earlier; the row asks for at least 90 degrees), so that the main
ring lands well inside one side of its other lock point and its injection pulls it back there
against the loop (which after an earlier REF speeds both rings up).
- 120 degrees (the main ring 60 degrees ahead of its other lock point; signoff sim of the loop
  bench at each corner, schematic, before the CI run): step_err_pct 12.96 % at tt_025C_1v80 and
  11.60 % at ss_105C_1v71, but 151.3 % at ff_n40C_1v89: there the model's balance on that side
  lies w x 180 = 67.5 degrees ahead of the lock point (w = 0.375 from the lock range), 7.5
  degrees past the ring's start, and the model's ring slipped to the lock point ahead (+99 %)
  while the transistors' went back (-52 %).
- 135 degrees (45 degrees ahead): in the model runs of attempt 3's kind (the ff, tt and ss
  decks of the 120-degree runs, w from 0.33 to 0.52) the main ring went back to the lock point
  behind it at every corner and every w, its response moving by at most 0.05 of the step with
  w. The loop bench at 135 degrees (signoff sim, schematic, one corner a run, the segmented trim
  of ugari_sink in place): step_err_pct 7.52 % at tt_025C_1v80, 8.70 % at ss_105C_1v71 and
  7.84 % at ff_n40C_1v89; the lock rows met at every corner (replica 0.32 / 1.77 / 0.78 degrees).
