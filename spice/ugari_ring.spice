* ugari_ring: the four-stage differential current-starved ring of the Ugari PLL.
*
* Topology: four ugari_delay stages in a loop. Each stage is differentially
* non-inverting (INP drives OUTN and INN drives OUTP through inverters, so
* OUTP-OUTN follows INP-INN), so the loop closes with ONE crossed connection
* (stage 3's OUTP goes to stage 0's INN and OUTN to INP) to give the odd
* inversion that a ring needs. Each stage then delays the wave by one eighth of
* a period: the taps P0/N0 .. P3/N3 are spaced 45 degrees, I is taken from
* stage 0 and Q from stage 2 (two stages = 90 degrees).
*
* Current: the four stages' NMOS sources share the node NS, and one ugari_sink (a large
* saturated NMOS mirrored from the bias cell's VBNR, and the trim T0..T6) sinks the whole ring's
* current from it: the ring runs at the frequency at which it draws that current. The band code
* and VCTRL act in the bias cell (ugari_bias), which sums the band and fine currents once for both
* rings; each ring's own devices are its four stages, its sink and its switch. Each tap pair drives
* one buffer outside this subcircuit (ugari_buf where its outputs are used, ugari_bufdum
* elsewhere), so every stage is equally loaded.
*
* Trim: T0..T6 add 0..127 codes of about 0.115 % each to the sink's current (ugari_sink: four
* binary bits below seven equal segments of 16 codes, decoded in the cell, which takes VDD for
* its decoder). The main ring's code comes from calibration against REF with injection off; the
* replica ring carries the same sink at the fixed code 64 (ugari_rings), so that both rings
* carry the same devices.
*
* Injection: one ugari_injsw shorts P3 and N3 (stage 3's outputs) while PULSE
* is high. Stage 3 is chosen because its outputs are not the I or Q taps: the
* short pulls the ring's phase to the reference without putting the shorted
* (flattened) waveform on the I/Q buffers, and the corrected edge reaches the
* I tap one stage (45 degrees) later and the Q tap three stages later. In the
* replica ring the same switch sits on the same stage with PULSE tied to VSS,
* so both rings carry the same junction load.
*
* Ports: taps, PULSE, the sink bias VBNR, the trim code T0..T6 (T0 the LSB), supplies.
.subckt ugari_ring P0 N0 P1 N1 P2 N2 P3 N3 PULSE VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS
* stage 0: the crossed connection (INP <- N3, INN <- P3)
XD0 N3 P3 P0 N0 NS VDD VSS ugari_delay
* stages 1..3: straight connections
XD1 P0 N0 P1 N1 NS VDD VSS ugari_delay
XD2 P1 N1 P2 N2 NS VDD VSS ugari_delay
XD3 P2 N2 P3 N3 NS VDD VSS ugari_delay
* injection switch across stage 3's outputs
XSW P3 N3 PULSE VDD VSS ugari_injsw
* the ring's current sink and trim
XSINK NS VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS ugari_sink
.ends ugari_ring
