* NS couples to VBNR only: no capacitance between NS and VSS
.subckt ugari_sink_flat NS VBNR VSS
C0 NS VBNR 12f
C1 VBNR VSS 40f
.ends
