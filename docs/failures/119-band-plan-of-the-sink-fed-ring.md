# 119 Band plan of the sink-fed ring: top band short at ss, cold

**Seen.** First band plan of the sink-fed ring (failure note 118): offset 3 band units, fine
3 units, ring sink 3 x the bias cell's sum (ugari_sink 24 x 20/1 against the diode MNR 8 x 20/1).
`signoff sim signoff/ugari.toml tuning` (schematic, with the wire estimate of 10 fF a tap and
2 fF P-N): the top band reached only 839.6 MHz at ss_105C_1v71 at -40 C and 25 C (877.2 MHz at
105 C), under the design margin of 880 MHz at ss, 1.71 V, -40 C, and the least overlap there was
3.1 %; at ff_n40C_1v89 the lowest band began at 543.1 MHz at 25 C (the margin at 105 C is at most
580 MHz). tt_025C_1v80: 346.8-1158.0 MHz at 25 C, overlap 6.3 %.

**Cause.** The rings' current is (offset + band + fine) band units times the sink ratio. At ss the
reference current (VDD - Vgs)/R and the ring's frequency per current are both lowest; at ff both
highest. The offset sets the bottom at ff, the total the top at ss, and the fine range the overlap.

**Fix.** Offset 2 units, fine 4 units (the fine diode's current about 2.6 band units at VCTRL 1.4 V
at tt), ring sink 4 x the sum (MNR 6 x 20/1). Tuning bench (signoff sim at one temperature each,
schematic): ss_105C_1v71 at -40 C 216.2-996.9 MHz, overlap 6.7 %; ff_n40C_1v89 at 105 C
451.2-2011.6 MHz, overlap 25.0 %; tt_025C_1v80 at 25 C 306.2-1383.3 MHz, overlap 13.3 %. The ring's
sink keeps 0.17 V past its saturation voltage at the top band at ss, 1.71 V, -40 C (ugari_sink).
