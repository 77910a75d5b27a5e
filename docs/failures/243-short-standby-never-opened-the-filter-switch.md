# 243 A standby shorter than the start-up switch's delay left the filtered gate line high

**Seen.** Relock after a standby of a few REF cycles missed the specification's 2 us. A
closed-loop run of ugari_core on transistors with a standby of 180 ns at tt_025C_1v80 (not one
of the project's benches, and not rerun here) relocked only after more than 2 us, with VBPC,
the bias cell's filtered PMOS gate line, still well above its locked value when EN rose. No
bench ran a standby that short: the model's standby lasted 0.5 us and the model started the
rings at full speed with EN, the logic bench's standby lasted 5 us.

The model bench now measures the bias cell's wake after each standby length on transistors
(benches/model.py's wake decks: ugari_bias, both rings' sinks, the pump) and runs relock after
standbys of 1, 5, 14, 18 and 21 REF cycles from lock (the row relock_short_standby). On the bias
cell before the fix, signoff sim of the model bench at tt_025C_1v80 (schematic blocks and the
rings' extraction) read the sinks' current 28.8 % low 1 us after EN after a standby of 180 ns
(2.7 % after 10 ns, 32.3 % after 210 ns; within 0.2 % 111 ns after EN after 0.5 us) and
relock_short_us 2.506 us (2.056 us after one REF cycle, 2.44 to 2.51 us after 18 and 21), while
relock_us, after 0.5 us, read 1.351 us. At ss_105C_1v71 the same bench read relock_short_us
2.906 us (2.33 us after one REF cycle, 2.89 to 2.91 us after 21) and relock_us 2.007 us: there
even the 0.5 us standby ended with ENDL only part of the way down, the switch closed about 0.1
us after EN, and the sinks' current was within 1 % only 778 ns after EN. At ff_n40C_1v89 it read
relock_short_us 2.263 us and relock_us 1.366 us. (These three runs: signoff sim of the model
bench on a copy of the tree with the bench and model of the fix's commit and the bias cell before the fix.)

**Cause.** MNSU, the NMOS that shorts the filter resistor RF (110 kohm) of VBPC (CDP, 5.1 pF),
conducted only while ENDL lay below its inverter's threshold, and ENDL fell only through RDLY
into CDLY (0.3 us), the same path by which it rises after EN. In standby MPOFFC pulls VBPD to
VDD and VBPC follows through RF; a standby that ended before ENDL reached the threshold (173 to
288 ns over the corners: 216 ns at tt_025C_1v80, 253 ns at ss_105C_1v71, 174 ns at
ff_n40C_1v89, 289 ns at ss, 1.71 V, -40 C, in scratch transients of the cell with both sinks
and the pump) never turned MNSU on, and after EN VBPC came back through RF alone, at its
time constant of about 0.56 us. Where the standby was just longer than that delay, ENDL rose
back past the threshold at once after EN, so the switch opened before VBPC had come down.

**Fix.** MNDR (NMOS 2/0.15, gate ENB) empties CDLY when EN falls: SUX is high 1.2 to 1.6 ns
after EN's fall at tt, ss and ff at -40 and 105 C, MNSU is on through the standby, and after EN
the start-up window is ENDL's whole delay for a standby of any length from one REF cycle (the
logic holds EN low for whole REF cycles). With 0.42/0.15 SUX rose 3.6 to 9 ns after EN's fall,
and with 1/0.15 3.4 ns at ss, 105 C, where a standby of 3 ns then left the sink current 1 % low
for more than 1.4 us: a standby that ends as the switch closes leaves VBPC pulled up through it
with no window after EN. In scratch transients of the fixed cell (both sinks on VBNR, NS held at
0.45 V, the pump on CPB; tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89, ss 1.71 V -40 C, ff 1.89 V
105 C; standbys of 3, 10, 20, 60, 180 and 500 ns) the sink current was within 1 % of its steady
value 41 to 159 ns after EN and within 0.2 % after 51 to 191 ns. signoff sim of the model bench
at tt_025C_1v80 on the fixed cell read relock_short_us 1.352 us (every length and both restart
phases 1.350 to 1.352 us) and relock_us 1.352 us; the CI run of a0e5fdd read relock_short_us
1.352 / 1.449 / 1.377 us and relock_us 1.352 / 1.393 / 1.365 us at tt / ss / ff, the sinks'
current within 1 % 71 to 103, 105 to 163 and 51 to 83 ns after EN after standbys of 10 to 500
ns. The added device moved the mismatch samples' draw (failure note 245).

In the model, a ring's frequency after EN is now that of its sinks' measured current (the wake),
and the pump's current follows the measured up and down currents (model/README.md). The time
step stalled at EN's edge while the wake's time counter switched its current on EN's level; a
current that is a smooth function of EN does not.
