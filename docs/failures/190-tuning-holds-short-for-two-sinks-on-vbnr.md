# 190 The tuning bench's band holds were short once both rings' sinks sat on VBNR

**Seen.** The tuning bench changed from one ugari_ring to the pair ugari_rings (both rings
with their tap loads as in ugari_core, the main ring read), its holds unchanged (120 / u ns
to settle after each band step, u = 2 + band, plus 2.6 at 1.4 V): signoff sim of the tuning
bench at tt_025C_1v80 (schematic; the decks of commit a45d915 with the holds of commit
f2f07f0) failed at all three temperatures, every band at 0.4 V and most at 1.4 V refused by
the bench's settling check: the two halves of a read window differed by 0.10 to 0.25 % (at
most 0.1 % allowed), against 0.000 to 0.027 % with one ring in the same bench before (signoff
sim of the tuning bench at tt_025C_1v80 on commit f2f07f0, schematic: settle_max_pct 0.013 /
0.018 / 0.027 % at -40 / 25 / 105 C).

**Cause.** After a band step VBNR, the gate of the sinks and of the bias cell's diode MNR,
settles with a time constant set by its gate capacitance over MNR's conductance. A ugari_sink
puts about 845 um2 of gate on VBNR (its sink device, 24 x 20/1 um, 480 um2, and its trim
devices, 127 x 1.15/2.5 um, 365 um2), MNR 120 um2 (6 x 20/1): one ring's bench held about
965 um2 there, the pair about 1810 um2, 1.9 times as much, as ugari_core does, on the same
MNR. The one-ring bench had settled the ring faster than the IP's own VBNR does.

**Fix.** The settling time is 210 / u ns (benches/tuning.py SETTLE_UNITS_NS), 1.75 times as
long, about as the gate on VBNR grew. Signoff sim of the tuning bench at tt_025C_1v80 on
commit a45d915 (schematic): settle_max_pct 0.055 / 0.026 / 0.040 % at -40 / 25 / 105 C;
f_low 235.42 / 231.65 / 257.18 MHz, f_high 1257.8 / 1345.5 / 1444.7 MHz, least overlap
12.811 / 14.844 / 16.138 %, against 235.62 / 231.78 / 257.21 MHz, 1257.8 / 1345.8 / 1445.2
MHz and 12.842 / 14.849 / 16.141 % with one ring before. The runs are 1.43 (0.4 V) and 1.41
(1.4 V) times as long, on twice the ring devices: 14.4 single-core CPU minutes for the three
runs at tt against 4.4 with one ring on the same machine (the commands' cpu_minutes). Not run
at ss_105C_1v71, where the time constant is longest, nor at ff_n40C_1v89.
