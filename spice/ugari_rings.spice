* ugari_rings: the main ring and the replica ring of the Ugari PLL, one block.
*
* Topology: two identical ugari_ring instances (four ugari_delay stages each, one
* crossed connection, one ugari_injsw across stage 3's outputs) on the SAME bias
* nets (VBNF, VBPF from VCTRL; VBNC, VBPC band unit and offset) and the SAME band
* code BAND0..3, so that the main ring free-runs at the replica's frequency.
*   - Main ring (taps MP0/MN0 .. MP3/MN3): its switch takes PULSE, which shorts
*     MP3 to MN3 at each reference edge and pulls the main ring's phase to the
*     reference (injection locking); it sits outside the tracking loop.
*   - Replica ring (taps RP0/RN0 .. RP3/RN3): locked by the PFD / charge pump loop
*     through its buffer and the divider. Its switch is a dummy with its gate held
*     at VSS, so that both rings carry the same switch junction load on the same
*     stage and match in frequency.
* The tap buffers (one ugari_buf on each tap pair of each ring) are outside this
* subcircuit, on the taps; this block is the part drawn later in one layout so
* that the parasitics of both rings match.
.subckt ugari_rings MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNF VBPF VBNC VBPC BAND0 BAND1 BAND2 BAND3 VDD VSS
* main ring: injection switch driven by PULSE
XMAIN MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 PULSE VBNF VBPF VBNC VBPC BAND0 BAND1 BAND2 BAND3 VDD VSS ugari_ring
* replica ring: dummy switch, gate tied to VSS (never conducts)
XREPL RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 VSS VBNF VBPF VBNC VBPC BAND0 BAND1 BAND2 BAND3 VDD VSS ugari_ring
.ends ugari_rings
