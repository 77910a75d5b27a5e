# 80 Stage with a weaker latch and stronger diodes does not oscillate

**Seen.** Cross-coupled pair cut from 0.7/1.4 to 0.42/0.84 um and the diode loads raised from
1.4/2.8 to 1.7/3.4 um (the same common-mode load, 2.1/4.2 um against the main inverter), tried
to let the shorted stage stay where the injection switch leaves it: the ring did not oscillate
at tt_025C_1v80, band 2, VCTRL 0.81 V (P0-N0 under the bench's 0.3 V threshold over the
segment). A milder step of the same kind with lvt NMOS in the signal path (pair 0.5/1.0,
diodes 1.6/3.2 um, main PMOS 5 um) oscillated but cut the top band at ss, 1.71 V, -40 C to
1149 MHz, against 1292 MHz with the pair and diodes as drawn.

**Cause.** For the differential mode the pair's negative conductance cancels part of the
diodes' positive one; with the pair weaker and the diodes stronger the stage's differential
gain falls below what four stages need (the net positive load rose from 0.7/1.4 to
1.28/2.56 um of diode). Where it still oscillates, the stronger diodes load every edge.

**Fix.** None in this direction: the pair and diodes stay at 0.7/1.4 and 1.4/2.8 um (note 06
sets the common-mode load, this note bounds the latch from below).

**Run.** Scratch copies of benches/injection.sp (one segment, injection off) at tt_025C_1v80
band 2 / 0.81 V, and at ss, 1.71 V, -40 C band 15 / 1.4 V and band 0 / 0.4 V (schematic).
