* VBNR is not a port of the subcircuit
.subckt ugari_sink_flat NS VSS
C0 NS VSS 30f
.ends
