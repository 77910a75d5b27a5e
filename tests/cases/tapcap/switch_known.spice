* Made-up capacitance-only netlist of one ugari_injsw for tests/test_layout_tapcap.py (known
* answers: P ground 1.0+0.5+0.2+0.3 = 2.0 fF, pn 1.0, effective 4.0; N ground 0.1+2.0+0.6+0.3 = 3.0,
* effective 5.0). Units mixed on purpose: f, a and plain farad.
.subckt ugari_injsw_flat P N PULSE VDD VSS
X0 N PULSE P VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
C0 P VDD 1f
C1 P VSS 500a
C2 PULSE P 0.2f
C3 P a_1_2# 0.3e-15
C4 N P 1.0f
C5 N VDD 0.1f
C6 VSS N 2f
C7 N PULSE 600a
C8 a_1_2# N 0.3f
C9 VDD VSS 7f
C10 PULSE a_1_2# 1.3f
.ends
