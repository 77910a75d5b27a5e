# 13 Injection lock range far below +/-2 %

**Seen.** Main ring at 800.9 MHz (tt_025C_1v80, band 2, VCTRL 0.93 V, 2 fine units), pulses of
150 ps every 8 ring periods shorting P3 to N3: at reference offsets of -2 % and +2 % the ring's
frequency stayed 2.3 % and 1.4-1.6 % away from 8 x fref (not locked); a switch three times
wider (6/12 um) and a pulse of 350 ps (2/4 um switch) did not lock at +/-2 % either.

**Cause.** The short zeroes one stage's differential output for the pulse, but the other three
stages keep their state, and the stage recovers from its input within one stage delay; with the
strong common-mode and diode loads of this stage (note 06) the phase step that one short gives
is small, a fraction of the 58 degrees per reference period that +/-2 % over 8 ring periods
needs. The switch was not the limit: during the pulse P3-N3 falls to 3 mV.

**Fix.** Not found in the time given. Directions: a pulse that forces P3 and N3 apart in the
reference's direction rather than to each other; or shorting two stages; or a stage with less
common-mode load so that the ring's phase follows the short (at the cost of note 06). The lock
range measured is the figure to carry into the loop (see the ring document).

**Run.** benches/ring_startup.sp at tt_025C_1v80 (offsets -6..+6 %), and scratch copies of it
with the switch at 6/12 um and with a 350 ps pulse (schematic).

With the committed stage (3 fine units, 842.8 MHz at band 2, VCTRL 0.93 V, tt_025C_1v80) the
same deck gives: locked at -0.5 %, +0.5 % and +1 %, not locked at -1 % and -2 % (an asymmetric range).

**Further attempts (scratch copies of the ring with its four buffers and the bias cell,
tt_025C_1v80 band 2 / 0.84 V unless noted, pulses from a 50 ohm source, lock judged on all four
buffer outputs; decks /tmp/run_inj/decks, schematic).** Shorting stages 1 and 3 together: not
locked at +/-2 %. A 300 ps pulse: not locked at +2 % (the ring dropped to 7 cycles a reference
period). A "push" switch that pulls P3 to VDD and N3 to VSS during the pulse: locks from -4 % to
+0.5 % at 0.42/0.84 um, but only one way (a short advances the ring, a push retards it), and
its strength does not follow the stage's starve current: too weak at ss_105C_1v71, and at
ff_n40C_1v89 it cost the outputs 14-25 % of their edges. Not committed. The next attempt is in
the stage rather than the switch: weaker diode loads with the common mode held another way
(common-mode feedback or a shared tail), so that the shorted stage stays shorted in phase.
