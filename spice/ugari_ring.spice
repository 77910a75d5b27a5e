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
* All four stages share the same starve biases (VBNF/VBPF fine from VCTRL,
* VBNC/VBPC offset and band unit) and the same band code BAND0..3, so the four
* delays are equal; each tap pair drives one ugari_buf outside this subcircuit
* (the I and Q buffers on stages 0 and 2, equal buffers on stages 1 and 3), so
* every stage is equally loaded.
*
* Injection: one ugari_injsw shorts P3 and N3 (stage 3's outputs) while PULSE
* is high. Stage 3 is chosen because its outputs are not the I or Q taps: the
* short pulls the ring's phase to the reference without putting the shorted
* (flattened) waveform on the I/Q buffers, and the corrected edge reaches the
* I tap one stage (45 degrees) later and the Q tap three stages later. In the
* replica ring the same switch sits on the same stage with PULSE tied to VSS,
* so both rings carry the same junction load.
*
* Ports: taps, PULSE, bias nets, band code, supplies.
.subckt ugari_ring P0 N0 P1 N1 P2 N2 P3 N3 PULSE VBNF VBPF VBNC VBPC BAND0 BAND1 BAND2 BAND3 VDD VSS
* stage 0: the crossed connection (INP <- N3, INN <- P3)
XD0 N3 P3 P0 N0 BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS ugari_delay
* stages 1..3: straight connections
XD1 P0 N0 P1 N1 BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS ugari_delay
XD2 P1 N1 P2 N2 BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS ugari_delay
XD3 P2 N2 P3 N3 BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS ugari_delay
* injection switch across stage 3's outputs
XSW P3 N3 PULSE VDD VSS ugari_injsw
.ends ugari_ring
