# 204 A band step's channel charge stayed on the filtered gate line

**Seen.** With the filter of notes 202 and 203 (RF 442 kohm, CDP 1.27 pF; commit 98e7e74), the
scratch transients of note 200 read the sink current, after a step of one band code (7 to 8,
every switch toggles), within 1 % in 6 to 9 ns as before but still 0.17 to 0.26 % off 80 ns
later (T_BAND is 80 to 100 ns), coming within 0.2 % only after up to 202 ns; after a jump from 0
to 15, 2.3 to 2.7 % off after 80 ns and within 1 % after 0.56 to 0.70 us, at tt, ss and ff at
-40 and 105 C. The tuning bench, which steps the band code from 0 to 15 in 11.5 to 55.5 ns
holds, read band_high 1278.4-1464.8 MHz at tt over -40 / 25 / 105 C (signoff sim of the tuning
bench at tt_025C_1v80 on 98e7e74, schematic) against 1257.8-1445.2 MHz on the cell without the
filter (the same bench on b7b5c8e): with every band read up to 1.9 % high (band 15 at 0.4 V, -40
C), the sweep read its own tails.

**Cause.** A band unit switched on goes from Vds = 0 (its drain switch open) to saturation, and
its gate takes channel charge from VBPC; before, the PMOS diode MPDC gave it back within
nanoseconds, now only the filter does, with its time constant of about 0.6 us. Steps in one
direction add up: 15 units' charge on 1.27 pF moved VBPC by a few mV, 2.5 % of the current.

**Fix.** CDP at 50x50 um (about 5.1 pF) and RF at L 15 um (about 110 kohm), the same pole (near
280 kHz at tt, a scratch ac run of the cell), so the same charge moves VBPC 4 x less; MNMC and
MPDC at 8 units (4 x the reference's current; the cell draws 389 uA at tt, band 7, against 274
uA) so that CDP slews as fast at EN; MNSU 2/0.15. In the same transients (commit f6dcd05): after
a one-code step within 0.2 % in 11 to 17 ns, as without the filter; after 0 to 15 within 1 % in
11 to 15 ns, 0.6 to 0.7 % off after 80 ns; after EN within 1 % in 93 to 165 ns at band 7 and in
125 to 214 ns at band 0 (126 to 187 ns without the filter, at ff and ss, -40 C). signoff sim of
the tuning bench at tt_025C_1v80 on f6dcd05: band_low 231.78-257.23 MHz, band_high 1262.9-1450.0
MHz, band_overlap 12.75 % (all met; 12.84 % on b7b5c8e), every band within +0.47 % of the run on
b7b5c8e (the largest at band 15, where the sweep's 15 steps add their tails).
