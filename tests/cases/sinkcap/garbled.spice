* a capacitor value that is not a number
.subckt ugari_sink_flat NS VBNR VSS
C0 NS VSS thirtyf
.ends
