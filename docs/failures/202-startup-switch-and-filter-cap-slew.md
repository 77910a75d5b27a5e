# 202 The start-up switch opened before a 3.2 pF filter capacitor had slewed

**Seen.** With the NMOS start-up switch of note 201 and CDP at 40x40 um (about 3.2 pF), in the
scratch transient of note 200 at tt, VBPC was still at 0.90 V against its final 0.61 V when the
switch opened (about 140 ns after EN), and the sink current was 11 % low 2.9 us after EN.

**Cause.** The switch takes out the resistor, not the slew: the only current that pulls VBPC
down from VDD is MNMC's, about 36 uA (less what MPDC already draws), so 3.2 pF take at least 110
ns for 1.2 V, about as long as the switch was on.

**Fix.** CDP at 25x25 um (about 1.27 pF; about 50 ns of slew) and the resistor RF longer for the
same pole: L 60 um (about 442 kohm), the pole from VBPD to VBNR near 270 kHz at tt (a scratch ac
run of the cell). ENDL's delay RDLY L 50 um (about 369 kohm) into CDLY 20x20 um (about 0.81 pF):
MNSU opens about 0.2 us after EN. The bias cell's part at tt, scratch as in note 200: 3.93 ps
(with RF L 90 um, 3.81 ps: a longer RF gains little, the rest being MNR's thermal noise). In the
same transients (RDLY L 50 um) the sink current came within 1 % 88 to 138 ns after EN at band 7
at tt, at ss and ff at -40 C and at ss 105 C, but at ff 105 C only after 1.4 us, a slow drift
(note 203), and a band step left a slow tail (note 204). With that cell and the fix of note 203
(commit 98e7e74), signoff sim of the jitter bench (schematic) read rms_ps 4.91 ps at
tt_025C_1v80 (the bias cell's part 3.84) and 4.75 at ss_105C_1v71 (3.74).
