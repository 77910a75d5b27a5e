* made-up flat extraction of ugari_rings for the tests of layout/tapcap.py --block:
* tap RP0 10.25 fF effective (ground 5.5, cross 0.5, other ring 0.25, pair 2 x 2.0),
* RN0 9.0, RP1 4.5, RP3 5.0, MN2 4.25, every other tap 4.0 (ground 2.0, pair 1.0)
.subckt ugari_rings_flat MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2
+ RP3 RN3 PULSE VBNR MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD VSS
C0 RP0 RN0 2.0f
C1 RP0 VDD 3f
C2 RP0 VSS 1500a
C3 RP0 x/ugari_sink_0.NS 1e-15
C4 RP0 RP1 0.5f
C5 RP0 MN2 0.25f
C6 VDD RN0 4f
C7 RN0 RP3 1.0f
C8 MP0 MN0 1f
C9 MP0 VSS 2f
C10 MN0 VSS 2f
C11 MP1 MN1 1f
C12 MP1 VSS 2f
C13 MN1 VSS 2f
C14 MP2 MN2 1f
C15 MP2 VSS 2f
C16 MN2 VSS 2f
C17 MP3 MN3 1f
C18 MP3 VSS 2f
C19 MN3 VSS 2f
C20 RP1 RN1 1f
C21 RP1 VSS 2f
C22 RN1 VSS 2f
C23 RP2 RN2 1f
C24 RP2 VSS 2f
C25 RN2 VSS 2f
C26 RP3 RN3 1f
C27 RP3 VSS 2f
C28 RN3 VSS 2f
X0 VDD MP0 MN0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
