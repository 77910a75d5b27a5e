* made-up capacitance-only netlist of a sink: NS-VSS 30.5 fF in two lines written in both node
* orders, NS-VBNR 12 fF, NS to two other nets 3.25 fF, couplings without NS that must not count
.subckt ugari_sink_flat NS VBNR T0 VDD VSS
C0 NS VSS 30f
C1 VSS NS 0.5f
C2 VBNR NS 12f
C3 NS a_10_20# 3000a
C4 VDD NS 0.25f
C5 VBNR VSS 40f
C6 a_10_20# VSS 7f
.ends
