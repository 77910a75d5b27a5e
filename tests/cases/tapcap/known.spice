* Made-up capacitance-only netlist of one delay stage for tests/test_layout_tapcap.py (known answers:
* tap P ground 2+3+0.4+0.5+0.6+0.7 = 7.2 fF, cross 0.1+1.0+0.1+0.9 = 2.1, pn 2.0+0.5 = 2.5,
* effective 14.3; tap N ground 1+1.5+0.3+0.2+0.25+0.35 = 3.6, cross 0.2+0.9+0.2+1.0 = 2.3, pn 2.5,
* effective 10.9). Units mixed on purpose: f, a, p and plain farad.
.subckt ugari_delay_flat INP INN OUTP OUTN NS VDD VSS
X0 VDD INP OUTN VDD sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
C0 OUTP VDD 2f
C1 OUTP VSS 3000a
C2 OUTP NS 0.4f
C3 INP VDD 0.5f
C4 INP VSS 0.0006p
C5 INP NS 0.7e-15
C6 OUTP INP 0.1f
C7 OUTP INN 1.0f
C8 INN OUTN 0.2f
C9 INP OUTN 0.9f
C10 OUTP OUTN 2f
C11 INP INN 0.5f
C12 OUTN VDD 1f
C13 OUTN VSS 1.5f
C14 OUTN NS 0.3f
C15 INN VDD 0.2f
C16 INN VSS 0.25f
C17 INN NS 0.35f
.ends
