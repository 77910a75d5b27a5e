* known.spice with P and N swapped (OUTP<->OUTN, INP<->INN): tap N carries 14.3 fF, tap P 10.9.
.subckt ugari_delay_flat INN INP OUTN OUTP NS VDD VSS
X0 VDD INN OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
C0 OUTN VDD 2f
C1 OUTN VSS 3000a
C2 OUTN NS 0.4f
C3 INN VDD 0.5f
C4 INN VSS 0.0006p
C5 INN NS 0.7e-15
C6 OUTN INN 0.1f
C7 OUTN INP 1.0f
C8 INP OUTP 0.2f
C9 INN OUTP 0.9f
C10 OUTN OUTP 2f
C11 INN INP 0.5f
C12 OUTP VDD 1f
C13 OUTP VSS 1.5f
C14 OUTP NS 0.3f
C15 INP VDD 0.2f
C16 INP VSS 0.25f
C17 INP NS 0.35f
.ends
