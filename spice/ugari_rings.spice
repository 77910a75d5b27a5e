* ugari_rings: the main ring and the replica ring of the Ugari PLL, one block.
*
* Topology: two identical ugari_ring instances (four ugari_delay stages each, one
* crossed connection, one ugari_injsw across stage 3's outputs, one ugari_sink) on the
* SAME sink bias VBNR (the bias cell's sum of band and fine currents), so that the main
* ring free-runs at the replica's frequency to within the two rings' mismatch, which the
* main ring's trim MT0..MT6 takes out (calibrated against REF with injection off).
*   - Main ring (taps MP0/MN0 .. MP3/MN3): its switch takes PULSE, which shorts
*     MP3 to MN3 at each reference edge and pulls the main ring's phase to the
*     reference (injection locking); it sits outside the tracking loop.
*   - Replica ring (taps RP0/RN0 .. RP3/RN3): locked by the PFD / charge pump loop
*     through its buffer and the divider. Its switch is a dummy with its gate held
*     at VSS, so that both rings carry the same switch junction load on the same
*     stage and match in frequency. Its trim is held at the fixed code 64 (T6 high,
*     T0..T5 low), the middle of the main ring's range.
* The tap buffers (ugari_buf or its input half ugari_bufdum on each tap pair of each ring) are outside this
* subcircuit, on the taps; this block is the part drawn later in one layout so
* that the parasitics of both rings match.
.subckt ugari_rings MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNR MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD VSS
* main ring: injection switch driven by PULSE
XMAIN MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 PULSE VBNR MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD VSS ugari_ring
* replica ring: dummy switch, gate tied to VSS (never conducts)
XREPL RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 VSS VBNR VSS VSS VSS VSS VSS VSS VDD VDD VSS ugari_ring
.ends ugari_rings
