# 124 The model's main ring answers REF's step a cycle earlier than the sink-fed transistors

**Seen.** The CI run of 00fd7ed (sink-fed rings, schematic; loop bench's 90-degree REF step
after the hold window, the model's same step beside it): model_agreement 38.3 % at
tt_025C_1v80 and 55.2 % at ss_105C_1v71 against at most 20 % (8.1-13.4 % on the starved rings
before). The replica's responses agree within 7.1 % (ss) and 12.2 % (tt). The main ring's do
not in the first two or three reference cycles: at ss the model's main ring stood at 10, 39 and
75 % of the step 0, 10 and 20 ns after it, the transistors' at -1, 2 and 20 %; at tt 23 / 67 %
against 4 / 28 % at 0 / 10 ns. After about 40 ns both are at the step and stay together.

**Cause (not yet found).** The model's main ring is pulled by the phase-averaged Adler equation
with the injection lock range that the model bench measures on the transistors (-0.875 / +1.0 %
at ss and -0.875 / +1.25 % at tt at 800 MHz in that run, against -0.375 / +1.5 % on the starved
rings): a wider range gives the model a faster pull from the first cycle on. The sink-fed
transistor ring answers the first pulses after the step less than its static lock range
suggests, as if the first one or two pulses met it where it is little sensitive. Not yet run:
the transistor ring's response to single pulses at known phases (its phase sensitivity), and
the model with a pull set from that response rather than from the static lock range.

**Fix.** Not built; the row model_agreement fails in that run (README).
